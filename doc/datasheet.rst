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
(driver, switch and trim bank) is drawn and passes DRC and LVS; the coils, the bias and the
detector are schematic blocks.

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
``signoff/core.toml`` that ``.ci/run`` made on a clean clone (its ``spec/values.csv``). The Run
column names the bench of that run. "Extracted" means the chain with the core simulated from
its layout (Magic's capacitance extraction, fingers folded back into the schematic's devices)
and the bias, detector and coils on the schematic; signoff labels such a run schematic because
part of it is. "Schematic" is a block bench on the schematic, and "model" is
``deltae/model.py`` with its parameters from block runs on the extracted core. Typical is tt;
the worst value is over the five corners, and rows marked tt are judged there only. Rows after
trim are at 0.8 V unless a supply is given.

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
     - 4.33 dBm
     - tt only
     - extracted
     - ``chain``, met
   * - ``function``: output power at code 8, corner supply
     - 0 dBm min
     - 4.33 dBm
     - 1.98 dBm, slow_hot 0.7 V
     - extracted
     - ``chain``, met
   * - ``pout``: output power after trim
     - 3 dBm min
     - 4.59 dBm
     - 3.29 dBm, slow_hot
     - extracted
     - ``trimmed``, met
   * - ``drain_efficiency``: after trim
     - 30 % min
     - 42.8 %
     - 37.5 %, slow_hot
     - extracted
     - ``trimmed``, met
   * - ``supply_power``: both supplies after trim
     - 14 mW max
     - 12.52 mW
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
     - 1
     - 1, tt and the slow corners
     - extracted
     - ``trim``, met
   * - ``stability``: late over early ringing
     - 0.05 max
     - 0.0017
     - 0.0035, fast_hot
     - extracted
     - ``stability``, met
   * - ``model_agreement``: model against transistors, drain efficiency at the model's trimmed
       code
     - 3 points max
     - 0.41
     - 1.24, slow_hot
     - model, extracted
     - ``model``, met
   * - ``zvs``: turn-on drain voltage after trim
     - 0.1 V max
     - 1.34 V
     - 1.67 V, fast_hot
     - extracted
     - ``trimmed``, unmet
   * - ``zvs_mismatch``: five samples
     - 0.1 V max
     -
     - 1.39 V, tt
     - extracted
     - ``trimmed``, unmet
   * - ``trim_yield``: dies within 0.1 V of ZVS
     - 99 % min
     - 0 %
     - 0 %, every corner
     - model
     - ``model``, unmet
   * - ``zvs_untrimmed`` (stretch): code 8
     - 0.1 V max
     - 1.59 V
     - 1.90 V, fast_cold
     - extracted
     - ``trimmed``, missed
   * - ``pae`` (stretch)
     - 30 % min
     - 22.0 %
     - tt only
     - extracted
     - ``trimmed``, missed
   * - ``pout_high_supply`` (stretch): 0.9 V
     - 4.5 dBm min
     - 5.53 dBm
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
     - 2.23 V
     - 2.72 V, fast_cold
     - extracted
     - ``chain``, met
   * - ``switch_gate_source``
     - 3.3 V max
     - 1.72 V
     - 1.84 V, fast_cold
     - extracted
     - ``chain``, met
   * - ``bank_switch_off``: codes 8 and 0
     - 3.3 V max
     - 1.98 V
     - 2.27 V, fast_cold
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
     - 1.27 V
     - 1.48 V, fast_cold
     - extracted
     - ``chain``, met
   * - ``cascode_gate_drain``
     - 1.65 V max
     - 0.87 V
     - 1.14 V, fast_cold
     - extracted
     - ``chain``, met
   * - ``stack_headroom``: cascode drain's lowest point
     - 0.55 V min
     -
     - 0.24 V, slow_cold
     - extracted
     - ``chain``, unmet
   * - ``settling``: vdd power between windows
     - 0.5 % max
     - 0.17 %
     - 0.19 %, slow_cold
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
     - 7.6, slow_hot
     - schematic
     - ``switch``, unmet
   * - ``load_reactance``: drain's X over R
     - 1 to 1.5
     - 1.03
     - 1.02, fast_cold
     - schematic
     - ``load_network``, met
   * - ``bias_overdrive``: switch bias above threshold
     - 200 to 600 mV
     - 367 mV
     - 251 mV slow_cold, 514 mV fast_hot
     - schematic
     - ``gate_bias_check``, met
   * - ``bias_rf_shift``
     - 20 mV max
     - 1.9 mV
     - 3.3 mV, slow_cold
     - schematic
     - ``gate_bias_check``, met
   * - ``detector_monotonic``
     - 1
     - 1
     - 1
     - schematic
     - ``detector_check``, met
   * - ``detector_load``: at 0.5 V
     - 1 % max
     - 0.83 %
     - 0.86 %, fast_cold
     - schematic
     - ``detector_check``, met
   * - ``code_best_inside``: best code within 1 to 14
     - 1
     - 1
     - 1
     - extracted
     - ``trim``, met
   * - ``de_span``: peak less worse end code
     - 3 points min
     - 7.66
     - tt only
     - extracted
     - ``trim``, met
   * - ``trim_code_mismatch``: five samples
     - 1 code max
     -
     - 1, tt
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
     - tt, slow_hot, fast_cold
     - extracted core alone
     - ``core_bank``, met

