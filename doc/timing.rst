Run times
=========

Times were measured on the 8-core design machine with nothing else running. They are wall-clock
times and include loading the kit's models.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
   * - ``signoff sim signoff/deltae.toml chain --corner tt`` (three 64 ns chain transients at
       codes 8, 0 and 15, core extracted and folded)
     - 31.3 s
   * - the same at slow_cold
     - 31.4 s
   * - the same at tt with the core's 630 fingers as separate devices (not used)
     - 13 min 20 s
   * - ``signoff run signoff/core.toml``, whole (DRC, LVS, extraction, ``core_bank``, the layout
       fault)
     - 9 s
   * - ``signoff run signoff/deltae.toml``, whole, in the working tree (spec check 705 s of it)
     - 11 min 49 s
   * - ``.ci/run`` on a clean clone, with an empty HOME (spec check 698 s of it), before the
       ``model`` bench and the third planted fault were added
     - 12 min 7 s (``make check`` 717 s of it)
   * - ``.ci/run`` on a clean clone with the ``model`` bench and three planted faults (spec
       check 818 s, faults 362 s)
     - 20 min 11 s (``make check`` 1200 s of it)
   * - ``.ci/run`` on a clean clone of 98fbb09, with the ``load_mismatch`` bench, the centred
       bank and the per-code detector table (spec check 876 s, faults 358 s). It ended in
       SIGNOFF FAIL only because the replica fault's patch no longer applied to the edited bias
       cell; the patch was rebased and the rows' figures are those in the README.
     - 21 min 14 s
   * - ``.ci/run`` on a clean clone of 8065621, with an empty HOME, the replica fault rebased
       (spec check 796 s, faults 333 s): SIGNOFF PASS for the core, SIGNOFF OPEN for deltae, and
       every figure in ``values.csv`` equal to the run on 98fbb09
     - 19 min 29 s (``make check`` 1157 s of it)
   * - ``signoff sim signoff/deltae.toml chain --corner tt`` with the core, the gate bias and the
       detector all extracted
     - 53.6 s
   * - ``signoff run signoff/gate_bias.toml`` and ``signoff/detector.toml``, whole (DRC, LVS,
       extraction, the block row at five corners, the layout fault), from the checks' times in
       the CI log below
     - about 10 s and 15 s
   * - ``.ci/run`` on a clean clone of 9dbaa29, with an empty HOME, every block drawn and
       extracted (deltae's spec check 1222 s, faults 275 s): SIGNOFF PASS for core, gate_bias
       and detector, SIGNOFF OPEN for deltae
     - 25 min 52 s (``make check`` 1544 s of it)
   * - ``make release`` in the working tree at 9dbaa29 (redraw and extraction, then
       ``signoff run --release`` on the four configurations one after another; deltae's spec
       check 1140 s, faults 281 s)
     - 24 min 16 s
   * - ``signoff sim signoff/deltae.toml load_mismatch --corner fast_cold`` (16 chain transients
       of 64 ns, eight load phases at codes 7 and 0)
     - about 3 min
   * - ``signoff sim signoff/deltae.toml model --corner tt`` (block runs at two points, two gate
       runs, the model over 16 codes and 13 capacitor scales at both, one chain transient)
     - 2 min 37 s
   * - ``.ci/run`` on a clean clone of a197e61, with an empty HOME, the search stepped on one die
       (deltae's spec check 668 s, faults 149 s). It ended in SIGNOFF FAIL on ``bias_rf_shift``
       alone, whose 0.45 mV signoff took for a figure printed in volts; the bench now lists it
       in ``as_printed``.
     - 14 min 52 s
   * - ``.ci/run`` on a clean clone of 7dd2e5f, with an empty HOME (deltae's spec check 644 s,
       faults 126 s): SIGNOFF PASS for core, gate_bias and detector, SIGNOFF OPEN for deltae with
       the six rows recorded out of reach, and every figure in ``values.csv`` equal to the run on
       a197e61
     - 13 min 57 s (``make check`` 825 s of it)
   * - ``.ci/run`` on a clean clone of f0a0b10, with an empty HOME, after the refactor of the
       shared helpers and the documents (deltae's spec check 581 s, faults 132 s): the same
       verdicts, and every figure in ``values.csv`` equal to the run on 7dd2e5f
     - 12 min 52 s (``make check`` 763 s of it)

Until the search was stepped (a197e61), a trim search was one ngspice process of 16 chain
transients and took about 4 minutes, so the whole run was dominated by the 22 trim searches of the
``trim`` and ``trimmed`` benches. The
``model`` bench adds five runs like the one above, one a corner, and the fault on the DC-feed coil
reruns the ``trim`` bench at the five corners. They ran in parallel with the other benches and
together added 8 minutes to ``.ci/run``. The chain
deck runs three transients since the second cut, because the switch's drain-to-gate voltage and
the off bank switches are judged at codes 0 and 15 as well as 8. The chain window was lengthened
from 44 ns to 64 ns in the first cut because the switch gate bias was still settling by 0.13 % of
the supply power at 44 ns, which moved the trim procedure's pick by two codes at slow_hot. The
first cut's times were 18.4 s for the chain at tt, 13 min 13 s for the whole run and 14 min 0 s
for ``.ci/run``.

The second cut on the schematic took 38.9 s for the chain at tt, about 17 min for the whole run
and 15 min 9 s for ``.ci/run`` (``make check`` 901 s). The folded core has 7 transistors against
the schematic's 18; how much of the shorter run that accounts for was not measured.

Drawing the bias and the detector made the chain transient about 60 % slower, and with it the
trim searches that dominate the run (about 6 minutes each in the ``trim`` runs at the five
corners made while drawing, five at a time). Single chain transients at tt in a scratch copy took 33 s
with the drawn bias and the schematic detector, 44 s with the schematic bias and the drawn
detector, and 50 s with both drawn. Part of it is the 26 floating nets of resistor bodies that
Magic writes with 1e15 ohm to ground (18 of them in the detector): with 1e12 ohm instead, one run
gave the same output power and detector reading to six digits in 41 s against 49 s. The
netlists are simulated as Magic writes them, and CI stays within its 30 minutes.

Stepped search
--------------

Before this change a trim search was one ngspice process of 16 chain transients of 64 ns at a
2 ps step, each from power-up, and took about 6 minutes with every block extracted. It is now one
transient of 630 ns at a 3 ps step that steps the code on a running die (design notes, "Settled
bias and stepped search"), and takes 118 to 129 s in the CI run with eight runs sharing the
machine. The chain deck went from three 64 ns transients (31 to 54 s) to one of 116 ns (21 to
26 s), and the load-mismatch deck from sixteen 64 ns transients (about 3 min) to eight of 100 ns
(155 s in the CI run).

Every run of the deltae spec check on 7dd2e5f, from its folders' file times. Eight run at once,
so these are times under load.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - What each run simulates
     - Time of each
   * - ``trimmed``
     - 16: five corners at their own vdd, four at 0.8 V (tt is one point but two runs, since
       the locked rows ask for both), tt at 0.9 V and five mismatch samples
     - one production search, then the chosen code and code 8 at the row's point
     - 145 to 173 s
   * - ``trim``
     - 10: five corners and five samples
     - one search at the corner's own point
     - 118 to 129 s
   * - ``model``
     - 5
     - block runs at two points, two gate runs, one chain transient
     - 162 to 167 s
   * - ``load_mismatch``
     - 1 (fast_cold)
     - eight transients, one a load phase, code 0 then code 7
     - 155 s
   * - ``chain``
     - 5
     - codes 0, 8 and 15 stepped in one transient
     - 21 to 26 s
   * - ``detector_check``, ``stability``, ``gate_bias_check``, ``switch``, ``load_network``
     - 5 each
     - block benches
     - 0.2 to 24 s
   * - the ``feed_coil_stale`` fault
     - 5
     - the ``trim`` bench on the faulty copy
     - 126 s for the whole fault check

That is about 85 core-minutes for the spec check, against about 190 for the whole run before.
The work that remains is the locked rows': ``trimmed`` repeats its production search for each
row point, since benches share no results, and at tt the runs at 0.8 V and at the corner's own
0.8 V are two runs. The two adjacent windows of the old settling figure, the chain's two extra
transients and fifteen restarts per search are gone.

``make settling`` (five 200 ns chain runs and two 400 ns turn-on runs, three at a time) took
2 min 17 s.

Differential mode
-----------------

The differential benches, timed in the working tree before the CI run (the figures of the runs
are those of the README's differential table):

.. list-table::
   :header-rows: 1

   * - Run
     - What it simulates
     - Wall time
   * - ``signoff sim signoff/deltae_diff.toml diff_trimmed --corner tt``, alone
     - one production search (630 ns, two halves), then the chosen code with codes 0 and 15 at
       0.8 V and at 0.9 V (116 ns each)
     - 5 min 48 s: search 4 min 10 s, 0.8 V run 56 s, 0.9 V run 42 s
   * - ``signoff sim signoff/deltae_diff.toml diff_chain --corner tt``, beside the detector-law run
     - codes 0, 8 and 15 stepped in one 116 ns transient
     - about 75 s
   * - ``signoff sim signoff/deltae_diff.toml diff_h2_mismatch --corner tt``
     - five mismatch samples of one 84 ns transient at code 7, at once
     - 33.5 s
   * - ``signoff sim signoff/deltae_diff.toml diff_stability --corner tt``
     - the undriven pair kicked at both gates
     - about 28 s
   * - ``diff_output_network``, ``diff_input_balun``
     - AC benches of the networks alone
     - under 1 s each
   * - ``make detector-law-diff``, beside two of the runs above
     - eleven 84 ns chain transients over vdd at code 8, then 16 codes stepped at 0.8 V, in one
       ngspice process
     - 13 min 10 s
   * - ``signoff run signoff/deltae_diff.toml``, whole, alone in the working tree
     - the rows at five corners and the planted fault
     - 8 min 34 s (spec check 395 s, faults 38 s)
   * - ``.ci/run`` on a clean clone of b85734a, with an empty HOME, ``signoff/deltae.toml`` and
       ``signoff/deltae_diff.toml`` side by side (deltae's spec check 1107 s and faults 143 s,
       deltae_diff's spec check 768 s and faults 72 s): SIGNOFF PASS for the three blocks,
       SIGNOFF OPEN for both macro configurations
     - 22 min 14 s (``make check`` 1318 s of it)
   * - ``.ci/run`` on a clean clone of ec80381, with an empty HOME, the filter held over the MIM
       corners and the load-mismatch bench of the pair (deltae's spec check 1099 s and faults
       146 s, deltae_diff's spec check 794 s and faults 67 s): SIGNOFF PASS for the three blocks,
       SIGNOFF OPEN for both macro configurations on rows recorded out of reach only
     - 22 min 23 s (``make check`` 1326 s of it)
   * - ``.ci/run`` on a clean clone of a0a1759 (a comment of the output network and documents
       changed since ec80381), with an empty HOME (deltae's spec check 1086 s and faults 166 s,
       deltae_diff's spec check 763 s and faults 74 s): the same verdicts, and every value of
       both ``values.csv`` equal to the run on ec80381
     - 22 min 14 s (``make check`` 1320 s of it)
   * - ``.ci/run`` on a clean clone of 9550a3b (the core with its second substrate tie and
       TopMetal2 bridge, ``make rules`` and two planted layout faults), with an empty HOME
       (deltae's spec check 879 s and faults 136 s, deltae_diff's spec check 620 s and faults
       55 s): SIGNOFF PASS for the three blocks, SIGNOFF OPEN for both macro configurations on
       rows recorded out of reach only
     - 18 min 19 s (``make check`` 1085 s of it)

After the filter was chosen for the MIM corners and the load-mismatch bench added:

.. list-table::
   :header-rows: 1

   * - Run
     - What it simulates
     - Wall time
   * - ``signoff sim signoff/deltae_diff.toml diff_load_mismatch --corner fast_cold``, alone
     - eight 100 ns transients, one a load phase, code 0 then the best code
     - 313 s
   * - ``signoff run signoff/deltae_diff.toml``, whole, in the working tree, with the crossings
       and the datasheet curves not yet running
     - the rows at five corners, the load-mismatch bench and the planted fault
     - about 9 min (spec check 409 s, faults 34 s)
   * - ``make zvs-gate`` (``deltae/zvs_gate.py``), the fifth turn-on voltage record
     - eight ngspice runs, three at a time: four gate waveforms and the chain over 16 codes, two
       replayed gates and three restarts
     - about 3 min
   * - ``python3 -m deltae.plots_diff --corners tt``
     - ``diff_trimmed`` at tt and one waveform run on its die
     - 5 min 59 s

A differential transient costs about twice a single-ended one, as the plan estimated. Side by
side, the single-ended spec check took 1107 s against 581 s alone on f0a0b10, and the whole CI
run 22 min 14 s against 12 min 52 s: within the 30 minutes, over the 20 aimed at. The
search and the two row runs of ``diff_trimmed`` are three ngspice processes in series, so each
corner's command bench takes about six minutes while the five corners run side by side.

Comparison with restarted searches
----------------------------------

``make compare`` (``deltae/compare.py``) runs, at each of the five corners, the stepped search
against the same 16 codes each restarted from power-up at a 2 ps step with its window at 80 to
84.1 ns, as the search's first code is read. It compares the searches at the corner's own point
(the ``trim`` bench) and at the production point (the production search of ``trimmed``): the
procedure's code and the best code, and at every code the detector, the vdd current and the
drain efficiency. The rows' figures are compared on the runs that the rows read: the chain's
codes 0, 8 and 15 at the corner's own point, and the trimmed bench's row run (the chosen code
and code 8) at the corner's own point and at 0.8 V. The load-mismatch deck steps from code 0 to
the best code with bits only turning on, as the chain does, and was not compared on its own.

The run below is ``make compare`` in the working tree of 7dd2e5f, whose circuit and decks are
those of the CI run (175 ngspice runs, 1068 s with five at a time, 5253 s of runs summed). The
procedure and best columns give the stepped search and then the restarted reference; each
difference is stepped less restarted, with the run and code where it is largest. Repeat columns
are the CI rows' figures of the stepped search. The stepped and restarted columns are the summed
run times of the point, under load.

=========  ====================  =========  =====  ==============  ============  ===========  =================  =========================  ========================  ===========================  =================  ====================  ======================  =========  ===========  ======
corner     point                 procedure  best   det_v mV (0.3)  ivdd % (0.5)  de pt (0.2)  pout dB (0.05)     de, pae pt (0.2)           h2, h3 dB (0.5)           voltages mV (10)             pdc % (0.5)        repeat pvdd % (0.02)  repeat det_v mV (0.05)  stepped s  restarted s  result
=========  ====================  =========  =====  ==============  ============  ===========  =================  =========================  ========================  ===========================  =================  ====================  ======================  =========  ===========  ======
tt         own, production, row  7 / 7      7 / 7  -0.069 @8       -0.130 @2     +0.029 @2    -0.005 chain @8    -0.017 pae_pct trimmed @8  -0.029 h2_dbm trimmed @8  -6.24 vdg_sw chain @8        -0.061 trimmed @7  0.0056                0.0028                  183        363          met
slow_hot   own                   7 / 7      7 / 7  -0.029 @8       -0.110 @8     +0.040 @4    -0.012 chain @8    +0.017 de_pct trimmed @8   -0.063 h3_dbm trimmed @8  -5.52 vds_bank_off chain @8  -0.061 trimmed @7  0.0079                0.0103                  182        366          met
slow_hot   production            7 / 7      7 / 7  -0.057 @8       -0.125 @2     +0.035 @2    -                  -                          -                         -                            -                  0.0000                0.0088                  133        420          met
slow_hot   row                   -          -      -               -             -            -0.004 trimmed @7  +0.020 de_pct trimmed @8   -0.067 h3_dbm trimmed @8  +1.20 von trimmed @8         -0.069 trimmed @7  -                     -                       25         44           met
slow_cold  own                   7 / 7      7 / 7  -0.046 @8       -0.122 @0     +0.040 @2    -0.011 chain @8    -0.017 pae_pct trimmed @8  -0.054 h3_dbm trimmed @8  -5.72 vdg_sw chain @8        -0.069 trimmed @7  0.0021                0.0089                  169        401          met
slow_cold  production            7 / 7      7 / 7  -0.057 @8       -0.125 @2     +0.035 @2    -                  -                          -                         -                            -                  0.0000                0.0088                  123        359          met
slow_cold  row                   -          -      -               -             -            -0.004 trimmed @7  -0.013 pae_pct trimmed @8  -0.058 h3_dbm trimmed @8  +1.14 von trimmed @8         -0.078 trimmed @7  -                     -                       25         49           met
fast_cold  own                   8 / 8      7 / 7  -0.102 @8       -0.136 @2     -0.035 @13   -0.005 chain @15   -0.016 de_pct trimmed @8   +0.076 h3_dbm trimmed @8  -6.56 vdg_sw chain @8        -0.046 trimmed @8  0.0084                0.0040                  170        382          met
fast_cold  production            8 / 8      8 / 8  -0.079 @8       -0.133 @2     -0.031 @13   -                  -                          -                         -                            -                  0.0072                0.0023                  124        383          met
fast_cold  row                   -          -      -               -             -            -0.004 trimmed @8  -0.020 de_pct trimmed @8   +0.433 h3_dbm trimmed @8  +1.00 von trimmed @8         -0.038 trimmed @8  -                     -                       15         23           met
fast_hot   own                   8 / 8      8 / 8  -0.083 @8       -0.124 @2     -0.032 @13   -0.005 chain @8    -0.017 de_pct trimmed @8   +0.037 h3_dbm trimmed @8  -6.01 vdg_sw chain @8        -0.043 trimmed @8  0.0081                0.0019                  151        364          met
fast_hot   production            8 / 8      8 / 8  -0.079 @8       -0.133 @2     -0.031 @13   -                  -                          -                         -                            -                  0.0072                0.0023                  110        361          met
fast_hot   row                   -          -      -               -             -            -0.005 trimmed @8  -0.020 de_pct trimmed @8   +0.183 h3_dbm trimmed @8  +1.04 von trimmed @8         -0.035 trimmed @8  -                     -                       16         22           met
=========  ====================  =========  =====  ==============  ============  ===========  =================  =========================  ========================  ===========================  =================  ====================  ======================  =========  ===========  ======

Everything is within its tolerances. A first full run of the same design judged every figure on
every run, and two figures that no row reads were then left out of the judging: the off bank
switches of the trimmed bench's row run right after a bit turns off (22 to 36 mV low at code 8 at
the slow corners, where ``bank_switch_off`` reads the chain instead), and the chain's printed
efficiency at code 8 (0.24 and 0.29 point low at slow_hot and slow_cold after the 0-to-8 step,
where the rows read only its output power and device voltages). Earlier runs of the comparison,
with a uniform wait after every step, missed the procedure's code at six of thirteen points and
the off switches by up to 166 mV (design notes, "Design failures").

The downward sweep, codes 15 to 0 with each step waiting as the upward rule gives, was run at tt
and slow_hot:

========  ===================  ==============
corner    procedure up / down  best up / down
========  ===================  ==============
tt        7 / 7                7 / 7
slow_hot  7 / 7                7 / 7
========  ===================  ==============

The upward and the downward sweeps pick the same codes at both corners.

Release run
-----------

``make release`` was run once, on 9dbaa29 in the working tree, where the lock is at hand, before
the gate biases were settled and the search stepped. It was not run again for the change above. Every
figure it printed equals the CI run's ``values.csv`` for all four configurations. Its verdicts:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Verdict
     - Items it names
   * - ``signoff/core.toml``
     - SIGNOFF PASS
     - none; lock, DRC, LVS, extraction, ``msb_step`` and the layout fault pass
   * - ``signoff/gate_bias.toml``
     - SIGNOFF PASS
     - none; lock, DRC, LVS, extraction, ``block_overdrive`` and the replica fault pass
   * - ``signoff/detector.toml``
     - SIGNOFF PASS
     - none; lock, DRC, LVS, extraction, ``detector_reading`` and the dummy fault pass
   * - ``signoff/deltae.toml``
     - SIGNOFF OPEN (release), exit 0
     - six open rows, each recorded as out of reach: ``zvs`` (1.81 V at fast_cold),
       ``zvs_mismatch`` (1.45 V), ``trim_yield`` (0 %), ``mismatch_stack`` (1.71 V),
       ``stack_headroom`` (0.22 V) and ``bank_q`` (7.66). Two stretch rows are printed as
       missed and gate nothing: ``zvs_untrimmed`` (1.81 V, the same cause as ``zvs``) and
       ``pae`` (21.1 % at tt against 30 %, because the driver takes 6.0 mW of vdrv, see
       ``budget_drive`` in ``signoff/pending``). The lock and the feed-coil fault pass.

signoff lets a row recorded as out of reach stand at a release, so the release is not refused,
and it is not signed off either: SIGNOFF PASS is given only to the three drawn blocks. The six
rows stay in ``signoff/pending`` with their records in ``doc/attempts/``. ``zvs``,
``zvs_mismatch`` and ``trim_yield`` are the locked rows that the lock itself records as out of
reach. ``mismatch_stack``, ``stack_headroom`` and ``bank_q`` are rows of our own with three
recorded attempts each. The release names nothing else.

Release on 59dea4e
------------------

``make release`` in the working tree of 59dea4e (redraw and extraction, then ``signoff run
--release`` on the five configurations one after another) took 21 min 4 s. Its verdicts and every
item that each named:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Verdict
     - Items named
   * - ``signoff/core.toml``, ``gate_bias.toml``, ``detector.toml``
     - SIGNOFF PASS
     - none
   * - ``signoff/deltae.toml`` (spec check 655 s, faults 163 s)
     - SIGNOFF OPEN
     - ``zvs``, ``zvs_mismatch``, ``trim_yield``, ``mismatch_stack``, ``stack_headroom`` and
       ``bank_q``, each recorded as out of reach with its attempts in ``doc/attempts/``
   * - ``signoff/deltae_diff.toml`` (spec check 364 s, faults 32 s)
     - SIGNOFF OPEN
     - ``diff_drain_efficiency`` (25.47 % at slow_hot, 26.85 % at fast_hot, 29.50 % at
       slow_cold), recorded as out of reach with ``doc/attempts/diff_efficiency_1`` to ``3``

Every item is explained in ``signoff/pending`` and closed as far as this design goes: the seven
rows are out of reach with three or more recorded attempts each, and no other item was named.
