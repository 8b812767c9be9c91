Mismatch stack attempt 2: a swamping MIM on the switch gate
===========================================================

At code 0 into a low-resistance load the drain pulls the switch gate down through Cgd, and the
interstage carries that back to the cascode drain. A MIM from the switch gate to vss dilutes Cgd,
and Ls was shortened with it to keep the interstage near resonance. Five points were tried on the
centred design (Lf = 5.5 nH, switch replica resistor 3.2 um unless given), each with one run of
the ``load_mismatch`` bench at fast_cold and one ``chain`` run at tt at code 8, with the core
extracted and the other blocks on the schematic. The two points that met the stack row were also
run through the ``trimmed`` bench at slow_hot.

=============================  ===========  ===========  ==============  =====================
Gate MIM and Ls                vdg_switch   vstack       chain at tt     pout after trim,
                                                                         slow_hot 0.8 V
=============================  ===========  ===========  ==============  =====================
none, 11.2 nH (base)           3.311 V      1.703 V      4.61 dBm        3.22 dBm
100 fF, 9.0 nH                 3.022 V      1.439 V      4.38 dBm        not run
100 fF, 9.6 nH                 3.214 V      1.617 V      4.50 dBm        2.82 dBm
100 fF, 10.2 nH                3.254 V      1.756 V      4.57 dBm        not run
60 fF, 10.4 nH                 3.287 V      1.707 V      4.59 dBm        not run
100 fF, 9.6 nH, resistor 2.8   3.195 V      1.626 V      not run         2.87 dBm
=============================  ===========  ===========  ==============  =====================

The stack follows the interstage's tuning rather than the MIM. It falls only when Ls is far
enough below resonance to cut the switch gate's swing (0.92 V at tt against 1.00 V), and then the
locked output row at slow_hot fails (2.82 and 2.87 dBm against 3 dBm). No point met both.
