"""Row template tests."""
from __future__ import annotations

import dataclasses
import tomllib

import klayout.db as db
import pytest

from idle_swing import ROOT, cli, rules as rule_table
from idle_swing import template
from idle_swing.draw import build
from idle_swing.template import snap

RULES = rule_table.load()
T = template.derive(RULES)
STEP = 0.005                      # one grid step past or short of a rule


def with_rules(**values) -> rule_table.Rules:
    """Copy of the rule table with some values replaced."""
    return rule_table.Rules(RULES.kit, {**RULES.rules, **values}, RULES.layers, source="test copy")


def rules_broken(t: template.Template, r: rule_table.Rules = RULES) -> list[str]:
    """Sorted rule names (or 'grid', 'tracks') that t violates."""
    return sorted({line.split(":")[0] for line in template.violations(t, r)})


# Derived numbers -------------------------------------------------------------------------------------

def test_derive_gives_the_template_numbers():
    expected = {
        "site_w": 0.48, "height": 5.88, "rail_w": 0.48, "well_y": 3.02,
        "n_lo": 0.31, "n_hi": 2.62, "p_lo": 3.42, "p_hi": 5.48,
        "nwell_top": 6.19, "nwell_side": 0.31,
        "island_bottom": 0.31, "island_top": 1.22, "island_p_lo": 0.62, "island_p_hi": 0.91,
        "island_psd_lo": 0.22, "island_psd_hi": 1.31, "island_n_lo": 1.71,
        "vint_y": 0.84, "vint_w": 0.40, "marker_ext": 0.50, "gate_l": 0.45, "gate_pitch": 0.96,
        "p_side": 0.18,
    }
    for name, value in expected.items():
        assert getattr(T, name) == pytest.approx(value, abs=1e-9), name
    assert T.pin_ys == (1.68, 2.10, 2.52, 2.94)
    assert T.tap_pitch_sites == 76
    assert T.tap_pitch == pytest.approx(36.48, abs=1e-9)
    assert T.height == pytest.approx(14 * template.Y_PITCH)
    assert T.pin_xs(4) == pytest.approx([0.24, 0.72, 1.20, 1.68])


def test_the_derived_template_has_no_violation():
    assert template.violations(T, RULES) == []


# Clearances that set the height -------------------------------------------------------------------------
# Each case: (rule, change that puts the clearance at rule + delta); delta is -STEP (past) or +STEP (safe)

def _island_top(t, r, d):      # NW.b1: island top to the VDD well at well_y, the island's upper part moved with it
    shift = snap(t.well_y - r["NW.b1"] - d - t.island_top)
    return {name: snap(getattr(t, name) + shift) for name in ("island_top", "island_p_hi", "island_psd_hi", "island_n_lo")}


def _n_hi_psd(t, r, d):        # pSD.j1: NMOS Activ top below the pSD edge
    return {"n_hi": snap(t.well_y - r["pSD.j1"] - d)}


def _p_lo_psd(t, r, d):        # pSD.i1: PMOS Activ bottom above the pSD edge
    return {"p_lo": snap(t.well_y + r["pSD.i1"] + d)}


def _p_hi_vdd(t, r, d):        # pSD.i1: PMOS Activ top below the VDD edge, where the pSD ends
    return {"p_hi": snap(t.height - r["pSD.i1"] - d)}


def _nwell_top(t, r, d):       # NW.c1.dig: NWell top past the PMOS Activ at the VDD edge
    return {"nwell_top": snap(t.p_hi + r["NW.c1.dig"] + d)}


def _nwell_side(t, r, d):      # NW.c1.dig: NWell past the side edges, P+ Activ p_side inside them
    return {"nwell_side": snap(r["NW.c1.dig"] - t.p_side + d)}


def _vint_y(t, r, d):          # M2.b: VINT strap top to the Metal2 round the lowest pin access point
    access = min(t.pin_ys) - r["V1.a"] / 2 - r["M2.c1"]
    return {"vint_y": snap(access - r["M2.b"] - d - t.vint_w / 2)}


HEIGHT_CASES = {
    "NW.b1 island band to VDD well": ("NW.b1", _island_top),
    "pSD.j1 at the pSD edge": ("pSD.j1", _n_hi_psd),
    "pSD.i1 at the pSD edge": ("pSD.i1", _p_lo_psd),
    "pSD.i1 at the VDD edge": ("pSD.i1", _p_hi_vdd),
    "NW.c1.dig at the VDD edge": ("NW.c1.dig", _nwell_top),
    "NW.c1.dig at the side edges": ("NW.c1.dig", _nwell_side),
    "M2.b VINT strap to the lowest pin access point": ("M2.b", _vint_y),
}


