"""Liberty reader tests."""
from __future__ import annotations

import pytest

from idle_swing import ROOT
from idle_swing.char import libread

CASE = ROOT / "tests" / "cases" / "char" / "reader.lib"
RISE_ROW = '"0.026, 0.044, 0.2", \\\n'
LAST_RISE_ROW = '"0.317, 0.401, 0.5"'

# Break the case one way each
GARBLED = [
    ("missing ';'", 'time_unit : "1ns";', 'time_unit : "1ns"', "attribute time_unit lacks its ';'"),
    ("missing ')'", "voltage_map (VDD, 3.3);", "voltage_map (VDD, 3.3;", r"voltage_map\(\.\.\.\) lacks its '\)'"),
    ("missing '}'", "      capacitance : 0.007;\n    }\n", "      capacitance : 0.007;\n", "ends inside a group"),
    ("text after the library", "  }\n}\n", "  }\n}\ncell (inv) {\n}\n", "text after the library group"),
    ("not a library", "library (reader_case)", "cell (reader_case)", r"does not start with library \("),
    ("two library names", "library (reader_case)", "library (reader_case, other)", "bad library header"),
    ("attribute without ':'", "area : 11.2896;", "area 11.2896;", "area is followed by '11.2896'"),
    ("word after arguments", "capacitive_load_unit (1, pf);", "capacitive_load_unit (1, pf) pf;",
     r"capacitive_load_unit\(\.\.\.\) is followed by 'pf'"),
    ("open quote", 'function : "!A";', 'function : "!A;', "cannot read at character"),
]

# Cut or lengthen each side of a table by one
MISFILLED = [
    ("one row too many", "cell_rise", LAST_RISE_ROW, f'{LAST_RISE_ROW}, "0.6, 0.7, 0.8"'),
    ("one row short", "cell_rise", RISE_ROW, ""),
    ("one value too many", "cell_rise", LAST_RISE_ROW, '"0.317, 0.401, 0.5, 0.9"'),
    ("one value short", "cell_rise", LAST_RISE_ROW, '"0.317, 0.401"'),
    ("own index_1 one short", "cell_fall", 'index_1 ("0.05, 0.2, 0.6");', 'index_1 ("0.05, 0.2");'),
    ("own index_2 one long", "cell_fall", 'index_2 ("0.001, 0.01");', 'index_2 ("0.001, 0.01, 0.1");'),
]

TABLE_GARBLED = [
    ("a word among the values", '"0.317, 0.401, 0.5"', '"0.317, x, 0.5"', "not a list of numbers"),
    ("an unknown template", "cell_rise (delay_template)", "cell_rise (other_template)", "no template other_template"),
]


def variant(tmp_path, old: str, new: str):
    """The case with one piece of text replaced, written to tmp_path."""
    text = CASE.read_text()
    assert text.count(old) == 1, f"the case holds {old!r} {text.count(old)} times"
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new))
    return path


def test_reads_the_case():
    library = libread.read(CASE)
    print(f"libread: {library.name}, time_unit {library.attribute('time_unit')}")
    assert (library.kind, library.name) == ("library", "reader_case")
    assert library.attribute("time_unit") == "1ns"
    assert library.complex["capacitive_load_unit"] == ["1", "pf"]
    template = library.group("lu_table_template", "delay_template")
    assert (template.floats("index_1"), template.floats("index_2")) == ([0.05, 0.2], [0.001, 0.01, 0.1])

    # Read a table through its template and one with its own indices
    cell = library.group("cell", "inv")
    assert cell.attribute("area") == "11.2896"
    assert cell.group("pin", "A").attribute("capacitance") == "0.007"
    timing = cell.group("pin", "Y").group("timing")
    assert timing.attribute("related_pin") == "A"
    rise, fall = timing.table("cell_rise"), timing.table("cell_fall")
    print(f"libread: cell_rise {rise.values}, cell_fall {fall.values}")
    assert rise == libread.Table([0.05, 0.2], [0.001, 0.01, 0.1], [[0.026, 0.044, 0.2], [0.317, 0.401, 0.5]])
    assert fall == libread.Table([0.05, 0.2, 0.6], [0.001, 0.01], [[0.022, 0.036], [-0.012, 0.047], [0.1, 0.2]])


@pytest.mark.parametrize("order", [("VDD", "3.3", "VSS", "0"), ("VSS", "0", "VDD", "3.3")],
                         ids=["VDD first", "VSS first"])
def test_keeps_every_voltage_map(tmp_path, order):
    first, second = f"voltage_map ({order[0]}, {order[1]});", f"voltage_map ({order[2]}, {order[3]});"
    path = variant(tmp_path, "voltage_map (VDD, 3.3);\n  voltage_map (VSS, 0);", f"{first}\n  {second}")
    library = libread.read(path)
    print(f"libread: voltage_map {library.complex['voltage_map']}")
    assert library.complex["voltage_map"] == list(order)


@pytest.mark.parametrize("name", ["missing.lib", ""], ids=["missing file", "folder"])
def test_missing_file(tmp_path, name):
    path = tmp_path / name
    print(f"libread: {path} must raise")
    with pytest.raises(libread.LibertyReadError, match="no Liberty file"):
        libread.read(path)


@pytest.mark.parametrize("case, old, new, message", GARBLED, ids=[row[0] for row in GARBLED])
def test_garbled_file(tmp_path, case, old, new, message):
    path = variant(tmp_path, old, new)
    print(f"libread: {case} must raise")
    with pytest.raises(libread.LibertyReadError, match=message):
        libread.read(path)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("/* no library */\n")
    print("libread: an empty file must raise")
    with pytest.raises(libread.LibertyReadError, match="ends inside a group"):
        libread.read(path)


@pytest.mark.parametrize("case, table, old, new", MISFILLED, ids=[row[0] for row in MISFILLED])
def test_table_fill(tmp_path, case, table, old, new):
    path = variant(tmp_path, old, new)
    timing = libread.read(path).group("cell", "inv").group("pin", "Y").group("timing")
    print(f"libread: {table} with {case} must raise")
    with pytest.raises(libread.LibertyReadError, match=f"{table}: values do not fill"):
        timing.table(table)


@pytest.mark.parametrize("case, old, new, message", TABLE_GARBLED, ids=[row[0] for row in TABLE_GARBLED])
def test_table_garbled(tmp_path, case, old, new, message):
    path = variant(tmp_path, old, new)
    timing = libread.read(path).group("cell", "inv").group("pin", "Y").group("timing")
    print(f"libread: cell_rise with {case} must raise")
    with pytest.raises(libread.LibertyReadError, match=message):
        timing.table("cell_rise")
