"""The stepped 16-code search against a restarted reference at the sign-off corners."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field, replace
from pathlib import Path

from deltae import spice, trim

NAMES = ("det_v", "ivdd_ma", "de_pct", "von", "pout_dbm", "h2_dbm", "h3_dbm", "vpeak", "pdc_mw",
         "pae_pct", "vdg_sw", "vgs_sw", "vds_bank_off", "vds_drv", "vgd_drv", "vds_cas", "vgd_cas",
         "vstack_min")
TAG = "sweep"
REFERENCE_STEP = "2p"
WORKDIR = spice.ROOT / "build" / "compare"
WORKERS = 4
DOWNWARD_CORNERS = ("tt", "slow_hot")

# Judged by the trim row in CI; printed here only
REPEAT_PVDD_PCT = 0.02
REPEAT_DET_MV = 0.05

CompareError = spice.SpiceError


@dataclass(frozen=True)
class Tolerance:
    label: str
    unit: str
    limit: float
    names: tuple
    scale: float = 1.0
    relative: bool = False
    digits: int = 3


# judged at every code of a search
SEARCH_TOLERANCES = (
    Tolerance("det_v", "mV", 0.3, ("det_v",), scale=1e3),
    Tolerance("ivdd", "%", 0.5, ("ivdd_ma",), relative=True),
    Tolerance("de", "pt", 0.2, ("de_pct",)),
)

# judged on the runs whose figures the rows read: the chain deck's codes 0, 8 and 15, stepped
# with bits only turning on, and the trimmed bench's row run of the chosen code and code 8
ROW_TOLERANCES = (
    Tolerance("pout", "dB", 0.05, ("pout_dbm",)),
    Tolerance("de, pae", "pt", 0.2, ("de_pct", "pae_pct")),
    Tolerance("h2, h3", "dB", 0.5, ("h2_dbm", "h3_dbm")),
    Tolerance("voltages", "mV", 10.0, ("von", "vpeak", "vdg_sw", "vgs_sw", "vds_bank_off", "vds_drv",
                                       "vgd_drv", "vds_cas", "vgd_cas", "vstack_min"),
              scale=1e3, digits=2),
    Tolerance("pdc", "%", 0.5, ("pdc_mw",), relative=True),
)
TOLERANCES = SEARCH_TOLERANCES + ROW_TOLERANCES
CHAIN_CODES = (0, 8, 15)

# the figures that the rows read from each run: the chain's output power (function rows) and
# device voltages, and the trimmed bench's row figures with its printed harmonics
RUN_NAMES = {
    "chain": ("pout_dbm", "vdg_sw", "vgs_sw", "vds_bank_off", "vds_drv", "vgd_drv", "vds_cas", "vgd_cas",
              "vstack_min"),
    "trimmed": ("pout_dbm", "h2_dbm", "h3_dbm", "de_pct", "von", "vpeak", "pdc_mw", "pae_pct"),
}


def row_run_codes(chosen):
    """Codes of the trimmed bench's row run: the chosen code and the untrimmed one, upward."""
    return sorted({chosen, spice.UNTRIMMED_CODE})


# Differences

def difference(tolerance, new, reference):
    """New run less reference in the tolerance's unit; a percentage is of the reference."""
    if tolerance.relative:
        if reference == 0:
            raise CompareError(f"{tolerance.label}: the reference reads 0, so no percentage")
        return 100 * (new - reference) / abs(reference)
    return tolerance.scale * (new - reference)


@dataclass(frozen=True)
class Worst:
    value: float
    code: int
    name: str


def worst(tolerance, new, reference, codes):
    """The largest difference of a tolerance class over the codes; the first one wins a tie."""
    found = None
    for code in codes:
        for name in tolerance.names:
            value = difference(tolerance, spice.reading(new, code, name),
                               spice.reading(reference, code, name))
            if found is None or abs(value) > abs(found.value):
                found = Worst(value, code, name)
    if found is None:
        raise CompareError("no codes to compare")
    return found


def within(tolerance, found):
    return abs(found.value) <= tolerance.limit


# Readings

