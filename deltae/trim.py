"""Production trim of the deltae drain shunt capacitance."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
LAW_PATH = Path(__file__).resolve().with_name("detector_law.csv")
TESTBENCH_PATH = ROOT / "benches" / "chain_tb.sp"
CHAIN_DECK_PATH = ROOT / "benches" / "chain.sp"

CODES = tuple(range(16))
UNTRIMMED_CODE = 8
TRIM_SOURCES = ("Vt3", "Vt2", "Vt1", "Vt0")
FIT_POINTS = 5

SWEEP_NAMES = ("det_v", "ivdd_ma", "de_pct", "von")
POINT_NAMES = ("pout_dbm", "de_pct", "von", "von_signed", "vpeak", "pdc_mw", "pae_pct")
END_MARK = "deltae run complete"
BLOCK_FORBIDDEN = ("reset", "alter", "altermod", "alterparam", "run", "quit", "exit", "source")
ANALYSES = ("tran", "dc", "op", "ac", "noise", "tf", "pz", "sens", "disto", "sp")

# Measure failures show up as empty fields, which the reading parser
# rejects where the value is used. Every other ngspice error is fatal.
TOLERATED_ERRORS = (
    re.compile(r"^Error: measure\s"),
    re.compile(r'^Error: RHS ".*" invalid'),
    re.compile(r"^Error: &\w+: no such variable"),
)
FATAL_TEXT = ("timestep too small", "simulation(s) aborted", "simulation interrupted",
              "no simulations run")


class TrimError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    vdd: float
    vdrv: float
    temp: float


PRODUCTION = Point(vdd=0.8, vdrv=1.2, temp=27.0)


@dataclass(frozen=True)
class Bench:
    header: Path
    netlist: Path
    testbench: Path
    chain_deck: Path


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

def load_law(path=LAW_PATH):
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"detector table {path} does not exist (python3 -m deltae.detector_law makes it)")

    rows = [line.strip() for line in path.read_text().splitlines()]
    rows = [line for line in rows if line and not line.startswith("#")]
    if not rows or rows[0].replace(" ", "") != "det_v,pout_mw":
        raise TrimError(f"{path}: the first row must be the header det_v,pout_mw")

    pairs = []
    for row in rows[1:]:
        fields = row.split(",")
        try:
            pair = tuple(float(field) for field in fields)
        except ValueError:
            raise TrimError(f"{path}: unreadable row '{row}'") from None
        if len(pair) != 2 or not all(math.isfinite(value) for value in pair):
            raise TrimError(f"{path}: unreadable row '{row}'")
        pairs.append(pair)

    if len(pairs) < 2:
        raise TrimError(f"{path}: the table needs at least two rows")
    det_v, pout_mw = np.array(pairs).T
    if np.any(np.diff(det_v) <= 0) or np.any(np.diff(pout_mw) <= 0):
        raise TrimError(f"{path}: det_v and pout_mw must both rise strictly from row to row")
    return det_v, pout_mw


def law_power(law, det_v):
    table_det, table_pout = law
    if not math.isfinite(det_v) or det_v < table_det[0] or det_v > table_det[-1]:
        raise TrimError(f"det_v = {det_v:g} V is outside the detector table "
                        f"({table_det[0]:g} to {table_det[-1]:g} V)")
    return float(np.interp(det_v, table_det, table_pout))


def estimated_efficiency(pout_mw, vdd, ivdd_ma):
    if not (math.isfinite(ivdd_ma) and ivdd_ma > 0):
        raise TrimError(f"vdd current {ivdd_ma:g} mA is not positive")
    if not (math.isfinite(vdd) and vdd > 0):
        raise TrimError(f"vdd {vdd:g} V is not positive")
    return 100.0 * pout_mw / (vdd * ivdd_ma)


# Readings

def parse_line(line, where, names):
    """(code, {name: value}) from 'TAG code=N name=value ...'.

    An empty value (a failed measure) is kept as None and refused where it is used.
    """
    fields = {}
    for word in line.split()[1:]:
        name, equals, value = word.partition("=")
        if not equals or not re.fullmatch(r"\w+", name) or name in fields:
            raise TrimError(f"{where}: garbled field '{word}'")
        fields[name] = value

    code_text = fields.pop("code", None)
    if code_text is None or not re.fullmatch(r"\d+", code_text):
        raise TrimError(f"{where}: no code number")
    code = int(code_text)
    if code not in CODES:
        raise TrimError(f"{where}: code {code} is outside 0..15")
    if set(fields) != set(names):
        missing = sorted(set(names) - set(fields))
        extra = sorted(set(fields) - set(names))
        raise TrimError(f"{where}: fields missing {missing}, unexpected {extra}")

    values = {}
    for name in names:
        if fields[name] == "":
            values[name] = None
            continue
        try:
            value = float(fields[name])
        except ValueError:
            raise TrimError(f"{where}: {name} is not a number") from None
        if not math.isfinite(value):
            raise TrimError(f"{where}: {name} is {fields[name]}")
        values[name] = value
    return code, values


def tagged_lines(text, tag):
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words and words[0] == tag:
            yield line, f"line {number} ('{line.strip()}')"


def parse_readings(text, tag, names):
    readings = {}
    for line, where in tagged_lines(text, tag):
        code, values = parse_line(line, where, names)
        if code in readings:
            raise TrimError(f"{where}: code {code} is read twice")
        readings[code] = values
    return readings


def reading(readings, code, name):
    if code not in readings:
        raise TrimError(f"code {code} was not read")
    value = readings[code][name]
    if value is None:
        raise TrimError(f"code {code}: {name} is empty (its measure failed)")
    return value


def check_sweep(readings):
    missing = [code for code in CODES if code not in readings]
    if missing:
        raise TrimError(f"the sweep has {len(readings)} of 16 codes, missing {missing}")


# Procedure

def sweep_estimates(readings, law, vdd):
    check_sweep(readings)
    estimates = []
    for code in CODES:
        try:
            power = law_power(law, reading(readings, code, "det_v"))
            estimates.append(estimated_efficiency(power, vdd, reading(readings, code, "ivdd_ma")))
        except TrimError as error:
            raise TrimError(f"code {code}: {error}") from None
    return estimates


def true_efficiencies(readings):
    check_sweep(readings)
    return [reading(readings, code, "de_pct") for code in CODES]


def trim_figures(readings, law, vdd):
    chosen = pick_code(sweep_estimates(readings, law, vdd))
    efficiencies = true_efficiencies(readings)
    best = pick_code(efficiencies)
    around = efficiencies[max(best - 1, 0):min(best + 1, CODES[-1]) + 1]
    worse_end = min(efficiencies[0], efficiencies[-1])
    return {
        "code_chosen": chosen,
        "code_best": best,
        "code_error": abs(chosen - best),
        "von": abs(reading(readings, best, "von")),
        "de_spread_pp": max(around) - min(around),
        "code_best_inside": int(CODES[0] < best < CODES[-1]),
        "de_span_pp": max(efficiencies) - worse_end,
    }


def trimmed_figures(chosen, point_readings):
    figures = {"code_chosen": chosen}
    for name in POINT_NAMES:
        figures[name] = reading(point_readings, chosen, name)
    figures["von"] = abs(figures["von"])
    figures["von_untrimmed"] = abs(reading(point_readings, UNTRIMMED_CODE, "von"))
    figures["trim_gain_pp"] = figures["de_pct"] - reading(point_readings, UNTRIMMED_CODE, "de_pct")
    return figures


# Decks

def read_measure_block(chain_deck):
    """Setup lines, tran line and measure block from the chain deck's .control section."""
    chain_deck = Path(chain_deck)
    if not chain_deck.is_file():
        raise TrimError(f"chain deck {chain_deck} does not exist")
    lines = chain_deck.read_text().splitlines()
    stripped = [line.strip().lower() for line in lines]

    begins = [index for index, line in enumerate(stripped) if line == "* measure begin"]
    ends = [index for index, line in enumerate(stripped) if line == "* measure end"]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise TrimError(f"{chain_deck}: needs one '* measure begin' line and one "
                        f"'* measure end' line after it")
    begin, end = begins[0], ends[0]

    tran_index = begin - 1
    if tran_index < 0 or not stripped[tran_index].startswith("tran "):
        raise TrimError(f"{chain_deck}: the line above '* measure begin' is not a tran command")
    control = [index for index, line in enumerate(stripped[:tran_index]) if line == ".control"]
    if not control:
        raise TrimError(f"{chain_deck}: the tran command is not inside .control")

    setup = [lines[index].strip() for index in range(control[-1] + 1, tran_index)
             if stripped[index].split()[:1] in (["save"], ["option"], ["options"])]
    block = [line.rstrip() for line in lines[begin + 1:end]]
    for line in block:
        command = line.strip().lower().split()[:1]
        if command and command[0] in BLOCK_FORBIDDEN:
            raise TrimError(f"{chain_deck}: the measure block holds '{line.strip()}', "
                            f"which would change the circuit or stop the run")
    return setup, lines[tran_index].strip(), block


