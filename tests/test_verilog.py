"""Verilog specify writer tests."""
from __future__ import annotations

import tomllib

import pytest

from idle_swing import ROOT
from idle_swing.char import libread, verilog

CASES = ROOT / "tests" / "cases" / "char"
LIBRARY = libread.read(CASES / "specify_cells.lib")
SOURCE = "lib/specify_cells.lib"
POINT = "input transition 0.3 ns, load 0.035 pF"
HEADER = f"{verilog.GENERATED} {SOURCE}, {POINT}"

INVERTER = """// inv functional model
`timescale 1ns/1ps
`celldefine
module inv (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
`endcelldefine
"""

NAND = """// nand2 functional model
`timescale 1ns/1ps
`celldefine
module nand2 (A, B, Y);
  input A, B;
  output Y;
  assign Y = ~(A & B);
endmodule
`endcelldefine
"""

TIE = """// tiehi functional model
`timescale 1ns/1ps
`celldefine
module tiehi (L_HI);
  output L_HI;
  assign L_HI = 1'b1;
endmodule
`endcelldefine
"""


def rewrite(text: str, cell: str | None) -> str:
    return verilog.rewrite(text, SOURCE, LIBRARY.group("cell", cell) if cell else None, POINT)


def strip(text: str) -> str:
    """The model less the header line and the specify block."""
    lines, inside = [], False
    for line in text.splitlines(keepends=True):
        if line.strip() == "specify":
            inside = True
        if not inside and not line.startswith(verilog.GENERATED):
            lines.append(line)
        if line.strip() == "endspecify":
            inside = False
    return "".join(lines)


def test_inverter():
    out = rewrite(INVERTER, "inv")
    print(out)
    lines = out.splitlines()
    assert lines[0] == "// inv functional model"
    assert lines[1] == HEADER
    assert lines[-5:] == ["  specify", "    (A => Y) = (0.266, 0.205);", "  endspecify", "endmodule", "`endcelldefine"]
    assert strip(out) == INVERTER


def test_middle_point_of_each_arc():
    out = rewrite(NAND, "nand2")
    print(out)
    assert "    (A => Y) = (0.500, 0.500);\n    (B => Y) = (1.250, -0.012);\n  endspecify\nendmodule\n" in out
    assert strip(out) == NAND
    assert verilog.middle_point(LIBRARY.group("cell", "inv").group("pin", "Y").group("timing"), "cell_rise") == 0.26558


def test_idempotent():
    print("verilog: rewriting its own output gives the same text")
    for text, cell in ((INVERTER, "inv"), (NAND, "nand2")):
        once = rewrite(text, cell)
        assert rewrite(once, cell) == once


def test_replaces_older_block():
    older = f"// inv functional model\n{verilog.GENERATED} lib/old.lib, input transition 1 ns, load 1 pF\n" + \
        INVERTER.split("\n", 1)[1].replace("endmodule", "  specify\n    (A => Y) = (9.000, 9.000);\n  endspecify\nendmodule")
    out = rewrite(older, "inv")
    print(out)
    assert out == rewrite(INVERTER, "inv")
    assert "9.000" not in out and "old.lib" not in out


def test_no_arcs_unchanged():
    print("verilog: a cell with no arcs, or no cell, is left as it is")
    assert rewrite(TIE, "tiehi") == TIE
    assert rewrite(TIE, None) == TIE
    assert rewrite(INVERTER, None) == INVERTER


def test_two_modules():
    print("verilog: a model with two modules must raise")
    with pytest.raises(verilog.VerilogError, match="exactly one module"):
        rewrite(INVERTER + INVERTER.replace("inv", "inv2"), "inv")


def test_write_all(tmp_path):
    source, out = tmp_path / "cells", tmp_path / "verilog"
    source.mkdir()
    (source / "inv.v").write_text(INVERTER)
    (source / "tiehi.v").write_text(TIE)
    written = verilog.write_all(CASES / "specify_cells.lib", ["inv", "tiehi"], source, out)
    print(f"verilog: wrote {[p.name for p in written]}")
    assert written == [out / "inv.v", out / "tiehi.v"]
    assert (out / "inv.v").read_text() == rewrite(INVERTER, "inv")
    assert (out / "tiehi.v").read_text() == TIE
    with pytest.raises(verilog.VerilogError, match="no model for nand2"):
        verilog.write_all(CASES / "specify_cells.lib", ["inv", "nand2"], source, out)


def test_committed_models_take_the_typical_file():
    typical = ROOT / "lib" / "idle_swing_typ_1p20V_3p30V_25C.lib"
    library = libread.read(typical)
    grid = library.group("lu_table_template", "delay_template")
    slews, loads = grid.floats("index_1"), grid.floats("index_2")
    point = f"input transition {slews[len(slews) // 2]:g} ns, load {loads[len(loads) // 2]:g} pF"
    cells = tomllib.loads((ROOT / "lib" / "idle_swing.toml").read_text())["cell"]
    for name in sorted(cells):
        text = (ROOT / "cells" / f"{name}.v").read_text()
        print(f"verilog: cells/{name}.v against {typical.name}")
        assert text == verilog.rewrite(text, f"lib/{typical.name}", library.group("cell", name), point)
