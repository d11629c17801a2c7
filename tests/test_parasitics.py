"""Wiring capacitance table tests."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from idle_swing import parasitics
from idle_swing.parasitics import ParasiticsError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "parasitics"


def table(case: str, cell: str | None = None) -> parasitics.Table:
    return parasitics.tabulate(parasitics.read(CASES / case, cell))


def rows(found: parasitics.Table) -> dict[str, parasitics.Row]:
    return {row.net: row for row in found.rows}


# Sums

def test_hand_sums():
    print("parasitics: hand.spice gives the sums worked out by hand")
    found = table("hand.spice")
    by_net = rows(found)
    assert [row.net for row in found.rows] == ["A", "n", "Y"]

    # Check A: 1 + 0.5 to supplies, 2 + 1 to n
    assert by_net["A"].to_supplies == pytest.approx(1.5)
    assert [other for other, _ in by_net["A"].couplings] == ["n"]
    assert by_net["A"].couplings[0][1] == pytest.approx(3.0)
    assert by_net["A"].total == pytest.approx(4.5)

    # Check n: 1.5 to VSS, 3 to A, 0.25 to Y
    assert by_net["n"].to_supplies == pytest.approx(1.5)
    assert [other for other, _ in by_net["n"].couplings] == ["A", "Y"]
    assert by_net["n"].total == pytest.approx(4.75)

    # Check Y: 0.75 to vss, 0.25 to VDD on a continued line, 0.25 to n
    assert by_net["Y"].to_supplies == pytest.approx(1.0)
    assert by_net["Y"].total == pytest.approx(1.25)

    # Check the cell: each of the nine capacitors once, 3 fF of them between supplies
    assert found.cell_total == pytest.approx(10.25)
    assert found.between_supplies == pytest.approx(3.0)
    assert found.within_nets == 0
    assert found.supplies == ("VDD", "VSS")


def test_coupling_counts_toward_both_nets_once_in_cell():
    print("parasitics: one 2 fF coupling is 2 fF on a, 2 fF on b, and 2 fF in the cell")
    found = table("coupled.spice")
    by_net = rows(found)
    assert by_net["a"].total == pytest.approx(2.0)
    assert by_net["b"].total == pytest.approx(2.0)
    assert by_net["a"].to_supplies == 0 and by_net["b"].to_supplies == 0
    assert found.cell_total == pytest.approx(2.0)
    assert [pair[:2] for pair in found.couplings] == [("a", "b")]


def test_note_says_couplings_count_twice():
    print("parasitics: the page says the rows count each coupling twice")
    text = parasitics.markdown(table("coupled.spice"))
    assert "counts toward both nets' totals" in text
    assert "Cell total: 2.000 fF of wiring, each capacitor once" in text
    assert "| a | 0.000 | b 2.000 | 2.000 |" in text


def test_pieces_fold_into_their_net():
    print("parasitics: pieces NET__PIECE count toward NET; a capacitor inside one net is in no row")
    found = table("pieces.spice")
    by_net = rows(found)
    assert sorted(by_net) == ["a", "b"]
    assert by_net["a"].to_supplies == pytest.approx(2.0)
    assert by_net["a"].total == pytest.approx(3.5)
    assert by_net["b"].total == pytest.approx(1.5)
    assert found.within_nets == pytest.approx(0.25)
    assert found.cell_total == pytest.approx(3.75)


@pytest.mark.parametrize("text, value", [
    ("1.5e-15", 1.5e-15), ("1.5f", 1.5e-15), ("1.5fF", 1.5e-15), ("250a", 2.5e-16), ("2p", 2e-12),
    ("3", 3.0), ("1meg", 1e6), ("1m", 1e-3), (".5f", 5e-16),
])
def test_values(text, value):
    print(f"parasitics: {text} is {value} F")
    assert parasitics.farads(text, "here") == pytest.approx(value)


# Inputs that must fail

@pytest.mark.parametrize("case, message", [
    ("garbled_value.spice", "garbled_value.spice:4: '2.x5f' is not a capacitance"),
    ("garbled_nodes.spice", "garbled_nodes.spice:3: cannot read the capacitor 'C1 A 1f'"),
    ("negative.spice", "negative.spice:3: C1 has a negative value, -1f"),
    ("no_subckt.spice", "no .subckt, so this is no extracted cell"),
    ("outside.spice", "outside.spice:2: an element outside any .subckt"),
    ("unclosed.spice", ".subckt unclosed has no .ends"),
    ("two_cells.spice", "2 subcircuits (first, second); name the one wanted with --cell"),
    ("absent.spice", "absent.spice: no such netlist"),
])
def test_bad_netlist_fails(case, message):
    print(f"parasitics: {case} fails")
    with pytest.raises(ParasiticsError, match=re.escape(message)):
        parasitics.read(CASES / case)


def test_empty_file_fails(tmp_path):
    print("parasitics: an empty file fails")
    path = tmp_path / "empty.spice"
    path.write_text("")
    with pytest.raises(ParasiticsError, match="no .subckt"):
        parasitics.read(path)


def test_missing_file_fails_on_command_line(capsys):
    print("parasitics: a missing netlist ends the command with 1 and prints no table")
    assert parasitics.main([str(CASES / "hand.spice"), str(CASES / "absent.spice")]) == 1
    out, err = capsys.readouterr()
    assert "| net |" not in out
    assert "absent.spice: no such netlist" in err


def test_garbled_file_fails_on_command_line(capsys):
    print("parasitics: a garbled capacitor ends the command with 1")
    assert parasitics.main([str(CASES / "garbled_value.spice")]) == 1
    assert "is not a capacitance" in capsys.readouterr().err


def test_cell_is_chosen_by_name():
    print("parasitics: --cell picks one of two subcircuits")
    assert table("two_cells.spice", "second").cell_total == pytest.approx(2.0)
    with pytest.raises(ParasiticsError, match="no .subckt third"):
        parasitics.read(CASES / "two_cells.spice", "third")


# A netlist with no capacitor

def test_no_capacitor_is_zero_when_parsed():
    print("parasitics: a parsed cell with no capacitor gives 0 fF on each signal net, and says so")
    found = table("no_capacitor.spice")
    assert [row.net for row in found.rows] == ["A", "Y"]
    assert all(row.total == 0 and row.couplings == () for row in found.rows)
    assert found.cell_total == 0
    text = parasitics.markdown(found, 3)
    assert "The netlist holds no capacitor, so every figure is 0 fF." in text
    assert "| none | |" in text


# Largest couplings, in both orders

@pytest.mark.parametrize("case, first, second", [
    ("largest_ab.spice", ("a", "b", 2.0), ("a", "c", 1.0)),
    ("largest_ac.spice", ("a", "c", 2.0), ("a", "b", 1.0)),
])
def test_largest_in_both_orders(case, first, second):
    print(f"parasitics: {case} puts {first[0]}-{first[1]} first")
    found = table(case)
    assert [pair[:2] for pair in parasitics.largest(found, 1)] == [first[:2]]
    listed = parasitics.largest(found, 2)
    assert [pair[:2] for pair in listed] == [first[:2], second[:2]]
    assert [pair[2] for pair in listed] == pytest.approx([first[2], second[2]])

    # Check the row of a lists the same order
    assert [other for other, _ in rows(found)["a"].couplings] == [first[1], second[1]]


def test_largest_limits():
    print("parasitics: --largest 1 is the least count; more than there are gives all")
    found = table("largest_ab.spice")
    assert len(parasitics.largest(found, 1)) == 1
    assert len(parasitics.largest(found, 10)) == 3
    with pytest.raises(ParasiticsError, match="count of 1 or more, not 0"):
        parasitics.largest(found, 0)


def test_largest_on_command_line(capsys):
    print("parasitics: --largest 2 prints the two largest couplings, --largest 0 fails")
    assert parasitics.main([str(CASES / "largest_ac.spice"), "--largest", "2"]) == 0
    out = capsys.readouterr().out
    listing = out.split("Largest couplings of largest_ac:")[1]
    assert re.findall(r"^\| (\w+, \w+) \|", listing, re.M) == ["a, c", "a, b"]
    assert parasitics.main([str(CASES / "largest_ac.spice"), "--largest", "0"]) == 1
    assert "count of 1 or more" in capsys.readouterr().err


# Names and signoff's figure

def test_schematic_names(capsys):
    print("parasitics: --schematic names the signal nets the schematic lacks")
    assert parasitics.main([str(CASES / "hand.spice"), "--schematic", str(CASES / "{cell}.spice")]) == 0
    assert "Every signal net is a net of the schematic." in capsys.readouterr().out
    text = parasitics.markdown(table("hand.spice"), schematic=["A", "Y", "VDD", "VSS"])
    assert "Signal nets not in the schematic: n." in text


def test_signoff_figure():
    print("parasitics: the cell total is set beside signoff's wiring_fF")
    assert parasitics.signoff_wiring(CASES / "report.json", "hand") == pytest.approx(10.25)
    text = parasitics.markdown(table("coupled.spice"), wiring=(CASES / "report.json", 1.9))
    assert "differs from it by 0.100 fF" in text


@pytest.mark.parametrize("case, cell, message", [
    ("report.json", "absent", "no figure absent.wiring_fF"),
    ("garbled_report.json", "hand", "cannot read the report's figures"),
    ("missing_report.json", "hand", "no such report"),
])
def test_bad_report_fails(case, cell, message):
    print(f"parasitics: {case} for {cell} fails")
    with pytest.raises(ParasiticsError, match=re.escape(message)):
        parasitics.signoff_wiring(CASES / case, cell)
