"""VINT island tests."""
from __future__ import annotations

import itertools
import json
from pathlib import Path

import klayout.db as db
import pytest

from idle_swing import ROOT, cli, rules as rule_table, spice, template
from idle_swing.draw import build
from idle_swing.order import cell as cell_order, maze, place
from idle_swing.order.grid import Grid, IslandSpacing, island_spacing
from idle_swing.order.problem import OrderError, from_subckt
from placements import breaks_and_tracks, ends

CASES = ROOT / "tests" / "cases" / "order"
CONVERTERS = ["ifsb_x1", "ifsi_x1"]
SUPPLIES = ("VDD", "VINT", "VSS")

# Island spacing in gate columns, worked by hand from the rule table at a slot pitch of 0.48 um:
# the N+ tie sits two slots left of the first island contact, its NWell 0.96 + 0.15 + 0.24 = 1.35 um past
# that contact (NW.e1.dig); the NWell ends 0.15 + 0.31 = 0.46 um past the last contact (NW.c1.dig).
# first: 0.48 + 0.96 c - 1.35 >= 0.31 (half NW.b at the side edge) gives c = 2.
# left gap: an NMOS Activ 0.15 past its right contact keeps 0.31 from the NWell (NW.d1.dig): 3 columns.
# right gap: 0.96 (g - 1) - 0.15 >= 0.46 + 0.31 gives g = 2.
# end gap: 0.48 + 0.96 g - 0.46 >= 0.31 gives g = 1.
HAND = IslandSpacing(first=2, left_gap=3, right_gap=2, end_gap=1)


@pytest.fixture(scope="module")
def rules():
    return rule_table.load()


@pytest.fixture(scope="module")
def row(rules):
    return template.derive(rules)


def test_the_island_spacing_is_the_hand_value(rules, row):
    assert island_spacing(row, rules) == HAND


@pytest.mark.parametrize("first, last, columns, nmos, said", [
    (1, 3, 8, [], "starts in column 1, before column 2"),
    (2, 4, 5, [], "ends in column 4 of 5"),
    (4, 5, 9, [2], "an NMOS finger in column 2"),
    (2, 3, 9, [4], "an NMOS finger in column 4"),
])
def test_an_island_one_column_past_its_spacing_is_refused(first, last, columns, nmos, said):
    assert said in HAND.holds(first, last, columns, nmos)


@pytest.mark.parametrize("first, last, columns, nmos", [
    (2, 3, 5, []),
    (4, 5, 9, [1]),
    (2, 3, 9, [5]),
    (4, 5, 9, [1, 7, 8]),
])
def test_an_island_at_its_spacing_holds(first, last, columns, nmos):
    assert HAND.holds(first, last, columns, nmos) is None


# Orders against enumeration -------------------------------------------------------------------------

def band_of(device) -> str:
    return "i" if device.kind == "p" and device.b == "VINT" else device.kind


def counted(fingers, ports, columns, flips) -> tuple[int, int, int] | None:
    """(columns, breaks, tracks) of one placement of fingers (devices, one a finger), or None when illegal."""
    bands = [band_of(f) for f in fingers]

    # Refuse two fingers of a band in a column, unlike neighbours, and bands of other gates in a column
    for i, j in itertools.permutations(range(len(fingers)), 2):
        a, b = fingers[i], fingers[j]
        if bands[i] == bands[j]:
            if columns[i] == columns[j]:
                return None
            if columns[j] == columns[i] + 1 and ends(a, flips[i])[1] != ends(b, flips[j])[0]:
                return None
        elif columns[i] == columns[j] and (a.g != b.g or {bands[i], bands[j]} == {"n", "i"}):
            return None

    # Hold the island in one run of columns, its tie and the NMOS clear of it
    used = max(columns) + 1
    island = [c for c, band in zip(columns, bands) if band == "i"]
    if island:
        first, last = min(island), max(island)
        if last - first != len(island) - 1 or first < 2 or used - 1 - last < 1:
            return None
        if any(first - 3 < c < last + 2 for c, band in zip(columns, bands) if band == "n"):
            return None

    breaks, tracks = breaks_and_tracks(fingers, bands, ports, columns, flips)
    return used, breaks, tracks