def complete(readings, codes, where):
    """Readings of exactly these codes, every name a number."""
    if sorted(readings) != sorted(codes):
        raise CompareError(f"{where}: read codes {sorted(readings)}, expected {sorted(codes)}")
    for code in codes:
        for name in NAMES:
            spice.reading(readings, code, name)
    return readings


def stepped_readings(text, codes, where):
    return complete(spice.parse_readings(text, TAG, NAMES), codes, where)


def reference_readings(texts, where):
    """One reading per restarted run, each of its own code."""
    readings = {}
    for code, text in sorted(texts.items()):
        readings.update(complete(spice.parse_readings(text, TAG, NAMES), [code], f"{where} code {code}"))
    return readings


def same_die(texts, where):
    """Every run of a point must build one die: the replica threshold at 27 C is its mark."""
    thresholds = {name: spice.die_thresholds(text, 1)[0] for name, text in texts.items()}
    low, high = min(thresholds.values()), max(thresholds.values())
    if high - low > 1e-9:
        raise CompareError(f"{where}: the runs see different dies (replica threshold "
                           f"{low:.6g} to {high:.6g} V)")


# Codes

def search_codes(readings, law, vdd):
    """(procedure's code, best code, refusal); a die that the procedure refuses gives 'refused'."""
    try:
        chosen, reason = trim.procedure_code(readings, law, vdd), None
    except trim.TrimError as error:
        chosen, reason = "refused", str(error)
    return chosen, trim.pick_code(trim.true_efficiencies(readings)), reason


@dataclass
class Comparison:
    codes: list
    chosen: tuple = None
    best: tuple = None
    worsts: dict = field(default_factory=dict)
    repeat: tuple = None
    missed: list = field(default_factory=list)
    notes: list = field(default_factory=list)


def compare(stepped_text, reference_texts, codes, law, vdd, where):
    """A stepped search against its restarted references over the given codes."""
    codes = list(codes)
    new = stepped_readings(stepped_text, codes, f"{where} stepped")
    if sorted(reference_texts) != sorted(codes):
        raise CompareError(f"{where}: reference runs for codes {sorted(reference_texts)}, "
                           f"expected {sorted(codes)}")
    reference = reference_readings(reference_texts, f"{where} reference")
    same_die({"stepped": stepped_text, **{f"code {code}": text for code, text in reference_texts.items()}},
             where)

    result = Comparison(codes)
    if codes == list(spice.CODES):
        searches = {run: search_codes(readings, law, vdd)
                    for run, readings in (("stepped", new), ("reference", reference))}
        result.chosen = tuple(chosen for chosen, _, _ in searches.values())
        result.best = tuple(best for _, best, _ in searches.values())
        for run, (_, _, reason) in searches.items():
            if reason:
                result.notes.append(f"{where} {run}: the procedure refuses the die: {reason}")
        if result.chosen[0] != result.chosen[1]:
            result.missed.append("procedure's code")
        if result.best[0] != result.best[1]:
            result.missed.append("best code")

    for tolerance in SEARCH_TOLERANCES:
        found = worst(tolerance, new, reference, codes)
        result.worsts[tolerance.label] = found
        if not within(tolerance, found):
            result.missed.append(tolerance.label)

    try:
        figures = trim.repeat_figures(stepped_text, NAMES)
    except trim.TrimError as error:
        raise CompareError(f"{where}: {error}") from None
    result.repeat = (figures["repeat_pvdd_pct"], figures["repeat_det_mv"])
    return result


def compare_runs(runs, reference_texts, where):
    """The rows' figures of stepped runs, {name: (text, codes)}, against the restarted references:
    ({label: (worst, run name)}, missed labels). Each run is judged on the names that the rows
    read from it."""
    reference = reference_readings(reference_texts, f"{where} reference")
    worsts, missed = {}, []
    for name, (text, codes) in runs.items():
        absent = sorted(set(codes) - set(reference))
        if absent:
            raise CompareError(f"{where} {name}: no reference run of codes {absent}")
        same_die({name: text, **{f"code {code}": reference_texts[code] for code in codes}}, where)
        readings = stepped_readings(text, codes, f"{where} {name}")
        for tolerance in ROW_TOLERANCES:
            read = tuple(item for item in tolerance.names if item in RUN_NAMES[name])
            if not read:
                continue
            found = worst(replace(tolerance, names=read), readings, reference, codes)
            if tolerance.label not in worsts or abs(found.value) > abs(worsts[tolerance.label][0].value):
                worsts[tolerance.label] = (found, name)
    for tolerance in ROW_TOLERANCES:
        if tolerance.label in worsts and not within(tolerance, worsts[tolerance.label][0]):
            missed.append(tolerance.label)
    return worsts, missed


