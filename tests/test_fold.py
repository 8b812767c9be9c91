import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from deltae import fold  # noqa: E402

NETLIST = """* core, extracted by Magic
.subckt core d g vss
X0 d g vss vss sg13_hv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.45u pre_layout=0
X1 vss g d vss sg13_hv_nmos ad=0.70p pd=4.00u as=0.76p ps=4.38u w=4u l=0.45u pre_layout=0
X2 d n1 cap_cmim l=6.2u w=6.2u
Cw0 d vss 2.5e-14
.ends core
"""


def device(text, name):
    line = next(line for line in text if line.startswith(name + " "))
    fields = line.split()
    return fields[:6], dict(p.split("=") for p in fields[6:])


def test_fingers_become_one_device():
    text, devices, fingers = fold.fold(NETLIST.splitlines())
    assert (devices, fingers) == (1, 2)
    nets, params = device(text, "X0")
    assert nets == ["X0", "d", "g", "vss", "vss", "sg13_hv_nmos"]
    assert params["ng"] == "2"
    assert float(params["w"].rstrip("u")) == pytest.approx(8.0)
    # the flipped finger's source side is the drain
    assert float(params["ad"]) == pytest.approx(0.76e-12 + 0.76e-12)
    assert float(params["as"]) == pytest.approx(1.36e-12 + 0.70e-12)
    assert float(params["pd"]) == pytest.approx(4.38e-6 + 4.38e-6)
    assert float(params["ps"]) == pytest.approx(8.68e-6 + 4.00e-6)
    assert params["pre_layout"] == "0"


def test_drain_is_not_the_bulk_side():
    swapped = NETLIST.replace("X0 d g vss vss", "X0 vss g d vss").replace("X1 vss g d vss", "X1 d g vss vss")
    text, _, _ = fold.fold(swapped.splitlines())
    nets, _ = device(text, "X0")
    assert nets[1:4] == ["d", "g", "vss"]


def test_other_lines_are_kept():
    text, _, _ = fold.fold(NETLIST.splitlines())
    assert "X2 d n1 cap_cmim l=6.2u w=6.2u" in text
    assert "Cw0 d vss 2.5e-14" in text
    assert not any(line.startswith("X1 ") for line in text)


def test_finger_without_junction_area_stops():
    broken = NETLIST.replace(" as=1.36p", "")
    with pytest.raises(ValueError, match="no as"):
        fold.fold(broken.splitlines())


def test_folded_twice_stops():
    text, _, _ = fold.fold(NETLIST.splitlines())
    with pytest.raises(ValueError, match="already has ng"):
        fold.fold(text)
