"""NMOS over the VINT island tests."""
from __future__ import annotations

import dataclasses

import pytest

from idle_swing import ROOT, spice
from idle_swing.draw import build
from idle_swing.order import cell as cell_order, maze, place
from idle_swing.order.grid import Grid, island_spacing
from idle_swing.order.problem import Finger, OrderError, Problem, from_subckt, placed, split_count

CASES = ROOT / "tests" / "cases" / "order"
# Widest finger over the island, Activ from island_n_lo = 1.71 um to n_hi = 2.62 um
OVER_ISLAND_UM = 0.91


def problem_of(row, folder: str, name: str) -> Problem:
    return from_subckt(build.supplies_respelled(spice.read(CASES / folder / f"{name}.spice")), row)


def order_of(*fingers) -> dict:
    """An order of (name, band, column, flip) entries."""
    return {"fingers": [{"name": n, "band": b, "column": c, "flip": f} for n, b, c, f in fingers]}


def test_the_band_over_the_island_holds_091_um(row):
    assert round(row.n_hi - row.island_n_lo, 6) == OVER_ISLAND_UM


# Split counts ---------------------------------------------------------------------------------------

@pytest.mark.parametrize("width, least, count", [
    (0.91, 1, 1),      # at the limit: one finger
    (0.915, 1, 3),     # just past it: 2 x 0.4575 um leaves the 5 nm grid, 3 x 0.305 um keeps to it
    (1.0, 1, 2),       # 2 x 0.5 um
    (1.82, 1, 2),      # 2 x 0.91 um, each at the limit
    (1.0, 4, 4),       # never fewer than the schematic's fingers
    (2.0, 2, 4),       # 3 x 0.667 um leaves the grid
])
def test_a_device_splits_into_the_fewest_fingers_that_fit_and_keep_to_the_grid(width, least, count):
    assert split_count(width, OVER_ISLAND_UM, least) == count


def test_a_width_that_no_count_keeps_to_the_grid_gives_none():
    # 0.913 um / n is a multiple of 5 nm for no n up to 64
    assert split_count(0.913, OVER_ISLAND_UM, 1) is None


# Candidate fingers ----------------------------------------------------------------------------------

def test_an_nmos_of_1_um_on_the_island_gate_is_offered_whole_or_in_two_halves(row):
    problem = problem_of(row, "island", "island_inverter")
    xn = [f for f in problem.fingers if f.device == "XN"]
    print(f"\nstacking: XN candidates {[(f.name, f.width, f.variant, f.upper) for f in xn]}")
    assert [(f.name, f.width, f.variant, f.index, f.optional, f.upper) for f in xn] == [
        ("XN.1/1", 1.0, 0, 0, True, False),
        ("XN.1/2", 0.5, 1, 0, True, True),
        ("XN.2/2", 0.5, 1, 1, True, True),
    ]
    assert all(f.band == "n" for f in xn)
    assert dict(problem.widths) == {"XN": 1.0, "XI": 0.56, "XP": 1.0}


def test_an_nmos_that_fits_the_band_over_the_island_keeps_its_one_finger(row):
    problem = problem_of(row, "stacking", "stacked_inverter")
    xn = [f for f in problem.fingers if f.device == "XN"]
    assert [(f.name, f.width, f.optional, f.upper) for f in xn] == [("XN.1", 0.5, False, True)]


def test_an_nmos_in_a_cell_without_an_island_is_offered_no_band_over_it(row):
    sub = build.supplies_respelled(spice.read(CASES / "small" / "nand2_a.spice"))
    problem = from_subckt(sub, row)
    assert not any(f.upper or f.optional for f in problem.fingers)


def test_an_nmos_finger_past_the_nmos_band_is_refused_before_any_split(row):
    # A split over the island would fit 2.32 um, but the schematic's finger must fit its own band
    sub = build.supplies_respelled(spice.read(CASES / "stacking" / "wide_nmos_island.spice"))
    with pytest.raises(OrderError) as error:
        from_subckt(sub, row)
    print(f"\nstacking: {error.value}")
    assert str(error.value) == ("wide_nmos_island: XN has fingers of 2.320 um; the NMOS band holds 2.31 um "
                                "a finger (pSD.j1)")


def test_a_problem_that_offers_the_band_over_an_island_it_lacks_fails(row, rules):
    # Hand-build the problem: from_subckt offers that band only in a cell with an island
    finger = Finger("XN.1", "XN", "n", "A", "VSS", "Y", 0.5, upper=True)
    problem = Problem("no_island", (finger,), ("A", "Y"))
    with pytest.raises(OrderError, match="no_island: NMOS offered the band over an island that the cell lacks"):
        place.solve(problem, place.Settings(), cell_order.max_columns(row), island_spacing(row, rules))
    stacked = Problem("no_island", (dataclasses.replace(finger, band="s"),), ("A", "Y"))
    assert place.legal(stacked, {"XN.1": 0}, {"XN.1": 0}, island_spacing(row, rules)) == \
        "NMOS over an island that the cell lacks"


