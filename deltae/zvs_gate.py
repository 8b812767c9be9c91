"""Turn-on voltage and drain efficiency over the 16 codes with an ideal source on the switch gate."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from deltae import spice

DECK_PATH = spice.ROOT / "benches" / "zvs_gate_waveform.sp"
BUILD = spice.ROOT / "build" / "zvs5_work"
TT = spice.PRODUCTION
ZVS_LIMIT = 0.1
WORKERS = 3

# The chain's switch gate at tt, code 8 (signoff sim signoff/deltae.toml chain --corner tt):
# vg_switch_bias is the window mean, vg_switch_swing half of max less min.
CHAIN_GATE_BIAS = 1.00757
CHAIN_GATE_SWING = 0.91317
LARGE_SWING = 1.3
LOWER_BIAS = 0.1
FLAT_TOP = 1 / 6

NAMES = ("de_pct", "von_signed", "voff_signed", "pout_dbm", "pvdd_mw", "vpeak", "on_pct",
         "vg_mean", "vg_max", "vg_min", "g1_cos", "g1_sin", "g2_cos", "g2_sin", "g3_cos", "g3_sin",
         "loss_lf_pct", "loss_lo_pct", "harmonics_pct", "bank_loss_pct", "switch_pct", "rest_pct")
GATE_NAMES = ("pgate_mw",)
GATE_ONLY_SAVES = ("gate_src", "vgate#branch")


@dataclass(frozen=True)
class Waveform:
    name: str
    about: str
    bias: float
    amplitude: float
    h3_ratio: float
    h3_phase: float = 0.0
    h2_ratio: float = 0.0
    h2_phase: float = 0.0

    def text(self):
        text = (f"{self.name}: {self.about}, mean {self.bias:.4f} V, fundamental {self.amplitude:.4f} V, "
                f"third harmonic {self.h3_ratio:.4f} of it at {self.h3_phase:+.1f} deg")
        if self.h2_ratio:
            text += f", second {self.h2_ratio:.4f} at {self.h2_phase:+.1f} deg"
        return text


WAVEFORMS = (
    Waveform("a", "sine at the chain's gate bias and swing", CHAIN_GATE_BIAS, CHAIN_GATE_SWING, 0.0),
    Waveform("b", "a with a flat-top third harmonic", CHAIN_GATE_BIAS, CHAIN_GATE_SWING, FLAT_TOP),
    Waveform("c", "sine, larger swing and lower bias", CHAIN_GATE_BIAS - LOWER_BIAS,
             LARGE_SWING * CHAIN_GATE_SWING, 0.0),
    Waveform("d", "c with a flat-top third harmonic", CHAIN_GATE_BIAS - LOWER_BIAS,
             LARGE_SWING * CHAIN_GATE_SWING, FLAT_TOP),
)


# Deck

def split_deck(path=DECK_PATH):
    """The deck's circuit (title line dropped) and its control blocks."""
    path = Path(path)
    lines = path.read_text().splitlines()
    stripped = [line.strip().lower() for line in lines]
    if ".control" not in stripped:
        raise spice.SpiceError(f"{path} has no .control section")
    body = "\n".join(lines[1:stripped.index(".control")]) + "\n"
    setup, replica, block = spice.read_measure_block(path)
    _, gate_block = spice.marked_lines(lines, stripped, "gate", path)
    spice.check_defined((setup, replica, block), NAMES, path)
    return body, (setup, replica, block), gate_block


def chain_setup(setup):
    """The deck's save lines less the ideal source's, which the chain does not have."""
    kept = []
    for line in setup:
        words = [word for word in line.split() if word.lower() not in GATE_ONLY_SAVES]
        if len(words) > 1:
            kept.append(" ".join(words))
    return kept


def waveform_lines(waveform):
    # alterparam needs a reset, which drops every alter and option given before it
    values = {"vg_bias": waveform.bias, "vg_amp": waveform.amplitude,
              "h2_ratio": waveform.h2_ratio, "h2_phase": waveform.h2_phase,
              "h3_ratio": waveform.h3_ratio, "h3_phase": waveform.h3_phase}
    return [f"alterparam {name}={spice.number(value)}" for name, value in values.items()] + ["reset"]


