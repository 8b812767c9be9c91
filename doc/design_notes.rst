Design notes
============

These notes explain how deltae was sized, first in the first cut and then again in the second cut
that made the output stage a class-E stage, and keep every design failure met on the way with its
cause and fix. The figures up to "Layout" are from ngspice 45 on the schematic (IHP SG13G2 PSP
models, kit rppd and cap_cmim, estimated wire loads); "Layout" gives those of the drawn core,
extracted. The numbers of the signed-off run are in the README.
Exploration runs were made with scratch copies of the cells, most with ideal resistors in the
bias replicas or an ideal gate source, and are named here by what they swept. They are not part
of CI, and their figures are at code 8 unless a code is named.

Operating point
---------------

The class-E stage runs from vdd = 0.8 V. The Q = 10 coils leave only 35 to 45 % of the supply
power in the load, so 3 dBm at slow_hot needs 6 to 8 mW from vdd, and the drain load stays near
50 ohm: the drain sees the 50 ohm load through a series coil Lo = 3.6 nH and a 10 pF DC block Cb
(4.4 nH since the core was extracted, see "Output network").
The ``load_network`` bench reads 55.5 + j46.2 ohm at the drain at tt, so the Q = 10 coil adds
5.5 ohm to the load and the excess reactance is 0.83 times the load (see "Output network" for why
it is not 1 to 1.5). The DC feed is finite, Lf = 7.5 nH in the second cut and 5.5 nH since the
bank was centred (see "Centring the bank"). With this network the drain waveform is
class-E-like: it peaks at 1.67 V (2.1 times vdd) at code 8 and 1.89 V at code 0, where the first
cut's network gave a flat top near 1.3 V, and the efficiency moves with the shunt capacitance
(3.7 points over the 16 codes at tt, ``doc/code_table.rst``).

The switch is 400 um of sg13_hv_nmos at L = 0.45 um (80 fingers of 5 um). Its gate is biased from
a replica 0.34 V above the switch threshold (0.945 V at tt, 0.4 V and 1.006 V since the bank was
centred) and swings 0.95 V at tt, from
-0.22 V to 1.69 V at code 8. The gate's capacitance collapses below threshold, so the waveform
dips further below the bias than it rises above it. The high bias buys the on-state overdrive
that the driver cannot give in swing, and it keeps the gate's lowest point near -0.3 V, so the
drain-to-gate voltage stays at 2.1 V at tt and 2.6 V at fast_cold against 3.3 V.

The driver is a 200 um sg13_lv_nmos common-source stage under a 300 um sg13_lv_nmos cascode
whose gate sits on vdrv. Its load is Ld = 18 nH with a 0.5 pF MIM on the cascode drain, and the
interstage is Cc (5.4 pF) and Ls (11.2 nH) in series with the switch gate, which step the drain
swing up about 1.1 times onto the gate. The driver's replica holds its gate near 0.52 V, just
above threshold, so it idles near 2.5 mA and runs close to class C, its current rising with the
drive to 4.5 mA at tt. Since the bank was centred the replica is fed from the switch replica's
node rather than from vdrv (see "Centring the bank"). The input is Cin and Lin = 5.5 nH in series into the driver gate; the
200 um gate with its Miller part needs no shunt MIM.

The trim bank has four binary groups of units, each unit switched to ground by an 80 um
sg13_hv_nmos, and an RF bypass MIM on each bit's gate line (see "Trim bank"). On the schematic it
had a 74 fF fixed MIM and 48 fF units; the drawn core has 58 fF units and no fixed MIM, because
the drain's own wiring takes its place (see "Layout").

Output network
--------------

Ideal-drive runs (an ideal sine on the switch gate, Q = 10 coils) swept the switch width, Lo,
Lf and the fixed MIM. At 400 um, a 0.92 V bias and a 1.1 V swing, Lo of 3.6, 4.1 and 4.6 nH gave
5.22, 4.90 and 4.53 dBm with Lf = 6.5 nH; at 300 um the same Lo gave 4.64, 4.38 and 4.07 dBm.
Efficiency rose with Lf (44 to 50 % from 5 to 8 nH at 400 um and Lo = 3.6 nH) while the
output fell. With the
cascode driver and its replicas, the chain at tt gave 4.14, 3.98 and 3.80 dBm for Lo = 3.6, 3.9
and 4.2 nH at one driver point, and at another point Lo = 3.3 and 3.6 nH gave 3.37 and 3.24 dBm at
slow_hot and 0.8 V. Those three recorded sweeps show that each step of Lo toward the plan's
excess reactance of 1 to 1.5 times the load costs 0.1 to 0.4 dB. The pout row at slow_hot has
0.27 dB at Lo = 3.6 nH on the schematic, and the supply_power row at tt 0.63 mW, so the excess
reactance stayed at 0.83 there and the ``load_reactance`` row was open. The trim still mattered at
that point: the efficiency spanned 3.7 points over the codes at tt, with its peak at code 7 or 8.

The extracted core has more drain capacitance than the schematic, and its pout row had 0.67 dB at
slow_hot (3.67 dBm, see "Layout"), so a fourth attempt was made on it. ``load_network`` gives an
excess reactance of 0.93, 0.98 and 1.03 times the load at tt for Lo = 4.0, 4.2 and 4.4 nH, and
1.02 at the fast corners for 4.4 nH. With Lo = 4.4 nH the whole run of ``signoff/deltae.toml``
meets ``load_reactance`` at every corner (1.02 to 1.04) and every locked row: 3.29 dBm and
37.5 % at slow_hot after trim, 4.59 dBm and 42.8 % at tt, and 12.52 mW from both supplies at tt,
0.84 mW less than at 3.6 nH. The drain peaks higher, and the switch's drain-to-gate voltage
reaches 2.72 V at fast_cold. The best code is 3 at every corner, and ``de_span`` is 7.7 points at
tt. Lo stays at 4.4 nH.

Drive
-----

The drive sets most of the design. With an ideal sine, the hv gate alone takes real power:
0.66, 0.97 and 1.33 mW at 0.7, 0.85 and 1.0 V of swing for 300 um, and 1.18, 1.68 and 2.27 mW for
400 um (bias 0.92 V), before the interstage coil's loss, omega Cg Vg\ :sup:`2`/(2 Q). A driver held
to the plan's 0.45 V amplitude from 1.2 V is at most pi/4 x 0.45/1.2 = 29 % efficient in class B,
so it needs 6 to 8 mW of vdrv for such a gate. The switch bias cannot be raised much to cut the
swing: the replica is fed from vdrv, which is 1.08 V at the slow corners, so 0.9 to 0.95 V is
the highest bias that still leaves its resistor a useful drop.

Three attempts held the driver amplitude near the plan's figure, each recorded with its best
point:

1. A random search of 128 points at tt with ideal bias sources (driver 80 to 140 um, cascode 1.25
   and 1.5 times wider, Lin, Ld 9 to 18 nH, a drain MIM of 0.2 to 1 pF, Ls 5.5 to 10 nH, switch
   300 to 400 um, switch bias 0.88 to 0.96 V), and 64 points around its best: with the amplitude
   at 0.46 V or less and 13 mW or less, the best was 3.82 dBm at 37.7 % at tt. That point with
   Lo = 3.6 nH and the replicas in place of the ideal sources gave 4.24 dBm at tt from 13.9 mW
   and 1.65 dBm at slow_hot and 0.8 V, where the driver swung only 0.30 V.
2. 48 replica-biased points, each run at tt and at slow_hot and 0.8 V: the best slow_hot figure
   was 1.84 dBm (4.37 dBm and 13.4 mW at tt), with an amplitude of 0.54 V at tt.
3. 48 points with a wider driver (200 and 300 um) biased nearer class C: the best was 2.53 dBm at
   slow_hot (4.59 dBm and 14.2 mW at tt), with an amplitude of 0.58 V at tt.

