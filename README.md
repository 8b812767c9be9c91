# deltae

deltae is a 2.44 GHz class-E transmit amplifier macro for a wearable biotelemetry radio on IHP
SG13G2. From a 0.8 V supply it delivers 3 dBm or more into 50 ohm with -9 dBm of drive. The drain
shunt capacitance of a low-power class-E stage is small and moves with process, so a 4-bit MIM
bank on the drain is trimmed once per die. The trim procedure (`deltae/trim.py`) steps the code on
a die that stays powered and driven, as a production tester does, reads the on-chip detector and
the supply current, and keeps the code of best estimated drain efficiency. The efficiency peak
sits at code 7 or 8, in the middle of the bank, so a die whose drain capacitance is about 250 fF
below the extracted value, or somewhat above it, can still be trimmed to its peak, and a die
that cannot be trimmed, or whose bank has bit 2 or 3 stuck, is refused (a stuck bit 0 or 1 is
not seen).

The output stage is a class-E stage: a series coil and DC block leave the drain an inductive
load, so the drain waveform peaks at twice the supply and the efficiency moves with the shunt
capacitance. The driver has an sg13_lv cascode, and every device stays inside its rating into 50 ohm. Every
transistor of the macro is drawn: the core (driver, switch and trim bank) by `layout/core.py`, the
gate bias by `layout/gate_bias.py` and the detector by `layout/detector.py`. Each block passes
DRC and LVS in a configuration of its own, and the chain, the trim searches and the model run on
the three extracted netlists at every corner. The coils and the top-level passives of `deltae` (Cin, Cb and the
decoupling) stay on the schematic. The output-stage model (`deltae/model.py`) takes its parts from block
runs on the extracted core, predicts output power, drain efficiency and turn-on voltage against
code, supply and capacitor spread, and gives the trim yield. The datasheet is
`doc/datasheet.rst`.

```
                           vdrv                                        vdd
                            |                                           |
                            Ld                                          Lf
                            |                                           |
rf_in -Cin-Lin-+- driver gate   cascode drain -Cc-Ls-+- switch gate    switch drain -+- Lo - Cb -+- rf_out
               |   (CS + cascode) |                   |                              |           |
               |                 Cd                   |                          trim_bank    detector
               +------------- gate_bias --------------+                       trim3..trim0  det_p, det_n
                            (rppd, replicas)
```

| Port | Direction | Level |
|---|---|---|
| `rf_in` | input | 50 ohm source, -9 dBm available, DC blocked inside |
| `rf_out` | output | 50 ohm load |
| `vdd` | supply | 0.7 to 0.9 V, class-E stage |
| `vdrv` | supply | 1.08 to 1.32 V, driver, bias and detector |
| `trim3` .. `trim0` | input | static, 0 or vdrv; `trim3` is the MSB |
| `det_p`, `det_n` | output | detector pair, read as a difference through a high-impedance input |
| `vss` | ground | |

## Results

The figures below are from one whole run of `.ci/run` on a clean clone of commit 7dd2e5f, with an
empty HOME, which took 13 min 57 s (its `build/signoff/deltae/spec/values.csv`, the block
configurations' reports and the benches' logs beside it). Every transistor is simulated from its
layout: the core from Magic's capacitance extraction with the fingers folded back into the
schematic's devices (`deltae/fold.py`), and the gate bias and the detector from Magic's own
netlists. Every figure, the device ratings among them, holds for the folded netlist. Magic lists
each finger of a drawn multi-finger device as a one-finger device, which the kit's model does not
treat as part of that device, so Magic's netlist as it stands is not a model of the drawn core. The
coils and the top-level passives of `deltae` are on the schematic, and signoff marks no row "on the
schematic" (its netlist column reads "configured" for every figure). The worst value is over the
five corners (tt, slow_hot, slow_cold, fast_cold, fast_hot); rows marked tt are judged there only.
The rows after trim are at 0.8 V at every corner. The differential mode's figures come from its
own run, named under "The differential mode".

