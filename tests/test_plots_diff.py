import pytest

from deltae import plots_diff, spice

EFFICIENCIES = [30.75, 30.92, 31.10, 31.18, 31.35, 31.34, 31.37, 31.33,
                31.44, 31.33, 31.19, 31.06, 30.97, 30.77, 30.59, 30.43]

COMMAND_LOG = """code_chosen = 7
code_best = 7
code_error = 0
pout_dbm = 7.37103
h2_dbm = -44.8556
h3_dbm = -51.7958
de_pct = 31.2975
pout_dbm_high = 8.24074
h2_dbm_high = -44.644
h3_dbm_high = -51.0399
die_shift_mv = 0
"""


def production_log(skip=None, garble=None, garbled_code=4):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "die vth=0.61051"]
    for code, efficiency in enumerate(EFFICIENCIES):
        if code == skip:
            continue
        value = garble if garble is not None and code == garbled_code else efficiency
        lines.append(f"sweep code={code} det_v=0.0755 ivdd_ma=23.54 de_pct={value} von=1.25")
    lines.append("repeat code=0 det_v=0.0755 ivdd_ma=23.54 de_pct=30.75 von=1.25")
    lines.append(spice.END_MARK)
    return "\n".join(lines) + "\n"


def write_run(folder, command=COMMAND_LOG, production=None):
    folder.mkdir(parents=True, exist_ok=True)
    if command is not None:
        (folder / "command.log").write_text(command)
    if production is not False:
        (folder / "production.log").write_text(production or production_log())
    return folder


# A good run

def test_good_run_is_read(tmp_path):
    search = plots_diff.read_search(write_run(tmp_path))
    assert search["chosen"] == 7
    assert search["de_pct"] == pytest.approx(EFFICIENCIES)
    assert search["die_vth"] == pytest.approx(0.61051)
    assert search["spectrum"] == pytest.approx([7.37103, -44.8556, -51.7958])


def test_high_supply_lines_are_not_taken_for_the_row_point(tmp_path):
    command = COMMAND_LOG.replace("pout_dbm = 7.37103\n", "")
    with pytest.raises(plots_diff.PlotError, match="one 'pout_dbm = ' line, found 0"):
        plots_diff.read_search(write_run(tmp_path, command=command))


# Missing lines and files

@pytest.mark.parametrize("name", ["code_chosen", "pout_dbm", "h2_dbm", "h3_dbm"])
def test_missing_line_is_an_error(tmp_path, name):
    command = "\n".join(line for line in COMMAND_LOG.splitlines() if not line.startswith(f"{name} "))
    with pytest.raises(plots_diff.PlotError, match=rf"command.log: expected one '{name} = ' line, found 0"):
        plots_diff.read_search(write_run(tmp_path, command=command))


def test_line_printed_twice_is_an_error(tmp_path):
    with pytest.raises(plots_diff.PlotError, match="one 'h3_dbm = ' line, found 2"):
        plots_diff.read_search(write_run(tmp_path, command=COMMAND_LOG + "h3_dbm = -50\n"))


