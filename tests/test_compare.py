import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from deltae import compare, spice, trim  # noqa: E402
from deltae.compare import CompareError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 0.8
DIE = "die vth=0.61051"

# the rest of the figures, the same at every code
OTHERS = {"pout_dbm": 4.1, "h2_dbm": -11.2, "h3_dbm": -25.6, "vpeak": 2.95, "pdc_mw": 9.8,
          "pae_pct": 33.0, "vdg_sw": 2.4, "vgs_sw": 1.1, "vds_bank_off": 1.9, "vds_drv": 0.6,
          "vgd_drv": 0.7, "vds_cas": 1.5, "vgd_cas": 1.3, "vstack_min": 0.05}

MEASURE = (["save v(rf_out)"],
           ["dc Vrep_g 0.2 1.2 1m", "let irep = -i(Vrep_d)", "meas dc vth when irep=1.111u"],
           ["let t_mid = t_end - 10/2.44e9",
            "meas tran det_v avg v(det_p) from=$&t_mid to=$&t_end",
            "let ivdd_ma = 1"])


def tolerance(label):
    return next(item for item in compare.TOLERANCES if item.label == label)


def good_readings():
    """sweep_good.txt with every other figure filled in: procedure's code 6, best code 7."""
    readings = spice.parse_readings((CASES / "sweep_good.txt").read_text(), "sweep", trim.SWEEP_NAMES)
    return {code: {**values, **OTHERS} for code, values in readings.items()}


def line(tag, code, values):
    return f"{tag} code={code} " + " ".join(f"{name}={values[name]!r}" for name in compare.NAMES)


def stepped_text(readings, repeat=None):
    lines = [DIE] + [line("sweep", code, readings[code]) for code in sorted(readings)]
    lines.append(line("repeat", 0, repeat or readings[0]))
    return "\n".join(lines) + "\n"


def reference_texts(readings):
    return {code: f"{DIE}\n{line('sweep', code, values)}\n" for code, values in readings.items()}


def law():
    return trim.load_law(CASES / "law_linear.csv")


def run(new, reference=None, codes=spice.CODES, repeat=None):
    texts = reference_texts(reference or good_readings())
    return compare.compare(stepped_text(new, repeat), texts, codes, law(), VDD, "tt own")


def moved(readings, code, name, amount):
    changed = {key: dict(values) for key, values in readings.items()}
    changed[code][name] += amount
    return changed


# Differences against the tolerances

@pytest.mark.parametrize("new, reference, met", [
    (0.10029, 0.1, True), (0.10031, 0.1, False),
    (0.09971, 0.1, True), (0.09969, 0.1, False),
])
def test_det_v_is_held_to_three_tenths_of_a_millivolt(new, reference, met):
    limit = tolerance("det_v")
    value = compare.difference(limit, new, reference)
    assert value == pytest.approx(1000 * (new - reference), abs=1e-9)
    assert compare.within(limit, compare.Worst(value, 0, "det_v")) is met


def test_percentages_are_of_the_reference_in_both_orders():
    limit = tolerance("ivdd")
    # 0.502 % of 10 mA, but 0.4995 % of the larger reading
    larger_new = compare.difference(limit, 10.0502, 10.0)
    larger_reference = compare.difference(limit, 10.0, 10.0502)
    assert larger_new == pytest.approx(0.502, abs=1e-9)
    assert larger_reference == pytest.approx(-100 * 0.0502 / 10.0502, abs=1e-9)
    assert not compare.within(limit, compare.Worst(larger_new, 0, "ivdd_ma"))
    assert compare.within(limit, compare.Worst(larger_reference, 0, "ivdd_ma"))


@pytest.mark.parametrize("label, name", [("ivdd", "ivdd_ma"), ("pdc", "pdc_mw")])
@pytest.mark.parametrize("new, met", [(10.049, True), (10.051, False), (9.951, True), (9.949, False)])
def test_currents_and_powers_are_held_to_half_a_percent(label, name, new, met):
    limit = tolerance(label)
    value = compare.difference(limit, new, 10.0)
    assert value == pytest.approx(10 * (new - 10.0), abs=1e-9)
    assert compare.within(limit, compare.Worst(value, 0, name)) is met


