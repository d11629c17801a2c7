"""Rails bench tests."""

from __future__ import annotations

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(Path(__file__).resolve().parent))

from benchrun import BenchError, parse_figures, run_deck  # noqa: E402

DECK = ROOT / "benches" / "rails.sp"
CASES = ROOT / "tests" / "cases" / "rails"
CELLS = ["hv_tap", "hv_fill_1", "hv_fill_2", "hv_fill_4"]
NAMES = [f"{cell}_ileak" for cell in CELLS]
LIMIT_NA = 0.001  # the locked rows hv_*_ileak, max in nA

# Locked corner typ_1p20V_3p30V_25C
TYP = dict(process="tt", vdd=3.3, temp=25, params={"vint": 1.2})


def rails(stand_ins: str, deck: Path = DECK, **kw) -> dict[str, float]:
    return run_deck(deck, CASES / stand_ins, names=NAMES, **TYP, **kw)


def assert_only(figures: dict[str, float], expected: dict[str, float]) -> None:
    """Cells in `expected` read their value within 1 %, all others below the row."""
    for cell in CELLS:
        value = figures[f"{cell}_ileak"]
        if cell in expected:
            assert value == pytest.approx(expected[cell], rel=0.01), (cell, value)
        else:
            assert 0 <= value < LIMIT_NA, (cell, value)


# 1 Mohm at vdd 3.3 V, vint 1.2 V: VDD to VINT 4200 nA (the leak counts in both terms),
# VINT to VSS 1200 nA, VDD to VSS 3300 nA
@pytest.mark.parametrize(
    "stand_ins, expected",
    [
        ("open.spice", {}),
        ("tap_vdd_vint.spice", {"hv_tap": 4200.0}),
        ("tap_vint_vss.spice", {"hv_tap": 1200.0}),
        ("tap_vdd_vss.spice", {"hv_tap": 3300.0}),
        # Repeat the leaks in other cells to catch swapped sources
        ("fill2_vdd_vint.spice", {"hv_fill_2": 4200.0}),
        ("fill1_vint_vss.spice", {"hv_fill_1": 1200.0}),
        ("fill4_vdd_vss.spice", {"hv_fill_4": 3300.0}),
        # Two unequal leaks in two cells at once
        ("two_leaks.spice", {"hv_fill_1": 4200.0, "hv_fill_4": 1200.0}),
        # Either side of the 0.001 nA row: 3.3 V over 3e12 and 3.6667e12 ohm
        ("fill4_just_past.spice", {"hv_fill_4": 0.0011}),
        ("fill4_just_under.spice", {"hv_fill_4": 0.0009}),
    ],
)
def test_rails_figures(stand_ins, expected):
    assert_only(rails(stand_ins), expected)


def test_vdd_vint_leak_signed_currents():
    """VDD delivers 2.1 uA and VINT takes it back."""
    figures = rails("tap_vdd_vint.spice")
    assert figures["hv_tap_ivdd"] == pytest.approx(2100.0, rel=0.01)
    assert figures["hv_tap_ivint"] == pytest.approx(-2100.0, rel=0.01)
    assert figures["hv_tap_ivdd"] + figures["hv_tap_ivint"] == pytest.approx(0.0, abs=1.0)


def test_just_past_reads_past_and_just_under_reads_under():
    assert rails("fill4_just_past.spice")["hv_fill_4_ileak"] > LIMIT_NA
    assert rails("fill4_just_under.spice")["hv_fill_4_ileak"] < LIMIT_NA


def test_missing_name_fails():
    with pytest.raises(BenchError, match="hv_fill_4_ileak"):
        rails("open.spice", deck=CASES / "missing_name.sp")


def test_garbled_line_fails():
    with pytest.raises(BenchError, match="cannot parse"):
        rails("open.spice", deck=CASES / "garbled.sp")


def test_ngspice_error_fails():
    # Leave hv_fill_4 out: ngspice stops on an unknown subcircuit
    with pytest.raises(BenchError):
        rails("three_cells.spice")


def test_timeout_fails():
    with pytest.raises(BenchError, match="timed out"):
        rails("open.spice", timeout=0.001)


@pytest.mark.parametrize(
    "line",
    [
        "hv_tap_ileak = nan",
        "hv_tap_ileak = inf",
        "hv_tap_ileak = ",
        "hv_tap_ileak = 12nA",
        "hv_tap_ileak = 0.0.1",
        "hv_tap_ileak = 1.0 from 0",
    ],
)
def test_parser_refuses(line):
    with pytest.raises(BenchError):
        parse_figures(line + "\n")


def test_parser_reads_meas_trailer_and_refuses_two_values():
    assert parse_figures("x = 4.2e+03 from= 0.0e+00 to= 1.0e-09\n") == {"x": 4200.0}
    with pytest.raises(BenchError, match="twice"):
        parse_figures("x = 1\nx = 2\n")
