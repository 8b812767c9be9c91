"""Time constants of the gate biases and the macro's turn-on time, from chain transients."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from deltae import spice

BUILD = spice.ROOT / "build" / "settling"
PERIOD = 1 / spice.F0
BIAS_CODE = spice.UNTRIMMED_CODE
BIAS_STOP = 200e-9
FIT_START = 15e-9
TAU_GRID = np.geomspace(1e-9, 500e-9, 4000)
TURN_ON_CODE = 7
TURN_ON_VDD = 0.8
TURN_ON_STOP = 400e-9
SUPPLY_RAMP = 1e-9
TURN_ON_DB = 0.1
TURN_ON_CORNERS = ("tt", "slow_hot")


class SettlingError(spice.SpiceError):
    pass


# Waveform arithmetic

def period_grid(time, stop):
    """Start times of the whole periods inside [0, stop]."""
    count = int(round(stop / PERIOD, 9))
    if count < 1 or time[-1] < (count - 0.01) * PERIOD:
        raise SettlingError(f"the run ends at {time[-1]:.4g} s, short of {count} periods")
    return np.arange(count) * PERIOD


def period_means(time, values, stop):
    """Mean of a waveform over each whole period."""
    starts = period_grid(time, stop)
    means = []
    for start in starts:
        grid = np.linspace(start, start + PERIOD, 129)
        means.append(np.trapezoid(np.interp(grid, time, values), grid) / PERIOD)
    return starts + PERIOD / 2, np.array(means)


def period_power_mw(time, volts, stop, load_ohm=50.0):
    """Fundamental power in the load over each whole period."""
    starts = period_grid(time, stop)
    powers = []
    for start in starts:
        grid = np.linspace(start, start + PERIOD, 129)
        wave = np.interp(grid, time, volts)
        phase = 2 * math.pi * spice.F0 * grid
        cosine = 2 * np.trapezoid(wave * np.cos(phase), grid) / PERIOD
        sine = 2 * np.trapezoid(wave * np.sin(phase), grid) / PERIOD
        powers.append(1000 * (cosine ** 2 + sine ** 2) / (2 * load_ohm))
    return starts + PERIOD / 2, np.array(powers)


def fit_time_constant(times, values, start=FIT_START):
    """(tau, final, step) of final + step * exp(-(t - start)/tau), fitted by least squares
    over the tau grid from start on."""
    keep = times >= start
    times, values = times[keep], values[keep]
    if len(times) < 10:
        raise SettlingError("fewer than ten periods to fit")
    best = None
    for tau in TAU_GRID:
        columns = np.vstack([np.ones_like(times), np.exp(-(times - times[0]) / tau)]).T
        coefficients, *_ = np.linalg.lstsq(columns, values, rcond=None)
        error = float(np.sum((columns @ coefficients - values) ** 2))
        if best is None or error < best[0]:
            best = (error, tau, coefficients)
    _, tau, (final, step) = best
    if tau in (TAU_GRID[0], TAU_GRID[-1]):
        raise SettlingError(f"the fit ends on the edge of its grid ({tau:.3g} s), so no time constant")
    return tau, final, step


def turn_on_time(times, powers_mw, settled_mw, within_db=TURN_ON_DB):
    """End of the last period outside within_db of the settled power; None if it never settles."""
    error_db = np.abs(10 * np.log10(np.maximum(powers_mw, 1e-30) / settled_mw))
    outside = np.flatnonzero(error_db > within_db)
    if len(outside) == 0:
        return times[0] - PERIOD / 2
    if outside[-1] == len(times) - 1:
        return None
    return times[outside[-1]] + PERIOD / 2


# Runs

def read_columns(path, count):
    path = Path(path)
    if not path.is_file():
        raise SettlingError(f"ngspice wrote no {path}")
    rows = path.read_text().splitlines()
    try:
        table = np.loadtxt(rows[1:], ndmin=2)
    except ValueError as error:
        raise SettlingError(f"{path}: {error}") from None
    if len(rows) < 3 or table.shape[1] != count + 1 or not np.all(np.isfinite(table)):
        raise SettlingError(f"{path}: expected a header and {count + 1} columns of numbers")
    return table.T


def run_deck(corner, name, body, analyses):
    workdir = BUILD / corner.name / name
    bench, init = spice.corner_bench(workdir, corner)
    deck = spice.circuit_text(bench) + "\n".join(
        [".control", "set wr_singlescale", "set wr_vecnames", *body,
         f'echo "{spice.END_MARK}"', ".endc", ".end"]) + "\n"
    spice.run_ngspice(deck, workdir, name, init, analyses, corner.temp)
    return workdir


def bias_run(corner):
    """Code 8 from power-up at the corner, both gate biases per period."""
    point = spice.Point(corner.vdd, corner.vdrv, corner.temp)
    body = [*spice.point_alters(point),
            *spice.stepped_alters([(BIAS_CODE, BIAS_STOP)], point.vdrv),
            "save xdut.xhalf.sw_gate xdut.xhalf.drv_gate",
            spice.tran_line(BIAS_STOP),
            "wrdata gates.txt v(xdut.xhalf.sw_gate) v(xdut.xhalf.drv_gate)"]
    workdir = run_deck(corner, "bias", body, 1)
    time, switch, driver = read_columns(workdir / "gates.txt", 2)
    figures = {}
    for name, wave in (("switch", switch), ("driver", driver)):
        times, means = period_means(time, wave, BIAS_STOP)
        tau, final, step = fit_time_constant(times, means)
        figures[name] = (tau, final, step)
    return figures


def turn_on_run(corner):
    """Supplies, trim pins and drive applied together at t = 0, at 0.8 V and the trimmed code."""
    levels = {"Vdd": TURN_ON_VDD, "Vdrv": corner.vdrv}
    levels.update({source: corner.vdrv if TURN_ON_CODE >> bit & 1 else 0.0
                   for bit, source in zip((3, 2, 1, 0), spice.TRIM_SOURCES)})
    body = [f"option temp={spice.number(corner.temp)}"]
    body += [f"alter @{source}[pwl] = [ 0 0 {spice.number(SUPPLY_RAMP)} {spice.number(level)} ]"
             for source, level in levels.items()]
    body += ["save rf_out", spice.tran_line(TURN_ON_STOP), "wrdata output.txt v(rf_out)"]
    workdir = run_deck(corner, "turn_on", body, 1)
    time, output = read_columns(workdir / "output.txt", 1)
    times, powers = period_power_mw(time, output, TURN_ON_STOP)
    settled = float(np.mean(powers[-10:]))
    return turn_on_time(times, powers, settled), 10 * math.log10(settled)


# Report

def bias_table(results):
    lines = ["Switch and driver gate biases at code 8, fitted from 15 ns to 200 ns",
             "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Switch gate tau", "     - Its step at 15 ns",
             "     - Driver gate tau", "     - Its step at 15 ns"]
    for name, figures in results.items():
        switch, driver = figures["switch"], figures["driver"]
        lines += [f"   * - {name}",
                  f"     - {switch[0] * 1e9:.1f} ns", f"     - {switch[2] * 1e3:+.1f} mV",
                  f"     - {driver[0] * 1e9:.1f} ns", f"     - {driver[2] * 1e3:+.1f} mV"]
    return lines


def turn_on_table(results):
    lines = [f"Turn-on at {TURN_ON_VDD:g} V and code {TURN_ON_CODE}, supplies and drive applied at 0 ns",
             "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", f"     - Output within {TURN_ON_DB:g} dB", "     - Settled output"]
    for name, (time, settled_dbm) in results.items():
        within = "not within the run" if time is None else f"{time * 1e9:.1f} ns"
        lines += [f"   * - {name}", f"     - {within}", f"     - {settled_dbm:.2f} dBm"]
    return lines


def parser():
    parser = argparse.ArgumentParser(prog="python3 -m deltae.settling",
                                     description="Gate-bias time constants and turn-on time of deltae.")
    parser.add_argument("--corners", nargs="+", help="corners of the bias fit (default: all five)")
    parser.add_argument("--turn-on-corners", nargs="+", default=list(TURN_ON_CORNERS))
    parser.add_argument("--workers", type=int, default=4, help="ngspice runs at once")
    return parser


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        corners = spice.read_corners()
        names = arguments.corners or list(corners)
        unknown = [name for name in names + arguments.turn_on_corners if name not in corners]
        if unknown:
            raise SettlingError(f"no corner named {unknown[0]}")
        with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
            biases = {name: pool.submit(bias_run, corners[name]) for name in names}
            turn_ons = {name: pool.submit(turn_on_run, corners[name]) for name in arguments.turn_on_corners}
            biases = {name: job.result() for name, job in biases.items()}
            turn_ons = {name: job.result() for name, job in turn_ons.items()}
    except (spice.SpiceError, OSError) as error:
        print(f"deltae.settling: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(bias_table(biases) + [""] + turn_on_table(turn_ons)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
