"""V_int input check tests."""
from __future__ import annotations

import pytest

from idle_swing import ROOT, vint_ports

CASES = ROOT / "tests" / "cases" / "block" / "vint"
LIBERTY = CASES / "shifters.lib"


def run(case: str, capsys) -> tuple[int, str]:
    code = vint_ports.main([str(CASES / f"{case}.v"), str(LIBERTY)])
    out = capsys.readouterr()
    print(out.out, out.err)
    return code, out.out + out.err


def test_ports_straight_to_the_shifters_pass(capsys):
    code, out = run("straight", capsys)
    assert code == 0
    assert "first (shift): A from input port a[0]" in out
    assert "3 V_int inputs of level shifters in top, 0 faults" in out


def test_a_port_through_an_assign_passes(capsys):
    code, out = run("assigned", capsys)
    assert code == 0
    assert "only (shift): A from input port a" in out


@pytest.mark.parametrize("case, fault", [
    ("buffered", "first (shift): A is on m, which is no input port of top"),
    ("shared", "first (shift): A shares a[0] with A of out (inv)"),
    ("unconnected", "only (shift): A is not connected"),
])
def test_a_cell_between_or_beside_fails(case, fault, capsys):
    code, out = run(case, capsys)
    assert code == 1
    assert f"FAULT {fault}" in out


@pytest.mark.parametrize("case, message", [
    ("garbled", "unread statement: always"),
    ("none", "top places no level shifter"),
    ("missing", "no netlist"),
])
def test_a_netlist_that_cannot_be_judged_fails(case, message, capsys):
    code, out = run(case, capsys)
    assert code == 2
    assert message in out


@pytest.mark.parametrize("old, new, message", [
    ("is_level_shifter : true;", "is_level_shifter : false;", "no level shifter"),
    ("related_power_pin : VINT;", "related_power_pin : VDD;", "shift has no input on VINT"),
    ("  cell (inv) {", "  cell (inv) {{", "vint_shifters.lib"),
])
def test_a_liberty_without_a_readable_shifter_fails(old, new, message, tmp_path, capsys):
    text = LIBERTY.read_text()
    assert old in text
    liberty = tmp_path / "vint_shifters.lib"
    liberty.write_text(text.replace(old, new, 1))
    code = vint_ports.main([str(CASES / "straight.v"), str(liberty)])
    out = capsys.readouterr()
    print(out.out, out.err)
    assert code == 2
    assert message in out.out + out.err