# A device split to fit over the island --------------------------------------------------------------

def test_a_1_um_nmos_on_the_island_gate_stands_over_it_as_two_halves(row, rules):
    problem = problem_of(row, "island", "island_inverter")
    result = place.solve(problem, place.Settings(), cell_order.max_columns(row), island_spacing(row, rules))
    print(f"\nstacking: island_inverter {result['status']}, stages {result['objective']}")
    assert result["status"] == "OPTIMAL"
    xn = [item for item in result["fingers"] if item["device"] == "XN"]
    assert [(item["name"], item["band"], item["width"]) for item in xn] == [("XN.1/2", "s", 0.5), ("XN.2/2", "s", 0.5)]

    # Rebuild the placed problem: its widths sum to the schematic's
    chosen = placed(problem, result)
    for device, width in problem.widths:
        drawn = sum(f.width for f in chosen.fingers if f.device == device)
        print(f"stacking: {device} drawn {drawn:.3f} um, schematic {width:.3f} um")
        assert drawn == pytest.approx(width, abs=1e-9)
    assert {f.name for f in chosen.fingers} == {"XN.1/2", "XN.2/2", "XI.1", "XI.2", "XP.1"}
    assert not place.legal(chosen, {i["name"]: i["column"] for i in result["fingers"]},
                           {i["name"]: i["flip"] for i in result["fingers"]}, island_spacing(row, rules))


# Both flips of a stacked finger ---------------------------------------------------------------------

@pytest.fixture(scope="module")
def stacked(row, rules):
    """(problem, result) of the inverter whose one NMOS finger fits over its one island finger."""
    problem = problem_of(row, "stacking", "stacked_inverter")
    result = place.solve(problem, place.Settings(), cell_order.max_columns(row), island_spacing(row, rules))
    print(f"\nstacking: stacked_inverter {result['status']}, stages {result['objective']}, "
          f"fingers {[(i['name'], i['band'], i['column'], i['flip']) for i in result['fingers']]}")
    return problem, result


def contacts(finger, column: int, flip: int) -> dict[int, str]:
    """Nets of a finger's contact columns: column c on its left, c + 1 on its right."""
    left, right = (finger.drain, finger.source) if flip else (finger.source, finger.drain)
    return {column: left, column + 1: right}


def test_the_solver_stacks_the_nmos_with_vss_over_vint_and_y_over_y(stacked):
    problem, result = stacked
    assert result["status"] == "OPTIMAL"
    # Hand check: the island in column 2, a column after it, PMOS off the tie's columns 1 and 2, so XP1
    # and XP2 in columns 0 and 3 (Y spans gate slots 1 to 7, X slots 2 to 6, a break in the PMOS band);
    # XN over XI shares gate slot 5, A spans 0.
    assert result["objective"] == {"columns": 4, "wirelength": 10, "breaks": 1, "tracks": 2}
    by_name = {item["name"]: item for item in result["fingers"]}
    fingers = {f.name: f for f in problem.fingers}
    xn, xi = by_name["XN.1"], by_name["XI.1"]
    assert (xn["band"], xn["column"]) == ("s", xi["column"])

    # Read the nets over each island contact
    below = contacts(fingers["XI.1"], xi["column"], xi["flip"])
    above = contacts(fingers["XN.1"], xn["column"], xn["flip"])
    pairs = sorted((below[c], above[c]) for c in below)
    print(f"stacking: over the island's contacts (island, NMOS): {pairs}")
    assert pairs == [("VINT", "VSS"), ("Y", "Y")]


@pytest.mark.parametrize("island_flip", [0, 1])
def test_legal_takes_one_flip_of_the_stacked_nmos_and_refuses_the_other(stacked, rules, row, island_flip):
    problem, result = stacked
    chosen = placed(problem, result)
    columns = {i["name"]: i["column"] for i in result["fingers"]}
    flips = {i["name"]: i["flip"] for i in result["fingers"]}
    spacing = island_spacing(row, rules)

    # XI has VINT on its source and XN VSS on its: alike flips put VSS over VINT, unlike ones VSS over Y
    good = {**flips, "XI.1": island_flip, "XN.1": island_flip}
    bad = {**flips, "XI.1": island_flip, "XN.1": 1 - island_flip}
    assert place.legal(chosen, columns, good, spacing) is None
    said = place.legal(chosen, columns, bad, spacing)
    print(f"\nstacking: island flip {island_flip}, NMOS flip {1 - island_flip}: {said}")
    assert said == "XN.1 puts VSS over the island's Y contact"


