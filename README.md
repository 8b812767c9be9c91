# deltae

deltae is a 2.44 GHz class-E transmit amplifier macro for a wearable biotelemetry radio on IHP
SG13G2. From a 0.8 V supply it delivers 3 dBm or more into 50 ohm with -9 dBm of drive. The drain
shunt capacitance of a low-power class-E stage is small and moves with process, so a 4-bit MIM
bank on the drain is trimmed once per die. The trim procedure (`deltae/trim.py`) steps the code,
reads the on-chip detector and the supply current, and keeps the code of best estimated drain
efficiency.

This is the first cut: every block is transistors and runs at every corner on the schematic. The
core is not drawn yet, and the output-stage model is not written yet.

```
                           vdrv                                      vdd
                            |                                         |
                            Ld                                        Lf
                            |                                         |
rf_in -Cin-Lin-+- driver gate   driver drain -Cc-Ls-+- switch gate    switch drain -+- Lo - C1 -+- rf_out
               |                                    |                              |           |
              Ct                                    |                          trim_bank    detector
               +------------- gate_bias ------------+                       trim3..trim0  det_p, det_n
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
`signoff run signoff/deltae.toml` on this tree (its `build/signoff/deltae/spec/values.csv`). The
worst value is over the five corners (tt, slow_hot, slow_cold, fast_cold, fast_hot); rows marked
tt are judged there only.

| Row | Limit | tt | Worst, where | Status |
|---|---|---|---|---|
| `function_tt`, output power at code 8 | 3 dBm min | 5.09 dBm | | met |
| `function`, output power at code 8, corner supply | 0 dBm min | 5.09 dBm | 2.25 dBm, slow_hot 0.7 V | met |
| `pout`, output power after trim, 0.8 V | 3 dBm min | 5.10 dBm | 3.09 dBm, slow_hot | met |
| `drain_efficiency`, after trim, 0.8 V | 30 % min | 37.9 % | 31.4 %, slow_hot | met |
| `zvs`, turn-on drain voltage after trim | 0.1 V max | 1.20 V | 1.39 V, fast_cold | open |
| `zvs_mismatch`, five samples | 0.1 V max | 1.21 V | | open |
| `zvs_untrimmed` (stretch), code 8 | 0.1 V max | 1.21 V | 1.39 V, fast_cold | missed |
| `peak_drain`, 0.9 V, fast_cold | 3.6 V max | | 1.58 V | met |
| `trim_code`, procedure against best code | 1 code max | 0 | 1, slow_hot and fast_cold | met |
| `supply_power`, both supplies after trim | 14 mW max | 13.6 mW | | met |
| `stability`, late over early ringing | 0.05 max | 0.0001 | 0.0003, fast_cold | met |
| `pae` (stretch) | 30 % min | 22.9 % | | missed |
| `pout_high_supply` (stretch), 0.9 V | 4.5 dBm min | 5.90 dBm | | met |
| `trim_yield`, model | 99 % min | | | model not built |
| `model_agreement`, model | 3 points max | | | model not built |

Rows of our own:

| Row | Limit | tt | Worst, where | Status |
|---|---|---|---|---|
| `switch_gate_drain` | 3.3 V max | 2.37 V | 2.78 V, fast_cold | met |
| `switch_gate_source` | 3.3 V max | 1.65 V | 1.69 V, fast_cold | met |
| `bank_switch_off` | 3.3 V max | 1.64 V | 1.89 V, fast_cold | met |
| `driver_drain` | 1.65 V max | 1.93 V | 2.09 V, fast_cold | open |
| `driver_gate_drain` | 1.65 V max | 1.69 V | 1.82 V, fast_cold | open |
| `switch_share`, switch over switch and bank C | 0.7 max | 0.71 | 0.77, fast_cold | open |
| `settling`, vdd power between windows | 0.5 % max | 0.09 % | 0.10 %, slow_cold | met |
| `same_die`, `same_die_mismatch` | 0.001 mV max | 0 | 0 | met |
| `bias_rf_shift` | 20 mV max | 2.9 mV | 4.1 mV, slow_hot | met |
| `detector_monotonic` | 1 | 1 | 1 | met |
| `detector_load`, at 0.5 V | 1 % max | 0.83 % | 0.86 %, fast_cold | met |

Open rows are listed with their reasons in `signoff/pending`. The turn-on voltage row is the one
the design cannot reach as drawn up: the efficiency peak of this sine-driven switch sits near
1.2 V of turn-on voltage (see the design notes and `doc/code_table.rst`).

## Using it

`make` runs the chain and the trim procedure at tt and prints their figures. `make check` is the
test command: it runs the Python tests, prints `signoff/pending`, and runs `signoff run
signoff/deltae.toml` whole. It fails on SIGNOFF FAIL or SIGNOFF ERROR. Other targets:
`make table` writes the 16-code table at tt to `doc/code_table.rst`, and `make detector-law`
regenerates the detector table `deltae/detector_law.csv` from the chain at tt.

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
| `benches/` | ngspice decks: `chain`, `stability`, `switch`, and the block checks of `gate_bias` and `detector` |
| `deltae/` | trim procedure, detector-law generator, 16-code table generator |
| `signoff/` | configuration, the locked limits, the pending list |
| `tests/` | pytest for the procedure, with its cases in `tests/cases/` |
