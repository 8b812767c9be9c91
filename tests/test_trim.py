import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from deltae import code_table, detector_law, spice, trim  # noqa: E402
from deltae.trim import TrimError  # noqa: E402

CASES = ROOT / "tests" / "cases"
CODES = np.arange(16)


def case_text(name):
    return (CASES / name).read_text()


def good_sweep():
    return spice.parse_readings(case_text("sweep_good.txt"), "sweep", trim.SWEEP_NAMES)


# Parabola pick

def test_vertex_of_known_parabola():
    assert trim.fit_vertex(40 - (CODES - 6.3) ** 2) == pytest.approx(6.3, abs=1e-9)
    assert trim.fit_vertex(40 - 0.5 * (CODES - 9.8) ** 2) == pytest.approx(9.8, abs=1e-9)
    assert trim.pick_code(40 - (CODES - 6.3) ** 2) == 6
    assert trim.pick_code(40 - (CODES - 6.7) ** 2) == 7


def test_vertex_beats_argmax_on_close_neighbours():
    # Hundredths of a point apart, with code 7 a hair above code 6
    values = 45 - 0.02 * (CODES - 6.3) ** 2
    values[7] += 0.01
    assert int(np.argmax(values)) == 7
    assert trim.pick_code(values) == 6


def test_vertex_off_the_window_clamps():
    assert trim.fit_vertex(-(CODES - 17.2) ** 2) == pytest.approx(17.2, abs=1e-9)
    assert trim.pick_code(-(CODES - 17.2) ** 2) == 15
    assert trim.fit_vertex(-(CODES + 1.6) ** 2) == pytest.approx(-1.6, abs=1e-9)
    assert trim.pick_code(-(CODES + 1.6) ** 2) == 0


def test_fit_uses_five_codes_around_the_peak():
    values = 40 - (CODES - 6.3) ** 2
    values[[3, 9]] -= 30
    assert trim.fit_vertex(values) == pytest.approx(6.3, abs=1e-9)


def test_window_slides_at_the_edges():
    # Codes outside the window are spoiled, so a window that wraps or runs off the end shows
    low = -(CODES - 0.8) ** 2
    low[5:] = -100
    assert trim.fit_vertex(low) == pytest.approx(0.8, abs=1e-9)
    assert trim.pick_code(low) == 1

    high = -(CODES - 14.4) ** 2
    high[:11] = -100
    assert trim.fit_vertex(high) == pytest.approx(14.4, abs=1e-9)
    assert trim.pick_code(high) == 14


def test_rising_and_falling_sequences():
    rising = np.sqrt(CODES + 1.0)
    assert trim.pick_code(rising) == 15
    assert trim.pick_code(rising[::-1]) == 0

    # Opens upward: no maximum, so the largest value wins
    convex = (CODES + 2.0) ** 2
    assert trim.fit_vertex(convex) is None
    assert trim.pick_code(convex) == 15
    assert trim.pick_code(convex[::-1]) == 0


def test_pick_refuses_nan_and_short_input():
    values = 40 - (CODES - 6.3) ** 2
    values[3] = math.nan
    with pytest.raises(TrimError, match="not finite"):
        trim.pick_code(values)
    with pytest.raises(TrimError, match="at least 5"):
        trim.pick_code([1.0, 2.0, 3.0])


# Estimate and detector law

def test_efficiency_estimate():
    # 2 mW out of 0.8 V x 5 mA
    assert trim.estimated_efficiency(2.0, 0.8, 5.0) == pytest.approx(50.0, rel=1e-12)
    assert trim.estimated_efficiency(2.0, 0.9, 4.0) == pytest.approx(55.5555556, rel=1e-7)


@pytest.mark.parametrize("current", [0.0, -1.2, math.nan])
def test_estimate_refuses_non_positive_current(current):
    with pytest.raises(TrimError, match="not positive"):
        trim.estimated_efficiency(2.0, 0.8, current)


def test_law_interpolation():
    law = trim.load_law(CASES / "law_kinked.csv")
    assert trim.law_power(law, 0.3) == pytest.approx(3.5, abs=1e-12)
    assert trim.law_power(law, 0.15) == pytest.approx(2.0, abs=1e-12)
    assert trim.law_power(law, 0.2) == pytest.approx(3.0, abs=1e-12)
    assert trim.law_power(law, 0.4) == pytest.approx(4.0, abs=1e-12)


@pytest.mark.parametrize("det_v", [0.05, 0.41, math.nan, math.inf])
def test_law_refuses_readings_outside_the_table(det_v):
    law = trim.load_law(CASES / "law_kinked.csv")
    with pytest.raises(TrimError, match="outside the detector table"):
        trim.law_power(law, det_v)


def test_law_refuses_missing_or_bad_tables(tmp_path):
    with pytest.raises(TrimError, match="does not exist"):
        trim.load_law(tmp_path / "none.csv")

    falling = tmp_path / "falling.csv"
    falling.write_text("det_v,pout_mw\n0.1,2\n0.2,1\n")
    with pytest.raises(TrimError, match="rise strictly"):
        trim.load_law(falling)

    garbled = tmp_path / "garbled.csv"
    garbled.write_text("det_v,pout_mw\n0.1,2\n0.2,x\n")
    with pytest.raises(TrimError, match="unreadable row"):
        trim.load_law(garbled)


# Per-code factors

def test_factors_of_the_test_tables():
    assert trim.load_law(CASES / "law_linear.csv").factors == (1.0,) * 16
    falling = trim.load_law(CASES / "law_factors_falling.csv").factors
    assert falling[0] == 1.16990797 and falling[8] == 0.981933606 and falling[15] == 0.778508081


def test_factors_divide_the_law_power():
    law = trim.load_law(CASES / "law_factors_falling.csv")
    assert trim.code_power(law, 0, 0.5) == pytest.approx(5.0 / 1.16990797, rel=1e-12)
    assert trim.code_power(law, 15, 0.5) == pytest.approx(5.0 / 0.778508081, rel=1e-12)


@pytest.mark.parametrize("case, vertex, chosen", [
    ("law_linear.csv", 6.3, 6),
    ("law_factors_falling.csv", 7.3, 7),
    ("law_factors_rising.csv", 5.3, 5),
])
def test_tilted_factors_move_the_vertex(case, vertex, chosen):
    law = trim.load_law(CASES / case)
    estimates = trim.sweep_estimates(good_sweep(), law, 0.8)
    assert np.allclose(estimates, 40 - 0.3 * (CODES - vertex) ** 2, atol=2e-3)
    assert trim.fit_vertex(estimates) == pytest.approx(vertex, abs=0.01)
    assert trim.procedure_code(good_sweep(), law, 0.8) == chosen


FACTOR_SECTION = "code,factor\n" + "".join(f"{code},1\n" for code in range(16))


def factor_table(tmp_path, old, new):
    text = (CASES / "law_linear.csv").read_text()
    assert old in text
    path = tmp_path / "law.csv"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    (FACTOR_SECTION, "", "no code,factor section"),
    ("\n11,1\n", "\n", "15 of 16 codes, missing \\[11\\]"),
    ("\n6,1\n", "\n5,1\n", "code 5 is given twice"),
    ("\n15,1\n", "\n15,1\n5,1.02\n", "code 5 is given twice"),
    ("\n15,1\n", "\n16,1\n", "code 16 is outside 0..15"),
    ("\n3,1\n", "\n3,nan\n", "factor of code 3 is nan, not finite and positive"),
    ("\n3,1\n", "\n3,inf\n", "factor of code 3 is inf"),
    ("\n3,1\n", "\n3,0\n", "factor of code 3 is 0, not finite and positive"),
    ("\n3,1\n", "\n3,-1.01\n", "factor of code 3 is -1.01"),
    ("\n7,1\n", "\n7,x\n", "unreadable row '7,x'"),
    ("\n7,1\n", "\n7;1\n", "unreadable row '7;1'"),
    ("\n7,1\n", "\n7,1,1\n", "unreadable row '7,1,1'"),
    ("\n7,1\n", "\n7.5,1\n", "unreadable row '7.5,1'"),
    ("\n7,1\n", "\n7\n", "unreadable row '7'"),
])
def test_bad_factor_tables_are_refused(tmp_path, old, new, message):
    with pytest.raises(TrimError, match=message):
        trim.load_law(factor_table(tmp_path, old, new))


