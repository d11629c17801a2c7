"""Weighted wire length and stage order tests."""
from __future__ import annotations

import json

import pytest

from idle_swing import ROOT, spice
from idle_swing.draw import build
from idle_swing.net_weights import NetWeights
from idle_swing.order import cell as cell_order, maze, place, wiring
from idle_swing.order.grid import Grid, island_spacing
from idle_swing.order.problem import OrderError, from_subckt, placed
from placements import SUPPLIES, counted, legal_placements, span

CASES = ROOT / "tests" / "cases" / "order"
STAGES = ("columns", "wirelength", "breaks", "tracks")


def solved(devices, result) -> tuple[tuple, tuple]:
    by_name = {item["name"]: item for item in result["fingers"]}
    return (tuple(by_name[f"{d.name}.1"]["column"] for d in devices),
            tuple(by_name[f"{d.name}.1"]["flip"] for d in devices))


# Weighted wire length -------------------------------------------------------------------------------

PULLUPS = CASES / "weighted" / "two_pullups.spice"


@pytest.mark.parametrize("heavy, light", [("x", "y"), ("y", "x")])
def test_the_heavier_net_takes_the_short_span(row, heavy, light):
    sub = spice.read(PULLUPS)
    devices, ports = sub.devices, [p for p in sub.ports if p not in SUPPLIES]
    weights = {"B": 1, heavy: 5, light: 1}

    # Enumerate: every least placement gives the heavy net span 0 and the light one span 2
    # Hand check: 3 fingers of gate B in 2 columns, the NMOS under one PMOS; the net of that PMOS shares
    # its contact slot with the NMOS, span 0, the other PMOS's net reaches past the abutted VDD, span 2;
    # B spans gate slots 1 to 3. Wire length 2 + 5 x 0 + 1 x 2 = 4.
    found = legal_placements(devices, ports, weights)
    least = min(tuple(f[s] for s in STAGES) for f, _, _ in found)
    best = [(c, f) for figures, c, f in found if tuple(figures[s] for s in STAGES) == least]
    assert least == (2, 4, 0, 2)
    assert {(span(devices, c, f, heavy), span(devices, c, f, light)) for c, f in best} == {(0, 2)}

    # Solve and read the spans of the solver's placement
    result = place.solve(from_subckt(build.supplies_respelled(sub), row), place.Settings(),
                         cell_order.max_columns(row), weights=weights)
    columns, flips = solved(devices, result)
    print(f"\nweighted: {weights}: solver {result['status']}, stages {result['objective']}, "
          f"{heavy} spans {span(devices, columns, flips, heavy)}, {light} {span(devices, columns, flips, light)}")
    assert result["status"] == "OPTIMAL"
    assert result["weights"] == weights
    assert tuple(result["objective"][s] for s in STAGES) == least
    assert result["bound"] == result["objective"]
    assert (span(devices, columns, flips, heavy), span(devices, columns, flips, light)) == (0, 2)
    assert counted(devices, ports, columns, flips, weights) == {s: result["figures"][s] for s in STAGES}


def test_weights_missing_a_signal_net_fail(row):
    sub = build.supplies_respelled(spice.read(PULLUPS))
    with pytest.raises(OrderError) as error:
        place.solve(from_subckt(sub, row), place.Settings(), cell_order.max_columns(row), weights={"B": 1, "x": 5})
    print(f"\nweighted: {error.value}")
    assert str(error.value) == "the net weights lack y"


def test_the_score_weighs_each_span(row):
    # x spans 0, y spans 2 and B spans 2 in this placement: XN and XPX in column 0, XPY in column 1
    sub = build.supplies_respelled(spice.read(PULLUPS))
    problem = from_subckt(sub, row)
    columns = {"XN.1": 0, "XPX.1": 0, "XPY.1": 1}
    flips = {"XN.1": 1, "XPX.1": 1, "XPY.1": 0}
    assert place.legal(problem, columns, flips) is None
    assert place.score(problem, columns, flips)["wirelength"] == 4
    assert place.score(problem, columns, flips, {"B": 1, "x": 5, "y": 3})["wirelength"] == 2 + 0 + 6
    assert place.score(problem, columns, flips, {"B": 2, "x": 1, "y": 7})["wirelength"] == 4 + 0 + 14


# Stage order ----------------------------------------------------------------------------------------

def test_wire_length_comes_before_breaks(row):
    # Catches the wirelength and breaks stages swapped in place.solve: breaks first would abut the PMOS
    # band for 0 breaks at wire length 5, where wire length first gives 3 at 1 break.
    sub = spice.read(CASES / "stage_order" / "short_or_abutted.spice")
    devices, ports = sub.devices, [p for p in sub.ports if p not in SUPPLIES]
    found = legal_placements(devices, ports)
    in_order = min(tuple(f[s] for s in STAGES) for f, _, _ in found)
    swapped = min((f["columns"], f["breaks"], f["wirelength"], f["tracks"]) for f, _, _ in found)
    print(f"\nstages: {len(found)} legal placements; wire length first {in_order}, breaks first "
          f"(columns, breaks, wire length, tracks) {swapped}")
    # Hand check: XP2 and XN2 share gate A and slot Y in one column, Y spans 0; XN1 abuts XN2 on VSS with
    # B on its far side, next to XP1's gate: B spans 1, A 2, C 0, 3 in all. XP1 then stands one column
    # off XP2, a break. Abutting XP1 on XP2 takes XP2 off XN2's column, and Y spans 2, A 2, B 1, 5 in all.
    assert in_order == (3, 3, 1, 1)
    assert swapped == (3, 0, 5, 2)

    result = place.solve(from_subckt(build.supplies_respelled(sub), row), place.Settings(),
                         cell_order.max_columns(row))
    print(f"stages: solver {result['status']}, stages {result['objective']}")
    assert result["status"] == "OPTIMAL"
    assert result["objective"] == dict(zip(STAGES, in_order))
    assert list(result["stages"]) == list(STAGES)
    columns, flips = solved(devices, result)
    assert tuple(counted(devices, ports, columns, flips)[s] for s in STAGES) == in_order


