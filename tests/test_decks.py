import ast
import operator
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from deltae import spice  # noqa: E402

BENCHES = ROOT / "benches"
TOLERANCE = 1e-13

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[tgkmunpf])?(?![\w.])",
                    re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv}


# Reading a deck

def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"'{text}' is not a number")
    mantissa, exponent, scale = match.groups()
    return float(mantissa + (exponent or "")) * SCALES.get((scale or "").lower(), 1.0)


def reduce(node, names):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name):
        return names[node.id]
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
        return -reduce(node.operand, names)
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](reduce(node.left, names), reduce(node.right, names))
    raise ValueError("not plain arithmetic")


def evaluate(expression, names):
    """Value of a let expression made of numbers, + - * / and earlier values, else None."""
    text = NUMBER.sub(lambda match: repr(spice_number(match.group(0))), expression)
    try:
        return reduce(ast.parse(text.strip(), mode="eval").body, names)
    except (SyntaxError, ValueError, KeyError, ZeroDivisionError):
        return None


def resolve(word, names):
    if word.startswith("$&"):
        return names.get(word[2:])
    try:
        return spice_number(word)
    except ValueError:
        return None


@dataclass
class Deck:
    trans: list = field(default_factory=list)
    window_ends: list = field(default_factory=list)
    window_lengths: list = field(default_factory=list)
    switches: dict = field(default_factory=dict)


def pwl_switches(times):
    """(start, edge) of each level change of a PWL list that holds, ramps and holds."""
    return [(start, end - start) for start, end in zip(times[1::2], times[2::2])]


def control_lines(text):
    lines = [line.strip() for line in text.splitlines()]
    begin = [index for index, line in enumerate(lines) if line.lower() == ".control"]
    end = [index for index, line in enumerate(lines) if line.lower() == ".endc"]
    assert len(begin) == 1 and len(end) == 1 and begin[0] < end[0], "one .control section"
    return lines[begin[0] + 1:end[0]]


def read_deck(text):
    """Transients, window ends and PWL switching of a deck's control section, in text order."""
    deck = Deck()
    names = {}
    for line in control_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        command = words[0].lower()

        if command == "let":
            match = re.fullmatch(r"let\s+(\w+)\s*=\s*(.+)", line)
            assert match, f"garbled let: {line}"
            name, value = match.group(1), evaluate(match.group(2), names)
            if value is None:
                names.pop(name, None)
            else:
                names[name] = value
            if name == "t_end":
                assert value is not None, f"window end not readable: {line}"
                deck.window_ends.append(value)
            if name == "t_mid":
                assert value is not None and "t_end" in names, f"window start not readable: {line}"
                deck.window_lengths.append(names["t_end"] - value)

        elif command == "tran":
            deck.trans.append([resolve(word, names) for word in words[1:]])

        elif command == "alter" and "[pwl]" in line.lower():
            match = re.fullmatch(r"alter\s+@(\w+)\[pwl\]\s*=\s*\[(.*)\]", line, re.IGNORECASE)
            assert match, f"garbled PWL alter: {line}"
            points = match.group(2).split()
            times = [resolve(word, names) for word in points[0::2]]
            assert None not in times, f"PWL time not readable: {line}"
            deck.switches[match.group(1).lower()] = pwl_switches(times)
    return deck


def deck_text(name):
    return (BENCHES / name).read_text()


def best_code(text):
    match = re.search(r"^\.param\s+code_best\s*=\s*(\d+)\s*$", text, re.MULTILINE)
    assert match, "the load-mismatch deck sets no code_best"
    return int(match.group(1))


# Checks

def check_step(deck):
    step = spice_number(spice.MAX_STEP)
    assert deck.trans, "no tran command"
    for fields in deck.trans:
        assert len(fields) >= 4, f"tran needs step, stop, start and maximum step: {fields}"
        assert fields[0] == pytest.approx(step, rel=1e-9), f"tran step {fields[0]}, not {step}"
        assert fields[3] == pytest.approx(step, rel=1e-9), f"maximum step {fields[3]}, not {step}"