def test_factor_table_alone_is_refused(tmp_path):
    path = tmp_path / "law.csv"
    path.write_text("code,factor\n" + "".join(f"{code},1\n" for code in CODES))
    with pytest.raises(TrimError, match="first row must be the header det_v,pout_mw"):
        trim.load_law(path)


# Readings

def test_parse_good_sweep():
    readings = good_sweep()
    assert sorted(readings) == list(range(16))
    assert readings[7] == {"det_v": 0.170571, "ivdd_ma": 5.35, "de_pct": 37.96, "von": 0.016}


@pytest.mark.parametrize("line, message", [
    ("sweep code=3 det_v=0.15 ivdd_ma de_pct=30 von=0.1", "garbled field"),
    ("sweep code=3 det_v=0.15 ivdd_ma=5 de_pct=3O.1 von=0.1", "de_pct is not a number"),
    ("sweep code=3 det_v=nan ivdd_ma=5 de_pct=30 von=0.1", "det_v is nan"),
    ("sweep code=3 det_v=0.15 ivdd_ma=-inf de_pct=30 von=0.1", "ivdd_ma is -inf"),
    ("sweep code=3 det_v=0.15 ivdd_ma=5 von=0.1", "fields missing \\['de_pct'\\]"),
    ("sweep code=3 det_v=0.15 ivdd_ma=5 de_pct=30 von=0.1 vpeak=2", "unexpected \\['vpeak'\\]"),
    ("sweep code=16 det_v=0.15 ivdd_ma=5 de_pct=30 von=0.1", "outside 0..15"),
    ("sweep code=x det_v=0.15 ivdd_ma=5 de_pct=30 von=0.1", "no code number"),
    ("sweep det_v=0.15 ivdd_ma=5 de_pct=30 von=0.1", "no code number"),
])
def test_parse_refuses_bad_lines(line, message):
    with pytest.raises(TrimError, match=message):
        spice.parse_readings(line, "sweep", trim.SWEEP_NAMES)


def test_parse_refuses_duplicate_code():
    with pytest.raises(TrimError, match="code 5 is read twice"):
        spice.parse_readings(case_text("sweep_duplicate.txt"), "sweep", trim.SWEEP_NAMES)


def test_missing_code_and_failed_measure_stop_the_procedure():
    law = trim.load_law(CASES / "law_linear.csv")
    missing = spice.parse_readings(case_text("sweep_missing_code.txt"), "sweep", trim.SWEEP_NAMES)
    with pytest.raises(TrimError, match="15 of 16 codes, missing \\[11\\]"):
        trim.trim_figures(missing, law, 0.8)

    failed = spice.parse_readings(case_text("sweep_failed_measure.txt"), "sweep", trim.SWEEP_NAMES)
    with pytest.raises(TrimError, match="code 7: de_pct is empty"):
        trim.trim_figures(failed, law, 0.8)


def test_trim_figures_of_the_good_case():
    figures = trim.trim_figures(good_sweep(), trim.load_law(CASES / "law_linear.csv"), 0.8)
    assert figures["code_chosen"] == 6
    assert figures["code_best"] == 7
    assert figures["code_error"] == 1
    assert figures["von"] == pytest.approx(0.016)
    assert figures["de_spread_pp"] == pytest.approx(37.96 - 37.51, abs=1e-9)


def test_estimates_follow_the_law_and_current():
    estimates = trim.sweep_estimates(good_sweep(), trim.load_law(CASES / "law_linear.csv"), 0.8)
    expected = 40 - 0.3 * (CODES - 6.3) ** 2
    assert np.allclose(estimates, expected, atol=1e-3)


# Range of the bank and gain of the trim

def case_figures(name):
    return trim.trim_figures(spice.parse_readings(case_text(name), "sweep", trim.SWEEP_NAMES),
                             trim.load_law(CASES / "law_linear.csv"), 0.8)


def case_points(name):
    return spice.parse_readings(case_text(name), "point", trim.POINT_NAMES)


@pytest.mark.parametrize("case, best, inside", [
    ("sweep_good.txt", 7, 1),
    ("sweep_mirrored.txt", 8, 1),
    ("sweep_best_low.txt", 0, 0),
    ("sweep_best_one.txt", 1, 0),
    ("sweep_best_three.txt", 3, 0),
    ("sweep_best_four.txt", 4, 1),
    ("sweep_best_eleven.txt", 11, 1),
    ("sweep_best_twelve.txt", 12, 0),
    ("sweep_best_fourteen.txt", 14, 0),
    ("sweep_best_high.txt", 15, 0),
])
def test_best_code_inside_the_bank(case, best, inside):
    figures = case_figures(case)
    assert figures["code_best"] == best
    assert figures["code_best_inside"] == inside


@pytest.mark.parametrize("case, span", [
    ("sweep_good.txt", 37.96 - 23.56),
    ("sweep_mirrored.txt", 37.96 - 23.56),
    ("sweep_best_low.txt", 39.96 - 15.66),
    ("sweep_best_high.txt", 39.96 - 15.66),
    # The largest value sits next to the best code, not on it
    ("sweep_best_one.txt", 40.02 - 20.96),
    ("sweep_best_fourteen.txt", 40.02 - 20.96),
])
def test_span_from_the_peak_to_the_worse_end(case, span):
    assert case_figures(case)["de_span_pp"] == pytest.approx(span, abs=1e-9)


def test_span_needs_both_end_codes():
    with pytest.raises(TrimError, match="code 15: de_pct is empty"):
        case_figures("sweep_failed_end.txt")
    with pytest.raises(TrimError, match="missing \\[11\\]"):
        case_figures("sweep_missing_code.txt")


# Dies the bank cannot trim

REFUSED_CASES = [
    ("sweep_stuck_detector.txt", 7, "det_v moves by 0 mV over the 16 codes, less than the "
                                    "detector's resolution of 1 mV"),
    ("sweep_stuck_detector_mirrored.txt", 8, "det_v moves by 0 mV over the 16 codes"),
    ("sweep_detector_below.txt", 7, "det_v moves by 0.95 mV over the 16 codes"),
    ("sweep_estimate_rising.txt", 15, "estimate peaks at end code 15"),
    ("sweep_estimate_falling.txt", 0, "estimate peaks at end code 0"),
    ("sweep_pick_low.txt", 7, "pick lands on end code 0 \\(largest estimate at code 1\\)"),
    ("sweep_pick_high.txt", 8, "pick lands on end code 15 \\(largest estimate at code 14\\)"),
]


@pytest.mark.parametrize("case, best, message", REFUSED_CASES)
def test_procedure_refuses_untrimmable_dies(case, best, message):
    readings = spice.parse_readings(case_text(case), "sweep", trim.SWEEP_NAMES)
    law = trim.load_law(CASES / "law_linear.csv")
    with pytest.raises(TrimError, match=message):
        trim.procedure_code(readings, law, 0.8)
    with pytest.raises(TrimError, match=message):
        trim.trim_figures(readings, law, 0.8)

    # The bench's own best code, from the true efficiency, is never refused
    assert trim.pick_code(trim.true_efficiencies(readings)) == best