@pytest.mark.parametrize("label, new, reference, met", [
    ("de, pae", 10.15, 10.0, True),
    ("de, pae", 40.0, 40.21, False),
    ("pout", 4.04, 4.0, True),
    ("pout", 3.94, 4.0, False),
    ("h2, h3", -20.45, -20.0, True),
    ("h2, h3", -19.45, -20.0, False),
    ("de", 40.0, 40.19, True),
    ("de", 40.0, 40.21, False),
    ("voltages", 1.0095, 1.0, True),
    ("voltages", 0.9895, 1.0, False),
])
def test_absolute_tolerances(label, new, reference, met):
    limit = tolerance(label)
    value = compare.difference(limit, new, reference)
    assert (value > 0) is (new > reference)
    assert compare.within(limit, compare.Worst(value, 0, limit.names[0])) is met


def test_every_reading_has_one_tolerance_of_each_kind():
    searched = [name for limit in compare.SEARCH_TOLERANCES for name in limit.names]
    assert searched == ["det_v", "ivdd_ma", "de_pct"]
    rows = [name for limit in compare.ROW_TOLERANCES for name in limit.names]
    assert sorted(rows) == sorted(set(compare.NAMES) - {"det_v", "ivdd_ma"})


def test_a_zero_reference_gives_no_percentage():
    with pytest.raises(CompareError, match="reads 0"):
        compare.difference(tolerance("ivdd"), 1.0, 0.0)


# Worst case

@pytest.mark.parametrize("first, second, code, value", [
    (0.2e-3, -0.25e-3, 9, -0.25),
    (-0.25e-3, 0.2e-3, 3, -0.25),
    (0.25e-3, -0.2e-3, 3, 0.25),
])
def test_worst_difference_names_its_code(first, second, code, value):
    reference = good_readings()
    new = moved(moved(reference, 3, "det_v", first), 9, "det_v", second)
    found = compare.worst(tolerance("det_v"), new, reference, spice.CODES)
    assert (found.code, found.name) == (code, "det_v")
    assert found.value == pytest.approx(value, abs=1e-6)


def test_worst_voltage_names_the_device():
    reference = good_readings()
    new = moved(moved(reference, 2, "vds_cas", -0.004), 8, "vgd_cas", 0.006)
    found = compare.worst(tolerance("voltages"), new, reference, compare.CHAIN_CODES)
    assert (found.code, found.name) == (8, "vgd_cas")
    assert found.value == pytest.approx(6.0, abs=1e-6)
    assert compare.worst_cell(tolerance("voltages"), found) == "+6.00 vgd_cas @8"
    assert compare.worst_cell(tolerance("voltages"), found, "chain") == "+6.00 vgd_cas chain @8"
    # a device voltage of a code that the chain does not step is no row's figure
    found = compare.worst(tolerance("voltages"), moved(reference, 11, "vgd_cas", 0.02),
                          reference, compare.CHAIN_CODES)
    assert found.value == 0


# Whole comparison

def test_identical_runs_meet_everything():
    result = run(good_readings())
    assert result.chosen == (6, 6)
    assert result.best == (7, 7)
    assert result.missed == []
    assert result.repeat == (0.0, 0.0)
    assert all(found.value == 0 for found in result.worsts.values())


def test_det_v_over_its_tolerance_is_missed_at_its_code():
    result = run(moved(good_readings(), 5, "det_v", 0.31e-3))
    assert result.missed == ["det_v"]
    assert result.worsts["det_v"].code == 5

    assert run(moved(good_readings(), 5, "det_v", 0.29e-3)).missed == []


def with_peak(vertex):
    readings = good_readings()
    for code, values in readings.items():
        values["de_pct"] = 40 - 0.1 * (code - vertex) ** 2
    return readings