# Decks

def downward_steps(codes):
    """Codes stepped downward, each waiting as the upward schedule's rule gives for its step."""
    return spice.slots(sorted(codes, reverse=True))


def corner_points(corner):
    """(labels, point) of a corner; points that coincide are run once."""
    named = [("own", spice.Point(corner.vdd, corner.vdrv, corner.temp)),
             ("production", spice.PRODUCTION),
             ("row", spice.Point(spice.PRODUCTION.vdd, corner.vdrv, corner.temp))]
    points = {}
    for label, point in named:
        points.setdefault(point, []).append(label)
    return [(labels, point) for point, labels in points.items()]


# Runs

@dataclass(frozen=True)
class Job:
    corner: str
    folder: str
    kind: str
    code: int
    deck: str
    init: str
    analyses: int
    temps: tuple

    @property
    def workdir_name(self):
        return self.kind if self.code is None else f"code_{self.code:02d}"


@dataclass
class Outcome:
    text: str = None
    seconds: float = 0.0
    error: str = None


def execute(job, workdir):
    folder = Path(workdir) / job.corner / job.folder / job.workdir_name
    start = time.monotonic()
    try:
        text = spice.run_ngspice(job.deck, folder, "compare", job.init, job.analyses, job.temps)
        return Outcome(text, time.monotonic() - start)
    except (spice.SpiceError, OSError) as error:
        return Outcome(None, time.monotonic() - start, str(error))


def plan(corners, codes, measure, workdir):
    """Searches and their references, longest first, with the chain's sequence at each corner's
    own point. The row runs wait for the production search's code (plan_row_runs)."""
    long_jobs, short_jobs, points = [], [], []
    for corner in corners:
        bench, init = spice.corner_bench(Path(workdir) / corner.name, corner)
        circuit = spice.circuit_text(bench)
        for labels, point in corner_points(corner):
            folder = labels[0]
            points.append((corner.name, labels, point))
            count, temps = spice.run_temps(point, spice.stepped_analyses(measure))
            temps = tuple(temps)
            if "own" in labels and set(CHAIN_CODES) <= set(codes):
                deck = circuit + spice.control_text(point, CHAIN_CODES, TAG, NAMES, measure)
                long_jobs.append(Job(corner.name, folder, "chain", None, deck, init, count, temps))
            if not {"own", "production"} & set(labels):
                continue
            deck = circuit + spice.control_text(point, codes, TAG, NAMES, measure, repeat=True)
            long_jobs.append(Job(corner.name, folder, "stepped", None, deck, init, count, temps))
            if corner.name in DOWNWARD_CORNERS and "own" in labels:
                deck = circuit + spice.control_text(point, codes, TAG, NAMES, measure,
                                                    steps=downward_steps(codes))
                long_jobs.append(Job(corner.name, folder, "downward", None, deck, init, count, temps))
            for code in codes:
                deck = circuit + spice.restarted_control_text(point, [code], TAG, NAMES, measure,
                                                              REFERENCE_STEP)
                short_jobs.append(Job(corner.name, folder, "reference", code, deck, init, count, temps))
    return long_jobs + short_jobs, points


def production_codes(points, outcomes, law):
    """The procedure's code of each corner's production search, as the trimmed bench picks it."""
    chosen = {}
    for corner, labels, _ in points:
        if "production" not in labels:
            continue
        outcome = next((outcome for job, outcome in outcomes.items() if job.corner == corner
                        and job.folder == labels[0] and job.kind == "stepped"), None)
        if outcome is None or outcome.error:
            continue
        try:
            readings = spice.parse_readings(outcome.text, TAG, NAMES)
            chosen[corner] = trim.procedure_code(readings, law, spice.PRODUCTION.vdd)
        except spice.SpiceError:
            continue
    return chosen


