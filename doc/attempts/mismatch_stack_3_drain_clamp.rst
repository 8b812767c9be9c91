Mismatch stack attempt 3: a clamp on the cascode drain
======================================================

A clamp from the cascode drain to vdrv limits the ring that sets the stack's peak, and it
conducts only at the large swings of the fast corners. The clamp was two sg13_lv diodes in
series, each diode-connected, placed in a scratch copy of the drive network. Four points were
run on the centred design (Lf = 5.5 nH, switch replica resistor 4 um unless given), each with
one run of the ``load_mismatch`` bench at fast_cold, one ``chain`` run at tt and, for two of
them, one ``chain`` run at slow_hot, all at code 8 for the chain, with the core extracted and the
other blocks on the schematic.

===================================  ===========  ===========  =========================
Clamp and switch bias                vdg_switch   vstack       chain at tt, pout / DE /
                                                               supply power
===================================  ===========  ===========  =========================
none (base)                          3.375 V      1.693 V      4.573 dBm, 40.25 %, 12.92 mW
two 20 um diodes                     3.352 V      1.671 V      4.570 dBm, 40.27 %, 12.89 mW
two 80 um diodes                     3.298 V      1.618 V      4.556 dBm, 40.29 %, 12.83 mW
no clamp, resistor 3 um              3.291 V      1.705 V      4.620 dBm, 39.99 %, 13.06 mW
two 80 um diodes, resistor 3 um      3.201 V      1.625 V      4.600 dBm, 40.02 %, 12.97 mW
===================================  ===========  ===========  =========================

The last point meets all three mismatch rows, and the chain at slow_hot (0.7 V, code 8) moved only
from 2.105 to 2.173 dBm. It was not kept. The clamp's upper diode holds its gate at the cascode
drain, so it sees about 2.6 V from gate to bulk against the 1.65 V rating of an sg13_lv device,
and the clamp would be a new device in the drawn core. A clamp rated for that swing needs
sg13_hv devices and a new layout of the driver.