@pytest.mark.parametrize("case", list(HEIGHT_CASES))
def test_a_clearance_5nm_past_its_rule_is_that_rule_alone(case):
    rule, change = HEIGHT_CASES[case]
    past = dataclasses.replace(T, **change(T, RULES, -STEP))
    assert rules_broken(past) == [rule], template.violations(past, RULES)


@pytest.mark.parametrize("case", list(HEIGHT_CASES))
def test_a_clearance_5nm_the_safe_way_is_clean(case):
    rule, change = HEIGHT_CASES[case]
    safe = dataclasses.replace(T, **change(T, RULES, +STEP))
    assert template.violations(safe, RULES) == []


@pytest.mark.parametrize("case", list(HEIGHT_CASES))
def test_a_clearance_at_its_rule_is_clean(case):
    rule, change = HEIGHT_CASES[case]
    assert template.violations(dataclasses.replace(T, **change(T, RULES, 0.0)), RULES) == []


# Act.b across the mirrored edges
# Mirrored edges move together, so the drawn space moves 10 nm a grid step. A stricter rule on the same
# edge also fires (pSD.j1 to a mirrored island's pSD at VSS, pSD.i1 at VDD); set it to 0 in a table copy
# to see Act.b alone.

def test_act_b_across_the_vss_edge():
    half = RULES["Act.b"] / 2                                   # 0.105: n_lo at the limit
    past = dataclasses.replace(T, n_lo=snap(half - STEP))
    safe = dataclasses.replace(T, n_lo=snap(half + STEP))
    assert rules_broken(past) == ["Act.b", "pSD.j1"]
    only = with_rules(**{"pSD.j1": 0.0})
    assert rules_broken(past, only) == ["Act.b"]
    assert template.violations(safe, only) == []
    assert template.violations(dataclasses.replace(T, n_lo=snap(half)), only) == []


def test_act_b_across_the_vdd_edge():
    half = RULES["Act.b"] / 2
    past = dataclasses.replace(T, p_hi=snap(T.height - half + STEP))
    safe = dataclasses.replace(T, p_hi=snap(T.height - half - STEP))
    assert rules_broken(past) == ["Act.b", "pSD.i1"]
    only = with_rules(**{"pSD.i1": 0.0})
    assert rules_broken(past, only) == ["Act.b"]
    assert template.violations(safe, only) == []


# VINT island band ---------------------------------------------------------------------------------------
# The island is pinched from both sides, so each case moves one number one grid step past its rule and
# names every rule that breaks; a rule that another one shadows is shown alone in a table copy.

ISLAND_CASES = {
    # case: (numbers changed, table changes, rules broken)
    "NW.b, islands facing across the VSS edge": ({"island_bottom": 0.305}, {}, ["NW.b"]),
    "NW.c1.dig, island bottom to its P+ Activ": ({"island_bottom": 0.315}, {}, ["NW.c1.dig"]),
    "NW.c1.dig, island top to its P+ Activ": ({"island_top": 1.215}, {}, ["NW.c1.dig"]),
    "pSD.i1, island pSD below its gates": ({"island_psd_lo": 0.225}, {}, ["pSD.i1"]),
    "pSD.i1, island pSD above its gates": ({"island_psd_hi": 1.305}, {}, ["pSD.i1"]),
    "pSD.j1, island pSD to an island-column NMOS": ({"island_n_lo": 1.705}, {}, ["pSD.j1"]),
    "pSD.b, island pSD facing across the VSS edge": ({"island_psd_lo": 0.15}, {}, ["pSD.b"]),
    "pSD.j1, island pSD to a mirrored NMOS": ({"n_lo": 0.175}, {}, ["pSD.j1"]),
    "Act.a, island finger": ({"island_p_lo": 0.765}, {}, ["Act.a"]),
    "NW.d1.dig, island to an island-column NMOS": ({"island_n_lo": 1.525}, {"pSD.j1": 0.0}, ["NW.d1.dig"]),
    "Act.a, island-column NMOS band": ({"island_n_lo": 2.475}, {}, ["Act.a"]),
}


