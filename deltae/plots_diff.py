"""Datasheet curves of the differential mode deltae_diff as PNGs in doc/, from fresh runs."""

import argparse
import math
import re
import shutil
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from deltae import diff, spice, trim
from deltae.spice import logged_value, run_file, shown

PlotError = spice.SpiceError

BUILD = spice.ROOT / "build" / "plots_diff"
DOC = spice.ROOT / "doc"
CONFIG = "signoff/deltae_diff.toml"
CONFIG_PATH = spice.ROOT / CONFIG
BENCH = "diff_trimmed"
GENERATOR = "python3 -m deltae.plots_diff (deltae/plots_diff.py)"

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot")
COLORS = {"tt": "tab:blue", "slow_hot": "tab:red", "slow_cold": "tab:purple",
          "fast_cold": "tab:green", "fast_hot": "tab:orange"}
SPECTRUM_NAMES = ("pout_dbm", "h2_dbm", "h3_dbm")
HARMONIC_ROWS = ("diff_h2", "diff_h3")
WAVEFORM_NODES = ("xdut.drain_a", "xdut.drain_b", "rf_out")
PERIODS = 2

# Same bound as the diff_same_die row: the waveform must be of the die the search trimmed.
DIE_TOLERANCE = 1e-6

# Each run is one ngspice process on one thread, and the machine is shared.
PARALLEL_RUNS = 2

FIGURE_SIZE = (6.4, 4.2)
DPI = 100


# Configuration