def test_a_moved_best_code_is_missed():
    # efficiency within 0.17 point at every code, yet the pick moves from 6 to 7
    result = run(with_peak(6.45), with_peak(6.55))
    assert result.best == (6, 7)
    assert "best code" in result.missed
    assert "de, pae" not in result.missed


def test_repeat_figures_are_printed_not_judged():
    repeat = dict(good_readings()[0])
    repeat["ivdd_ma"] *= 1.001
    repeat["det_v"] -= 0.2e-3
    result = run(good_readings(), repeat=repeat)
    assert result.repeat == pytest.approx((0.1, 0.2), abs=1e-9)
    assert result.missed == []


def test_a_die_refused_by_both_runs_agrees_and_says_why():
    readings = spice.parse_readings((CASES / "sweep_estimate_rising.txt").read_text(), "sweep",
                                    trim.SWEEP_NAMES)
    readings = {code: {**values, **OTHERS} for code, values in readings.items()}
    result = run(readings, readings)
    assert result.chosen == ("refused", "refused")
    assert result.best == (15, 15)
    assert result.missed == []
    assert len(result.notes) == 2 and "end code 15" in result.notes[0]

    result = run(good_readings(), readings)
    assert result.chosen == (6, "refused")
    assert "procedure's code" in result.missed


def test_a_few_codes_compare_no_search():
    readings = {code: good_readings()[code] for code in (0, 7, 15)}
    result = compare.compare(stepped_text(readings), reference_texts(readings), [0, 7, 15], law(), VDD, "tt")
    assert result.chosen is None and result.missed == []


# Readings that must fail

def test_an_empty_field_fails():
    text = stepped_text(good_readings()).replace("vgd_cas=1.3 ", "vgd_cas= ", 1)
    with pytest.raises(CompareError, match="vgd_cas is empty"):
        compare.stepped_readings(text, spice.CODES, "tt")


def test_a_garbled_field_fails():
    text = stepped_text(good_readings()).replace("h2_dbm=-11.2", "h2_dbm=-11.2.0", 1)
    with pytest.raises(CompareError, match="h2_dbm is not a number"):
        compare.stepped_readings(text, spice.CODES, "tt")


def test_a_missing_figure_fails():
    text = stepped_text(good_readings()).replace(" pae_pct=33.0", "", 1)
    with pytest.raises(CompareError, match="missing \\['pae_pct'\\]"):
        compare.stepped_readings(text, spice.CODES, "tt")


def test_a_missing_code_fails():
    readings = good_readings()
    del readings[12]
    with pytest.raises(CompareError, match="expected"):
        compare.stepped_readings(stepped_text(readings), spice.CODES, "tt")
    texts = reference_texts(good_readings())
    texts[12] = f"{DIE}\n"
    with pytest.raises(CompareError, match="code 12"):
        compare.compare(stepped_text(good_readings()), texts, spice.CODES, law(), VDD, "tt")


def test_a_reference_run_of_the_wrong_code_fails():
    texts = reference_texts(good_readings())
    texts[4] = texts[5]
    with pytest.raises(CompareError, match="read codes \\[5\\], expected \\[4\\]"):
        compare.compare(stepped_text(good_readings()), texts, spice.CODES, law(), VDD, "tt")


def test_a_missing_repeat_fails():
    text = "\n".join(item for item in stepped_text(good_readings()).splitlines()
                     if not item.startswith("repeat"))
    with pytest.raises(CompareError, match="repeat"):
        compare.compare(text, reference_texts(good_readings()), spice.CODES, law(), VDD, "tt")


def test_another_die_fails():
    texts = reference_texts(good_readings())
    texts[3] = texts[3].replace(DIE, "die vth=0.61062")
    with pytest.raises(CompareError, match="different dies"):
        compare.compare(stepped_text(good_readings()), texts, spice.CODES, law(), VDD, "tt")