def check_defined(measure, names, chain_deck):
    _, _, block = measure
    defined = set()
    for line in block:
        words = line.replace("=", " = ").split()
        if len(words) >= 2 and words[0].lower() == "let":
            defined.add(words[1])
        elif len(words) >= 3 and words[0].lower() in ("meas", "measure"):
            defined.add(words[2])
    missing = [name for name in names if name not in defined]
    if missing:
        raise TrimError(f"the measure block of {chain_deck} defines no {', '.join(missing)}")


def analyses_per_code(measure):
    _, _, block = measure
    commands = [line.strip().lower().split()[:1] for line in block]
    return 1 + sum(1 for command in commands if command and command[0] in ANALYSES)


def circuit_text(bench):
    # Decks that must see the same die share this text and the header's seed.
    return (f"* deltae trim\n"
            f".include {Path(bench.header).resolve()}\n"
            f".include {Path(bench.netlist).resolve()}\n"
            f".include {Path(bench.testbench).resolve()}\n")


def number(value):
    return repr(float(value))


def code_alters(code, vdrv):
    levels = [vdrv if code >> bit & 1 else 0.0 for bit in (3, 2, 1, 0)]
    return [f"alter {source} dc={number(level)}" for source, level in zip(TRIM_SOURCES, levels)]


