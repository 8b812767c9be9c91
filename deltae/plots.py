"""Datasheet curves of deltae as PNGs in doc/, made by make plots from fresh runs."""

import math
import re
import shutil
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from deltae import spice, trim
from deltae.spice import logged_value, run_file

PlotError = spice.SpiceError

BUILD = spice.ROOT / "build" / "plots"
DOC = spice.ROOT / "doc"
CONFIG = "signoff/deltae.toml"
LIMITS_PATH = spice.ROOT / "signoff" / "deltae.limits.toml"

CORNERS = ("tt", "slow_hot", "fast_cold")
COLORS = {"tt": "tab:blue", "slow_hot": "tab:red", "fast_cold": "tab:green"}
SUPPLIES = (0.7, 0.75, 0.8, 0.85, 0.9)
SUPPLY_NAMES = ("pout_dbm", "de_pct", "pdc_mw")
FREQUENCY = 2.44e9

# Each run is one ngspice process on one thread, and the machine is shared.
PARALLEL_RUNS = 3

FIGURE_SIZE = (6.4, 4.2)
DPI = 100


def relative(path):
    return Path(path).resolve().relative_to(spice.ROOT).as_posix()


# Limits

def read_limits(path=LIMITS_PATH):
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    limits = tomllib.loads(path.read_text())
    supplies = {corner.get("name"): corner.get("vdd") for corner in limits.get("corner", [])}
    missing = [corner for corner in CORNERS if not isinstance(supplies.get(corner), (int, float))]
    if missing:
        raise PlotError(f"{relative(path)} gives no [[corner]] vdd for {', '.join(missing)}")
    supplies = {corner: float(supplies[corner]) for corner in CORNERS}

    rows = [row for row in limits.get("spec", []) if row.get("name") == "pout"]
    if len(rows) != 1 or "min" not in rows[0]:
        raise PlotError(f"{relative(path)} needs one [[spec]] row 'pout' with a min")
    return supplies, float(rows[0]["min"]), rows[0].get("at", {})


# signoff runs

def signoff_sim(bench, corner):
    name = f"{bench}_{corner}"
    out = BUILD / name
    shutil.rmtree(out, ignore_errors=True)
    BUILD.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "--out", relative(out)]
    stdout = BUILD / f"{name}.out"
    with open(stdout, "w") as output:
        result = subprocess.run(command, cwd=spice.ROOT, stdin=subprocess.DEVNULL,
                                stdout=output, stderr=subprocess.STDOUT)
    text = stdout.read_text(errors="replace")
    shown = " ".join(command)

    # signoff sim exits with 1 on a missed row as well as on a failed run, so a 1 is
    # taken only when the bench's summary line holds nothing but its figures.
    summaries = re.findall(rf"^{bench} {corner}: (.*)$", text, re.MULTILINE)
    figures = r"\w+=[-+0-9.eE]+"
    clean = len(summaries) == 1 and re.fullmatch(rf"{figures}(, {figures})*", summaries[0].strip())
    if result.returncode not in (0, 1) or not clean:
        raise PlotError(f"'{shown}' failed with exit {result.returncode} (see {relative(stdout)})")
    return out / "spec" / bench / corner, shown


def trim_search(corner, supplies):
    folder, command = signoff_sim("trim", corner)
    log = folder / "trim.log"
    text = run_file(folder, "trim.log")
    try:
        readings = spice.parse_readings(text, "sweep", trim.SWEEP_NAMES)
        spice.check_sweep(readings)
    except PlotError as error:
        raise PlotError(f"{relative(log)}: {error}") from None

    chosen = logged_value(run_file(folder, "command.log"), "code_chosen", relative(folder / "command.log"))
    if chosen not in spice.CODES:
        raise PlotError(f"{relative(folder)}: code_chosen {chosen:g} is not a code")

    vdd = supplies[corner]
    de_pct, pout_dbm = [], []
    for code in spice.CODES:
        try:
            efficiency = spice.reading(readings, code, "de_pct")
            current = spice.reading(readings, code, "ivdd_ma")
        except PlotError as error:
            raise PlotError(f"{relative(log)}: {error}") from None
        pout_mw = efficiency / 100 * current * vdd
        if not pout_mw > 0:
            raise PlotError(f"{relative(log)}: code {code} gives {pout_mw:g} mW of output")
        de_pct.append(efficiency)
        pout_dbm.append(10 * math.log10(pout_mw))
    return {"corner": corner, "vdd": vdd, "chosen": int(chosen), "de_pct": de_pct,
            "pout_dbm": pout_dbm, "command": command, "folder": relative(folder)}