@pytest.mark.parametrize("island_net, upper_net, fault", [
    ("Y", "VSS", True),
    ("VINT", "VSS", False),
    ("Y", "Y", False),
    ("Y", "Z", False),
    ("VINT", "Y", False),
])
def test_only_a_rail_over_a_signal_contact_of_the_island_is_a_fault(island_net, upper_net, fault):
    assert place.stack_fault(island_net, upper_net) is fault


# Placed problems ------------------------------------------------------------------------------------

SPLIT_ISLAND = [("XI.1", "i", 2, 0), ("XI.2", "i", 3, 1)]


@pytest.mark.parametrize("fingers, said", [
    # 3 of 4 halves: 1.5 um against 2.0 um
    ([("XN.1/4", "s", 2, 0), ("XN.2/4", "s", 3, 1), ("XN.3/4", "n", 7, 0)],
     "split_pair: the order gives XN 1.500 um against the schematic's 2.000 um"),
    # 1.0 + 0.5 + 0.5 um: the width sums, but from two finger counts
    ([("XN.1/2", "n", 6, 0), ("XN.1/4", "s", 2, 0), ("XN.2/4", "s", 3, 1)],
     "split_pair: the order mixes two finger counts of XN"),
    ([("XN.1/2", "n", 6, 0), ("XN.9/2", "n", 7, 1)],
     "split_pair: the order places fingers that the schematic lacks or twice (XN.9/2)"),
    ([("XN.1/2", "n", 6, 0), ("XN.1/2", "n", 7, 1)],
     "split_pair: the order places fingers that the schematic lacks or twice (a repeated name)"),
    # A whole finger of 1.0 um is past the band over the island
    ([("XN.1/2", "s", 2, 0), ("XN.2/2", "n", 6, 1)],
     "split_pair: the order puts XN.1/2 in the NMOS band over the island"),
    ([("XN.1/2", "n", 6, 0), ("XN.2/2", "p", 7, 1)],
     "split_pair: the order puts XN.2/2 in the PMOS band"),
])
def test_placed_refuses_an_order_that_does_not_draw_the_schematic(row, fingers, said):
    problem = problem_of(row, "stacking", "split_pair")
    with pytest.raises(OrderError) as error:
        placed(problem, order_of(*fingers, *SPLIT_ISLAND))
    print(f"\nstacking: {error.value}")
    assert str(error.value) == said


@pytest.mark.parametrize("fingers, count", [
    ([("XN.1/2", "n", 6, 0), ("XN.2/2", "n", 7, 1)], 2),
    ([("XN.1/4", "s", 1, 1), ("XN.2/4", "s", 2, 0), ("XN.3/4", "s", 3, 1), ("XN.4/4", "s", 4, 0)], 4),
])
def test_placed_takes_either_finger_count_of_the_whole_width(row, fingers, count):
    problem = problem_of(row, "stacking", "split_pair")
    chosen = placed(problem, order_of(*fingers, *SPLIT_ISLAND))
    xn = [f for f in chosen.fingers if f.device == "XN"]
    assert len(xn) == count and sum(f.width for f in xn) == pytest.approx(2.0, abs=1e-9)
    assert [f.band for f in xn] == [band for _, band, _, _ in fingers]


# A VSS strap over the island ------------------------------------------------------------------------

# XN's halves over XI, VSS over the island's VINT contacts at slots 4 and 8, Y over Y at slot 6; XP in 4
HAND_ORDER = order_of(("XN.1/2", "s", 2, 0), ("XN.2/2", "s", 3, 1), ("XI.1", "i", 2, 0), ("XI.2", "i", 3, 1),
                      ("XP.1", "p", 4, 0))


def test_a_vss_strap_over_the_island_floats_and_the_router_drops_it_to_the_rail(row, rules):
    problem = placed(problem_of(row, "island", "island_inverter"), HAND_ORDER)
    assert place.legal(problem, {i["name"]: i["column"] for i in HAND_ORDER["fingers"]},
                       {i["name"]: i["flip"] for i in HAND_ORDER["fingers"]}, island_spacing(row, rules)) is None
    grid = Grid(row, rules, 5)
    straps = [st for st in grid.straps(problem, HAND_ORDER) if st.band == "s"]
    print(f"\nstacking: straps over the island {[(st.slot, st.net, st.floating) for st in straps]}")
    assert sorted((st.slot, st.net, st.floating) for st in straps) == [(4, "VSS", True), (6, "Y", False),
                                                                       (8, "VSS", True)]

    # Route: VSS is a net of its own, reaching its rail by drops
    wires = maze.route(problem, HAND_ORDER, grid)
    vss = wires["nets"]["VSS"]
    print(f"stacking: VSS wired with {vss}")
    assert vss.get("drops")
    assert sorted(row_[0] for row_ in vss["strap_rows"]) == [4, 8]