Every point that kept the amplitude near 0.45 V left the locked pout row at slow_hot 0.5 to
1.4 dB short, or cost more than 14 mW at tt. Letting the cascode drain swing further, 32 and 16
more points with Ls of 9.3 to 11.2 nH, reached 3.0 to 3.5 dBm at slow_hot from 13.3 to 15 mW at
tt, and the chosen point swings 0.85 V at tt and 0.70 V at slow_cold. The cascode drain then
falls to 0.29 V at slow_cold, below the 0.55 V of design review case 19, so the cascode leaves
saturation near the current peak and the stage compresses there. The rating rows of both sg13_lv
devices are met at every corner (largest 1.48 V, the cascode's drain to source at fast_cold), and
``stack_headroom`` is open with these records.

Output power at slow_hot
------------------------

The plan's schematic target is 4.0 dBm at slow_hot and 0.8 V after trim, so that the extracted
core keeps 3 dBm. Three recorded sweeps of the replica-biased chain, each run at tt and at
slow_hot and 0.8 V, looked for it:

1. 32 points over driver width (200 and 250 um), Ls (9.3 and 10.2 nH), Lin, switch bias
   resistor and Lo (3.3 and 3.6 nH): the best was 3.50 dBm at slow_hot, from 15.0 mW at tt.
2. 16 points over the switch bias resistor, Ls (10.2 and 11.2 nH), Ld (14 and 18 nH) and Lf
   (6.5 and 7.5 nH): the best was 3.50 dBm at slow_hot, from 13.8 mW at tt. The chosen point
   is of this set (3.33 dBm, 13.3 mW in exploration).
3. Lo of 3.3 against 3.6 nH at the first set's best driver: 3.37 against 3.24 dBm at slow_hot,
   for 14.8 against 14.5 mW at tt.

The slow_hot figure rose by about 0.3 dB for each mW more at tt, so 4.0 dBm would need about
16 mW at tt, where the locked limit is 14 mW.
The sign-off run gives 3.27 dBm at slow_hot and 13.37 mW at tt; the target stays in
``signoff/pending``.

Trim bank
---------

On the schematic each unit was a 48 fF MIM (5.6 um square) on an 80 um sg13_hv_nmos; the drawn
core has 58 fF units (6.2 um) on the same switches (see "Layout"). The switched part's Q at
2.44 GHz is 20.8 at tt and 8.9 at slow_hot, where the bank's gates see only 1.08 V (``switch``
bench, ``bank_q``). A Q of 30 at slow_hot would need a switch so wide that its off capacitance is
0.66 to 0.73 times the unit, so the step shrinks and the efficiency span over the codes
collapses; 120 um switches left only 3.1 points of span at tt against the 3-point row. The
``bank_q`` row is open, and the bank costs 1.9 % of the vdd power at tt and 3.3 % at slow_hot at
code 8. With the 58 fF units the ``switch`` bench reads a Q of 7.6 at slow_hot, and on the
extracted core with Lo = 4.4 nH the bank costs 3.6 % of the vdd power at tt and 5.5 % at
slow_hot at code 8, five codes above the best one (``chain``), and 2.7 % at tt at the best code
(``doc/code_table.rst``).

An off unit's gate is held only by the 1 kohm trim-pin feed of the bench. It followed the drain
through Cgd and burned 2 % of the supply power in that resistance, so each bit's gate line has an
RF bypass MIM of about ten times the bit's Cgd; the bank's loss at code 0 fell from 3.5 % to
1.3 % with it (ideal-drive run at the first W = 400 um point).

The fixed MIM carries the optimum at tt. With 182 fF the best code was 3 to 5 at every corner; at
74 fF it is 8 at tt and fast_cold and 7 at slow_hot (``trim`` bench). The optimum barely moves
over the corners (the ``trimmed`` bench's gain over code 8, ``trim_gain_pp``, is -0.14 to
+0.07 points), so the bank's range is wider than the corners need.

Why the efficiency peak is not at ZVS
-------------------------------------

The procedure trims for best drain efficiency, and the specification asks for a turn-on drain
voltage of 0.1 V or less after that trim. The review warned that the two may not coincide. In
this design they do not, in either cut: no code of the bank brings the turn-on voltage near zero
(``doc/code_table.rst``). Operating points that do reach ZVS lose much of their efficiency. The
first three attempts were recorded on the first cut, each with an ideal 50 ohm sine on the
switch gate in place of the driver, so that only the output network and switch were judged; the
fourth is the second cut's own table:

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
4. The second cut's network (excess reactance 0.83 times the load, 400 um switch, the cascode
   driver), from ``make table`` at tt: the smallest turn-on voltage inside the bank's range is
   +0.947 V at code 0, where the drain efficiency is 37.8 % against 41.5 % at codes 7 and 8 at
   the peak. At the best code, 8 (the vertex of the parabola over five codes), it is +1.381 V. The turn-on voltage rises with the code throughout, so a
   smaller fixed MIM would reach lower values only further from the peak. No wider search was
   made. These are the second cut's schematic figures with Lf = 7.5 nH. The drawn macro with
   its 5.5 nH feed gives +0.877 V and 35.3 % at code 0 and +1.535 V at its 39.4 % peak at code 8
   (``doc/code_table.rst``).
5. Shaped waveforms on the switch gate of the extracted core, with the macro's drain network and
   bank, over all 16 codes at tt: a sine at the chain's gate mean and swing, the same with a
   third harmonic of one sixth in the phase that flattens the top, and both again at 1.3 times
   the swing and a 0.1 V lower mean. The peaks stayed at codes 8 to 10 with turn-on voltages of
   1.07 to 1.33 V, and the nearest approach to ZVS was 0.27 V at code 0, 8.5 points below that
   waveform's own peak.

The cause is the slow turn-off of the sine-driven switch. The channel current falls over about
40 degrees of the cycle, and more shunt capacitance slows the drain's rise through that interval.
The turn-off overlap loss therefore falls faster with capacitance than the turn-on loss
0.5 C v\ :sub:`on`\ :sup:`2` f grows, and the efficiency keeps rising well past ZVS. The ``zvs``, ``zvs_mismatch`` and ``zvs_untrimmed`` rows stay open with their figures.

A gate network that adds the third harmonic was named here as the way to a faster gate edge, and
the fifth attempt tried the waveform it would give. The flat top lowered the turn-on voltage by
0.06 to 0.25 V and added at most 1.1 points of drain efficiency, and a larger swing with a lower
mean was worth more (1.9 to 4.0 points) without moving the peak toward ZVS either. ZVS would need
less drain capacitance than code 0 leaves, so a flattened gate is no remedy in this design. The
same record shows where the chain loses against an ideal sine at the same code (5.2 points at
code 8). Half the chain's peak-to-peak gate swing is 10 % more than its fundamental, which
accounts for 1.1 points. The rest, 4.5 points, is the chain's own gate shape: its second harmonic
(0.17 of the fundamental) and a third harmonic that sharpens the top keep the switch on for 70.7 %
of the period instead of 66.2 %, and the loss appears in the switch (its share of the vdd power
rises from 27.1 to 32.5 %), not in the coils or the bank. An ideal source with the chain's gate
copied to its third harmonic gives the chain's efficiency within 0.4 points at code 8, and loss
in the drive network does not enter the drain efficiency at all.

Each of the five attempts has its own record in ``doc/attempts/`` (``zvs_1`` to ``zvs_5``). The
locked turn-on voltage rows carry the first four as out of reach, and the fifth is named in their
``signoff/pending`` entries, since the lock's own lists change only with the lock. The model's own record is
``doc/attempts/trim_yield_model.rst``.

Layout
------

``layout/core.py`` draws the core with the kit's PCells, one device or capacitor at a time, and
``make extracted`` writes the GDS, has signoff extract it with Magic and folds the fingers back
into devices (below). The core is about 200 by 160 um (``core.area_um2`` 31974 in the run of
``signoff/core.toml``). The switch is one row of 80 fingers of 5 um at the lower left, the driver's
common-source row and its cascode row sit above it, and the 5.4 pF interstage MIM above those.
The bank's array, its 15 switches and its four hold resistors are to the right, and the four gate
bypass MIMs below the switch.

Every transistor row is drawn alike. The source strips stay on Metal1 and join a Metal1 bar under
the fingers, with a substrate tie below it. The gate fingers join a poly bar above the fingers,
and only the drain strips rise to Metal2, over the gate bar, to a drain bar above. The first
drawing had both source and drain strips on Metal2 as well, and the extracted coupling between
them was 27 fF more on the drain and 67 fF more between the cascode's drain and the middle node.

The cascode row sits on the common-source row's drain bar and has no tie of its own, and it is
25 um longer than the common-source row. A second substrate tie beside the common-source row's,
under the cascode's overhang, keeps every part of the cascode's N+ active within 20 um of a tie
(LU.b); without it the far 8 um of the row would lie up to 24.5 um from one.