def test_detector_just_above_its_resolution_is_trimmed():
    readings = spice.parse_readings(case_text("sweep_detector_above.txt"), "sweep", trim.SWEEP_NAMES)
    assert trim.procedure_code(readings, trim.load_law(CASES / "law_linear.csv"), 0.8) == 7


def test_trim_gain_at_the_row_point():
    assert trim.trimmed_figures(6, case_points("sweep_good.txt"))["trim_gain_pp"] == \
        pytest.approx(41.2 - 40.7, abs=1e-9)
    assert trim.trimmed_figures(6, case_points("sweep_trim_loss.txt"))["trim_gain_pp"] == \
        pytest.approx(39.9 - 40.7, abs=1e-9)
    assert trim.trimmed_figures(8, case_points("sweep_good.txt"))["trim_gain_pp"] == 0


def test_trim_gain_needs_the_untrimmed_efficiency():
    with pytest.raises(TrimError, match="code 8: de_pct is empty"):
        trim.trimmed_figures(6, case_points("sweep_untrimmed_failed.txt"))
    with pytest.raises(TrimError, match="de_pct is not a number"):
        trim.trimmed_figures(6, case_points("sweep_untrimmed_garbled.txt"))


# Decks

CHAIN_DECK = """chain at codes 0 and 8
.include benches/chain_tb.sp
.control
save v(rf_out) v(det_p) v(det_n)
alter @Vt3[pwl] = [ 0 0 66.09836n 0 66.19836n 1.2 ]
tran 3p 84.19672n 0 3p
* replica begin
set tranplot = $curplot
dc Vrep_g 0.2 1.2 1m
let irep = -i(Vrep_d)
meas dc vth when irep=1.111u
setplot $tranplot
* replica end
let t_end = 84.19672n
* measure begin
let t_mid = t_end - 10/2.44e9
let det_t = v(det_p) - v(det_n)
meas tran det_v avg det_t from=$&t_mid to=$&t_end
* measure end
echo "det_v = $&det_v"
.endc
.end
"""


def chain_deck(tmp_path, text=CHAIN_DECK):
    path = tmp_path / "chain.sp"
    path.write_text(text)
    return path


def bench(tmp_path):
    return spice.Bench(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                       testbench=tmp_path / "chain_tb.sp", chain_deck=chain_deck(tmp_path))


def test_measure_block_is_read_from_the_chain_deck(tmp_path):
    setup, replica, block = spice.read_measure_block(chain_deck(tmp_path))
    assert setup == ["save v(rf_out) v(det_p) v(det_n)"]
    assert replica == ["set tranplot = $curplot", "dc Vrep_g 0.2 1.2 1m", "let irep = -i(Vrep_d)",
                       "meas dc vth when irep=1.111u", "setplot $tranplot"]
    assert block == ["let t_mid = t_end - 10/2.44e9", "let det_t = v(det_p) - v(det_n)",
                     "meas tran det_v avg det_t from=$&t_mid to=$&t_end"]
    assert spice.stepped_analyses((setup, replica, block)) == 2


def test_measure_block_must_define_the_readings(tmp_path):
    path = chain_deck(tmp_path)
    measure = spice.read_measure_block(path)
    spice.check_defined(measure, ["det_v", "det_t"], path)
    with pytest.raises(TrimError, match="defines no ivdd_ma, de_pct, von"):
        spice.check_defined(measure, trim.SWEEP_NAMES, path)


@pytest.mark.parametrize("old, new, message", [
    ("* measure end\n", "", "one '\\* measure begin' line"),
    ("* replica end\n", "", "one '\\* replica begin' line"),
    ("tran 3p 84.19672n 0 3p\n", "let x = 1\n", "not a tran command"),
    ("tran 3p 84.19672n 0 3p", "tran 2p 84.19672n 0 2p", "the step 3p"),
    ("let det_t", "reset\nlet det_t", "holds 'reset'"),
    ("let det_t", "alter Vt3 dc=0\nlet det_t", "holds 'alter Vt3 dc=0'"),
    ("let det_t", "tran 4p 10n\nlet det_t", "holds 'tran 4p 10n'"),
    ("let det_t", "destroy all\nlet det_t", "holds 'destroy all'"),
])
def test_bad_chain_decks_are_refused(tmp_path, old, new, message):
    with pytest.raises(TrimError, match=message):
        spice.read_measure_block(chain_deck(tmp_path, CHAIN_DECK.replace(old, new)))


def test_chain_deck_defines_and_prints_the_figures():
    measure = spice.read_measure_block(spice.CHAIN_DECK_PATH)
    spice.check_defined(measure, trim.SWEEP_NAMES + trim.POINT_NAMES, spice.CHAIN_DECK_PATH)
    text = spice.CHAIN_DECK_PATH.read_text()
    for name in ("pout_dbm", "h2_dbm", "h3_dbm"):
        assert f'echo "{name} = $&{name}"' in text


def test_code_alters_put_the_msb_on_vt3():
    assert spice.code_alters(5, 1.2) == ["alter Vt3 dc=0.0", "alter Vt2 dc=1.2",
                                         "alter Vt1 dc=0.0", "alter Vt0 dc=1.2"]
    assert spice.code_alters(8, 1.08) == ["alter Vt3 dc=1.08", "alter Vt2 dc=0.0",
                                          "alter Vt1 dc=0.0", "alter Vt0 dc=0.0"]


def test_schedule_steps_upward_and_repeats_the_first_code():
    window = 10 / 2.44e9
    steps = spice.schedule([0, 1, 2, 6], repeat=True)
    assert [code for code, _ in steps] == [0, 1, 2, 6, 0]
    ends = [end for _, end in steps]
    assert ends[0] == pytest.approx(spice.START_SETTLE + window, abs=1e-15)
    # 0 to 1 and 2 to 6 turn bits on only; 1 to 2 turns bit 0 off; 6 to 0 turns bit 2 off
    slots = [later - earlier for earlier, later in zip(ends, ends[1:])]
    assert slots == pytest.approx([spice.CODE_SETTLE + window, spice.OFF_SETTLE[0] + window,
                                   spice.CODE_SETTLE + window, spice.OFF_SETTLE[2] + window], abs=1e-15)
    assert spice.schedule([8]) == [(8, pytest.approx(spice.START_SETTLE + window, abs=1e-15))]
    for codes in ([3, 2], [4, 4], []):
        with pytest.raises(TrimError):
            spice.schedule(codes)


@pytest.mark.parametrize("before, after, wait", [
    (0, 15, "on"), (6, 7, "on"), (7, 8, 2), (8, 7, 3), (15, 0, 3), (3, 4, 1), (9, 10, 0), (12, 13, "on"),
])
def test_settle_time_follows_the_highest_bit_that_turns_off(before, after, wait):
    expected = spice.CODE_SETTLE if wait == "on" else spice.OFF_SETTLE[wait]
    assert spice.settle_time(before, after) == expected


def test_search_waits_longest_for_the_seven_to_eight_step():
    steps = spice.schedule(spice.CODES, repeat=True)
    slots = {(before, after): later - earlier
             for (before, earlier), (after, later) in zip(steps, steps[1:])}
    window = 10 / 2.44e9
    assert slots[(7, 8)] == pytest.approx(spice.OFF_SETTLE[2] + window, abs=1e-15)
    assert slots[(15, 0)] == pytest.approx(spice.OFF_SETTLE[3] + window, abs=1e-15)
    assert max(slot for step, slot in slots.items() if step != (15, 0)) == slots[(7, 8)]


