Differential efficiency attempt 3: a lighter filter
===================================================

The third attempt gave the filter less to do. A set with two shunt traps and two series tanks,
chosen on the nodal model of ``benches/diff_output_network.sp`` for 33 dB at 2f0 and 32 dB at 3f0
at tt only, is 81.7 % efficient from the drains on a 185 ohm lattice, against 85.3 % for the
lattice alone and 76.2 % for the present filter. Its notches fall to 18 to 20 dB at 2f0 and 11 to
14 dB at 3f0 with every MIM 10 % off.

The runs stepped the codes upward on one die with the ``diff_chain`` testbench and measure block,
at 0.8 V and the corner's vdrv and temperature, with the 2.7 nH feeds and the input balun of the
second differential cut, from a scratch script that swapped the output network (it is not kept).
The core, the gate bias and the detector are extracted, and the networks are on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - Drain efficiency, %
     - 2nd harmonic, dBm
     - 3rd harmonic, dBm
   * - slow_hot
     - 4, 6, 8, 10, 12
     - 27.17, 27.33, 27.62, 27.55, 27.53
     - -32.6 to -37.1
     - -24.8 to -24.9
   * - fast_hot
     - 6, 8
     - 27.82, 27.90
     - -26.7, -27.2
     - -34.5, -32.7
   * - slow_cold
     - 6, 8
     - 31.76, 31.95
     - -29.6, -30.5
     - -22.5, -22.4

slow_cold meets 30 % with this filter, but its harmonics then miss -41.2 dBm by 11 to 19 dB, and
slow_hot and fast_hot stay below 30 % as attempt 1 showed they must. The harmonic rows need the
notches to hold at the MIM corners, which costs about nine points of efficiency from the drains,
so at slow_cold the efficiency row and the harmonic rows cannot both be met with these halves and
Q = 10 coils. We keep the harmonic rows, which are the reason for the differential mode.