def read_config(path=CONFIG_PATH):
    """The configuration's corners by name and the harmonic rows' limits."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{shown(path)} does not exist")
    try:
        corners = spice.read_corners(path)
    except (KeyError, TypeError, ValueError) as error:
        raise PlotError(f"{shown(path)}: a [[corner]] table is incomplete ({error})") from None
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise PlotError(f"{shown(path)} has no [[corner]] {', '.join(missing)}")

    rows = {row.get("name"): row for row in tomllib.loads(path.read_text()).get("spec", [])}
    limits = {}
    for name in HARMONIC_ROWS:
        if not isinstance(rows.get(name, {}).get("max"), (int, float)):
            raise PlotError(f"{shown(path)} needs a [[spec]] row '{name}' with a max")
        limits[name] = float(rows[name]["max"])
    return corners, limits


def corner_list(text):
    corners = [word.strip() for word in text.split(",")]
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        raise PlotError(f"--corners: unknown corner {', '.join(unknown)} (the corners are {', '.join(CORNERS)})")
    if len(set(corners)) != len(corners):
        raise PlotError(f"--corners: '{text}' names a corner twice")
    if "tt" not in corners:
        raise PlotError("--corners must hold tt, whose search gives the code of the waveforms")
    return [corner for corner in CORNERS if corner in corners]


# Logs of a diff_trimmed run

def chosen_code(text, source):
    code = logged_value(text, "code_chosen", source)
    if code not in spice.CODES:
        raise PlotError(f"{source}: code_chosen {code:g} is not a code")
    return int(code)


def sweep_efficiencies(text, source):
    """Drain efficiency of the production search at codes 0 to 15."""
    try:
        readings = spice.parse_readings(text, "sweep", trim.SWEEP_NAMES)
        spice.check_sweep(readings)
        return [spice.reading(readings, code, "de_pct") for code in spice.CODES]
    except PlotError as error:
        raise PlotError(f"{source}: {error}") from None


def read_search(folder):
    """Chosen code, the search's efficiencies, the die and the load's spectrum at 0.8 V."""
    folder = Path(folder)
    command_source = shown(folder / "command.log")
    production_source = shown(folder / "production.log")
    command = run_file(folder, "command.log")
    production = run_file(folder, "production.log")

    try:
        die_vth, = spice.die_thresholds(production, 1)
    except PlotError as error:
        raise PlotError(f"{production_source}: {error}") from None
    return {"chosen": chosen_code(command, command_source),
            "de_pct": sweep_efficiencies(production, production_source),
            "die_vth": die_vth,
            "spectrum": [logged_value(command, name, command_source) for name in SPECTRUM_NAMES]}


# signoff runs

def summary_is_clean(text, bench, corner):
    """The bench's one summary line holds nothing but figures. signoff cuts the line after
    30 figures with 'and N more', so that tail is allowed."""
    summaries = re.findall(rf"^{bench} {corner}: (.*)$", text, re.MULTILINE)
    figure = r"\w+=[-+0-9.eE]+"
    return (len(summaries) == 1
            and re.fullmatch(rf"{figure}(, {figure})*( and \d+ more)?", summaries[0].strip()) is not None)


def signoff_sim(corner):
    name = f"{BENCH}_{corner}"
    out = BUILD / name
    shutil.rmtree(out, ignore_errors=True)
    BUILD.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", shown(out)]
    stdout = BUILD / f"{name}.out"
    with open(stdout, "w") as output:
        result = subprocess.run(command, cwd=spice.ROOT, stdin=subprocess.DEVNULL,
                                stdout=output, stderr=subprocess.STDOUT)
    text = stdout.read_text(errors="replace")
    line = " ".join(command)

    # signoff sim exits with 1 on a missed row as well as on a failed run, and diff_h2 and
    # diff_h3 are missed at some corners, so a 1 is taken when the summary is clean.
    if result.returncode not in (0, 1) or not summary_is_clean(text, BENCH, corner):
        raise PlotError(f"'{line}' failed with exit {result.returncode} (see {shown(stdout)})")
    return out / "spec" / BENCH / corner, line


def corner_search(corner):
    folder, command = signoff_sim(corner)
    return {"corner": corner, "command": command, "folder": shown(folder), **read_search(folder)}


# Waveform run of our own

def waveform_deck(bench, code, measure, data_name):
    """The diff chain testbench from power-up at one code, written out over its last periods,
    and its end time."""
    _, replica, _ = measure
    (_, end), = spice.schedule([code])
    start = end - PERIODS / spice.F0

    # The replica's branch current must be saved too, or the die check reads nothing.
    control = [".control",
               f"save {' '.join(WAVEFORM_NODES)} vrep_d#branch",
               *spice.point_alters(spice.PRODUCTION),
               *spice.die_lines(replica),
               *spice.stepped_alters([(code, end)], spice.PRODUCTION.vdrv),
               f"tran {spice.MAX_STEP} {spice.number(end)} {spice.number(start - 0.1e-9)} {spice.MAX_STEP}",
               "set wr_singlescale",
               "set wr_vecnames",
               f"wrdata {data_name} {' '.join(f'v({node})' for node in WAVEFORM_NODES)}",
               f'echo "{spice.END_MARK}"',
               ".endc", ".end"]
    return spice.circuit_text(bench) + "\n".join(control) + "\n", end


def read_waveforms(path, end):
    """Time in ns and the three nodes over the last periods of a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"ngspice wrote no {shown(path)}")
    rows = path.read_text().splitlines()
    if len(rows) < 2 or len(rows[0].split()) != 1 + len(WAVEFORM_NODES):
        raise PlotError(f"{shown(path)}: expected a header and {1 + len(WAVEFORM_NODES)} columns")
    try:
        table = np.loadtxt(rows[1:], ndmin=2)
    except ValueError as error:
        raise PlotError(f"{shown(path)}: {error}") from None
    if table.shape[1] != 1 + len(WAVEFORM_NODES) or not np.all(np.isfinite(table)):
        raise PlotError(f"{shown(path)}: unreadable rows")
    if abs(table[-1, 0] - end) > 1e-12:
        raise PlotError(f"{shown(path)}: ends at {table[-1, 0] * 1e9:.4f} ns, not {end * 1e9:.4f} ns")

    kept = table[table[:, 0] >= end - PERIODS / spice.F0 - 1e-13]
    if len(kept) < 100:
        raise PlotError(f"{shown(path)}: only {len(kept)} points in the last {PERIODS} periods")
    return {"time_ns": kept[:, 0] * 1e9, "drain_a": kept[:, 1], "drain_b": kept[:, 2],
            "rf_out": kept[:, 3]}


