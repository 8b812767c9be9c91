"""Decks, ngspice runs and readings of the deltae chain testbench."""

import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH_PATH = ROOT / "benches" / "chain_tb.sp"
CHAIN_DECK_PATH = ROOT / "benches" / "chain.sp"
CONFIG_PATH = ROOT / "signoff" / "deltae.toml"

CODES = tuple(range(16))
UNTRIMMED_CODE = 8
TRIM_SOURCES = ("Vt3", "Vt2", "Vt1", "Vt0")

# Codes stepped on one powered die, as a tester does. The first window opens after the gate
# biases have settled from power-up; a later code only waits until its own residual is inside
# the comparison's tolerances (design notes, "Stepped search"). A bank bit that turns off
# charges its floating node from 0 V through its rppd hold, so the highest such bit sets the
# wait; a step that only turns bits on waits for the detector and the gate biases.
F0 = 2.44e9
WINDOW = 10 / F0
MAX_STEP = "3p"
START_SETTLE = 80e-9
CODE_SETTLE = 12e-9
OFF_SETTLE = (14e-9, 24e-9, 40e-9, 240e-9)
EDGE = 0.1e-9

END_MARK = "deltae run complete"
ANALYSES = ("tran", "dc", "op", "ac", "noise", "tf", "pz", "sens", "disto", "sp")
BLOCK_FORBIDDEN = ("reset", "alter", "altermod", "alterparam", "run", "quit", "exit", "source",
                   "destroy", "setplot", *ANALYSES)

# Measure failures show up as empty fields, which the reading parser
# rejects where the value is used. Every other ngspice error is fatal.
TOLERATED_ERRORS = (
    re.compile(r"^Error: measure\s"),
    re.compile(r'^Error: RHS ".*" invalid'),
    re.compile(r"^Error: &\w+: no such variable"),
)
FATAL_TEXT = ("timestep too small", "simulation(s) aborted", "simulation interrupted",
              "no simulations run")


class SpiceError(Exception):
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


def number(value):
    return repr(float(value))


# Readings

# Logs of finished runs

def shown(path):
    """The path from the project's root where it lies inside it, else as given."""
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else str(path)


