import re
import subprocess
import sys
from pathlib import Path

import pytest

from deltae import diff, spice

CASES = Path(__file__).parent / "cases"
LAW = CASES / "law_linear.csv"


def run_cli(case, *extra):
    return subprocess.run([sys.executable, "-m", "deltae.diff", "trimmed", "--readings", str(case),
                           "--law", str(LAW), "--vdd", "0.9", "--vdrv", "1.32", "--temp", "0", *extra],
                          capture_output=True, text=True, cwd=spice.ROOT)


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


@pytest.mark.parametrize("balance_db, balance_deg, off_db, off_deg", [
    (0.4, 186.0, 0.4, 6.0),
    (-0.4, 174.0, 0.4, 6.0),
    (1.5, 180.0, 1.5, 0.0),
])
def test_balance_is_taken_both_ways(balance_db, balance_deg, off_db, off_deg):
    figures = diff.balance({"balance_db": balance_db, "balance_deg": balance_deg})
    assert figures["balance_db_off"] == pytest.approx(off_db)
    assert figures["balance_deg_off"] == pytest.approx(off_deg)


def point_readings(worst_code, other_code):
    values = {name: 1.0 for name in diff.POINT_NAMES}
    readings = {code: dict(values) for code in (0, 7, 15)}
    readings[worst_code]["vdg_switch"] = 2.5
    readings[other_code]["vdg_switch"] = 1.2
    readings[worst_code]["stack_min"] = 0.2
    readings[other_code]["stack_min"] = 0.4
    return readings


@pytest.mark.parametrize("worst, other", [(0, 15), (15, 0)])
def test_device_voltages_are_the_worst_over_the_codes(worst, other):
    figures = diff.point_figures(point_readings(worst, other), 7)
    assert figures["vdg_switch"] == 2.5
    assert figures["stack_min"] == 0.2
    assert figures["pout_dbm"] == 1.0


def test_point_figures_carry_the_suffix():
    figures = diff.point_figures(point_readings(0, 15), 7, "_high")
    assert figures["vdg_switch_high"] == 2.5
    assert "vdg_switch" not in figures


def test_point_figures_refuse_a_missing_or_stray_code():
    readings = point_readings(0, 15)
    del readings[15]
    with pytest.raises(spice.SpiceError, match="code 15 was not read"):
        diff.point_figures(readings, 7)
    readings = point_readings(0, 15)
    readings[8] = dict(readings[7])
    with pytest.raises(spice.SpiceError, match=r"codes \[8\]"):
        diff.point_figures(readings, 7)


def test_rows_run_at_both_supplies_at_the_corner():
    corner = spice.Point(vdd=0.7, vdrv=1.08, temp=85.0)
    (low_suffix, low), (high_suffix, high) = diff.row_points(corner)
    assert (low_suffix, low) == ("", spice.Point(vdd=0.8, vdrv=1.08, temp=85.0))
    assert (high_suffix, high) == ("_high", spice.Point(vdd=0.9, vdrv=1.08, temp=85.0))


def test_command_of_the_good_case():
    result = run_cli(CASES / "diff_good.txt")
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["code_chosen"] == 6
    assert figures["code_best"] == 7
    assert figures["code_error"] == 1
    assert figures["repeat_pvdd_pct"] == pytest.approx(0.01)
    # code 0 holds the switch's and the bank's largest voltages, code 15 the stack's
    assert figures["vdg_switch"] == pytest.approx(1.62)
    assert figures["vds_bank_off"] == pytest.approx(1.71)
    assert figures["vds_cascode"] == pytest.approx(1.36)
    assert figures["stack_min"] == pytest.approx(0.27)
    assert figures["h2_dbm"] == pytest.approx(-45.5)
    assert figures["h2_dbm_high"] == pytest.approx(-43.5)
    assert figures["vdg_switch_high"] == pytest.approx(1.82)
    assert figures["balance_deg_off"] == pytest.approx(3.5)


@pytest.mark.parametrize("old, new, message", [
    (r"^point_high code=6 .*\n", "", "code 6 was not read"),
    (r"^point code=15 .*\n", "", "code 15 was not read"),
    (r"h2_dbm=-45.5", "h2_dbm=", "h2_dbm is empty"),
    (r"^repeat .*\n", "", "0 repeat readings"),
    (r"^sweep code=9 .*\n", "", "missing \\[9\\]"),
    (r"(point code=6 .*)vdg_switch=1.45", r"\1vdg_switch=high", "vdg_switch is not a number"),
])
def test_command_stops_on_bad_readings(tmp_path, old, new, message):
    text = (CASES / "diff_good.txt").read_text()
    broken, count = re.subn(old, new, text, count=1, flags=re.MULTILINE)
    assert count == 1
    case = tmp_path / "case.txt"
    case.write_text(broken)
    result = run_cli(case)
    assert result.returncode == 1
    assert result.stdout == ""
    assert re.search(f"^deltae.diff trimmed: error: .*{message}", result.stderr), result.stderr


def test_command_without_a_law_fails(tmp_path):
    result = run_cli(CASES / "diff_good.txt", "--law", str(tmp_path / "none.csv"))
    assert result.returncode == 1
    assert "does not exist" in result.stderr


def test_row_deck_echoes_the_pair_figures():
    measure = spice.read_measure_block(diff.DECK_PATH)
    bench = spice.Bench(header=Path("header.spice"), netlist=Path("cells.spice"),
                        testbench=diff.TESTBENCH_PATH, chain_deck=diff.DECK_PATH)
    deck = diff.point_deck(bench, spice.Point(vdd=0.9, vdrv=1.32, temp=0.0), [0, 7, 15], measure)
    echoes = [line for line in deck.splitlines() if line.startswith('echo "point ')]
    assert len(echoes) == 3
    for line in echoes:
        fields = [word.split("=")[0] for word in line.strip('"').split()[3:]]
        assert fields == list(diff.POINT_NAMES)


# A die that moved during the production search

@pytest.mark.parametrize("det_v, ivdd_ma, accepted", [
    (0.081372, 4.0, False),
    (0.113472, 5.0005, False),
    (0.111272, 5.0005, False),
    (0.112402, 5.006, False),
    (0.112402, 4.994, False),
    (0.113322, 5.0045, True),
])
def test_the_pair_refuses_a_die_that_moved(tmp_path, det_v, ivdd_ma, accepted):
    text = (CASES / "diff_good.txt").read_text()
    repeat = "repeat code=0 det_v=0.112402 ivdd_ma=5.0005"
    assert repeat in text
    case = tmp_path / "moved.txt"
    case.write_text(text.replace(repeat, f"repeat code=0 det_v={det_v} ivdd_ma={ivdd_ma}"))
    result = run_cli(case)
    if accepted:
        assert result.returncode == 0, result.stderr
        return
    assert result.returncode == 1
    assert result.stdout == ""
    assert re.search(r"^deltae.diff trimmed: error: code 0 read again at the end of the search "
                     r"gives det_v .* so the die moved during the search and its code is refused",
                     result.stderr), result.stderr
