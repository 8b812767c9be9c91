"""Production trim of the deltae drain shunt capacitance."""

import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from deltae import spice

LAW_PATH = Path(__file__).resolve().with_name("detector_law.csv")
FIT_POINTS = 5

# A detector that moves less than this over the 16 codes is taken as stuck or saturated.
# A working one moves 2.9 mV (slow_hot, 0.7 V) to 6.7 mV (fast_cold, 0.9 V) in the trim searches.
DETECTOR_RESOLUTION_V = 1e-3

# The tester's vdd current reading resolves this fraction of the reading. The first code read
# again after the last one must agree with its first reading within this and the detector's
# resolution, or the die moved during the search (design notes, "Refusing a die that moved").
IVDD_RESOLUTION = 1e-3

# room for the optimum inside the bank
BEST_CODE_LOWEST = 4
BEST_CODE_HIGHEST = 11

SWEEP_NAMES = ("det_v", "ivdd_ma", "de_pct", "von")
POINT_NAMES = ("pout_dbm", "h2_dbm", "h3_dbm", "de_pct", "von", "von_signed", "vpeak", "pdc_mw",
               "pae_pct")

TrimError = spice.SpiceError


# Code pick

def fit_vertex(values):
    """Vertex of the parabola through the five codes around the largest value.

    Returns None where the parabola opens upward and has no maximum.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < FIT_POINTS:
        raise TrimError(f"the pick needs at least {FIT_POINTS} codes, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise TrimError("the pick was given a value that is not finite")

    peak = int(np.argmax(values))
    start = min(max(peak - FIT_POINTS // 2, 0), len(values) - FIT_POINTS)
    codes = np.arange(start, start + FIT_POINTS)
    curvature, slope, _ = np.polyfit(codes - peak, values[codes], 2)
    if curvature >= 0:
        return None
    return peak - slope / (2 * curvature)


def pick_code(values):
    vertex = fit_vertex(values)
    if vertex is None:
        return int(np.argmax(values))
    return int(min(max(math.floor(vertex + 0.5), 0), len(values) - 1))


# Detector law

LAW_HEADER = "det_v,pout_mw"
FACTOR_HEADER = "code,factor"


class Law(NamedTuple):
    det_v: np.ndarray
    pout_mw: np.ndarray
    factors: tuple


def check_factors(factors, where="the factor table"):
    """(code, factor) pairs as a tuple by code: one finite, positive factor for each code."""
    codes = [code for code, _ in factors]
    doubled = sorted({code for code in codes if codes.count(code) > 1})
    if doubled:
        raise TrimError(f"{where}: code {doubled[0]} is given twice")
    outside = [code for code in codes if code not in spice.CODES]
    if outside:
        raise TrimError(f"{where}: code {outside[0]} is outside 0..15")
    missing = [code for code in spice.CODES if code not in codes]
    if missing:
        raise TrimError(f"{where}: {len(codes)} of 16 codes, missing {missing}")
    by_code = dict(factors)
    for code in spice.CODES:
        if not (math.isfinite(by_code[code]) and by_code[code] > 0):
            raise TrimError(f"{where}: the factor of code {code} is {by_code[code]:g}, "
                            f"not finite and positive")
    return tuple(float(by_code[code]) for code in spice.CODES)


def table_rows(path, rows):
    parsed = []
    for row in rows:
        try:
            pair = tuple(float(field) for field in row.split(","))
        except ValueError:
            raise TrimError(f"{path}: unreadable row '{row}'") from None
        if len(pair) != 2:
            raise TrimError(f"{path}: unreadable row '{row}'")
        parsed.append(pair)
    return parsed


def load_law(path=LAW_PATH):
    """The law and its per-code factors from the detector table."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"detector table {path} does not exist (python3 -m deltae.detector_law makes it)")

    rows = [line.strip() for line in path.read_text().splitlines()]
    rows = [line.replace(" ", "") for line in rows if line and not line.startswith("#")]
    if not rows or rows[0] != LAW_HEADER:
        raise TrimError(f"{path}: the first row must be the header {LAW_HEADER}")
    split = rows.index(FACTOR_HEADER) if FACTOR_HEADER in rows else len(rows)

    pairs = table_rows(path, rows[1:split])
    for row, pair in zip(rows[1:split], pairs):
        if not all(math.isfinite(value) for value in pair):
            raise TrimError(f"{path}: unreadable row '{row}'")
    if len(pairs) < 2:
        raise TrimError(f"{path}: the table needs at least two rows")
    det_v, pout_mw = np.array(pairs).T
    if np.any(np.diff(det_v) <= 0) or np.any(np.diff(pout_mw) <= 0):
        raise TrimError(f"{path}: det_v and pout_mw must both rise strictly from row to row")

    if split == len(rows):
        raise TrimError(f"{path}: no {FACTOR_HEADER} section, so the per-code detector "
                        f"factors are missing")
    factor_rows = []
    for row, (code, factor) in zip(rows[split + 1:], table_rows(path, rows[split + 1:])):
        if not (math.isfinite(code) and code == int(code)):
            raise TrimError(f"{path}: unreadable row '{row}'")
        factor_rows.append((int(code), factor))
    return Law(det_v, pout_mw, check_factors(factor_rows, str(path)))