def test_a_failed_run_fails_the_table(capsys):
    point = spice.PRODUCTION
    jobs = {compare.Job("tt", "own", "stepped", None, "", "", 2, (27.0, 27.0)):
            compare.Outcome(stepped_text(good_readings()), 60.0)}
    for code, text in reference_texts(good_readings()).items():
        outcome = compare.Outcome(text, 20.0)
        if code == 9:
            outcome = compare.Outcome(None, 3.0, "ngspice: timestep too small")
        jobs[compare.Job("tt", "own", "reference", code, "", "", 2, (27.0, 27.0))] = outcome
    row = compare.evaluate("tt", ["own"], point, spice.CODES, jobs, law())
    assert row.comparison is None
    assert row.errors == ["tt own code_09: ngspice: timestep too small"]
    assert row.reference_seconds == pytest.approx(15 * 20.0 + 3.0)

    assert compare.report([row], [], spice.CODES, "") is False
    output = capsys.readouterr().out
    assert "failed" in output and "does not pass" in output


def test_a_clean_table_passes(capsys):
    row = compare.Row("tt", ["own", "production", "row"], run(good_readings()), [], 60.0, 320.0)
    assert compare.report([row], [("tt", (6, 7), (6, 7))], spice.CODES, "") is True
    output = capsys.readouterr().out
    assert "6 / 6" in output and "Everything is within its tolerances." in output

    failed = [("tt", (6, 7), "tt downward: ngspice exited with 1")]
    assert compare.report([row], failed, spice.CODES, "") is False
    assert "6 / failed" in capsys.readouterr().out


# Downward schedule

def pwl_points(alter):
    values = [float(word) for word in alter.split("[")[-1].rstrip(" ]").split()]
    return list(zip(values[::2], values[1::2]))


def level_at(points, when):
    level = points[0][1]
    for time, value in points:
        if time <= when:
            level = value
    return level


def test_downward_steps_wait_by_the_upward_rule():
    downward = compare.downward_steps(spice.CODES)
    assert [code for code, _ in downward] == list(range(15, -1, -1))
    assert downward[0][1] == pytest.approx(spice.START_SETTLE + spice.WINDOW, abs=1e-15)
    # 15 to 14 turns bit 0 off, 14 to 13 turns bit 0 on and bit 1 off, 8 to 7 turns bit 3 off
    slots = [later - earlier for (_, earlier), (_, later) in zip(downward, downward[1:])]
    assert slots[0] == pytest.approx(spice.OFF_SETTLE[0] + spice.WINDOW, abs=1e-15)
    assert slots[1] == pytest.approx(spice.OFF_SETTLE[1] + spice.WINDOW, abs=1e-15)
    assert slots[7] == pytest.approx(spice.OFF_SETTLE[3] + spice.WINDOW, abs=1e-15)


def test_downward_switching_times():
    steps = compare.downward_steps(spice.CODES)
    alters = spice.stepped_alters(steps, 1.2)
    sources = {alter.split("[")[0].split("@")[1]: pwl_points(alter) for alter in alters}

    # the top bit falls once, after the window of code 8
    fall = steps[7][1]
    flat = [value for point in sources["Vt3"] for value in point]
    assert flat == pytest.approx([0.0, 1.2, fall, 1.2, fall + spice.EDGE, 0.0], abs=1e-15)
    # the lowest bit turns at the end of every window
    times = [time for time, _ in sources["Vt0"][1::2]]
    assert times == pytest.approx([end for _, end in steps[:-1]], abs=1e-15)

    for code, end in steps:
        for bit, source in zip((3, 2, 1, 0), spice.TRIM_SOURCES):
            wanted = 1.2 if code >> bit & 1 else 0.0
            for when in (end - spice.WINDOW, end - 1e-12):
                assert level_at(sources[source], when) == wanted


def test_upward_deck_is_the_product_deck():
    point = spice.Point(0.7, 1.08, 85.0)
    steps = spice.schedule(spice.CODES)
    built = spice.control_text(point, spice.CODES, "sweep", ("det_v", "ivdd_ma"), MEASURE, steps=steps)
    assert built == spice.control_text(point, spice.CODES, "sweep", ("det_v", "ivdd_ma"), MEASURE)