def point_alters(point):
    return [f"option temp={number(point.temp)}",
            f"alter Vdd dc={number(point.vdd)}",
            f"alter Vdrv dc={number(point.vdrv)}"]


def measured_code(code, vdrv, tran, block, tag, names):
    fields = " ".join(f"{name}=$&{name}" for name in names)
    return [*code_alters(code, vdrv), tran, *block,
            f'echo "{tag} code={code} {fields}"',
            "destroy all"]


def die_lines(block):
    """The replica's threshold alone: its value tells one die from another."""
    kept = [line.strip() for line in block
            if line.strip().lower().startswith(("dc ", "let irep", "meas dc vth"))]
    if len(kept) != 3:
        raise TrimError("the measure block needs its replica lines (dc, let irep, meas dc vth) "
                        "for the die check")
    return [*kept, 'echo "die vth=$&vth"', "destroy all"]


def control_text(point, codes, tag, names, measure):
    setup, tran, block = measure
    lines = [".control", *setup]
    if point.temp != PRODUCTION.temp:
        lines.append(f"option temp={number(PRODUCTION.temp)}")
        lines += die_lines(block)
        lines += point_alters(point)
    else:
        lines += point_alters(point)
        lines += die_lines(block)
    for code in codes:
        lines += measured_code(code, point.vdrv, tran, block, tag, names)
    lines += [f'echo "{END_MARK}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_deck(bench, point, measure):
    return circuit_text(bench) + control_text(point, CODES, "sweep", SWEEP_NAMES, measure)


def point_deck(bench, point, codes, measure):
    return circuit_text(bench) + control_text(point, codes, "point", POINT_NAMES, measure)


# ngspice

def find_spiceinit(explicit=None, workdir=None, required=True):
    if explicit:
        if not Path(explicit).is_file():
            raise TrimError(f"{explicit} does not exist")
        return Path(explicit)

    candidates = [Path.cwd() / ".spiceinit"]
    if os.environ.get("SPICE_USERINIT_DIR"):
        candidates.insert(0, Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit")
    if workdir:
        candidates.append(Path(workdir) / ".spiceinit")
    for candidate in candidates:
        if candidate.is_file():
            return candidate
    if not required:
        return None
    raise TrimError("no .spiceinit found (give --spiceinit, or run where one is); looked at "
                    + ", ".join(str(candidate) for candidate in candidates))


def spiceinit_text(source):
    return spiceinit_text_from(Path(source).read_text(), source)


def spiceinit_text_from(text, source):
    if not re.search(r"^\s*osdi\s+\S*psp103\.osdi", text, re.MULTILINE):
        raise TrimError(f"{source} loads no psp103 OSDI model, so the kit's MOS devices would not load")

    # The thread count is forced to one, so every run gives the same numbers.
    lines = [line for line in text.splitlines() if not re.match(r"\s*set\s+num_threads\b", line)]
    lines.insert(0, "set num_threads=1")
    if not any(re.match(r"\s*setcs\s+sourcepath\b", line) for line in lines):
        lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def check_log(text, log, analyses, temp):
    for line in text.splitlines():
        clean = line.strip()
        lower = clean.lower()
        if any(fatal in lower for fatal in FATAL_TEXT):
            raise TrimError(f"ngspice: {clean} (see {log})")
        if lower.startswith("error") and not any(pattern.match(clean) for pattern in TOLERATED_ERRORS):
            raise TrimError(f"ngspice: {clean} (see {log})")

    if END_MARK not in text:
        raise TrimError(f"ngspice stopped before the end of the deck (see {log})")

    temps = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
    if len(temps) != analyses:
        raise TrimError(f"ngspice reported {len(temps)} analyses, expected {analyses} (see {log})")
    expected = list(temp) if isinstance(temp, (list, tuple)) else [temp] * analyses
    for value, wanted in zip(temps, expected):
        if abs(value - wanted) > 1e-6:
            raise TrimError(f"ngspice ran at {value:g} C, not {wanted:g} C (see {log})")


def run_ngspice(deck_text, workdir, name, init_text, analyses, temp):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(init_text)
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(deck_text)

    command = ["ngspice", "-b", deck.name]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", *command]
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=workdir, stdin=subprocess.DEVNULL,
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise TrimError(f"ngspice exited with {result.returncode} (see {log})")
    check_log(text, log, analyses, temp)
    return text


# Commands

def run_temps(point, analyses):
    """Analysis count and temperatures of a deck: the die check runs first, at 27 C."""
    return analyses + 1, [PRODUCTION.temp] + [point.temp] * analyses


def die_thresholds(text, count):
    values = re.findall(r"^die vth=(\S*)\s*$", text, re.MULTILINE)
    if len(values) != count:
        raise TrimError(f"expected {count} 'die vth=' line(s), found {len(values)}")
    thresholds = []
    for value in values:
        try:
            thresholds.append(float(value))
        except ValueError:
            raise TrimError(f"die check reads '{value}', not a number") from None
        if not math.isfinite(thresholds[-1]):
            raise TrimError("die check reads a value that is not finite")
    return thresholds


def environment_value(value, variable, convert=float):
    if value is not None:
        return value
    text = os.environ.get(variable, "").strip()
    if not text:
        raise TrimError(f"{variable} is not set and no option gives it")
    try:
        return convert(text)
    except ValueError:
        raise TrimError(f"{variable} = '{text}' is not a number") from None


def corner_point(arguments):
    return Point(vdd=environment_value(arguments.vdd, "SIGNOFF_VDD"),
                 vdrv=environment_value(arguments.vdrv, "SIGNOFF_VDRV"),
                 temp=environment_value(arguments.temp, "SIGNOFF_TEMP"))


def simulation_setup(arguments):
    workdir = arguments.workdir or os.environ.get("SIGNOFF_DIR")
    if not workdir:
        raise TrimError("SIGNOFF_DIR is not set and --workdir was not given")
    bench = Bench(header=Path(environment_value(arguments.header, "SIGNOFF_HEADER", str)),
                  netlist=Path(environment_value(arguments.netlist, "SIGNOFF_NETLIST", str)),
                  testbench=Path(arguments.testbench),
                  chain_deck=Path(arguments.deck))
    for path in (bench.header, bench.netlist, bench.testbench):
        if not path.is_file():
            raise TrimError(f"{path} does not exist")
    init = spiceinit_text(find_spiceinit(arguments.spiceinit, workdir))
    return Path(workdir), bench, init


def prepare(arguments, names):
    workdir, bench, init = simulation_setup(arguments)
    measure = read_measure_block(bench.chain_deck)
    check_defined(measure, names, bench.chain_deck)
    return workdir, bench, init, measure


def search(arguments, point, names, name):
    """Log of the 16-code search at point, and the setup for later runs on the same die."""
    if arguments.readings:
        return Path(arguments.readings).read_text(), None
    setup = prepare(arguments, names)
    workdir, bench, init, measure = setup
    text = run_ngspice(sweep_deck(bench, point, measure), workdir, name, init,
                       *run_temps(point, len(CODES) * analyses_per_code(measure)))
    return text, setup


def command_trim(arguments):
    point = corner_point(arguments)
    law = load_law(arguments.law)
    text, _ = search(arguments, point, SWEEP_NAMES, "trim")
    return trim_figures(parse_readings(text, "sweep", SWEEP_NAMES), law, point.vdd)


def command_trimmed(arguments):
    row = corner_point(arguments)
    law = load_law(arguments.law)

    production_text, setup = search(arguments, PRODUCTION, SWEEP_NAMES + POINT_NAMES, "production")
    sweep = parse_readings(production_text, "sweep", SWEEP_NAMES)
    chosen = pick_code(sweep_estimates(sweep, law, PRODUCTION.vdd))

    # Same circuit text and seed as the production run, so the same die
    codes = sorted({chosen, UNTRIMMED_CODE})
    row_text = production_text
    if setup:
        workdir, bench, init, measure = setup
        row_text = run_ngspice(point_deck(bench, row, codes, measure), workdir, "row", init,
                               *run_temps(row, len(codes) * analyses_per_code(measure)))
    points = parse_readings(row_text, "point", POINT_NAMES)
    unexpected = sorted(set(points) - set(codes))
    if unexpected:
        raise TrimError(f"row readings hold codes {unexpected}, expected only {codes}")
    figures = trimmed_figures(chosen, points)

    # Both runs must see one die: the replica's threshold at 27 C is its fingerprint.
    if setup:
        production_die, = die_thresholds(production_text, 1)
        row_die, = die_thresholds(row_text, 1)
    else:
        production_die, row_die = die_thresholds(row_text, 2)
    figures["die_shift_mv"] = 1000 * abs(row_die - production_die)
    return figures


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
    parser.add_argument("--workdir", help="folder for decks and logs (default $SIGNOFF_DIR)")
    parser.add_argument("--header", help="models, temperature and parameters (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cell netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--testbench", default=str(TESTBENCH_PATH), help="testbench body")
    parser.add_argument("--deck", default=str(CHAIN_DECK_PATH),
                        help="chain deck that holds the measure block")
    parser.add_argument("--law", default=str(LAW_PATH), help="detector table")
    parser.add_argument("--spiceinit", help=".spiceinit to copy beside the decks")
    parser.add_argument("--vdd", type=float, help="vdd in V (default $SIGNOFF_VDD)")
    parser.add_argument("--vdrv", type=float, help="vdrv in V (default $SIGNOFF_VDRV)")
    parser.add_argument("--temp", type=float, help="temperature in C (default $SIGNOFF_TEMP)")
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
