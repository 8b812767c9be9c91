# deltae

deltae is a 2.44 GHz class-E transmit amplifier macro for a wearable biotelemetry radio on IHP
SG13G2. From a 0.8 V supply it delivers 3 dBm or more into 50 ohm with -9 dBm of drive. The drain
shunt capacitance of a low-power class-E stage is small and moves with process, so a 4-bit MIM
bank on the drain is trimmed once per die. The trim procedure (`deltae/trim.py`) steps the code,
reads the on-chip detector and the supply current, and keeps the code of best estimated drain
efficiency.

The output stage is a class-E stage: a series coil and DC block leave the drain an inductive
load, so the drain waveform peaks at twice the supply and the efficiency moves with the shunt
capacitance. The driver has an sg13_lv cascode, and every device stays inside its rating. The core
(driver, switch and trim bank) is drawn by `layout/core.py` and passes DRC and LVS, and every row
of the chain runs on its extracted netlist at every corner. The gate bias, the detector and the
coils stay on the schematic. The output-stage model (`deltae/model.py`) takes its parts from block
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

The figures below are from one whole run of `signoff run` on `signoff/core.toml` and
`signoff/deltae.toml`, the one that `.ci/run` made on a clean clone (its
`build/signoff/deltae/spec/values.csv`). The core is simulated from its layout: Magic's
capacitance extraction with the fingers folded back into the schematic's devices
(`deltae/fold.py`). The bias, the detector and the coils are on the schematic, and signoff marks
such a run "on the schematic" because part of it is. The worst value is over the five corners
(tt, slow_hot, slow_cold, fast_cold, fast_hot); rows marked tt are judged there only. The rows
after trim are at 0.8 V at every corner.

| Row | Limit | tt | Worst, where | Status |
|---|---|---|---|---|
| `function_tt`, output power at code 8 | 3 dBm min | 4.33 dBm | | met, core extracted |
| `function`, output power at code 8, corner supply | 0 dBm min | 4.33 dBm | 1.98 dBm, slow_hot 0.7 V | met, core extracted |
| `pout`, output power after trim, 0.8 V | 3 dBm min | 4.59 dBm | 3.29 dBm, slow_hot | met, core extracted |
| `drain_efficiency`, after trim, 0.8 V | 30 % min | 42.8 % | 37.5 %, slow_hot | met, core extracted |
| `zvs`, turn-on drain voltage after trim | 0.1 V max | 1.34 V | 1.67 V, fast_hot | open |
| `zvs_mismatch`, five samples | 0.1 V max | | 1.39 V | open |
| `zvs_untrimmed` (stretch), code 8 | 0.1 V max | 1.59 V | 1.90 V, fast_cold | missed |
| `peak_drain`, 0.9 V, fast_cold | 3.6 V max | | 2.20 V | met, core extracted |
| `trim_code`, procedure against best code | 1 code max | 1 | 1, tt and the slow corners | met, core extracted |
| `supply_power`, both supplies after trim | 14 mW max | 12.52 mW | | met, core extracted |
| `stability`, late over early ringing | 0.05 max | 0.0017 | 0.0035, fast_hot | met, core extracted |
| `pae` (stretch) | 30 % min | 22.0 % | | missed |
| `pout_high_supply` (stretch), 0.9 V | 4.5 dBm min | 5.53 dBm | | met |
| `trim_yield`, model | 99 % min | 0 % | 0 %, every corner | open |
| `model_agreement`, model against the extracted chain | 3 points max | 0.41 | 1.24, slow_hot | met, model |

Rows of our own. The `switch` and `load_network` benches are block benches on the schematic; the
rest run the chain with the core extracted.

| Row | Limit | tt | Worst, where | Status |
|---|---|---|---|---|
| `switch_gate_drain`, codes 0, 8 and 15 | 3.3 V max | 2.23 V | 2.72 V, fast_cold | met |
| `switch_gate_source` | 3.3 V max | 1.72 V | 1.84 V, fast_cold | met |
| `bank_switch_off`, codes 8 and 0 | 3.3 V max | 1.98 V | 2.27 V, fast_cold | met |
| `driver_drain`, lower device | 1.65 V max | 0.82 V | 1.04 V, fast_hot | met |
| `driver_gate_drain`, lower device | 1.65 V max | 0.60 V | 0.89 V, fast_hot | met |
| `cascode_drain` | 1.65 V max | 1.27 V | 1.48 V, fast_cold | met |
| `cascode_gate_drain` | 1.65 V max | 0.87 V | 1.14 V, fast_cold | met |
| `stack_headroom`, cascode drain's lowest point, slow_cold | 0.55 V min | | 0.24 V | open |
| `switch_share`, switch over switch and bank at code 1 (schematic) | 0.7 max | 0.43 | 0.44, slow_hot | met |
| `load_reactance`, drain's X over R (schematic) | 1 to 1.5 | 1.03 | 1.02, fast_cold | met |
| `bank_q`, switched part of the bank, slow_hot (schematic) | 30 min | | 7.6 | open |
| `code_best_inside`, best code within 1 to 14 | 1 | 1 | 1 | met |
| `de_span`, peak less worse end code, tt | 3 points min | 7.66 | | met |
| `trim_code_mismatch`, five samples at tt | 1 code max | | 1 | met |
| `settling`, vdd power between windows | 0.5 % max | 0.17 % | 0.19 %, slow_cold | met |
| `same_die`, `same_die_mismatch` | 0.001 mV max | 0 | 0 | met |
| `bias_overdrive`, switch bias above threshold | 200 to 600 mV | 367 mV | 251 mV slow_cold, 514 mV fast_hot | met |
| `bias_rf_shift` | 20 mV max | 1.9 mV | 3.3 mV, slow_cold | met |
| `detector_monotonic` | 1 | 1 | 1 | met |
| `detector_load`, at 0.5 V | 1 % max | 0.83 % | 0.86 %, fast_cold | met |