def plan_row_runs(corners, points, chosen, measure, workdir):
    """The trimmed bench's row run at the corner's own and row points, and the row point's
    references; a corner whose production search gave no code has none."""
    jobs = []
    benches = {corner.name: spice.corner_bench(Path(workdir) / corner.name, corner) for corner in corners
               if corner.name in chosen}
    for corner, labels, point in points:
        if corner not in chosen or not {"own", "row"} & set(labels):
            continue
        bench, init = benches[corner]
        circuit = spice.circuit_text(bench)
        count, temps = spice.run_temps(point, spice.stepped_analyses(measure))
        codes = row_run_codes(chosen[corner])
        deck = circuit + spice.control_text(point, codes, TAG, NAMES, measure)
        jobs.append(Job(corner, labels[0], "trimmed", None, deck, init, count, tuple(temps)))
        if not {"own", "production"} & set(labels):
            for code in codes:
                deck = circuit + spice.restarted_control_text(point, [code], TAG, NAMES, measure,
                                                              REFERENCE_STEP)
                jobs.append(Job(corner, labels[0], "reference", code, deck, init, count, tuple(temps)))
    return jobs


def run_all(jobs, workdir, workers):
    outcomes = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(execute, job, workdir): job for job in jobs}
        for future in as_completed(futures):
            job = futures[future]
            outcome = future.result()
            outcomes[job] = outcome
            state = "failed" if outcome.error else "done"
            print(f"{job.corner} {job.folder} {job.workdir_name}: {state} in {outcome.seconds:.0f} s "
                  f"({len(outcomes)} of {len(jobs)})", file=sys.stderr, flush=True)
    return outcomes


# Table

@dataclass
class Row:
    corner: str
    labels: list
    comparison: Comparison = None
    errors: list = field(default_factory=list)
    stepped_seconds: float = 0.0
    reference_seconds: float = 0.0
    row_worsts: dict = field(default_factory=dict)
    row_missed: list = field(default_factory=list)

    @property
    def where(self):
        return f"{self.corner} {self.labels[0]}"

    @property
    def missed(self):
        return (self.comparison.missed if self.comparison else []) + self.row_missed


def evaluate(corner, labels, point, codes, outcomes, law, chosen=None):
    """One line of the table from the outcomes of one point's runs."""
    folder = labels[0]
    own = {job: outcome for job, outcome in outcomes.items()
           if job.corner == corner and job.folder == folder and job.kind != "downward"}
    row = Row(corner, labels)
    stepped = next((outcome for job, outcome in own.items() if job.kind == "stepped"), None)
    references = {job.code: outcome for job, outcome in own.items() if job.kind == "reference"}
    sequences = {job.kind: outcome for job, outcome in own.items() if job.kind in ("chain", "trimmed")}
    row.stepped_seconds = sum(outcome.seconds for job, outcome in own.items() if job.kind != "reference")
    row.reference_seconds = sum(outcome.seconds for outcome in references.values())

    for job, outcome in sorted(own.items(), key=lambda item: (item[0].kind != "stepped", item[0].code or 0)):
        if outcome.error:
            row.errors.append(f"{row.where} {job.workdir_name}: {outcome.error}")
    searched = bool({"own", "production"} & set(labels))
    if searched and stepped is None:
        row.errors.append(f"{row.where}: no stepped run")
    if chosen is not None and {"own", "row"} & set(labels) and "trimmed" not in sequences:
        row.errors.append(f"{row.where}: no row run")
    if row.errors:
        return row

    texts = {code: outcome.text for code, outcome in references.items()}
    try:
        if searched:
            row.comparison = compare(stepped.text, texts, codes, law, point.vdd, row.where)
        runs = {"chain": CHAIN_CODES, "trimmed": row_run_codes(chosen) if chosen is not None else None}
        runs = {name: (sequences[name].text, run_codes) for name, run_codes in runs.items()
                if name in sequences}
        if runs:
            row.row_worsts, row.row_missed = compare_runs(runs, texts, row.where)
    except spice.SpiceError as error:
        row.errors.append(str(error))
    return row