def waveform_run(search):
    """One ngspice run on the header and cells of tt's search, so on the die it trimmed."""
    workdir = BUILD / "waveforms"
    shutil.rmtree(workdir, ignore_errors=True)
    workdir.mkdir(parents=True)
    source = spice.ROOT / search["folder"]
    for name in ("header.spice", "cells.spice"):
        shutil.copyfile(source / name, workdir / name)
    if not (source / ".spiceinit").is_file():
        raise PlotError(f"{shown(source / '.spiceinit')} does not exist")
    init = spice.spiceinit_text(source / ".spiceinit")

    bench = spice.Bench(header=workdir / "header.spice", netlist=workdir / "cells.spice",
                        testbench=diff.TESTBENCH_PATH, chain_deck=diff.DECK_PATH)
    measure = spice.read_measure_block(bench.chain_deck)
    data = workdir / "waveforms.txt"
    code = search["chosen"]
    deck, end = waveform_deck(bench, code, measure, data.name)
    text = spice.run_ngspice(deck, workdir, "waveforms", init, 2, spice.PRODUCTION.temp)

    threshold, = spice.die_thresholds(text, 1)
    if abs(threshold - search["die_vth"]) > DIE_TOLERANCE:
        raise PlotError(f"{shown(workdir / 'waveforms.log')}: die threshold {threshold:.6g} V against "
                        f"{search['die_vth']:.6g} V in the search, so not the same die")
    return {"code": code, "folder": shown(workdir), **read_waveforms(data, end)}


# Scheduling

def held(slots, function, *arguments):
    with slots:
        return function(*arguments)


def after(search, slots, function):
    # Wait for the tt search outside the slot, so the slot is free meanwhile.
    result = search.result()
    with slots:
        return function(result)


def run_all(corners):
    slots = threading.BoundedSemaphore(PARALLEL_RUNS)
    with ThreadPoolExecutor(max_workers=len(corners) + 1) as pool:
        searches = {corner: pool.submit(held, slots, corner_search, corner) for corner in corners}
        waveforms = pool.submit(after, searches["tt"], slots, waveform_run)

        failures = []
        for future in [*searches.values(), waveforms]:
            error = future.exception()
            if error and str(error) not in failures:
                failures.append(str(error))
    if failures:
        raise PlotError("; ".join(failures))
    return {corner: search.result() for corner, search in searches.items()}, waveforms.result()


# Figures

def pyplot():
    # matplotlib is loaded only here, because the CI venv has numpy and pytest alone and the
    # tests import this module for its parsing.
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})
    return matplotlib, plt


def save(figure, name, source):
    matplotlib, plt = pyplot()
    path = DOC / name
    metadata = {"Description": f"Generated by {GENERATOR} from {source}",
                "Software": f"deltae/plots_diff.py, matplotlib {matplotlib.__version__}, ngspice"}
    figure.savefig(path, dpi=DPI, metadata=metadata)
    plt.close(figure)
    return path


def corner_label(corner):
    return f"{corner.name}, {corner.temp:g} C, vdrv {corner.vdrv:g} V"


def plot_waveforms(waveforms, search):
    _, plt = pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    time = waveforms["time_ns"]
    axis.plot(time, waveforms["drain_a"], color="tab:blue", label="drain a v(xdut.drain_a)")
    axis.plot(time, waveforms["drain_b"], color="tab:red", label="drain b v(xdut.drain_b)")
    axis.plot(time, waveforms["rf_out"], color="tab:green", label="load v(rf_out)")
    axis.axhline(0, color="black", linewidth=0.5)

    axis.set_xlabel("time (ns)")
    axis.set_ylabel("voltage (V)")
    axis.set_xlim(time[0], time[-1])
    low, high = axis.get_ylim()
    axis.set_ylim(low, high + 0.2 * (high - low))
    axis.grid(alpha=0.3)
    axis.legend(loc="upper center", ncol=3)
    axis.set_title(f"deltae_diff, last two periods at code {waveforms['code']}, tt, 0.8 V, vdrv 1.2 V, "
                   f"27 C, extracted blocks, ngspice")
    figure.tight_layout()

    source = (f"one ngspice run of the differential chain testbench at tt, 0.8 V, 1.2 V, 27 C, "
              f"code {waveforms['code']} (the code chosen by '{search['command']}'), "
              f"in {waveforms['folder']}")
    return save(figure, "plot_diff_waveforms.png", source)