def test_an_island_netlist_orders_to_the_least_of_every_placement(rules, row):
    sub = spice.read(CASES / "island" / "island_inverter.spice")
    ports = [p for p in sub.ports if p not in SUPPLIES]

    # Split XI into its two fingers, alike
    fingers = [d for d in sub.devices for _ in range(d.ng)]
    assert [d.name for d in fingers] == ["XN", "XI", "XI", "XP"]

    # Enumerate every column (0 to 7) and flip; a placement past column 7 is wider than the best found
    best, legal = None, 0
    for columns in itertools.product(range(8), repeat=len(fingers)):
        for flips in itertools.product((0, 1), repeat=len(fingers)):
            figures = counted(fingers, ports, columns, flips)
            if figures is not None:
                legal += 1
                best = figures if best is None or figures < best else best
    print(f"\nisland: {legal} legal placements, best {best} (columns, breaks, tracks)")
    assert best is not None and best[0] < 8
    assert best == (6, 0, 2)

    # Solve and count the solver's placement with this test's counter
    result = place.solve(from_subckt(build.supplies_respelled(sub), row), place.Settings(),
                         cell_order.max_columns(row), island_spacing(row, rules))
    print(f"island: solver {result['status']}, figures {result['figures']}")
    assert result["status"] == "OPTIMAL"
    placed = sorted(result["fingers"], key=lambda item: item["name"])
    assert [item["name"] for item in placed] == ["XI.1", "XI.2", "XN.1", "XP.1"]
    by_name = {item["name"]: item for item in placed}
    order = ["XN.1", "XI.1", "XI.2", "XP.1"]
    mine = counted(fingers, ports, [by_name[n]["column"] for n in order], [by_name[n]["flip"] for n in order])
    assert mine == best
    assert result["figures"]["island"] == sorted(by_name[n]["column"] for n in ("XI.1", "XI.2"))


def test_an_island_netlist_without_the_spacing_fails(row):
    sub = build.supplies_respelled(spice.read(CASES / "island" / "island_inverter.spice"))
    with pytest.raises(OrderError, match="island devices need the island's spacing"):
        place.solve(from_subckt(sub, row), place.Settings(), cell_order.max_columns(row))


def test_an_island_finger_of_030_um_is_refused_naming_the_rule(tmp_path, capsys):
    folder = CASES / "wide_island"
    assert sorted(p.name for p in folder.iterdir()) == ["ifsi_x1.spice", "ifsi_x1.toml"]
    assert (folder / "ifsi_x1.toml").read_bytes() == (ROOT / "cells" / "ifsi_x1.toml").read_bytes()
    said = "ifsi_x1: XM2 has fingers of 0.300 um; the VINT island holds 0.29 um a finger (NW.c1.dig)"
    for command in ("order", "cells"):
        assert cli.main([command, "ifsi_x1", "--folder", str(folder), "--out", str(tmp_path / command)]) == 1
        err = capsys.readouterr().err
        print(err.strip())
        assert err == f"{command}: error: {said}\n"
    assert not any(tmp_path.iterdir())


# The converters as built ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def orders() -> Path:
    folder = ROOT / "build" / "order"
    for cell in CONVERTERS:
        if not (folder / f"{cell}.json").is_file():
            pytest.fail(f"build/order/{cell}.json is missing: run make first")
    return folder


