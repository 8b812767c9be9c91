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

Every figure below comes from the sign-off run of ``signoff/deltae.toml`` and
the three block configurations that ``.ci/run`` made on a clean clone of commit 9dbaa29 (its
``spec/values.csv`` and the benches' logs). The Run column names the bench of that run.
"Extracted" means that every transistor is simulated from its layout: the core from Magic's
capacitance extraction with its fingers folded back into the schematic's devices, and the gate
bias and the detector from Magic's own netlists. The coils and the top-level passives are on the
schematic, and signoff marks no row of the run "on the schematic". "Schematic" is a block bench on
schematic parts, and "model" is ``deltae/model.py`` with its parameters from block runs on the
extracted blocks. Typical is tt; the worst value is over the five corners, and rows marked tt
are judged there only. Rows after trim are at 0.8 V unless a supply is given.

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
     - 4.66 dBm
     - tt only
     - extracted
     - ``chain``, met
   * - ``function``: output power at code 8, corner supply
     - 0 dBm min
     - 4.66 dBm
     - 2.31 dBm, slow_hot 0.7 V
     - extracted
     - ``chain``, met
   * - ``pout``: output power after trim
     - 3 dBm min
     - 4.70 dBm
     - 3.35 dBm, slow_hot
     - extracted
     - ``trimmed``, met
   * - ``drain_efficiency``: after trim
     - 30 % min
     - 40.1 %
     - 34.6 %, slow_hot
     - extracted
     - ``trimmed``, met
   * - ``supply_power``: both supplies after trim
     - 14 mW max
     - 13.43 mW
     - tt only
     - extracted
     - ``trimmed``, met
   * - ``peak_drain``: 0.9 V
     - 3.6 V max
     -
     - 2.21 V, fast_cold
     - extracted
     - ``trimmed``, met
   * - ``trim_code``: procedure against best code
     - 1 code max
     - 0
     - 0, every corner
     - extracted
     - ``trim``, met
   * - ``stability``: late over early ringing
     - 0.05 max
     - 0.0019
     - 0.0036, fast_hot
     - extracted
     - ``stability``, met
   * - ``model_agreement``: model against transistors, drain efficiency at the model's trimmed
       code
     - 3 points max
     - 0.37
     - 1.65, slow_hot
     - model, extracted
     - ``model``, met
   * - ``zvs``: turn-on drain voltage after trim
     - 0.1 V max
     - 1.45 V
     - 1.81 V, fast_cold
     - extracted
     - ``trimmed``, unmet, out of reach
   * - ``zvs_mismatch``: five samples
     - 0.1 V max
     -
     - 1.45 V, tt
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
     - 1.51 V
     - 1.81 V, fast_cold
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
     - 5.64 dBm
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
     - 2.39 V
     - 2.86 V, fast_cold
     - extracted
     - ``chain``, met
   * - ``switch_gate_source``
     - 3.3 V max
     - 1.79 V
     - 1.90 V, fast_cold
     - extracted
     - ``chain``, met
   * - ``bank_switch_off``: codes 8 and 0
     - 3.3 V max
     - 2.09 V
     - 2.41 V, fast_cold
     - extracted
     - ``chain``, met
   * - ``driver_drain``: lower device
     - 1.65 V max
     - 0.82 V
     - 1.04 V, fast_hot
     - extracted
     - ``chain``, met
   * - ``driver_gate_drain``: lower device
     - 1.65 V max
     - 0.60 V
     - 0.89 V, fast_hot
     - extracted
     - ``chain``, met
   * - ``cascode_drain``
     - 1.65 V max
     - 1.32 V
     - 1.53 V, fast_cold
     - extracted
     - ``chain``, met
   * - ``cascode_gate_drain``
     - 1.65 V max
     - 0.94 V
     - 1.20 V, fast_cold
     - extracted
     - ``chain``, met
   * - ``mismatch_gate_drain``: switch, VSWR 3:1, eight phases, codes 7 and 0
     - 3.3 V max
     -
     - 3.27 V, fast_cold, 180 degrees, code 0
     - extracted
     - ``load_mismatch``, met
   * - ``mismatch_bank_off``: the same
     - 3.3 V max
     -
     - 2.68 V, fast_cold, 180 degrees, code 0
     - extracted
     - ``load_mismatch``, met
   * - ``mismatch_stack``: the same, both sg13_lv driver devices
     - 1.65 V max
     -
     - 1.71 V, fast_cold, 180 degrees, code 0
     - extracted
     - ``load_mismatch``, unmet, out of reach
   * - ``stack_headroom``: cascode drain's lowest point
     - 0.55 V min
     -
     - 0.22 V, slow_cold
     - extracted
     - ``chain``, unmet, out of reach
   * - ``settling``: vdd power between windows
     - 0.5 % max
     - 0.13 %
     - 0.16 %, slow_cold
     - extracted
     - ``chain``, met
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
     - 1.7 mV
     - 3.2 mV, slow_cold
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
     - 4.15
     - tt only
     - extracted
     - ``trim``, met
   * - ``trim_code_mismatch``: five samples
     - 1 code max
     -
     - 0, tt
     - extracted
     - ``trim``, met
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
``mismatch_stack`` is open because the cascode rings 0.06 V over its rating at code 0 into a
low-resistance load, and no mend found keeps the locked output row at slow_hot (design notes,
"Load mismatch").

Trim
----

The DC feed of 5.5 nH puts the efficiency peak in the middle of the bank. At each corner's own
supply and temperature the best true drain efficiency is at code 7 (tt, slow_hot, slow_cold,
fast_cold) or 8 (fast_hot), and the procedure picks that code (``trim`` bench). The production
trim at 0.8 V, 1.2 V and 27 C picks 7 on the tt and slow dies and 8 on the fast ones
(``trimmed``), and the code is held over supply and temperature. ``doc/code_table.rst`` holds the
16 codes at tt.

The procedure refuses a die whose estimate peaks at code 0 or 15, whose optimum therefore lies
outside the bank, and a detector reading that moves by less than 1 mV over the 16 codes. Its
detector table carries a factor for each code, measured on the chain at tt, which removes the
detector's tilt with the code; at tt the estimate follows the true efficiency by construction,
and the other corners test it.

The trim earns little on a die that is as extracted, because the peak is flat: against code 8
the trimmed code gains -0.27 to 0 points (``trim_gain_pp``). It is there for a die whose drain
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
     - 2.6 points
     - 282 fF
     - 4.1 points at 253 fF, the table's edge
   * - model at tt (``model``)
     - 6
     - 225 fF
     - 2.8 points
     - 310 fF
     - 6.9 points

The first drawing of the core moved the drain by 174 fF, which is the size of error the bank is
for. The kit's MIM spread alone (3.3 % one sigma, on the units that are on) moves the model's
optimum by 0.35 code, or 10 fF, at tt, so the spread by itself would hardly call for a trim.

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
     - 40.4 %
     - 40.1 %
     - 1.42 V
     - 1.41 V
     - 4.55 dBm
     - 4.73 dBm
   * - slow_hot
     - 6
     - 36.9 %
     - 35.2 %
     - 1.20 V
     - 1.12 V
     - 2.22 dBm
     - 2.38 dBm
   * - slow_cold
     - 6
     - 40.0 %
     - 39.7 %
     - 1.18 V
     - 1.14 V
     - 2.99 dBm
     - 3.23 dBm
   * - fast_cold
     - 7
     - 41.9 %
     - 41.8 %
     - 1.66 V
     - 1.73 V
     - 6.16 dBm
     - 6.32 dBm
   * - fast_hot
     - 7
     - 39.1 %
     - 38.1 %
     - 1.72 V
     - 1.73 V
     - 5.62 dBm
     - 5.74 dBm

The model reads the output power 0.1 to 0.25 dB low. Its trimmed code is the one its own
efficiency peaks at with the production point's block runs, with the detector taken as exact, and
it lies one code below the chain's best.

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
     - -9.8 dBm
     - -29.4 dBm
     - -9.8 dBm
     - -29.4 dBm
   * - slow_hot
     - -15.1 dBm
     - -25.2 dBm
     - -15.4 dBm
     - -26.6 dBm
   * - slow_cold
     - -12.6 dBm
     - -24.6 dBm
     - -13.2 dBm
     - -26.1 dBm
   * - fast_cold
     - -7.5 dBm
     - -43.4 dBm
     - -6.9 dBm
     - -39.0 dBm
   * - fast_hot
     - -8.7 dBm
     - -38.7 dBm
     - -8.1 dBm
     - -35.5 dBm
   * - tt, 0.9 V
     -
     -
     - -9.3 dBm
     - -27.2 dBm

The external filter must therefore reject the 2nd harmonic by at least 34.3 dB (fast_cold at
0.9 V) and the 3rd by at least 16.6 dB (slow_cold at 0.8 V). The differential mode, which is not
built yet, carries its own filter.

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
     - 5.36 dBm, 37.6 %
     - 5.67 dBm, 43.0 %
     - 2.50 V
     - 2.22 V
     - 1.53 V
   * - 45
     - 130.5 ohm, 9.03 nH
     - 3.73 dBm, 33.4 %
     - 4.02 dBm, 34.4 %
     - 2.82 V
     - 2.41 V
     - 1.59 V
   * - 90
     - 83.3 ohm, 4.08 nH
     - 2.98 dBm, 29.5 %
     - 3.20 dBm, 25.1 %
     - 3.08 V
     - 2.57 V
     - 1.65 V
   * - 135
     - 36.2 ohm, 2.50 nH
     - 3.13 dBm, 26.9 %
     - 3.29 dBm, 20.3 %
     - 3.25 V
     - 2.67 V
     - 1.69 V
   * - 180
     - 16.7 ohm
     - 4.19 dBm, 26.8 %
     - 4.25 dBm, 19.9 %
     - 3.27 V
     - 2.68 V
     - 1.71 V
   * - 225
     - 36.2 ohm, 1.70 pF
     - 6.03 dBm, 30.0 %
     - 5.98 dBm, 23.6 %
     - 3.07 V
     - 2.57 V
     - 1.66 V
   * - 270
     - 83.3 ohm, 1.04 pF
     - 7.76 dBm, 36.7 %
     - 7.71 dBm, 33.1 %
     - 2.58 V
     - 2.24 V
     - 1.56 V
   * - 315
     - 130.5 ohm, 0.47 pF
     - 7.52 dBm, 42.5 %
     - 7.70 dBm, 44.7 %
     - 2.37 V
     - 2.11 V
     - 1.51 V

Every maximum is at code 0, which lies eight codes below the peak, so the drain peaks near 3.0 V
into the low-resistance phases. The driver stack's figure is the cascode's drain to source, and
it exceeds the 1.65 V rating at 135, 180 and 225 degrees (``mismatch_stack``, out of reach). At code
7 the stack stays within 1.61 V at every phase, so the rating holds on a die trimmed near the
middle of the bank.

Curves
------

Each plot is made by ``make plots`` (``deltae/plots.py``) from fresh runs on the extracted
blocks, and its title names the runs.

.. figure:: plot_code.png

   Output power and drain efficiency against the trim code at tt, slow_hot and fast_cold, from
   ``signoff sim signoff/deltae.toml trim`` at each corner. The circled code is the procedure's.

.. figure:: plot_waveforms.png

   Drain and switch gate over the last two periods at tt and the procedure's code (7), from one
   chain transient. The gate rises through the threshold while the drain is still above 1 V.

.. figure:: plot_supply.png

   Output power and drain efficiency against vdd at tt, the code held at the production pick,
   from one ngspice run of the chain: 3.64 dBm at 0.7 V, 4.70 dBm at 0.8 V and 5.64 dBm at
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
