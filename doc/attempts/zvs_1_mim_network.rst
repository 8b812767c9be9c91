ZVS attempt 1: MIM-only load network
====================================

The first cut's load network was tried with no series coil: a series MIM C1 straight into the
50 ohm load, a finite DC feed Lf and an extra shunt capacitance on the drain. We swept Lf from 1.5
to 4 nH, C1 from 0.6 to 1.3 pF and the extra shunt from 100 to 800 fF, 100 points in all, with a
300 um switch and a 0.85 V gate swing.

Every point was an exploration run on the schematic with scratch copies of the cells and an ideal
50 ohm sine on the switch gate in place of the driver, so that only the output network and the
switch were judged. The runs are not part of CI, and the design notes name them by what they
swept, not by a deck.

================================  ===============  ==============
Point                             Turn-on voltage  Drain efficiency
================================  ===============  ==============
Smallest turn-on voltage          0.27 V           17 %
Best efficiency                   0.55 V           31 %
================================  ===============  ==============

The figures are those of the design notes ("Why the efficiency peak is not at ZVS", attempt 1).
Without a series coil the drain's harmonics reach the load, so no class-E waveform forms, and
no point came near both ZVS and a useful efficiency.