@pytest.mark.parametrize("case", list(ISLAND_CASES))
def test_an_island_number_one_step_past_its_rule_is_reported(case):
    numbers, table, broken = ISLAND_CASES[case]
    r = with_rules(**table) if table else RULES
    past = dataclasses.replace(T, **numbers)
    print(f"\n{case}: {template.violations(past, r)}")
    assert rules_broken(past, r) == broken


def test_island_pSD_exactly_half_its_space_rule_off_the_vss_edge_is_clean():
    assert template.violations(dataclasses.replace(T, island_psd_lo=snap(RULES["pSD.b"] / 2)), RULES) == []


@pytest.mark.parametrize("rule, moved", [
    ("NW.b", {"island_bottom": 0.315, "island_p_lo": 0.625, "island_psd_lo": 0.225}),
    ("NW.c1.dig", {"island_p_lo": 0.63, "island_p_hi": 0.90, "island_psd_lo": 0.23, "island_psd_hi": 1.30,
                   "island_n_lo": 1.70}),
    ("pSD.i1", {"island_psd_lo": 0.21, "island_psd_hi": 1.32, "island_n_lo": 1.72}),
    ("pSD.j1", {"island_n_lo": 1.72}),
])
def test_a_rule_changed_by_10nm_moves_the_island_numbers_it_sets(rule, moved):
    changed = template.derive(with_rules(**{rule: RULES[rule] + 0.01}))
    island = [name for name in dataclasses.asdict(T) if name.startswith("island_")]
    for name in island:
        expected = moved.get(name, getattr(T, name))
        assert getattr(changed, name) == pytest.approx(expected, abs=1e-9), f"{rule}: {name}"


# Edge rule ----------------------------------------------------------------------------------------------

CELLS = cli.drawn_cells(ROOT / "cells")
TEMPLATE_CASES = ROOT / "tests" / "cases" / "template"


def regions_of(canvas) -> dict[str, db.Region]:
    """The edge rule's layers of a cell drawn in memory."""
    return {layer: canvas.region(layer) for layer in template.EDGE_SPACE}


def um_box(x0: float, y0: float, x1: float, y1: float) -> db.Box:
    return db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))


def case_regions(path) -> tuple[dict[str, db.Region], float]:
    """Regions and width of a cell kept as boxes in µm in a TOML case."""
    data = tomllib.loads(path.read_text())
    regions = {layer: db.Region() for layer in template.EDGE_SPACE}
    for layer, boxes in data["boxes"].items():
        if layer not in regions:
            raise ValueError(f"{path.name}: layer {layer} is not one of the edge rule's layers")
        for box in boxes:
            if len(box) != 4 or not all(isinstance(v, (int, float)) for v in box) or box[2] <= box[0] or box[3] <= box[1]:
                raise ValueError(f"{path.name}: {layer} box {box} is not x0, y0, x1, y1 in µm")
            regions[layer].insert(um_box(*box))
    return regions, data["width"]


@pytest.mark.parametrize("cell", CELLS)
def test_every_drawn_cell_meets_the_edge_rule(cell):
    canvas = build.draw(cell)
    problems = template.edge_problems_of(canvas.layout, canvas.cell, T, RULES)
    print(f"\nedge rule: {cell}: {len(problems)} problems")
    assert problems == []


def test_the_tap_as_drawn_before_its_vdd_strip_fails():
    regions, width = case_regions(TEMPLATE_CASES / "hv_tap_before.toml")
    problems = template.edge_problems(regions, width, T, RULES)
    print(f"\nedge rule: old hv_tap: {problems}")
    assert problems == ["pSD: covers 0.000 of the 1.440 um VDD edge; a pSD shape at the VDD edge spans the cell's width"]


@pytest.fixture
def fill():
    """hv_fill_2's regions and width, a clean cell to plant shapes in."""
    return regions_of(build.draw("hv_fill_2")), 0.96


@pytest.mark.parametrize("box, reach", [((0.0, 0.0, 0.48, 0.31), 0.48), ((0.0, -0.2, 0.96, 0.31), 0.96)])
def test_a_pSD_shape_at_the_vss_edge_fails_at_any_width(fill, box, reach):
    regions, width = fill
    regions["pSD"].insert(um_box(*box))
    assert template.edge_problems(regions, width, T, RULES) == [
        f"pSD: reaches the VSS edge over {reach:.3f} um, where no cell of the row carries pSD"]