@pytest.mark.parametrize("cell", CONVERTERS)
def test_each_net_of_a_converter_holds_its_own_nodes(orders, rules, row, cell):
    # Recount the wiring: no Metal1 or Metal2 node of two nets, no Via1 of two nets a row apart
    result = json.loads((orders / f"{cell}.json").read_text())
    assert result["wiring"]["router"] == "net by net" and result["status"] == "FEASIBLE"
    held: dict[tuple, str] = {}
    vias: dict[tuple, str] = {}
    for net, wires in result["wiring"]["nets"].items():
        nodes = set()
        for layer in ("m1", "m2"):
            for s0, k0, s1, k1 in wires.get(layer, []):
                nodes |= {(layer, s0, k0), (layer, s1, k1)}
        for s, k in wires.get("vias", []):
            nodes |= {("m1", s, k), ("m2", s, k)}
            vias[(s, k)] = net
        for node in nodes:
            assert held.setdefault(node, net) == net, f"{cell}: {node} held by {held[node]} and {net}"
    for (s, k), net in vias.items():
        assert vias.get((s, k + 1), net) == net, f"{cell}: Via1 of two nets at slot {s}, rows {k} and {k + 1}"
    print(f"\nisland: {cell}: {len(held)} nodes, {len(vias)} vias, each of one net")


def test_the_router_gives_up_when_its_rounds_run_out(orders, rules, row):
    sub = build.supplies_respelled(spice.read(ROOT / "cells" / "ifsi_x1.spice", "ifsi_x1"))
    result = json.loads((orders / "ifsi_x1.json").read_text())
    grid = Grid(row, rules, result["order"]["figures"]["columns"])
    with pytest.raises(OrderError, match="the net-by-net router left contested nodes after 1 rounds with each of"):
        maze.route(from_subckt(sub, row), result["order"], grid, rounds=1)


def test_the_router_gives_the_same_wires_twice(orders, rules, row):
    sub = build.supplies_respelled(spice.read(ROOT / "cells" / "ifsi_x1.spice", "ifsi_x1"))
    result = json.loads((orders / "ifsi_x1.json").read_text())
    grid = Grid(row, rules, result["order"]["figures"]["columns"])
    again = maze.route(from_subckt(sub, row), result["order"], grid)
    assert json.dumps(again["nets"], sort_keys=True) == json.dumps(result["wiring"]["nets"], sort_keys=True)


@pytest.mark.parametrize("cell", CONVERTERS)
def test_the_drawn_island_keeps_the_template_numbers(orders, rules, row, cell):
    canvas = build.draw(cell, order=json.loads((orders / f"{cell}.json").read_text()))
    um = 1000

    # Find the island NWell: the NWell shape below the VDD well
    wells = [p.bbox() for p in canvas.region("NWell").each() if p.bbox().top < row.well_y * um]
    assert len(wells) == 1
    well = wells[0]
    assert (well.bottom, well.top) == (round(row.island_bottom * um), round(row.island_top * um))

    # Hold the island's P+ Activ to its band and its pSD round it, both inside the NWell
    psd = [p.bbox() for p in canvas.region("pSD").each() if p.bbox().top < row.well_y * um]
    assert len(psd) == 1
    assert (psd[0].bottom, psd[0].top) == (round(row.island_psd_lo * um), round(row.island_psd_hi * um))
    activ = canvas.region("Activ") & db.Region(well)
    p_plus = activ & db.Region(psd[0])
    n_plus = activ - db.Region(psd[0])
    assert p_plus.bbox().bottom == round(row.island_p_lo * um)
    assert p_plus.bbox().top <= round(row.island_p_hi * um)
    assert n_plus.count() == 1                     # the N+ tie

    # Keep every NMOS Activ NW.d1.dig off the island NWell, sideways included
    clear = db.Region(well).sized(round(rules["NW.d1.dig"] * um) - 1)
    nmos = [p for p in canvas.region("Activ").each()
            if p.bbox().bottom >= row.n_lo * um and p.bbox().top <= row.n_hi * um and not p.bbox().overlaps(well)]
    assert nmos
    for polygon in nmos:
        assert db.Region(polygon).interacting(clear).is_empty(), polygon
    print(f"\nisland: {cell}: NWell {well}, pSD {psd[0]}, {len(nmos)} NMOS Activ clear of it")