def model_run():
    folder, command = signoff_sim("model", "tt")
    source = relative(folder / "command.log")
    lines = run_file(folder, "command.log").splitlines()
    headers = [index for index, line in enumerate(lines) if line.startswith("model at the corner")]
    if len(headers) != 1:
        raise PlotError(f"{source}: expected one line beginning 'model at the corner', found {len(headers)}")

    de_pct = {}
    for line in lines[headers[0] + 1:]:
        match = re.fullmatch(r"\s*code\s+(\d+):\s+(\S+)\s+(\S+)\s*", line)
        if not match:
            break
        try:
            value = float(match[2])
        except ValueError:
            raise PlotError(f"{source}: '{line.strip()}' holds no efficiency") from None
        if not math.isfinite(value):
            raise PlotError(f"{source}: '{line.strip()}' holds no efficiency")
        de_pct[int(match[1])] = value
    if sorted(de_pct) != list(spice.CODES):
        raise PlotError(f"{source}: the model table holds codes {sorted(de_pct)}, not 0..15")

    chosen = logged_value("\n".join(lines), "code_model", source)
    return {"de_pct": [de_pct[code] for code in spice.CODES], "chosen": int(chosen),
            "command": command, "folder": relative(folder)}


# ngspice runs of our own

def waveform_run(code):
    workdir = BUILD / "waveforms"
    shutil.rmtree(workdir, ignore_errors=True)
    bench, init = spice.tt_bench(workdir)
    _, replica, _ = spice.read_measure_block(bench.chain_deck)
    data = workdir / "waveforms.txt"
    (_, end), = spice.schedule([code])

    # The replica's threshold comes first, at 27 C like the rest of the deck.
    control = [".control",
               *spice.point_alters(spice.PRODUCTION),
               *spice.die_lines(replica),
               *spice.stepped_alters([(code, end)], spice.PRODUCTION.vdrv),
               f"tran {spice.MAX_STEP} {spice.number(end)} {spice.number(end - 1e-9)} {spice.MAX_STEP}",
               "set wr_singlescale",
               "set wr_vecnames",
               f"wrdata {data.name} v(xdut.drain) v(xdut.xhalf.sw_gate)",
               f'echo "{spice.END_MARK}"',
               ".endc", ".end"]
    deck = spice.circuit_text(bench) + "\n".join(control) + "\n"
    text = spice.run_ngspice(deck, workdir, "waveforms", init, 2, spice.PRODUCTION.temp)
    threshold, = spice.die_thresholds(text, 1)

    if not data.is_file():
        raise PlotError(f"ngspice wrote no {relative(data)}")
    rows = data.read_text().splitlines()
    if len(rows) < 2 or len(rows[0].split()) != 3:
        raise PlotError(f"{relative(data)}: expected a header and three columns")
    try:
        table = np.loadtxt(rows[1:], ndmin=2)
    except ValueError as error:
        raise PlotError(f"{relative(data)}: {error}") from None
    if table.shape[1] != 3 or not np.all(np.isfinite(table)):
        raise PlotError(f"{relative(data)}: unreadable rows")

    start = end - 2 / FREQUENCY
    kept = table[table[:, 0] >= start - 1e-13]
    if len(kept) < 100:
        raise PlotError(f"{relative(data)}: only {len(kept)} points in the last two periods")
    return {"code": code, "time_ns": kept[:, 0] * 1e9, "drain": kept[:, 1], "gate": kept[:, 2],
            "threshold": threshold, "folder": relative(workdir)}


def supply_tag(vdd):
    return "supply" + f"{vdd:.2f}".replace(".", "p")