The bank's 15 units sit in a 3 by 5 array inside a ring of 20 dummies, whose plates are shorted
and tied to vss. Bit 0 is the centre unit, bit 1 the two beside it, bit 2 the four at the ends of
the middle row and the middle column, and bit 3 the other eight, in the outer rows, so each bit's
centroid is the array's centre and a linear gradient moves every bit alike. The top plates carry the drain on
TopMetal2 through TopVia2, and each bottom plate drops through Via4 to a Metal4 line of its bit
under its row, which runs to a Metal3 collector of that bit beside the array. The switches sit
below the array in a row for each bit (bit 3 in two), and each row's drain bar reaches its bit's
collector.

The drain runs on TopMetal2: a 3 um strap on the switch's drain bar, stacked on every metal down
to Metal2, runs to the array and on over it to the drain pin on the output side. Its width was
chosen for its resistance at the chain's current. At tt the stage draws 8.3 mA from vdd (``chain``). In an
ideal class-E stage the switch current peaks near 2.9 times the supply current and its rms value
is about 1.5 times, so about 24 mA peak and 12.5 mA rms run between the pin and the switch. With
the kit's sheet resistance of 11 mohm per square (the kit's Magic extraction rules), the 52 um of
3 um strap from the array to the switch are 0.19 ohm and the stripes over the array to the pin
about 0.04 ohm. The three stripes are 5.64 um wide and 2.36 um apart over 62 um, so a 2 um
TopMetal2 bridge crosses them between the active columns and the dummy column and splits that
run into 32 and 28 um, under the 50 um past which the kit asks 5 um of space beside a line wider
than 5 um (TM2.bR). It adds 0.7 fF from the drain to vss in the netlist that ``make extracted``
writes. The strap drops about 6 mV at the current peak and burns about 0.04 mW, 0.5 % of
the vdd power. A narrower strap burns more in proportion, and a wider one adds capacitance to the
drain. Extraction is capacitance only, so this loss is an estimate and is not in the simulated
figures.

Extraction and the folded netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic lists every finger as a transistor of its own, 630 in the core. One chain transient at tt
with the core's devices split that way (the schematic written finger by finger) took 13 min 20 s
against 39 s with the multi-finger devices, and gave 5.05 dBm against 4.83 dBm, because the kit's
model does not treat one-finger devices as the fingers of one multi-finger device. A whole sign-off
run would not fit in CI, and the split netlist is not a model of the drawn core. ``deltae/fold.py``
therefore merges the fingers that share gate, bulk, model and length and join the same two nets
into one device with the summed width, ng equal to the count, and the summed junction areas and
perimeters that Magic gave. Every capacitor is kept. The configurations name the folded netlist
with ``extracted``, and signoff checks that it matches the schematic and holds Magic's capacitance.
The bank's parallel switches of one bit become one device, so a mismatch sample draws one threshold
a bit rather than one a unit switch.

What extraction moved
~~~~~~~~~~~~~~~~~~~~~

The runs in this part are ``signoff sim`` of the ``trim``, ``trimmed`` and ``chain`` benches and of
``core_bank`` (``signoff/core.toml``) on each drawing in turn, with the core extracted.

The first drawing, with both strip sets on Metal2 and the schematic's 74 fF fixed MIM still in
the bank, put 174 fF more on the drain at code 0 than the schematic has (``core_bank``: 685 fF
against 511 fF). The best code fell to 1 at tt and the procedure picked 0, while the output and
the efficiency rose with the extra capacitance: 5.19 dBm and 44.3 % at tt after trim, 3.83 dBm and
39.5 % at slow_hot. With the sources on Metal1 alone the drain carries about 100 fF of wiring,
mostly the switch's own strips, and 20 fF to the switch gate. Removing the fixed MIM then left the
drain 46 fF above the schematic's at code 0 and put the best code at 7 at tt, fast_cold and
slow_cold.

That peak was too flat for the procedure. The bits' nodes carry 16 to 39 fF of wiring a unit,
which an off unit leaves in series with its MIM, so the code step fell from 29 fF on the schematic
to 26 fF. ``de_span`` was 2.5 points at tt, and the procedure missed the best code by 2 at
slow_cold, where the efficiency of codes 4 to 8 lay within 0.1 points. Units of 6.2 um (58 fF)
give 35 fF steps: the best code is 3 or 4 at every corner, the procedure is within one code of it
everywhere, and ``de_span`` is 5.7 points at tt (all with Lo = 3.6 nH). The bank's step at its major carry, from code 7
to code 8, is 1.33 times the mean step at tt (row ``msb_step``), because the small bits carry more
wiring for each unit than bit 3.

The chain measured the bank's loss through the schematic's estimated drain-strap resistor, which
the extracted core does not have. It now takes each bit node's voltage times the current in that
bit's units, from the units' capacitance (a lone unit in the testbench, charged by a ramp) and the
voltage across them.

The gate bias and the detector drawn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``layout/gate_bias.py`` and ``layout/detector.py`` draw the two leaf blocks with the same
primitives as the core (``layout/drawing.py``), and each has a configuration of its own,
``signoff/gate_bias.toml`` and ``signoff/detector.toml``, with DRC, LVS, extraction and one row
on the extracted block at the five corners. ``signoff/deltae.toml`` lists both with their layouts
and Magic's netlists, so every transistor of the macro is simulated from its layout. The two
netlists are not folded. They are small, and the bias replica's four fingers must stay four
devices so that each draws its own mismatch.

The row figures and areas in this part are from the CI run named in the README, and the wiring
capacitances from the netlists that ``make extracted`` writes.

The gate bias is 37.8 by 67.8 um (``gate_bias.area_um2`` 2564). The two 26 um MIMs take most of
it, stacked on the left over a vss spine on Metal3. The switch replica's four fingers sit in one
row under them, drawn as the switch's fingers are (unrotated, gates vertical, source on the left
of each finger), with a dummy finger of the same PCell at each end and one substrate tie under
the row. Each finger's drain strip meets the gate bar through one Via1, so the four are wired
alike. LVS drops both dummies as shorted devices. The three long feeds stand upright in a column
on the right, and the driver replica sits at its top. The replica node carries 17 fF of wiring,
under 2 % of its 1 pF decoupling, and the block row ``block_overdrive`` reads the same 269 to
555 mV above one switch finger's threshold as the schematic did.

The detector is 55.1 by 67.6 um (``detector.area_um2`` 3725). The reference half is the
rectifier half moved 26.4 um to the right, not mirrored, so both see the same surroundings: a
column of MIMs on the left (tap bypass, tap, and the two filter capacitors) and the resistors
upright beside it. The 300 um bias resistor is drawn as six straight 50 um pieces in series,
which LVS merges back. Magic gives the six pieces 155.0 kohm against the schematic's 154.3 kohm
(0.45 % more, from the extra end contacts). The two diodes sit below the halves in one row of
five devices of the same PCell and orientation (dummy, XMP, dummy, XMN, dummy) over one substrate
tie, so each diode has the same dummy at the same distance on both sides. The two ap routes come
down to them as mirror images of one length. With no RF the extracted difference is below 1 nV
at every corner.

The drawn detector reads about 15 % less than the schematic at the same RF, because its tap
nodes carry wiring. The rectifier's ap node has 4.1 fF (of which about 1.2 fF is Magic's
charge for the bypass MIM's own plates) and tp 3.1 fF, mostly the tap MIM's bottom plate. In a
schematic test, 4.9 fF on ap cost 14 % of the reading. The trim procedure reads the detector
through its table, so ``make detector-law`` was run again on the drawn detector. Its readings
end at 84 mV at vdd = 1.3 V (96 mV on the schematic), and the per-code factors moved by less
than 0.2 %. With the new table the procedure still picks the best code at all five corners
(``trim``).

Two block benches still run on schematic devices. ``switch`` judges the switch's share of the
shunt capacitance on the schematic switch and bank, because the switch's own charge cannot be
told apart from the bank's at the drawn core's drain. Extraction adds wiring to the drain and
nothing to the switch, so the schematic's share is the higher of the two. The bank's Q in the
same bench is now read on the drawn core, from the difference between codes 15 and 0 with the
switch held off (7.66 at slow_hot, against 7.6 on the schematic). ``gate_bias_check`` loads the
bias with the drawn core's switch gate.

Output-stage model
------------------

