Design notes
============

These notes explain how the first cut of deltae was sized, and keep every design failure met on
the way with its cause and fix. All figures are from ngspice 45 on the schematic (IHP SG13G2 PSP
models, kit rppd and cap_cmim, estimated wire loads). The numbers of the signed-off run are in the
README. Exploration runs were made with scratch copies of the cells and are named here by what
they swept. They are not part of CI.

Operating point
---------------

The class-E stage runs from vdd = 0.8 V. A stage that draws about 0.58 V\ :sup:`2`/R from its
supply needs R near 50 ohm to draw the 6 to 9 mW that 3 dBm at 35 to 45 % drain efficiency costs,
so the drain sees the 50 ohm load directly through a series resonator (Lo = 2.2 nH and
C1 = 2.17 pF, whose excess reactance is only +3.7 ohm at 2.44 GHz). With the Q = 10 coil the
series resistance is 3.4 ohm, so the drain load is 53 ohm. The DC feed is finite
(Lf = 5.8 nH, 89 ohm at f0, 8.9 ohm of series resistance) and carries the supply ripple current
that a large choke would have to carry at DC.

The switch is 300 um of sg13_hv_nmos at L = 0.45 um (60 fingers of 5 um). Its in-circuit
capacitance, with the gate driven in antiphase at the chain's amplitude, is several times its
grounded-gate output capacitance (the ``switch`` bench prints it), because Cgd sees the sum of the
drain and gate swings and the channel charge moves with the gate. The switch therefore supplies
most of the drain shunt capacitance itself. The trim bank adds a 14 fF fixed MIM and four binary
groups of 48 fF units, each unit switched to ground by a 56 um sg13_hv_nmos.

A sine on the gate turns the hv device on and off slowly. Its resistance falls steeply with gate
voltage (``switch`` prints the conductance at 0.8 to 1.4 V), so the stage wants a large gate
swing. We bias the gate from a replica about 0.14 V above the switch threshold and swing it by
about 1.4 V at tt. The higher bias lowers the swing needed for the same conduction, and since the
gate is lowest when the drain peaks, it lowers the drain-to-gate stress by twice the bias step.

The driver is a 45 um sg13_lv_nmos common-source stage with a 10.8 nH load coil. The interstage
series Cc (5.8 pF) and Ls (5.7 nH) resonate with the switch gate. The driver idles at a low
current from its replica and runs class AB, so its current rises with the drive. The input is a
series Cin and Lin (12.3 nH) resonating with a shunt MIM Ct (205 fF) at the driver gate. That
gives the driver gate a step-up from the -9 dBm source.

Why the efficiency peak is not at ZVS
-------------------------------------

The procedure trims for best drain efficiency, and the specification asks for a turn-on drain
voltage of 0.1 V or less after that trim. The review warned that the two may not coincide. In
this design they do not: at tt the turn-on voltage is smallest, about 1.2 V, close to the
efficiency peak, and no code of the bank brings it near zero (``doc/code_table.rst``). Operating
points that do reach ZVS lose much of their efficiency. Three attempts were recorded, each with
an ideal 50 ohm sine on the switch gate in place of the driver, so that only the output network
and switch were judged:

1. MIM-only load network (series C1 into 50 ohm, no series coil; Lf 1.5 to 4 nH, C1 0.6 to
   1.3 pF, extra shunt 100 to 800 fF, 300 um switch, 0.85 V swing, 100 points). The harmonics
   reach the 50 ohm load, so no class-E waveform forms. The smallest turn-on voltage was 0.27 V
   at 17 % efficiency, and the best efficiency 31 % at 0.55 V.
2. Series Lo and C1 into 50 ohm with Q = 10 coils (random search of 880 points over switch
   width 200 to 550 um, Lf 2 to 15 nH, Lo 2 to 12 nH, excess reactance -40 to +150 ohm, extra
   shunt 0 to 600 fF, gate swing 0.85 and 1.1 V). Turn-on voltages within 0.12 V were found only
   at 34.7 % efficiency or less and 3.8 dBm or less, before the driver, bank and wiring losses.
   The efficiency maxima, 51 to 53 %, all had turn-on voltages of 1.1 to 1.4 V.
3. Efficiency against shunt capacitance for 250 of those networks, each swept over seven
   capacitances from 0 to 800 fF at a 1.0 V swing. In only 2 of 250 did the efficiency peak fall
   within one step of the ZVS capacitance, at 20 % and 31 % efficiency.

