import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from deltae import crossings  # noqa: E402
from deltae.crossings import CrossingError  # noqa: E402
from deltae.spice import Corner  # noqa: E402

TABLE_HEADER = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
                "|---|---|---|---|---|---|---|---|"]
COLD = Corner("ss_typ_cold", "ss", 0.7, 1.08, 0)
HOT = Corner("ff_wcs_hot", "ff", 0.9, 1.32, 85, res="wcs", cap="wcs", hbt="wcs")


def write_run(folder, crossing, rows):
    """rows: (name, about, limit, value, unit, status) as signoff sim writes them."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    values = ["row,where,value,unit,netlist"]
    values += [f"{name},{crossing},{value},{unit},schematic" for name, _, _, value, unit, _ in rows]
    (spec / "values.csv").write_text("\n".join(values) + "\n")
    table = [f"| {about} | {limit} | {float(value):.5g} | {unit} | {crossing} | {float(value):.5g} "
             f"| {float(value):.5g} | {status} |" for _, about, limit, value, unit, status in rows]
    (spec / "table.md").write_text("\n".join(TABLE_HEADER + table) + "\n")
    return folder


def chain_rows(pout, vds):
    return [("function", "fundamental output power", "at least 0", pout, "dBm",
             "met on the schematic" if float(pout) >= 0 else "missed on the schematic"),
            ("driver_drain", r"largest V\|ds\| of the driver", "at most 1.65", vds, "V",
             "met on the schematic" if float(vds) <= 1.65 else "missed on the schematic")]


def test_rst_table_of_two_crossings(tmp_path):
    results = {("chain", COLD.name): crossings.read_run(
                   write_run(tmp_path / "cold", COLD.name, chain_rows("2.5", "1.52")), COLD.name),
               ("chain", HOT.name): crossings.read_run(
                   write_run(tmp_path / "hot", HOT.name, chain_rows("-0.8125", "1.93029")), HOT.name)}
    text = crossings.document("crossings/deltae.toml", ["chain"], [COLD, HOT], results)

    assert "\n".join([
        "===========  ===  ========  =====  ======  =======",
        "Crossing     MOS  Passives  vdd V  vdrv V  Temp. C",
        "===========  ===  ========  =====  ======  =======",
        "ss_typ_cold  ss   typical   0.7    1.08    0",
        "ff_wcs_hot   ff   wcs       0.9    1.32    85",
        "===========  ===  ========  =====  ======  =======",
    ]) in text
    assert "\n".join([
        "============  ==============  ===========  ==============",
        "Row           Limit           ss_typ_cold  ff_wcs_hot",
        "============  ==============  ===========  ==============",
        "function      at least 0 dBm  2.5 met      -0.8125 missed",
        "driver_drain  at most 1.65 V  1.52 met     1.93 missed",
        "============  ==============  ===========  ==============",
    ]) in text
    assert "2 of 4 figures miss their limit, in function, driver_drain." in text
    assert "Do not edit." in text and "schematic" in text


def test_rows_keep_signoff_order_and_verdict(tmp_path):
    readings = crossings.read_run(write_run(tmp_path, HOT.name, chain_rows("3", "1.7")), HOT.name)
    assert [(reading.row, reading.value, reading.status) for reading in readings] == [
        ("function", 3.0, "met"), ("driver_drain", 1.7, "missed")]


def test_missing_values_fail(tmp_path):
    write_run(tmp_path, COLD.name, chain_rows("2.5", "1.52"))
    (tmp_path / "spec" / "values.csv").unlink()
    with pytest.raises(CrossingError, match="values.csv does not exist"):
        crossings.read_run(tmp_path, COLD.name)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(CrossingError, match="does not exist"):
        crossings.read_run(tmp_path / "never_ran", COLD.name)


@pytest.mark.parametrize("values, message", [
    ("row,where,value\nfunction,ss_typ_cold,2.5\n", "header"),
    ("row,where,value,unit,netlist\nfunction,ss_typ_cold,2.5dB,dBm,schematic\n"
     "driver_drain,ss_typ_cold,1.52,V,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\nfunction,ss_typ_cold,nan,dBm,schematic\n"
     "driver_drain,ss_typ_cold,1.52,V,schematic\n", "nan"),
    ("row,where,value,unit,netlist\nfunction,ss_typ_cold,2.5,dBm\n", "fields"),
    ("row,where,value,unit,netlist\nfunction,ss_typ_cold,2.5,dBm,schematic\n", "1 values for 2 rows"),
    ("row,where,value,unit,netlist\nfunction,ss_typ_cold,2.4,dBm,schematic\n"
     "driver_drain,ss_typ_cold,1.52,V,schematic\n", "in table.md"),
    ("row,where,value,unit,netlist\nfunction,tt,2.5,dBm,schematic\n"
     "driver_drain,tt,1.52,V,schematic\n", "judged at tt"),
])
def test_garbled_values_fail(tmp_path, values, message):
    write_run(tmp_path, COLD.name, chain_rows("2.5", "1.52"))
    (tmp_path / "spec" / "values.csv").write_text(values)
    with pytest.raises(CrossingError, match=message):
        crossings.read_run(tmp_path, COLD.name)


def test_unmeasured_row_fails(tmp_path):
    write_run(tmp_path, COLD.name, chain_rows("2.5", "1.52"))
    table = tmp_path / "spec" / "table.md"
    table.write_text(table.read_text() + "| settling power |  at most 0.5 |  |  |  |  |  | not measured |\n")
    with pytest.raises(CrossingError, match="no value for 'settling power'"):
        crossings.read_run(tmp_path, COLD.name)


def test_garbled_table_fails(tmp_path):
    write_run(tmp_path, COLD.name, chain_rows("2.5", "1.52"))
    table = tmp_path / "spec" / "table.md"
    table.write_text(table.read_text().replace(" | V | ", " | V ", 1))
    with pytest.raises(CrossingError, match="expected 8 cells"):
        crossings.read_run(tmp_path, COLD.name)


def test_other_rows_at_another_crossing_fail(tmp_path):
    cold = crossings.read_run(write_run(tmp_path / "cold", COLD.name, chain_rows("2.5", "1.52")), COLD.name)
    hot = crossings.read_run(write_run(tmp_path / "hot", HOT.name, chain_rows("2.5", "1.52")[:1]), HOT.name)
    with pytest.raises(CrossingError, match="other rows"):
        crossings.document("crossings/deltae.toml", ["chain"], [COLD, HOT],
                           {("chain", COLD.name): cold, ("chain", HOT.name): hot})


def test_crossings_come_from_the_file_not_its_includes(tmp_path):
    (tmp_path / "base.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 0.8\ntemp = 27\n'
                                        'params = {vdrv = 1.2}\n[[bench]]\nname = "chain"\n'
                                        'deck = "benches/chain.sp"\n[[bench]]\nname = "trim"\n'
                                        'command = "true"\n')
    (tmp_path / "top.toml").write_text('include = "base.toml"\n[[corner]]\nname = "ff_wcs_hot"\n'
                                       'process = "ff"\nvdd = 0.9\ntemp = 85\nres = "wcs"\ncap = "wcs"\n'
                                       'hbt = "wcs"\nparams = {vdrv = 1.32}\n')
    settings = crossings.load_settings("top.toml", root=tmp_path)
    assert crossings.deck_benches(settings) == ["chain"]
    assert [corner["name"] for corner in settings["corner"]] == ["tt", "ff_wcs_hot"]
    assert crossings.own_crossings("top.toml", root=tmp_path) == [HOT]


def test_design_digest_sees_an_edited_cell(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "switch.spice").write_text(".subckt switch d g s\n.ends\n")
    before = crossings.design_digest(tmp_path)
    assert crossings.design_digest(tmp_path) == before
    (tmp_path / "cells" / "switch.spice").write_text(".subckt switch d g s b\n.ends\n")
    assert crossings.design_digest(tmp_path) != before


def test_a_section_is_appended_and_then_replaced():
    first = "Corner crossings\n================\n\nSingle-ended table.\n"
    body = "Differential mode\n-----------------\n\nFirst run.\n"
    once = crossings.with_section(first, "Differential mode", body)
    assert once == first + "\n" + body
    again = crossings.with_section(once, "Differential mode",
                                   "Differential mode\n-----------------\n\nSecond run.\n")
    assert again == first + "\nDifferential mode\n-----------------\n\nSecond run.\n"


def test_a_section_before_another_keeps_the_one_after():
    text = ("Corner crossings\n================\n\nTable.\n\nOld\n---\n\nold text\n\n"
            "Later\n-----\n\nkept\n")
    result = crossings.with_section(text, "Old", "Old\n---\n\nnew text\n")
    assert result == ("Corner crossings\n================\n\nTable.\n\nOld\n---\n\nnew text\n"
                      "\nLater\n-----\n\nkept\n")


def test_a_run_with_no_value_is_a_listed_miss(tmp_path):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n")
    (spec / "table.md").write_text("\n".join(TABLE_HEADER) + "\n| fundamental output power | at least 0 |  | dBm |"
                                   "  |  |  | not measured |\n")
    readings = crossings.read_run(tmp_path / "run", COLD.name, {"fundamental output power": "function"})
    assert [(reading.row, reading.status) for reading in readings] == [("function", "not measured")]
    assert crossings.cell(readings[0]) == "not measured"
    with pytest.raises(CrossingError, match="no known name"):
        crossings.read_run(tmp_path / "run", COLD.name, {})
