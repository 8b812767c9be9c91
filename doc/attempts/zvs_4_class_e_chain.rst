ZVS attempt 4: the class-E chain over the 16 codes
==================================================

The second cut's own network was judged over every code of the bank at tt: Lo and a 10 pF block
into 50 ohm, the 400 um switch, the cascode driver and its replicas, with the detector and pads.
Only the code was varied, 16 points, in one ngspice run of the chain testbench at tt, 0.8 V, 1.2 V
and 27 C (``make table``, the 16-code table at tt).

The table was made twice, both times with Lf = 7.5 nH. The first time the whole chain was on the
schematic with Lo = 3.6 nH, an excess reactance of 0.83 times the load and the 74 fF fixed MIM.
The second time the core was extracted from its layout, with Lo = 4.4 nH and no fixed MIM, and
the bias, the detector and the coils on the schematic.

==========================================  ==========================  ==========================
Figure                                      Schematic, Lo = 3.6 nH      Extracted core, Lo = 4.4 nH
==========================================  ==========================  ==========================
Best code                                   8                           3
Turn-on voltage at the best code            +1.381 V                    +1.398 V
Smallest turn-on voltage, at code 0         +0.947 V                    +1.150 V
Drain efficiency at code 0                  37.8 %                      41.869 %
Drain efficiency at the peak                41.5 % (codes 7 and 8)      42.897 % (code 3)
==========================================  ==========================  ==========================

The schematic column is from the design notes ("Why the efficiency peak is not at ZVS",
attempt 4) and the extracted column from the 16-code table at tt of that design. In both the
turn-on voltage rises with the code over the whole bank, so the smallest value lies at code 0,
furthest below the peak. A smaller fixed capacitance would only move lower turn-on voltages
further from the efficiency peak. No wider search of the chain was made.
