Differential efficiency attempt 2: more drive into the halves
=============================================================

The input balun takes in only part of the -9 dBm on purpose: its 2.3 pF shunt MIM (39.4 um)
sets how much of the drive reaches the driver gates. A smaller MIM gives a larger switch-gate
swing, and the single-ended macro gains efficiency with swing. We tried 30 um and 22 um (about
1.35 and 0.73 pF), with a 240 ohm lattice to win back supply power at tt, and then the same
drive with the harmonic filter that meets the rows at the corners.

The runs stepped the codes upward on one die with the ``diff_chain`` testbench and measure block,
at 0.8 V and the corner's vdrv and temperature, from a scratch script that swapped the networks
(it is not kept). The core, the gate bias and the detector are extracted, and the networks are on
the schematic. Filter A is the one of the second differential cut (79.2 % from the drains on a
240 ohm lattice), filter B the present one (76.0 to 76.2 %).

.. list-table::
   :header-rows: 1

   * - Shunt MIM
     - Filter
     - Lattice
     - Corner
     - Drain efficiency, %
     - Supply power
     - Gate swing
   * - 39.4 um
     - A
     - 185 ohm
     - slow_hot
     - 25.58 at code 8 (trimmed)
     - 22.96 mW
     - 0.83 V
   * - 30 um
     - A
     - 240 ohm
     - slow_hot
     - 27.20 to 27.60, codes 4 to 12
     - 23.5 mW at code 8
     - 0.92 V
   * - 22 um
     - A
     - 240 ohm
     - slow_hot
     - 27.77 to 28.29, codes 4 to 12
     - 24.6 mW at code 8
     - 0.99 V
   * - 30 um
     - A
     - 240 ohm
     - tt
     - 30.77 to 31.60, codes 4 to 12
     - 27.47 mW at code 8
     - 0.90 V
   * - 30 um
     - B
     - 200 ohm
     - tt
     - 30.93 to 31.23, codes 5 to 9
     - 29.20 mW at code 7
     - 0.93 V
   * - 30 um
     - B
     - 185 ohm
     - tt
     - 31.46 to 31.87, codes 5 to 9, 2.75 nH feed
     - 29.67 mW at code 7
     - 0.93 V
   * - 30 um
     - B
     - 170 ohm
     - tt
     - 31.70 to 32.02, codes 5 to 9
     - 30.53 mW at code 7
     - 0.95 V
   * - 35 um
     - B
     - 185 ohm
     - tt
     - 30.59 to 30.76, codes 5 to 9
     - 28.61 mW at code 7
     - 0.85 V

The largest drive gained 2.7 points at slow_hot and left it at 28.3 %. At tt, every drive that
lifted the efficiency with filter B past 30.5 % took more than the 28 mW of the supply row, since
the two drivers draw about 1 mW more from vdrv for each point of efficiency that the drive adds. The shipped design
keeps the 39.4 um MIM.