@pytest.mark.parametrize("cell", CONVERTERS)
def test_the_vdd_well_tie_sits_in_a_hole_of_the_psd_band(orders, rules, row, cell):
    canvas = build.draw(cell, order=json.loads((orders / f"{cell}.json").read_text()))
    um = 1000
    well = db.Region(db.Box(0, round(row.well_y * um), 10**6, round(row.height * um)))

    # Find the one N+ Activ in the VDD well: Activ there that no pSD covers
    n_plus = (canvas.region("Activ") & well) - canvas.region("pSD")
    assert n_plus.count() == 1
    tie = n_plus.bbox()

    # Keep pSD.d1 round it and the pSD strip along the VDD edge whole
    psd = canvas.region("pSD")
    assert (psd & db.Region(tie.enlarged(round(rules["pSD.d1"] * um) - 1, round(rules["pSD.d1"] * um) - 1))).is_empty()
    width = round(json.loads((orders / f"{cell}.json").read_text())["sites"] * row.site_w * um)
    assert (db.Region(db.Box(0, round((row.height - rules["pSD.a"]) * um), width, round(row.height * um))) - psd).is_empty()
    print(f"\nisland: {cell}: VDD well tie {tie}")


def with_rules(rules, **values) -> rule_table.Rules:
    return rule_table.Rules(rules.kit, {**rules.rules, **values}, rules.layers, source="test copy")


@pytest.mark.parametrize("value, gap", [(0.35, 2), (0.355, 3)])
def test_nw_d1_dig_at_and_one_step_past_the_right_gap(rules, row, value, gap):
    # Two columns give 0.96 - 0.15 = 0.81 um from the island's last contact to the NMOS Activ, against
    # 0.46 um of NWell plus NW.d1.dig
    spacing = island_spacing(row, with_rules(rules, **{"NW.d1.dig": value}))
    assert spacing.right_gap == gap


class Options:
    """A stand-in wiring graph with pin places only."""

    def __init__(self, options: dict):
        self.ports = sorted(options)
        self.options = options


def pin_place(track: int, slot: int) -> dict:
    return {"track": track, "slot": slot, "rows": [4, 5], "span": [4, 5], "blocks": []}


@pytest.mark.parametrize("near, far", [(10, 14), (14, 10)])
def test_the_nearest_pin_places_come_first_in_either_order(near, far):
    # Offer the far place first in one case and last in the other, each net centred on its near place
    graph = Options({"A": [pin_place(far, far), pin_place(near, near)],
                     "Y": [pin_place(far + 1, far + 1), pin_place(near + 1, near + 1)]})
    centre = {"A": near, "Y": near + 1}
    first = next(maze.pin_sets(graph, centre, 2))
    assert (first["A"]["slot"], first["Y"]["slot"]) == (near, near + 1)


def test_two_pins_on_one_track_are_never_offered():
    graph = Options({"A": [pin_place(6, 6)], "Y": [pin_place(6, 7)]})
    assert list(maze.pin_sets(graph, {"A": 6, "Y": 6}, 2)) == []


def test_a_pin_set_that_cuts_a_net_off_gives_way_to_the_next(orders, rules, row, monkeypatch):
    sub = build.supplies_respelled(spice.read(ROOT / "cells" / "ifsb_x1.spice", "ifsb_x1"))
    result = json.loads((orders / "ifsb_x1.json").read_text())
    grid = Grid(row, rules, result["order"]["figures"]["columns"])
    real = maze.negotiate
    seen = []

    # Cut a net off under the set that routes, so the router must take a later one
    def cut_first(g, grid, pins, *rest):
        seen.append(sorted((p, o["track"], o["slot"], tuple(o["rows"])) for p, o in pins.items()))
        if len(seen) == 1:
            raise maze.NoPath("net X: no path (planted by the test)")
        return real(g, grid, pins, *rest)

    monkeypatch.setattr(maze, "negotiate", cut_first)
    routed = maze.route(from_subckt(sub, row), result["order"], grid)
    print(f"\nisland: ifsb_x1 routed with pin set {len(seen)} after the first was cut: {seen[-1]}")
    assert len(seen) >= 2 and seen[0] != seen[-1]
    assert routed["status"] == "FEASIBLE"
    assert {net: w.get("pin") for net, w in routed["nets"].items() if w.get("pin")} != \
           {net: w.get("pin") for net, w in result["wiring"]["nets"].items() if w.get("pin")}
