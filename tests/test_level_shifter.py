"""Level-shifter attributes of the converters."""
from __future__ import annotations

import tomllib

import pytest

import opensta
from idle_swing import ROOT
from idle_swing.char import libread, liberty

CASES = ROOT / "tests" / "cases" / "char"
CONVERTERS = ["ifsi_x1", "ifsb_x1"]
CORNERS = ["typ_1p20V_3p30V_25C", "slow_1p08V_3p00V_125C"]


def shifters() -> list[str]:
    """Characterised cells whose input A has a related rail of its own."""
    cells = tomllib.loads((ROOT / "lib" / "idle_swing.toml").read_text())["cell"]
    return sorted(name for name, entry in cells.items() if entry.get("related_power", {}).get("A") == "VINT")


def variant(tmp_path, old: str, new: str) -> libread.Group:
    """The whole case with one text replaced, as a library."""
    text = (CASES / "shifters.lib").read_text()
    assert old in text, f"{old!r} is not in the case"
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new))
    return libread.read(path)


def test_case_with_attributes():
    library = libread.read(CASES / "shifters.lib")
    for cell in CONVERTERS:
        faults = liberty.level_shifter_faults(library, cell)
        print(f"level shifter: case {cell}: {faults or 'whole'}")
        assert faults == []


def test_case_without_attributes():
    library = libread.read(CASES / "shifters_bare.lib")
    for cell in CONVERTERS:
        faults = liberty.level_shifter_faults(library, cell)
        print(f"level shifter: bare case {cell}: {faults}")
        assert f"{cell}: is_level_shifter is missing, not true" in faults
        assert f"{cell}: level_shifter_type is missing, not LH" in faults
        assert f"{cell}: input A has no level_shifter_data_pin : true" in faults
        assert f"{cell}: A has no input_voltage_range of two numbers" in faults
        assert any("has no output_voltage_range of two numbers" in fault for fault in faults)


@pytest.mark.parametrize("case, old, new, fault", [
    ("input range just short of V_int", "input_voltage_range (0.9, 1.2)", "input_voltage_range (0.9, 1.19)",
     "ifsi_x1: A has input_voltage_range (0.9, 1.19), which leaves out VINT at 1.2 V"),
    ("output range just above V_ext", "output_voltage_range (3.0, 3.6)", "output_voltage_range (3.31, 3.6)",
     "ifsi_x1: Y has output_voltage_range (3.31, 3.6), which leaves out VDD at 3.3 V"),
    ("type the wrong way", "level_shifter_type : LH", "level_shifter_type : HL",
     "ifsi_x1: level_shifter_type is HL, not LH"),
    ("input on VDD", "related_power_pin : VINT", "related_power_pin : VDD",
     "ifsi_x1: inputs on ['VDD'] and outputs on ['VDD'], not one rail each side"),
    ("no VINT pg_pin", "pg_pin (VINT)", "pg_pin (VINTX)", "ifsi_x1: pg_pin VINT is missing, not primary_power"),
    ("garbled voltage_map", "voltage_map (VINT, 1.2)", "voltage_map (VINT, high)",
     "ifsi_x1: voltage_map ['VDD', '3.3', 'VINT', 'high', 'VSS', '0'] is not a list of names and volts"),
    ("range of one number", "input_voltage_range (0.9, 1.2)", "input_voltage_range (0.9)",
     "ifsi_x1: A has no input_voltage_range of two numbers"),
])
def test_case_faults(tmp_path, case, old, new, fault):
    library = variant(tmp_path, old, new)
    faults = liberty.level_shifter_faults(library, "ifsi_x1")
    print(f"level shifter: {case}: {faults}")
    assert fault in faults


def test_type_both_ways(tmp_path):
    print("level shifter: an output on the lower rail wants HL")
    library = variant(tmp_path, "voltage_map (VDD, 3.3)", "voltage_map (VDD, 0.8)")
    assert "ifsi_x1: level_shifter_type is LH, not HL" in liberty.level_shifter_faults(library, "ifsi_x1")


def test_missing_cell_and_file(tmp_path):
    print("level shifter: a cell or file that is not there must raise")
    with pytest.raises(libread.LibertyReadError, match="0 groups cell ifsi_x2"):
        liberty.level_shifter_faults(libread.read(CASES / "shifters.lib"), "ifsi_x2")
    with pytest.raises(libread.LibertyReadError, match="no Liberty file"):
        libread.read(tmp_path / "none.lib")


def test_contents_list_the_shifters():
    print(f"level shifter: lib/idle_swing.toml puts A on VINT in {shifters()}")
    assert shifters() == ["ifsb_x1", "ifsi_x1", "isi_acc_x1", "isi_basic_x1"]


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_library(corner):
    library = libread.read(ROOT / "lib" / f"idle_swing_{corner}.lib")
    for cell in shifters():
        faults = liberty.level_shifter_faults(library, cell)
        print(f"level shifter: {corner} {cell}: {faults or 'whole'}")
        assert faults == []

    # Keep the cells on one rail plain
    for cell in library.groups("cell"):
        if cell.name not in shifters():
            assert "is_level_shifter" not in cell.attributes, cell.name


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_committed_library(tmp_path, corner):
    path = ROOT / "lib" / f"idle_swing_{corner}.lib"
    assert path.is_file(), f"{path} is missing"
    returncode, lines = opensta.liberty_lines(path, tmp_path)
    print(f"level shifter: OpenSTA on {path.name} says {lines}")
    assert returncode == 0
    assert [line for line in lines if "Warning" in line or "Error" in line] == []
    assert {f"CELL {cell}" for cell in shifters()} <= set(lines)
