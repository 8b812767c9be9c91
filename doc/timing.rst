Run times
=========

Times were measured on the 8-core design machine with nothing else running. They are wall-clock
times and include loading the kit's models.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
   * - ``signoff sim signoff/deltae.toml chain --corner tt`` (one 64 ns chain transient, schematic)
     - 18.4 s
   * - ``signoff sim signoff/deltae.toml chain --corner slow_cold``
     - 16.3 s
   * - ``signoff run signoff/deltae.toml``, whole (spec check 792 s of it)
     - 13 min 13 s
   * - ``.ci/run`` on a clean clone, with an empty HOME
     - 14 min 0 s (``make check`` 830 s of it)

A trim search is one ngspice process of 16 chain transients and takes about 4 minutes, so the
whole run is dominated by the 22 trim searches of the ``trim`` and ``trimmed`` benches. The chain
window was lengthened from 44 ns to 64 ns because the switch gate bias was still settling by
0.13 % of the supply power at 44 ns, which moved the trim procedure's pick by two codes at
slow_hot.