def supply_run(code):
    workdir = BUILD / "supply"
    shutil.rmtree(workdir, ignore_errors=True)
    bench, init = spice.tt_bench(workdir)
    measure = spice.read_measure_block(bench.chain_deck)
    spice.check_defined(measure, SUPPLY_NAMES, bench.chain_deck)
    control = [".control", *measure[0]]
    for vdd in SUPPLIES:
        point = spice.Point(vdd, spice.PRODUCTION.vdrv, spice.PRODUCTION.temp)
        control += spice.point_alters(point)
        control += spice.stepped_lines(point.vdrv, [code], supply_tag(vdd), SUPPLY_NAMES, measure)
    control += [f'echo "{spice.END_MARK}"', ".endc", ".end"]
    deck = spice.circuit_text(bench) + "\n".join(control) + "\n"
    analyses = len(SUPPLIES) * spice.stepped_analyses(measure)
    text = spice.run_ngspice(deck, workdir, "supply", init, analyses, spice.PRODUCTION.temp)

    values = {name: [] for name in SUPPLY_NAMES}
    log = relative(workdir / "supply.log")
    for vdd in SUPPLIES:
        try:
            readings = spice.parse_readings(text, supply_tag(vdd), SUPPLY_NAMES)
            if set(readings) != {code}:
                raise PlotError(f"expected code {code} alone, read codes {sorted(readings)}")
            for name in SUPPLY_NAMES:
                values[name].append(spice.reading(readings, code, name))
        except PlotError as error:
            raise PlotError(f"{log}, {vdd:g} V: {error}") from None
    return {"code": code, **values, "folder": relative(workdir)}


# Scheduling

def held(slots, function, *arguments):
    with slots:
        return function(*arguments)


def after(search, slots, function):
    # Wait for the tt search outside the slot, so the slot is free meanwhile.
    code = search.result()["chosen"]
    with slots:
        return function(code)


def run_all(supplies):
    slots = threading.BoundedSemaphore(PARALLEL_RUNS)
    with ThreadPoolExecutor(max_workers=len(CORNERS) + 3) as pool:
        searches = {corner: pool.submit(held, slots, trim_search, corner, supplies)
                    for corner in CORNERS}
        model = pool.submit(held, slots, model_run)
        waveforms = pool.submit(after, searches["tt"], slots, waveform_run)
        supply = pool.submit(after, searches["tt"], slots, supply_run)

        failures = []
        for future in [*searches.values(), model, waveforms, supply]:
            error = future.exception()
            if error and str(error) not in failures:
                failures.append(str(error))
    if failures:
        raise PlotError("; ".join(failures))
    return ({corner: search.result() for corner, search in searches.items()},
            model.result(), waveforms.result(), supply.result())


# Figures

def new_figure(rows=1):
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, name, source):
    path = DOC / name
    metadata = {"Description": f"Generated by make plots (deltae/plots.py) from {source}",
                "Software": f"deltae/plots.py, matplotlib {matplotlib.__version__}, ngspice"}
    figure.savefig(path, dpi=DPI, metadata=metadata)
    plt.close(figure)
    return path


def plot_code(searches):
    figure, (power_axis, efficiency_axis) = new_figure(2)
    codes = np.array(spice.CODES)
    for corner, search in searches.items():
        chosen = search["chosen"]
        label = f"{corner}, {search['vdd']:g} V"
        for axis, name in ((power_axis, "pout_dbm"), (efficiency_axis, "de_pct")):
            values = search[name]
            axis.plot(codes, values, "-o", color=COLORS[corner], markersize=3,
                      label=label if axis is efficiency_axis else None)
            axis.plot(chosen, values[chosen], "o", markersize=9, markerfacecolor="none",
                      markeredgecolor=COLORS[corner])
    efficiency_axis.plot([], [], "o", markersize=9, markerfacecolor="none", markeredgecolor="black",
                         label="code chosen by the procedure")

    power_axis.set_ylabel("output power (dBm)")
    efficiency_axis.set_ylabel("drain efficiency (%)")
    efficiency_axis.set_xlabel("trim code")
    efficiency_axis.set_xticks(codes)
    efficiency_axis.legend(loc="lower left", ncol=2)
    for axis in (power_axis, efficiency_axis):
        axis.grid(alpha=0.3)
    power_axis.set_title("Trim search, extracted blocks, signoff sim trim at " + ", ".join(searches))
    figure.tight_layout()

    source = "; ".join(search["command"] for search in searches.values())
    return save(figure, "plot_code.png", source)