@pytest.mark.parametrize("name", ["command.log", "production.log"])
def test_missing_file_is_an_error(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(plots_diff.PlotError, match=rf"{name} does not exist"):
        plots_diff.read_search(tmp_path)


def test_missing_die_line_is_an_error(tmp_path):
    production = production_log().replace("die vth=0.61051\n", "")
    with pytest.raises(plots_diff.PlotError, match="production.log: expected 1 'die vth='"):
        plots_diff.read_search(write_run(tmp_path, production=production))


# Garbled values

@pytest.mark.parametrize("value", ["-44.8x", "", "nan", "inf", "none"])
def test_garbled_logged_value_is_an_error(tmp_path, value):
    command = COMMAND_LOG.replace("h2_dbm = -44.8556", f"h2_dbm = {value}")
    with pytest.raises(plots_diff.PlotError, match="h2_dbm reads"):
        plots_diff.read_search(write_run(tmp_path, command=command))


@pytest.mark.parametrize("value", ["31.x", "nan"])
def test_garbled_sweep_value_is_an_error(tmp_path, value):
    with pytest.raises(plots_diff.PlotError, match="production.log: line .* de_pct is"):
        plots_diff.read_search(write_run(tmp_path, production=production_log(garble=value)))


def test_failed_sweep_measure_is_an_error(tmp_path):
    with pytest.raises(plots_diff.PlotError, match="code 4: de_pct is empty"):
        plots_diff.read_search(write_run(tmp_path, production=production_log(garble="")))


def test_garbled_sweep_field_is_an_error(tmp_path):
    production = production_log().replace("sweep code=9 det_v", "sweep code=9 det_v:")
    with pytest.raises(plots_diff.PlotError, match="garbled field"):
        plots_diff.read_search(write_run(tmp_path, production=production))


# Missing codes

def test_missing_sweep_code_is_an_error(tmp_path):
    with pytest.raises(plots_diff.PlotError, match=r"15 of 16 codes, missing \[9\]"):
        plots_diff.read_search(write_run(tmp_path, production=production_log(skip=9)))


@pytest.mark.parametrize("value", ["16", "7.5", "-1"])
def test_chosen_code_outside_the_bank_is_an_error(tmp_path, value):
    command = COMMAND_LOG.replace("code_chosen = 7", f"code_chosen = {value}")
    with pytest.raises(plots_diff.PlotError, match="is not a code"):
        plots_diff.read_search(write_run(tmp_path, command=command))


# signoff's summary line

FIGURES = ", ".join(f"figure{index}={index}.5" for index in range(30))


@pytest.mark.parametrize("text, clean", [
    (f"diff_trimmed tt: {FIGURES} and 40 more\nrow diff_pout, met: 7.37\n", True),
    ("diff_trimmed tt: code_chosen=7, pout_dbm=7.371, h2_dbm=-44.856\n", True),
    ("diff_trimmed tt: code_chosen=7, pout_dbm=none, h2_dbm=-44.856\n", False),
    ("diff_trimmed tt: command exited with 1; see build/x/command.log\n", False),
    ("diff_trimmed slow_hot: code_chosen=7\n", False),
    ("diff_trimmed tt: code_chosen=7\ndiff_trimmed tt: code_chosen=7\n", False),
    ("SIGNOFF ERROR: there is no bench diff_trimmed\n", False),
])
def test_summary_line(text, clean):
    assert plots_diff.summary_is_clean(text, "diff_trimmed", "tt") == clean


# Waveform file

def waveform_file(path, end, points=400, columns=4):
    start = end - 1e-9
    names = ("time", "v(xdut.drain_a)", "v(xdut.drain_b)", "v(rf_out)")
    rows = [" ".join(names[:columns])]
    for index in range(points):
        time = start + (end - start) * index / (points - 1)
        rows.append(" ".join(f"{value:.9e}" for value in (time, 0.8, 0.8, 0.1)[:columns]))
    path.write_text("\n".join(rows) + "\n")
    return path


def test_waveform_file_is_cut_to_two_periods(tmp_path):
    end = 84.09836e-9
    waveforms = plots_diff.read_waveforms(waveform_file(tmp_path / "w.txt", end), end)
    assert waveforms["time_ns"][0] >= (end - 2 / spice.F0) * 1e9 - 1e-4
    assert waveforms["time_ns"][-1] == pytest.approx(end * 1e9)
    assert set(waveforms) == {"time_ns", "drain_a", "drain_b", "rf_out"}


def test_waveform_file_that_stops_early_is_an_error(tmp_path):
    end = 84.09836e-9
    with pytest.raises(plots_diff.PlotError, match="ends at"):
        plots_diff.read_waveforms(waveform_file(tmp_path / "w.txt", end - 0.5e-9), end)


def test_waveform_file_with_few_points_is_an_error(tmp_path):
    end = 84.09836e-9
    with pytest.raises(plots_diff.PlotError, match="only .* points"):
        plots_diff.read_waveforms(waveform_file(tmp_path / "w.txt", end, points=50), end)


def test_waveform_file_with_a_column_missing_is_an_error(tmp_path):
    end = 84.09836e-9
    with pytest.raises(plots_diff.PlotError, match="expected a header and 4 columns"):
        plots_diff.read_waveforms(waveform_file(tmp_path / "w.txt", end, columns=3), end)


def test_missing_waveform_file_is_an_error(tmp_path):
    with pytest.raises(plots_diff.PlotError, match="ngspice wrote no"):
        plots_diff.read_waveforms(tmp_path / "w.txt", 84e-9)


# Corners option and configuration

def test_corners_are_put_in_order():
    assert plots_diff.corner_list("fast_hot,tt") == ["tt", "fast_hot"]
    assert plots_diff.corner_list("tt") == ["tt"]


@pytest.mark.parametrize("text, message", [
    ("tt,typical", "unknown corner typical"),
    ("tt,tt", "names a corner twice"),
    ("slow_hot", "must hold tt"),
])
def test_bad_corners_are_an_error(text, message):
    with pytest.raises(plots_diff.PlotError, match=message):
        plots_diff.corner_list(text)


def test_configuration_gives_the_corners_and_the_harmonic_limit():
    corners, limits = plots_diff.read_config()
    assert set(plots_diff.CORNERS) <= set(corners)
    assert corners["slow_hot"].vdrv == pytest.approx(1.08)
    assert limits == {"diff_h2": pytest.approx(-41.2), "diff_h3": pytest.approx(-41.2)}


def test_configuration_without_a_harmonic_row_is_an_error(tmp_path):
    text = plots_diff.CONFIG_PATH.read_text().replace('name = "diff_h3"', 'name = "diff_h3_other"')
    config = tmp_path / "deltae_diff.toml"
    config.write_text(text)
    with pytest.raises(plots_diff.PlotError, match="row 'diff_h3' with a max"):
        plots_diff.read_config(config)
