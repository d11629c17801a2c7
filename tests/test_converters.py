"""Converter schematic rule tests."""
from __future__ import annotations

import pytest

from idle_swing import ROOT, converters, spice, template

CASES = ROOT / "tests" / "cases" / "converters"
TEMPLATE = template.derive()


@pytest.mark.parametrize("cell", ["ifsi_x1", "ifsb_x1"])
def test_the_converters_keep_the_rules(cell):
    found = converters.problems(spice.read(ROOT / "cells" / f"{cell}.spice", cell), TEMPLATE)
    print(f"{cell}: {found or 'no problem'}")
    assert found == []


@pytest.mark.parametrize("case, message", [
    ("island_finger_just_past", "finger of 0.3 um is wider than its band of 0.29"),
    ("nmos_finger_just_past", "finger of 2.32 um is wider than its band of 2.31"),
    ("pmos_finger_just_past", "finger of 2.07 um is wider than its band of 2.06"),
    ("island_source_vdd", "VINT-island PMOS with its source on VDD"),
    ("pmos_body_vss", "PMOS body on VSS"),
    ("nmos_body_vint", "NMOS body on VINT"),
    ("length_just_under", "L = 0.44 um is under 0.45"),
])
def test_a_case_past_a_rule_is_named(case, message):
    found = converters.problems(spice.read(CASES / f"{case}.spice", "bad"), TEMPLATE)
    print(found)
    assert len(found) == 1 and message in found[0]


def test_a_finger_at_the_island_limit_passes():
    assert converters.problems(spice.read(CASES / "island_finger_at_limit.spice", "bad"), TEMPLATE) == []


@pytest.mark.parametrize("case, message", [("thin_oxide", "unknown device model"), ("garbled", "drain gate source body")])
def test_a_thin_or_garbled_device_fails_to_read(case, message):
    with pytest.raises(spice.SchematicError, match=message):
        spice.read(CASES / f"{case}.spice", "bad")