def plot_spectrum(searches, corners, limits):
    _, plt = pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    harmonics = np.arange(1, len(SPECTRUM_NAMES) + 1)
    width = 0.8 / len(searches)
    values = [value for search in searches.values() for value in search["spectrum"]]
    floor = 10 * math.floor(min(values + list(limits.values())) / 10) - 10

    for index, (name, search) in enumerate(searches.items()):
        positions = harmonics - 0.4 + width * (index + 0.5)
        heights = np.array(search["spectrum"]) - floor
        axis.bar(positions, heights, width * 0.9, bottom=floor, color=COLORS[name],
                 label=f"{corner_label(corners[name])}, code {search['chosen']}")
        for position, value in zip(positions, search["spectrum"]):
            axis.annotate(f"{value:.1f}", (position, value), xytext=(0, 2), textcoords="offset points",
                          ha="center", fontsize=6)

    by_limit = {}
    for row, limit in limits.items():
        by_limit.setdefault(limit, []).append(row)
    for limit, rows in by_limit.items():
        axis.axhline(limit, color="black", linestyle="--", linewidth=1,
                     label=f"{' and '.join(rows)} rows, at most {limit:g} dBm (restricted bands)")

    axis.set_xticks(harmonics)
    axis.set_xticklabels([f"{index * spice.F0 / 1e9:.2f} GHz" for index in harmonics])
    axis.set_ylabel("power in the 50 ohm load (dBm)")
    axis.set_ylim(floor, max(values) + 0.45 * (max(values) - floor))
    axis.grid(alpha=0.3, axis="y")
    axis.legend(loc="upper right")
    axis.set_title("deltae_diff after trim, vdd 0.8 V, extracted blocks, signoff sim diff_trimmed")
    figure.tight_layout()

    source = ("pout_dbm, h2_dbm and h3_dbm of command.log in "
              + "; ".join(f"'{search['command']}'" for search in searches.values()))
    return save(figure, "plot_diff_spectrum.png", source)


def plot_code(searches):
    _, plt = pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    codes = np.array(spice.CODES)
    for name, search in searches.items():
        chosen = search["chosen"]
        axis.plot(codes, search["de_pct"], "-o", color=COLORS[name], markersize=3,
                  label=f"{name}, code {chosen}")
        axis.plot(chosen, search["de_pct"][chosen], "o", markersize=9, markerfacecolor="none",
                  markeredgecolor=COLORS[name])
    axis.plot([], [], "o", markersize=9, markerfacecolor="none", markeredgecolor="black",
              label="code chosen by the procedure")

    axis.set_xlabel("trim code")
    axis.set_ylabel("drain efficiency (%)")
    axis.set_xticks(codes)
    low, high = axis.get_ylim()
    axis.set_ylim(low - 0.3 * (high - low), high)
    axis.grid(alpha=0.3)
    axis.legend(loc="lower center", ncol=3)
    axis.set_title("deltae_diff production search at 0.8 V, vdrv 1.2 V and 27 C on each corner's models, "
                   "signoff sim diff_trimmed", fontsize=7.5)
    figure.tight_layout()

    source = ("the sweep lines of production.log in "
              + "; ".join(f"'{search['command']}'" for search in searches.values()))
    return save(figure, "plot_diff_code.png", source)


def parser():
    parser = argparse.ArgumentParser(prog="python3 -m deltae.plots_diff",
                                     description="Datasheet curves of deltae_diff in doc/plot_diff_*.png, "
                                                 "from fresh runs in build/plots_diff/.")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="corners of the diff_trimmed runs, with commas between them; tt is needed "
                             "for the waveforms (default: all five)")
    return parser


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        names = corner_list(arguments.corners)
        corners, limits = read_config()
        searches, waveforms = run_all(names)
        made = [
            (plot_waveforms(waveforms, searches["tt"]),
             f"ngspice in {waveforms['folder']} at code {waveforms['code']}, the code of the tt search"),
            (plot_spectrum(searches, corners, limits),
             ", ".join(f"command.log in {search['folder']}" for search in searches.values())),
            (plot_code(searches),
             ", ".join(f"production.log in {search['folder']}" for search in searches.values())),
        ]
    except (PlotError, OSError) as error:
        print(f"deltae.plots_diff: error: {error}", file=sys.stderr)
        return 1
    for path, runs in made:
        print(f"{shown(path)}: {runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