def harmonic(values, order):
    """Amplitude and phase (rad) of one harmonic of the gate, as amplitude * sin(k wt + phase)."""
    cosine, sine = values[f"g{order}_cos"], values[f"g{order}_sin"]
    if cosine is None or sine is None:
        raise spice.SpiceError(f"the gate's harmonic {order} is missing")
    return math.hypot(cosine, sine), math.atan2(cosine, sine)


def relative_phase(values, order):
    """Phase of harmonic k against k times the fundamental's, in degrees from -180 to 180."""
    _, first = harmonic(values, 1)
    _, phase = harmonic(values, order)
    return math.degrees(math.remainder(phase - order * first, 2 * math.pi))


def replays(values, code):
    """The chain's gate at one code as waveforms of the ideal source: to its third harmonic (e),
    and its mean and fundamental alone (f)."""
    if values["vg_mean"] is None:
        raise spice.SpiceError(f"the chain's gate mean at code {code} is missing")
    first, _ = harmonic(values, 1)
    second, _ = harmonic(values, 2)
    third, _ = harmonic(values, 3)
    return [Waveform("e", f"the chain's gate at code {code} to its third harmonic", values["vg_mean"], first,
                     third / first, relative_phase(values, 3), second / first, relative_phase(values, 2)),
            Waveform("f", f"sine at the chain's gate mean and fundamental at code {code}", values["vg_mean"],
                     first, 0.0)]


def with_waveform(control, waveform):
    lines = control.splitlines()
    return "\n".join([lines[0], *waveform_lines(waveform), *lines[1:]]) + "\n"


def circuit_text(header, cells, testbench):
    return (f"* deltae zvs gate waveform\n"
            f".include {Path(header).resolve()}\n"
            f".include {Path(cells).resolve()}\n"
            f".include {Path(testbench).resolve()}\n")


# Runs

@dataclass(frozen=True)
class Setup:
    workdir: Path
    header: Path
    cells: Path
    body: Path
    init: str
    measure: tuple
    gate_block: list


