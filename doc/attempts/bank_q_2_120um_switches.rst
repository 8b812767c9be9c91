Bank Q attempt 2: 120 um unit switches
======================================

A wider switch lowers the on-resistance in series with each unit, which is what limits Q. We
tried one point with the unit switches widened from 80 to 120 um, and judged it by the efficiency
span over the 16 codes at tt, because a wider switch also adds off capacitance to every unit that
is off.

The run was on the schematic. The design notes give the span for this attempt but not its Q or
the bench, so this record has only that one figure.

=========================================  ==========
Figure                                     Value
=========================================  ==========
Efficiency span over the codes, tt         3.1 points
Limit of the de_span row                   3 points
=========================================  ==========

The figure is from the design notes ("Trim bank"). The notes add that a Q of 30 at slow_hot would
need a switch whose off capacitance is 0.66 to 0.73 times the unit, so the step shrinks and the
span collapses. At 120 um the span already had only 0.1 points left above its row, and the
switches stayed at 80 um.