def check_windows(deck, steps):
    expected = [end for _, end in steps]
    assert len(deck.window_ends) == len(expected), \
        f"window ends {deck.window_ends}, schedule {expected}"
    for written, wanted in zip(sorted(deck.window_ends), expected):
        assert abs(written - wanted) <= TOLERANCE, f"window end {written!r}, schedule {wanted!r}"
    for length in deck.window_lengths:
        assert abs(length - spice.WINDOW) <= TOLERANCE, f"window of {length!r}, not ten periods"
    for fields in deck.trans:
        assert fields[1] is not None and fields[1] >= expected[-1] - TOLERANCE, \
            f"the transient stops at {fields[1]}, before the last window ends"


def check_switches(deck, expected):
    assert set(deck.switches) == set(expected), f"PWL alters on {sorted(deck.switches)}"
    for source, wanted in expected.items():
        written = deck.switches[source]
        assert len(written) == len(wanted), f"{source} switches at {written}, expected {wanted}"
        for (start, edge), (wanted_start, wanted_edge) in zip(written, wanted):
            assert abs(start - wanted_start) <= TOLERANCE, \
                f"{source} switches at {start!r}, not at the previous window's end {wanted_start!r}"
            assert abs(edge - wanted_edge) <= TOLERANCE, f"{source} edge {edge!r}, not {wanted_edge!r}"


def chain_switches(steps):
    """Switching of each trim source as the searches write it."""
    expected = {}
    for line in spice.stepped_alters(steps, 1.0):
        match = re.fullmatch(r"alter @(\w+)\[pwl\] = \[ (.*) \]", line)
        times = [float(word) for word in match.group(2).split()[0::2]]
        expected[match.group(1).lower()] = pwl_switches(times)
    return expected


def mismatch_switches(steps):
    # The deck turns every source at once, to the best code's level or to zero.
    (_, code0_end), _ = steps
    return {source.lower(): [(code0_end, spice.EDGE)] for source in spice.TRIM_SOURCES}


def check_mismatch(text):
    deck = read_deck(text)
    steps = spice.schedule([0, best_code(text)])
    check_step(deck)
    assert len(deck.trans) == 1, "each phase runs one transient"
    check_windows(deck, steps)
    check_switches(deck, mismatch_switches(steps))


# The decks

@pytest.mark.parametrize("name", ["chain.sp", "load_mismatch.sp", "stability.sp", "diff_load_mismatch.sp"])
def test_tran_uses_the_search_step(name):
    check_step(read_deck(deck_text(name)))


def test_chain_windows_follow_the_schedule():
    check_windows(read_deck(deck_text("chain.sp")), spice.schedule([0, 8, 15]))


def test_chain_codes_switch_at_the_previous_window_end():
    steps = spice.schedule([0, 8, 15])
    check_switches(read_deck(deck_text("chain.sp")), chain_switches(steps))


@pytest.mark.parametrize("name", ["load_mismatch.sp", "diff_load_mismatch.sp"])
def test_mismatch_steps_code0_then_the_best_code(name):
    check_mismatch(deck_text(name))


# A wrong number fails

@pytest.mark.parametrize("old, new", [
    ("let t_end_code0 = 84.0984n", "let t_end_code0 = 84.0986n"),
    ("let t_end_best = 100.1967n", "let t_end_best = 100.2967n"),
    ("let t_switch = t_end_code0", "let t_switch = 66.0n"),
    ("let t_rise = t_switch + 0.1n", "let t_rise = t_switch + 0.2n"),
    ("let t_mid = t_end - 10/2.44e9", "let t_mid = t_end - 10/2.4e9"),
    ("tran 3p $&t_end_best 0 3p", "tran 2p $&t_end_best 0 2p"),
    ("tran 3p $&t_end_best 0 3p", "tran 3p 80n 0 3p"),
    (".param code_best = 7", ".param code_best = 0"),
])
def test_mismatch_check_catches(old, new):
    text = deck_text("load_mismatch.sp")
    assert text.count(old) == 1
    with pytest.raises((AssertionError, spice.SpiceError)):
        check_mismatch(text.replace(old, new))


def test_step_check_catches_the_old_stability_step():
    text = deck_text("stability.sp").replace("tran 3p 54n 0 3p", "tran 2p 54n 0 5p")
    with pytest.raises(AssertionError):
        check_step(read_deck(text))
