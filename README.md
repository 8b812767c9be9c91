# deltae

deltae is a 2.44 GHz class-E transmit amplifier macro for a wearable biotelemetry radio on IHP
SG13G2. From a 0.8 V supply it delivers 3 dBm or more into 50 ohm with -9 dBm of drive. The drain
shunt capacitance of a low-power class-E stage is small and moves with process, so a 4-bit MIM
bank on the drain is trimmed once per die. The trim procedure (`deltae/trim.py`) steps the code,
reads the on-chip detector and the supply current, and keeps the code of best estimated drain
efficiency.

This is the second cut. Every block is transistors and runs at every corner on the schematic. The
output stage is a class-E stage: a series coil and DC block leave the drain an inductive load, so
the drain waveform peaks at twice the supply and the efficiency moves with the shunt capacitance.
The driver has an sg13_lv cascode, and every device stays inside its rating. The core is not
drawn yet, and the output-stage model is not written yet.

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

All figures below are from the schematic (no layout is extracted yet), from one whole run of
`signoff run signoff/deltae.toml` on this tree, the one that `.ci/run` made on a clean clone
(its `build/signoff/deltae/spec/values.csv`). The
worst value is over the five corners (tt, slow_hot, slow_cold, fast_cold, fast_hot); rows marked
tt are judged there only. The rows after trim are at 0.8 V at every corner.

| Row | Limit | tt | Worst, where | Status |
|---|---|---|---|---|
| `function_tt`, output power at code 8 | 3 dBm min | 4.83 dBm | | met |
| `function`, output power at code 8, corner supply | 0 dBm min | 4.83 dBm | 2.28 dBm, slow_hot 0.7 V | met |
| `pout`, output power after trim, 0.8 V | 3 dBm min | 4.86 dBm | 3.27 dBm, slow_hot | met |
| `drain_efficiency`, after trim, 0.8 V | 30 % min | 41.5 % | 35.6 %, slow_hot | met |
| `zvs`, turn-on drain voltage after trim | 0.1 V max | 1.34 V | 1.62 V, fast_cold | open |
| `zvs_mismatch`, five samples | 0.1 V max | 1.35 V | | open |
| `zvs_untrimmed` (stretch), code 8 | 0.1 V max | 1.38 V | 1.62 V, fast_cold | missed |
| `peak_drain`, 0.9 V, fast_cold | 3.6 V max | | 2.04 V | met |
| `trim_code`, procedure against best code | 1 code max | 1 | 1, tt and both slow corners | met |
| `supply_power`, both supplies after trim | 14 mW max | 13.37 mW | | met |
| `stability`, late over early ringing | 0.05 max | 0.0019 | 0.0037, fast_hot | met |
| `pae` (stretch) | 30 % min | 21.9 % | | missed |
| `pout_high_supply` (stretch), 0.9 V | 4.5 dBm min | 5.77 dBm | | met |
| `trim_yield`, model | 99 % min | | | model not built |
| `model_agreement`, model | 3 points max | | | model not built |

Rows of our own:

