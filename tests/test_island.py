"""VINT island tests."""
from __future__ import annotations

import itertools
import json
from pathlib import Path

import klayout.db as db
import pytest

from idle_swing import ROOT, cli, net_weights, rules as rule_table, spice
from idle_swing.draw import build
from idle_swing.order import cell as cell_order, maze, place
from idle_swing.order.grid import Grid, IslandSpacing, island_spacing
from idle_swing.order.problem import OrderError, from_subckt, placed
from placements import counts, ends

CASES = ROOT / "tests" / "cases" / "order"
CONVERTERS = ["ifsb_x1", "ifsi_x1"]
SUPPLIES = ("VDD", "VINT", "VSS")
STAGES = ("columns", "wirelength", "breaks", "tracks")

# Island spacing in gate columns, worked by hand from the rule table at a slot pitch of 0.48 um:
# the N+ tie sits two slots left of the first island contact, its NWell 0.96 + 0.15 + 0.24 = 1.35 um past
# that contact (NW.e1.dig); the NWell ends 0.15 + 0.31 = 0.46 um past the last contact (NW.c1.dig).
# first: 0.48 + 0.96 c - 1.35 >= 0.31 (half NW.b at the side edge) gives c = 2.
# left gap: an NMOS Activ 0.15 past its right contact keeps 0.31 from the NWell (NW.d1.dig): 3 columns.
# right gap: 0.96 (g - 1) - 0.15 >= 0.46 + 0.31 gives g = 2.
# end gap: 0.48 + 0.96 g - 0.46 >= 0.31 gives g = 1.
HAND = IslandSpacing(first=2, left_gap=3, right_gap=2, end_gap=1)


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

# Widest finger over the island: Activ from island_n_lo to n_hi, 2.62 - 1.71 = 0.91 um. XN of 1.0 um
# is wider, so it stands over the island as 2 fingers of 0.5 um, the least count that fits and keeps to
# the 5 nm grid; whole, it stands only in the NMOS band.
OVER_ISLAND_UM = 0.91
SPLIT = {"XN": (2, 0.5)}


def columns_fault(fingers, bands, columns) -> bool:
    """True when the columns alone break a rule, whatever the flips."""
    # Keep one NMOS a column over both NMOS bands, one finger a column in the others
    groups = ["n" if band in ("n", "s") else band for band in bands]
    for i, j in itertools.combinations(range(len(fingers)), 2):
        if columns[i] != columns[j]:
            continue
        if groups[i] == groups[j]:
            return True
        # Share a column only on one gate net, never an NMOS of the NMOS band with the island
        if fingers[i].g != fingers[j].g or {bands[i], bands[j]} == {"n", "i"}:
            return True

    # Keep an NMOS over the island out of the columns beside the NMOS band
    for i, j in itertools.permutations(range(len(fingers)), 2):
        if bands[i] == "n" and bands[j] == "s" and abs(columns[i] - columns[j]) == 1:
            return True

    # Hold the island in one run from column 2, a column after it, its tie clear of PMOS
    used = max(columns) + 1
    island = [c for c, band in zip(columns, bands) if band == "i"]
    first, last = min(island), max(island)
    if last - first != len(island) - 1 or first < 2 or used - 1 - last < 1:
        return True
    tie = first + 1 if len(island) > 1 else first
    for c, band in zip(columns, bands):
        # Keep the NMOS band 3 columns left or 2 right of the island, and the band over it within them
        if band == "n" and first - 3 < c < last + 2:
            return True
        if band == "s" and not first - 2 <= c <= last + 1:
            return True
        if band == "p" and c in (tie - 1, tie):
            return True
    return False