``deltae/model.py`` integrates the class-E network over 64 slices of a period. The network is
the DC feed (Lf with its resistance and the bench's 0.1 ohm of bonding), the drain node, the
output side as a series R, L and C, the bank's switched part as a series R and C, and the idle
bank's loss. In each slice the switch is a conductance, its current over its drain voltage at the
slice's gate and drain voltage, and Cgd ties the drain to the gate's waveform. Each slice is
integrated exactly with the matrix exponential, and the one-period transition matrix gives the
periodic steady state. The conductance depends on the drain and the gate on the drain, so the
steady state is found again with the last pass's drain until the drain and gate move less than
0.1 mV, which takes about 23 passes.

Every part comes from block runs of the ``model`` bench (``benches/model_tb.sp``) on the same
cells as the chain, the core extracted, made at the production point (0.8 V, 1.2 V, 27 C) and at
the corner with the corner's process:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Part
     - Block run
   * - Switch current
     - DC sweep of the core's switch over gate (-1 to 2.6 V) and drain (-0.8 to 3.6 V)
   * - Drain capacitance
     - Drain charge along a 0.2 ns ramp to 3.3 V with the gate held at 0 V, over the drain peak
   * - Cgd against gate voltage
     - Drain charge along a 0.2 ns gate ramp from -1 to 2.4 V with the drain held at 0 V
   * - Bank per code
     - Drain admittance at 2.44 GHz at each code, gate held off; the step from code 0 is a
       series R and C, code 0's conductance reaches the drain through a 100 pF block
   * - Output side and DC feed
     - Impedance at 2.44 and 4.88 GHz of the load network with the detector, pad and 50 ohm,
       their transfer to the 50 ohm load, and the feed's impedance
   * - Gate waveform
     - The chain's drive into the core over 84 ns (64 ns before the bias was settled), the drain driven by eight harmonic sources
       set to the model's drain, and the gate's AC response to the drain up to the eighth
       harmonic
   * - Threshold
     - The chain's replica, where the gate's rise through it marks the turn-on voltage

The gate waveform took three recorded attempts, each compared with the chain at tt (codes 0, 3, 8
and 15) and with the ``model`` bench at the corners:

1. The gate run with the drain held at vdd and Cgd fixed at its value with the gate off (104 to
   109 fF). The drain efficiency agreed within 1.7 points at every corner, but the turn-on
   voltage read 0.26 to 0.46 V below the transistors' (1.05 V against 1.40 V at tt and code 3)
   and the drain peaked too early.
2. The gate moved by its small-signal response to the drain's harmonics (0.19 at 4.88 GHz,
   0.08 at 2.44 GHz) changed the turn-on voltage by 0.02 V. Driving the gate run's drain with the
   chain's own drain waveform reproduced the chain's gate within 8 mV, yet the model's turn-on
   voltage fell further (0.91 V at code 3), so the gate waveform was not the cause.
3. Cgd grows with the channel, from 110 fF with the gate off to 300 to 400 fF with it on (the
   gate ramp above). With Cgd following the gate, the chain's gate gave turn-on voltages within
   0.15 V and efficiencies within 1.2 points. The model now drives the gate run's drain with its
   own drain waveform at the code the production set picks with the drain held, and the
   small-signal response covers each code's departure from that waveform.

With the third, the ``model`` bench reads the drain efficiency within 0.41 points of one chain
transient at the model's code at tt, 1.24 at slow_hot, 0.48 at slow_cold, 0.94 at fast_cold and
0.36 at fast_hot, and the turn-on voltage within 0.04 to 0.13 V. The output power reads 0.2 to
0.3 dB low and the drain peak 0.17 to 0.26 V low. The model's code is 2 at every corner; the
procedure picks 2 at tt and slow_hot and 3 at fast_cold. These figures are from the run with the
7.5 nH feed. Since the bank was centred the model's code is 6 at tt and the slow corners and 7 at
the fast ones, and its drain efficiency lies within 0.02 to 1.65 points of the chain (the
sign-off run in the README, 1.65 at slow_hot).

The yield draws 2000 dies with a fixed seed: one global MIM factor each (one sigma 3.3 %) and one
local factor a unit (one sigma 1 % over the square root of the unit's 38.4 um\ :sup:`2`, so
0.16 %). The model is tabulated at every code over the switched capacitance scaled by 0.85 to
1.15, each die is trimmed on the production table with its own scale at each code (the
procedure's pick on the model's efficiency), and its turn-on voltage at the held code is read
from the corner's table. The spread moves only the bank's switched capacitance; the idle units,
Cb and the driver's MIMs keep their corner values. With nominal capacitors the model's turn-on
voltage at its trimmed code is 1.18 to 1.70 V over the corners, no modelled die comes within
0.1 V, and the yield is 0 % at every corner, for the reason given in "Why the efficiency peak is
not at ZVS".