def downward_codes(corner, folder, point, codes, outcomes, law):
    """(procedure's code, best code) of the downward run, or an error text."""
    outcome = next((outcome for job, outcome in outcomes.items()
                    if job.corner == corner and job.folder == folder and job.kind == "downward"), None)
    if outcome is None:
        return None
    if outcome.error:
        return f"{corner} downward: {outcome.error}"
    try:
        readings = stepped_readings(outcome.text, codes, f"{corner} downward")
        if list(codes) != list(spice.CODES):
            return ("-", "-")
        return search_codes(readings, law, point.vdd)[:2]
    except spice.SpiceError as error:
        return f"{corner} downward: {error}"


def pair(values):
    return "-" if values is None else f"{values[0]} / {values[1]}"


def worst_cell(tolerance, found, run=None):
    text = f"{found.value:+.{tolerance.digits}f}"
    if len(tolerance.names) > 1:
        text += f" {found.name}"
    where = f"{run} @{found.code}" if run else f"@{found.code}"
    return f"{text} {where}"


def row_cells(row):
    cells = [row.corner, ", ".join(row.labels)]
    result = row.comparison
    if result is None or row.errors:
        cells += ["-"] * (2 + len(SEARCH_TOLERANCES))
    else:
        cells += [pair(result.chosen), pair(result.best)]
        cells += [worst_cell(tolerance, result.worsts[tolerance.label]) for tolerance in SEARCH_TOLERANCES]
    for tolerance in ROW_TOLERANCES:
        found = row.row_worsts.get(tolerance.label)
        cells.append(worst_cell(tolerance, *found) if found and not row.errors else "-")
    if result is None or row.errors:
        cells += ["-", "-"]
    else:
        pvdd, det = result.repeat
        cells += [f"{pvdd:.4f}" + ("*" if pvdd > REPEAT_PVDD_PCT else ""),
                  f"{det:.4f}" + ("*" if det > REPEAT_DET_MV else "")]
    cells += [f"{row.stepped_seconds:.0f}", f"{row.reference_seconds:.0f}"]
    if row.errors:
        cells.append("failed")
    elif row.missed:
        cells.append("missed: " + ", ".join(row.missed))
    else:
        cells.append("met")
    return cells