| Row | Limit | tt | Worst, where | Status |
|---|---|---|---|---|
| `switch_gate_drain`, codes 0, 8 and 15 | 3.3 V max | 2.09 V | 2.62 V, fast_cold | met |
| `switch_gate_source` | 3.3 V max | 1.69 V | 1.82 V, fast_cold | met |
| `bank_switch_off`, codes 8 and 0 | 3.3 V max | 1.96 V | 2.28 V, fast_cold | met |
| `driver_drain`, lower device | 1.65 V max | 0.83 V | 1.03 V, fast_hot | met |
| `driver_gate_drain`, lower device | 1.65 V max | 0.58 V | 0.86 V, fast_hot | met |
| `cascode_drain` | 1.65 V max | 1.25 V | 1.48 V, fast_cold | met |
| `cascode_gate_drain` | 1.65 V max | 0.81 V | 1.08 V, fast_cold | met |
| `stack_headroom`, cascode drain's lowest point, slow_cold | 0.55 V min | | 0.29 V | open |
| `switch_share`, switch over switch and bank at code 1 | 0.7 max | 0.40 | 0.41, fast_hot | met |
| `load_reactance`, drain's X over R | 1 to 1.5 | 0.83 | 0.82, fast_cold | open |
| `bank_q`, switched part of the bank, slow_hot | 30 min | | 8.9 | open |
| `code_best_inside`, best code within 1 to 14 | 1 | 1 | 1 | met |
| `de_span`, peak less worse end code, tt | 3 points min | 3.68 | | met |
| `trim_code_mismatch`, five samples at tt | 1 code max | | 1 | met |
| `settling`, vdd power between windows | 0.5 % max | 0.16 % | 0.19 %, slow_cold | met |
| `same_die`, `same_die_mismatch` | 0.001 mV max | 0 | 0 | met |
| `bias_rf_shift` | 20 mV max | 1.9 mV | 3.3 mV, slow_cold | met |
| `detector_monotonic` | 1 | 1 | 1 | met |
| `detector_load`, at 0.5 V | 1 % max | 0.83 % | 0.86 %, fast_cold | met |

The trim's gain over code 8 (`trim_gain_pp` of the `trimmed` bench) is -0.14 to +0.07 points
at the five corners: the best code is 7 or 8 everywhere, so the bank's range is wider than the
corners need. The procedure picks code 7 at tt, 6 at the slow corners and 8 at the fast ones.

Open rows are listed with their reasons in `signoff/pending`, with the plan's schematic budgets
that are not met (4.0 dBm at slow_hot, 12.5 mW at tt, 3 to 4.5 mW of drive, 42 % at tt). The
turn-on voltage rows are the ones the design cannot reach as drawn up: the efficiency peak of
this sine-driven switch sits at 1.1 to 1.6 V of turn-on voltage (see the design notes and
`doc/code_table.rst`). The driver swings 0.85 V at tt, not the plan's 0.45 V, because the drive
that the locked output rows need at slow_hot costs too much supply power otherwise; its devices
stay within their ratings. `doc/crossings.rst` holds the deck benches at the crossings of the
ranges, run once outside CI with `make crossings`.

## Using it

`make` runs the chain and the trim procedure at tt and prints their figures. `make check` is the
test command: it runs the Python tests, prints `signoff/pending`, and runs `signoff run
signoff/deltae.toml` whole. It fails on SIGNOFF FAIL or SIGNOFF ERROR. Other targets:
`make table` writes the 16-code table at tt to `doc/code_table.rst`, `make detector-law`
regenerates the detector table `deltae/detector_law.csv` from the chain at tt, and
`make crossings` runs every deck bench at the crossings of the ranges and writes
`doc/crossings.rst`.

The project needs these tools: `signoff`, the sign-off command installed on the design machines
(its last line is the verdict, and only SIGNOFF PASS is signed off), ngspice 45 with the IHP
SG13G2 PDK under `$PDK_ROOT`, and Python 3.11 with numpy and pytest. `.ci/run` installs the Python
packages in a virtual environment of its own.

What is not met yet is listed in `signoff/pending`, a row each with its figure and reason, and CI
prints that list. The design notes (`doc/design_notes.rst`) explain the sizing and keep each
design failure. The review of the plan is kept in `doc/design_review.rst`.

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: `switch`, `driver`, `trim_bank`, `gate_bias`, `detector` (leaf blocks), `core`, `coil`, `deltae` |
| `benches/` | ngspice decks: `chain`, `stability`, `switch`, `load_network`, and the block checks of `gate_bias` and `detector` |
| `deltae/` | trim procedure, detector-law generator, 16-code table generator, crossings runner |
| `signoff/` | configuration, the locked limits, the pending list |
| `crossings/` | the configuration of the crossings, which includes `signoff/deltae.toml` |
| `tests/` | pytest for the procedure, with its cases in `tests/cases/` |