The third planted fault moves the model. On the 7.5 nH design, Lf entered at half its value
moved the model's code at tt from 2 to 15 and its efficiency there from 42.4 to 36.7 % (its block
runs read the coil), and the ``code_best_inside`` row caught it, because the best code moved to 15
as well. Since the bank was centred the fault is the feed left at 7.5 nH (see "Centring the
bank"). Two other candidates were tried first and not kept: the
switch replica's resistor at twice its value left ``bias_overdrive`` at 206.8 mV at slow_cold,
inside its 200 mV limit, and the halved Lf left ``supply_power`` at 13.97 mW at tt, inside 14 mW.

Centring the bank
-----------------

On the extracted core with Lf = 7.5 nH the best code was 3 at every corner and the procedure
picked 2. A die with two steps (about 70 fF) more drain capacitance than extracted would then
have had its optimum below code 0, while twelve codes above stood unused, and the first drawing
of the core had moved the drain by 174 fF. The bank is there to absorb errors of that size, so
the optimum was moved to the middle of the bank. A shorter DC feed asks for more shunt
capacitance, because the drain network moves toward the parallel-tuned form of class E, whose
optimum shunt susceptance is larger. Three recorded attempts:

1. Lf swept at tt with the ``trim`` bench, the core extracted and the other blocks on the
   schematic:

   =========  =========  =========  =======  =======
   Lf         best code  procedure  peak DE  de_span
   =========  =========  =========  =======  =======
   7.5 nH     3          2          42.90 %  7.66
   6.0 nH     6          5          41.03 %  3.99
   5.75 nH    7          6          40.61 %  3.93
   5.5 nH     8          7          40.25 %  4.69
   5.0 nH     9          8          39.15 %  6.12
   =========  =========  =========  =======  =======

   The peak efficiency falls by about 1.3 points for each nH, because the feed carries more
   ripple current and the peak flattens (at 5.75 nH codes 6 to 8 lie within 0.04 points).
2. Lf = 5.5 nH at every corner: the best code is 8 at tt, slow_hot, fast_cold and fast_hot and
   7 at slow_cold, and the procedure picks 7 everywhere. After trim the chain gives 4.61 dBm,
   40.1 % and 13.08 mW at tt and 3.15 dBm and 33.8 % at slow_hot. The locked output row kept only
   0.15 dB at slow_hot, against 0.29 dB before, and the switch's drain-to-gate voltage at
   fast_cold rose from 2.72 to 2.96 V, at code 0, now eight codes below the peak.
3. The drive retuned for the margin at slow_hot, with Lf = 5.5 nH (``trimmed`` at slow_hot and
   tt):

   ================================================  ================  ===============
   Change                                            slow_hot, 0.8 V   tt supply power
   ================================================  ================  ===============
   none (replica resistors 4 um and 80 um)           3.15 dBm, 33.8 %  13.08 mW
   switch replica resistor 3.6 um                    3.19 dBm, 33.8 %  not run
   switch replica resistor 3.2 um                    3.22 dBm, 33.9 %  not run
   driver replica resistor 70 um                     3.26 dBm, 34.3 %  not run
   3.2 um and 70 um                                  3.32 dBm, 34.3 %  13.48 mW
   switch replica resistor 2.8 um                    3.25 dBm, 33.9 %  13.24 mW
   3.2 um, driver replica from nh at 52 um           3.33 dBm, 34.4 %  13.30 mW
   3.2 um, driver replica from nh at 46 um           3.41 dBm, 34.8 %  13.57 mW
   2.8 um, driver replica from nh at 52 um (kept)    3.41 dBm, 34.2 %  13.45 mW
   ================================================  ================  ===============

   The switch replica's resistor sets the switch bias. At 2.8 um the bias sits 0.4 V above the
   threshold at tt and 0.56 V at fast_hot (``bias_overdrive``, at most 0.6 V), and the gate's
   low point rises with it, which the load mismatch rows need (see "Load mismatch"). The driver
   replica's current was set by vdrv less its threshold, so the fast corners, at 1.32 V, drew
   1.6 times the current of the slow ones. Fed from the switch replica's node, which sits a
   fixed overdrive above the hv threshold, it follows process instead: the driver idles at
   2.09 mA at slow_hot, 2.68 mA at tt and 3.37 mA at fast_cold (``gate_bias_check``).

The kept point has the best code at 7 or 8 at every corner. The figures in the table above were
made with the old detector table, whose production trim picked code 5 or 6 on the slow dies. With
the per-code table (next section) it picks 7, and the sign-off run gives 3.35 dBm and 34.6 % at
slow_hot and 13.43 mW at tt (README). The planted fault that entered Lf at
half its value now moves the optimum so far above code 15 that the procedure refuses the die,
and a refusal is a crash of the ``trim`` bench, not a failed row. The fault is now the feed coil
left at its old 7.5 nH, which puts the best code back at 2 or 3 at every corner, where
``code_best_inside`` fails, and moves the model's code with it.

Detector correction across the codes
------------------------------------

Centring flattened the efficiency peak, and the procedure's estimate then peaked 0.8 to 1.2
codes below the true one at every corner (at tt the vertex of the estimate was at 6.32 against
7.15). The cause is the detector's reading, not the current. The load voltage carries more 2nd
harmonic at the low codes, and the detector's one-pole tap passes part of it, so the law read
2.6 % more power than the fundamental at code 0 and 0.7 % less at code 15, a tilt of about
0.2 % a code. With a peak that moves only 0.05 to 0.2 points over three codes, that tilt is
enough to move the vertex by a code.

``deltae/detector_law.py`` now also runs the 16 codes at tt, 0.8 V, 1.2 V and 27 C and writes a
factor for each code, the law's power at that code's reading over the chain's fundamental, in a
second section of ``deltae/detector_law.csv``. The procedure divides each code's law power by
its factor. The factors come from tt only, yet offline on the corner runs' logs they put the
estimate's vertex within 0.17 codes of the true one at every corner, and the ``trim`` runs at
slow_cold and slow_hot with the new table picked the best code (7) at both. In the sign-off run
the procedure's code equals the best code at all five corners.

Harmonics
---------

The load network is a low-pass L section, so the drain's harmonics reach the 50 ohm load. The
chain's measure block reads the 2nd and 3rd harmonic of v(rf_out) over the last ten periods in
the same way as the fundamental, and ``chain`` and ``trimmed`` print them as ``h2_dbm`` and
``h3_dbm``. A short test runs the deck's own lines in ngspice on a wave with known components.
The datasheet gives both at every corner after trim, beside the restricted-band figure.

Load mismatch
-------------

A body-worn antenna detunes, so the ``load_mismatch`` bench drives the chain at fast_cold and
0.9 V into a VSWR of 3:1 at eight phases (45 degree steps), at code 7, the best code at
fast_cold, and at code 0. The antenna is the chain testbench's load resistor altered to the
parallel resistance, with an ideal L or C across it for the susceptance, outside the rf_out pad.
The output power is the fundamental of v(rf_out) across that resistance.

Code 0 sets every maximum. There the drain has far less capacitance than its optimum, so into the
low-resistance phases (135 to 225 degrees) it peaks near 3.0 V and pulls the switch gate down to
about -0.6 to -0.7 V through Cgd. The gate then carries the disturbance back through Ls to the cascode
drain, which rings up to vdrv plus 1.34 V while the driver is off, with the middle node at vdrv
less the cascode's threshold.

Before the bank was centred the bench read 3.17 V from drain to gate and 1.6497 V on the stack.
Centring put code 0 eight codes below the peak and raised them to 3.38 V and 1.69 V. The higher
switch bias (the 2.8 um replica resistor) lifts the gate's low point and meets
``mismatch_gate_drain``. The stack stays about 0.06 V over its 1.65 V, and three recorded
attempts (``doc/attempts/mismatch_stack_*.rst``) found no mend that keeps the locked output row at
slow_hot: the bias currents move it by 0.02 V at most, a swamping MIM on the switch gate helps
only with the interstage detuned far enough to cut the gate swing, and a clamp on the cascode
drain meets it but overstresses its own upper diode. At the best code the stack stayed within
1.61 V at every phase, so a die trimmed near mid-scale is inside its ratings. ``mismatch_stack``
is listed in ``signoff/pending``.

The settled gate bias changed these figures (CI run on 7dd2e5f). The 1.4 kohm feed takes some of
the gate's swing, so the gate's low point at code 0 is now -0.34 and -0.43 V at 180 and 225
degrees, the switch reads 2.98 V from drain to gate, the off bank switches 2.64 V and the
cascode 1.67 V.

Settled bias and stepped search
-------------------------------

A production tester does not restart the die for each code. It powers and drives the die once,
steps the trim pins and waits only for each code's own transient before it reads the detector and
the supply current. The searches now do the same. A search is one transient: code 0 from
power-up, then codes 1 to 15 upward, then code 0 again. The trim pins are stepped through their
1 kohm by PWL sources with 0.1 ns edges, and each code is read over the last ten periods of its
slot. The chain deck steps codes 0, 8 and 15 in the same way, the load-mismatch deck code 0 and
the best code for each phase, and the trimmed bench's row run the chosen code and code 8.

Switch gate bias
~~~~~~~~~~~~~~~~

The switch gate is a floating node between the interstage block Cc (5.4 pF) and the gate, and
its bias arrives through the feed resistor of ``gate_bias``. With the 10.3 kohm feed it settled
with a time constant of 63 ns at tt, 77 ns at slow_hot and 52 ns at fast_cold (per-period mean
of the gate over 240 ns, fitted from 15 ns on). The RF turn-on pulls the gate's mean about
65 mV below its bias, so at 64 ns every figure of the macro was read 25 to 31 mV short, while
the two adjacent windows of ``settling`` differed by only 0.13 % of the supply power.

A smaller Cc would need a longer Ls, whose Q of 10 puts more loss in series with the gate, and
a redrawn core. A lower feed resistance costs its V^2/2R of the gate's RF instead, and only the
bias block changes. We took the feed down to 2.5 um of rppd, 1.41 kohm at tt (1.28 to
1.54 kohm over the corners). It takes about 0.3 mW of the gate's RF at tt, where the gate swings
0.93 V, against 0.05 mW with 10.3 kohm. A sweep of Ls from 10.6 to 12.4 nH at slow_hot and 0.8 V
gave 3.27, 3.30, 3.25 and 3.14 dBm at code 7, so 11.2 nH stays. Against the old feed read fully
settled (3.47 dBm there at 300 ns) the output at slow_hot lost about 0.19 dB.

The driver's gate bias turned out to be the next slow node. Its 23 kohm feed sits on the input
DC block Cin (1.9 pF) and the 200 um gate, and it settled in 60 to 80 ns. The first stepped
search at tt read code 0's detector 0.09 mV apart between the start and the repeat, because the
driver's current was still 0.05 % short in the first window. The feed is now 8 um of rppd,
4.3 kohm, which costs 0.02 dB at slow_hot. The replica node behind it has a source impedance of
its own of about 5 kohm, so the driver gate cannot get much faster without a new replica.
``make settling`` fits both biases from the per-period mean of each gate at code 8, from 15 ns
to 200 ns after power-up (run in the working tree of 7dd2e5f, on the extracted blocks):

.. list-table::
   :header-rows: 1

   * - Corner
     - Switch gate
     - Driver gate
   * - tt
     - 10.4 ns
     - 20.7 ns
   * - slow_hot
     - 12.5 ns
     - 27.3 ns
   * - slow_cold
     - 12.1 ns
     - 26.5 ns
   * - fast_cold
     - 9.0 ns
     - 15.9 ns
   * - fast_hot
     - 9.3 ns
     - 16.2 ns

Slots
~~~~~

The first window opens 80 ns after power-up, 6.4 time constants of the switch gate at slow_hot
and about three of the driver gate. A later code only waits until its own residual is small. A
step that turns bank bits on moves the gate biases a little and the detector's filter, and
settles in a few ns. A bit that turns off is slower: its floating node starts at 0 V and charges
through its 52 kohm rppd hold, with a time constant that grows with the bit's units (about 46 ns
for bit 3). The highest bit that a step turns off therefore sets the wait:

.. list-table::
   :header-rows: 1

   * - Step
     - Wait before the window
     - Steps of the upward search
   * - bits only turn on
     - 12 ns
     - 0 to 1, 2 to 3 and every even-to-odd step
   * - bit 0 turns off
     - 14 ns
     - 1 to 2, 5 to 6, 9 to 10, 13 to 14
   * - bit 1 turns off
     - 24 ns
     - 3 to 4, 11 to 12
   * - bit 2 turns off
     - 40 ns
     - 7 to 8
   * - bit 3 turns off
     - 240 ns
     - 15 to 0, the repeat reading