def test_downward_deck_reads_the_codes_falling():
    with pytest.raises(spice.SpiceError, match="do not rise"):
        spice.schedule(range(15, -1, -1))
    deck = spice.control_text(spice.PRODUCTION, spice.CODES, "sweep", ("det_v", "ivdd_ma"), MEASURE,
                              steps=compare.downward_steps(spice.CODES))
    echoes = [item for item in deck.splitlines() if item.startswith('echo "sweep')]
    codes = [int(item.split("code=")[1].split()[0]) for item in echoes]
    assert codes == list(range(15, -1, -1))
    assert deck.count("\ntran ") == 1


def test_downward_codes_belong_to_the_own_point():
    job = compare.Job("slow_hot", "own", "downward", None, "", "", 2, (27.0, 85.0))
    outcomes = {job: compare.Outcome(stepped_text(good_readings()), 50.0)}
    point = spice.Point(0.7, 1.08, 85.0)
    assert compare.downward_codes("slow_hot", "own", point, spice.CODES, outcomes, law()) == (6, 7)
    assert compare.downward_codes("slow_hot", "row", point, spice.CODES, outcomes, law()) is None

    outcomes = {job: compare.Outcome(None, 5.0, "ngspice exited with 1")}
    found = compare.downward_codes("slow_hot", "own", point, spice.CODES, outcomes, law())
    assert found == "slow_hot downward: ngspice exited with 1"


# Points and options

def test_points_of_a_corner():
    corners = spice.read_corners()
    assert compare.corner_points(corners["tt"]) == [(["own", "production", "row"], spice.PRODUCTION)]
    points = compare.corner_points(corners["slow_hot"])
    assert points == [(["own"], spice.Point(0.7, 1.08, 85.0)), (["production"], spice.PRODUCTION),
                      (["row"], spice.Point(0.8, 1.08, 85.0))]


def test_code_option():
    assert compare.code_list("0,7,15") == [0, 7, 15]
    for text in ("7,3", "0,16", "4,4", ""):
        with pytest.raises(Exception):
            compare.code_list(text)


def run_text(readings, codes):
    return "\n".join([DIE] + [line("sweep", code, readings[code]) for code in codes]) + "\n"


@pytest.mark.parametrize("amount, missed", [(0.0095, False), (-0.0105, True), (0.0105, True)])
def test_the_chain_run_judges_the_device_voltages(amount, missed):
    reference = good_readings()
    chain = moved(reference, 15, "vds_bank_off", amount)
    worsts, found_missed = compare.compare_runs({"chain": (run_text(chain, compare.CHAIN_CODES),
                                                           compare.CHAIN_CODES)},
                                                reference_texts(reference), "tt own")
    found, run = worsts["voltages"]
    assert (run, found.code, found.name) == ("chain", 15, "vds_bank_off")
    assert found.value == pytest.approx(1000 * amount, abs=1e-6)
    assert found_missed == (["voltages"] if missed else [])


def test_the_worse_of_two_runs_is_named():
    reference = good_readings()
    chain = moved(reference, 8, "pout_dbm", 0.03)
    trimmed = moved(reference, 8, "pout_dbm", -0.06)
    runs = {"chain": (run_text(chain, compare.CHAIN_CODES), compare.CHAIN_CODES),
            "trimmed": (run_text(trimmed, [7, 8]), [7, 8])}
    worsts, missed = compare.compare_runs(runs, reference_texts(reference), "tt own")
    assert worsts["pout"][1] == "trimmed" and worsts["pout"][0].value == pytest.approx(-0.06)
    assert missed == ["pout"]
    # the same two runs the other way round
    runs = {"chain": (run_text(trimmed, compare.CHAIN_CODES), compare.CHAIN_CODES),
            "trimmed": (run_text(chain, [7, 8]), [7, 8])}
    worsts, _ = compare.compare_runs(runs, reference_texts(reference), "tt own")
    assert worsts["pout"][1] == "chain"


