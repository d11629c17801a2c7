"""Liberty writer tests."""
from __future__ import annotations

import copy
import re

import pytest

import opensta
from idle_swing import ROOT
from idle_swing.char import corners, libread, liberty

CASES = ROOT / "tests" / "cases" / "char"
CORNER = "typ_1p20V_3p30V_25C"
GRID = {"slews": [0.05, 0.2], "loads": [0.001, 0.01]}

# Give the tables five decimals, which the writer's format holds exactly
TABLES = {
    "cell_rise": [[0.02623, 0.04423], [0.3174, 0.40122]],
    "rise_transition": [[0.01876, 0.04184], [0.21834, 0.2879]],
    "cell_fall": [[0.02271, 0.03679], [-0.01223, 0.04721]],
    "fall_transition": [[0.01269, 0.02956], [0.23894, 0.31122]],
    "rise_power": [[0.00123, 0.00119], [0.0, 0.00456]],
    "fall_power": [[0.00231, -0.00012], [0.00347, 0.00401]],
}

INVERTER = {
    "cell": "inv",
    "corner": CORNER,
    "grid": GRID,
    "max_step_ns": 0.002,
    "functions": {"Y": "!A"},
    "related_power": {"A": "VDD", "Y": "VDD"},
    "leakage": [{"state": {"A": 0}, "power_nw": 0.25}, {"state": {"A": 1}, "power_nw": 0.75}],
    "capacitance": {"A": {"rise": 0.006, "fall": 0.008}},
    "arcs": [{"pin": "A", "output": "Y", "sense": "negative_unate", "when": "", "tables": TABLES,
              "capacitance": {"rise": 0.006, "fall": 0.008}, "runs": 4, "cpu_seconds": 1.0}],
}

# Give the tie cell another grid; without arcs it plays no part
TIE = {
    "cell": "tiehi",
    "corner": CORNER,
    "grid": {"slews": [0.02, 0.05, 0.12], "loads": [0.001, 0.005, 0.015]},
    "max_step_ns": 0.002,
    "functions": {"L_HI": "1"},
    "related_power": {"L_HI": "VDD"},
    "leakage": [{"state": {}, "power_nw": -1.07e-9}],
    "capacitance": {},
    "arcs": [],
}


def write(tmp_path, results=None) -> tuple:
    path = tmp_path / "lib" / f"idle_swing_{CORNER}.lib"
    liberty.write(CORNER, [INVERTER, TIE] if results is None else results, CASES, path)
    return path, libread.read(path)


def test_library_header(tmp_path):
    path, library = write(tmp_path)
    print(f"liberty: {library.name}, units and corner")
    assert library.name == f"idle_swing_{CORNER}"
    assert {key: library.attribute(key) for key in ("time_unit", "voltage_unit", "current_unit",
                                                   "pulling_resistance_unit", "leakage_power_unit")} == {
        "time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA",
        "pulling_resistance_unit": "1kohm", "leakage_power_unit": "1nW"}
    assert library.complex["capacitive_load_unit"] == ["1", "pf"]
    assert (library.attribute("nom_voltage"), library.attribute("nom_temperature")) == ("3.3", "25")
    conditions = library.group("operating_conditions", CORNER)
    assert (conditions.attribute("voltage"), conditions.attribute("temperature")) == ("3.3", "25")
    assert library.attribute("default_operating_conditions") == CORNER
    assert library.attribute("default_max_transition") == "0.2"

    # Check the voltage_map lines as written
    maps = re.findall(r"^  voltage_map \((\w+), ([\d.]+)\);$", path.read_text(), re.MULTILINE)
    print(f"liberty: voltage maps {maps}")
    assert maps == [("VDD", "3.3"), ("VINT", "1.2"), ("VSS", "0")]
    for template in ("delay_template", "energy_template"):
        group = [g for g in library.children if g.name == template][0]
        assert (group.floats("index_1"), group.floats("index_2")) == (GRID["slews"], GRID["loads"])


def test_libread_keeps_every_voltage_map(tmp_path):
    _, library = write(tmp_path)
    print(f"liberty: libread voltage_map {library.complex['voltage_map']}")
    assert library.complex["voltage_map"] == ["VDD", "3.3", "VINT", "1.2", "VSS", "0"]