def prepare(workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    settings = spice.read_config()
    header = workdir / "tt_header.spice"
    header.write_text(spice.tt_header(spice.kit_root(), settings.get("spice", {}).get("options", "")))
    cells = workdir / "cells.spice"
    cells.write_text("".join(path.read_text() for path in spice.library_cells(settings)))
    text, measure, gate_block = split_deck()
    body = workdir / "zvs_gate_tb.sp"
    body.write_text(text)
    return Setup(workdir, header, cells, body, spice.spiceinit_for(None, workdir), measure, gate_block)


def ideal_run(setup, waveform):
    setup_lines, replica, block = setup.measure
    measure = (setup_lines, replica, block + setup.gate_block)
    control = spice.control_text(TT, spice.CODES, "zvs", NAMES + GATE_NAMES, measure)
    deck = circuit_text(setup.header, setup.cells, setup.body) + with_waveform(control, waveform)
    return spice.run_ngspice(deck, setup.workdir / waveform.name, f"zvs_{waveform.name}", setup.init,
                             *spice.run_temps(TT, spice.stepped_analyses(measure)))


def chain_run(setup):
    setup_lines, replica, block = setup.measure
    measure = (chain_setup(setup_lines), replica, block)
    control = spice.control_text(TT, spice.CODES, "zvs", NAMES, measure)
    deck = circuit_text(setup.header, setup.cells, spice.TESTBENCH_PATH) + control
    return spice.run_ngspice(deck, setup.workdir / "chain", "zvs_chain", setup.init,
                             *spice.run_temps(TT, spice.stepped_analyses(measure)))


def restart_run(setup, waveform, codes):
    """Each code from power-up in its own transient, against the stepped run's windows."""
    setup_lines, replica, block = setup.measure
    measure = (setup_lines, replica, block)
    control = spice.restarted_control_text(TT, codes, "zvs", NAMES, measure, spice.MAX_STEP)
    deck = circuit_text(setup.header, setup.cells, setup.body) + with_waveform(control, waveform)
    analyses = len(codes) * spice.stepped_analyses(measure)
    name = f"restart_{waveform.name}"
    return spice.run_ngspice(deck, setup.workdir / name, f"zvs_{name}", setup.init,
                             *spice.run_temps(TT, analyses))


def saved_log(workdir, name):
    log = Path(workdir) / name / f"zvs_{name}.log"
    if not log.is_file():
        raise spice.SpiceError(f"{log} does not exist, so run without --reuse first")
    text = log.read_text(errors="replace")
    if spice.END_MARK not in text:
        raise spice.SpiceError(f"{log} stops before the end of its deck")
    return text


def readings(text, names, codes=spice.CODES):
    values = spice.parse_readings(text, "zvs", names)
    missing = [code for code in codes if code not in values]
    if missing:
        raise spice.SpiceError(f"codes {missing} were not read")
    return values


# Tables

def gate_harmonics(values):
    """Fundamental amplitude, the second harmonic over it, and the third harmonic's flat-top part
    over it (negative where it sharpens the top)."""
    first, _ = harmonic(values, 1)
    second, _ = harmonic(values, 2)
    third, _ = harmonic(values, 3)
    return first, second / first, third / first * math.cos(math.radians(relative_phase(values, 3)))


def field(values, name, form):
    value = values[name]
    return "missing" if value is None else format(value, form)


def peak_code(values):
    known = {code: row["de_pct"] for code, row in values.items() if row["de_pct"] is not None}
    if len(known) != len(values):
        raise spice.SpiceError("an efficiency is missing, so the peak is not known")
    return max(known, key=known.get)


def main_table(runs, chain):
    titles = [f"{name} v_on" for name in runs] + [f"{name} DE %" for name in runs]
    if chain:
        titles += ["chain v_on", "chain DE %"]
    lines = ["code  " + "  ".join(f"{title:>11}" for title in titles)]
    for code in spice.CODES:
        cells = [field(values[code], "von_signed", "+11.3f") for values in runs.values()]
        cells += [field(values[code], "de_pct", "11.2f") for values in runs.values()]
        if chain:
            cells += [field(chain[code], "von_signed", "+11.3f"), field(chain[code], "de_pct", "11.2f")]
        lines.append(f"{code:4d}  " + "  ".join(f"{cell:>11}" for cell in cells))
    return lines


def peak_lines(runs):
    lines = []
    for name, values in runs.items():
        if any(row["von_signed"] is None for row in values.values()):
            raise spice.SpiceError(f"{name}: a turn-on voltage is missing, so no code can be called nearest ZVS")
        best = peak_code(values)
        closest = min(spice.CODES, key=lambda code: abs(values[code]["von_signed"]))
        von = values[best]["von_signed"]
        verdict = "within" if abs(von) <= ZVS_LIMIT else "outside"
        lines.append(f"{name}: peak {values[best]['de_pct']:.2f} % at code {best}, v_on {von:+.3f} V "
                     f"({verdict} {ZVS_LIMIT:g} V); smallest |v_on| {abs(values[closest]['von_signed']):.3f} V "
                     f"at code {closest}, {values[closest]['de_pct']:.2f} %")
    return lines


DETAIL = (("pout_dbm", "+.3f"), ("pvdd_mw", ".3f"), ("voff_signed", "+.3f"), ("vpeak", ".3f"),
          ("on_pct", ".1f"), ("loss_lf_pct", ".2f"), ("loss_lo_pct", ".2f"), ("harmonics_pct", ".2f"),
          ("bank_loss_pct", ".2f"), ("switch_pct", ".2f"), ("rest_pct", ".2f"))


def detail_table(name, values, codes):
    extra = [(title, form) for title, form in (("pgate_mw", ".3f"),) if title in values[codes[0]]]
    titles = ["vg_mean", "vg_max", "vg_min", "g1_amp", "h2_ratio", "h3_flat",
              *(title for title, _ in DETAIL + tuple(extra))]
    lines = [f"{name}:", "code  " + "  ".join(f"{title:>13}" for title in titles)]
    for code in codes:
        row = values[code]
        gate = [field(row, "vg_mean", ".4f"), field(row, "vg_max", ".3f"), field(row, "vg_min", ".3f")]
        try:
            first, second, flat = gate_harmonics(row)
            gate += [f"{first:.4f}", f"{second:.4f}", f"{flat:+.4f}"]
        except spice.SpiceError:
            gate += ["missing"] * 3
        cells = gate + [field(row, title, form) for title, form in DETAIL + tuple(extra)]
        lines.append(f"{code:4d}  " + "  ".join(f"{cell:>13}" for cell in cells))
    return lines


def restart_lines(stepped, restarted):
    lines = ["code  stepped v_on  restarted v_on  stepped DE %  restarted DE %"]
    for code, row in restarted.items():
        lines.append(f"{code:4d}  {stepped[code]['von_signed']:+12.4f}  {row['von_signed']:+14.4f}  "
                     f"{stepped[code]['de_pct']:12.3f}  {row['de_pct']:14.3f}")
    return lines


# Command line

def parser():
    parser = argparse.ArgumentParser(prog="python3 -m deltae.zvs_gate",
                                     description="Runs benches/zvs_gate_waveform.sp at tt with four switch-gate "
                                                 "waveforms over codes 0 to 15, and the chain beside them.")
    parser.add_argument("--workdir", default=str(BUILD / "run"), help="folder for decks and logs")
    parser.add_argument("--waveforms", default="abcd", help="waveforms to run, from abcd")
    parser.add_argument("--no-chain", action="store_true", help="leave out the chain's 16 codes")
    parser.add_argument("--replay", type=int, choices=spice.CODES, metavar="CODE",
                        help="also run the chain's gate at this code, to its third harmonic (e) and as a "
                             "sine of its mean and fundamental (f)")
    parser.add_argument("--restart", type=lambda text: [int(code) for code in text.split(",")],
                        help="codes to run again from power-up with waveform a, one transient each")
    parser.add_argument("--reuse", action="store_true", help="read the logs of an earlier run in --workdir")
    return parser


def run_all(arguments, chosen, workdir):
    """Logs by run name. The replay waits for the chain, whose gate it copies."""
    if arguments.reuse:
        names = [waveform.name for waveform in chosen]
        names += [] if arguments.no_chain else ["chain"]
        names += ["e", "f"] if arguments.replay is not None else []
        names += ["restart_a"] if arguments.restart else []
        return {name: saved_log(workdir, name) for name in names}

    setup = prepare(workdir)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {}
        if not arguments.no_chain:
            jobs["chain"] = pool.submit(chain_run, setup)
        jobs.update({waveform.name: pool.submit(ideal_run, setup, waveform) for waveform in chosen})
        if arguments.restart:
            jobs["restart_a"] = pool.submit(restart_run, setup, WAVEFORMS[0], arguments.restart)
        if arguments.replay is not None:
            chain = readings(jobs["chain"].result(), NAMES)
            for waveform in replays(chain[arguments.replay], arguments.replay):
                jobs[waveform.name] = pool.submit(ideal_run, setup, waveform)
        return {name: job.result() for name, job in jobs.items()}


def main(argv=None):
    arguments = parser().parse_args(argv)
    chosen = [waveform for waveform in WAVEFORMS if waveform.name in arguments.waveforms]
    workdir = Path(arguments.workdir)
    try:
        if not chosen:
            raise spice.SpiceError(f"'{arguments.waveforms}' names none of the waveforms a to d")
        if arguments.replay is not None and arguments.no_chain:
            raise spice.SpiceError("--replay copies the chain's gate, so it needs the chain")
        if arguments.restart and "a" not in arguments.waveforms:
            raise spice.SpiceError("the restarted check compares with waveform a, which is not run")
        texts = run_all(arguments, chosen, workdir)

        runs = {name: readings(texts[name], NAMES + GATE_NAMES) for name in texts
                if name not in ("chain", "restart_a")}
        chain = readings(texts["chain"], NAMES) if "chain" in texts else None
        waveforms = list(chosen)
        if arguments.replay is not None:
            waveforms += replays(chain[arguments.replay], arguments.replay)
        lines = [waveform.text() for waveform in waveforms]
        lines += ["", *main_table(runs, chain), "", *peak_lines(runs)]
        if chain:
            lines += peak_lines({"chain": chain})
        for name, values in runs.items():
            lines += ["", *detail_table(name, values, spice.CODES)]
        if chain:
            lines += ["", *detail_table("chain", chain, spice.CODES)]
        if "restart_a" in texts:
            restarted = readings(texts["restart_a"], NAMES, arguments.restart)
            lines += ["", "waveform a, restarted against stepped:", *restart_lines(runs["a"], restarted)]
    except (spice.SpiceError, OSError) as error:
        print(f"deltae.zvs_gate: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