These came from two stepped searches with 80 ns slots at tt and at slow_hot (0.7 V, 85 C). For
each step we took the time after which the ten-period mean stays within a tenth of the
comparison's tolerances (0.05 % of the supply current, 0.03 mV of the detector, 0.02 point) of
its value at the slot's end. At slow_hot bit 2's step needed 34 ns, bit 1's 21 ns and bit 0's
9 ns, and the detector 7 to 14 ns after any step. The waits sit near these times, and the
comparison below shows that they hold its own tolerances with room. The repeat waits for bit 3's
node, whose last 0.02 % of supply current takes about 180 ns at slow_hot. A search is 630 ns
long, against 16 runs of 64 ns before.

The sweep runs upward. Downward, bit 3 turns off at the 8-to-7 step, right beside the optimum.

Reading a window
~~~~~~~~~~~~~~~~

The repeat reading at slow_hot first came out at 0.028 % of the vdd power against 0.02 %. A trace
of the same run showed 0.016 %. ngspice's ``meas avg`` does not interpolate at the window's
edges, and on the supply current's ripple that moved the mean by about 0.01 %; on a test sine
with 50 % ripple it was 243 ppm off, where ``meas integ`` over the same window was 6 ppm off.
Every window mean of the chain and load-mismatch decks is now an integral over the window.

Time step
~~~~~~~~~

The maximum step is 3 ps. At tt a 4 ps step took 0.63 of the time of 2 ps, but at code 0 and
fast_hot it read the turn-on voltage 11.6 mV high and the switch's drain-to-gate voltage 10.6 mV
low, against the comparison's 10 mV. 3 ps read them 4.9 and 4.2 mV off and took 47 s against
41 s for that run (restarted runs of 84 ns at fast_hot and fast_cold, codes 0 and 7).

Comparison
~~~~~~~~~~

``make compare`` runs the stepped search at each corner beside the same codes restarted from
power-up at a 2 ps step, with their windows at 80 ns. In the run recorded in ``doc/timing.rst``
the procedure's code and the best code agree at all five corners, at the corner's own point and
at the production point, and so do the codes of a downward sweep at tt and slow_hot. At every
code the detector reads within 0.11 mV, the vdd current within 0.14 % and the efficiency within
0.04 point. The figures that the rows read from the chain and from the trimmed bench's row run
stay within 0.012 dB of output, 0.02 point, 0.43 dB of harmonic, 6.6 mV of device voltage and
0.08 % of supply power.

The first comparison was made with 14 ns after every step, before the driver feed, the window
integrals and the 3 ps step. It read code 8, the step that turns three bits off, up to 0.23 mV
low on the detector and 0.15 point low on the efficiency. On a peak as flat as this one that
moved the procedure's pick by a code at six of thirteen points, and it is what set the waits by
the bit that turns off.

Refusing a die that moved
~~~~~~~~~~~~~~~~~~~~~~~~~

Each search reads code 0 again after code 15. On a running die the two readings agree within
0.011 mV of the detector and 0.011 % of the vdd current in every search of the CI run on b85734a, so a larger difference
means that the die's supply, temperature or probe contact moved while the codes were stepped, and
the code picked from that search cannot be trusted. The procedure therefore refuses a search
whose repeat differs from the first reading by more than the tester can resolve, in both the
single-ended and the differential mode, and names both readings in its message.