def law_power(law, det_v):
    if not math.isfinite(det_v) or det_v < law.det_v[0] or det_v > law.det_v[-1]:
        raise TrimError(f"det_v = {det_v:g} V is outside the detector table "
                        f"({law.det_v[0]:g} to {law.det_v[-1]:g} V)")
    return float(np.interp(det_v, law.det_v, law.pout_mw))


def code_power(law, code, det_v):
    # The detector's one-pole tap passes part of the harmonics, whose share moves with the code,
    # so the law over-reads at low codes and under-reads at high ones. Each code's factor from tt
    # takes that tilt out before the estimate is formed.
    return law_power(law, det_v) / law.factors[code]


def estimated_efficiency(pout_mw, vdd, ivdd_ma):
    if not (math.isfinite(ivdd_ma) and ivdd_ma > 0):
        raise TrimError(f"vdd current {ivdd_ma:g} mA is not positive")
    if not (math.isfinite(vdd) and vdd > 0):
        raise TrimError(f"vdd {vdd:g} V is not positive")
    return 100.0 * pout_mw / (vdd * ivdd_ma)


# Procedure

def sweep_estimates(readings, law, vdd):
    spice.check_sweep(readings)
    estimates = []
    for code in spice.CODES:
        try:
            power = code_power(law, code, spice.reading(readings, code, "det_v"))
            estimates.append(estimated_efficiency(power, vdd, spice.reading(readings, code, "ivdd_ma")))
        except TrimError as error:
            raise TrimError(f"code {code}: {error}") from None
    return estimates


def estimate_resolutions(readings, law, vdd):
    """What one detector resolution step of det_v moves each code's estimate by."""
    step = DETECTOR_RESOLUTION_V
    resolutions = []
    for code in spice.CODES:
        # Slope of the law over one step around the reading, kept inside the table
        det_v = spice.reading(readings, code, "det_v")
        low = max(det_v - step / 2, law.det_v[0])
        high = min(det_v + step / 2, law.det_v[-1])
        power = (code_power(law, code, high) - code_power(law, code, low)) * step / (high - low)
        resolutions.append(estimated_efficiency(power, vdd, spice.reading(readings, code, "ivdd_ma")))
    return resolutions


def second_peak(estimates, resolutions):
    """The highest second peak that stands clear of its valley by more than the resolution.

    Returns (code, valley, standing, resolution), or None. The valley is the lowest code between
    the second peak and the largest estimate, and the resolution is the larger one of the two codes.
    """
    peak = int(np.argmax(estimates))
    found = None
    for side in (range(peak - 1, -1, -1), range(peak + 1, len(estimates))):
        valley = peak
        for code in side:
            if estimates[code] < estimates[valley]:
                valley = code
                continue
            standing = estimates[code] - estimates[valley]
            resolution = max(resolutions[code], resolutions[valley])
            if standing > resolution and (found is None or estimates[code] > estimates[found[0]]):
                found = (code, valley, standing, resolution)
    return found


