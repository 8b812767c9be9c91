"""Runs the deck benches at the corner crossings with signoff sim and writes doc/crossings.rst."""

import argparse
import csv
import dataclasses
import hashlib
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from deltae.spice import ROOT, corner_of

CONFIG = "crossings/deltae.toml"
OUTPUT = "doc/crossings.rst"
WORKDIR = "build/crossings"
PARALLEL = 3

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = 8
STATUS_WORDS = ("met", "missed", "measured")
PASSIVES = {"typ": "typical", "bcs": "bcs", "wcs": "wcs"}
DESIGN_FILES = ("cells/*", "benches/*", "signoff/*.toml", "crossings/*.toml")
CHANGED = "cells/, benches/ or a configuration changed during the runs, so they may mix two designs; run again"


class CrossingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Reading:
    row: str
    limit: str
    unit: str
    value: float
    status: str
    netlist: str


# Configuration

def load_settings(path, root=ROOT):
    """The configuration with its includes, lists of tables joined as signoff adds them up."""
    path = Path(path)
    full = path if path.is_absolute() else root / path
    if not full.is_file():
        raise CrossingError(f"{path} does not exist")
    own = tomllib.loads(full.read_text())
    merged = {}
    for include in listed(own.get("include")):
        merge(merged, load_settings(include, root))
    merge(merged, {key: value for key, value in own.items() if key != "include"})
    return merged


def listed(value):
    if value is None:
        return []
    return [value] if isinstance(value, str) else list(value)


def merge(into, settings):
    for key, value in settings.items():
        if isinstance(value, list) and isinstance(into.get(key), list):
            into[key] = into[key] + value
        elif isinstance(value, dict) and isinstance(into.get(key), dict):
            merge(into[key], value)
        else:
            into[key] = value


def own_crossings(path, root=ROOT):
    """The corners that the crossings file adds, not the sign-off corners that it includes."""
    path = Path(path)
    full = path if path.is_absolute() else root / path
    if not full.is_file():
        raise CrossingError(f"{path} does not exist")
    found = []
    for entry in tomllib.loads(full.read_text()).get("corner", []):
        try:
            found.append(corner_of(entry))
        except (KeyError, TypeError, ValueError) as error:
            raise CrossingError(f"{path}: corner {entry.get('name', '?')} lacks a usable {error}") from None
    if not found:
        raise CrossingError(f"{path} adds no [[corner]]")
    return found


def deck_benches(settings):
    benches = [entry["name"] for entry in settings.get("bench", []) if "deck" in entry]
    if not benches:
        raise CrossingError("the configuration has no deck benches")
    return benches


def one_corner_rows(settings, benches):
    """Rows that the specification holds at named corners, which signoff sim judges at the crossing too."""
    return [entry["name"] for entry in settings.get("spec", [])
            if entry.get("corners") and entry.get("figure", "").rpartition(".")[0] in benches]


# What signoff sim leaves