def run_file(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise SpiceError(f"{shown(path)} does not exist")
    return path.read_text(errors="replace")


def logged_value(text, name, source):
    """The one 'name = value' line of a log, as a finite number."""
    values = re.findall(rf"^{name} = (\S*)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise SpiceError(f"{source}: expected one '{name} = ' line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise SpiceError(f"{source}: {name} reads '{values[0]}', not a number") from None
    if not math.isfinite(value):
        raise SpiceError(f"{source}: {name} reads '{values[0]}'")
    return value


def parse_line(line, where, names):
    """(code, {name: value}) from 'TAG code=N name=value ...'.

    An empty value (a failed measure) is kept as None and refused where it is used.
    """
    fields = {}
    for word in line.split()[1:]:
        name, equals, value = word.partition("=")
        if not equals or not re.fullmatch(r"\w+", name) or name in fields:
            raise SpiceError(f"{where}: garbled field '{word}'")
        fields[name] = value

    code_text = fields.pop("code", None)
    if code_text is None or not re.fullmatch(r"\d+", code_text):
        raise SpiceError(f"{where}: no code number")
    code = int(code_text)
    if code not in CODES:
        raise SpiceError(f"{where}: code {code} is outside 0..15")
    if set(fields) != set(names):
        missing = sorted(set(names) - set(fields))
        extra = sorted(set(fields) - set(names))
        raise SpiceError(f"{where}: fields missing {missing}, unexpected {extra}")

    values = {}
    for name in names:
        if fields[name] == "":
            values[name] = None
            continue
        try:
            value = float(fields[name])
        except ValueError:
            raise SpiceError(f"{where}: {name} is not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"{where}: {name} is {fields[name]}")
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
            raise SpiceError(f"{where}: code {code} is read twice")
        readings[code] = values
    return readings


def reading(readings, code, name):
    if code not in readings:
        raise SpiceError(f"code {code} was not read")
    value = readings[code][name]
    if value is None:
        raise SpiceError(f"code {code}: {name} is empty (its measure failed)")
    return value


def check_sweep(readings):
    missing = [code for code in CODES if code not in readings]
    if missing:
        raise SpiceError(f"the sweep has {len(readings)} of 16 codes, missing {missing}")


# Measure block of the chain deck

def marked_lines(lines, stripped, name, chain_deck):
    begins = [index for index, line in enumerate(stripped) if line == f"* {name} begin"]
    ends = [index for index, line in enumerate(stripped) if line == f"* {name} end"]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise SpiceError(f"{chain_deck}: needs one '* {name} begin' line and one "
                         f"'* {name} end' line after it")
    return begins[0], [line.rstrip() for line in lines[begins[0] + 1:ends[0]]]


def read_measure_block(chain_deck):
    """Setup lines, replica lines and the measure block of one window from the chain deck.

    The replica lines follow the deck's transient and give the switch threshold; the measure
    block reads the window that ends at t_end, so a stepped run repeats it for each code.
    """
    chain_deck = Path(chain_deck)
    if not chain_deck.is_file():
        raise SpiceError(f"chain deck {chain_deck} does not exist")
    lines = chain_deck.read_text().splitlines()
    stripped = [line.strip().lower() for line in lines]

    replica_begin, replica = marked_lines(lines, stripped, "replica", chain_deck)
    measure_begin, block = marked_lines(lines, stripped, "measure", chain_deck)
    if measure_begin < replica_begin:
        raise SpiceError(f"{chain_deck}: the measure block comes before the replica lines")
    tran_index = replica_begin - 1
    if tran_index < 0 or not stripped[tran_index].startswith("tran "):
        raise SpiceError(f"{chain_deck}: the line above '* replica begin' is not a tran command")
    if stripped[tran_index].split()[1:2] != [MAX_STEP] or stripped[tran_index].split()[-1] != MAX_STEP:
        raise SpiceError(f"{chain_deck}: the tran command must use the step {MAX_STEP} of the searches")
    control = [index for index, line in enumerate(stripped[:tran_index]) if line == ".control"]
    if not control:
        raise SpiceError(f"{chain_deck}: the tran command is not inside .control")

    setup = [lines[index].strip() for index in range(control[-1] + 1, tran_index)
             if stripped[index].split()[:1] in (["save"], ["option"], ["options"])]
    for line in block:
        command = line.strip().lower().split()[:1]
        if command and command[0] in BLOCK_FORBIDDEN:
            raise SpiceError(f"{chain_deck}: the measure block holds '{line.strip()}', "
                             f"which would change the circuit, the plot or the run")
    return setup, replica, block


def defined_name(line):
    """The vector or measure that a line of the measure block sets, else None."""
    words = line.replace("=", " = ").split()
    if len(words) >= 2 and words[0].lower() == "let":
        return words[1]
    if len(words) >= 3 and words[0].lower() in ("meas", "measure"):
        return words[2]
    return None


def check_defined(measure, names, chain_deck):
    _, _, block = measure
    defined = {defined_name(line) for line in block}
    missing = [name for name in names if name not in defined]
    if missing:
        raise SpiceError(f"the measure block of {chain_deck} defines no {', '.join(missing)}")


# Decks

def circuit_text(bench):
    # Decks that must see the same die share this text and the header's seed.
    return (f"* deltae trim\n"
            f".include {Path(bench.header).resolve()}\n"
            f".include {Path(bench.netlist).resolve()}\n"
            f".include {Path(bench.testbench).resolve()}\n")


def code_alters(code, vdrv):
    """A static code for the model's block runs, whose trim sources are DC only."""
    levels = [vdrv if code >> bit & 1 else 0.0 for bit in (3, 2, 1, 0)]
    return [f"alter {source} dc={number(level)}" for source, level in zip(TRIM_SOURCES, levels)]


def settle_time(before, after):
    """Wait before the window of a code stepped from another one."""
    turned_off = before & ~after
    if not turned_off:
        return CODE_SETTLE
    return OFF_SETTLE[turned_off.bit_length() - 1]


def slots(codes):
    """(code, window end) for codes stepped in the given order on one die. Each code's
    window is the last ten periods of its slot."""
    end = START_SETTLE + WINDOW
    steps = [(codes[0], end)]
    for before, code in zip(codes, codes[1:]):
        end += settle_time(before, code) + WINDOW
        steps.append((code, end))
    return steps


def schedule(codes, repeat=False):
    """Slots of codes stepped upward on one die, the first code read again at the end where
    repeat is set."""
    codes = list(codes)
    if not codes:
        raise SpiceError("a stepped run needs at least one code")
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise SpiceError(f"codes {codes} do not rise, and a stepped run goes upward")
    return slots(codes + codes[:1] if repeat else codes)


def stepped_alters(steps, vdrv):
    """Trim sources as PWL: each code's levels from the previous window's end, with real edges."""
    lines = []
    for bit, source in zip((3, 2, 1, 0), TRIM_SOURCES):
        levels = [vdrv if code >> bit & 1 else 0.0 for code, _ in steps]
        points = [0.0, levels[0]]
        for index in range(1, len(steps)):
            if levels[index] != levels[index - 1]:
                start = steps[index - 1][1]
                points += [start, levels[index - 1], start + EDGE, levels[index]]
        lines.append(f"alter @{source}[pwl] = [ {' '.join(number(point) for point in points)} ]")
    return lines


def tran_line(stop):
    return f"tran {MAX_STEP} {number(stop)} 0 {MAX_STEP}"


def point_alters(point):
    return [f"option temp={number(point.temp)}",
            f"alter Vdd dc={number(point.vdd)}",
            f"alter Vdrv dc={number(point.vdrv)}"]


def window_lines(code, end, block, tag, names):
    """One code's window: the block, its reading, and the block's vectors dropped, so that a
    failed measure at the next code leaves an empty field instead of this code's value."""
    fields = " ".join(f"{name}=$&{name}" for name in names)
    defined = sorted({name for name in map(defined_name, block) if name})
    return [f"let t_end = {number(end)}", *block,
            f'echo "{tag} code={code} {fields}"',
            f"unlet {' '.join(defined)}"]


def die_lines(replica):
    """The replica's threshold alone: its value tells one die from another."""
    kept = [line.strip() for line in replica
            if line.strip().lower().startswith(("dc ", "let irep", "meas dc vth"))]
    if len(kept) != 3:
        raise SpiceError("the replica lines need the threshold (dc, let irep, meas dc vth) "
                         "for the die check")
    return [*kept, 'echo "die vth=$&vth"', "destroy all"]


def opening_lines(point, measure):
    """The control section's start: the die check at 27 C, and the point's supplies and
    temperature."""
    setup, replica, _ = measure
    lines = [".control", *setup]
    if point.temp != PRODUCTION.temp:
        lines.append(f"option temp={number(PRODUCTION.temp)}")
        lines += die_lines(replica)
        lines += point_alters(point)
    else:
        lines += point_alters(point)
        lines += die_lines(replica)
    return lines


def control_text(point, codes, tag, names, measure, repeat=False, steps=None):
    """One transient with the codes stepped upward on one die, each read over its window.
    With repeat, the first code is read again after the last, tagged 'repeat'. Given steps
    of (code, window end) in any order are taken as they are."""
    lines = opening_lines(point, measure)
    lines += stepped_lines(point.vdrv, codes, tag, names, measure, repeat, steps)
    lines += [f'echo "{END_MARK}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stepped_lines(vdrv, codes, tag, names, measure, repeat=False, steps=None):
    """The stepped transient and its windows, on the supplies and temperature already set."""
    _, replica, block = measure
    steps = steps or schedule(codes, repeat)
    lines = stepped_alters(steps, vdrv)
    lines += [tran_line(steps[-1][1]), *replica]
    for index, (code, end) in enumerate(steps):
        window_tag = tag if index < len(codes) else "repeat"
        lines += window_lines(code, end, block, window_tag, names)
    return lines + ["destroy all"]


def restarted_control_text(point, codes, tag, names, measure, step):
    """The reference for the stepped run: each code from power-up in a transient of its own at
    the given maximum step, read over the first window of a stepped run."""
    _, replica, block = measure
    lines = opening_lines(point, measure)
    for code in codes:
        (_, end), = schedule([code])
        lines += stepped_alters([(code, end)], point.vdrv)
        lines += [f"tran {step} {number(end)} 0 {step}", *replica]
        lines += window_lines(code, end, block, tag, names)
        lines.append("destroy all")
    lines += [f'echo "{END_MARK}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stepped_analyses(measure):
    """Analyses of a stepped deck after its die check: the transient and the replica lines'."""
    _, replica, _ = measure
    commands = [line.strip().lower().split()[:1] for line in replica]
    return 1 + sum(1 for command in commands if command and command[0] in ANALYSES)


# Kit files for a run outside signoff

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's models cannot be found")
    return root


LIMITS_PATH = ROOT / "signoff" / "deltae.limits.toml"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    vdrv: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


TT = Corner("tt", "tt", PRODUCTION.vdd, PRODUCTION.vdrv, PRODUCTION.temp)


def corner_of(entry):
    """A corner from a [[corner]] table of a configuration."""
    return Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["params"]["vdrv"]),
                  float(entry["temp"]), entry.get("res", "typ"), entry.get("cap", "typ"),
                  entry.get("hbt", "typ"))


def read_corners(path=LIMITS_PATH):
    """The sign-off corners by name, from the limits file."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} does not exist, so the corners are not known")
    corners = {}
    for entry in tomllib.loads(path.read_text()).get("corner", []):
        corners[entry["name"]] = corner_of(entry)
    if not corners:
        raise SpiceError(f"{path} holds no corners")
    return corners


def corner_header(pdk_root, corner, options="", seed=1):
    """Models, temperature and parameters of a corner, as signoff writes them."""
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        raise SpiceError(f"{models} does not exist (is PDK_ROOT right?)")
    libraries = [("cornerMOSlv.lib", f"mos_{corner.process}"), ("cornerMOShv.lib", f"mos_{corner.process}"),
                 ("cornerRES.lib", f"res_{corner.res}"), ("cornerCAP.lib", f"cap_{corner.cap}"),
                 ("cornerHBT.lib", f"hbt_{corner.hbt}"), ("cornerDIO.lib", f"dio_{corner.process}")]
    lines = [f"* {corner.name}"]
    lines += [f".lib {models / name} {section}" for name, section in libraries]
    lines += [f".include {models / 'sg13g2_bondpad.lib'}",
              f".option seed={seed} {options}".rstrip(),
              f".temp {number(corner.temp)}",
              f".param vdd={number(corner.vdd)}",
              f".param vdrv={number(corner.vdrv)}"]
    return "\n".join(lines) + "\n"


def tt_header(pdk_root, options=""):
    return corner_header(pdk_root, TT, options)


def corner_bench(workdir, corner=TT, seed=1):
    """The chain testbench at a corner as signoff would give it, with the configured cells."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    settings = read_config()
    header = workdir / f"{corner.name}_header.spice"
    header.write_text(corner_header(kit_root(), corner, settings.get("spice", {}).get("options", ""), seed))
    netlist = workdir / "cells.spice"
    netlist.write_text("".join(cell.read_text() for cell in library_cells(settings)))
    bench = Bench(header=header, netlist=netlist, testbench=TESTBENCH_PATH, chain_deck=CHAIN_DECK_PATH)
    return bench, spiceinit_for(None, workdir)


def tt_bench(workdir):
    return corner_bench(workdir)


def kit_spiceinit(pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in
              ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    return "\n".join(lines) + "\n"


def read_config(config=CONFIG_PATH):
    config = Path(config)
    if not config.is_file():
        raise SpiceError(f"{config} does not exist, so the cells are not known (give --cells)")
    return tomllib.loads(config.read_text())


def library_cells(settings):
    """The leaf cells that signoff puts in $SIGNOFF_NETLIST: a drawn cell's extracted netlist, else its schematic."""
    library = settings.get("library", {})
    if "cells" not in library or "schematic" not in library:
        raise SpiceError("the configuration has no [library] cells and schematic")
    extracted = {cell["name"]: cell["extracted"] for cell in settings.get("cell", []) if cell.get("extracted")}
    paths = []
    for cell in library["cells"]:
        path = ROOT / extracted.get(cell, library["schematic"].format(cell=cell))
        if not path.is_file():
            raise SpiceError(f"no netlist for {cell} at {path} (make extracted writes the core's)")
        paths.append(path)
    return paths


# Start-up file

def find_spiceinit(explicit=None, workdir=None, required=True):
    if explicit:
        if not Path(explicit).is_file():
            raise SpiceError(f"{explicit} does not exist")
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
    raise SpiceError("no .spiceinit found (give --spiceinit, or run where one is); looked at "
                     + ", ".join(str(candidate) for candidate in candidates))


def spiceinit_text(source):
    return spiceinit_text_from(Path(source).read_text(), source)


def spiceinit_text_from(text, source):
    if not re.search(r"^\s*osdi\s+\S*psp103\.osdi", text, re.MULTILINE):
        raise SpiceError(f"{source} loads no psp103 OSDI model, so the kit's MOS devices would not load")

    # The thread count is forced to one, so every run gives the same numbers.
    lines = [line for line in text.splitlines() if not re.match(r"\s*set\s+num_threads\b", line)]
    lines.insert(0, "set num_threads=1")
    if not any(re.match(r"\s*setcs\s+sourcepath\b", line) for line in lines):
        lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def spiceinit_for(explicit, workdir):
    source = find_spiceinit(explicit, workdir, required=False)
    if source:
        return spiceinit_text(source)
    return spiceinit_text_from(kit_spiceinit(kit_root()), "the kit's OSDI list")


# ngspice

def check_log(text, log, analyses, temp):
    for line in text.splitlines():
        clean = line.strip()
        lower = clean.lower()
        if any(fatal in lower for fatal in FATAL_TEXT):
            raise SpiceError(f"ngspice: {clean} (see {log})")
        if lower.startswith("error") and not any(pattern.match(clean) for pattern in TOLERATED_ERRORS):
            raise SpiceError(f"ngspice: {clean} (see {log})")

    if END_MARK not in text:
        raise SpiceError(f"ngspice stopped before the end of the deck (see {log})")

    temps = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
    if len(temps) != analyses:
        raise SpiceError(f"ngspice reported {len(temps)} analyses, expected {analyses} (see {log})")
    expected = list(temp) if isinstance(temp, (list, tuple)) else [temp] * analyses
    for value, wanted in zip(temps, expected):
        if abs(value - wanted) > 1e-6:
            raise SpiceError(f"ngspice ran at {value:g} C, not {wanted:g} C (see {log})")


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
        raise SpiceError(f"ngspice exited with {result.returncode} (see {log})")
    check_log(text, log, analyses, temp)
    return text


def run_temps(point, analyses):
    """Analysis count and temperatures of a deck: the die check runs first, at 27 C."""
    return analyses + 1, [PRODUCTION.temp] + [point.temp] * analyses


def die_thresholds(text, count):
    values = re.findall(r"^die vth=(\S*)\s*$", text, re.MULTILINE)
    if len(values) != count:
        raise SpiceError(f"expected {count} 'die vth=' line(s), found {len(values)}")
    thresholds = []
    for value in values:
        try:
            thresholds.append(float(value))
        except ValueError:
            raise SpiceError(f"die check reads '{value}', not a number") from None
        if not math.isfinite(thresholds[-1]):
            raise SpiceError("die check reads a value that is not finite")
    return thresholds


# Signoff corner and run setup

def add_run_arguments(parser):
    """Options of a command bench; signoff gives each through its environment instead."""
    parser.add_argument("--workdir", help="folder for decks and logs (default $SIGNOFF_DIR)")
    parser.add_argument("--header", help="models, temperature and parameters (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cell netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--testbench", default=str(TESTBENCH_PATH), help="testbench body")
    parser.add_argument("--deck", default=str(CHAIN_DECK_PATH),
                        help="chain deck that holds the measure block")
    parser.add_argument("--spiceinit", help=".spiceinit to copy beside the decks")
    parser.add_argument("--vdd", type=float, help="vdd in V (default $SIGNOFF_VDD)")
    parser.add_argument("--vdrv", type=float, help="vdrv in V (default $SIGNOFF_VDRV)")
    parser.add_argument("--temp", type=float, help="temperature in C (default $SIGNOFF_TEMP)")


def environment_value(value, variable, convert=float):
    if value is not None:
        return value
    text = os.environ.get(variable, "").strip()
    if not text:
        raise SpiceError(f"{variable} is not set and no option gives it")
    try:
        return convert(text)
    except ValueError:
        raise SpiceError(f"{variable} = '{text}' is not a number") from None


def corner_point(arguments):
    return Point(vdd=environment_value(arguments.vdd, "SIGNOFF_VDD"),
                 vdrv=environment_value(arguments.vdrv, "SIGNOFF_VDRV"),
                 temp=environment_value(arguments.temp, "SIGNOFF_TEMP"))


def simulation_setup(arguments):
    workdir = arguments.workdir or os.environ.get("SIGNOFF_DIR")
    if not workdir:
        raise SpiceError("SIGNOFF_DIR is not set and --workdir was not given")
    bench = Bench(header=Path(environment_value(arguments.header, "SIGNOFF_HEADER", str)),
                  netlist=Path(environment_value(arguments.netlist, "SIGNOFF_NETLIST", str)),
                  testbench=Path(arguments.testbench),
                  chain_deck=Path(arguments.deck))
    for path in (bench.header, bench.netlist, bench.testbench):
        if not path.is_file():
            raise SpiceError(f"{path} does not exist")
    init = spiceinit_text(find_spiceinit(arguments.spiceinit, workdir))
    return Path(workdir), bench, init


def prepare(arguments, names):
    workdir, bench, init = simulation_setup(arguments)
    measure = read_measure_block(bench.chain_deck)
    check_defined(measure, names, bench.chain_deck)
    return workdir, bench, init, measure
