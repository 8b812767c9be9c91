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