def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} does not exist")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise CrossingError(f"{path}: the header is not {','.join(VALUES_HEADER)}")

    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise CrossingError(f"{path}:{number}: {len(line)} fields, expected {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise CrossingError(f"{path}:{number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise CrossingError(f"{path}:{number}: {row} is {text}")
        values.append((row, where, value, unit, netlist))
    return values


def read_table(path):
    """Rows of table.md as (about, limit, worst, unit, where, status)."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} does not exist")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit | Worst |") or not lines[1].startswith("|---"):
        raise CrossingError(f"{path}: no table header")

    rows = []
    for number, line in enumerate(lines[2:], start=3):
        # the row's words may hold an escaped bar
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)]
        if len(cells) != TABLE_COLUMNS + 2 or cells[0] or cells[-1]:
            raise CrossingError(f"{path}:{number}: expected {TABLE_COLUMNS} cells")
        about, limit, worst, unit, where, _, _, status = cells[1:-1]
        rows.append((about, limit, worst, unit, where, status))
    return rows


def read_run(folder, crossing, names=None):
    """Pairs each row of values.csv with its line in table.md, in the order signoff writes both.

    names maps a row's about text to its name, for rows that signoff gave no value."""
    folder = Path(folder)
    values = read_values(folder / "spec" / "values.csv")
    table = read_table(folder / "spec" / "table.md")

    if not table:
        raise CrossingError(f"{folder}: signoff judged no row")
    unmeasured = [row for row in table if not row[2]]
    if unmeasured:
        # A run that gave no value is kept as a listed miss, never as a pass.
        if values or len(unmeasured) != len(table) or any(row[5] != "not measured" for row in unmeasured):
            raise CrossingError(f"{folder}: no value for '{unmeasured[0][0]}' at {crossing}")
        unknown = [about for about, *_ in table if about not in (names or {})]
        if unknown:
            raise CrossingError(f"{folder}: no value for '{unknown[0]}' at {crossing}, a row of no known name")
        return [Reading(names[about], limit, unit, math.nan, "not measured", "none")
                for about, limit, _, unit, _, _ in table]
    if len(values) != len(table):
        raise CrossingError(f"{folder}: values.csv has {len(values)} values for {len(table)} rows in table.md")

    readings = []
    for (row, where, value, unit, netlist), (about, limit, worst, table_unit, table_where, status) \
            in zip(values, table):
        if where != crossing or table_where != crossing:
            raise CrossingError(f"{folder}: {row} was judged at {where}, not {crossing}")
        if unit != table_unit or worst != f"{value:.5g}":
            raise CrossingError(f"{folder}: {row} reads {value:g} {unit} in values.csv "
                                f"and {worst} {table_unit} in table.md")
        word = status.split(" ")[0]
        if word not in STATUS_WORDS:
            raise CrossingError(f"{folder}: {row} is '{status}' at {crossing}")
        readings.append(Reading(row, limit, unit, value,
                                word + " (stretch)" * status.endswith("(stretch)"), netlist))
    return readings


# Runs

def run_folder(workdir, crossing, bench):
    return Path(workdir) / crossing / bench


def simulate(config, bench, crossing, workdir, names=None):
    folder = run_folder(workdir, crossing, bench)
    folder.parent.mkdir(parents=True, exist_ok=True)
    log = folder.parent / f"{bench}.log"
    command = ["signoff", "sim", str(config), bench, "--corner", crossing, "-j", "1", "--out", str(folder)]
    try:
        with open(log, "w") as stream:
            done = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise CrossingError("signoff is not on PATH") from None

    # signoff sim exits 1 for a missed row as well as for a failed run, so read_run tells them apart
    if done.returncode not in (0, 1):
        last = [line for line in log.read_text().splitlines() if line.strip()][-1:] or ["no output"]
        raise CrossingError(f"signoff sim {bench} --corner {crossing} exited with {done.returncode} "
                            f"({last[0].strip()}); see {log}")
    try:
        readings = read_run(folder, crossing, names)
    except CrossingError as error:
        raise CrossingError(f"{error}; see {log}") from None
    if any(reading.status == "not measured" for reading in readings):
        why = [line.split("not measured:", 1)[1].strip() for line in log.read_text().splitlines()
               if "not measured:" in line]
        if not why:
            raise CrossingError(f"{folder}: a row was not measured and {log} gives no reason")
        readings = [dataclasses.replace(reading, status=f"not measured ({why[0]})")
                    if reading.status == "not measured" else reading for reading in readings]
    return readings


def run_all(config, benches, crossings, workdir, parallel, names=None):
    jobs = [(bench, crossing.name) for crossing in crossings for bench in benches]
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        futures = {job: pool.submit(simulate, config, *job, workdir, names) for job in jobs}

    results, failures = {}, []
    for (bench, crossing), future in futures.items():
        try:
            results[bench, crossing] = future.result()
        except CrossingError as error:
            failures.append(str(error))
    if failures:
        raise CrossingError(f"{len(failures)} of {len(jobs)} runs failed:\n  " + "\n  ".join(failures))
    return results


def design_digest(root=ROOT):
    digest = hashlib.sha256()
    for pattern in DESIGN_FILES:
        for path in sorted(Path(root).glob(pattern)):
            if path.is_file():
                digest.update(str(path.relative_to(root)).encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


# Document

def simple_table(header, rows):
    widths = [max(len(line[column]) for line in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule, *[line(row) for row in rows], rule]


def passives(crossing):
    parts = (crossing.res, crossing.cap, crossing.hbt)
    if len(set(parts)) == 1:
        return PASSIVES.get(parts[0], parts[0])
    return ", ".join(f"{name} {PASSIVES.get(part, part)}" for name, part in zip(("res", "cap", "hbt"), parts))


def figure(value):
    return "-" if math.isnan(value) else f"{value:.4g}"


def cell(reading):
    if reading.status.startswith("not measured"):
        return "not measured"
    return f"{figure(reading.value)} {reading.status}"


def merged_rows(benches, crossings, results):
    """One line per row: (row, limit, unit, {crossing: reading}), benches in order."""
    rows = []
    for bench in benches:
        names = None
        for crossing in crossings:
            readings = results[bench, crossing.name]
            found = [(reading.row, reading.limit, reading.unit) for reading in readings]
            if names is None:
                names = found
                rows += [(row, limit, unit, {}) for row, limit, unit in found]
            elif found != names:
                raise CrossingError(f"bench {bench} judged other rows at {crossing.name} "
                                    f"than at {crossings[0].name}")
            for reading in readings:
                next(line for line in rows if line[0] == reading.row)[3][crossing.name] = reading
    return rows


def paragraph(text):
    return [*textwrap.wrap(text, width=100), ""]


def document(config, benches, crossings, results, one_corner=(), extracted=(), commands=(), section=None):
    rows = merged_rows(benches, crossings, results)
    netlists = sorted({reading.netlist for readings in results.values() for reading in readings
                       if not reading.status.startswith("not measured")})
    count = len(rows) * len(crossings)
    missed = [row for row, _, _, readings in rows for reading in readings.values()
              if reading.status.startswith("missed")]

    if section:
        lines = [section, "-" * len(section), ""]
    else:
        lines = ["Corner crossings", "================", ""]
    lines += paragraph(f"Generated by ``make crossings`` (deltae/crossings.py) from ``signoff sim {config}``, "
                       f"on the {' and '.join(netlists)} netlists. Do not edit.")
    if extracted:
        lines += paragraph(f"The drawn blocks ({', '.join(extracted)}) are simulated from their extracted "
                           "netlists (``make extracted``), and the coils and the top-level passives from "
                           "the schematic. signoff calls a run schematic where any listed block has no "
                           "layout.")
    if section:
        lines += paragraph(f"The crossings are those above. The bench{'es' if len(benches) > 1 else ''} "
                           f"{', '.join(benches)} {'are' if len(benches) > 1 else 'is'} run once at each "
                           "of them, outside CI.")
    else:
        lines += paragraph("The sign-off corners pair slow transistors with the low supplies and "
                           "worst-case passives, and fast transistors with the high supplies and "
                           "best-case passives. The crossings below combine the ranges the other ways. "
                           f"Every deck bench ({', '.join(benches)}) is run once at each of them, "
                           "outside CI.")
    if commands:
        lines += paragraph(f"The command benches ({', '.join(commands)}) take minutes each and are run "
                           "at the sign-off corners only.")
    if not section:
        lines += simple_table(["Crossing", "MOS", "Passives", "vdd V", "vdrv V", "Temp. C"],
                              [[crossing.name, crossing.process, passives(crossing), f"{crossing.vdd:g}",
                                f"{crossing.vdrv:g}", f"{crossing.temp:g}"] for crossing in crossings])
        lines.append("")
    lines += paragraph("Each cell of the next table holds the figure and the verdict that signoff "
                       "printed for the row at that crossing.")

    header = ["Row", "Limit", *[crossing.name for crossing in crossings]]
    body = [[row, f"{limit} {unit}".strip(),
             *[cell(readings[crossing.name]) for crossing in crossings]]
            for row, limit, unit, readings in rows]
    lines += simple_table(header, body)
    lines.append("")

    unmeasured = [(row, name, reading.status) for row, _, _, readings in rows
                  for name, reading in readings.items() if reading.status.startswith("not measured")]
    if missed:
        lines += paragraph(f"{len(missed)} of {count} figures miss their limit, in "
                           f"{', '.join(dict.fromkeys(missed))}.")
    elif not unmeasured:
        lines += paragraph(f"All {count} figures meet their limits.")
    for row, name, status in unmeasured:
        lines += paragraph(f"{row} was not measured at {name}, a listed miss: signoff gave it no value "
                           f"because {status.removeprefix('not measured (').removesuffix(')')}.")
    if unmeasured and not missed:
        lines += paragraph(f"The other {count - len(unmeasured)} figures meet their limits.")
    if one_corner:
        verb, pronoun = ("is", "it") if len(one_corner) == 1 else ("are", "them")
        lines += paragraph("Note that signoff sim judges every row of a bench at the corner it is given, "
                           f"so {', '.join(one_corner)} {verb} judged here although the specification "
                           f"names fewer corners for {pronoun}.")
    return "\n".join(lines).rstrip() + "\n"


def with_section(text, section, body):
    """text with the section titled section replaced by body, or body appended."""
    lines = text.rstrip("\n").split("\n")
    start = next((index for index, line in enumerate(lines[:-1])
                  if line == section and lines[index + 1] == "-" * len(section)), None)
    if start is None:
        return "\n".join(lines) + "\n\n" + body
    end = next((index for index in range(start + 2, len(lines) - 1)
                if lines[index] and lines[index + 1] == "-" * len(lines[index])), len(lines))
    head = "\n".join(lines[:start]).rstrip("\n")
    tail = "\n".join(lines[end:])
    return head + "\n\n" + body + ("\n" + tail + "\n" if tail else "")


def parser():
    parser = argparse.ArgumentParser(prog="python3 -m deltae.crossings",
                                     description="Runs the deck benches at the corner crossings and "
                                                 "writes their table.")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--output", default=OUTPUT)
    parser.add_argument("--workdir", default=WORKDIR, help="folder for the runs")
    parser.add_argument("--parallel", type=int, default=PARALLEL, help="signoff sim runs at a time")
    parser.add_argument("--benches", nargs="+", help="deck benches to run (default: every one)")
    parser.add_argument("--section", help="write the table as this section of the output, which must "
                                          "exist, replacing an older section of that title")
    return parser


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        if arguments.parallel < 1:
            raise CrossingError("--parallel must be 1 or more")
        settings = load_settings(arguments.config)
        benches = deck_benches(settings)
        if arguments.benches:
            unknown = sorted(set(arguments.benches) - set(benches))
            if unknown:
                raise CrossingError(f"{arguments.config} has no deck bench {', '.join(unknown)}")
            benches = [bench for bench in benches if bench in arguments.benches]
        output = Path(arguments.output)
        if arguments.section and not output.is_file():
            raise CrossingError(f"{output} does not exist, so there is nothing to add a section to")
        crossings = own_crossings(arguments.config)
        print(f"{len(benches)} benches at {len(crossings)} crossings, {arguments.parallel} at a time")

        workdir = Path(arguments.workdir).resolve()
        # The runs take minutes, and a table that mixes two versions of a deck or cell would pass unseen.
        before = design_digest()
        try:
            names = {entry["about"]: entry["name"] for entry in settings.get("spec", []) if "about" in entry}
            results = run_all(arguments.config, benches, crossings, workdir, arguments.parallel, names)
        except CrossingError as error:
            if design_digest() != before:
                raise CrossingError(f"{error}\n{CHANGED}") from None
            raise
        if design_digest() != before:
            raise CrossingError(CHANGED)
        extracted = [cell["name"] for cell in settings.get("cell", []) if cell.get("extracted")]
        commands = [entry["name"] for entry in settings.get("bench", []) if "command" in entry]
        text = document(arguments.config, benches, crossings, results, one_corner_rows(settings, benches),
                        extracted, commands, arguments.section)
        if arguments.section:
            text = with_section(output.read_text(), arguments.section, text)
        output.write_text(text)
    except (CrossingError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"deltae.crossings: error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {output}")
    unmeasured = sorted({reading.row for readings in results.values() for reading in readings
                         if reading.status.startswith("not measured")})
    if unmeasured:
        print(f"deltae.crossings: error: not measured at some crossing, listed in {output}: "
              f"{', '.join(unmeasured)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