def test_stepped_alters_switch_each_bit_at_the_window_end():
    steps = [(5, 1e-9), (6, 3e-9), (0, 7e-9)]
    alters = spice.stepped_alters(steps, 1.2)
    edge = spice.EDGE
    # MSB first: bit 3 stays low; bit 2 stays high until the repeat; bits 1 and 0 swap at 1 ns
    assert alters[0] == "alter @Vt3[pwl] = [ 0.0 0.0 ]"
    assert alters[1] == f"alter @Vt2[pwl] = [ 0.0 1.2 3e-09 1.2 {3e-9 + edge!r} 0.0 ]"
    assert alters[2] == f"alter @Vt1[pwl] = [ 0.0 0.0 1e-09 0.0 {1e-9 + edge!r} 1.2 3e-09 1.2 {3e-9 + edge!r} 0.0 ]"
    assert alters[3] == f"alter @Vt0[pwl] = [ 0.0 1.2 1e-09 1.2 {1e-9 + edge!r} 0.0 ]"


def test_sweep_deck_steps_sixteen_codes_in_one_transient(tmp_path):
    production = bench(tmp_path)
    measure = spice.read_measure_block(production.chain_deck)
    deck = trim.sweep_deck(production, spice.PRODUCTION, measure)
    lines = deck.splitlines()

    assert lines[:4] == ["* deltae trim", f".include {tmp_path / 'header.spice'}",
                         f".include {tmp_path / 'cells.spice'}", f".include {tmp_path / 'chain_tb.sp'}"]
    steps = spice.schedule(spice.CODES, repeat=True)
    trans = [line for line in lines if line.startswith("tran ")]
    assert trans == [spice.tran_line(steps[-1][1])]
    assert ["option temp=27.0", "alter Vdd dc=0.8", "alter Vdrv dc=1.2"] == lines[6:9]
    assert not any(line.split()[0] in ("reset", "alterparam", "alter") and "pwl" not in line
                   and line.split()[1:2] not in (["Vdd"], ["Vdrv"])
                   for line in lines if line.split())
    windows = [line for line in lines if line.startswith("let t_end = ")]
    assert windows == [f"let t_end = {spice.number(end)}" for _, end in steps]
    assert 'echo "sweep code=15 det_v=$&det_v ivdd_ma=$&ivdd_ma de_pct=$&de_pct von=$&von"' in lines
    assert 'echo "repeat code=0 det_v=$&det_v ivdd_ma=$&ivdd_ma de_pct=$&de_pct von=$&von"' in lines
    # Each window's vectors are dropped before the next, so a failed measure reads empty
    assert lines.count("unlet det_t det_v t_mid") == 17
    assert lines[-4:] == ["destroy all", f'echo "{spice.END_MARK}"', ".endc", ".end"]


def test_row_deck_has_the_production_circuit(tmp_path):
    production = bench(tmp_path)
    measure = spice.read_measure_block(production.chain_deck)
    sweep = trim.sweep_deck(production, spice.PRODUCTION, measure)
    row = trim.point_deck(production, spice.Point(0.7, 1.08, 85.0), [6, 8], measure)
    assert sweep.split(".control")[0] == row.split(".control")[0]
    assert "option temp=85.0" in row and "alter Vdd dc=0.7" in row
    assert [line for line in row.splitlines() if line.startswith("tran ")] == \
        [spice.tran_line(spice.schedule([6, 8])[-1][1])]
    assert 'echo "repeat' not in row
    with pytest.raises(TrimError, match="do not rise"):
        trim.point_deck(production, spice.PRODUCTION, [8, 6], measure)


def test_repeat_figures_of_the_good_case():
    figures = trim.repeat_figures(case_text("sweep_good.txt"))
    assert figures["repeat_pvdd_pct"] == pytest.approx(0.01, abs=1e-9)
    assert figures["repeat_det_mv"] == pytest.approx(0.03, abs=1e-9)


@pytest.mark.parametrize("edit, expected", [
    # the repeat reading above and below the first one gives the same figures
    (("ivdd_ma=5.0005", "ivdd_ma=4.9995"), (0.01, 0.03)),
    (("det_v=0.112402", "det_v=0.112342"), (0.01, 0.03)),
    (("ivdd_ma=5.0005", "ivdd_ma=5.01"), (0.2, 0.03)),
])
def test_repeat_figures_in_both_directions(edit, expected):
    figures = trim.repeat_figures(case_text("sweep_good.txt").replace(*edit))
    assert figures["repeat_pvdd_pct"] == pytest.approx(expected[0], abs=1e-9)
    assert figures["repeat_det_mv"] == pytest.approx(expected[1], abs=1e-9)


@pytest.mark.parametrize("edit, message", [
    (("repeat code=0", "# repeat code=0"), "holds 0 repeat readings"),
    (("repeat code=0 det_v=0.112402 ivdd_ma=5.0005 de_pct=24.31 von=0.296\n",
      "repeat code=0 det_v=0.112402 ivdd_ma=5.0005 de_pct=24.31 von=0.296\n"
      "repeat code=1 det_v=0.1 ivdd_ma=5 de_pct=24 von=0.2\n"), "holds 2 repeat readings"),
    (("ivdd_ma=5.0005", "ivdd_ma="), "code 0: ivdd_ma is empty"),
    (("det_v=0.112402", "det_v=x"), "det_v is not a number"),
])
def test_repeat_figures_refuse_a_missing_or_bad_reading(edit, message):
    with pytest.raises(TrimError, match=message):
        trim.repeat_figures(case_text("sweep_good.txt").replace(*edit))


# Harmonic measure

KNOWN_WAVE = """* rf_out with known harmonics
Vfirst rf_out n1 sin(0 0.5 2.44e9)
Vsecond n1 n2 sin(0 0.1 4.88e9 0 0 90)
Vthird n2 0 sin(0 0.02 7.32e9 0 0 30)
Rload rf_out 0 50
"""


def needed_lines(block, names):
    """Lines of the measure block that the named figures depend on, in their order."""
    needed = set(names)
    kept = []
    for line in reversed(block):
        if spice.defined_name(line) in needed:
            kept.append(line)
            needed |= set(re.findall(r"[A-Za-z_]\w*", line))
    return kept[::-1]


def test_harmonic_measure_reads_a_known_wave(tmp_path):
    _, _, block = spice.read_measure_block(spice.CHAIN_DECK_PATH)
    names = ("pout_dbm", "h2_dbm", "h3_dbm")
    fields = " ".join(f"{name}=$&{name}" for name in names)
    deck = [KNOWN_WAVE, ".control", spice.tran_line(44e-9), "let t_end = 44n", *needed_lines(block, names),
            f'echo "wave {fields}"', f'echo "{spice.END_MARK}"', ".endc", ".end"]
    text = spice.run_ngspice("\n".join(deck) + "\n", tmp_path, "wave", "set num_threads=1\n", 1, 27.0)

    line, = [line for line in text.splitlines() if line.startswith("wave ")]
    measured = {name: float(value) for name, value in (word.split("=") for word in line.split()[1:])}

    # Peak amplitude A into 50 ohm is A^2/100 W
    for name, amplitude in zip(names, (0.5, 0.1, 0.02)):
        assert measured[name] == pytest.approx(10 * math.log10(1000 * amplitude ** 2 / 100), abs=0.01)


# ngspice log and start-up file

