"""Schematic figure tests."""
from __future__ import annotations

import re
import struct

import pytest

from idle_swing import ROOT
from idle_swing.spice import SchematicError
from idle_swing.views import schematic
from idle_swing.views.schematic import FigureError

CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "schematic"
PNG = b"\x89PNG\r\n\x1a\n"


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == PNG, f"{path} is not a PNG"
    return struct.unpack(">II", data[16:24])


# Real cells

@pytest.mark.parametrize("cell", ["ifsi_x1", "ifsb_x1"])
def test_cell_draws_at_size(cell, tmp_path):
    print(f"schematic: {cell} draws a 900 x 600 PNG")
    target = schematic.draw(CELLS / f"{cell}.spice", cell, tmp_path)
    assert target == tmp_path / f"{cell}.png"
    assert png_size(target) == (900, 600)
    assert sorted(path.name for path in tmp_path.iterdir()) == [f"{cell}.png"]


def test_same_bytes_on_rerun(tmp_path):
    print("schematic: two runs give the same bytes")
    first = schematic.draw(CELLS / "ifsi_x1.spice", "ifsi_x1", tmp_path / "first").read_bytes()
    second = schematic.draw(CELLS / "ifsi_x1.spice", "ifsi_x1", tmp_path / "second").read_bytes()
    assert first == second


def test_command_prints_what_it_wrote(tmp_path, capsys):
    print("schematic: the command writes both cells and names each file")
    assert schematic.main(["ifsi_x1", "ifsb_x1", "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    for cell in ("ifsi_x1", "ifsb_x1"):
        assert f"schematic: wrote {tmp_path / cell}.png" in out
        assert png_size(tmp_path / f"{cell}.png") == (900, 600)


# Stale or broken netlists

def test_extra_device_fails(tmp_path):
    print("schematic: a netlist with M19 fails and names it")
    with pytest.raises(FigureError, match="the placement table does not place XM19"):
        schematic.draw(CASES / "extra_device.spice", "ifsi_x1", tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_device_missing_from_netlist_fails(tmp_path):
    print("schematic: a netlist without M13 fails and names it")
    with pytest.raises(FigureError, match="places M13, which the netlist lacks"):
        schematic.draw(CASES / "missing_device.spice", "ifsi_x1", tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_table_entry_without_device_fails(tmp_path):
    print("schematic: a table entry for M5 fails on the real netlist")
    placement = {**schematic.PLACEMENTS["ifsi_x1"], "M5": (3, 0, "left")}
    with pytest.raises(FigureError, match="places M5, which the netlist lacks"):
        schematic.draw(CELLS / "ifsi_x1.spice", "ifsi_x1", tmp_path, placement)
    assert list(tmp_path.iterdir()) == []


def test_garbled_netlist_fails(tmp_path):
    print("schematic: a netlist with a cut-short device line fails")
    with pytest.raises(SchematicError, match="XM3 needs drain gate source body and a model"):
        schematic.draw(CASES / "garbled.spice", "ifsi_x1", tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_unused_port_fails(tmp_path):
    print("schematic: a port that no device uses has no label, and the figure fails")
    with pytest.raises(FigureError, match="the figure of ifsi_x1 does not name EN"):
        schematic.draw(CASES / "unused_port.spice", "ifsi_x1", tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_missing_supply_port_fails(tmp_path):
    print("schematic: a netlist without the VINT port fails")
    with pytest.raises(FigureError, match="ifsi_x1 lacks the supply ports VINT"):
        schematic.draw(CASES / "no_vint_port.spice", "ifsi_x1", tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_cell_without_function_fails(tmp_path):
    print("schematic: a cell without a title line in FUNCTIONS fails")
    with pytest.raises(FigureError, match="hv_inv_x1 has no function line in FUNCTIONS"):
        schematic.draw(CELLS / "hv_inv_x1.spice", "hv_inv_x1", tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_cell_without_placement_table_fails(tmp_path, monkeypatch):
    print("schematic: a cell with a function line but no placement table fails")
    monkeypatch.setitem(schematic.FUNCTIONS, "hv_inv_x1", "inverter, Y = !A")
    with pytest.raises(FigureError, match="hv_inv_x1 has no placement table in PLACEMENTS"):
        schematic.draw(CELLS / "hv_inv_x1.spice", "hv_inv_x1", tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_missing_netlist_fails(tmp_path):
    print("schematic: a netlist that is not there fails")
    with pytest.raises(SchematicError, match="no such schematic"):
        schematic.draw(CASES / "absent.spice", "ifsi_x1", tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_command_writes_nothing_when_one_cell_fails(tmp_path, capsys):
    print("schematic: an unknown cell stops the command before any file")
    assert schematic.main(["ifsi_x1", "hv_absent", "--out", str(tmp_path)]) == 1
    assert "hv_absent.spice: no such schematic" in capsys.readouterr().err
    assert not tmp_path.exists() or list(tmp_path.iterdir()) == []


# Placement table limits

@pytest.mark.parametrize("entry, message", [
    ((7, 0, "left"), "column 7 or row 0 is off the drawing"),
    ((0, 3, "left"), "column 0 or row 3 is off the drawing"),
    ((0, -1, "left"), "column 0 or row -1 is off the drawing"),
    ((0, 1, "up"), "side 'up' is neither left nor right"),
    ((0, 2, "left"), "column 0, row 2 already holds M2"),
    ((0, 1), "needs (column, row, side)"),
])
def test_bad_placement_fails(entry, message, tmp_path):
    print(f"schematic: M13 at {entry} fails")
    placement = {**schematic.PLACEMENTS["ifsi_x1"], "M13": entry}
    with pytest.raises(FigureError, match=re.escape(message)):
        schematic.draw(CELLS / "ifsi_x1.spice", "ifsi_x1", tmp_path, placement)
    assert list(tmp_path.iterdir()) == []


def test_last_spot_on_drawing_draws(tmp_path):
    print("schematic: M11 at the last free column and top row still draws")
    placement = {**schematic.PLACEMENTS["ifsi_x1"], "M11": (3, 2, "left")}
    target = schematic.draw(CELLS / "ifsi_x1.spice", "ifsi_x1", tmp_path, placement)
    assert png_size(target) == (900, 600)