def test_inverter_cell(tmp_path):
    _, library = write(tmp_path)
    cell = library.group("cell", "inv")
    print(f"liberty: inv area {cell.attribute('area')}, leakage {cell.attribute('cell_leakage_power')}")
    assert float(cell.attribute("area")) == pytest.approx(1.92 * 5.88, abs=1e-9)
    assert float(cell.attribute("cell_leakage_power")) == pytest.approx(0.5, abs=1e-12)
    states = {g.attributes.get("when"): float(g.attribute("value")) for g in cell.groups("leakage_power")}
    assert states == {"!A": 0.25, "A": 0.75}

    # Check the supplies
    assert {g.name: (g.attribute("voltage_name"), g.attribute("pg_type")) for g in cell.groups("pg_pin")} == {
        "VDD": ("VDD", "primary_power"), "VINT": ("VINT", "primary_power"), "VSS": ("VSS", "primary_ground")}

    # Check the input
    pin = cell.group("pin", "A")
    assert pin.attribute("direction") == "input"
    assert (pin.attribute("related_power_pin"), pin.attribute("related_ground_pin")) == ("VDD", "VSS")
    assert float(pin.attribute("capacitance")) == pytest.approx(0.007, abs=1e-12)
    assert float(pin.attribute("rise_capacitance")) == pytest.approx(0.006, abs=1e-12)
    assert float(pin.attribute("fall_capacitance")) == pytest.approx(0.008, abs=1e-12)

    # Check the output and its tables
    pin = cell.group("pin", "Y")
    assert (pin.attribute("direction"), pin.attribute("function")) == ("output", "!A")
    assert float(pin.attribute("max_capacitance")) == 0.01
    timing = pin.group("timing")
    assert (timing.attribute("related_pin"), timing.attribute("timing_sense"),
            timing.attribute("timing_type")) == ("A", "negative_unate", "combinational")
    assert "when" not in timing.attributes
    power = pin.group("internal_power")
    assert power.attribute("related_pin") == "A"
    for key, values in TABLES.items():
        table = (power if key.endswith("power") else timing).table(key)
        print(f"liberty: {key} {table.values}")
        assert (table.index_1, table.index_2) == (GRID["slews"], GRID["loads"])
        assert table.values == values


def test_tie_cell(tmp_path):
    _, library = write(tmp_path)
    cell = library.group("cell", "tiehi")
    print(f"liberty: tiehi area {cell.attribute('area')}")
    assert float(cell.attribute("area")) == pytest.approx(0.96 * 5.88, abs=1e-9)

    # Round a leakage of a millionth of a fW to 0 nW
    [leakage] = cell.groups("leakage_power")
    assert leakage.attributes == {"value": "0.0"}
    assert cell.attribute("cell_leakage_power") == "0.0"
    pin = cell.group("pin", "L_HI")
    assert (pin.attribute("direction"), pin.attribute("function")) == ("output", "1")
    assert pin.groups("timing") == [] and "max_capacitance" not in pin.attributes
    assert len(cell.groups("pg_pin")) == 3
    assert [p.name for p in cell.groups("pin")] == ["L_HI"]


def changed(result: dict, **fields) -> dict:
    result = copy.deepcopy(result)
    result.update(fields)
    return result


@pytest.mark.parametrize("case, results, message", [
    ("other corner", [changed(INVERTER, corner="slow_1p08V_3p00V_125C"), TIE], "inv are not at"),
    ("missing arc", [changed(INVERTER, arcs=[]), TIE], "no arc from A to Y"),
    ("missing leakage", [changed(INVERTER, leakage=[]), TIE], "inv: no leakage state"),
    ("missing capacitance", [changed(INVERTER, capacitance={}), TIE], "no capacitance for input A"),
    ("two grids", [INVERTER, changed(INVERTER, cell="tiehi", grid={"slews": [0.05, 0.3], "loads": GRID["loads"]})],
     "different grids"),
    ("missing LEF", [changed(INVERTER, cell="nand")], "no LEF for nand"),
])
def test_write_bad(tmp_path, case, results, message):
    print(f"liberty: {case} must raise")
    with pytest.raises(liberty.LibertyError, match=message):
        write(tmp_path, results)
    assert not (tmp_path / "lib").exists()


def test_unknown_corner(tmp_path):
    print("liberty: an unknown corner must raise")
    with pytest.raises(corners.CornerError, match="no corner 'fast'"):
        liberty.write("fast", [INVERTER], CASES, tmp_path / "fast.lib")


def test_area(tmp_path):
    print("liberty: LEF areas, and a LEF without SIZE")
    assert liberty.area(CASES / "inv.lef", "inv") == 11.2896
    assert liberty.area(CASES / "tiehi.lef", "tiehi") == 5.6448
    lef = tmp_path / "inv.lef"
    lef.write_text((CASES / "inv.lef").read_text().replace("  SIZE 1.920 BY 5.880 ;\n", ""))
    with pytest.raises(liberty.LibertyError, match="no SIZE line"):
        liberty.area(lef, "inv")
    with pytest.raises(liberty.LibertyError, match="no SIZE line"):
        liberty.write(CORNER, [INVERTER], tmp_path, tmp_path / "out.lib")


def test_opensta_reads_it(tmp_path):
    path, _ = write(tmp_path)
    returncode, lines = opensta.liberty_lines(path, tmp_path)
    print(f"liberty: OpenSTA says {lines}")
    assert returncode == 0
    assert [line for line in lines if "Warning" in line or "Error" in line] == []
    assert sorted(line for line in lines if line.startswith("CELL ")) == ["CELL inv", "CELL tiehi"]