def procedure_code(readings, law, vdd):
    """The procedure's code, or TrimError for a die that the bank cannot trim."""
    estimates = sweep_estimates(readings, law, vdd)

    det_v = [spice.reading(readings, code, "det_v") for code in spice.CODES]
    movement = max(det_v) - min(det_v)
    if movement < DETECTOR_RESOLUTION_V:
        raise TrimError(f"det_v moves by {1000 * movement:.3g} mV over the 16 codes, less than the "
                        f"detector's resolution of {1000 * DETECTOR_RESOLUTION_V:g} mV "
                        f"(stuck or saturated detector)")

    # A bank bit stuck on or off repeats part of the sweep, and the parabola would straddle the seam.
    # On the chain's flat peak only bit 2 or 3 gives a second peak that the detector resolves; the
    # codes that a stuck bit 0 or 1 repeats lie closer together, and such a die is not refused.
    second = second_peak(estimates, estimate_resolutions(readings, law, vdd))
    if second:
        code, valley, standing, resolution = second
        raise TrimError(f"the efficiency estimate peaks at code {int(np.argmax(estimates))} and "
                        f"again at code {code}, which stands {standing:.3g} points above the valley "
                        f"at code {valley}, more than the detector's resolution of "
                        f"{resolution:.3g} points there (stuck bank bit)")

    ends = (spice.CODES[0], spice.CODES[-1])
    peak = int(np.argmax(estimates))
    if peak in ends:
        raise TrimError(f"the efficiency estimate peaks at end code {peak}, so the optimum "
                        f"lies outside the bank")
    chosen = pick_code(estimates)
    if chosen in ends:
        raise TrimError(f"the pick lands on end code {chosen} (largest estimate at code {peak}), "
                        f"so the optimum lies outside the bank")
    return chosen


def true_efficiencies(readings):
    spice.check_sweep(readings)
    return [spice.reading(readings, code, "de_pct") for code in spice.CODES]


def trim_figures(readings, law, vdd):
    chosen = procedure_code(readings, law, vdd)
    efficiencies = true_efficiencies(readings)
    best = pick_code(efficiencies)
    around = efficiencies[max(best - 1, 0):min(best + 1, spice.CODES[-1]) + 1]
    worse_end = min(efficiencies[0], efficiencies[-1])
    return {
        "code_chosen": chosen,
        "code_best": best,
        "code_error": abs(chosen - best),
        "von": abs(spice.reading(readings, best, "von")),
        "de_spread_pp": max(around) - min(around),
        "code_best_inside": int(BEST_CODE_LOWEST <= best <= BEST_CODE_HIGHEST),
        "de_span_pp": max(efficiencies) - worse_end,
    }


def trimmed_figures(chosen, point_readings):
    figures = {"code_chosen": chosen}
    for name in POINT_NAMES:
        figures[name] = spice.reading(point_readings, chosen, name)
    figures["von"] = abs(figures["von"])
    untrimmed = spice.UNTRIMMED_CODE
    figures["von_untrimmed"] = abs(spice.reading(point_readings, untrimmed, "von"))
    figures["trim_gain_pp"] = figures["de_pct"] - spice.reading(point_readings, untrimmed, "de_pct")
    return figures


def repeat_readings(text, names=SWEEP_NAMES):
    """(code, (first det_v, again), (first ivdd_ma, again)) of the code read twice in a search."""
    sweep = spice.parse_readings(text, "sweep", names)
    repeat = spice.parse_readings(text, "repeat", names)
    if len(repeat) != 1:
        raise TrimError(f"the search holds {len(repeat)} repeat readings, expected one")
    code, = repeat
    det_v = tuple(spice.reading(readings, code, "det_v") for readings in (sweep, repeat))
    ivdd_ma = tuple(spice.reading(readings, code, "ivdd_ma") for readings in (sweep, repeat))
    if not ivdd_ma[0] > 0:
        raise TrimError(f"code {code}: vdd current {ivdd_ma[0]:g} mA is not positive")
    return code, det_v, ivdd_ma


def repeat_figures(text, names=SWEEP_NAMES):
    """The sweep's first code read again after the last one, against its first reading.

    A node still settling from the start-up or left behind by a code step shows here.
    """
    _, (first_v, again_v), (first_ma, again_ma) = repeat_readings(text, names)
    # vdd is held through the search, so the current's change is the vdd power's
    return {"repeat_pvdd_pct": 100 * abs(again_ma - first_ma) / first_ma,
            "repeat_det_mv": 1000 * abs(again_v - first_v)}


