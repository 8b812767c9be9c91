Stack headroom attempt 2: replica-biased points at two corners
==============================================================

Attempt 1 showed that the ideal bias sources hide what the slow corner loses, so we ran 48 points
with the replicas in place, each at tt and again at slow_hot and 0.8 V. The notes record the set
by its size and by its best point, not by the ranges swept.

The runs were exploration runs of the whole chain on the schematic, not part of CI. A point was
ranked by its output power at slow_hot.

=============================  ============  ==========  ================
Best point                     Output power  Supply      Driver amplitude
=============================  ============  ==========  ================
tt                             4.37 dBm      13.4 mW     0.54 V
slow_hot, 0.8 V                1.84 dBm
=============================  ============  ==========  ================

The figures are from the design notes ("Drive", attempt 2), on the schematic, and the notes give
no cascode-drain figure for these points. Even with the amplitude let up to 0.54 V at tt, the best
point stayed 1.16 dB below the locked 3 dBm at slow_hot.