# The router -----------------------------------------------------------------------------------------

# The latch as the order solver placed it: XN1 and XP1 in column 0 flipped, XN2 and XP2 in column 1
LATCH_ORDER = {"figures": {"columns": 2}, "fingers": [
    {"name": "XN1.1", "band": "n", "column": 0, "flip": 1}, {"name": "XP1.1", "band": "p", "column": 0, "flip": 1},
    {"name": "XN2.1", "band": "n", "column": 1, "flip": 0}, {"name": "XP2.1", "band": "p", "column": 1, "flip": 0}]}


def wire_cost(wires: dict, net: str) -> int:
    """A net's Metal1 and Metal2 steps at the router's plain costs."""
    found = wires["nets"][net]
    return len(found.get("m1", [])) * wiring.COST["m1"] + len(found.get("m2", [])) * wiring.COST["m2"]


@pytest.mark.parametrize("heavy, light", [("a", "b"), ("b", "a")])
def test_a_net_of_weight_5_gets_wire_no_longer_than_at_weight_1(row, rules, heavy, light):
    sub = build.supplies_respelled(spice.read(CASES / "latch" / "latch.spice"))
    problem = placed(from_subckt(sub, row), LATCH_ORDER)
    grid = Grid(row, rules, 2)
    plain = maze.route(problem, LATCH_ORDER, grid)
    weighted = maze.route(problem, LATCH_ORDER, grid, NetWeights({heavy: 5, light: 1}, {}, "test"))
    print(f"\nrouter: {heavy} at weight 5: {wire_cost(weighted, heavy)} against {wire_cost(plain, heavy)} at 1; "
          f"{light}: {wire_cost(weighted, light)}")
    assert wire_cost(weighted, heavy) <= wire_cost(plain, heavy)
    assert wire_cost(weighted, heavy) <= wire_cost(weighted, light)


# island_inverter as an earlier solve placed it: XN's halves in columns 3 and 4, one over XI.2
ISLAND_ORDER = {"figures": {"columns": 5}, "fingers": [
    {"name": "XN.1/2", "band": "s", "column": 3, "flip": 0}, {"name": "XN.2/2", "band": "s", "column": 4, "flip": 1},
    {"name": "XI.1", "band": "i", "column": 2, "flip": 1}, {"name": "XI.2", "band": "i", "column": 3, "flip": 0},
    {"name": "XP.1", "band": "p", "column": 0, "flip": 0}]}


def beside(wires: dict, one: str, other: str) -> int:
    """Pairs of Metal1 or Metal2 nodes of two nets one step apart on one layer."""
    def nodes(net):
        found = set()
        for layer in ("m1", "m2"):
            for s0, k0, s1, k1 in wires["nets"][net].get(layer, []):
                found |= {(layer, s0, k0), (layer, s1, k1)}
        return found
    return sum(1 for a in nodes(one) for b in nodes(other) if a[0] == b[0] and abs(a[1] - b[1]) + abs(a[2] - b[2]) == 1)


def island_routes(row, rules, rises: dict, switches: dict) -> dict:
    problem = placed(from_subckt(build.supplies_respelled(spice.read(CASES / "island" / "island_inverter.spice")), row),
                     ISLAND_ORDER)
    nets = {net: 1 for net in problem.signals}
    return maze.route(problem, ISLAND_ORDER, Grid(row, rules, 5), NetWeights(nets, rises, "test", switches))


def test_nets_that_switch_the_other_way_are_kept_apart(row, rules, monkeypatch):
    both = {"X": True, "Y": True}
    problem = placed(from_subckt(build.supplies_respelled(spice.read(CASES / "island" / "island_inverter.spice")), row),
                     ISLAND_ORDER)
    assert place.legal(problem, {i["name"]: i["column"] for i in ISLAND_ORDER["fingers"]},
                       {i["name"]: i["flip"] for i in ISLAND_ORDER["fingers"]}, island_spacing(row, rules)) is None
    alike = island_routes(row, rules, {"X": True, "Y": True}, both)
    opposite = island_routes(row, rules, {"X": True, "Y": False}, both)
    quiet = island_routes(row, rules, {"X": True, "Y": False}, {"X": True, "Y": False})
    print(f"\nrouter: X and Y nodes side by side: {beside(alike, 'X', 'Y')} alike, {beside(opposite, 'X', 'Y')} "
          f"opposite, {beside(quiet, 'X', 'Y')} with Y not switching")
    assert beside(opposite, "X", "Y") < beside(alike, "X", "Y")

    # Price nothing for a net that does not switch, and nothing at OPPOSITE = 1
    assert json.dumps(quiet["nets"], sort_keys=True) == json.dumps(alike["nets"], sort_keys=True)
    monkeypatch.setattr(maze, "OPPOSITE", 1.0)
    unpriced = island_routes(row, rules, {"X": True, "Y": False}, both)
    assert json.dumps(unpriced["nets"], sort_keys=True) == json.dumps(alike["nets"], sort_keys=True)
