Trim yield from the output-stage model
======================================

The yield row counts modelled dies whose turn-on voltage after the production trim is within
0.1 V. The output-stage model draws 2000 dies with a fixed seed, each with one global MIM factor
(one sigma 3.3 %) and one local factor a unit (one sigma 0.16 % for the 38.4 um\ :sup:`2` unit),
and tabulates its efficiency and turn-on voltage at every code over the switched capacitance
scaled by 0.85 to 1.15 in 13 steps. Each die is trimmed on the production table and its turn-on
voltage is read at the corner with that code held.

The model is the ``model`` bench, a command bench whose parts come from block runs on the same
cells as the chain, with the core extracted, at the production point and at the corner. Before the
yield could be trusted, the model's gate waveform took three attempts, each compared with the
chain at tt at codes 0, 3, 8 and 15:

=================================================  ========================================
Gate waveform                                      Turn-on voltage against the chain
=================================================  ========================================
Drain held at vdd, Cgd fixed at 104 to 109 fF      0.26 to 0.46 V low (1.05 V against 1.40 V at tt, code 3)
Small-signal response to the drain's harmonics     moved it by 0.02 V (0.91 V at code 3 with the chain's drain)
Cgd following the gate, 110 to 400 fF              within 0.15 V, efficiency within 1.2 points
=================================================  ========================================

With the third, the model reads the drain efficiency within 0.41 points of the chain at tt and
1.24 points at slow_hot, and the turn-on voltage within 0.04 to 0.13 V over the corners.

With nominal capacitors the model's turn-on voltage at its trimmed code is 1.18 to 1.70 V over
the corners, no modelled die comes within 0.1 V, and the yield is 0 % at every corner. The figures
are the model's, from the design notes ("Output-stage model"). The capacitor spread moves only the
switched units, which shifts the optimum by a fraction of a code and cannot close a gap of more
than 1 V, so the yield stays at zero for the reason recorded in the four ZVS attempts.