def rst_table(header, rows):
    widths = [max(len(line[index]) for line in [header, *rows]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in rows]
    return "\n".join([*lines, rule])


def table_header():
    return (["corner", "point", "procedure", "best"]
            + [f"{tolerance.label} {tolerance.unit} ({tolerance.limit:g})" for tolerance in TOLERANCES]
            + [f"repeat pvdd % ({REPEAT_PVDD_PCT:g})", f"repeat det_v mV ({REPEAT_DET_MV:g})",
               "stepped s", "restarted s", "result"])


def report(rows, downward, codes, summary):
    """The tables and the verdict; True where every tolerance is met and every run finished."""
    print(rst_table(table_header(), [row_cells(row) for row in rows]))
    print()
    print("procedure and best: stepped search / restarted reference. det_v, ivdd and de are judged at "
          "every code of the search; pout to pdc on the runs that the rows read (chain: codes 0, 8 "
          "and 15; trimmed: the chosen code and code 8). Each difference is stepped less restarted, "
          "with the run and code where it is largest.")
    if any(row.comparison and (row.comparison.repeat[0] > REPEAT_PVDD_PCT
                               or row.comparison.repeat[1] > REPEAT_DET_MV) for row in rows):
        print("A repeat figure marked * is over the limit of the trim row, which CI judges.")

    failures = [error for row in rows for error in row.errors]
    if downward:
        print()
        lines = []
        for corner, upward, found in downward:
            if isinstance(found, str):
                failures.append(found)
                found = ("failed", "failed")
            upward = upward or ("-", "-")
            lines.append([corner, pair((upward[0], found[0])), pair((upward[1], found[1]))])
        print(rst_table(["corner", "procedure up / down", "best up / down"], lines))
        print()
        print("Downward: codes 15 to 0, each step waiting as the upward rule gives, at the corner's "
              "own point.")

    notes = [note for row in rows if row.comparison for note in row.comparison.notes]
    for line in notes + failures:
        print(line)
    print()
    print(summary)

    missed = [f"{row.where} ({', '.join(row.missed)})" for row in rows if row.missed]
    partial = "" if list(codes) == list(spice.CODES) else \
        f" (codes {', '.join(map(str, codes))} only, so the procedure's code was not compared)"
    if failures:
        print(f"Not every run finished, so the comparison does not pass{partial}.")
        return False
    if missed:
        print(f"Outside the tolerances at {'; '.join(missed)}{partial}.")
        return False
    print(f"Everything is within its tolerances{partial}.")
    return True


# Command

def code_list(text):
    codes = [int(word) for word in text.replace(",", " ").split()]
    if not codes or any(code not in spice.CODES for code in codes) or codes != sorted(set(codes)):
        raise argparse.ArgumentTypeError("codes must rise, without repeats, inside 0..15")
    return codes


def parser():
    parser = argparse.ArgumentParser(prog="python3 -m deltae.compare",
                                     description="The stepped trim search against restarted runs "
                                                 "at the sign-off corners.")
    parser.add_argument("--corners", nargs="+", help="corner names (default all five)")
    parser.add_argument("--codes", type=code_list, default=list(spice.CODES),
                        help="rising codes, for example '0,7,15' (default all 16)")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice processes at a time")
    parser.add_argument("--workdir", default=str(WORKDIR), help="folder for the decks and logs")
    return parser


def main(argv=None):
    arguments = parser().parse_args(argv)
    if arguments.workers < 1:
        print("deltae.compare: error: --workers must be at least 1", file=sys.stderr)
        return 1
    try:
        known = spice.read_corners()
        names = arguments.corners or list(known)
        unknown = [name for name in names if name not in known]
        if unknown:
            raise CompareError(f"unknown corner {', '.join(unknown)} (known: {', '.join(known)})")
        corners = [known[name] for name in dict.fromkeys(names)]
        law = trim.load_law()
        measure = spice.read_measure_block(spice.CHAIN_DECK_PATH)
        spice.check_defined(measure, NAMES, spice.CHAIN_DECK_PATH)
        jobs, points = plan(corners, arguments.codes, measure, arguments.workdir)
    except (spice.SpiceError, OSError) as error:
        print(f"deltae.compare: error: {error}", file=sys.stderr)
        return 1

    start = time.monotonic()
    outcomes = run_all(jobs, arguments.workdir, arguments.workers)
    chosen = {}
    if list(arguments.codes) == list(spice.CODES):
        chosen = production_codes(points, outcomes, law)
        row_jobs = plan_row_runs(corners, points, chosen, measure, arguments.workdir)
        outcomes.update(run_all(row_jobs, arguments.workdir, arguments.workers))
        jobs += row_jobs
    rows = [evaluate(corner, labels, point, arguments.codes, outcomes, law, chosen.get(corner))
            for corner, labels, point in points]
    for corner in corners:
        if list(arguments.codes) == list(spice.CODES) and corner.name not in chosen:
            rows[0].errors.append(f"{corner.name}: the production search gave no code, so no row run")

    downward = []
    for corner, labels, point in points:
        found = downward_codes(corner, labels[0], point, arguments.codes, outcomes, law)
        if found is not None:
            row = next(row for row in rows if row.corner == corner and row.labels == labels)
            upward = None
            if row.comparison and row.comparison.chosen:
                upward = (row.comparison.chosen[0], row.comparison.best[0])
            downward.append((corner, upward, found))

    summed = sum(outcome.seconds for outcome in outcomes.values())
    summary = (f"{len(jobs)} ngspice runs, {time.monotonic() - start:.0f} s elapsed with "
               f"{arguments.workers} at a time, {summed:.0f} s of runs summed.")
    return 0 if report(rows, downward, arguments.codes, summary) else 1


if __name__ == "__main__":
    sys.exit(main())
