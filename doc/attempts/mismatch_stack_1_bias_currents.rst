Mismatch stack attempt 1: the bias currents
===========================================

Into a VSWR of 3:1 at fast_cold and 0.9 V the cascode's drain-to-source voltage is the largest
voltage of the driver stack, and it peaks at code 0 with the load at 180 degrees (16.7 ohm). The
cascode drain rings up to vdrv plus 1.34 V while the driver is off, and the middle node sits at
vdrv less the cascode's threshold. We first tried the two bias currents, because they set the
driver's swing and the switch gate's low point.

Each point is one run of the ``load_mismatch`` bench at fast_cold (eight phases, codes 0 and 7),
with the core extracted and the bias, the detector and the coils on the schematic, on the
centred design (Lf = 5.5 nH). Four changes were tried against a base with the switch replica's
resistor at 3.2 um, and the output power after trim at slow_hot and 0.8 V was taken from the
``trimmed`` bench where it was run.

==========================================  ===========  ===========  =====================
Change                                      vdg_switch   vstack       pout after trim,
                                                                      slow_hot
==========================================  ===========  ===========  =====================
base, switch replica resistor 3.2 um        3.311 V      1.703 V      3.22 dBm
switch replica resistor 2.8 um              3.269 V      1.708 V      3.25 dBm
driver replica resistor 90 um, from vdrv    3.254 V      1.685 V      not run
driver replica resistor 52 um, from nh      3.299 V      1.695 V      3.33 dBm
driver replica resistor 46 um, from nh      3.354 V      1.712 V      3.41 dBm
==========================================  ===========  ===========  =====================

A higher switch bias meets the drain-to-gate row, and the design keeps the 2.8 um resistor and
the driver replica fed from nh at 52 um. No bias point moved the stack by more than 0.02 V, so
the 1.65 V row stays missed by about 0.05 V.