GOOD_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Error: measure  t_on  when(WHEN) : out of interval
Error: &von: no such variable.
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
deltae run complete
"""


def test_log_check_passes_a_complete_run():
    spice.check_log(GOOD_LOG, "run.log", 2, 27.0)


@pytest.mark.parametrize("text, message", [
    (GOOD_LOG + "doAnalyses: TRAN:  Timestep too small; time = 1e-08\n", "Timestep too small"),
    (GOOD_LOG + "Error: no such device or model name vt3\n", "no such device"),
    (GOOD_LOG.replace("deltae run complete", ""), "stopped before the end"),
    (GOOD_LOG.replace("TEMP = 27.000000", "TEMP = 85.000000", 1), "ran at 85 C"),
    (GOOD_LOG + "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", "3 analyses, expected 2"),
])
def test_log_check_refuses_broken_runs(text, message):
    with pytest.raises(TrimError, match=message):
        spice.check_log(text, "run.log", 2, 27.0)


def test_spiceinit_forces_one_thread(tmp_path):
    source = tmp_path / "init"
    source.write_text("set num_threads=4\nosdi /kit/osdi/psp103.osdi\n")
    text = spice.spiceinit_text(source)
    assert text.splitlines()[0] == "set num_threads=1"
    assert "num_threads=4" not in text
    assert f"setcs sourcepath = ( $sourcepath '{ROOT}' )" in text

    source.write_text("set num_threads=1\n")
    with pytest.raises(TrimError, match="psp103"):
        spice.spiceinit_text(source)


# Detector law generator

# Tilt measured at tt, as a realistic set of factors to write and read back
MEASURED_TILT = [1.0264, 1.0228, 1.0184, 1.0159, 1.0112, 1.0088, 1.0060, 1.0042, 1.0000, 0.9989,
                 0.9974, 0.9966, 0.9950, 0.9943, 0.9933, 0.9929]
UNIT_FACTORS = [(code, 1.0) for code in range(16)]


def test_law_is_written_sorted_and_read_back(tmp_path):
    path = tmp_path / "law.csv"
    factors = list(enumerate(MEASURED_TILT))[::-1]
    detector_law.write_law(path, [(0.3, 6.0), (0.1, 2.0), (0.2, 4.1)], factors, "synthetic pairs")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Generated by deltae/detector_law.py from synthetic pairs")
    assert lines[1:5] == ["det_v,pout_mw", "0.1,2", "0.2,4.1", "0.3,6"]
    assert lines[5:8] == ["code,factor", "0,1.0264", "1,1.0228"]
    assert len(lines) == 5 + 1 + 16
    law = trim.load_law(path)
    assert trim.law_power(law, 0.25) == pytest.approx(5.05, abs=1e-12)
    assert law.factors == tuple(MEASURED_TILT)


def test_law_generator_refuses_non_monotonic_pairs(tmp_path):
    with pytest.raises(TrimError, match="not monotonic: det_v 0.2 V gives 4.1 mW and det_v 0.3 V gives 4"):
        detector_law.write_law(tmp_path / "law.csv", [(0.1, 2.0), (0.3, 4.0), (0.2, 4.1)], UNIT_FACTORS, "x")
    with pytest.raises(TrimError, match="read twice"):
        detector_law.write_law(tmp_path / "law.csv", [(0.1, 2.0), (0.1, 2.5)], UNIT_FACTORS, "x")
    with pytest.raises(TrimError, match="not positive"):
        detector_law.write_law(tmp_path / "law.csv", [(0.1, 0.0), (0.2, 2.5)], UNIT_FACTORS, "x")
    assert not (tmp_path / "law.csv").exists()


@pytest.mark.parametrize("factors, message", [
    (UNIT_FACTORS[:15], "15 of 16 codes, missing \\[15\\]"),
    (UNIT_FACTORS + [(4, 1.0)], "code 4 is given twice"),
    (UNIT_FACTORS[:3] + [(3, math.nan)] + UNIT_FACTORS[4:], "factor of code 3 is nan"),
    (UNIT_FACTORS[:3] + [(3, 0.0)] + UNIT_FACTORS[4:], "factor of code 3 is 0"),
])
def test_law_generator_refuses_bad_factors(tmp_path, factors, message):
    with pytest.raises(TrimError, match=message):
        detector_law.write_law(tmp_path / "law.csv", [(0.1, 2.0), (0.2, 4.1)], factors, "x")
    assert not (tmp_path / "law.csv").exists()


def test_law_readings_are_counted():
    pairs = detector_law.parse_pairs(case_text("law_readings.txt"), 4)
    assert sorted(pairs) == [(0.1, 2.0), (0.2, 4.1), (0.3, 6.0), (0.4, 8.5)]
    with pytest.raises(TrimError, match="read 4 law points, expected 6"):
        detector_law.parse_pairs(case_text("law_readings.txt"), 6)


def test_code_readings_of_the_generator():
    readings = detector_law.parse_code_readings(case_text("law_readings.txt"))
    assert sorted(readings) == list(range(16))
    assert readings[0] == (0.1, 2.0)
    assert readings[7] == (0.24, 4.8)
    assert readings[15] == (0.4, 8.0)


def test_factors_of_the_generator():
    text = case_text("law_readings.txt")
    rows = detector_law.law_rows(detector_law.parse_pairs(text, 4))
    factors = dict(detector_law.code_factors(rows, detector_law.parse_code_readings(text)))
    # The law at det_v 0.16 is 2 + 21 x 0.06 = 3.26 mW, read against 3.2 mW
    assert factors[3] == pytest.approx(3.26 / 3.2, rel=1e-12)
    assert factors[5] == pytest.approx(4.1 / 4.0, rel=1e-12)
    assert factors[10] == pytest.approx(1.0, rel=1e-12)
    assert factors[15] == pytest.approx(8.5 / 8.0, rel=1e-12)


def without_line(text, start):
    kept = [line for line in text.splitlines() if not line.startswith(start)]
    assert len(kept) == len(text.splitlines()) - 1
    return "\n".join(kept) + "\n"


@pytest.mark.parametrize("edit, message", [
    (lambda text: without_line(text, "factor code=11 "), "read 15 code points, expected 16, missing \\[11\\]"),
    (lambda text: text + "factor code=5 det_v=0.2 pout_mw=4\n", "code 5 is read twice"),
    (lambda text: text.replace("factor code=4 det_v=0.18", "factor code=4 det_v="), "code 4: a measure failed"),
    (lambda text: text.replace("pout_mw=3.6", "pout_mw=0"), "code 4: pout_mw 0 is not positive"),
    (lambda text: text.replace("det_v=0.40 pout_mw=8.0", "det_v=0.45 pout_mw=8.0"),
     "code 15: det_v = 0.45 V is outside the detector table"),
    (lambda text: text.replace("factor code=2 det_v=0.14 ", "factor code=2 det_v=0.14 pout_mw "),
     "garbled field 'pout_mw'"),
])
def test_generator_refuses_bad_code_readings(edit, message):
    text = edit(case_text("law_readings.txt"))
    with pytest.raises(TrimError, match=message):
        rows = detector_law.law_rows(detector_law.parse_pairs(text, 4))
        detector_law.code_factors(rows, detector_law.parse_code_readings(text))


def test_law_deck_measures_the_sixteen_codes_first(tmp_path):
    measure = spice.read_measure_block(chain_deck(tmp_path, CHAIN_DECK.replace(
        "meas tran det_v", "let pout_mw = 1\nmeas tran det_v")))
    deck = detector_law.law_deck("header", ["cells"], "chain_tb.sp", measure, [0.7, 0.9], [8], None, [None])
    lines = deck.splitlines()
    factors = [line for line in lines if line.startswith('echo "factor ')]
    assert factors == [f'echo "factor code={code} det_v=$&det_v pout_mw=$&pout_mw"' for code in CODES]
    assert lines.index(factors[-1]) < lines.index('echo "law code=8 det_v=$&det_v pout_mw=$&pout_mw"')
    # one stepped transient for the factors, then one for each supply
    trans = [line for line in lines if line.startswith("tran ")]
    assert trans == [spice.tran_line(spice.schedule(spice.CODES)[-1][1])] + \
        [spice.tran_line(spice.schedule([8])[-1][1])] * 2
    assert ["option temp=27.0", "alter Vdd dc=0.8", "alter Vdrv dc=1.2"] == lines[6:9]
    assert "alter Vdd dc=0.7" in lines and "alter Vdd dc=0.9" in lines


def test_tt_header_names_the_typical_models(tmp_path):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    header = spice.tt_header(tmp_path, "method=gear")
    assert "cornerMOShv.lib mos_tt" in header and "cornerCAP.lib cap_typ" in header
    assert ".option seed=1 method=gear" in header.splitlines()
    assert ".temp 27.0" in header and ".param vdd=0.8" in header and ".param vdrv=1.2" in header
    with pytest.raises(TrimError, match="PDK_ROOT"):
        spice.tt_header(tmp_path / "nokit")


# Command line

def run_cli(module, *arguments):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def trim_cli(command, case, *extra):
    return run_cli("deltae.trim", command, "--readings", str(CASES / case),
                   "--law", str(CASES / "law_linear.csv"), "--vdd", "0.8", "--vdrv", "1.2",
                   "--temp", "27", *extra)


def figures(output):
    return dict(line.split(" = ") for line in output.splitlines())


def test_cli_trim_prints_the_figures():
    result = trim_cli("trim", "sweep_good.txt")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"code_chosen": "6", "code_best": "7", "code_error": "1",
                                      "von": "0.016", "de_spread_pp": "0.45",
                                      "code_best_inside": "1", "de_span_pp": "14.4",
                                      "repeat_pvdd_pct": "0.01", "repeat_det_mv": "0.03"}


def test_cli_trimmed_prints_the_row_figures():
    result = trim_cli("trimmed", "sweep_good.txt")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "code_chosen": "6", "pout_dbm": "4.1", "h2_dbm": "-11.2", "h3_dbm": "-25.6", "de_pct": "41.2",
        "von": "0.031", "von_signed": "-0.031", "vpeak": "2.95", "pdc_mw": "9.8", "pae_pct": "33",
        "von_untrimmed": "0.072", "trim_gain_pp": "0.5", "die_shift_mv": "0",
        "repeat_pvdd_pct": "0.01", "repeat_det_mv": "0.03"}


def test_cli_trimmed_reports_a_changed_die(tmp_path):
    good = (CASES / "sweep_good.txt").read_text()
    last = good.rindex("die vth=0.61051")
    case = tmp_path / "shifted.txt"
    case.write_text(good[:last] + "die vth=0.61121" + good[last + len("die vth=0.61051"):])
    result = trim_cli("trimmed", case)
    assert result.returncode == 0, result.stderr
    assert abs(float(figures(result.stdout)["die_shift_mv"]) - 0.7) < 1e-6


def test_cli_trimmed_needs_both_die_checks(tmp_path):
    case = tmp_path / "one_die.txt"
    case.write_text((CASES / "sweep_good.txt").read_text().replace("die vth=0.61051\n", "", 1))
    result = trim_cli("trimmed", case)
    assert result.returncode != 0
    assert "expected 2 'die vth=' line(s), found 1" in result.stderr


BAD_CASES = [
    ("sweep_missing_code.txt", "missing \\[11\\]"),
    ("sweep_nan.txt", "det_v is nan"),
    ("sweep_out_of_table.txt", "code 9: det_v = 1.5 V is outside the detector table"),
    ("sweep_garbled.txt", "garbled field 'ivdd_ma'"),
    ("sweep_zero_current.txt", "code 2: vdd current 0 mA is not positive"),
    ("sweep_duplicate.txt", "code 5 is read twice"),
]


@pytest.mark.parametrize("command, case, message", [
    *[("trim", case, message) for case, message in BAD_CASES],
    *[("trimmed", case, message) for case, message in BAD_CASES],
    ("trim", "sweep_failed_measure.txt", "code 7: de_pct is empty"),
    ("trim", "sweep_failed_end.txt", "code 15: de_pct is empty"),
    ("trimmed", "sweep_untrimmed_failed.txt", "code 8: de_pct is empty"),
    ("trimmed", "sweep_untrimmed_garbled.txt", "de_pct is not a number"),
])
def test_cli_stops_on_bad_readings(command, case, message):
    result = trim_cli(command, case)
    assert result.returncode != 0
    assert result.stdout == ""
    assert re.search(f"^deltae.trim {command}: error: .*{message}", result.stderr), result.stderr


@pytest.mark.parametrize("command", ["trim", "trimmed"])
@pytest.mark.parametrize("case, best, message", REFUSED_CASES)
def test_cli_refuses_untrimmable_dies(command, case, best, message):
    result = trim_cli(command, case)
    assert result.returncode == 1
    assert result.stdout == ""
    assert re.search(f"^deltae.trim {command}: error: .*{message}", result.stderr), result.stderr


@pytest.mark.parametrize("law, chosen, error", [
    ("law_factors_falling.csv", "7", "0"),
    ("law_factors_rising.csv", "5", "2"),
])
def test_cli_applies_the_factors(tmp_path, law, chosen, error):
    result = trim_cli("trim", "sweep_good.txt", "--law", str(CASES / law))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["code_chosen"] == chosen
    assert figures(result.stdout)["code_error"] == error

    # The row is read at the chosen code
    case = tmp_path / "moved.txt"
    case.write_text(case_text("sweep_good.txt").replace("point code=6 ", f"point code={chosen} "))
    result = trim_cli("trimmed", case, "--law", str(CASES / law))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["code_chosen"] == chosen
    assert figures(result.stdout)["trim_gain_pp"] == "0.5"


@pytest.mark.parametrize("command", ["trim", "trimmed"])
@pytest.mark.parametrize("old, new, message", [
    (FACTOR_SECTION, "", "no code,factor section"),
    ("\n11,1\n", "\n", "missing \\[11\\]"),
    ("\n3,1\n", "\n3,0\n", "factor of code 3 is 0"),
])
def test_cli_stops_on_a_bad_factor_table(tmp_path, command, old, new, message):
    result = trim_cli(command, "sweep_good.txt", "--law", str(factor_table(tmp_path, old, new)))
    assert result.returncode == 1
    assert result.stdout == ""
    assert re.search(f"^deltae.trim {command}: error: .*{message}", result.stderr), result.stderr


def test_cli_trims_a_detector_just_above_its_resolution():
    result = trim_cli("trim", "sweep_detector_above.txt")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["code_chosen"] == "7"
    assert figures(result.stdout)["code_best"] == "7"


def test_cli_trimmed_refuses_unexpected_row_codes():
    result = trim_cli("trimmed", "sweep_wrong_point.txt")
    assert result.returncode != 0
    assert "row readings hold codes [9], expected only [6, 8]" in result.stderr


def test_cli_needs_the_corner_point():
    result = run_cli("deltae.trim", "trim", "--readings", str(CASES / "sweep_good.txt"),
                     "--law", str(CASES / "law_linear.csv"))
    assert result.returncode != 0
    assert "SIGNOFF_VDD is not set" in result.stderr


def test_cli_without_a_spiceinit_fails_before_ngspice(tmp_path):
    for name in ("header.spice", "cells.spice", "chain_tb.sp"):
        (tmp_path / name).write_text("* empty\n")
    result = run_cli("deltae.trim", "trim", "--workdir", str(tmp_path / "run"),
                     "--header", str(tmp_path / "header.spice"),
                     "--netlist", str(tmp_path / "cells.spice"),
                     "--testbench", str(tmp_path / "chain_tb.sp"),
                     "--deck", str(chain_deck(tmp_path)),
                     "--spiceinit", str(tmp_path / "none"),
                     "--law", str(CASES / "law_linear.csv"), "--vdd", "0.8", "--vdrv", "1.2",
                     "--temp", "27")
    assert result.returncode != 0
    assert "none does not exist" in result.stderr


def test_law_cli_writes_a_table(tmp_path):
    output = tmp_path / "law.csv"
    result = run_cli("deltae.detector_law", "--readings", str(CASES / "law_readings.txt"),
                     "--output", str(output), "--supplies", "0.7,0.9", "--codes", "0,15")
    assert result.returncode == 0, result.stderr
    law = trim.load_law(output)
    assert list(law[0]) == [0.1, 0.2, 0.3, 0.4]
    assert law.factors[5] == pytest.approx(1.025, abs=1e-9)
    assert "factors at vdd 0.8 V and codes 0 to 15" in output.read_text().splitlines()[0]


def test_law_cli_refuses_fifteen_codes(tmp_path):
    readings = tmp_path / "readings.txt"
    readings.write_text(without_line(case_text("law_readings.txt"), "factor code=0 "))
    result = run_cli("deltae.detector_law", "--readings", str(readings), "--output", str(tmp_path / "law.csv"),
                     "--supplies", "0.7,0.9", "--codes", "0,15")
    assert result.returncode != 0
    assert "read 15 code points, expected 16, missing [0]" in result.stderr
    assert not (tmp_path / "law.csv").exists()


def test_law_cli_refuses_a_short_run(tmp_path):
    result = run_cli("deltae.detector_law", "--readings", str(CASES / "law_readings.txt"),
                     "--output", str(tmp_path / "law.csv"), "--supplies", "0.7,0.8,0.9",
                     "--codes", "0,15")
    assert result.returncode != 0
    assert "read 4 law points, expected 6" in result.stderr
    assert not (tmp_path / "law.csv").exists()


# 16-code table

def table_text(peak_von):
    lines = []
    for line in case_text("sweep_good.txt").splitlines():
        if line.startswith("sweep code="):
            code = int(line.split()[1].split("=")[1])
            von = peak_von + 0.3 * abs(code - 7)
            lines.append(line.replace("sweep ", "table ").replace(f" von={line.split('von=')[1]}",
                         f" von_signed={von:+.3f} bank_loss_pct=1.0 pout_dbm=4.0"))
    return "\n".join(lines) + "\n"


def test_code_table_says_whether_the_peak_is_at_zvs():
    off = code_table.table(table_text(1.2), CASES / "law_linear.csv")
    assert "does not sit at ZVS: v_on at code 7 is +1.200 V" in off
    assert "the smallest over all codes is +1.200 V at code 7" in off
    at = code_table.table(table_text(0.05), CASES / "law_linear.csv")
    assert "sits at ZVS: v_on at code 7 is +0.050 V" in at
    assert at.count("\n   7  ") == 1


def test_code_table_uses_the_factors(tmp_path):
    text = code_table.table(table_text(1.2), CASES / "law_factors_falling.csv")
    assert "The procedure picks code 7 from the detector" in text
    with pytest.raises(TrimError, match="no code,factor section"):
        code_table.table(table_text(1.2), factor_table(tmp_path, FACTOR_SECTION, ""))


def test_code_table_refuses_a_missing_code():
    text = "\n".join(line for line in table_text(1.2).splitlines() if "code=4 " not in line)
    with pytest.raises(TrimError, match="missing"):
        code_table.table(text, CASES / "law_linear.csv")


# Stuck bank bits

BANK_CURRENT_MA = 5 + 0.05 * CODES


def healthy_estimate(vertex):
    return 40 - 0.3 * (CODES - vertex) ** 2


def healthy_det_v(vertex):
    # law_linear.csv gives 10 mW per volt of det_v, and the sweep runs at 0.8 V
    return healthy_estimate(vertex) * 0.8 * BANK_CURRENT_MA / 1000


def effective_code(code, bit, stuck_on):
    return code | (1 << bit) if stuck_on else code & ~(1 << bit)


def readings_of(det_v, ivdd_ma, de_pct, sources=CODES):
    return {int(code): {"det_v": float(det_v[source]), "ivdd_ma": float(ivdd_ma[source]),
                        "de_pct": float(de_pct[source]), "von": 0.1}
            for code, source in zip(CODES, sources)}


def stuck_die(vertex, bit, stuck_on):
    sources = [effective_code(code, bit, stuck_on) for code in CODES]
    return readings_of(healthy_det_v(vertex), BANK_CURRENT_MA, healthy_estimate(vertex), sources)


def sweep_lines(readings):
    lines = []
    for code in CODES:
        fields = " ".join(f"{name}={readings[code][name]!r}" for name in trim.SWEEP_NAMES)
        lines.append(f"sweep code={code} {fields}\n")
    return "".join(lines)


def second_peak_message(peak, second, valley):
    return (f"the efficiency estimate peaks at code {peak} and again at code {second}, which stands "
            f"[0-9.]+ points above the valley at code {valley}, more than the detector's "
            f"resolution of [0-9.]+ points there \\(stuck bank bit\\)")


@pytest.mark.parametrize("bit, stuck_on, vertex, peak, second, valley", [
    (1, False, 6.3, 5, 7, 6),
    (1, True, 6.3, 4, 1, 2),
    (1, False, 8.6, 9, 14, 13),
    (1, True, 8.6, 8, 10, 9),
    (2, False, 6.3, 8, 12, 11),
    (2, True, 6.3, 2, 6, 4),
    (2, False, 8.6, 9, 13, 11),
    (2, True, 8.6, 3, 7, 4),
    (3, False, 6.3, 6, 14, 8),
    (3, True, 6.3, 0, 8, 7),
    (3, False, 8.6, 7, 15, 8),
    (3, True, 8.6, 1, 9, 7),
])
def test_stuck_bank_bit_is_refused(bit, stuck_on, vertex, peak, second, valley):
    readings = stuck_die(vertex, bit, stuck_on)
    with pytest.raises(TrimError, match=second_peak_message(peak, second, valley)):
        trim.procedure_code(readings, trim.load_law(CASES / "law_linear.csv"), 0.8)


@pytest.mark.parametrize("stuck_on, vertex, chosen, best", [
    (False, 6.3, 7, 6),
    (True, 6.3, 6, 7),
    (False, 8.6, 9, 8),
    (True, 8.6, 8, 9),
])
def test_stuck_lowest_bit_leaves_plateaus_and_is_trimmed(stuck_on, vertex, chosen, best):
    readings = stuck_die(vertex, 0, stuck_on)
    assert trim.procedure_code(readings, trim.load_law(CASES / "law_linear.csv"), 0.8) == chosen

    reachable = sorted({effective_code(code, 0, stuck_on) for code in CODES})
    assert max(reachable, key=lambda code: healthy_estimate(vertex)[code]) == best
    assert effective_code(chosen, 0, stuck_on) == best


def test_bit_three_stuck_off_at_optimum_seven_is_refused():
    readings = stuck_die(7.0, 3, False)
    law = trim.load_law(CASES / "law_linear.csv")

    # Codes 8 and 9 read as 0 and 1 and drag the parabola three codes low
    estimates = trim.sweep_estimates(readings, law, 0.8)
    assert int(np.argmax(estimates)) == 7
    assert trim.pick_code(estimates) == 4

    message = ("the efficiency estimate peaks at code 7 and again at code 15, which stands 14.7 points "
               "above the valley at code 8, more than the detector's resolution of 0.25 points there "
               "(stuck bank bit)")
    with pytest.raises(TrimError, match=re.escape(message)):
        trim.procedure_code(readings, law, 0.8)


@pytest.mark.parametrize("vertex, chosen", [(6.3, 6), (8.6, 9)])
def test_ripple_under_the_resolution_is_trimmed(vertex, chosen):
    det_v = healthy_det_v(vertex) + 0.2e-3 * (-1.0) ** CODES
    readings = readings_of(det_v, BANK_CURRENT_MA, healthy_estimate(vertex))
    assert trim.procedure_code(readings, trim.load_law(CASES / "law_linear.csv"), 0.8) == chosen


def test_flat_detector_with_jitter_is_refused():
    det_v = 0.17 + 2e-3 * (CODES % 2)
    readings = readings_of(det_v, np.full(16, 5.3), healthy_estimate(7.0))

    # 2 mV against 1 mV, each 0.2358 points at 5.3 mA and 0.8 V
    message = ("the efficiency estimate peaks at code 1 and again at code 3, which stands 0.472 points "
               "above the valley at code 2, more than the detector's resolution of 0.236 points there")
    with pytest.raises(TrimError, match=re.escape(message)):
        trim.procedure_code(readings, trim.load_law(CASES / "law_linear.csv"), 0.8)


# 20 mW per volt above 50 mV, where every reading below lies
SLOPED_LAW = "det_v,pout_mw\n0.01,0.05\n0.05,0.25\n0.5,9.25\n"
SLOPED_VDD = 0.9


def sloped_law(tmp_path):
    factors = trim.load_law(CASES / "law_factors_falling.csv").factors
    path = tmp_path / "law.csv"
    path.write_text(SLOPED_LAW + "code,factor\n"
                    + "".join(f"{code},{factor!r}\n" for code, factor in enumerate(factors)))
    return trim.load_law(path)


def bumped_sweep(law, second, valley, height):
    """Healthy sweep whose code second stands height resolutions above the code valley."""
    factors = np.array(law.factors)
    resolution = 100 * 20e-3 / (factors * SLOPED_VDD * BANK_CURRENT_MA)
    allowed = max(resolution[second], resolution[valley])
    estimates = healthy_estimate(6.3)
    estimates[valley] = estimates[second] - height * allowed

    det_v = np.interp(estimates * factors * SLOPED_VDD * BANK_CURRENT_MA / 100, law.pout_mw, law.det_v)
    assert np.all(det_v > 0.051)
    readings = readings_of(det_v, BANK_CURRENT_MA, healthy_estimate(6.3))
    assert np.allclose(trim.sweep_estimates(readings, law, SLOPED_VDD), estimates, rtol=0, atol=1e-9)
    return readings, allowed


@pytest.mark.parametrize("second, valley", [(11, 10), (2, 3)])
def test_second_peak_just_under_the_resolution_is_trimmed(tmp_path, second, valley):
    law = sloped_law(tmp_path)
    readings, _ = bumped_sweep(law, second, valley, 0.95)
    assert trim.procedure_code(readings, law, SLOPED_VDD) == 6


@pytest.mark.parametrize("second, valley", [(11, 10), (2, 3)])
def test_second_peak_just_over_the_resolution_is_refused(tmp_path, second, valley):
    law = sloped_law(tmp_path)
    readings, allowed = bumped_sweep(law, second, valley, 1.05)
    with pytest.raises(TrimError, match=second_peak_message(6, second, valley)) as refusal:
        trim.procedure_code(readings, law, SLOPED_VDD)

    standing, resolution = re.search(r"stands ([0-9.]+) points .* resolution of ([0-9.]+) points",
                                     str(refusal.value)).groups()
    assert float(standing) == pytest.approx(1.05 * allowed, rel=5e-3)
    assert float(resolution) == pytest.approx(allowed, rel=5e-3)


@pytest.mark.parametrize("command", ["trim", "trimmed"])
def test_cli_refuses_a_stuck_bank_bit(tmp_path, monkeypatch, capsys, command):
    for name in [name for name in os.environ if name.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)
    case = tmp_path / "stuck.txt"
    case.write_text(sweep_lines(stuck_die(7.0, 3, False)))

    status = trim.main([command, "--readings", str(case), "--law", str(CASES / "law_linear.csv"),
                        "--vdd", "0.8", "--vdrv", "1.2", "--temp", "27"])
    output = capsys.readouterr()
    assert status == 1
    assert output.out == ""
    assert output.err.startswith(f"deltae.trim {command}: error: the efficiency estimate peaks at "
                                 f"code 7 and again at code 15, which stands 14.7 points above the "
                                 f"valley at code 8")


# A die that moved during the search

GOOD_REPEAT = "repeat code=0 det_v=0.112402 ivdd_ma=5.0005"


def moved_case(tmp_path, det_v, ivdd_ma):
    """sweep_good.txt with its repeat of code 0 (first read at 112.372 mV and 5 mA) replaced."""
    text = case_text("sweep_good.txt")
    assert GOOD_REPEAT in text
    case = tmp_path / "moved.txt"
    case.write_text(text.replace(GOOD_REPEAT, f"repeat code=0 det_v={det_v} ivdd_ma={ivdd_ma}"))
    return case


@pytest.mark.parametrize("command", ["trim", "trimmed"])
@pytest.mark.parametrize("det_v, ivdd_ma, readings", [
    # the review's case: 20 % below in current, 31 mV below in the detector
    (0.081372, 4.0, "det_v 81.37 mV against 112.4 mV first and ivdd_ma 4 mA against 5 mA first"),
    # the detector alone, 1.1 mV either way
    (0.113472, 5.0005, "det_v 113.5 mV against 112.4 mV first"),
    (0.111272, 5.0005, "det_v 111.3 mV against 112.4 mV first"),
    # the current alone, 0.12 % either way
    (0.112402, 5.006, "ivdd_ma 5.006 mA against 5 mA first"),
    (0.112402, 4.994, "ivdd_ma 4.994 mA against 5 mA first"),
])
def test_a_die_that_moved_is_refused(tmp_path, command, det_v, ivdd_ma, readings):
    result = run_cli("deltae.trim", command, "--readings", str(moved_case(tmp_path, det_v, ivdd_ma)),
                     "--law", str(CASES / "law_linear.csv"), "--vdd", "0.8", "--vdrv", "1.2",
                     "--temp", "27")
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith(f"deltae.trim {command}: error: code 0 read again at the end of "
                                    f"the search gives ")
    assert readings in result.stderr
    assert "beyond the tester's resolution of 1 mV and 0.1 % of the current, so the die moved " \
           "during the search and its code is refused" in result.stderr


@pytest.mark.parametrize("command", ["trim", "trimmed"])
def test_a_repeat_just_inside_the_tolerance_is_accepted(tmp_path, command):
    # 0.95 mV and 0.09 % above the first reading
    case = moved_case(tmp_path, 0.113322, 5.0045)
    result = run_cli("deltae.trim", command, "--readings", str(case), "--law",
                     str(CASES / "law_linear.csv"), "--vdd", "0.8", "--vdrv", "1.2", "--temp", "27")
    assert result.returncode == 0, result.stderr
    assert "repeat_det_mv = 0.95" in result.stdout
    assert "repeat_pvdd_pct = 0.09" in result.stdout


@pytest.mark.parametrize("command", ["trim", "trimmed"])
def test_a_search_without_its_repeat_is_refused(tmp_path, command):
    case = tmp_path / "no_repeat.txt"
    case.write_text(case_text("sweep_good.txt").replace(GOOD_REPEAT, "# repeat dropped"))
    result = run_cli("deltae.trim", command, "--readings", str(case), "--law",
                     str(CASES / "law_linear.csv"), "--vdd", "0.8", "--vdrv", "1.2", "--temp", "27")
    assert result.returncode == 1
    assert "the search holds 0 repeat readings, expected one" in result.stderr
