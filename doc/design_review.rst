Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it by hand calculation and reported only faults they could show. The table
keeps each fault, what was done about it and the run or test that now covers it. Runs named here
are benches of ``signoff/deltae.toml`` unless a file is given.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A drain load of 130 to 180 ohm gives only 2.0 to 2.8 mW of class-E supply power, so the
       output lands at 0.1 to 1.5 dBm and misses 3 dBm at tt.
     - high
     - The drain sees the 50 ohm load through the series Lo and C1, and the stage draws about
       8.5 mW from vdd at tt.
     - ``chain`` at tt (row ``function_tt``); ``trimmed`` at vdd = 0.8 V at every corner (row
       ``pout``)
   * - 2
     - The efficiency budget left out the Q = 10 coils.
     - medium
     - Each loss is printed: DC feed, series coil, harmonics into the load, bank, and the
       remainder, which is the switch.
     - ``chain`` (``loss_*_pct``, ``harmonics_pct``, ``bank_loss_pct``); ``trimmed`` (row
       ``drain_efficiency``)
   * - 3
     - Trimming for best efficiency does not land on ZVS.
     - high
     - Not fixed. Sweeps of the output network (see the design notes) found no design point
       whose efficiency peak sits at ZVS with useful efficiency. The stage runs near 1.2 V of
       turn-on voltage at its efficiency peak, and row ``zvs`` is open.
     - ``doc/code_table.rst`` (``make table``); ``trim`` prints ``von`` at ``code_best``
   * - 4
     - A 1.2 V gate swing around 0.7 V over-stresses the switch oxide at the fast corners.
     - high
     - The switch gate swing is printed, and its drain-to-gate and gate-to-source voltages are
       rows of our own at every corner.
     - ``chain`` (rows ``switch_gate_drain``, ``switch_gate_source``)
   * - 5
     - A 0.45 V driver drain swing exceeds the sg13_lv rating at 1.32 V.
     - high
     - Rows of our own at every corner. The first cut swings 0.8 V at tt, so the rows are open
       (the drain reaches 2.09 V at fast_cold).
     - ``chain`` (rows ``driver_drain``, ``driver_gate_drain``)
   * - 6
     - A resistive switch bias drifts against the threshold, and the held code then misses ZVS
       at slow_cold.
     - high
     - The switch bias comes from an rppd-fed replica at the threshold current density.
     - ``trimmed`` at slow_cold and fast_hot (row ``zvs``); the crossings outside CI have not
       been run yet
   * - 7
     - The shunt budget counted the grounded-gate output capacitance, not the in-circuit one.
     - high
     - Measured with the gate in antiphase at the chain's amplitude.
     - ``switch`` (``c_incircuit_ff``)
   * - 8
     - A model with a fixed Ron and output capacitance reads efficiency 5 to 12 points high.
     - high
     - The model is not built yet. Its entry in ``signoff/pending`` carries the rule
       (gate-driven conductance in 64 slices, Cgd to the driven gate, bank loss).
     - row ``model_agreement`` (pending)
   * - 9
     - Without an input DC block the source pulls the driver gate to 3 mV.
     - high
     - Series MIM Cin at rf_in, bias fed on the gate side.
     - ``chain`` (``driver_gate_bias``, ``driver_ma``)
   * - 10
     - Neighbouring codes differ by hundredths of a point, and a NaN at code 0 was picked
       silently.
     - high
     - Rounded parabola vertex over five codes, reltol 1e-4, and an error with a non-zero exit
       on a missing, NaN, garbled or out-of-table reading.
     - ``tests/test_trim.py``; ``trim`` (row ``trim_code``)
   * - 11
     - About 440 whole-chain transients do not fit the CI time at 20 s each.
     - medium
     - One ngspice process for each trim search, which steps the code with ``alter``.
     - CI log time and the timed transients in ``doc/timing.rst``
   * - 12
     - The bench supply's 1 nH and 0.1 ohm ring for 20 ns, far more than the code-to-code
       differences.
     - medium
     - Damped on-chip decoupling, figures taken after 40 ns, and a settling figure.
     - ``chain`` (row ``settling``)
   * - 13
     - The yield figure trims each modelled die at the corner instead of at the production
       point, so supply and temperature drift are trimmed away.
     - high
     - The model is not built yet. Its pending entry says to characterise the blocks at the
       production point and at the corner, trim with the first, hold the code and count with
       the second.
     - row ``trim_yield`` (pending)
   * - 14
     - Stepping the code with ``alterparam`` and a reset could redraw the mismatch, so each code
       would be tried on another die.
     - high
     - The procedure steps the trim-pin sources with ``alter`` and never resets. The final run
       uses the same netlist text and seed, and a check compares the replica threshold at
       27 C in both runs. In ngspice 45 a reset with a fixed seed was seen not to redraw, so
       the check guards against a later change.
     - ``trimmed`` (row ``same_die``, also over the mismatch samples)