The unmet rows are listed in ``signoff/pending`` with their records. The turn-on voltage rows
(``zvs``, ``zvs_mismatch``, ``trim_yield``) cannot be met as the stage is built: the efficiency
peak of this sine-driven switch sits at 1.1 to 1.7 V of turn-on voltage, so the trim that the
procedure makes lands there, and four recorded attempts found no operating point that reaches ZVS
with useful efficiency (design notes, "Why the efficiency peak is not at ZVS"). The yield counts
the modelled dies whose turn-on voltage stays within 0.1 V after trim, so it is 0 %.
``stack_headroom`` is open because the drive that the locked output rows need at slow_hot swings
the cascode drain lower than the plan allowed, with both driver devices inside their ratings
(design notes, "Drive"). ``bank_q`` is open because a switch wide enough for a Q of 30 at slow_hot
shrinks the code step until the trim no longer matters (design notes, "Trim bank").

Trim and model
--------------

The procedure picks code 2 at tt and slow_hot and code 3 at fast_cold, where the best true drain
efficiency is at code 3 (``doc/code_table.rst`` holds the 16 codes at tt). The efficiency peak is
flat over codes 1 to 5, and the procedure's pick is within one code of the best one at every
corner.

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
     - 2
     - 42.4 %
     - 42.8 %
     - 1.43 V
     - 1.34 V
     - 4.34 dBm
     - 4.59 dBm
   * - slow_hot
     - 2
     - 39.6 %
     - 38.4 %
     - 1.21 V
     - 1.08 V
     - 2.07 dBm
     - 2.29 dBm
   * - slow_cold
     - 2
     - 42.3 %
     - 42.8 %
     - 1.18 V
     - 1.10 V
     - 2.80 dBm
     - 3.11 dBm
   * - fast_cold
     - 2
     - 43.5 %
     - 44.4 %
     - 1.63 V
     - 1.59 V
     - 5.93 dBm
     - 6.18 dBm
   * - fast_hot
     - 2
     - 41.3 %
     - 41.0 %
     - 1.70 V
     - 1.62 V
     - 5.44 dBm
     - 5.62 dBm

The model reads the output power 0.2 to 0.3 dB low and the drain peak 0.17 to 0.26 V low. Its
trimmed code is the one its own efficiency peaks at with the production point's block runs, with
the detector taken as exact.

Curves
------

Each plot is made by ``make plots`` (``deltae/plots.py``) from fresh runs on the extracted core,
and its title names the runs.

.. figure:: plot_code.png

   Output power and drain efficiency against the trim code at tt, slow_hot and fast_cold, from
   ``signoff sim signoff/deltae.toml trim`` at each corner. The circled code is the procedure's.

.. figure:: plot_waveforms.png

   Drain and switch gate over the last two periods at tt and the procedure's code (2), from one
   chain transient. The gate rises through the threshold while the drain is still above 1 V.

.. figure:: plot_supply.png

   Output power and drain efficiency against vdd at tt, the code held at the production pick,
   from one ngspice run of the chain: 3.52 dBm at 0.7 V, 4.59 dBm at 0.8 V and 5.53 dBm at
   0.9 V.

.. figure:: plot_model.png

   The model's drain efficiency against the code beside the chain's at tt, from the ``model``
   and ``trim`` benches at tt.

.. figure:: core_layout.png

   The drawn core, about 200 by 160 um (31974 um\ :sup:`2`), made by ``make picture`` from the
   GDS of ``layout/core.py``.
