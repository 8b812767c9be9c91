ZVS attempt 3: efficiency against shunt capacitance
===================================================

We took 250 of the networks of attempt 2 and swept each over seven shunt capacitances from 0 to
800 fF at a 1.0 V gate swing, 1750 runs in all. For each network we asked whether the capacitance
of best efficiency lay within one step of the capacitance that gives ZVS.

The runs were first-cut exploration runs on the schematic with an ideal sine on the switch gate,
as in attempts 1 and 2, and are not part of CI.

=======================================  ==================
Result                                   Value
=======================================  ==================
Networks swept                           250
Peak within one step of ZVS              2
Drain efficiency of those two            20 % and 31 %
=======================================  ==================

The figures are from the design notes ("Why the efficiency peak is not at ZVS", attempt 3). In
the other 248 the peak lay further from ZVS, and the two exceptions were networks of low
efficiency. The notes trace this to the slow turn-off of the
sine-driven switch: its channel current falls over about 40 degrees of the cycle, and more shunt
capacitance cuts that overlap loss faster than the turn-on loss grows.
