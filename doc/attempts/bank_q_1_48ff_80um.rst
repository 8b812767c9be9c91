Bank Q attempt 1: 48 fF units on 80 um switches
===============================================

The schematic's bank had 48 fF MIM units (5.6 um square), each switched to ground by an 80 um
sg13_hv_nmos, in binary groups of 1, 2, 4 and 8. This one design point was judged by the Q of the
switched part (code 15 less code 0) at 2.44 GHz on the ``switch`` block bench, on the schematic,
at tt and at slow_hot, where the bank's gates see only 1.08 V. The design notes give the
bank's share of the vdd power at code 8 beside it, also on the schematic.

==================================================  ======
Figure                                              Value
==================================================  ======
Q of the switched part, tt                          20.8
Q of the switched part, slow_hot                    8.9
Bank's share of the vdd power at code 8, tt         1.9 %
Bank's share of the vdd power at code 8, slow_hot   3.3 %
==================================================  ======

The figures are from the design notes ("Trim bank"), on the schematic. Q stayed well short of 30
at slow_hot. The unit was later enlarged for the drawn core (attempt 3).
