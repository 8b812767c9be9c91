ZVS attempt 2: random search of the series network
==================================================

With a series coil Lo and a series MIM C1 into 50 ohm, and Q = 10 coils, we ran a random search of
880 points. It covered a switch width of 200 to 550 um, Lf from 2 to 15 nH, Lo from 2 to 12 nH,
an excess reactance of -40 to +150 ohm, an extra drain shunt of 0 to 600 fF, and gate swings of
0.85 and 1.1 V.

As in attempt 1, every point was a first-cut exploration run on the schematic, with an ideal sine
on the switch gate and no driver, bank or drain wiring. The runs are not part of CI.

=====================================  ===============  ======================  ============
Points                                 Turn-on voltage  Drain efficiency        Output power
=====================================  ===============  ======================  ============
Nearest ZVS                            0.12 V or less   34.7 % or less          3.8 dBm or less
Efficiency maxima                      1.1 to 1.4 V     51 to 53 %
=====================================  ===============  ======================  ============

The figures are from the design notes ("Why the efficiency peak is not at ZVS", attempt 2), and
they come before the losses of the driver, the bank and the wiring. Turn-on voltages near zero
were found only at 34.7 % or less, against 51 to 53 % at the search's maxima, and every maximum
sat more than 1 V above ZVS.
