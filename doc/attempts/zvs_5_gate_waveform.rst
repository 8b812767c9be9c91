ZVS attempt 5: shaped waveforms on the switch gate
==================================================

The design notes named a gate network that adds the third harmonic as the way to bring the
efficiency peak to ZVS. Before designing such a network we tried the waveform it would give. An
ideal source drives the switch gate of the extracted core through 2 ohm, and everything on the
drain side is the macro's own. Four waveforms were run over the 16 codes at tt, two sines and the
same two with a third harmonic of one sixth of the fundamental in the phase that flattens the top.

Testbench and run
-----------------

``benches/zvs_gate_waveform.sp`` holds the extracted core (``build/extracted/core_folded.spice``),
the 5.5 nH feed through ``dc_feed``, the load network of ``cells/deltae.spice`` (Lo = 4.4 nH and
the 10 pF block into 50 ohm), the detector and the supply decoupling of the macro, the chain's
bonding and pads, and the trim pins through 1 kohm. The drive network and the gate bias are left
out. The driver stays in the core but is held off, with its gate at vss and its drain at vdrv. The
turn-on voltage is the drain voltage when the gate rises through the threshold of the chain's
replica finger (0.611 V at tt), and the drain efficiency is the fundamental power into 50 ohm over
the vdd power. Both are read as ``benches/chain.sp`` reads them, over the last ten periods of each
code's slot.

The core and the detector are extracted from their layouts, and the coils, the load network, the
decoupling and the pads are on the schematic. Every figure in this record is from one run at tt
(0.8 V, vdrv 1.2 V, 27 C)::

    python3 -m deltae.zvs_gate --workdir build/zvs5_work/run3 --replay 8 --restart 0,8,15

It builds the tt header and the cell list as ``deltae/detector_law.py`` does, and runs each
waveform as one ngspice transient with codes 0 to 15 stepped upward on one die on the project's
schedule (80 ns to the first window, 12 ns before each later one). The same run steps the chain
testbench (``benches/chain_tb.sp``, with the core, the gate bias and the detector extracted)
through the 16 codes with the same measure lines, and its figures equal ``doc/code_table.rst``
at every code. Eight ngspice runs, three at a time, took about 3 minutes.

Waveforms
---------

The chain's switch gate at tt, code 8, was read from ``signoff sim signoff/deltae.toml chain
--corner tt`` (``--out build/zvs5_work/chain_tt``), which prints a gate mean
(``vg_switch_bias``) of 1.00757 V and a swing (``vg_switch_swing``, half of the maximum less
the minimum) of 0.91317 V. Waveform a uses these as the mean and the amplitude of a sine. For c
and d we took 1.3 times the amplitude and a mean 0.1 V lower. The gate's extremes and the share of
the period above the threshold were measured at code 8.

========  ======  ===========  =============  =======  =======  ===============
Waveform  Mean    Fundamental  Third          Gate     Gate     Above threshold
          V       V            harmonic       min V    max V    % of period
========  ======  ===========  =============  =======  =======  ===============
a         1.0076  0.9132       none           0.098    1.911    64.7
b         1.0076  0.9132       1/6, flat top  0.216    1.796    60.1
c         0.9076  1.1871       none           -0.276   2.082    58.3
d         0.9076  1.1871       1/6, flat top  -0.121   1.933    55.6
========  ======  ===========  =============  =======  =======  ===============

The highest gate voltage is 2.08 V (c) and the lowest -0.28 V (c). The highest drain peak is
2.41 V (d at code 0). A waveform's drain peak plus its gate's lowest point bounds its
drain-to-gate voltage, and that sum is at most 2.58 V (c at code 0), inside the 3.3 V rating.

Results
-------

Turn-on voltage and drain efficiency at each code, extracted core with schematic networks, from
the run above. The chain's columns are its own 16-code run in the same command.

====  ========  =====  ========  =====  ========  =====  ========  =====  ========  =====
Code  a v_on V  a DE   b v_on V  b DE   c v_on V  c DE   d v_on V  d DE   Chain     Chain
                %                %                %                %      v_on V    DE %
====  ========  =====  ========  =====  ========  =====  ========  =====  ========  =====
0     +0.659    37.65  +0.407    38.54  +0.393    39.52  +0.274    40.17  +0.877    35.32
1     +0.779    38.98  +0.532    39.90  +0.504    41.04  +0.384    41.69  +1.000    36.39
2     +0.902    40.41  +0.662    41.39  +0.623    42.72  +0.503    43.37  +1.127    37.47
3     +0.980    41.26  +0.747    42.27  +0.703    43.73  +0.586    44.38  +1.207    38.04
4     +1.088    42.52  +0.871    43.58  +0.822    45.27  +0.708    45.91  +1.316    38.82
5     +1.155    43.10  +0.947    44.18  +0.899    46.03  +0.789    46.64  +1.381    39.05
6     +1.219    43.73  +1.023    44.82  +0.972    46.85  +0.867    47.43  +1.439    39.30
7     +1.261    44.01  +1.076    45.12  +1.024    47.27  +0.925    47.81  +1.477    39.31
8     +1.329    44.61  +1.158    45.73  +1.110    48.12  +1.016    48.59  +1.535    39.39
9     +1.367    44.61  +1.208    45.71  +1.162    48.24  +1.073    48.64  +1.563    39.09
10    +1.405    44.56  +1.258    45.63  +1.214    48.30  +1.132    48.63  +1.590    38.72
11    +1.428    44.38  +1.290    45.43  +1.248    48.19  +1.170    48.46  +1.605    38.35
12    +1.455    44.22  +1.327    45.23  +1.287    48.11  +1.215    48.30  +1.622    37.94
13    +1.475    43.82  +1.355    44.79  +1.318    47.74  +1.250    47.85  +1.631    37.39
14    +1.493    43.42  +1.382    44.35  +1.346    47.37  +1.283    47.41  +1.638    36.85
15    +1.505    43.03  +1.401    43.93  +1.367    46.98  +1.307    46.97  +1.642    36.38
====  ========  =====  ========  =====  ========  =====  ========  =====  ========  =====