The cause is the slow turn-off of the sine-driven switch. The channel current falls over about
40 degrees of the cycle, and more shunt capacitance slows the drain's rise through that interval.
The turn-off overlap loss therefore falls faster with capacitance than the turn-on loss
0.5 C v\ :sub:`on`\ :sup:`2` f grows, and the efficiency keeps rising well past ZVS. The
``zvs``, ``zvs_mismatch`` and ``zvs_untrimmed`` rows stay open with their figures. A design that
reaches ZVS at the efficiency peak would need a much faster gate edge than a tuned sine gives,
for example a gate network that adds the third harmonic.

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Switch gate swing of 0.1 V in the first chain run, -22 dBm out.
     - A 24 um driver at a divider bias drew 0.8 mA, and the series Cc, Ls branch was loaded
       straight onto the driver drain.
     - Larger driver, and Ld sized to resonate with the capacitive interstage branch so the
       driver only supplies the loss.
   * - 2.3 dBm at the target 0.85 V gate swing with an ideal gate drive.
     - The hv switch conducts only near the crest of a 0.85 V swing.
     - Gate bias 0.14 V above threshold and a 1.4 V swing at tt.
   * - Driver current fell to 2.1 mA with an sg13_hv cascode on vdrv.
     - The cascode gate at vdrv left the sg13_lv device about 0.4 V.
     - Cascode removed. The driver rating is met another way or stays open (below).
   * - With the driver drain swing held to 0.33 V the switch gate reached only 0.54 V and the
       output -4.5 dBm (240-point search).
     - The Q = 10 interstage cannot step the voltage up enough at the driver current available.
     - The driver swings about 0.8 V at tt. Rows ``driver_drain`` and ``driver_gate_drain`` are
       open at the fast corners, where the drain reaches 2.1 V.
   * - Efficiency fell monotonically with the code, 0.9 points from code 0 to 15.
     - 8 um bank switches on 14 fF units: the bank's own loss grew faster than the network
       gained.
     - Larger units with wider switches (now 48 fF and 56 um), and the fixed MIM set so the
       peak sits near code 8.
   * - The procedure picked code 15 while the best efficiency was at code 7.
     - Efficiency was flat within 0.15 points over all codes, and the detector read 1 % more
       signal across the codes than the fundamental rose, because the load voltage carries
       harmonics.
     - Larger units, an operating point whose efficiency depends more on the shunt capacitance,
       and a low-pass tap in the detector.
   * - Output 0.65 dBm and 27 % drain efficiency at slow_hot and 0.8 V after trim.
     - The replica-biased class-A driver lost 30 % of its current at slow corners, and the gate
       swing fell from 1.2 to 1.0 V.
     - Class-AB driver with a larger input step-up, and the higher switch bias.
   * - The threshold servo of the gate_bias block bench found a false operating point.
     - A gain-1e4 controlled source had several solutions.
     - A tanh-limited behavioural source in the bench, with 1 pF on its sense node.
   * - ``v(gt)`` failed in a bench expression.
     - ngspice reads ``gt`` as the greater-than operator.
     - Net renamed.
   * - det_p fell with the RF.
     - The first rectifier had the diode to vss with the RF on its anode.
     - RF on the source of a diode-connected device whose gate and drain sit at vdrv.
   * - The detector difference was 1.5 % short of its final value at 40 ns.
     - The rectifier's 8 kohm output with a 0.5 pF filter.
     - 25 kohm sections with 24 fF and 40 fF.
   * - The detector halved the RF at its diode.
     - The 150 kohm bias rppd's own 14 fF sat on the RF node.
     - Bias resistor moved behind the first filter resistor.
   * - The switch threshold read back as empty in the chain's figures.
     - A ``meas`` result lives in the dc plot, which is not current after ``setplot``.
     - The threshold is carried to the transient plot as a string variable.
   * - The procedure missed the best code by 4 at fast_cold and by 2 at fast_hot.
     - With 25 fF units the efficiency changed by only 0.015 points between neighbouring codes
       near the peak, less than the detector's error.
     - 48 fF units, which make the peak four times sharper in code steps.
   * - The procedure missed the best code by 2 at slow_hot.
     - At 44 ns the switch gate bias was still settling after the RF started (0.13 % of the
       supply power between the two last windows), and the filtered detector lagged the output.
     - The chain runs to 64 ns, with the figures taken over the last ten periods.
   * - The trim search stopped with an out-of-table detector reading at slow_hot.
     - The detector law covered vdd 0.4 to 1.1 V at tt only, and the slow corner read lower.
     - The law is generated over vdd 0.3 to 1.3 V.
