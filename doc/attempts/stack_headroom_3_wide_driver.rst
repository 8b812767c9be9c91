Stack headroom attempt 3: a wider driver nearer class C
=======================================================

The third set widened the driver to 200 and 300 um and biased it nearer class C. It held 48 points, each run at tt and
at slow_hot and 0.8 V.

The runs were exploration runs of the whole chain on the schematic with the replicas in place,
not part of CI.

=============================  ============  ==========  ================
Best point                     Output power  Supply      Driver amplitude
=============================  ============  ==========  ================
tt                             4.59 dBm      14.2 mW     0.58 V
slow_hot, 0.8 V                2.53 dBm
=============================  ============  ==========  ================

The figures are from the design notes ("Drive", attempt 3), on the schematic. This was the best of
the three attempts at slow_hot, and it still missed the locked 3 dBm by 0.47 dB and the 14 mW
supply limit at tt. Every point of the three attempts with the amplitude near 0.45 V was 0.5 to
1.4 dB short at slow_hot or took more than 14 mW at tt. The design therefore lets the driver swing
0.91 V at tt, and the cascode drain falls to 0.24 V at slow_cold against the 0.55 V of the row
(the sign-off run in the README, core extracted).
