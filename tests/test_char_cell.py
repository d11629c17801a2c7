"""Characterisation of one cell."""
from __future__ import annotations

import pytest

from idle_swing import ROOT
from idle_swing.char import arcs, cell, corners, logic, ngspice

NETLIST = ROOT / "build" / "extracted" / "hv_inv_x1.spice"
CASES = ROOT / "tests" / "cases" / "char"
CORNER = "typ_1p20V_3p30V_25C"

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


# Pin capacitance over several arcs

def leakage_output(inputs: int) -> str:
    """Printed supply currents of every input state, as the leakage deck prints them."""
    lines = []
    for state in range(2 ** inputs):
        lines += [f"state {state}", "i(vvdd) = -1.000000e-12", "i(vvint) = -1.000000e-12", "i(vvss) = 2.000000e-12"]
    return "\n".join(lines + [ngspice.DONE]) + "\n"


def fake_runs(monkeypatch, capacitance: dict[tuple[str, str], dict[str, float]]) -> None:
    """Replace ngspice by fixed leakage and each arc's analysis by the given capacitance, pF."""
    def run(deck, folder, name="run", timeout=1800.0):
        return ngspice.Run(folder, leakage_output(2) if folder.name == "leakage" else ngspice.DONE + "\n", 0.25)

    def analyse_arc(folder, contents, corner, pin, output, state, sense, settings, leakage):
        tables = {key: [[1.0, 2.0], [3.0, 4.0]] for key in
                  ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")}
        return arcs.ArcTables(pin, output, sense, logic.when(state), tables, dict(capacitance[pin, output]), 4, 0.0)

    monkeypatch.setattr(ngspice, "run", run)
    monkeypatch.setattr(arcs, "analyse_arc", analyse_arc)


@pytest.mark.parametrize("case, to_x, to_y", [
    ("X larger in rise", {"rise": 0.004, "fall": 0.002}, {"rise": 0.003, "fall": 0.005}),
    ("Y larger in rise", {"rise": 0.003, "fall": 0.005}, {"rise": 0.004, "fall": 0.002}),
])
def test_pin_capacitance_largest_over_arcs(tmp_path, monkeypatch, case, to_x, to_y):
    # Cross the arcs of A: one larger in rise, the other larger in fall
    fake_runs(monkeypatch, {("A", "X"): to_x, ("A", "Y"): to_y, ("B", "X"): {"rise": 0.001, "fall": 0.0015}})
    result = cell.characterise("fanout_x1", CORNER, CASES / "fanout_x1.spice", tmp_path / "runs", CASES / "fanout_x1.toml")
    print(f"capacitance: {case}: {result['capacitance']} pF")
    assert [(arc["pin"], arc["output"]) for arc in result["arcs"]] == [("A", "X"), ("B", "X"), ("A", "Y")]
    assert result["capacitance"] == {"A": {"rise": 0.004, "fall": 0.005}, "B": {"rise": 0.001, "fall": 0.0015}}


def test_pin_capacitance_port_missing(tmp_path, monkeypatch):
    fake_runs(monkeypatch, {})
    netlist = tmp_path / "fanout_x1.spice"
    netlist.write_text((CASES / "fanout_x1.spice").read_text().replace(" Y VDD", " VDD"))
    print("capacitance: a netlist without port Y must raise")
    with pytest.raises(arcs.CharacterisationError, match=r"missing \['Y'\]"):
        cell.characterise("fanout_x1", CORNER, netlist, tmp_path / "runs", CASES / "fanout_x1.toml")


@pytest.mark.parametrize("own, margin", [(None, 1.5), ("settle_margin_ns = 3.0", 3.0)])
def test_cell_margin_reaches_each_arc(tmp_path, monkeypatch, own, margin):
    fake_runs(monkeypatch, {("A", "X"): {"rise": 0.001, "fall": 0.001}, ("A", "Y"): {"rise": 0.001, "fall": 0.001},
                            ("B", "X"): {"rise": 0.001, "fall": 0.001}})
    decks, analyses = [], []
    real_deck, fake_analysis = arcs.arc_deck, arcs.analyse_arc

    # Record the settling margin that each deck and each analysis is given
    def arc_deck(contents, corner, netlist, ports, pin, output, state, settings):
        decks.append(settings.settle_margin_ns)
        return real_deck(contents, corner, netlist, ports, pin, output, state, settings)

    def analyse_arc(folder, contents, corner, pin, output, state, sense, settings, leakage):
        analyses.append(settings.settle_margin_ns)
        return fake_analysis(folder, contents, corner, pin, output, state, sense, settings, leakage)

    monkeypatch.setattr(arcs, "arc_deck", arc_deck)
    monkeypatch.setattr(arcs, "analyse_arc", analyse_arc)
    contents = tmp_path / "fanout_x1.toml"
    text = (CASES / "fanout_x1.toml").read_text()
    contents.write_text(text + own + "\n" if own else text)
    cell.characterise("fanout_x1", CORNER, CASES / "fanout_x1.spice", tmp_path / "runs", contents)
    print(f"margin: {own or 'the [sim] margin'}: decks {decks}, analyses {analyses}")
    assert decks == analyses == [margin] * 3