The peaks and the codes nearest ZVS, from the same run:

========  =========  ========  ===============  ==================  =================
Waveform  Peak code  Peak DE   v_on at peak     Smallest v_on       DE there
========  =========  ========  ===============  ==================  =================
a         8          44.61 %   +1.329 V         +0.659 V, code 0    37.65 %
b         8          45.73 %   +1.158 V         +0.407 V, code 0    38.54 %
c         10         48.30 %   +1.214 V         +0.393 V, code 0    39.52 %
d         9          48.64 %   +1.073 V         +0.274 V, code 0    40.17 %
Chain     8          39.39 %   +1.535 V         +0.877 V, code 0    35.32 %
========  =========  ========  ===============  ==================  =================

The stepped run was checked against restarts. Waveform a was run again from power-up at codes 0,
8 and 15, one transient each, in the same command. The efficiencies agree within 0.01 points and
the turn-on voltages within 0.8 mV.

The flat top at the chain's swing (b against a) lowers the turn-on voltage by 0.25 V at code 0
and by 0.10 V at code 15, and adds 0.9 to 1.1 points of efficiency. At code 8 it shortens the
time above threshold from 64.7 to 60.1 % of the period, and the drain has risen to 0.30 V instead
of 0.48 V when the gate falls through the threshold. At the larger swing (d against c) it lowers
the turn-on voltage by 0.06 to 0.12 V and adds 0.65 points at code 0 and nothing at code 15. The
larger swing with the lower mean (c against a) is worth more than either flat top, 1.9 to 4.0
points.

Ideal sine against the chain
----------------------------

At the same code the ideal sine a gives 2.3 points more than the chain at code 0, 5.2 at code 8
and 6.7 at code 15. A loss in the drive network does not enter the drain efficiency, so the
difference has to be on the drain side or in the gate's waveform. Two more waveforms of the same
run separate these. Waveform f is a sine of the chain's own gate mean (1.0057 V) and fundamental
(0.8318 V) at code 8. Waveform e adds the chain's second harmonic (0.168 of the fundamental) and
third harmonic (0.105 of it) in their measured phases. Note that the chain's third harmonic
sharpens the top, where b and d flatten it. Half the chain's peak-to-peak swing is 10 % more than
its fundamental, so a drives the switch harder than the chain does.

At code 8, extracted core with schematic networks, from the run above (shares in % of the vdd
power):

=================================  =======  =======  =======  =======
Figure                             a        f        e        Chain
=================================  =======  =======  =======  =======
Drain efficiency, %                44.61    43.49    38.98    39.39
Output power, dBm                  4.744    4.612    4.565    4.590
vdd power, mW                      6.682    6.650    7.340    7.304
Turn-on voltage, V                 +1.329   +1.350   +1.525   +1.535
Drain at gate turn-off, V          +0.481   +0.567   +0.795   +0.765
Gate above threshold, %            64.7     66.2     70.7     70.4
Switch and drain wiring            25.29    27.12    32.54    31.97
Feed coil Lf                       16.43    16.19    16.35    16.37
Load coil Lo                       6.32     6.16     5.54     5.60
Harmonics in the load              1.37     1.28     1.30     1.31
Bank                               3.85     3.70     3.42     3.46
Rest (DC block, detector, pads)    2.11     2.06     1.88     1.88
=================================  =======  =======  =======  =======

The switch row is the power into the core's drain pin (the feed coil's current less the load
coil's, read across the coil resistors, times the drain voltage) less the bank's estimate,
which the chain computes the same way. It also holds whatever the gate feeds into the drain through
their coupling.

With the chain's gate copied to its third harmonic (e), the ideal-gate testbench gives the chain's
efficiency within 0.4 points and its turn-on voltage within 10 mV at code 8. Over all 16 codes,
with e's gate held at the code-8 shape, e stays within 0.61 points of the chain. Of the 5.2 points
between a and the chain at code 8, 1.1 come from a's larger fundamental (a against f) and 4.5 from
the chain's second and third harmonics (f against e). Those 4.5 points go into the switch, whose
share rises from 27.1 to 32.5 %. The gate stays above threshold for 70.7 % of the period instead of
66.2 %, and the drain has already risen to 0.80 V instead of 0.57 V when the gate falls through
the threshold. The coil, harmonic and bank shares move by 0.7 points or less.

Conclusion
----------

No waveform brings the efficiency peak to ZVS. The peaks lie at codes 8 to 10 with turn-on
voltages of 1.07 to 1.33 V. In every waveform the turn-on voltage falls steadily toward code 0
and no code reaches 0.1 V, so ZVS would need less drain capacitance than code 0 leaves. The
nearest point is d at code 0, 0.274 V at 40.17 %, 8.5 points under its own peak. A flat-top third
harmonic of one sixth lowers the turn-on voltage by 0.06 to 0.25 V and adds at most 1.1 points,
which is far from what the rows need.

Only tt was run, without mismatch, and with the bank's own range. No other harmonic ratio or
phase was tried, and no gate network that would make b or d was designed.