def test_a_run_must_hold_its_codes_and_their_references():
    reference = good_readings()
    text = run_text(reference, compare.CHAIN_CODES).replace("sweep code=15", "sweep code=14")
    with pytest.raises(CompareError, match="expected \\[0, 8, 15\\]"):
        compare.compare_runs({"chain": (text, compare.CHAIN_CODES)}, reference_texts(reference), "tt")
    texts = {code: text for code, text in reference_texts(reference).items() if code != 8}
    with pytest.raises(CompareError, match="no reference run of codes \\[8\\]"):
        compare.compare_runs({"trimmed": (run_text(reference, [7, 8]), [7, 8])}, texts, "tt")


def test_row_run_codes_rise_and_hold_code_8_once():
    assert compare.row_run_codes(7) == [7, 8]
    assert compare.row_run_codes(8) == [8]
    assert compare.row_run_codes(9) == [8, 9]


def outcomes_of_a_point(folder, chain=None, trimmed=None):
    jobs = {compare.Job("tt", folder, "stepped", None, "", "", 2, (27.0, 27.0)):
            compare.Outcome(stepped_text(good_readings()), 60.0)}
    for code, text in reference_texts(good_readings()).items():
        jobs[compare.Job("tt", folder, "reference", code, "", "", 2, (27.0, 27.0))] = compare.Outcome(text, 20.0)
    for kind, text in (("chain", chain), ("trimmed", trimmed)):
        if text is not None:
            jobs[compare.Job("tt", folder, kind, None, "", "", 2, (27.0, 27.0))] = compare.Outcome(text, 30.0)
    return jobs


def test_a_point_judges_its_search_and_its_row_runs():
    readings = good_readings()
    outcomes = outcomes_of_a_point("own", run_text(readings, compare.CHAIN_CODES),
                                   run_text(moved(readings, 8, "h3_dbm", 0.6), [6, 8]))
    row = compare.evaluate("tt", ["own", "production", "row"], spice.PRODUCTION, spice.CODES, outcomes,
                           law(), chosen=6)
    assert row.errors == []
    assert row.comparison.missed == []
    assert row.row_missed == ["h2, h3"] and row.missed == ["h2, h3"]
    assert row.row_worsts["h2, h3"][1] == "trimmed"
    assert row.stepped_seconds == pytest.approx(60.0 + 2 * 30.0)

    # a point whose row run is missing fails
    outcomes = outcomes_of_a_point("own", run_text(readings, compare.CHAIN_CODES))
    row = compare.evaluate("tt", ["own"], spice.PRODUCTION, spice.CODES, outcomes, law(), chosen=6)
    assert row.errors == ["tt own: no row run"]


def test_production_codes_are_the_procedure_s():
    points = [("tt", ["own", "production", "row"], spice.PRODUCTION)]
    outcomes = outcomes_of_a_point("own")
    assert compare.production_codes(points, outcomes, law()) == {"tt": 6}
    assert compare.production_codes([("tt", ["own"], spice.PRODUCTION)], outcomes, law()) == {}


@pytest.mark.parametrize("run, name, amount, missed", [
    ("trimmed", "vds_bank_off", 0.03, []),
    ("chain", "vds_bank_off", 0.03, ["voltages"]),
    ("chain", "de_pct", 0.3, []),
    ("trimmed", "de_pct", 0.3, ["de, pae"]),
    ("chain", "h3_dbm", 0.6, []),
    ("trimmed", "h3_dbm", -0.6, ["h2, h3"]),
])
def test_each_run_is_judged_on_the_figures_its_rows_read(run, name, amount, missed):
    reference = good_readings()
    codes = {"chain": compare.CHAIN_CODES, "trimmed": [7, 8]}
    runs = {kind: (run_text(moved(reference, 8, name, amount) if kind == run else reference, kind_codes),
                   kind_codes) for kind, kind_codes in codes.items()}
    _, found = compare.compare_runs(runs, reference_texts(reference), "tt own")
    assert found == missed
