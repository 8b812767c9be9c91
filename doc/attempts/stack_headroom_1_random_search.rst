Stack headroom attempt 1: random search at the plan's drive
===========================================================

The cascode drain keeps its headroom only if the driver's amplitude stays near the plan's 0.45 V.
We held it there with a random search of 128 points at tt and 64 more around the best, 192 in
all. The search varied the driver width (80 to 140 um), the cascode at 1.25 and 1.5 times the
driver's width, Lin, Ld (9 to 18 nH), a drain MIM of 0.2 to 1 pF, Ls (5.5 to 10 nH), the switch
width (300 to 400 um) and the switch bias (0.88 to 0.96 V).

The points were exploration runs of the whole chain on the schematic at tt, with ideal bias
sources in place of the replicas, and are not part of CI. A point counted only with the driver's
amplitude at 0.46 V or less and 13 mW or less from both supplies. The best point was then run
again with Lo = 3.6 nH and the replicas in place.

=========================================  ============  ================  ==========  ================
Run                                        Output power  Drain efficiency  Supply      Driver amplitude
=========================================  ============  ================  ==========  ================
Best point, ideal bias, tt                 3.82 dBm      37.7 %            13 mW max   0.46 V max
Same point with replicas, tt               4.24 dBm                        13.9 mW
Same point with replicas, slow_hot, 0.8 V  1.65 dBm                                    0.30 V
=========================================  ============  ================  ==========  ================

The figures are from the design notes ("Drive", attempt 1), on the schematic. The notes give no
cascode-drain figure for these points. At slow_hot the point fell 1.35 dB short of the locked 3 dBm,
and the notes trace that to the driver. Held to 0.45 V from 1.2 V it is at most 29 % efficient
in class B, while a 400 um hv gate alone takes about 2 mW of RF.
