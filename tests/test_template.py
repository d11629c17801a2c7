"""Row template tests."""
from __future__ import annotations

import dataclasses

import klayout.db as db
import pytest

from idle_swing import rules as rule_table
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
        "nwell_top": 6.19, "nwell_side": 0.31, "island_top": 1.22,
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

def _island_top(t, r, d):      # NW.b1: island band (0 .. island_top) to the VDD well at well_y
    return {"island_top": snap(t.well_y - r["NW.b1"] - d)}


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


def _n_lo_island(t, r, d):     # NW.d1.dig: NMOS Activ bottom to a mirrored island reaching y = 0
    return {"n_lo": snap(r["NW.d1.dig"] + d)}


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
    "NW.d1.dig across the VSS edge": ("NW.d1.dig", _n_lo_island),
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
# edge also fires (NW.d1.dig at VSS, pSD.i1 at VDD); set it to 0 in a table copy to see Act.b alone.

def test_act_b_across_the_vss_edge():
    half = RULES["Act.b"] / 2                                   # 0.105: n_lo at the limit
    past = dataclasses.replace(T, n_lo=snap(half - STEP))
    safe = dataclasses.replace(T, n_lo=snap(half + STEP))
    assert rules_broken(past) == ["Act.b", "NW.d1.dig"]
    only = with_rules(**{"NW.d1.dig": 0.0})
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
