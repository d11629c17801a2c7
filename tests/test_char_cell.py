"""Characterisation of one cell."""
from __future__ import annotations

import pytest

from idle_swing import ROOT
from idle_swing.char import arcs, cell, corners, ngspice

NETLIST = ROOT / "build" / "extracted" / "hv_inv_x1.spice"

# Use a 2 x 2 grid to keep the test short
CONTENTS = """
[grid]
slews = [0.05, 0.3]
loads = [0.005, 0.05]

[sim]
max_step = 0.002
settle = 0.01
settle_ns_per_pf = 30.0
settle_margin_ns = 1.5

[cell.hv_inv_x1]
function = { Y = "!A" }
"""


def test_one_process_an_arc_and_counts_printed(tmp_path, monkeypatch, capsys):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run make first, which extracts the cell")
    contents = tmp_path / "contents.toml"
    contents.write_text(CONTENTS)

    # Count the ngspice processes
    calls = []
    real_run = ngspice.run

    def counting_run(deck, folder, name="run", timeout=1800.0):
        calls.append(folder.name)
        return real_run(deck, folder, name, timeout)

    monkeypatch.setattr(ngspice, "run", counting_run)
    result = cell.characterise("hv_inv_x1", "typ_1p20V_3p30V_25C", NETLIST, tmp_path / "runs", contents)
    printed = capsys.readouterr().out
    print(printed)

    # Expect one process for leakage and one for all four points of the arc
    assert calls == ["leakage", "A_Y_0"]
    assert result["runs"] == 2 + 4
    assert "hv_inv_x1 typ_1p20V_3p30V_25C: 6 runs" in printed
    assert "core-seconds" in printed
    assert result["cpu_seconds"] > 0

    # Expect full tables with the slower edge rising, as the PMOS is the weaker device
    arc = result["arcs"][0]
    assert arc["sense"] == "negative_unate"
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
        assert len(arc["tables"][key]) == 2 and all(len(row) == 2 for row in arc["tables"][key])
    assert arc["tables"]["cell_rise"][0][1] > arc["tables"]["cell_fall"][0][1]


def test_unknown_cell_fails(tmp_path):
    contents = tmp_path / "contents.toml"
    contents.write_text(CONTENTS)
    with pytest.raises(arcs.CharacterisationError, match="hv_nand2_x1: not in"):
        cell.characterise("hv_nand2_x1", "typ_1p20V_3p30V_25C", NETLIST, tmp_path / "runs", contents)


def test_unknown_corner_fails(tmp_path):
    contents = tmp_path / "contents.toml"
    contents.write_text(CONTENTS)
    with pytest.raises(corners.CornerError, match="no corner 'nokit_tt'"):
        cell.characterise("hv_inv_x1", "nokit_tt", NETLIST, tmp_path / "runs", contents)