def test_a_pSD_band_over_part_of_the_vdd_edge_fails(fill):
    regions, width = fill
    regions["pSD"] = regions["pSD"] - db.Region(um_box(0.48, 5.57, 0.96, 5.88))
    assert template.edge_problems(regions, width, T, RULES) == [
        "pSD: covers 0.480 of the 0.960 um VDD edge; a pSD shape at the VDD edge spans the cell's width"]


@pytest.mark.parametrize("layer, rule, edge", [("pSD", "pSD.b", "VSS"), ("NWell", "NW.b", "VSS"), ("pSD", "pSD.b", "VDD")])
def test_a_shape_one_step_closer_than_half_its_space_rule_fails_and_one_at_half_passes(fill, layer, rule, edge):
    regions, width = fill
    if edge == "VDD":
        # Take the pSD band out, so the planted shape stands alone below the VDD edge
        regions["pSD"] = db.Region()
    half = snap(RULES[rule] / 2)
    found = {}
    for inside in (snap(half - STEP), half):
        planted = {name: region.dup() for name, region in regions.items()}
        y0, y1 = (inside, 1.5) if edge == "VSS" else (4.0, snap(T.height - inside))
        planted[layer].insert(um_box(0.24, y0, 0.72, y1))
        found[inside] = template.edge_problems(planted, width, T, RULES)
        print(f"\nedge rule: {layer} {inside:.3f} um inside the {edge} edge: {found[inside]}")
    message = f"{layer}: a shape {half - STEP:.3f} um inside the {edge} edge, under half of {rule} ({half:.3f} um)"
    assert message in found[snap(half - STEP)]
    assert not any(p.startswith(f"{layer}: a shape") for p in found[half])


def test_a_missing_layer_at_its_edge_fails(fill):
    regions, width = fill
    regions["DigiBnd"] = db.Region()
    problems = template.edge_problems(regions, width, T, RULES)
    assert "DigiBnd: covers 0.000 of the 0.960 um VSS edge; a DigiBnd shape at the VSS edge spans the cell's width" in problems
    assert len(problems) == 2


def test_a_digibnd_shape_inside_the_cell_fails(fill):
    regions, width = fill
    regions["DigiBnd"] = db.Region(um_box(0.0, 1.0, 0.96, 5.0))
    problems = template.edge_problems(regions, width, T, RULES)
    assert "DigiBnd: a shape 1.000 um inside the VSS edge, and the rule table has no space rule for DigiBnd" in problems


def test_a_region_left_out_fails(fill):
    regions, width = fill
    del regions["pSD"]
    with pytest.raises(template.EdgeError, match="no region for pSD"):
        template.edge_problems(regions, width, T, RULES)


def test_a_cell_without_a_prboundary_fails():
    canvas = build.draw("hv_fill_1")
    canvas.cell.shapes(canvas.layer("prBoundary.boundary")).clear()
    with pytest.raises(template.EdgeError, match="0 prBoundary shapes"):
        template.edge_problems_of(canvas.layout, canvas.cell, T, RULES)


def test_a_garbled_case_fails():
    with pytest.raises(ValueError, match="is not x0, y0, x1, y1"):
        case_regions(TEMPLATE_CASES / "garbled_box.toml")


# Grid and tracks ----------------------------------------------------------------------------------------

@pytest.mark.parametrize("name, value", [("n_lo", 0.312), ("vint_y", 0.841), ("well_y", 3.022), ("p_hi", 5.478)])
def test_a_value_off_the_grid_is_reported(name, value):
    bad = template.violations(dataclasses.replace(T, **{name: value}), RULES)
    assert bad == [f"grid: {name} = {value} is off the {RULES.grid} um grid"]


def test_a_height_of_no_whole_number_of_tracks_is_reported():
    assert rules_broken(dataclasses.replace(T, height=5.885)) == ["tracks"]
    assert template.violations(dataclasses.replace(T, height=6.30, p_hi=5.90, nwell_top=6.61), RULES) == []


# Tap pitch against LU.a and LU.b -----------------------------------------------------------------------

def tie_reach(ties: dict[str, tuple[float, float]], pitch: float) -> dict[str, float]:
    """Farthest distance (µm) from a row point to the nearer tie, per tie (x0, x1), taps `pitch` µm apart."""
    if not ties:
        raise ValueError("no tie: the tap holds no tie Activ")
    reach = {}
    for name, (x0, x1) in ties.items():
        if not x1 > x0:
            raise ValueError(f"tie {name}: empty extent ({x0}, {x1})")
        if pitch < x1 - x0:
            raise ValueError(f"tie {name}: {x1 - x0} um wide, more than the pitch {pitch} um")
        # Take the middle of the gap between neighbouring ties, along the tie's own band
        reach[name] = (pitch - (x1 - x0)) / 2
    return reach


