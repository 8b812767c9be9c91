Differential efficiency attempt 1: the lattice without a filter
===============================================================

The first question was whether any filter could leave 30 % of drain efficiency at the corners
where the pair missed it. We took the filter out and ran the lattice balun alone, the upper bound
for every filter, since a filter only adds loss at f0. The lattice was trimmed to a real
185 ohm, 85.3 % efficient from the drains on ``benches/diff_output_network.sp``'s nodal model,
with the 2.7 nH feeds and the input balun of the first differential cut.

The runs stepped the codes upward on one die with the ``diff_chain`` testbench and measure block,
at 0.8 V and the corner's vdrv and temperature, from a scratch script that swapped the output
network (it is not kept). The core, the gate bias and the detector are extracted from their
layouts, and the networks are on the schematic.

==========  ======================  =====================================  ===================
Corner      Codes                   Drain efficiency, %                    Best
==========  ======================  =====================================  ===================
slow_hot    4, 6, 8, 10, 12         29.00, 29.18, 29.50, 29.39, 29.36      29.50 at code 8
fast_hot    6, 8                    28.19, 28.39                           28.39 at code 8
slow_cold   6, 8                    33.91, 34.15                           34.15 at code 8
==========  ======================  =====================================  ===================

At slow_hot and fast_hot the pair misses 30 % with no filter at all. Each half delivers about
34.6 % at its drain at slow_hot (29.5 % over the lattice's 85.3 %), the single-ended chain's
figure at slow_hot with a full drive, so with a lossless filter the row would still need a
lattice better than 87 %, and the Q = 10 coils give 85 % at best. slow_cold has about four points
in hand before the filter, which a filter that meets the harmonic rows there takes away
(attempt 3 and the design notes, "Differential mode").