The core drawn since 9550a3b has a second substrate tie under the cascode row and a TopMetal2
bridge across the bank's drain rows (design notes, "Layout"), which put 0.7 fF more from the drain
to vss in Magic's netlist. A clean-clone run of `.ci/run` on 9550a3b, with an empty HOME, took
18 min 19 s. It was compared with a sign-off run of b99a7c5, the commit before it, in its working
tree (`make signoff`), value by value in both macro configurations' `values.csv`. Every row has
the same verdict and every code the same value. The output powers moved by at most 0.0006 dB and
the drain efficiencies by at most 0.008 points. The other figures moved by at most 0.7 %, except
`model_agreement` (a difference of two figures, by at most 0.007 points) and the repeat rows (by
at most 0.001 % and 0.0002 mV, near the tester's resolution). Of the figures in this README's
tables, the ones below read differently in that run; the tables, the rest of the README and the
datasheet keep the figures of the runs they name. The last two already read 1.90 V and 0.0015 in
the run of b99a7c5.

| Figure | Printed here | Clean-clone run on 9550a3b |
|---|---|---|
| the core's wiring capacitance (Magic) | 874 fF | 875 fF |
| `zvs_untrimmed` at tt | 1.53 V | 1.54 V |
| `model_agreement`, worst | 2.11, slow_hot | 2.10, slow_hot |
| `mismatch_bank_off` | 2.64 V | 2.63 V |
| `de_span` at tt | 4.07 | 4.04 |
| `repeat_detector` and `production_repeat_detector` at tt | 0.0028 mV | 0.0027 mV |
| `production_repeat_detector`, worst | 0.0088 mV, slow_hot and slow_cold | 0.0089 mV, slow_hot and slow_cold |
| differential 3rd harmonic at 0.9 V, fast_cold | -44.8 dBm | -45.0 dBm |
| differential supply power at tt, and its margin | 27.92 mW, met by 0.08 mW | 27.91 mW, met by 0.09 mW |
| differential switch drain to gate into a VSWR of 3:1 | 2.09 V | 2.08 V |
| differential switch drain to gate, worst at 0.8 V | 1.91 V, slow_cold | 1.90 V, slow_cold |
| differential undriven kick, worst | 0.0016, fast_hot | 0.0015, fast_hot |

Every search now steps the code on one powered die, and both gate biases settle before the first
window (design notes, "Settled bias and stepped search"). Against the last run before that
(9dbaa29), the output and efficiency moved down: the switch gate now reads its full bias, but
its 1.4 kohm feed takes about 0.3 mW of the gate's RF, so the gate swings 0.93 V at tt instead of
1.02 V. After trim at 0.8 V the output fell by 0.07 dB at tt and at slow_hot (4.70 to 4.63 dBm,
3.35 to 3.28 dBm) and the efficiency by 0.8 and 0.6 points (40.1 to 39.3 %, 34.6 to 34.0 %). The
smaller swing lifts the gate's lowest point, so the switch's drain-to-gate voltage fell from
2.86 to 2.62 V, and into a mismatched antenna from 3.27 to 2.98 V. The procedure now picks code 8
at fast_cold, where the best code is 7 (within the one code that `trim_code` allows); the other
four corners pick the best code.

| Row | Limit | tt | Worst, where | Status |
|---|---|---|---|---|
| `function_tt`, output power at code 8 | 3 dBm min | 4.59 dBm | | met, extracted |
| `function`, output power at code 8, corner supply | 0 dBm min | 4.59 dBm | 2.24 dBm, slow_hot 0.7 V | met, extracted |
| `pout`, output power after trim, 0.8 V | 3 dBm min | 4.63 dBm | 3.28 dBm, slow_hot | met, extracted |
| `drain_efficiency`, after trim, 0.8 V | 30 % min | 39.3 % | 34.0 %, slow_hot | met, extracted |
| `zvs`, turn-on drain voltage after trim | 0.1 V max | 1.48 V | 1.85 V, fast_cold | open, out of reach |
| `zvs_mismatch`, five samples | 0.1 V max | | 1.48 V | open, out of reach |
| `zvs_untrimmed` (stretch), code 8 | 0.1 V max | 1.53 V | 1.85 V, fast_cold | missed |
| `peak_drain`, 0.9 V, fast_cold | 3.6 V max | | 2.20 V | met, extracted |
| `trim_code`, procedure against best code | 1 code max | 0 | 1, fast_cold | met, extracted |
| `supply_power`, both supplies after trim | 14 mW max | 13.23 mW | | met, extracted |
| `stability`, late over early ringing | 0.05 max | 0.0011 | 0.0016, fast_hot | met, extracted |
| `pae` (stretch) | 30 % min | 21.0 % | | missed |
| `pout_high_supply` (stretch), 0.9 V | 4.5 dBm min | 5.55 dBm | | met |
| `trim_yield`, model | 99 % min | 0 % | 0 %, every corner | open, out of reach |
| `model_agreement`, model against the extracted chain | 3 points max | 0.78 | 2.11, slow_hot | met, model |

Rows of our own. `switch_share` (the `switch` bench) is judged on the schematic switch and bank,
because the switch's own charge cannot be told apart from the bank's at the drawn core's drain,
and `load_reactance` (`load_network`) on the schematic coils and DC block. The rest run on the
drawn blocks, the chain rows with all three extracted.

| Row | Limit | tt | Worst, where | Status |
|---|---|---|---|---|
| `switch_gate_drain`, codes 0, 8 and 15 | 3.3 V max | 2.19 V | 2.62 V, fast_cold | met |
| `switch_gate_source` | 3.3 V max | 1.76 V | 1.85 V, fast_cold | met |
| `bank_switch_off`, codes 8 and 0 | 3.3 V max | 2.08 V | 2.39 V, fast_cold | met |
| `driver_drain`, lower device | 1.65 V max | 0.83 V | 1.05 V, fast_hot | met |
| `driver_gate_drain`, lower device | 1.65 V max | 0.59 V | 0.88 V, fast_hot | met |
| `cascode_drain` | 1.65 V max | 1.33 V | 1.53 V, fast_cold | met |
| `cascode_gate_drain` | 1.65 V max | 0.95 V | 1.21 V, fast_cold | met |
| `mismatch_gate_drain`, VSWR 3:1, eight phases, codes 7 and 0, fast_cold | 3.3 V max | | 2.98 V, 180 degrees, code 0 | met |
| `mismatch_bank_off`, the same | 3.3 V max | | 2.64 V, 180 degrees, code 0 | met |
| `mismatch_stack`, the same, both sg13_lv devices | 1.65 V max | | 1.67 V, 180 degrees, code 0 | open, out of reach |
| `stack_headroom`, cascode drain's lowest point, slow_cold | 0.55 V min | | 0.18 V | open, out of reach |
| `switch_share`, switch over switch and bank at code 1 (schematic) | 0.7 max | 0.43 | 0.44, slow_hot | met |
| `load_reactance`, drain's X over R (schematic) | 1 to 1.5 | 1.03 | 1.02, fast_cold | met |
| `bank_q`, switched part of the bank, slow_hot (drawn core) | 30 min | | 7.7 | open, out of reach |
| `code_best_inside`, best code within 4 to 11 | 1 | 1 | 1 | met |
| `de_span`, peak less worse end code, tt | 3 points min | 4.07 | | met |
| `trim_code_mismatch`, five samples at tt | 1 code max | | 0 | met |
| `repeat_power`, code 0 read again at the end of the `trim` search | 0.02 % max | 0.0056 % | 0.0084 %, fast_cold | met |
| `repeat_detector`, the same | 0.05 mV max | 0.0028 mV | 0.0103 mV, slow_hot | met |
| `production_repeat_power`, the production search of `trimmed` | 0.02 % max | 0.0056 % | 0.0072 %, fast_cold and fast_hot | met |
| `production_repeat_detector`, the same | 0.05 mV max | 0.0028 mV | 0.0088 mV, slow_hot and slow_cold | met |
| the four repeat rows over five mismatch samples at tt | as above | | 0.0057 % and 0.0035 mV | met |
| `same_die`, `same_die_mismatch` | 0.001 mV max | 0 | 0 | met |
| `bias_overdrive`, switch bias above threshold | 200 to 600 mV | 396 mV | 269 mV slow_cold, 555 mV fast_hot | met |
| `bias_rf_shift`, the drawn core's switch gate on the node | 20 mV max | 0.11 mV | 0.45 mV, fast_hot | met |
| `detector_monotonic` | 1 | 1 | 1 | met |
| `detector_load`, at 0.5 V | 1 % max | 0.79 % | 0.82 %, fast_cold | met |

The repeat rows take the place of `settling`, which compared two adjacent ten-period windows and
passed while the gate bias was still 25 to 31 mV short. The vdd current is printed to six
digits, so the production searches at slow_hot and slow_cold read the repeat's vdd power as 0,
below 0.001 %.

Each drawn block has a configuration of its own, of kind analog, that runs DRC, LVS and
extraction and one row on the extracted block alone. All three end in SIGNOFF PASS in the same
CI run. Two rules of the kit are measured apart from it, by `make rules` (`layout/rules.py`) in
`make check`, because the kit's deck as the sign-off runs it does not flag them on these layouts:
TM2.bR (TopMetal2 lines of which one is wider than 5 um, side by side for more than 50 um, at
least 5 um apart; the deck's own form of it reports nothing on the core drawn without its bridge)
and LU.b for every part of N+ active outside NWell (within 20 um of a substrate tie; the deck
passes a device of which any part is that near). The check finds no item on any of the three
blocks. The core's row runs at tt, slow_hot and fast_cold, and the other two at the five corners:

| Block | Row | Limit | tt | Worst, where | Status |
|---|---|---|---|---|---|
| core | `msb_step`, drain capacitance step from code 7 to 8, in mean steps | 0.5 to 1.5 | 1.33 | 1.37, slow_hot | met |
| gate_bias | `block_overdrive`, sw_gate above one switch finger's threshold | 200 to 600 mV | 396 mV | 269 mV slow_cold, 555 mV fast_hot | met |
| detector | `detector_reading`, det_p - det_n with 0.45 V on rf_out from 50 ohm | 20 to 55 mV | 31.3 mV | 23.0 mV slow_hot, 39.0 mV fast_cold | met |

With no RF the drawn detector's two halves differ by less than 1 nV at every corner, so the
extraction adds no offset of its own. Its reading is about 15 % below the schematic's, from the
wiring on its tap nodes, and the detector table of the trim procedure was made on the drawn
detector (design notes, "The gate bias and the detector drawn").

| Block | Size | Area (signoff) | Wiring capacitance (Magic) |
|---|---|---|---|
| core | about 200 by 160 um | 31974 um^2 | 874 fF |
| gate_bias | 37.8 by 67.8 um | 2564 um^2 | 43.5 fF |
| detector | 55.1 by 67.6 um | 3725 um^2 | 147 fF |

The layouts, made by `make picture` from the GDS:

![The drawn core](doc/core_layout.png)

![The drawn gate bias](doc/gate_bias_layout.png)

![The drawn detector](doc/detector_layout.png)

### Settled bias, stepped search and run time

The switch gate's bias settles with a time constant of 9.0 to 12.5 ns over the corners and the
driver gate's with 16 to 27 ns (`make settling`; design notes, "Settled bias and stepped
search"). Each trim search is one transient: code 0 from power-up with its window at 80 ns, then
the codes upward, each waiting 12 ns where the step only turns bank bits on and 14 to 40 ns where
it turns bit 0, 1 or 2 off, then code 0 again after 240 ns. `make compare` puts the stepped
search beside restarted 2 ps searches at the five corners: the procedure's code and the best code
agree at every corner, and the figures and the time of each run are in `doc/timing.rst`. The
macro turns on to within 0.1 dB of its output 95 ns after its supplies and drive are applied at
tt, and 136 ns at slow_hot (datasheet, "Turn-on"). A clean-clone `.ci/run` took 25 min 52 s on
9dbaa29 and 13 min 57 s on 7dd2e5f.

### The trim and what it earns

The DC feed is 5.5 nH, which puts the efficiency peak in the middle of the bank: the best code is
7 at tt, slow_hot, slow_cold and fast_cold and 8 at fast_hot (`trim` bench). The procedure picks
it at four corners and code 8 at fast_cold, one code off. The production trim at 0.8 V, 1.2 V and
27 C picks 7 on the tt and slow dies and 8 on the fast ones. Around the peak the efficiency moves
only 0.06 to 0.17 points over three codes, so near mid-scale the trim gains little on a die that
is as extracted (`trim_gain_pp` of the `trimmed` bench, -0.29 to 0 points against code 8).

The trim is there for the dies that are not as extracted. From the 16-code table at tt
(`doc/code_table.rst`, chain with the blocks extracted) the bank takes up 253 fF more drain
capacitance than extracted and 282 fF less from the best code, 7. A die with 253 fF more that kept
code 7 would lose 2.4 points of drain efficiency, and one with 253 fF less (the edge of the table)
4.0 points. The model at tt (`model` bench) puts its own optimum at code 6 and gives a reach of 225
fF more and 310 fF less, and losses of 2.8 and 6.5 points for a die held at code 6. Both count bank
capacitance, which is not what a die can carry of its own (datasheet, "Trim"). The first drawing of
the core moved the drain by 174 fF, so errors of this size are what the bank must absorb. The kit's
MIM spread alone (3.3 % one sigma, moving only the units that are on) moves the model's optimum by
0.38 code (11 fF) at tt, so on its own it would hardly need a trim.

The procedure refuses a die that it cannot trim: an estimate that peaks at code 0 or 15, a detector
reading that moves by less than 1 mV over the 16 codes (a working one moves 3.0 to 6.5 mV in the
`trim` searches of the sign-off run), and an estimate with a second peak that stands clear of the
valley between the two by more than the detector resolves. That is what bit 2 or 3 stuck on or off
does: it repeats part of the sweep, and the parabola fitted across the seam would pick a code far
from the best one that the die can still reach (with bit 3 stuck off and the optimum at code 7,
code 4). A stuck bit 0 or 1 repeats codes whose estimates differ by less than the detector
resolves, so it gives no such peak and is not refused. Its detector table carries a factor for each
code, taken from the chain at tt, because the detector reads the 2nd harmonic that moves with the
code (design notes, "Detector correction across the codes"). At tt the estimate therefore follows
the true efficiency by construction, and the corners test it.

### Harmonics and a mismatched antenna

The load network is a low-pass L section, so the 2nd harmonic reaches the load at -15.0 to
-7.6 dBm after trim at 0.8 V (fast_cold the largest) and the 3rd at -47.1 to -25.3 dBm
(`trimmed`). 4.88 and 7.32 GHz lie in restricted bands, where the field limit of 54 dBuV/m at
3 m is about -41.2 dBm EIRP with a 0 dBi antenna, so the radio needs an external filter with at
least 34.2 dB of rejection at 4.88 GHz (the 2nd harmonic is -7.0 dBm at fast_cold with its own
0.9 V) and 15.9 dB at 7.32 GHz. The datasheet has the figures at every corner.

Into a VSWR of 3:1 at eight phases at fast_cold and 0.9 V (`load_mismatch`), the switch and the
bank stay within their 3.3 V, and the driver's cascode reaches 1.67 V against 1.65 V at code 0
with the load at 180 degrees (16.7 ohm). Three recorded attempts found no mend that keeps the
locked output row at slow_hot (design notes, "Load mismatch"), and `mismatch_stack` is listed as
out of reach.

### The differential mode

`deltae_diff` (`cells/deltae_diff.spice`) is a second top cell with its own harmonic filter, so
that a radio needs no external filter for the restricted bands at 4.88 and 7.32 GHz. Two copies
of the single-ended half (`cells/half.spice`: drive network, the drawn core and gate bias, and a
2.75 nH feed) run in antiphase between an input balun and an output lattice balun (175 ohm
differential to 50 ohm), followed by two 2nd-harmonic traps stagger-tuned at 1.91 and 2.01 x f0,
a 3rd-harmonic trap and a series 3rd-harmonic tank. One trim code drives both banks, and the
detector sits on `rf_out` after the filter with a detector table of its own
(`deltae/detector_law_diff.csv`). It is judged by `signoff/deltae_diff.toml` at the five corners
of the single-ended lock; its rows are the project's own, from the plan's differential table.
Every coil and MIM of the baluns and the filter is on the schematic.

```
                 +- half a: drive network, core, gate_bias, Lf -+- drain_a -+
rf_in - input ---+                                              |  lattice  +- traps, tank -+- rf_out
        balun    +- half b: drive network, core, gate_bias, Lf -+- drain_b -+               |
                                                                                          detector
```

| Port | Direction | Level |
|---|---|---|
| `rf_in` | input | 50 ohm source, -9 dBm available, split inside into two antiphase drives |
| `rf_out` | output | 50 ohm load, filtered |
| `vdd` | supply | 0.7 to 0.9 V, both class-E stages |
| `vdrv` | supply | 1.08 to 1.32 V, both drivers, biases and the detector |
| `trim3` .. `trim0` | input | static, 0 or vdrv, both banks |
| `det_p`, `det_n` | output | detector pair on `rf_out` |
| `vss` | ground | |

After the production trim at 0.8 V (`diff_trimmed`, one stepped search a corner at 0.8 V, 1.2 V
and 27 C, then the rows' points on the same die), from one whole run of `.ci/run` on a clean clone
of ec80381 with an empty HOME, which took 22 min 23 s with both macro configurations side by side
(`signoff/deltae_diff.toml` SIGNOFF OPEN with its one open row recorded out of reach, its spec
check 794 s and its fault 67 s; the three blocks SIGNOFF PASS; `signoff/deltae.toml` SIGNOFF OPEN
with its six rows recorded out of reach). Every one of the 187 single-ended values of that run
equals the run on b85734a; that run was compared with the run named under Results in the rows
`pout`, `supply_power`, `zvs`, `trim_code`, `mismatch_stack`, `stack_headroom` and `bank_q`
only, which read the same.

| Row | Limit | tt | Worst, where |
|---|---|---|---|
| output power | 3 dBm min | 7.33 dBm | 5.76 dBm, slow_hot |
| drain efficiency, over both halves' vdd power | 30 % min | 30.19 % | 25.47 % at slow_hot, missed and recorded out of reach (also 26.85 % fast_hot, 29.50 % slow_cold) |
| 2nd harmonic | -41.2 dBm max | -48.2 dBm | -42.1 dBm, slow_cold |
| 3rd harmonic | -41.2 dBm max | -53.5 dBm | -44.6 dBm, slow_cold |
| 2nd and 3rd harmonic at 0.9 V | -41.2 dBm max | -48.1, -52.7 dBm | -44.0, -44.8 dBm, fast_cold |
| 2nd harmonic, five mismatch samples at code 5 | -41.2 dBm max | -48.6 to -47.7 dBm | (tt only) |
| drain balance | 1 dB, 10 degrees | 0.19 dB, 1.3 degrees | 0.66 dB, 6.9 degrees, slow_hot |
| supply power, both supplies | 28 mW max | 27.92 mW | (tt only) |
| procedure's code against the best code | 1 code | 0 (code 5) | 0 at every corner |
| best code within 4 to 11 | | 5 | 7 at the other corners |
| switch drain to gate | 3.3 V | 1.75 V | 1.91 V slow_cold; 1.85 V at 0.9 V fast_cold |
| cascode drain to source | 1.65 V | 1.25 V | 1.35 V at 0.9 V fast_cold |
| into a VSWR of 3:1, fast_cold, 0.9 V, codes 7 and 0 | 3.3 V, 1.65 V | | switch drain to gate 2.09 V, off bank switch 2.23 V, cascode 1.41 V |
| undriven kick, late over early ringing | 0.05 | 0.0004 | 0.0016, fast_hot |

Both harmonics therefore meet the restricted-band figure at every corner with no external
filter, and every device of both halves stays inside its rating. The price is efficiency: the
filter that holds its notches over the MIM spread takes nine points from the drains (76.2 %
against 85.3 % for the lattice alone), the supply row at tt is met by 0.08 mW, and the drain
efficiency row is missed at slow_hot, fast_hot and slow_cold. Three recorded attempts show it out
of reach with these halves and Q = 10 coils: the lattice with no filter gives at most 29.5 % at
slow_hot, more drive costs the supply row at tt, and a lighter filter lets the harmonics through
(`doc/attempts/diff_efficiency_*.rst`). The datasheet's "Differential mode" section has every
corner, the load-mismatch table and the curves, and the design notes ("Differential mode") give
the choices of the filter, the lattice ratio and the feed, with the failures met on the way.

### Open rows

Open rows are listed with their reasons in `signoff/pending`, with the plan's schematic budgets
that are not met (4.0 dBm at slow_hot, 12.5 mW at tt, 3 to 4.5 mW of drive), the differential
mode's efficiency row at slow_hot, fast_hot and slow_cold (recorded as out of reach), its two
budgets (76.2 % from the drains against 82 %, 5.7 dB of input balun loss against 0.7 dB) and its
one miss at the crossings (ff_wcs_hot, where half a's switch gate never falls below threshold). The turn-on voltage rows are the
ones the design cannot reach as drawn up: the efficiency peak of this sine-driven switch sits at
1.1 to 1.8 V of turn-on voltage (see the design notes and `doc/code_table.rst`). These rows,
`stack_headroom`, `bank_q` and `mismatch_stack` each carry three or more records of attempts in
`doc/attempts/` as out of reach. The driver swings 0.98 V at tt, not the plan's 0.45 V, because
the drive that the locked output rows need at slow_hot costs too much supply power otherwise;
its devices stay within their ratings into 50 ohm. `doc/crossings.rst` holds the deck benches at
the crossings of the ranges, run once outside CI with `make crossings`; `function_tt`, a tt-only
row, reads 2.50 and 2.85 dBm at two crossings with a 0.7 V supply, where `function` is met.
`bank_q` is met at one crossing (33.2 at ff_wcs_cold).

`make release` was run in the working tree of 59dea4e, on all five configurations. It gave SIGNOFF
PASS for the three drawn blocks, SIGNOFF OPEN for `signoff/deltae.toml`, whose six open rows
(`zvs`, `zvs_mismatch`, `trim_yield`, `mismatch_stack`, `stack_headroom`, `bank_q`) are all
recorded as out of reach, and SIGNOFF OPEN for `signoff/deltae_diff.toml`, whose one open row
(`diff_drain_efficiency`) is recorded as out of reach. The verdicts and every item named are in
`doc/timing.rst`.

## Using it

`make` runs the chain and the trim procedure at tt and prints their figures. `make check` is the
test command: it runs the Python tests, prints `signoff/pending`, draws the three blocks and
checks them against TM2.bR and LU.b (`make rules`), extracts them (`make extracted`), and runs
`signoff run` whole on `signoff/core.toml`, `signoff/gate_bias.toml`, `signoff/detector.toml`
and then `signoff/deltae.toml` and `signoff/deltae_diff.toml` side by side (their logs are
printed whole when both have ended). It fails on SIGNOFF FAIL or SIGNOFF ERROR from any of them. Other targets: `make layout` writes
`build/gds/core.gds`, `gate_bias.gds` and `detector.gds`, `make extracted` also has signoff
extract them with Magic and folds the core's fingers into `build/extracted/core_folded.spice`
(the bias and the detector are simulated from Magic's own netlists in `build/extracted/`), and
`make picture` renders `doc/core_layout.png`, `doc/gate_bias_layout.png` and
`doc/detector_layout.png`. `make release` runs `signoff run --release` on the five
configurations, outside CI, and keeps each verdict in `build/release_*.log`. `make table`
writes the 16-code table at tt, with the model's efficiency and turn-on voltage beside the
chain's, to `doc/code_table.rst`, `make plots` makes the datasheet's curves (`doc/plot_*.png`, the differential mode's `doc/plot_diff_*.png` among them, which needs matplotlib) from fresh runs, `make detector-law` regenerates the detector table `deltae/detector_law.csv` (the law over
supply at code 8 and a factor for each code) from the chain at tt, `make detector-law-diff` the
differential mode's `deltae/detector_law_diff.csv` from `diff_chain` at tt, `make diff-chain` runs
`diff_chain` at tt, and `make crossings` runs every
deck bench of `deltae` and the differential `diff_chain` at the crossings of the ranges and writes `doc/crossings.rst` (the differential mode in a section of its own, from `crossings/deltae_diff.toml`). `make zvs-gate` runs the fifth turn-on voltage record (`doc/attempts/zvs_5_gate_waveform.rst`). `make compare` runs the
stepped search against restarted searches at a 2 ps step at the five corners and prints the
comparison table, and `make settling` fits the time constants of both gate biases at every
corner and gives the turn-on time at tt and slow_hot. Both are outside CI, and their tables are
in `doc/timing.rst`.

The project needs these tools: `signoff`, the sign-off command installed on the design machines
(its last line is the verdict, and only SIGNOFF PASS is signed off; it runs KLayout, Magic and
Netgen for the drawn blocks), ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11
with numpy and pytest (and matplotlib for `make plots`), and a Python with the `klayout` module for the layout script
(`$PYTHON_EXE`, else `python3`). `.ci/run` installs the Python packages in a virtual environment
of its own.

What is not met yet is listed in `signoff/pending`, a row each with its figure and reason, and CI
prints that list. The design notes (`doc/design_notes.rst`) explain the sizing and the layout and
keep each design failure. The review of the plan is kept in `doc/design_review.rst`, and the
records of the attempts behind each row that is out of reach in `doc/attempts/`.

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: `switch`, `driver`, `trim_bank`, `gate_bias`, `detector`, `core` (the drawn part, made of the first three), `coil`, `half` (drive network, core, gate bias and feed, shared by both modes), `deltae`, and for the differential mode `input_balun`, `output_network` and `deltae_diff` |
| `layout/` | `core.py`, `gate_bias.py` and `detector.py`, which draw the blocks with the kit's PCells, the drawing primitives they share (`drawing.py`), the check of two kit rules (`rules.py`) and `picture.py` |
| `benches/` | ngspice decks: `chain`, `load_mismatch`, `stability`, `switch`, `load_network`, `core_bank`, the block checks of `gate_bias` and `detector` in the macro (`*_check.sp`) and alone (`*_block.sp`), the model's block runs (`model_tb.sp`), the differential mode's `diff_chain`, `diff_output_network`, `diff_input_balun`, `diff_h2_mismatch`, `diff_stability` and `diff_load_mismatch`, and the fifth turn-on voltage record's `zvs_gate_waveform` |
| `deltae/` | trim procedure (`trim.py`), the differential mode's production trim and row points (`diff.py`), the ngspice runner and the stepped decks they share (`spice.py`), output-stage model (`model.py`), finger folding of the extracted core, detector-law generator, 16-code table generator, crossings runner, datasheet curves (`plots.py`), the comparison with restarted searches (`compare.py`), the gate biases' time constants and the turn-on time (`settling.py`), the differential mode's curves (`plots_diff.py`), the fifth turn-on voltage record's runner (`zvs_gate.py`) |
| `signoff/` | configurations (`deltae.toml` for the macro, `deltae_diff.toml` for the differential mode, `core.toml`, `gate_bias.toml` and `detector.toml` for the drawn blocks), the locked limits, the pending list |
| `crossings/` | the configurations of the crossings, which include `signoff/deltae.toml` and `signoff/deltae_diff.toml` |
| `doc/` | datasheet, design notes, design review, the 16-code table, the crossings, run times, curves, and the attempt records in `doc/attempts/` |
| `tests/` | pytest for the procedure, the model, the folding, the decks' slots, the comparison and the settling fits, with cases in `tests/cases/`, and the planted faults in `tests/faults/` |

Seven faults are planted by `signoff run`, each a patch applied to a copy of the project. The
figures in the last column are the faulty copies' in the CI run named under Results, and those
of the two caught by `make rules` are what that check prints on them:

| Patch | Configuration | What it plants | Caught by |
|---|---|---|---|
| `msb_unit_on_lsb_line.patch` | `core.toml` | a bit-3 unit of the array wired to the bit-0 line in the layout script | LVS |
| `cascode_tie_dropped.patch` | `core.toml` | the core without the second substrate tie under the cascode row | `make rules` (LU.b, one part of the cascode's N+ active) |
| `drain_rows_unbridged.patch` | `core.toml` | the core without the TopMetal2 bridge across the bank's drain rows | `make rules` (TM2.bR, two places) |
| `replica_length.patch` | `gate_bias.toml` | the switch bias replica drawn and netlisted at twice the switch's length, so LVS passes | row `block_overdrive` (668 mV at fast_hot) |
| `detector_dummy_on_ap.patch` | `detector.toml` | the dummy beside the rectifier diode strapped to the tap node instead of the substrate tie; LVS drops it as a shorted dummy | row `detector_reading` (17.8 mV at slow_hot) |
| `feed_coil_stale.patch` | `deltae.toml` | the DC-feed coil at 7.5 nH, its value before the bank was centred, so the best code falls back to 2 or 3 | row `code_best_inside` |
| `h2_trap_coil_at_3f0.patch` | `deltae_diff.toml` | the output's 2nd-harmonic trap coil at the 3rd-harmonic trap's 5.353 nH | row `diff_h2_mismatch` (-29.8 dBm at tt, in the ec80381 run) |