def pitch_holds(ties: dict[str, tuple[float, float]], pitch: float, limits: dict[str, float]) -> bool:
    """Every point between two taps within LU.a of an N+ tie and LU.b of a P+ tie."""
    reach = tie_reach(ties, pitch)
    if set(reach) != set(limits):
        raise ValueError(f"ties {sorted(reach)} and limits {sorted(limits)} differ")
    return all(reach[name] <= limits[name] + 1e-9 for name in reach)


LIMITS = {"N+": RULES["LU.a"], "P+": RULES["LU.b"]}


@pytest.fixture(scope="module")
def tap_ties(tmp_path_factory) -> dict[str, tuple[float, float]]:
    """x extents (µm) of the tie Activ in the drawn hv_tap."""
    out = tmp_path_factory.mktemp("tap")
    path = build.build("hv_tap", out)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    activ = db.Region(top.shapes(layout.find_layer(1, 0)))
    psd = db.Region(top.shapes(layout.find_layer(14, 0)))
    ties = {}
    for polygon in activ.each():
        box = polygon.bbox()
        name = "P+" if (db.Region(polygon) - psd).is_empty() else "N+"
        assert name not in ties
        ties[name] = (box.left * layout.dbu, box.right * layout.dbu)
    assert set(ties) == {"N+", "P+"}
    return ties


def test_the_tap_pitch_keeps_every_point_within_lu_of_a_tie(tap_ties):
    pitch = T.tap_pitch_sites * T.site_w
    reach = tie_reach(tap_ties, pitch)
    print(f"\ntap pitch {T.tap_pitch_sites} sites = {pitch:.2f} um; tie Activ {tap_ties}; "
          f"farthest point from a tie {reach} um; LU.a {RULES['LU.a']}, LU.b {RULES['LU.b']} um")
    assert T.tap_pitch_sites == 76
    assert pitch_holds(tap_ties, pitch, LIMITS)


def test_a_tap_pitch_of_86_sites_fails(tap_ties):
    assert not pitch_holds(tap_ties, 86 * T.site_w, LIMITS)


def test_pitch_check_just_under_and_just_past_the_limit():
    # A 0.58 um tie: (84 * 0.48 - 0.58) / 2 = 19.87 um holds; (85 * 0.48 - 0.58) / 2 = 20.11 um does not.
    ties = {"N+": (0.43, 1.01), "P+": (0.43, 1.01)}
    assert pitch_holds(ties, 84 * 0.48, LIMITS)
    assert not pitch_holds(ties, 85 * 0.48, LIMITS)
    # Exactly at the limit holds.
    assert pitch_holds({"N+": (0.0, 1.0), "P+": (0.0, 1.0)}, 41.0, LIMITS)
    assert not pitch_holds({"N+": (0.0, 1.0), "P+": (0.0, 1.0)}, 41.01, LIMITS)


@pytest.mark.parametrize("narrow", ["N+", "P+"])
def test_pitch_check_is_held_by_the_narrower_tie_either_way(narrow):
    wide = "P+" if narrow == "N+" else "N+"
    ties = {narrow: (0.43, 1.01), wide: (0.13, 1.31)}         # 0.58 and 1.18 um
    # 85 sites: the wide tie leaves 19.81 um, the narrow one 20.11 um.
    assert tie_reach(ties, 85 * 0.48)[narrow] > tie_reach(ties, 85 * 0.48)[wide]
    assert not pitch_holds(ties, 85 * 0.48, LIMITS)
    assert not pitch_holds(dict(reversed(list(ties.items()))), 85 * 0.48, LIMITS)


@pytest.mark.parametrize("ties", [{}, {"N+": (1.0, 1.0), "P+": (0.4, 1.0)}, {"N+": (0.4, 1.0)}])
def test_pitch_check_refuses_missing_or_garbled_ties(ties):
    with pytest.raises(ValueError):
        pitch_holds(ties, 36.48, LIMITS)


def test_pitch_check_refuses_a_pitch_narrower_than_a_tie():
    with pytest.raises(ValueError):
        pitch_holds({"N+": (0.0, 1.0), "P+": (0.0, 1.0)}, 0.5, LIMITS)