def check_repeat(text, names=SWEEP_NAMES):
    """Refuses a search whose repeated code moved by more than the tester resolves."""
    code, (first_v, again_v), (first_ma, again_ma) = repeat_readings(text, names)
    detector_moved = abs(again_v - first_v) > DETECTOR_RESOLUTION_V
    current_moved = abs(again_ma - first_ma) > IVDD_RESOLUTION * first_ma
    if detector_moved or current_moved:
        raise TrimError(f"code {code} read again at the end of the search gives det_v "
                        f"{1000 * again_v:.4g} mV against {1000 * first_v:.4g} mV first and "
                        f"ivdd_ma {again_ma:.5g} mA against {first_ma:.5g} mA first, beyond the "
                        f"tester's resolution of {1000 * DETECTOR_RESOLUTION_V:g} mV and "
                        f"{100 * IVDD_RESOLUTION:g} % of the current, so the die moved during the "
                        f"search and its code is refused")


# Decks

def sweep_deck(bench, point, measure):
    control = spice.control_text(point, spice.CODES, "sweep", SWEEP_NAMES, measure, repeat=True)
    return spice.circuit_text(bench) + control


def point_deck(bench, point, codes, measure):
    control = spice.control_text(point, codes, "point", POINT_NAMES, measure)
    return spice.circuit_text(bench) + control


# Commands

def search(arguments, point, names, name):
    """Log of the 16-code search at point, and the setup for later runs on the same die."""
    if arguments.readings:
        return Path(arguments.readings).read_text(), None
    setup = spice.prepare(arguments, names)
    workdir, bench, init, measure = setup
    text = spice.run_ngspice(sweep_deck(bench, point, measure), workdir, name, init,
                             *spice.run_temps(point, spice.stepped_analyses(measure)))
    return text, setup


def command_trim(arguments):
    point = spice.corner_point(arguments)
    law = load_law(arguments.law)
    text, _ = search(arguments, point, SWEEP_NAMES, "trim")
    figures = trim_figures(spice.parse_readings(text, "sweep", SWEEP_NAMES), law, point.vdd)
    check_repeat(text)
    return {**figures, **repeat_figures(text)}


def command_trimmed(arguments):
    row = spice.corner_point(arguments)
    law = load_law(arguments.law)

    production_text, setup = search(arguments, spice.PRODUCTION, SWEEP_NAMES + POINT_NAMES, "production")
    sweep = spice.parse_readings(production_text, "sweep", SWEEP_NAMES)
    chosen = procedure_code(sweep, law, spice.PRODUCTION.vdd)

    # Same circuit text and seed as the production run, so the same die
    codes = sorted({chosen, spice.UNTRIMMED_CODE})
    row_text = production_text
    if setup:
        workdir, bench, init, measure = setup
        row_text = spice.run_ngspice(point_deck(bench, row, codes, measure), workdir, "row", init,
                                     *spice.run_temps(row, spice.stepped_analyses(measure)))
    points = spice.parse_readings(row_text, "point", POINT_NAMES)
    unexpected = sorted(set(points) - set(codes))
    if unexpected:
        raise TrimError(f"row readings hold codes {unexpected}, expected only {codes}")
    figures = trimmed_figures(chosen, points)

    # Both runs must see one die: the replica's threshold at 27 C is its fingerprint.
    if setup:
        production_die, = spice.die_thresholds(production_text, 1)
        row_die, = spice.die_thresholds(row_text, 1)
    else:
        production_die, row_die = spice.die_thresholds(row_text, 2)
    figures["die_shift_mv"] = 1000 * abs(row_die - production_die)
    check_repeat(production_text)
    return {**figures, **repeat_figures(production_text)}


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")


def parser():
    parser = argparse.ArgumentParser(prog="python3 -m deltae.trim",
                                     description="Shunt capacitance trim of deltae.")
    parser.add_argument("command", choices=("trim", "trimmed"),
                        help="trim: the procedure at the corner's own point; trimmed: the "
                             "production trim, then the chosen code at the row's point")
    spice.add_run_arguments(parser)
    parser.add_argument("--law", default=str(LAW_PATH),
                        help="detector table (law and per-code factors)")
    parser.add_argument("--readings", help="read 'sweep' and 'point' lines from this file "
                                           "instead of running ngspice")
    return parser


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        if arguments.command == "trim":
            figures = command_trim(arguments)
        else:
            figures = command_trimmed(arguments)
    except (TrimError, OSError) as error:
        print(f"deltae.trim {arguments.command}: error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