# Level shifters

SHIFTER = changed(INVERTER, related_power={"A": "VINT", "Y": "VDD"})
NAND = changed(INVERTER, cell="nand", functions={"Y": "!(A & B)"}, related_power={"A": "VINT", "B": "VDD", "Y": "VDD"})


def corner_at(vdd: float, vint: float) -> corners.Corner:
    return corners.Corner("case", "tt", vdd, 25, params={"vint": vint})


def test_level_shifter_written(tmp_path):
    path, library = write(tmp_path, [SHIFTER, TIE])
    cell = library.group("cell", "inv")
    print(f"liberty: inv with A on VINT: {cell.attributes}")
    assert (cell.attribute("is_level_shifter"), cell.attribute("level_shifter_type")) == ("true", "LH")
    data, output = cell.group("pin", "A"), cell.group("pin", "Y")
    assert (data.attribute("related_power_pin"), data.attribute("level_shifter_data_pin")) == ("VINT", "true")
    assert data.floats("input_voltage_range") == [0.9, 1.2]
    assert output.attribute("related_power_pin") == "VDD"
    assert output.floats("output_voltage_range") == [3.0, 3.6]
    assert liberty.level_shifter_faults(library, "inv") == []

    # Keep the one-rail tie cell plain
    tie = library.group("cell", "tiehi")
    assert "is_level_shifter" not in tie.attributes
    assert "output_voltage_range" not in tie.group("pin", "L_HI").complex


def test_one_rail_cell_is_no_level_shifter(tmp_path):
    path, library = write(tmp_path)
    cell = library.group("cell", "inv")
    print("liberty: inv with A and Y on VDD carries no level-shifter attribute")
    assert not {"is_level_shifter", "level_shifter_type"} & set(cell.attributes)
    assert "level_shifter_data_pin" not in cell.group("pin", "A").attributes
    assert "input_voltage_range" not in cell.group("pin", "A").complex
    assert "output_voltage_range" not in cell.group("pin", "Y").complex
    assert "level_shifter" not in path.read_text() and "voltage_range" not in path.read_text()


@pytest.mark.parametrize("related, kind", [({"A": "VINT", "Y": "VDD"}, "LH"), ({"A": "VDD", "Y": "VINT"}, "HL")])
def test_level_shifter_type_both_ways(tmp_path, related, kind):
    _, library = write(tmp_path, [changed(INVERTER, related_power=related), TIE])
    cell = library.group("cell", "inv")
    print(f"liberty: A on {related['A']}, Y on {related['Y']}: {cell.attribute('level_shifter_type')}")
    assert cell.attribute("level_shifter_type") == kind
    assert liberty.level_shifter_faults(library, "inv") == []


@pytest.mark.parametrize("vdd, vint, message", [
    (3.0, 0.9, None), (3.6, 1.2, None),
    (3.3, 0.89, "VINT is 0.89 V at case, outside its range 0.9 V to 1.2 V"),
    (3.3, 1.21, "VINT is 1.21 V at case, outside its range"),
    (2.99, 1.2, "VDD is 2.99 V at case, outside its range 3 V to 3.6 V"),
    (3.61, 1.2, "VDD is 3.61 V at case, outside its range"),
])
def test_level_shift_voltage_range(vdd, vint, message):
    print(f"liberty: V_ext {vdd} V, V_int {vint} V: {message or 'inside'}")
    if message is None:
        assert liberty.level_shift(SHIFTER, corner_at(vdd, vint)) == ("VINT", "VDD")
    else:
        with pytest.raises(liberty.LibertyError, match=message):
            liberty.level_shift(SHIFTER, corner_at(vdd, vint))


@pytest.mark.parametrize("case, result, message", [
    ("inputs on two rails", NAND, "nand: inputs on VDD, VINT and outputs on VDD"),
    ("no related power", changed(SHIFTER, related_power={"A": "VINT"}), "inv: no related power for Y"),
])
def test_level_shift_refused(case, result, message):
    print(f"liberty: {case} must raise")
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.level_shift(result, corner_at(3.3, 1.2))


def test_level_shift_at_one_voltage(monkeypatch):
    print("liberty: two rails at one voltage must raise")
    monkeypatch.setitem(liberty.VOLTAGE_RANGES, "VINT", (0.9, 3.6))
    with pytest.raises(liberty.LibertyError, match="VINT and VDD are both 3.3 V at case"):
        liberty.level_shift(SHIFTER, corner_at(3.3, 3.3))


def test_opensta_reads_a_level_shifter(tmp_path):
    path, _ = write(tmp_path, [SHIFTER, TIE])
    returncode, lines = opensta.liberty_lines(path, tmp_path)
    print(f"liberty: OpenSTA says {lines}")
    assert returncode == 0
    assert [line for line in lines if "Warning" in line or "Error" in line] == []
    assert sorted(line for line in lines if line.startswith("CELL ")) == ["CELL inv", "CELL tiehi"]
