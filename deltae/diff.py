"""Production trim of deltae_diff at a corner, then its row points on the same die."""

import argparse
import sys
from pathlib import Path

from deltae import spice, trim

ROOT = spice.ROOT
TESTBENCH_PATH = ROOT / "benches" / "diff_chain_tb.sp"
DECK_PATH = ROOT / "benches" / "diff_chain.sp"
LAW_PATH = Path(__file__).resolve().with_name("detector_law_diff.csv")

# Rows read the trimmed code at 0.8 V, and the harmonic and device rows at 0.9 V as well.
# Codes 0 and 15 ride along in the same runs, because the least and the most shunt
# capacitance give the largest device voltages.
ROW_VDD = 0.8
HIGH_VDD = 0.9
END_CODES = (0, 15)

POINT_NAMES = ("pout_dbm", "h2_dbm", "h3_dbm", "de_pct", "pdc_mw", "pvdd_mw", "pvdrv_mw", "pae_pct",
               "von", "vpeak", "balance_db", "balance_deg", "pvdd_a_mw", "pvdd_b_mw", "drain1_a",
               "drain1_b", "vg_swing_a", "vg_swing_b", "vdg_switch", "vgs_switch", "vds_bank_off",
               "vds_driver", "vgd_driver", "vds_cascode", "vgd_cascode", "stack_min")
DEVICE_NAMES = ("vdg_switch", "vgs_switch", "vds_bank_off", "vds_driver", "vgd_driver", "vds_cascode",
                "vgd_cascode")
TRIMMED_NAMES = ("pout_dbm", "h2_dbm", "h3_dbm", "de_pct", "pdc_mw", "pvdd_mw", "pvdrv_mw", "pae_pct",
                 "von", "vpeak", "pvdd_a_mw", "pvdd_b_mw", "drain1_a", "drain1_b", "vg_swing_a",
                 "vg_swing_b", "balance_db", "balance_deg")

DiffError = spice.SpiceError


def balance(figures):
    """The drains' fundamentals against each other: amplitude in dB, phase off 180 degrees."""
    return {"balance_db_off": abs(figures["balance_db"]),
            "balance_deg_off": abs(figures["balance_deg"] - 180.0)}


def point_figures(readings, chosen, suffix=""):
    """Row figures of one supply point: the trimmed code's, and device voltages over every code read."""
    codes = sorted({chosen, *END_CODES})
    unexpected = sorted(set(readings) - set(codes))
    if unexpected:
        raise DiffError(f"row readings hold codes {unexpected}, expected only {codes}")
    figures = {name: spice.reading(readings, chosen, name) for name in TRIMMED_NAMES}
    figures.update(balance(figures))
    for name in DEVICE_NAMES:
        figures[name] = max(spice.reading(readings, code, name) for code in codes)
    figures["stack_min"] = min(spice.reading(readings, code, "stack_min") for code in codes)
    return {f"{name}{suffix}": value for name, value in figures.items()}


def row_points(corner):
    """(suffix, point) of the runs after the search, at the corner's temperature and vdrv."""
    return [("", spice.Point(vdd=ROW_VDD, vdrv=corner.vdrv, temp=corner.temp)),
            ("_high", spice.Point(vdd=HIGH_VDD, vdrv=corner.vdrv, temp=corner.temp))]


def point_deck(bench, point, codes, measure):
    """A row run on the production die, read with the pair's own names."""
    return spice.circuit_text(bench) + spice.control_text(point, codes, "point", POINT_NAMES, measure)


def command_trimmed(arguments):
    corner = spice.corner_point(arguments)
    law = trim.load_law(arguments.law)
    names = tuple(dict.fromkeys(trim.SWEEP_NAMES + POINT_NAMES))

    if arguments.readings:
        production_text = Path(arguments.readings).read_text()
        setup = None
    else:
        setup = spice.prepare(arguments, names)
        workdir, bench, init, measure = setup
        deck = trim.sweep_deck(bench, spice.PRODUCTION, measure)
        production_text = spice.run_ngspice(deck, workdir, "production", init,
                                            *spice.run_temps(spice.PRODUCTION, spice.stepped_analyses(measure)))

    sweep = spice.parse_readings(production_text, "sweep", trim.SWEEP_NAMES)
    chosen = trim.procedure_code(sweep, law, spice.PRODUCTION.vdd)
    trim.check_repeat(production_text)
    efficiencies = trim.true_efficiencies(sweep)
    best = trim.pick_code(efficiencies)
    figures = {"code_chosen": chosen, "code_best": best, "code_error": abs(chosen - best),
               "code_best_inside": int(trim.BEST_CODE_LOWEST <= best <= trim.BEST_CODE_HIGHEST)}
    figures.update(trim.repeat_figures(production_text))

    # Same circuit text and seed as the production run, so the same die. A readings file
    # holds each point's lines under the tag point or point_high.
    codes = sorted({chosen, *END_CODES})
    die = spice.die_thresholds(production_text, 1) if setup else []
    for suffix, point in row_points(corner):
        tag = "point"
        if setup:
            workdir, bench, init, measure = setup
            text = spice.run_ngspice(point_deck(bench, point, codes, measure), workdir,
                                     f"row{suffix}", init,
                                     *spice.run_temps(point, spice.stepped_analyses(measure)))
            die += spice.die_thresholds(text, 1)
        else:
            text, tag = production_text, f"point{suffix}"
        readings = spice.parse_readings(text, tag, POINT_NAMES)
        figures.update(point_figures(readings, chosen, suffix))
    if die:
        figures["die_shift_mv"] = 1000 * (max(die) - min(die))
    return figures


def parser():
    parser = argparse.ArgumentParser(prog="python3 -m deltae.diff",
                                     description="Production trim of deltae_diff, then its rows' points.")
    parser.add_argument("command", choices=("trimmed",),
                        help="trimmed: the production search at the corner's process, then the chosen "
                             "code with codes 0 and 15 at 0.8 V and 0.9 V")
    spice.add_run_arguments(parser)
    parser.set_defaults(testbench=str(TESTBENCH_PATH), deck=str(DECK_PATH))
    parser.add_argument("--law", default=str(LAW_PATH), help="detector table of the differential mode")
    parser.add_argument("--readings", help="read 'sweep', 'repeat' and 'point' lines from this file "
                                           "instead of running ngspice")
    return parser


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        figures = command_trimmed(arguments)
    except (DiffError, OSError) as error:
        print(f"deltae.diff {arguments.command}: error: {error}", file=sys.stderr)
        return 1
    trim.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