The tolerance is one step of what the tester reads, not a multiple of the simulated repeats. The
detector is read to 1 mV, the same resolution by which a stuck detector is judged. The vdd
current must be read to 0.1 % of its value (about 22 uA of the differential pair's 22 mA at tt),
which we state as a test condition of the trim. A finer current
reading would not help the pick much, because adjacent codes near the peak differ by only 0.05 to
0.2 point of efficiency, about 0.15 to 0.6 % of the estimate. A readings file whose repeat is
1.1 mV or 0.12 % off, either way, is refused, and one 0.95 mV and 0.09 % off is accepted
(``tests/test_trim.py``, ``tests/test_diff.py``). The rows ``repeat_power`` and
``repeat_detector`` still judge the simulated repeats against their much tighter 0.02 % and
0.05 mV.

Design failures
---------------

The rows down to the detector law's range are from the first cut; where the second cut changed
their fix, the row says so. The rows after it are from the second cut.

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
     - First cut: cascode removed. Second cut: an sg13_lv cascode with its gate on vdrv, which
       meets both devices' ratings.
   * - With the driver drain swing held to 0.33 V the switch gate reached only 0.54 V and the
       output -4.5 dBm (240-point search).
     - The Q = 10 interstage cannot step the voltage up enough at the driver current available.
     - First cut: the driver swung about 0.8 V at tt and its drain reached 2.1 V at the fast
       corners. Second cut: the cascode takes that swing (see "Drive").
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
   * - The first cut's drain had a flat top near 1.3 V, and its efficiency moved 1.2 points over
       all 16 codes at tt (design review).
     - Its series resonator left only +3.7 ohm of excess reactance, so the drain saw almost a
       pure resistance.
     - Series Lo and a 10 pF block, with 46 ohm of excess reactance (0.83 times the load).
   * - A 300 um switch gave 3.9 dBm at tt with an ideal 1.0 V gate sine (Lo 4.6 nH).
     - Too little output for the slow corners, which lose about 1 dB with the same gate drive.
     - 400 um, and Lo = 3.6 nH.
   * - 1.3 to 1.4 dBm at slow_hot and slow_cold at 0.8 V in exploration, against 4.1 dBm at tt.
     - Ideal bias sources at fixed voltages, which do not follow the slow devices' thresholds.
     - The exploration used the replicas from then on.
   * - 11 to 14 mW of vdrv at tt.
     - The driver replica on 3 to 6 kohm set the driver gate at 0.68 to 0.75 V, so the driver ran
       in class A.
     - About 40 kohm, which idles the driver near class C.
   * - The best code was 3 to 5 at every corner.
     - 182 fF of fixed MIM, chosen for the first 400 um point, was too much for the final drive.
     - 74 fF, which puts the best code at 7 or 8.
   * - The bank burned 2 % of the vdd power in the trim-pin feeds.
     - Off units' gates followed the drain through Cgd.
     - An RF bypass MIM on each bit's gate line.
   * - The procedure's estimates read about 11 points below the true efficiency.
     - The detector law was still the first cut's.
     - Law regenerated from the second cut's chain (``make detector-law``).
   * - ``stack_headroom`` read two values at one corner, and the crossings run stopped on it.
     - The chain's measure of the stack's lowest point had the same name as the printed figure,
       so signoff read ngspice's own measure line as well.
     - The measure is named ``vstack_min``.
   * - The driver could not be held to 0.45 V of amplitude with the locked rows met.
     - At 0.45 V from 1.2 V the driver is at most 29 % efficient, and the 400 um gate needs about
       2 mW of RF.
     - Not fixed: the driver swings 0.85 V at tt, its devices stay within their ratings, and
       ``stack_headroom`` is open (see "Drive").
   * - The drawn core's drain carried 174 fF more than the schematic's at code 0, and the best
       code fell to 1 at tt (the procedure picked 0).
     - Source and drain strips both rose to Metal2, which doubled their coupling, and the
       schematic's 74 fF fixed MIM was still drawn.
     - Sources on Metal1 only, and no fixed MIM (see "Layout").
   * - On the extracted core ``de_span`` was 2.5 points at tt and the procedure missed the best
       code by 2 at slow_cold.
     - The bits' nodes carry 16 to 39 fF of wiring a unit, so the code step fell to 26 fF and the
       efficiency of codes 4 to 8 lay within 0.1 points.
     - 58 fF units, 35 fF steps.
   * - One chain transient at tt took 13 min 20 s with the core split finger by finger.
     - Magic lists each of the core's 630 fingers as a device.
     - ``deltae/fold.py`` folds them into the schematic's multi-finger devices (see "Layout").
   * - The chain stopped on the extracted core: no drain-strap resistor and no hierarchical
       inner nets.
     - The bank's loss was read through the schematic's estimated strap resistor, and the
       flattened netlist names inner nets ``xdriver_mid`` and ``xbank_n0``.
     - The loss comes from the unit capacitance and the voltage across each bit's units, and the
       chain probes the flattened names.
   * - ``make extracted`` drew nothing new after the script changed.
     - ``layout`` is a folder as well as a make target, so make took the target as up to date.
     - The target is phony.
   * - The model's turn-on voltage read 0.26 to 0.46 V below the transistors'.
     - Cgd was held at its value with the gate off, about 110 fF, while it reaches 300 to 400 fF
       with the channel on, so the model's drain rose too early after turn-off.
     - Cgd from a gate ramp, following the gate, and the gate run's drain driven with the
       model's drain (see "Output-stage model").
   * - The model's block deck stopped on "indexing a scalar".
     - ``ac lin 2 2.44e9 4.88e9`` gave ngspice one frequency, not two. The cause was not looked
       into.
     - Three frequencies from 2.44 to 7.32 GHz; a missing point still stops the deck.
   * - With the extracted core the best code was 3 at every corner and the procedure picked 2,
       so 70 fF more drain capacitance than extracted would have left the optimum outside the
       bank.
     - The 7.5 nH feed asked for little shunt capacitance, and the drawn drain's wiring already
       carried most of it.
     - Lf of 5.5 nH, which puts the best code at 7 or 8 (see "Centring the bank").
   * - Centring left the locked output row at slow_hot only 0.15 dB.
     - The shorter feed flattens the peak and costs about 2.6 points of efficiency at tt.
     - A higher switch bias and the driver replica fed from the switch replica's node: 3.41 dBm
       at slow_hot in exploration.
   * - The procedure picked two codes below the best one at slow_cold after centring.
     - The detector over-reads the low codes, whose load voltage carries more 2nd harmonic, and
       the flatter peak turned that tilt into a code.
     - A per-code factor in the detector table (see "Detector correction across the codes").
   * - The planted fault with Lf at half its value stopped the ``trim`` bench instead of failing
       a row.
     - The procedure now refuses an estimate that peaks at code 15, and a refusal is a crash of
       the bench.
     - The fault enters the feed coil at its old 7.5 nH, which ``code_best_inside`` catches.
   * - Into a VSWR of 3:1 at fast_cold the switch's drain-to-gate voltage reached 3.38 V and the
       cascode's drain to source 1.69 V, both at code 0.
     - Code 0 lies eight codes below the peak since centring, so the drain peaks near 3.0 V into
       the low-resistance phases and pulls the gate down through Cgd.
     - The higher switch bias meets the drain-to-gate row. The stack is not fixed: three recorded
       attempts, and ``mismatch_stack`` stays pending (see "Load mismatch").
   * - DRC V1.c1 at the last replica finger's diode via, and at the driver replica's.
     - The gate bar ends at the last gate, while the last drain strip lies past it, so that
       Via1 had no Metal1 around it.
     - A small Metal1 patch over each crossing, started at the bar's end to avoid an M1.b notch
       of 0.035 um.
   * - The driver replica's single 2 um finger had a gate bar narrower than a contact.
     - The row's gate bar is as wide as the finger's poly, 0.13 um.
     - A wider poly and Metal1 pad on that one device.
   * - The replica fault passed the block row unchanged.
     - Its patch changed the schematic only, while the rows now simulate the extracted block.
     - The patch draws and netlists the replica at 0.9 um together, so LVS passes and only the
       row can catch it.
   * - LVS found the detector's tap MIM top plate open, with DRC errors MIM.e and TM1.b.
     - At 8 um the cmim PCell draws its TopMetal1 0.22 um inside the MIM (at 5 um it overhangs by
       0.02 um), and the rf_out strap stopped at the MIM's edge.
     - The strap runs 0.9 um into the plate.
   * - DRC M5.b between the detector's halves.
     - The 5.2 um MIM's Metal5 plate is 6.4 um wide.
     - A wider gap between the halves, and later that MIM moved into the MIM column.
   * - The reference diode's source saw 0.12 fF from a filter MIM's top plate, the rectifier's
       8 aF.
     - Magic does not treat a MIM's bottom plate as a shield, and the MIM sat beside the diode
       row.
     - Every part of both halves kept away from the diode row.
   * - The vdrv strap coupled 0.53 fF to the reference's tap node and 0.27 fF to the
       rectifier's.
     - The strap crossed only the reference half's drop to its diode.
     - The diode row turned so that both drops come from above and vdrv runs below.
   * - The first detector drawing read 20 % below the schematic.
     - 5.9 fF of wiring on the rectifier's tap node.
     - Shorter drops, a minimum TopVia1 landing for the bypass MIM, one Metal2 run to the diode
       and 2 um more between the tap MIM and the bypass MIM brought it to 4.1 fF, about 15 %.
       The detector table was made again on the drawn detector.
   * - Every figure of the drawn macro was read 25 to 31 mV of switch gate bias short, while
       ``settling`` passed.
     - The 10.3 kohm feed on Cc and the gate settled in 52 to 77 ns, and two adjacent windows
       see only a few percent of what such a node still has to move.
     - A 1.4 kohm feed (9 to 12.5 ns), and the repeat reading in every search in place of
       ``settling`` (see "Settled bias and stepped search").
   * - The first stepped search at tt read code 0's detector 0.09 mV apart between its first
       reading and the repeat, against 0.05 mV.
     - The driver gate's 23 kohm feed on Cin settled in 60 to 80 ns, so the first window at
       62 ns still saw the driver's current 0.05 % short.
     - A 4.3 kohm driver feed (16 to 27 ns) and the first window at 80 ns.
   * - After a code step that turned bank bits off, the stepped search read the off switches'
       drain voltage 100 to 166 mV low and code 8's efficiency low enough to move the pick by a
       code at slow_hot.
     - The bit's floating node starts at 0 V and charges through its 52 kohm hold; 14 ns after
       every step was too short for bit 2.
     - Each step waits by the highest bit it turns off (12 to 40 ns, 240 ns for the repeat).
       40 ns after the 7-to-8 step the off switches still read 22 to 36 mV low at the slow
       corners; no row reads them there, since ``bank_switch_off`` comes from the chain, which
       steps its codes with bits only turning on.
   * - The repeat reading at slow_hot read 0.028 % of the vdd power against 0.02 %.
     - ``meas avg`` does not interpolate at the window's edges, about 0.01 % on the supply
       current's ripple.
     - Window means are integrals over the window.
   * - At a 4 ps step the turn-on voltage at code 0 and fast_hot read 11.6 mV above the 2 ps run.
     - The drain slews about 15 mV/ps at the gate's threshold crossing, so the crossing's time
       error shows directly.
     - A 3 ps step (4.9 mV).
   * - A window end of the chain deck was written 0.1 ps off the search's schedule.
     - It was added up from rounded window ends.
     - Five significant digits after the point, and ``tests/test_decks.py`` checks every window
       end and switching time of the decks against the schedule.


Differential mode
-----------------

``deltae_diff`` puts two copies of the single-ended half (``cells/half.spice``: drive network,
core, gate bias and feed) in antiphase between an input balun and an output lattice with a
harmonic filter. ``deltae`` instantiates the same half with its single-ended values, and its
chain at tt reads the same 4.59023 dBm as before the split. Every figure in this section is from
the schematic networks with the extracted core, gate bias and detector at tt, unless it says
otherwise.

The sweeps behind the choices below ran the ``diff_chain`` testbench and measure block on codes
stepped upward on one die, from a scratch script that swapped the output network and the feed
coil (it is not kept in the repository). Their figures are therefore from the same circuit and
measures as the benches, but not from a bench of ``signoff/deltae_diff.toml``; the final figures
are.

Filter without a trap at the drains
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first filter had a 2f0 trap at the drains' virtual ground (0.215 pF a drain and 2.447 nH),
2f0 and 3f0 shunt traps and two series tanks, on a 128 ohm lattice. At codes 5, 8 and 11 the
pair gave 28.6 to 29.3 % drain efficiency with it, 33.6 to 34.4 % with the drain trap taken out
and the lattice retrimmed, and 34.6 to 35.1 % with the plain lattice. On the AC bench the three
networks are 82.4, 83.2 and 85.6 % efficient from the drains, so the drain trap's loss at f0
explains less than one point of the five it cost. The rest is the waveform: the trap shorts the
drains' 2nd harmonic, which the class-E drain waveform needs. The drain trap was dropped, and the
2nd harmonic is now taken at the lattice's 50 ohm side alone.

The filter was then chosen on a small nodal model of the AC bench (a scratch script that is not kept, with Q = 10 coils and the kit's MIM density and periphery) for the most efficiency from the drains at given rejection, with every
MIM at its value and 10 % high and low (the cap corners), the lattice's four arms retrimmed each
time to a real load:

.. list-table::
   :header-rows: 1

   * - Rejection floor
     - Efficiency from the drains
     - 2f0 at tt / MIMs high / low
     - 3f0 at tt / high / low
   * - 33 and 32 dB at tt only
     - 81.6 %
     - 33.0 / 20.4 / 18.5 dB
     - 32.0 / 14.5 / 11.2 dB
   * - 38 and 36 dB at tt, 25 dB at the cap corners
     - 79.5 %
     - 38.0 / 25.1 / 25.0 dB
     - 42.9 / 25.0 / 25.1 dB
   * - 38 and 36 dB at tt, 28 dB at the cap corners
     - 78.4 %
     - 38.0 / 28.0 / 28.0 dB
     - 46.4 / 28.0 / 28.0 dB

The second differential cut built the middle set on a 185 ohm lattice, 79.6 % efficient with
37.7 dB at 2f0 and 42.6 dB at 3f0 at tt. It met every row at tt (the clean-clone CI run on
b85734a), but the notches move by 5 % with the MIMs' 10 % spread, and the harmonics reached the
load at -31.6 dBm (2nd, fast_cold) and -32.9 dBm (3rd, slow_cold). The 2nd harmonic is largest at
the fast corners, whose MIMs are 10 % low, and the 3rd at the slow corners, whose MIMs are 10 %
high, so the present filter was chosen for the rejection at those two ends separately:

.. list-table::
   :header-rows: 1

   * - Set
     - Efficiency from the drains
     - 2f0 at tt / MIMs high / low
     - 3f0 at tt / high / low
     - In the chain
   * - second cut
     - 79.6 %
     - 37.8 / 25.0 / 24.8 dB
     - 42.6 / 24.8 / 24.9 dB
     - 2nd -31.6 dBm at fast_cold, 3rd -32.9 dBm at slow_cold (CI run)
   * - 35 dB floors
     - 76.3 %
     - 38.0 / 35.7 / 35.0 dB
     - 44.1 / 35.0 / 35.8 dB
     - 2nd -40.6 dBm at fast_cold, 3rd -42.9 dBm at slow_cold, 30.1 % at tt
   * - present
     - 76.2 %
     - 42.2 / 32.9 / 38.4 dB
     - 42.8 / 36.9 / 26.9 dB
     - below

The present set stagger-tunes two 2f0 traps (1.91 x f0 at the lattice output, 2.01 x f0 at
rf_out) on either side of a series 3f0 tank, with the 3f0 trap tuned high to 3.10 x f0. The
efficiency from the drains hardly moves between such sets once they hold 35 dB or so at the
corners: seven optimisations with floors of 31 to 38 dB at the corners ended between 74 and
76.7 %. The figures in the last column are from code sweeps at 0.8 V on a 185 ohm lattice with 2.7 nH feeds, and the present set's figures at the corners are those of the CI run (Results below).

Lattice ratio, supply power and centring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each half sees a real load from the lattice, so the class E takes its parallel-tuned form, where
a shorter feed asks for more shunt capacitance and moves the efficiency peak to higher codes. The
two drivers take about 10 mW of vdrv, so the vdd side has about 18 mW of the 28 mW supply row,
and a lower lattice ratio buys efficiency with vdd power. With the second cut's filter, at code 8
and a 2.7 nH feed, 170, 185 and 200 ohm gave 31.8, 31.4 and 31.0 % for 27.7, 27.1 and 26.5 mW,
and 2.7 nH put the peak at code 7 or 8 (3.0 and 2.8 nH left it at code 4 or below, 2.6 nH moved
it to 9 at a point less).

The present filter costs about 1.6 points of drain efficiency more than that one, and the three
rows at tt then leave almost no room:

.. list-table::
   :header-rows: 1

   * - Lattice, feed
     - Drain efficiency
     - Supply power
     - Best code at tt
     - Run
   * - 185 ohm, 2.7 nH
     - 29.84 % at code 8
     - 27.1 mW
     - 7 or 8
     - ``diff_chain``-type sweep
   * - 185 ohm, 2.75 nH
     - 29.95 % at code 7
     - 27.3 mW
     - 5 to 7
     - sweep
   * - 170 ohm, 2.75 nH
     - 30.28 % at code 7
     - 27.9 mW
     - 5 to 7
     - sweep
   * - 175 ohm, 2.75 nH
     - 30.14 % at code 7, the code picked
     - 27.7 mW
     - 5
     - ``diff_trimmed`` at tt, first detector table
   * - 175 ohm, 2.8 nH
     - 30.41 % at code 5, the code picked
     - 27.7 mW
     - 4
     - ``diff_trimmed`` at tt, first detector table

More drive raises the efficiency by about a point for each extra mW of vdrv, which the supply row
does not have (``doc/attempts/diff_efficiency_2_more_drive.rst``). 175 ohm and 2.75 nH are built.
The pair's efficiency curve is flat within 0.15 point over codes 3 to 9, so its best code moves
between 4 and 8 with small changes, and the feed that would centre it at 7 or 8 (2.6 to 2.7 nH)
costs the 30 % row at tt. We keep the row and let the best code sit near 5.

Results
~~~~~~~

In the clean-clone CI run named in the README the production search picks code 5 at tt, the
pair's best, and 7 at the other four corners, each the best there. At tt and 0.8 V the pair gives
7.33 dBm, 30.19 % drain efficiency and 27.92 mW from both supplies, with the 2nd harmonic at
-48.2 dBm and the 3rd at -53.5 dBm, and the drains 0.19 dB and 1.3 degrees from antiphase. Both
harmonics stay at -42.1 dBm or below at every corner and at 0.9 V, and every device of both
halves stays inside its rating, into a VSWR of 3:1 as well. The efficiency row is missed at
slow_hot (25.5 %), fast_hot (26.8 %) and slow_cold (29.5 %) and recorded as out of reach with
three attempts (``doc/attempts/diff_efficiency_*.rst``). The detector after the filter reads the
fundamental alone, and its table (``deltae/detector_law_diff.csv``, ``make detector-law-diff``)
has per-code factors of 0.9997 to 1.0032.

Failures met
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With the first-cut lattice balun on the input the switch gates swung 0.70 V at tt against
       0.91 V single-ended.
     - With Lin = 5.5 nH each half's input reads about 42 - j185 ohm at the drive level, so the
       lattice sized for 50 ohm halves lost 7.8 dB. A matched balun overshoots (1.10 V and 14.4 mW
       of vdrv at tt).
     - Lin = 12 nH and a balun that takes in only part of the drive on purpose: 0.81 and 0.80 V at
       slow_hot against 0.83 V single-ended, 5.7 dB of loss at tt by the bench's definition,
       against the plan's 0.7 dB budget line, which stays listed.
   * - A plain lattice passed -15.2 dBm of 2nd and -14.2 dBm of 3rd harmonic at tt.
     - The 2nd harmonic is common-mode and the lattice's arms pass it, and the MIM arm passes the
       3rd harmonic.
     - The filter above.
   * - The first filter left 28.8 % drain efficiency and a 3rd harmonic of -38.7 dBm at code 8.
     - Its trap at the drains shorted their 2nd harmonic (above), and its 3f0 notch was narrow.
     - The drain trap was dropped and the filter chosen again for rejection at the cap corners
       too.
   * - 30.4 mW from both supplies at tt on the 128 ohm lattice, against 28 mW.
     - The output power was 7.6 dBm against a 3 dBm row, with the drivers taking about 10 mW.
     - A 185 ohm lattice in the second cut: 27.4 mW after trim.
   * - The pair's efficiency peaked at code 4 or below with a 3 nH feed on the new lattice.
     - The parallel-tuned class E wants less shunt capacitance for a longer feed.
     - 2.7 nH in the second cut: the peak and the procedure's code at 7.
   * - The second cut's filter let the 2nd harmonic reach -31.6 dBm at fast_cold and the 3rd
       -32.9 dBm at slow_cold (CI run on b85734a).
     - Its notches were tuned at the MIMs' typical value and move by 5 % with their spread.
     - Stagger-tuned 2f0 traps and a 3f0 trap tuned high, chosen for the rejection at the MIM
       corners: -42.1 dBm or below everywhere.
   * - With that filter the pair gave 29.84 % at tt on the 185 ohm lattice.
     - The filter takes 1.6 points more than the second cut's.
     - 175 ohm and a 2.75 nH feed: 30.19 % and 27.92 mW after trim, with the best code at 5.
   * - The efficiency row missed at slow_hot, fast_hot and slow_cold.
     - Each half gives about 34.6 % at its drain at slow_hot, and the lattice's Q = 10 coils and the filter take about a quarter of it.
     - None found; three attempts recorded as out of reach.
