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

A trim search is one ngspice process of 16 chain transients and takes about 4 minutes, so the
whole run is dominated by the 22 trim searches of the ``trim`` and ``trimmed`` benches. The
``model`` bench adds five runs like the one above, one a corner, and the fault on the DC-feed coil
reruns the ``trim`` bench at the five corners. They run in parallel with the other benches and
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

Release run
-----------

``make release`` was run once, on 9dbaa29 in the working tree, where the lock is at hand. Every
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