def counted(fingers, bands, ports, columns, flips) -> tuple[int, int, int, int] | None:
    """(columns, wire length, breaks, tracks) of one placement of fingers in their bands, or None when illegal.

    fingers are devices, one a finger; bands gives each one's band, "s" for an NMOS over the island.
    """
    if columns_fault(fingers, bands, columns):
        return None

    # Refuse unlike neighbours in a band
    for i, j in itertools.permutations(range(len(fingers)), 2):
        touching = bands[i] == bands[j] and columns[j] == columns[i] + 1
        if touching and ends(fingers[i], flips[i])[1] != ends(fingers[j], flips[j])[0]:
            return None

    # Refuse VSS over an island contact of a signal net: left contact in column c, right in c + 1
    under = {}
    for f, band, c, flip in zip(fingers, bands, columns, flips):
        if band == "i":
            under[c], under[c + 1] = ends(f, flip)
    for f, band, c, flip in zip(fingers, bands, columns, flips):
        if band == "s":
            for contact, net in zip((c, c + 1), ends(f, flip)):
                if under.get(contact, "VINT") != "VINT" and net == "VSS":
                    return None

    breaks, length, tracks = counts(fingers, bands, ports, columns, flips)
    return max(columns) + 1, length, breaks, tracks


def test_the_counter_refuses_vss_over_the_islands_signal_contact():
    # Check this test's own counter by hand: XN over XI in column 2, island at columns 2 and 3, XP in 4
    sub = spice.read(CASES / "island" / "island_inverter.spice")
    xn, xi, xp = sub.devices
    fingers, bands, ports = [xn, xn, xi, xi, xp], ["s", "s", "i", "i", "p"], ["A", "Y", "X"]
    # VSS Y | Y VSS over VINT Y | Y VINT: A spans slots 5 to 7, Y slots 6 to 9 (XP's gate)
    assert counted(fingers, bands, ports, (2, 3, 2, 3, 4), (0, 1, 0, 1, 0)) == (5, 5, 0, 2)
    # Y VSS | VSS Y over the same island puts VSS over Y at slot 6
    assert counted(fingers, bands, ports, (2, 3, 2, 3, 4), (1, 0, 0, 1, 0)) is None
    # An NMOS in its own band beside one over the island
    assert counted(fingers, ["n", "s", "i", "i", "p"], ports, (5, 4, 2, 3, 0), (0, 0, 0, 1, 0)) is None
    # An NMOS over the island one column past its zone, columns 0 to 4
    assert counted(fingers, bands, ports, (4, 5, 2, 3, 0), (0, 1, 0, 1, 0)) is None