def plot_waveforms(waveforms):
    figure, (axis,) = new_figure()
    code = waveforms["code"]
    axis.plot(waveforms["time_ns"], waveforms["drain"], color="tab:blue", label="drain v(xdut.drain)")
    axis.plot(waveforms["time_ns"], waveforms["gate"], color="tab:orange",
              label="switch gate v(xdut.xhalf.sw_gate)")
    axis.axhline(waveforms["threshold"], color="gray", linestyle="--", linewidth=1,
                 label=f"switch threshold {waveforms['threshold']:.3f} V (replica)")
    axis.axhline(0, color="black", linewidth=0.5)

    axis.set_xlabel("time (ns)")
    axis.set_ylabel("voltage (V)")
    axis.set_xlim(waveforms["time_ns"][0], waveforms["time_ns"][-1])
    low, high = axis.get_ylim()
    axis.set_ylim(low, high + 0.2 * (high - low))
    axis.grid(alpha=0.3)
    axis.legend(loc="upper center", ncol=3)
    axis.set_title(f"Last two periods at code {code}, tt, 0.8 V, vdrv 1.2 V, 27 C, "
                   f"extracted blocks, ngspice")
    figure.tight_layout()

    source = (f"one ngspice run of the chain testbench at tt, 0.8 V, 1.2 V, 27 C, code {code} "
              f"(the code chosen by signoff sim trim at tt), in {waveforms['folder']}")
    return save(figure, "plot_waveforms.png", source)


def plot_supply(supply, pout_limit, limit_at):
    figure, (power_axis, efficiency_axis) = new_figure(2)
    code = supply["code"]
    power_axis.plot(SUPPLIES, supply["pout_dbm"], "-o", color="tab:blue", markersize=4,
                    label=f"code {code}")
    where = ", ".join(f"{name} {value:g} V" for name, value in limit_at.items())
    power_axis.axhline(pout_limit, color="tab:red", linestyle="--", linewidth=1,
                       label=f"pout row, at least {pout_limit:g} dBm" + (f" at {where}" if where else ""))
    efficiency_axis.plot(SUPPLIES, supply["de_pct"], "-o", color="tab:green", markersize=4,
                         label=f"code {code}")

    power_axis.set_ylabel("output power (dBm)")
    efficiency_axis.set_ylabel("drain efficiency (%)")
    efficiency_axis.set_xlabel("vdd (V)")
    efficiency_axis.set_xticks(SUPPLIES)
    power_axis.legend(loc="lower right")
    for axis in (power_axis, efficiency_axis):
        axis.grid(alpha=0.3)
    power_axis.set_title(f"Supply sweep, code {code} held, tt, vdrv 1.2 V, 27 C, extracted blocks, ngspice")
    figure.tight_layout()

    source = (f"one ngspice run of the chain testbench at tt, 1.2 V, 27 C, vdd 0.7 to 0.9 V, "
              f"code {code} (the code chosen by signoff sim trim at tt), in {supply['folder']}")
    return save(figure, "plot_supply.png", source)


def plot_model(model, search):
    figure, (axis,) = new_figure()
    codes = np.array(spice.CODES)
    for name, values, chosen, color in (("model", model["de_pct"], model["chosen"], "tab:purple"),
                                        ("chain", search["de_pct"], search["chosen"], "tab:blue")):
        axis.plot(codes, values, "-o", color=color, markersize=3, label=f"{name}, code {chosen} chosen")
        axis.plot(chosen, values[chosen], "o", markersize=9, markerfacecolor="none", markeredgecolor=color)

    axis.set_xlabel("trim code")
    axis.set_ylabel("drain efficiency (%)")
    axis.set_xticks(codes)
    axis.grid(alpha=0.3)
    axis.legend(loc="best")
    axis.set_title("Model against chain at tt, signoff sim model and trim, nominal capacitors")
    figure.tight_layout()

    source = f"{model['command']}; {search['command']}"
    return save(figure, "plot_model.png", source)


def main():
    try:
        supplies, pout_limit, limit_at = read_limits()
        searches, model, waveforms, supply = run_all(supplies)
        tt = searches["tt"]
        made = [
            (plot_code(searches), ", ".join(f"signoff sim trim --corner {corner} in {search['folder']}"
                                            for corner, search in searches.items())),
            (plot_waveforms(waveforms), f"ngspice in {waveforms['folder']} at code {waveforms['code']}, "
                                        f"the code of signoff sim trim --corner tt"),
            (plot_supply(supply, pout_limit, limit_at), f"ngspice in {supply['folder']} at code "
                                                        f"{supply['code']}, the code of signoff sim "
                                                        f"trim --corner tt"),
            (plot_model(model, tt), f"signoff sim model --corner tt in {model['folder']}, "
                                    f"signoff sim trim --corner tt in {tt['folder']}"),
        ]
    except (PlotError, OSError) as error:
        print(f"deltae.plots: error: {error}", file=sys.stderr)
        return 1
    for path, runs in made:
        print(f"{relative(path)}: {runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