The drawn core (`signoff/core.toml`) passes DRC, LVS and extraction, and holds one row of its own
on the extracted core alone, the `core_bank` bench at tt, slow_hot and fast_cold:

| Row | Limit | tt | Worst, where | Status |
|---|---|---|---|---|
| `msb_step`, drain capacitance step from code 7 to 8, in mean steps | 0.5 to 1.5 | 1.33 | | met, extracted |

The core measures about 200 by 160 um (`core.area_um2` = 31974 um^2). Its layout, made by
`make picture` from the GDS:

![The drawn core](doc/core_layout.png)

The best code is 3 at every corner, and the procedure picks within one code of it. The
trim's gain over code 8 (`trim_gain_pp` of the `trimmed` bench) is small, because the optimum
barely moves over the corners: the bank's range is wider than the corners need.

Open rows are listed with their reasons in `signoff/pending`, with the plan's schematic budgets
that are not met (4.0 dBm at slow_hot, 12.5 mW at tt, 3 to 4.5 mW of drive). Lo is 4.4 nH, which
meets `load_reactance` with the output margin that the extracted core gave at slow_hot. The turn-on voltage
rows are the ones the design cannot reach as drawn up: the efficiency peak of this sine-driven
switch sits at 1.1 to 1.7 V of turn-on voltage (see the design notes and `doc/code_table.rst`).
The driver swings 0.91 V at tt, not the plan's 0.45 V, because the drive that the locked output
rows need at slow_hot costs too much supply power otherwise; its devices stay within their
ratings. `doc/crossings.rst` holds the deck benches at the crossings of the ranges, run once
outside CI with `make crossings`; `function_tt`, a tt-only row, reads 2.28 to 2.95 dBm at three
crossings with a 0.7 V supply, where `function` is met.

## Using it

`make` runs the chain and the trim procedure at tt and prints their figures. `make check` is the
test command: it runs the Python tests, prints `signoff/pending`, draws and extracts the core
(`make extracted`), and runs `signoff run` whole on `signoff/core.toml` and then on
`signoff/deltae.toml`. It fails on SIGNOFF FAIL or SIGNOFF ERROR from either. Other targets:
`make layout` writes `build/gds/core.gds`, `make extracted` also has signoff extract it with
Magic (`build/magic/core.spice`) and folds the fingers into `build/extracted/core_folded.spice`,
the netlist the rows simulate, and `make picture` renders `doc/core_layout.png`. `make table`
writes the 16-code table at tt, with the model's efficiency and turn-on voltage beside the
chain's, to `doc/code_table.rst`, `make plots` makes the datasheet's curves (`doc/plot_*.png`,
which needs matplotlib) from fresh runs, `make detector-law` regenerates the detector table `deltae/detector_law.csv` from the chain at tt, and `make crossings` runs every
deck bench at the crossings of the ranges and writes `doc/crossings.rst`.

The project needs these tools: `signoff`, the sign-off command installed on the design machines
(its last line is the verdict, and only SIGNOFF PASS is signed off; it runs KLayout, Magic and
Netgen for the drawn core), ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11
with numpy and pytest (and matplotlib for `make plots`), and a Python with the `klayout` module for the layout script
(`$PYTHON_EXE`, else `python3`). `.ci/run` installs the Python packages in a virtual environment
of its own.

What is not met yet is listed in `signoff/pending`, a row each with its figure and reason, and CI
prints that list. The design notes (`doc/design_notes.rst`) explain the sizing and the layout and
keep each design failure. The review of the plan is kept in `doc/design_review.rst`.

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: `switch`, `driver`, `trim_bank`, `gate_bias`, `detector`, `core` (the drawn part, made of the first three), `coil`, `deltae` |
| `layout/` | `core.py`, which draws the core with the kit's PCells, and `picture.py` |
| `benches/` | ngspice decks: `chain`, `stability`, `switch`, `load_network`, `core_bank`, the block checks of `gate_bias` and `detector`, and the model's block runs (`model_tb.sp`) |
| `deltae/` | trim procedure (`trim.py`), the ngspice runner they share (`spice.py`), output-stage model (`model.py`), finger folding of the extracted core, detector-law generator, 16-code table generator, crossings runner, datasheet curves (`plots.py`) |
| `signoff/` | configurations (`deltae.toml` for the macro, `core.toml` for the drawn core), the locked limits, the pending list |
| `crossings/` | the configuration of the crossings, which includes `signoff/deltae.toml` |
| `tests/` | pytest for the procedure, the model and the folding, with cases in `tests/cases/`, and the planted faults in `tests/faults/` |

Three faults are planted by `signoff run`, each a patch applied to a copy of the project:
`tests/faults/msb_unit_on_lsb_line.patch` wires a bit-3 unit of the array to the bit-0 line in
the layout script, which LVS must find, `tests/faults/replica_length.patch` draws the switch
bias replica at twice the switch's length, which the `bias_overdrive` row must find, and
`tests/faults/feed_coil_half.patch` enters the DC-feed coil at half its value, which moves the
model's efficiency and code and which the `code_best_inside` row must find.