def test_an_island_netlist_orders_to_the_least_of_every_placement(rules, row):
    sub = spice.read(CASES / "island" / "island_inverter.spice")
    ports = [p for p in sub.ports if p not in SUPPLIES]
    xn, xi, xp = sub.devices
    assert [d.name for d in sub.devices] == ["XN", "XI", "XP"]
    assert round(row.n_hi - row.island_n_lo, 6) == OVER_ISLAND_UM
    assert xn.finger_w > OVER_ISLAND_UM and SPLIT["XN"][0] * SPLIT["XN"][1] == xn.w

    # Place XN whole in the NMOS band, or split in two, each finger in either NMOS band
    ways = [([xn, xi, xi, xp], ["n", "i", "i", "p"])]
    for upper in itertools.product(("n", "s"), repeat=2):
        ways.append(([xn, xn, xi, xi, xp], [*upper, "i", "i", "p"]))

    # Enumerate every column (0 to 7) and flip; a placement past column 7 is wider than the best found
    best, legal = None, 0
    for fingers, bands in ways:
        for columns in itertools.product(range(8), repeat=len(fingers)):
            if columns_fault(fingers, bands, columns):
                continue
            for flips in itertools.product((0, 1), repeat=len(fingers)):
                figures = counted(fingers, bands, ports, columns, flips)
                if figures is not None:
                    legal += 1
                    best = (figures, bands) if best is None or figures < best[0] else best
    print(f"\nisland: {legal} legal placements, best {best[0]} (columns, wire length, breaks, tracks) "
          f"in bands {best[1]}")
    assert best[0][0] < 8

    # Hand check: the island needs columns 2 and 3 and one column after it, so 5 columns at least; XN
    # whole needs 3 columns left or 2 right of the island, 6 in all, so it stands split over the island.
    # XN's halves over XI share the gates at slots 5 and 7, A spans 2; Y holds the middle island contact
    # at slot 6 and XP's gate at slot 9 (XP stays off the tie's columns 2 and 3), 3 slots; X is one slot.
    # Both bands of two abut, no break; A and Y cross slot boundary 6, 2 tracks.
    assert best == ((5, 5, 0, 2), ["s", "s", "i", "i", "p"])

    # Solve and hold the solver to the enumeration, stage by stage
    problem = from_subckt(build.supplies_respelled(sub), row)
    result = place.solve(problem, place.Settings(), cell_order.max_columns(row), island_spacing(row, rules))
    print(f"island: solver {result['status']}, stages {result['objective']}, bounds {result['bound']}")
    assert result["status"] == "OPTIMAL"
    assert tuple(result["objective"][stage] for stage in STAGES) == best[0]
    assert result["bound"] == result["objective"]

    # Count the solver's placement with this test's counter: XN split in two over the island
    by_name = {item["name"]: item for item in result["fingers"]}
    assert sorted(by_name) == ["XI.1", "XI.2", "XN.1/2", "XN.2/2", "XP.1"]
    order = ["XN.1/2", "XN.2/2", "XI.1", "XI.2", "XP.1"]
    assert [by_name[n]["band"] for n in order] == best[1]
    assert [by_name[n]["width"] for n in order[:2]] == [0.5, 0.5]
    mine = counted([xn, xn, xi, xi, xp], [by_name[n]["band"] for n in order], ports,
                   [by_name[n]["column"] for n in order], [by_name[n]["flip"] for n in order])
    assert mine == best[0]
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


def placed_problem(cell: str, result: dict, row):
    """The converter's fingers as its order places them: variants chosen, NMOS in their bands."""
    sub = build.supplies_respelled(spice.read(ROOT / "cells" / f"{cell}.spice", cell))
    return placed(from_subckt(sub, row), result["order"])


def cell_weights(cell: str):
    """The committed net weights that the build routed the converter with."""
    return net_weights.load(ROOT / "cells" / "weights" / f"{cell}.toml")


def test_the_router_gives_up_when_its_rounds_run_out(orders, rules, row):
    result = json.loads((orders / "ifsi_x1.json").read_text())
    grid = Grid(row, rules, result["order"]["figures"]["columns"])
    with pytest.raises(OrderError, match="the net-by-net router left contested nodes after 1 rounds with each of"):
        maze.route(placed_problem("ifsi_x1", result, row), result["order"], grid, cell_weights("ifsi_x1"), rounds=1)


@pytest.mark.parametrize("cell", CONVERTERS)
def test_the_router_gives_the_same_wires_twice(orders, rules, row, cell):
    result = json.loads((orders / f"{cell}.json").read_text())
    grid = Grid(row, rules, result["order"]["figures"]["columns"])
    again = maze.route(placed_problem(cell, result, row), result["order"], grid, cell_weights(cell))
    print(f"\nisland: {cell}: routed again, {len(again['nets'])} nets")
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


