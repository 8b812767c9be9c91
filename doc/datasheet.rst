deltae datasheet
================

deltae is a 2.44 GHz class-E transmit amplifier macro for a wearable biotelemetry radio on IHP
SG13G2. From a 0.8 V supply it delivers 3 dBm or more into 50 ohm with -9 dBm of drive from a 50
ohm source. The drain shunt capacitance of the class-E stage is a few hundred femtofarads and
moves with process, so a 4-bit MIM bank on the drain is trimmed once per die in production. The
trim procedure steps the code at 0.8 V, 1.2 V and 27 C, reads the on-chip detector and the supply
current, keeps the code of best estimated drain efficiency and holds it over supply and
temperature.

The driver is an sg13_lv common-source stage under an sg13_lv cascode, tuned onto the switch gate
through Ls. The switch is 400 um of sg13_hv_nmos. Its gate bias comes from a diode-connected
replica, so the bias follows the switch threshold over process and temperature. The drain is fed
through Lf = 5.5 nH and drives the 50 ohm load through Lo = 4.4 nH and a 10 pF block. The core
(driver, switch and trim bank), the gate bias and the detector are drawn and pass DRC and LVS,
so every transistor of the macro is simulated from its layout. The coils and the top-level
passives (Cin, Cb and the decoupling) are schematic parts.

::

                           vdrv                                        vdd
                            |                                           |
                            Ld                                          Lf
                            |                                           |
  rf_in -Cin-Lin-+- driver gate   cascode drain -Cc-Ls-+- switch gate    switch drain -+- Lo - Cb -+- rf_out
                 |   (CS + cascode) |                   |                              |           |
                 |                 Cd                   |                          trim_bank    detector
                 +------------- gate_bias --------------+                       trim3..trim0  det_p, det_n
                              (rppd, replicas)

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - ``rf_in``
     - input
     - RF drive, 50 ohm source, -9 dBm available; DC blocked inside
   * - ``rf_out``
     - output
     - RF output into 50 ohm; DC blocked inside
   * - ``vdd``
     - supply
     - class-E stage, 0.7 to 0.9 V
   * - ``vdrv``
     - supply
     - driver, bias and detector, 1.08 to 1.32 V
   * - ``trim3`` to ``trim0``
     - input
     - static trim code, 0 or vdrv; ``trim3`` is the MSB
   * - ``det_p``, ``det_n``
     - output
     - detector pair, read as a difference through a high-impedance input
   * - ``vss``
     - ground
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typical
     - Max
   * - Carrier frequency
     -
     - 2.44 GHz
     -
   * - vdd
     - 0.7 V
     - 0.8 V
     - 0.9 V
   * - vdrv
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - 0 C
     - 27 C
     - 85 C
   * - Available drive at ``rf_in``
     -
     - -9 dBm
     -
   * - Load at ``rf_out``
     -
     - 50 ohm
     -

The benches place an estimated 50 fF pad on ``rf_in`` and on ``rf_out``, feed each supply through
1 nH and 0.1 ohm, and drive the trim pins through 1 kohm. The sign-off corners pair slow
transistors with the low supplies, 85 C or 0 C and the worst-case passives (slow_hot,
slow_cold), and fast transistors with the high supplies and the best-case passives (fast_cold,
fast_hot). The trim code is chosen at 0.8 V, 1.2 V and 27 C on each corner's process and held at
the corner's own supply and temperature.

Characteristics
---------------

