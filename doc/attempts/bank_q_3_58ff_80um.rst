Bank Q attempt 3: 58 fF units on 80 um switches
===============================================

On the extracted core the bits' nodes carry 16 to 39 fF of wiring a unit, which cut the code step
from 29 to 26 fF and flattened the peak. The drawn core therefore has 58 fF units (6.2 um) on the
same 80 um switches, for 35 fF steps. This one point is the bank as drawn. A larger unit on the same switch lowers the Q, so we
measured what it cost.

The Q is from the ``switch`` block bench on the schematic at slow_hot. The bank's loss is from the
``chain`` bench and the 16-code table at tt, with the core extracted and Lo = 4.4 nH.

=====================================================  ======
Figure                                                 Value
=====================================================  ======
Q of the switched part, slow_hot                       7.6
Bank's share of the vdd power at code 8, tt            3.6 %
Bank's share of the vdd power at code 8, slow_hot      5.5 %
Bank's share of the vdd power at the best code, tt     2.7 %
=====================================================  ======

The figures are from the design notes ("Trim bank"). Its Q of 7.6
at slow_hot is the row's figure in the sign-off run. We kept it because the larger step held the
efficiency span and the procedure's pick, which the row on Q alone does not see.