@pytest.mark.parametrize("cell", CONVERTERS)
def test_each_floating_vss_strap_is_drawn_onto_the_rail(orders, rules, row, cell):
    result = json.loads((orders / f"{cell}.json").read_text())
    grid = Grid(row, rules, result["order"]["figures"]["columns"])
    floating = [st for st in grid.straps(placed_problem(cell, result, row), result["order"]) if st.floating]
    assert floating and all(st.net == "VSS" and st.band == "s" for st in floating)
    assert result["wiring"]["nets"]["VSS"].get("drops")

    # Join the drawn Metal1 and Metal2 shapes through each Via1
    canvas = build.draw(cell, order=result)
    um = 1000
    shapes = [("Metal1", p) for p in canvas.region("Metal1").merged().each()]
    shapes += [("Metal2", p) for p in canvas.region("Metal2").merged().each()]
    parent = list(range(len(shapes)))

    def root(i: int) -> int:
        while parent[i] != i:
            i = parent[i]
        return i

    for via in canvas.region("Via1").each():
        touched = [i for i, (_, p) in enumerate(shapes) if db.Region(p).interacting(db.Region(via)).count()]
        for i in touched[1:]:
            parent[root(i)] = root(touched[0])

    # Find the Metal1 shape under each floating strap's lowest contact: it joins the VSS rail at y = 0
    rail = {root(i) for i, (layer, p) in enumerate(shapes) if layer == "Metal1" and p.bbox().bottom <= 0}
    for st in floating:
        x, y = round(grid.x(st.slot) * um), round((st.contacts[0][0] + st.contacts[0][1]) / 2 * um)
        probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        under = [i for i, (layer, p) in enumerate(shapes)
                 if layer == "Metal1" and db.Region(p).interacting(probe).count()]
        assert len(under) == 1, (st.slot, under)
        assert root(under[0]) in rail, f"{cell}: the VSS strap at slot {st.slot} is drawn off the rail"
    print(f"\nisland: {cell}: floating VSS straps at slots {[st.slot for st in floating]}, drops at "
          f"{result['wiring']['nets']['VSS']['drops']}, each on the rail's Metal1")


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
    routed = maze.route(placed_problem("ifsb_x1", result, row), result["order"], grid, cell_weights("ifsb_x1"))
    print(f"\nisland: ifsb_x1 routed with pin set {len(seen)} after the first was cut: {seen[-1]}")
    assert len(seen) >= 2 and seen[0] != seen[-1]
    assert routed["status"] == "FEASIBLE"
    assert {net: w.get("pin") for net, w in routed["nets"].items() if w.get("pin")} != \
           {net: w.get("pin") for net, w in result["wiring"]["nets"].items() if w.get("pin")}


# A gate on VINT -------------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["isi_basic_x1", "isi_acc_x1"])
def test_a_gate_on_vint_is_wired_to_a_vint_strap_of_the_island(rules, row, cell):
    path = ROOT / "build" / "order" / f"{cell}.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make first")
    result = json.loads(path.read_text())
    sub = build.supplies_respelled(spice.read(ROOT / "cells" / f"{cell}.spice", cell))
    gated = sorted(d.name for d in sub.devices if d.g == "VINT")
    print(f"\nisland: {cell} has its gates on VINT in {', '.join(gated)}")
    assert gated

    # Find each VINT gate's column contacted or barred, and VINT joined to an island VINT strap
    vint = result["wiring"]["nets"]["VINT"]
    contacted = set(vint.get("contacts", [])) | {c for pair in vint.get("bars", []) for c in pair}
    for device in gated:
        columns = {item["column"] for item in result["order"]["fingers"] if item["device"] == device}
        assert columns <= contacted, (device, columns, vint)
    grid = Grid(row, rules, result["order"]["figures"]["columns"])
    problem = placed(from_subckt(sub, row), result["order"])
    vint_straps = {st.slot for st in grid.straps(problem, result["order"]) if st.net == "VINT" and st.band == "i"}
    assert {slot for slot, _ in vint.get("strap_rows", [])} & vint_straps, vint


def test_a_gate_on_vint_in_a_cell_without_an_island_is_refused(row):
    sub = build.supplies_respelled(spice.read(CASES / "island" / "vint_gate_no_island.spice"))
    with pytest.raises(OrderError, match="XM5 has its gate on VINT, which a cell without a VINT island cannot reach"):
        from_subckt(sub, row)
