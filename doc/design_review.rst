Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it by hand calculation and reported only faults they could show. The
first cut was then reviewed in its turn (its netlists, the chain's waveforms at tt, the 16-code
table and the pending list), and the revised plan read again. Cases 1 to 12 are from the first
review, 13 from the second reading of the plan, 14 to 17 from the review of the first cut and 18
to 22 from the reading of the revised plan. The built macro was reviewed in a third round (its
netlists, the chain's waveforms at tt, slow_cold and fast_cold, the 16-code table, the pending
list and a clean-clone CI run), and the plan's new parts were read again. Cases 23 to 27 are the
review's findings on the built macro and 28 to 32 the reading of the new parts. A fourth round read the drawn macro's CI run
and the plan for the stepped search and the differential mode. Case 33 is its own finding and 34
to 38 the reading of the plan. A fifth round read the landing that settled the
bias and stepped the search, and found cases 39 and 40. Case 41 is a fault of the documents.
Every case is covered below. Case 28,
the differential efficiency at slow_hot, is recorded as out of reach, and its open row is listed
in ``signoff/pending``.

The table keeps each fault, what was done about it and the run or test that now covers it. Runs
named here are benches of ``signoff/deltae.toml`` unless a file is given. Figures of cases 1 to
22 are from the sign-off run made before the bank was centred (Lf = 7.5 nH), and those of cases
23 to 25, 27 and 30 from the clean-clone run on 8065621, both with the core (driver, switch and
bank) extracted from its layout and the bias and detector on the schematic, unless a case says
schematic. Case 26 is covered by the run named in the README, with every block extracted, and so are the
differential cases 28, 29, 31, 32 and 36 to 38, whose figures are from ``signoff/deltae_diff.toml``
with the core, gate bias and detector extracted and the differential networks on the schematic.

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
     - ``trimmed`` at slow_cold and fast_hot (row ``zvs``); ``gate_bias_check`` (row
       ``bias_overdrive``); ``gate_bias_block`` in ``signoff/gate_bias.toml`` (row
       ``block_overdrive``, which the planted fault ``tests/faults/replica_length.patch`` must
       fail); ``doc/crossings.rst`` (``make crossings``, outside CI)
   * - 7
     - The shunt budget counted the grounded-gate output capacitance, not the in-circuit one.
     - high
     - Measured with the gate in antiphase at the chain's amplitude.
     - ``switch`` (``c_incircuit_ff``)
   * - 8
     - A model with a fixed Ron and output capacitance reads efficiency 5 to 12 points high.
     - high
     - ``deltae/model.py``: the switch's conductance at each of 64 slices from the gate and drain
       voltage, Cgd following the gate and tied to its waveform, the bank's loss per code, all from
       block runs on the extracted core. It reads the drain efficiency within 0.41 points at tt
       and 1.24 at worst (slow_hot) of the transistors at its trimmed code, and the turn-on
       voltage within 0.13 V (design notes, "Output-stage model").
     - ``model`` at every corner (row ``model_agreement``; ``von_model`` beside ``von_chain``)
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
     - One ngspice process for each trim search, which steps the code with ``alter``. Magic
       lists each of the core's 630 fingers as a device, which made one chain transient at tt
       take 13 min 20 s, so ``deltae/fold.py`` folds them back into the schematic's devices and
       keeps every capacitor (design notes, "Layout").
     - CI log time and the timed transients in ``doc/timing.rst``; ``tests/test_fold.py``
   * - 12
     - The bench supply's 1 nH and 0.1 ohm ring for 20 ns, far more than the code-to-code
       differences.
     - medium
     - Damped on-chip decoupling, and figures taken after the start-up. The settling figure of
       two adjacent windows was replaced by the repeat reading of case 35.
     - the repeat rows of ``trim`` and ``trimmed`` (case 35)
   * - 13
     - The yield figure trims each modelled die at the corner instead of at the production
       point, so supply and temperature drift are trimmed away. The other case of the same
       reading: stepping the code with ``alterparam`` and a reset could redraw the mismatch, so
       each code would be tried on another die.
     - high
     - Yield: the ``model`` bench makes its block runs twice with the corner's process, at the
       production point and at the corner. Each of 2000 modelled dies is trimmed on the first,
       its code held, and its turn-on voltage counted on the second. Redrawn die: fixed in the
       first cut. The procedure steps the
       trim-pin sources with ``alter`` and never resets, the final run uses the same netlist text
       and seed, and a check compares the replica threshold at 27 C in both runs.
     - ``model`` (row ``trim_yield``, 0 % and open for the reason of case 3); ``trimmed`` (row
       ``same_die``, also over the mismatch samples)
   * - 14
     - The first cut is not a class-E stage: +3.7 ohm of excess reactance, a flat-topped drain
       at 1.6 times vdd, and 1.2 points of efficiency over all 16 codes at tt.
     - high
     - Fixed. Series Lo = 4.4 nH and a 10 pF block leave 1.02 to 1.04 times the load of excess
       reactance. On the extracted core the drain peaks at 2.1 times vdd at code 8 (1.70 V at
       tt), and the efficiency spans 7.7 points over the codes at tt.
       The drawn drain's own wiring (about 100 fF) took the place of the schematic's 74 fF fixed
       MIM, and with 58 fF units the best code is 3 at every corner. On the schematic the excess
       reactance had stayed at 0.83 because each step toward 1.0 cost output that the pout row at
       slow_hot did not have; the extracted core had that margin (design notes, "Output
       network").
     - ``trim`` (rows ``code_best_inside``, ``de_span``); ``load_network`` (row
       ``load_reactance``); ``doc/code_table.rst``
   * - 15
     - The sg13_lv driver drain reaches 1.93 V at tt and 2.09 V at fast_cold against 1.65 V.
     - high
     - Fixed: an sg13_lv cascode with its gate on vdrv. The lower device's drain reaches at most
       1.04 V and the cascode's drain-to-source 1.48 V (fast_cold).
     - ``chain`` (rows ``driver_drain``, ``driver_gate_drain``, ``cascode_drain``,
       ``cascode_gate_drain``)
   * - 16
     - ``switch.c_incircuit_ff`` counts the fundamental of a conducting channel's current as
       capacitance (1247 fF for a 300 um switch).
     - medium
     - Fixed: the ``switch`` bench takes the drain charge from 0 V to the code-0 drain peak with
       the gate at its off level, over the peak, plus Cgd times the gate-to-drain swing ratio,
       and divides by the switch plus the bank at code 1, the fewest units the best code has.
       The share is 0.43 to 0.44 at every corner with 58 fF units.
     - ``switch`` (row ``switch_share``)
   * - 17
     - Margins that extraction and the crossings will eat: 0.09 dB on ``pout`` at slow_hot and
       0.4 mW on ``supply_power`` at tt.
     - high
     - Not fixed. On the schematic the second cut had 0.27 dB on ``pout`` at slow_hot. The
       extracted core gave 3.67 dBm there with Lo = 3.6 nH, and that margin was spent on
       ``load_reactance``: with Lo = 4.4 nH it gives 3.29 dBm (0.29 dB, against the 4.0 dBm
       target) and 12.52 mW on ``supply_power`` at tt (1.48 mW, against the 12.5 mW target).
       The drive costs the supply power that more output would need (design notes, "Drive").
       Both targets are listed in ``signoff/pending``.
     - ``trimmed`` at slow_hot and tt; ``doc/crossings.rst`` (``make crossings``)
   * - 18
     - With a class-E drain the switch's drain-to-gate voltage exceeds 3.3 V, because the gate
       dips below its bias when its capacitance collapses.
     - high
     - Fixed: a higher bias (0.34 V above threshold) with a 0.95 V swing on a 400 um switch. The
       gate's lowest point is -0.30 V at code 0 at tt, and the drain-to-gate voltage is at most
       2.72 V (fast_cold) over codes 0, 8 and 15.
     - ``chain`` at every corner at codes 0, 8 and 15 (row ``switch_gate_drain``)
   * - 19
     - A cascode with its gate on vdrv cannot carry the first cut's 0.8 V driver swing: it needs
       0.45 V or less and its drain above 0.55 V at slow_cold.
     - high
     - Not fixed. Three recorded attempts that held the swing at 0.45 to 0.58 V left ``pout`` at
       slow_hot 0.5 to 1.4 dB short of 3 dBm. The driver swings 0.91 V at tt and 0.76 V at
       slow_cold, where the cascode drain falls to 0.24 V and the stage compresses near the
       current peak; the chain prints the middle node (0.18 V at slow_cold), the driver current
       (3.6 mA) and the gate swing (0.90 V).
     - ``chain`` at slow_cold (row ``stack_headroom``, open)
   * - 20
     - The bank's loss grows with the drain swing, to about 10 % at slow_hot where its gates see
       1.08 V and the unit Q falls near 9.
     - high
     - Fixed in part. At code 8 on the extracted core the bank takes 3.6 % of the vdd power at tt
       and 5.5 % at slow_hot, five codes above the best one, (``chain``, ``bank_loss_pct``). The switched part's Q is 7.6 at
       slow_hot with 58 fF units, not 30: a switch wide enough for that adds so much off
       capacitance that the efficiency span over the codes collapses (design notes, "Trim
       bank").
     - ``chain`` (``bank_loss_pct``); ``switch`` (row ``bank_q``, open)
   * - 21
     - +64 ohm of excess reactance needs Lo of at least 4.17 nH, whose resistance adds to the
       drain load, and a 2.17 pF block would need much more.
     - medium
     - Fixed: a 10 pF block (6.5 ohm), and Lo's resistance counted in the drain load: 56.7 ohm
       at tt with Lo = 4.4 nH.
     - ``load_network`` (``r_drain_ohm``, ``x_drain_ohm``); ``chain`` (``loss_lo_pct``)
   * - 22
     - The 3 mW driver-and-bias budget is below the class-B limit of the gate tank's loss.
     - medium
     - Budget taken from the gate's loss over the driver's efficiency. The 400 um gate alone
       takes 1.7 to 2.3 mW of RF at 0.85 to 1.0 V of swing, and the driver draws 5.8 mW of
       vdrv at tt, above the plan's 3 to 4.5 mW; the total is 12.52 mW against 12.5 mW. Listed
       in ``signoff/pending``.
     - ``chain`` at tt (``pvdrv_mw``)
   * - 23
     - The load network is a low-pass L section, so the drain's harmonics reach the load (2nd
       harmonic 13 to 17 dB below the carrier), and no document gave them.
     - high
     - Printed at every corner after trim: the 2nd harmonic is -15.1 to -7.5 dBm at 0.8 V and
       -6.9 dBm at fast_cold with its own 0.9 V, the 3rd -43.3 to -24.6 dBm. The datasheet
       states that an external filter must add 34.3 dB at 4.88 GHz and 16.6 dB at 7.32 GHz to
       reach the -41.2 dBm restricted-band figure.
     - ``chain`` and ``trimmed`` (``h2_dbm``, ``h3_dbm``); a test that runs the deck's harmonic
       lines on a wave with known components
   * - 24
     - Into a resistive 16.7 ohm load (VSWR 3:1) at fast_cold and 0.9 V the switch's
       drain-to-gate voltage was 3.02 V and the cascode's drain to source 1.62 V, and no bench
       tried a mismatched load.
     - high
     - Bench built: eight phases at VSWR 3:1, codes 7 and 0. Centring raised code 0's stress to
       3.38 and 1.69 V. A higher switch bias brings the drain to gate to 3.27 V (met) and the
       off bank switch is at 2.68 V. The cascode reaches 1.70 V at code 0 and 180 degrees
       against 1.65 V, and three recorded attempts found no mend that keeps the locked output
       row at slow_hot, so ``mismatch_stack`` is listed as out of reach. At code 7 the stack
       stays within 1.61 V.
     - ``load_mismatch`` at fast_cold (rows ``mismatch_gate_drain``, ``mismatch_bank_off``,
       ``mismatch_stack``)
   * - 25
     - A stuck detector made the procedure pick code 0 and exit 0, and an estimate rising to
       code 15 was picked at 15 with an exit of 0.
     - high
     - Fixed: the procedure stops with an error and a non-zero exit on an estimate whose largest
       value or rounded pick is at code 0 or 15, and on a detector that moves less than 1 mV
       over the 16 codes.
     - pytest cases with known answers in both orders (stuck detector and its mirror, estimate
       rising and falling, picks rounding onto either end, 0.95 and 1.05 mV of movement)
   * - 26
     - signoff marked every row "on the schematic", because the bias and the detector had no
       layout, while the binding rows are on extracted transistors.
     - medium
     - Fixed: both blocks are drawn (``layout/gate_bias.py``, ``layout/detector.py``), each with
       a configuration of its own that runs DRC, LVS, extraction and one row on the block alone
       at the five corners, and ``signoff/deltae.toml`` lists them with their extracted
       netlists. No row of the macro is now marked "on the schematic". The coils and the
       top-level passives of ``deltae`` stay in the schematic, and the ``switch`` bench still
       judges the switch's share on the schematic switch and bank (design notes, "The gate bias
       and the detector drawn").
     - ``signoff run`` of ``signoff/gate_bias.toml`` (row ``block_overdrive``) and
       ``signoff/detector.toml`` (row ``detector_reading``); every row of ``signoff/deltae.toml``
       in the CI run named in the README
   * - 27
     - The README said the trim's gain over code 8 was small because the optimum barely moved,
       while the run gave 1.2 to 2.5 points, and neither said what the trim earns.
     - medium
     - The README and datasheet give the bank's reach from the tt optimum and the efficiency
       that a die with an error of that size loses at the held tt code: 253 fF more and 282 fF
       less from the table, 2.6 and 4.1 points, and from the model 225 and 310 fF, 2.8 and 6.9
       points. ``trim_gain_pp`` is printed beside it (-0.27 to 0 points now that the peak is at
       code 7 or 8), and the MIM spread alone moves the model's optimum by 0.36 code.
     - ``make table`` (``doc/code_table.rst``); ``model`` (``reach_*_ff``, ``held_loss_*_pp``,
       ``spread_codes``); ``trimmed`` (``trim_gain_pp``)
   * - 28
     - The differential efficiency row fails at slow_hot: 37.5 % single-ended times 0.708 for a
       1.5 dB balun and filter is 26.5 %, and a coupled-coil balun with k = 0.8 and Q = 10 is at
       best 78 % efficient.
     - high
     - Recorded as out of reach. The output balun is a lumped lattice (85.3 % from the drains
       alone) with no trap at the drains, which cost five points. After trim the pair gives
       30.2 % at tt and 30.9 % at fast_cold, and 25.5, 26.8 and 29.5 % at slow_hot, fast_hot and
       slow_cold. The lattice alone gives at most 29.5 % at slow_hot and 28.4 % at fast_hot, more
       drive costs the supply row at tt, and a filter light enough for slow_cold lets its
       harmonics through (``doc/attempts/diff_efficiency_1`` to ``3``).
     - ``deltae_diff.toml``: ``diff_trimmed`` at every corner (row ``diff_drain_efficiency``, with
       its ``out_of_reach`` records), ``diff_output_network`` (stretch row
       ``diff_network_efficiency``)
   * - 29
     - The harmonic budget misses its own row: the two halves' 2nd harmonics add in phase, and
       the 3rd harmonic had no budget.
     - high
     - Fixed: the filter holds 33 to 42 dB at 2f0 and 27 to 43 dB at 3f0 over the MIM corners
       on the AC bench, and both rows are met at every corner at 0.8 V and at 0.9 V at tt and
       fast_cold, the 2nd harmonic at -42.1 dBm or below (slow_cold) and the 3rd at -44.6 dBm or
       below.
     - ``deltae_diff.toml``: ``diff_trimmed`` (rows ``diff_h2``, ``diff_h3`` and their 0.9 V rows
       at tt and fast_cold), ``diff_output_network``; the planted fault with the output's
       2nd-harmonic trap coil at the 3rd-harmonic value
   * - 30
     - The trim had two codes of room below the optimum (best code 3, estimate peaking at 2)
       and twelve unused above.
     - high
     - Fixed: Lf of 5.5 nH puts the best code at 7 at tt, slow_hot, slow_cold and fast_cold and
       8 at fast_hot, and ``code_best_inside`` now asks for 4 to 11. Every locked row stays met
       except the three out of reach. The peak is flatter, so the detector table carries a
       factor for each code, and the procedure picks the best code at every corner.
     - ``trim`` at every corner (rows ``code_best_inside``, ``trim_code``); ``make table``; the
       planted fault with the feed at its old 7.5 nH
   * - 31
     - Three corners for the differential mode drop slow_cold, where the 3rd harmonic is largest
       and the stack headroom least.
     - medium
     - Fixed: ``signoff/deltae_diff.toml`` has the five corners of the single-ended lock with
       their res, cap, hbt and vdrv. slow_cold does give the largest 3rd harmonic (-44.6 dBm,
       met) and the least stack headroom of the pair (0.22 V).
     - ``deltae_diff.toml`` corners; ``diff_trimmed`` at slow_cold
   * - 32
     - The differential CI estimate counted three searches where signoff makes at least eight,
       and ran the two configurations in series.
     - medium
     - Fixed: one production search a corner in the command bench ``diff_trimmed``, which then
       runs its rows' points (0.8 V, and 0.9 V for the harmonic and device rows); the
       five-sample row is a deck (``diff_h2_mismatch``) at the code that tt's production search
       picks (5); ``make check`` runs ``signoff/deltae.toml`` and ``signoff/deltae_diff.toml``
       side by side.
     - the CI log and the run times in ``doc/timing.rst``
   * - 33
     - A clean-clone ``.ci/run`` took 28 min (190 core-minutes), almost all of it in about 25
       trim searches of 16 transients restarted from power-up, with the differential mode still
       to come.
     - high
     - Each search is one transient that steps the code upward on a die that stays powered and
       driven, as a production tester does, and the maximum step is 3 ps instead of 2 ps. 4 ps
       was tried and read the turn-on voltage 11.6 mV high at code 0 at fast_hot against the
       10 mV tolerance. The timed runs before and after are in ``doc/timing.rst``.
     - the CI log and the run times in ``doc/timing.rst``; ``tests/test_trim.py`` and
       ``tests/test_decks.py`` for the slots and the decks
   * - 34
     - The switch gate's bias came through 10.3 kohm onto the 5.4 pF interstage block and about
       0.9 pF of gate, a time constant of 52 to 77 ns, and every figure was read 25 to 31 mV
       before the gate had settled.
     - high
     - The feed is 1.4 kohm (2.5 um of rppd), which gives 9.0 to 12.5 ns at the five corners
       and takes about 0.3 mW of the gate's RF. The driver gate's feed came down from 23 to
       4.3 kohm as well, since its 60 to 80 ns left the first window short (case 35). The first
       window opens 80 ns after power-up, and each later code waits by the highest bank bit
       that the step turns off (design notes, "Settled bias and stepped search").
     - ``make settling`` (time constants at every corner); ``make compare``; every row at the
       five corners in the CI run
   * - 35
     - Two adjacent ten-period windows see only a few percent of what a slow node still has to
       move, so ``settling`` passed while the supply power was 2 % short, and codes 6 to 8
       differ by only 0.05 to 0.19 points.
     - medium
     - Each search reads code 0 again after code 15, and rows hold the two readings within
       0.02 % of the vdd power and 0.05 mV of the detector in every search, at every corner and
       over the mismatch samples. They replace ``settling``. The restarted reference of
       ``make compare`` opens its windows at 80 ns like the search.
     - ``trim`` and ``trimmed`` (rows ``repeat_power``, ``repeat_detector`` and their
       production and mismatch rows)
   * - 36
     - The lattice passes the 3rd harmonic: its MIM arm has no coil in series, so the pair gives
       8.6 to 13 dB more 3rd harmonic than the single-ended macro.
     - high
     - Fixed: a 3f0 trap tuned high (3.10 x f0, where the slow corners' larger MIMs pull it) and
       a series 3f0 tank give 42.8 dB at 7.32 GHz at tt and 36.9 dB with the MIMs 10 % high on the
       AC bench. The row is met at every corner, -44.6 dBm at slow_cold.
     - ``diff_output_network`` (``rej_3f0_db``, ``transfer_3f0_ohm``); ``diff_trimmed`` at
       slow_cold (row ``diff_h3``)
   * - 37
     - The 2nd-harmonic trap at the drains' virtual ground does little, costs bank steps, and
       leaves the output network near 82 to 84 % with no margin on the efficiency row at
       slow_hot.
     - medium
     - Fixed as a choice, open as a figure: the drain trap was built and measured, and cost five
       points of drain efficiency in the chain at tt for 0.8 of a point of network loss (it
       shorts the drains' 2nd harmonic), so it was dropped. Each set of traps is judged on the AC
       bench with the MIMs at their corners; the built one is 76.2 % efficient at tt, against the
       plan's 82 % (a budget in ``signoff/pending``), and the efficiency row misses at slow_hot as
       the case foresaw, recorded as out of reach.
     - ``diff_output_network`` (stretch row ``diff_network_efficiency``); ``diff_trimmed`` at
       slow_hot
   * - 38
     - Differential device rows at 0.8 V hide the worst case, and the lattice inverts the load.
     - medium
     - Fixed: every device row of both halves is also read at 0.9 V and fast_cold (the switch's
       drain to gate 1.85 V there into 50 ohm), and ``diff_load_mismatch`` drives the pair at
       fast_cold and 0.9 V into a VSWR of 3:1 at eight phases at its best code (7) and code 0.
       The largest device voltages are 2.09 V from drain to gate of a switch, 2.23 V on an off bank
       switch and 1.41 V on a cascode, all inside their ratings. The worst phases
       are the capacitive ones at code 0, not the 150 ohm phase. An AC check of the second cut's
       network alone, driven with antiphase drain voltages, gave the halves about 47 + j30 and
       52 + j37 ohm at that phase rather than 21 ohm; 21 ohm holds only for half a with equal
       antiphase currents.
     - ``diff_load_mismatch`` (rows ``diff_mismatch_*``); ``diff_trimmed`` at fast_cold
   * - 39
     - A readings file whose repeat of code 0 is 20 % below its first supply current and 31 mV
       below its first detector reading was accepted with its best code.
     - high
     - Fixed: the procedure refuses a search whose repeat moved by more than the tester
       resolves (1 mV of detector, 0.1 % of the vdd current), in both modes, and names both
       readings (design notes, "Refusing a die that moved").
     - ``tests/test_trim.py`` (``test_a_die_that_moved_is_refused``, the review's case among
       them, ``test_a_repeat_just_inside_the_tolerance_is_accepted``,
       ``test_a_search_without_its_repeat_is_refused``) and ``tests/test_diff.py``
       (``test_the_pair_refuses_a_die_that_moved``)
   * - 40
     - The turn-on voltage records stopped at a sine on the switch gate, while the design notes
       named a gate network that adds the third harmonic as the way to ZVS.
     - medium
     - Done: a fifth record drives the extracted core's switch gate from an ideal source with a
       sine, a flattened top, and both at a larger swing and lower mean, over the 16 codes at tt.
       No waveform brings the peak within 0.1 V of ZVS (the peaks stay at 1.07 to 1.33 V), so the
       design notes no longer offer that network as the remedy, and the record is named in the
       ``signoff/pending`` entries of ``zvs``, ``zvs_mismatch`` and ``trim_yield``.
     - ``doc/attempts/zvs_5_gate_waveform.rst`` (``make zvs-gate``)
   * - 41
     - The documents overstated the reach toward more capacitance and the stuck-bit refusal,
       and did not confine the figures to the folded core.
     - medium
     - Corrected.
     - ``trim`` at tt with up to 250 fF more or less drain capacitance