Every figure below comes from the sign-off run of ``signoff/deltae.toml`` and the three block
configurations that ``.ci/run`` made on a clean clone of commit 7dd2e5f (its ``spec/values.csv``
and the benches' logs). The Run column names the bench of that run. "Extracted" means that every
transistor is simulated from its layout: the core from Magic's capacitance extraction with its
fingers folded back into the schematic's devices, and the gate bias and the detector from Magic's
own netlists. Every figure, the device ratings among them, holds for the folded netlist. Magic
lists each finger of a drawn multi-finger device as a one-finger device, which the kit's model does
not treat as part of that device, so Magic's netlist as it stands is not a model of the drawn core.
The coils and the top-level passives are on the schematic, and signoff marks no row of the run "on
the schematic". "Schematic" is a block bench on schematic parts, and "model" is ``deltae/model.py``
with its parameters from block runs on the extracted blocks. Typical is tt; the worst value is over
the five corners, and rows marked tt are judged there only. Rows after trim are at 0.8 V unless a
supply is given.

The core drawn since commit 9550a3b has a second substrate tie under the cascode row and a
TopMetal2 bridge across the bank's drain rows, 0.7 fF more from the drain to vss. A clean-clone
CI run on it gives every row the same verdict and every code the same value, with the output
power within 0.0006 dB and the drain efficiency within 0.008 points of the run before it; the
README's "Results" gives how far the other figures moved and lists the README's figures that read
differently. The figures in this datasheet are those of the runs it names.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 18 12 16

   * - Row
     - Limit
     - Typical
     - Worst, where
     - Source
     - Run, status
   * - ``function_tt``: output power at code 8
     - 3 dBm min
     - 4.59 dBm
     - tt only
     - extracted
     - ``chain``, met
   * - ``function``: output power at code 8, corner supply
     - 0 dBm min
     - 4.59 dBm
     - 2.24 dBm, slow_hot 0.7 V
     - extracted
     - ``chain``, met
   * - ``pout``: output power after trim
     - 3 dBm min
     - 4.63 dBm
     - 3.28 dBm, slow_hot
     - extracted
     - ``trimmed``, met
   * - ``drain_efficiency``: after trim
     - 30 % min
     - 39.3 %
     - 34.0 %, slow_hot
     - extracted
     - ``trimmed``, met
   * - ``supply_power``: both supplies after trim
     - 14 mW max
     - 13.23 mW
     - tt only
     - extracted
     - ``trimmed``, met
   * - ``peak_drain``: 0.9 V
     - 3.6 V max
     -
     - 2.20 V, fast_cold
     - extracted
     - ``trimmed``, met
   * - ``trim_code``: procedure against best code
     - 1 code max
     - 0
     - 1, fast_cold
     - extracted
     - ``trim``, met
   * - ``stability``: late over early ringing
     - 0.05 max
     - 0.0011
     - 0.0016, fast_hot
     - extracted
     - ``stability``, met
   * - ``model_agreement``: model against transistors, drain efficiency at the model's trimmed
       code
     - 3 points max
     - 0.78
     - 2.11, slow_hot
     - model, extracted
     - ``model``, met
   * - ``zvs``: turn-on drain voltage after trim
     - 0.1 V max
     - 1.48 V
     - 1.85 V, fast_cold
     - extracted
     - ``trimmed``, unmet, out of reach
   * - ``zvs_mismatch``: five samples
     - 0.1 V max
     -
     - 1.48 V, tt
     - extracted
     - ``trimmed``, unmet, out of reach
   * - ``trim_yield``: dies within 0.1 V of ZVS
     - 99 % min
     - 0 %
     - 0 %, every corner
     - model
     - ``model``, unmet, out of reach
   * - ``zvs_untrimmed`` (stretch): code 8
     - 0.1 V max
     - 1.53 V
     - 1.85 V, fast_cold
     - extracted
     - ``trimmed``, missed
   * - ``pae`` (stretch)
     - 30 % min
     - 21.0 %
     - tt only
     - extracted
     - ``trimmed``, missed
   * - ``pout_high_supply`` (stretch): 0.9 V
     - 4.5 dBm min
     - 5.55 dBm
     - tt only
     - extracted
     - ``trimmed``, met

The rows of the project's own check the devices' ratings, the blocks and the trim:

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 18 12 16

   * - Row
     - Limit
     - Typical
     - Worst, where
     - Source
     - Run, status
   * - ``switch_gate_drain``: codes 0, 8 and 15
     - 3.3 V max
     - 2.19 V
     - 2.62 V, fast_cold
     - extracted
     - ``chain``, met
   * - ``switch_gate_source``
     - 3.3 V max
     - 1.76 V
     - 1.85 V, fast_cold
     - extracted
     - ``chain``, met
   * - ``bank_switch_off``: codes 8 and 0
     - 3.3 V max
     - 2.08 V
     - 2.39 V, fast_cold
     - extracted
     - ``chain``, met
   * - ``driver_drain``: lower device
     - 1.65 V max
     - 0.83 V
     - 1.05 V, fast_hot
     - extracted
     - ``chain``, met
   * - ``driver_gate_drain``: lower device
     - 1.65 V max
     - 0.59 V
     - 0.88 V, fast_hot
     - extracted
     - ``chain``, met
   * - ``cascode_drain``
     - 1.65 V max
     - 1.33 V
     - 1.53 V, fast_cold
     - extracted
     - ``chain``, met
   * - ``cascode_gate_drain``
     - 1.65 V max
     - 0.95 V
     - 1.21 V, fast_cold
     - extracted
     - ``chain``, met
   * - ``mismatch_gate_drain``: switch, VSWR 3:1, eight phases, codes 7 and 0
     - 3.3 V max
     -
     - 2.98 V, fast_cold, 180 degrees, code 0
     - extracted
     - ``load_mismatch``, met
   * - ``mismatch_bank_off``: the same
     - 3.3 V max
     -
     - 2.64 V, fast_cold, 180 degrees, code 0
     - extracted
     - ``load_mismatch``, met
   * - ``mismatch_stack``: the same, both sg13_lv driver devices
     - 1.65 V max
     -
     - 1.67 V, fast_cold, 180 degrees, code 0
     - extracted
     - ``load_mismatch``, unmet, out of reach
   * - ``stack_headroom``: cascode drain's lowest point
     - 0.55 V min
     -
     - 0.18 V, slow_cold
     - extracted
     - ``chain``, unmet, out of reach
   * - ``switch_share``: switch over switch and bank at code 1
     - 0.7 max
     - 0.43
     - 0.44, slow_hot
     - schematic
     - ``switch``, met
   * - ``bank_q``: switched part of the bank
     - 30 min
     -
     - 7.7, slow_hot
     - extracted core
     - ``switch``, unmet, out of reach
   * - ``load_reactance``: drain's X over R
     - 1 to 1.5
     - 1.03
     - 1.02, fast_cold
     - schematic
     - ``load_network``, met
   * - ``bias_overdrive``: switch bias above threshold
     - 200 to 600 mV
     - 396 mV
     - 269 mV slow_cold, 555 mV fast_hot
     - extracted
     - ``gate_bias_check``, met
   * - ``bias_rf_shift``
     - 20 mV max
     - 0.11 mV
     - 0.45 mV, fast_hot
     - extracted
     - ``gate_bias_check``, met
   * - ``detector_monotonic``
     - 1
     - 1
     - 1
     - extracted
     - ``detector_check``, met
   * - ``detector_load``: at 0.5 V
     - 1 % max
     - 0.79 %
     - 0.82 %, fast_cold
     - extracted
     - ``detector_check``, met
   * - ``code_best_inside``: best code within 4 to 11
     - 1
     - 1
     - 1
     - extracted
     - ``trim``, met
   * - ``de_span``: peak less worse end code
     - 3 points min
     - 4.07
     - tt only
     - extracted
     - ``trim``, met
   * - ``trim_code_mismatch``: five samples
     - 1 code max
     -
     - 0, tt
     - extracted
     - ``trim``, met
   * - ``repeat_power``: code 0 read again at the end of the ``trim`` search
     - 0.02 % max
     - 0.0056 %
     - 0.0084 %, fast_cold
     - extracted
     - ``trim``, met
   * - ``repeat_detector``: the same
     - 0.05 mV max
     - 0.0028 mV
     - 0.0103 mV, slow_hot
     - extracted
     - ``trim``, met
   * - ``production_repeat_power``: the production search
     - 0.02 % max
     - 0.0056 %
     - 0.0072 %, fast_cold and fast_hot
     - extracted
     - ``trimmed``, met
   * - ``production_repeat_detector``: the same
     - 0.05 mV max
     - 0.0028 mV
     - 0.0088 mV, slow_hot and slow_cold
     - extracted
     - ``trimmed``, met
   * - the four repeat rows over five mismatch samples
     - as above
     -
     - 0.0057 % and 0.0035 mV, tt
     - extracted
     - ``trim``, ``trimmed``, met
   * - ``same_die``, ``same_die_mismatch``
     - 0.001 mV max
     - 0
     - 0
     - extracted
     - ``trimmed``, met
   * - ``msb_step``: drain capacitance step from code 7 to 8, in mean steps
     - 0.5 to 1.5
     - 1.33
     - 1.37, slow_hot (tt, slow_hot and fast_cold only)
     - extracted core alone
     - ``core_bank``, met
   * - ``block_overdrive``: sw_gate above one switch finger's threshold
     - 200 to 600 mV
     - 396 mV
     - 269 mV slow_cold, 555 mV fast_hot
     - extracted gate bias alone
     - ``gate_bias_block``, met
   * - ``detector_reading``: det_p - det_n, 0.45 V on rf_out from 50 ohm
     - 20 to 55 mV
     - 31.3 mV
     - 23.0 mV slow_hot, 39.0 mV fast_cold
     - extracted detector alone
     - ``detector_block``, met

The unmet rows are listed in ``signoff/pending`` with their records, and each carries three or
more records of attempts in ``doc/attempts/`` as out of reach. The turn-on voltage rows
(``zvs``, ``zvs_mismatch``, ``trim_yield``) cannot be met as the stage is built: the efficiency
peak of this sine-driven switch sits at 1.1 to 1.8 V of turn-on voltage, so the trim that the
procedure makes lands there, and four recorded attempts found no operating point that reaches ZVS
with useful efficiency (design notes, "Why the efficiency peak is not at ZVS"). The yield counts
the modelled dies whose turn-on voltage stays within 0.1 V after trim, so it is 0 %.
``stack_headroom`` is open because the drive that the locked output rows need at slow_hot swings
the cascode drain lower than the plan allowed, with both driver devices inside their ratings
(design notes, "Drive"). ``bank_q`` is open because a switch wide enough for a Q of 30 at slow_hot
shrinks the code step until the trim no longer matters (design notes, "Trim bank").
``mismatch_stack`` is open because the cascode rings 0.02 V over its rating at code 0 into a
low-resistance load, and no mend found keeps the locked output row at slow_hot (design notes,
"Load mismatch").

Turn-on
-------

A biotelemetry radio powers its transmitter for each packet, so the time from power-up to full
output counts. With vdd at 0.8 V, vdrv, the trim pins at code 7 and the drive applied together
through a 1 ns ramp, the output comes within 0.1 dB of its settled value after 95 ns at tt and
136 ns at slow_hot (``make settling``, on the schematic coils and the extracted blocks, in the
working tree of commit 7dd2e5f). Code 15, with every bank bit on, turns on in the same 94 ns at
tt, so the bank's floating nodes do not set it; the gate biases and their decoupling start from
0 V with the supplies. Once running, the switch gate's bias settles with a time constant of 9.0
to 12.5 ns and the driver gate's with 16 to 27 ns over the five corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output within 0.1 dB
     - Settled output, code 7, 0.8 V
   * - tt
     - 95 ns
     - 4.63 dBm
   * - slow_hot
     - 136 ns
     - 3.28 dBm

Trim
----

The DC feed of 5.5 nH puts the efficiency peak in the middle of the bank. At each corner's own
supply and temperature the best true drain efficiency is at code 7 (tt, slow_hot, slow_cold,
fast_cold) or 8 (fast_hot), and the procedure picks that code at four corners and code 8 at
fast_cold, one code above (``trim`` bench). The production
trim at 0.8 V, 1.2 V and 27 C picks 7 on the tt and slow dies and 8 on the fast ones
(``trimmed``), and the code is held over supply and temperature. ``doc/code_table.rst`` holds the
16 codes at tt.

The procedure steps the code upward on a die that stays powered and driven, as a production tester
does, and reads code 0 again at the end of the sweep. It refuses a die whose estimate peaks at code
0 or 15, whose optimum therefore lies outside the bank, a detector reading that moves by less than
1 mV over the 16 codes, and an estimate with a second peak that stands clear of the valley between
the two by more than the detector resolves, which is what bit 2 or 3 stuck on or off gives. A stuck
bit 0 or 1 gives no such peak and is not refused. It also refuses a search whose repeat of code 0
differs from the first reading by more than 1 mV of detector or 0.1 % of the vdd current, since the
die then moved during the search. The tester must read the detector to 1 mV and the vdd current to
0.1 % of its value. Its detector table carries a factor for each code, measured on the chain at tt,
which removes the detector's tilt with the code; at tt the estimate follows the true efficiency by
construction, and the other corners test it.

The trim earns little on a die that is as extracted, because the peak is flat: against code 8
the trimmed code gains -0.29 to 0 points (``trim_gain_pp``). It is there for a die whose drain
capacitance is not as extracted, and the reach of the bank says how large an error it absorbs.

.. list-table:: Reach of the bank from the tt optimum, and the loss of a die that keeps the tt code
   :header-rows: 1

   * - Source
     - Best code
     - More capacitance taken up
     - Loss if held
     - Less capacitance taken up
     - Loss if held
   * - 16-code table at tt (chain, blocks extracted)
     - 7
     - 253 fF
     - 2.4 points
     - 282 fF
     - 4.0 points at 253 fF, the table's edge
   * - model at tt (``model``)
     - 6
     - 225 fF
     - 2.8 points
     - 310 fF
     - 6.5 points

The table counts bank capacitance. A die's own excess capacitance moves the optimum further than
the same bank capacitance, because each bank unit carries its switch's loss, so a die with 253 fF
more than extracted has its optimum at code 0 and is refused.

The first drawing of the core moved the drain by 174 fF, which is the size of error the bank is
for. The kit's MIM spread alone (3.3 % one sigma, on the units that are on) moves the model's
optimum by 0.38 code, or 11 fF, at tt, so the spread by itself would hardly call for a trim.

Model
-----

.. list-table:: Model against transistors at the model's trimmed code (``model`` bench)
   :header-rows: 1

   * - Corner
     - Code
     - Model DE
     - Chain DE
     - Model v_on
     - Chain v_on
     - Model pout
     - Chain pout
   * - tt
     - 6
     - 40.1 %
     - 39.3 %
     - 1.43 V
     - 1.44 V
     - 4.50 dBm
     - 4.66 dBm
   * - slow_hot
     - 5
     - 36.5 %
     - 34.4 %
     - 1.18 V
     - 1.09 V
     - 2.22 dBm
     - 2.35 dBm
   * - slow_cold
     - 5
     - 39.7 %
     - 39.0 %
     - 1.15 V
     - 1.11 V
     - 3.00 dBm
     - 3.22 dBm
   * - fast_cold
     - 7
     - 41.4 %
     - 41.0 %
     - 1.67 V
     - 1.78 V
     - 6.10 dBm
     - 6.24 dBm
   * - fast_hot
     - 7
     - 38.5 %
     - 37.1 %
     - 1.72 V
     - 1.78 V
     - 5.55 dBm
     - 5.63 dBm

The model reads the output power 0.09 to 0.22 dB low. Its trimmed code is the one its own
efficiency peaks at with the production point's block runs, with the detector taken as exact, and
it lies one code below the chain's best at tt and the fast corners and two below at the slow
ones.

Harmonics
---------

The load network is a low-pass L section, so the drain's harmonics reach the load. The table
gives them into 50 ohm after trim (``trimmed``), beside the FCC Part 15 restricted-band field
limit of 54 dBuV/m at 3 m, about -41.2 dBm EIRP with a 0 dBi antenna (4.88 and 7.32 GHz both lie
in restricted bands). The rejection column is what an external filter must add to bring the
larger of the two supplies' figures to -41.2 dBm.

.. list-table::
   :header-rows: 1

   * - Corner
     - 2nd, 0.8 V
     - 3rd, 0.8 V
     - 2nd, corner supply
     - 3rd, corner supply
   * - tt
     - -9.9 dBm
     - -30.4 dBm
     - -9.9 dBm
     - -30.4 dBm
   * - slow_hot
     - -15.0 dBm
     - -25.9 dBm
     - -15.3 dBm
     - -27.4 dBm
   * - slow_cold
     - -12.6 dBm
     - -25.3 dBm
     - -13.1 dBm
     - -26.9 dBm
   * - fast_cold
     - -7.6 dBm
     - -47.1 dBm
     - -7.0 dBm
     - -41.4 dBm
   * - fast_hot
     - -8.8 dBm
     - -41.2 dBm
     - -8.3 dBm
     - -37.2 dBm
   * - tt, 0.9 V
     -
     -
     - -9.4 dBm
     - -28.1 dBm

The external filter must therefore reject the 2nd harmonic by at least 34.2 dB (fast_cold at
0.9 V) and the 3rd by at least 15.9 dB (slow_cold at 0.8 V). The differential mode (``deltae_diff``, section "Differential mode" below) carries its own filter and meets -41.2 dBm for both harmonics at every corner.

Load mismatch
-------------

The ``load_mismatch`` bench drives the macro at fast_cold and 0.9 V into a VSWR of 3:1 at eight
phases of the reflection coefficient, at code 7 (the best code there) and code 0. The antenna is
an ideal parallel R with an ideal L or C, outside the rf_out pad, and the output power is the
fundamental across its resistance. The device voltages are the largest over both codes.

.. list-table::
   :header-rows: 1

   * - Phase
     - Load
     - Code 7 pout, DE
     - Code 0 pout, DE
     - Switch drain to gate
     - Off bank switch
     - Driver stack
   * - 0
     - 150 ohm
     - 5.29 dBm, 36.9 %
     - 5.60 dBm, 42.1 %
     - 2.30 V
     - 2.22 V
     - 1.53 V
   * - 45
     - 130.5 ohm, 9.03 nH
     - 3.67 dBm, 32.6 %
     - 3.95 dBm, 33.4 %
     - 2.60 V
     - 2.40 V
     - 1.58 V
   * - 90
     - 83.3 ohm, 4.08 nH
     - 2.91 dBm, 28.6 %
     - 3.12 dBm, 24.3 %
     - 2.84 V
     - 2.54 V
     - 1.63 V
   * - 135
     - 36.2 ohm, 2.50 nH
     - 3.06 dBm, 26.1 %
     - 3.19 dBm, 19.7 %
     - 2.98 V
     - 2.63 V
     - 1.66 V
   * - 180
     - 16.7 ohm
     - 4.10 dBm, 26.0 %
     - 4.13 dBm, 19.4 %
     - 2.98 V
     - 2.64 V
     - 1.67 V
   * - 225
     - 36.2 ohm, 1.70 pF
     - 5.92 dBm, 29.2 %
     - 5.85 dBm, 23.0 %
     - 2.79 V
     - 2.52 V
     - 1.64 V
   * - 270
     - 83.3 ohm, 1.04 pF
     - 7.65 dBm, 36.0 %
     - 7.59 dBm, 32.5 %
     - 2.35 V
     - 2.22 V
     - 1.55 V
   * - 315
     - 130.5 ohm, 0.47 pF
     - 7.43 dBm, 41.8 %
     - 7.61 dBm, 44.0 %
     - 2.17 V
     - 2.10 V
     - 1.51 V

Every maximum is at code 0, which lies eight codes below the peak, so the drain peaks near 3.0 V
into the low-resistance phases. The driver stack's figure is the cascode's drain to source, and
it exceeds the 1.65 V rating at 135 and 180 degrees (``mismatch_stack``, out of reach). Before
the gate biases were settled it read 1.71 V; the smaller gate swing of the lower-resistance feed
took 0.04 V off it and 0.29 V off the switch's drain to gate.

Curves
------

Each plot is made by ``make plots`` (``deltae/plots.py``) from fresh runs on the extracted
blocks, and its title names the runs. The plots below were made in the working tree of commit
7dd2e5f.

.. figure:: plot_code.png

   Output power and drain efficiency against the trim code at tt, slow_hot and fast_cold, from
   ``signoff sim signoff/deltae.toml trim`` at each corner. The circled code is the procedure's.

.. figure:: plot_waveforms.png

   Drain and switch gate over the last two periods at tt and the procedure's code (7), from one
   chain transient. The gate rises through the threshold while the drain is still above 1 V.

.. figure:: plot_supply.png

   Output power and drain efficiency against vdd at tt, the code held at the production pick,
   from one ngspice run of the chain: 3.57 dBm at 0.7 V, 4.63 dBm at 0.8 V and 5.55 dBm at
   0.9 V.

.. figure:: plot_model.png

   The model's drain efficiency against the code beside the chain's at tt, from the ``model``
   and ``trim`` benches at tt.

.. figure:: core_layout.png

   The drawn core, about 200 by 160 um (31974 um\ :sup:`2`), made by ``make picture`` from the
   GDS of ``layout/core.py``.

.. figure:: gate_bias_layout.png

   The drawn gate bias, 37.8 by 67.8 um (2564 um\ :sup:`2`), from ``layout/gate_bias.py``: the
   two decoupling MIMs on the left, the switch replica's row under them and the feeds on the
   right.

.. figure:: detector_layout.png

   The drawn detector, 55.1 by 67.6 um (3725 um\ :sup:`2`), from ``layout/detector.py``: the
   rectifier half on the left, the reference half as its copy on the right, and the diode row
   below them.

Differential mode
-----------------

``deltae_diff`` is a second top cell for a radio that must meet the restricted-band figure with
no filter of its own. Two copies of the single-ended half, each with the drawn core and gate bias,
its own drive network and a 2.75 nH feed, run in antiphase. An input balun splits the -9 dBm
drive, and a lattice balun (175 ohm differential to 50 ohm) combines the drains into the harmonic
filter: two 2nd-harmonic traps stagger-tuned at 1.91 and 2.01 x f0, a 3rd-harmonic trap and a
series 3rd-harmonic tank. One trim code drives both banks, and the detector sits on ``rf_out``
after the filter with a detector table of its own. The coils and MIMs of the baluns and the
filter are schematic parts.

::

                   +- half a: drive network, core, gate_bias, Lf -+- drain_a -+
  rf_in - input ---+                                              |  lattice  +- traps, tank -+- rf_out
          balun    +- half b: drive network, core, gate_bias, Lf -+- drain_b -+               |
                                                                                            detector

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Level
   * - ``rf_in``
     - input
     - 50 ohm source, -9 dBm available, split inside into two antiphase drives
   * - ``rf_out``
     - output
     - 50 ohm load, filtered
   * - ``vdd``
     - supply
     - 0.7 to 0.9 V, both class-E stages
   * - ``vdrv``
     - supply
     - 1.08 to 1.32 V, both drivers and biases and the detector
   * - ``trim3`` .. ``trim0``
     - input
     - static, 0 or vdrv, both banks; ``trim3`` is the MSB
   * - ``det_p``, ``det_n``
     - output
     - detector pair on ``rf_out``, read as a difference
   * - ``vss``
     - ground
     -

The operating conditions and the corners are those of the single-ended macro. The trim code is
chosen by one production search at 0.8 V, 1.2 V and 27 C on each corner's process, and the rows
are read at 0.8 V and the corner's vdrv and temperature on the same die, the harmonic and device
rows at 0.9 V as well.

Characteristics
~~~~~~~~~~~~~~~

Every figure below comes from the sign-off run of ``signoff/deltae_diff.toml`` in the clean-clone
CI run named in the README, with the core, the gate bias and the detector extracted (the core as
the folded netlist, as in the single-ended "Characteristics") and the differential networks on
the schematic. The Run column names its bench. The core drawn since 9550a3b moves these figures
as the single-ended "Characteristics" says.

.. list-table::
   :header-rows: 1
   :widths: 30 11 10 10 10 10 10 9

   * - Row, after trim at 0.8 V
     - Limit
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot
     - Run
   * - code picked (best code)
     - 4 to 11
     - 5 (5)
     - 7 (7)
     - 7 (7)
     - 7 (7)
     - 7 (7)
     - ``diff_trimmed``
   * - output power
     - 3 dBm min
     - 7.33 dBm
     - 5.76
     - 6.87
     - 7.80
     - 6.96
     - ``diff_trimmed``
   * - drain efficiency, both halves' vdd power
     - 30 % min
     - 30.19 %
     - 25.47, missed
     - 29.50, missed
     - 30.88
     - 26.85, missed
     - ``diff_trimmed``
   * - supply power, both supplies
     - 28 mW max (tt)
     - 27.92 mW
     - 22.82
     - 24.61
     - 31.90
     - 31.24
     - ``diff_trimmed``
   * - drains, amplitude apart
     - 1 dB max
     - 0.19 dB
     - 0.66
     - 0.66
     - 0.04
     - 0.04
     - ``diff_trimmed``
   * - drains, phase off antiphase
     - 10 degrees max
     - 1.3 degrees
     - 6.9
     - 6.4
     - 3.3
     - 4.3
     - ``diff_trimmed``
   * - switch drain to gate, codes 0, picked and 15
     - 3.3 V max
     - 1.75 V
     - 1.71
     - 1.91
     - 1.65 (1.85 at 0.9 V)
     - 1.45
     - ``diff_trimmed``
   * - off bank switch
     - 3.3 V max
     - 1.86 V
     - 1.64
     - 1.74
     - 2.03 (2.10 at 0.9 V)
     - 1.94
     - ``diff_trimmed``
   * - cascode drain to source
     - 1.65 V max
     - 1.25 V
     - 1.11
     - 1.22
     - 1.34 (1.35 at 0.9 V)
     - 1.26
     - ``diff_trimmed``
   * - undriven kick, late over early ringing
     - 0.05 max
     - 0.0004
     - 0.0002
     - 0.0002
     - 0.0012
     - 0.0016
     - ``diff_stability``

The efficiency row is missed at slow_hot, fast_hot and slow_cold and recorded as out of reach
(``doc/attempts/diff_efficiency_*.rst``): at slow_hot and fast_hot the lattice alone, with no
filter, gives at most 29.5 and 28.4 %, and the filter that holds the harmonics at every corner
takes nine points of efficiency from the drains. The supply row at tt is met by 0.08 mW. The
output network alone is 76.2 % efficient from the drains at tt (74.8 % at the slow corners, the
plan's 82 % missed), and the input balun takes in only part of the drive on purpose.

Harmonics
~~~~~~~~~

Both harmonics stay at -41.2 dBm or below at every corner, so the differential mode needs no
external filter for the restricted bands. After trim, in the 50 ohm load:

.. list-table::
   :header-rows: 1

   * - Corner, supply
     - 2nd harmonic
     - Margin
     - 3rd harmonic
     - Margin
   * - tt, 0.8 V
     - -48.2 dBm
     - 7.0 dB
     - -53.5 dBm
     - 12.3 dB
   * - tt, 0.9 V
     - -48.1 dBm
     - 6.9 dB
     - -52.7 dBm
     - 11.5 dB
   * - slow_hot, 0.8 V
     - -46.1 dBm
     - 4.9 dB
     - -47.0 dBm
     - 5.8 dB
   * - slow_cold, 0.8 V
     - -42.1 dBm
     - 0.9 dB
     - -44.6 dBm
     - 3.4 dB
   * - fast_cold, 0.8 V
     - -44.3 dBm
     - 3.1 dB
     - -45.9 dBm
     - 4.7 dB
   * - fast_cold, 0.9 V
     - -44.0 dBm
     - 2.8 dB
     - -44.8 dBm
     - 3.6 dB
   * - fast_hot, 0.8 V
     - -46.0 dBm
     - 4.8 dB
     - -46.8 dBm
     - 5.6 dB

Over five mismatch samples at tt and code 5, the code that tt's production search picks, the 2nd
harmonic reads -48.6 to -47.7 dBm and the drains stay within 0.35 dB and 3.6 degrees of antiphase
(``diff_h2_mismatch``).

Load mismatch
~~~~~~~~~~~~~

``diff_load_mismatch`` drives the pair at fast_cold and 0.9 V into a VSWR of 3:1 at eight phases
of the reflection coefficient, at code 0 from power-up and then at code 7, the best code there.
The antenna is 50 ohm x (1 + Gamma)/(1 - Gamma) with abs(Gamma) = 0.5, in parallel form outside
the ``rf_out`` pad. At code 7, from the same CI run:

.. list-table::
   :header-rows: 1

   * - Phase
     - Antenna
     - Output power
     - Drain efficiency
     - 2nd harmonic
     - 3rd harmonic
   * - 0
     - 150 ohm
     - 7.75 dBm
     - 21.5 %
     - -46.2 dBm
     - -53.4 dBm
   * - 45
     - 130.5 ohm with 9.03 nH
     - 9.60 dBm
     - 27.1 %
     - -48.0 dBm
     - -46.8 dBm
   * - 90
     - 83.3 ohm with 4.08 nH
     - 9.95 dBm
     - 31.5 %
     - -50.5 dBm
     - -42.2 dBm
   * - 135
     - 36.2 ohm with 2.50 nH
     - 8.38 dBm
     - 29.4 %
     - -44.7 dBm
     - -43.3 dBm
   * - 180
     - 16.7 ohm
     - 6.60 dBm
     - 23.8 %
     - -41.5 dBm
     - -46.5 dBm
   * - 225
     - 36.2 ohm with 1.70 pF
     - 5.55 dBm
     - 19.6 %
     - -44.9 dBm
     - -51.2 dBm
   * - 270
     - 83.3 ohm with 1.04 pF
     - 5.39 dBm
     - 17.8 %
     - -46.0 dBm
     - -51.4 dBm
   * - 315
     - 130.5 ohm with 0.47 pF
     - 6.14 dBm
     - 18.4 %
     - -46.1 dBm
     - -48.4 dBm

Over the eight phases and both codes both halves stay inside their ratings: the switch reaches
2.09 V from drain to gate (315 degrees, code 0) and 1.79 V from gate to source, an off bank
switch 2.23 V (270 degrees, code 0), and from drain to source the driver 0.92 V (135 degrees, code 7) and the cascode 1.41 V (0 degrees, code 0), against 3.3 V and 1.65 V. The harmonics stay within -41.2 dBm at
every phase, the 2nd at -41.5 dBm at 180 degrees the closest.

Curves
~~~~~~

Each plot is made by ``make plots`` (``deltae/plots_diff.py``) from fresh runs of
``signoff sim signoff/deltae_diff.toml diff_trimmed`` and one ngspice waveform run on the same
die, in the working tree of a3e6cb4, whose cells and benches are those of the CI run, and its metadata names the runs.

.. figure:: plot_diff_waveforms.png

   Both drains and ``rf_out`` over the last two periods at tt and the procedure's code (5).

.. figure:: plot_diff_spectrum.png

   Fundamental, 2nd and 3rd harmonic in the load after trim at 0.8 V at the five corners, against
   the -41.2 dBm restricted-band figure.

.. figure:: plot_diff_code.png

   Drain efficiency against the code in each corner's production search, the picked code circled. The search runs at 0.8 V, 1.2 V and 27 C on the corner's process and passives, so slow_hot and slow_cold draw one line, and so do fast_cold and fast_hot.
