"""Rival bench tests."""

from __future__ import annotations

import re
import sys
from functools import cache
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(Path(__file__).resolve().parent))

from benchrun import BenchError, run_deck  # noqa: E402
from test_conv_bench import (  # noqa: E402
    CASES, CORNERS, LEAKS, NAMES, SEQUENCING, TP_NS, TP_TOL, VDD, check, rc_delay_ns,
)

from idle_swing import converters, spice, template  # noqa: E402

# The rivals' benches and the converter bench they copy
CELLS = ["isi_basic_x1", "isi_acc_x1"]
MODEL_BENCH = ROOT / "benches" / "conv_ifsi_x1.sp"


def bench_path(cell: str) -> Path:
    return ROOT / "benches" / f"conv_{cell}.sp"


@cache
def stand_ins_for(cell: str, stand_ins: str, folder: Path) -> Path:
    """The converter bench's stand-in file with its ifsi_x1 renamed to `cell`.

    Both rivals give Y = !A, as ifsi_x1 does, so its stand-in serves them unchanged.
    """
    text = (CASES / stand_ins).read_text()
    renamed = re.sub(r"\bifsi_x1\b", cell, text)
    path = folder / f"{cell}_{stand_ins}"
    path.write_text(renamed)
    return path


@pytest.fixture(scope="module")
def folder(tmp_path_factory) -> Path:
    return tmp_path_factory.mktemp("isi_stand_ins")


# Each bench run, by (cell, stand-in file, corner), once per module, one at a time
_RUNS: dict[tuple[str, str, str], dict[str, float] | BenchError] = {}


def conv(folder: Path, cell: str, stand_ins: str, corner: str = "typ") -> dict[str, float]:
    """The figures of one rival bench run on one stand-in file; raise BenchError as run_deck does."""
    key = (cell, stand_ins, corner)
    if key not in _RUNS:
        cells = stand_ins_for(cell, stand_ins, folder)
        try:
            _RUNS[key] = run_deck(bench_path(cell), cells, names=NAMES, **CORNERS[corner])
        except BenchError as error:
            _RUNS[key] = error
    result = _RUNS[key]
    if isinstance(result, BenchError):
        raise result
    return result


# 0. Form of the benches and rules of the schematics

@pytest.mark.parametrize("cell", CELLS)
def test_bench_is_the_converter_bench_with_the_rival_in_place(cell):
    """Same stimulus, loads, holds, measures and printed names: only the cell's name differs."""
    expected = MODEL_BENCH.read_text().replace("ifsi_x1", cell)
    actual = bench_path(cell).read_text()
    print(f"{bench_path(cell).name}: {len(actual.splitlines())} lines")
    assert actual == expected


@pytest.mark.parametrize("cell", CELLS)
def test_the_rivals_keep_the_rules(cell):
    found = converters.problems(spice.read(ROOT / "cells" / f"{cell}.spice", cell), template.derive())
    print(f"{cell}: {found or 'no problem'}")
    assert found == []


# 1. Delay

@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("cell", CELLS)
def test_delay_is_mean_of_both_edges(folder, cell, corner):
    """0.40 ns after A rises and 0.90 ns after A falls read as 0.65 ns at both loads."""
    figures = conv(folder, cell, "delay.spice", corner)
    check(figures, "tp_100f", TP_NS, tol=TP_TOL)
    check(figures, "tp_1p", TP_NS, tol=TP_TOL)


@pytest.mark.parametrize("cell", CELLS)
def test_delay_adds_rc_of_each_load(folder, cell):
    """Through 1 kohm: the 100 fF output lags by R C = 0.1 ns, the 1 pF one by 1 ns."""
    figures = conv(folder, cell, "driver.spice")
    check(figures, "tp_100f", TP_NS + rc_delay_ns(1e3 * 100e-15 * 1e9), tol=TP_TOL)
    check(figures, "tp_1p", TP_NS + rc_delay_ns(1e3 * 1e-12 * 1e9), tol=TP_TOL)


# 2. Power and delay-power product

@pytest.mark.parametrize("cell", CELLS)
def test_power_of_resistors(folder, cell):
    """3.3^2 / 33k + 1.2^2 / 24k from VDD and VINT; the product takes the 0.65 ns delay."""
    hand_uw = 1e6 * (VDD**2 / 33e3 + 1.2**2 / 24e3)
    figures = conv(folder, cell, "power_rails.spice")
    check(figures, "p_100f", hand_uw, rel=1e-3)
    check(figures, "p_1p", hand_uw, rel=1e-3)
    check(figures, "dpp_100f", TP_NS * hand_uw, rel=1e-3)
    check(figures, "dpp_1p", TP_NS * hand_uw, rel=1e-3)


# 3. Static currents, positive into the cell, nA

@pytest.mark.parametrize("stand_ins", ["leak_a_low.spice", "leak_a_high.spice"])
@pytest.mark.parametrize("cell", CELLS)
def test_static_currents(folder, cell, stand_ins):
    """A leak switched by A shows in its own hold only, with each supply's sign."""
    figures = conv(folder, cell, stand_ins)
    for hold, (ivdd, ivint) in LEAKS[stand_ins].items():
        check(figures, f"ivdd_{hold}", 1e9 * ivdd, rel=0.01, tol=1.0)
        check(figures, f"ivint_{hold}", 1e9 * ivint, rel=0.01, tol=1.0)
        check(figures, f"iq_{hold}", 1e9 * (abs(ivdd) + abs(ivint)), rel=0.01, tol=1.0)


# 4. Island lift, 5. output error, 6. power sequencing

@pytest.mark.parametrize("cell", CELLS)
def test_island_lift_reads_the_peak(folder, cell):
    """n1 bumps 0.2 V above VINT for 0.8 ns after A falls: 200 mV."""
    check(conv(folder, cell, "lift_bump.spice"), "island_lift_mv", 200.0, tol=1.0)


@pytest.mark.parametrize(
    "stand_ins, hand_mv",
    [
        # From 150 ns on the output misses VDD in the low hold
        ("stuck_low.spice", 1000 * VDD),
        # A buffer in the inverter's place ends each hold V_ext off
        ("swapped.spice", 1000 * VDD),
        ("delay.spice", 0.0),
    ],
)
@pytest.mark.parametrize("cell", CELLS)
def test_output_error(folder, cell, stand_ins, hand_mv):
    check(conv(folder, cell, stand_ins), "vout_err_mv", hand_mv, tol=1.0)


@pytest.mark.parametrize("cell", CELLS)
def test_power_sequencing(folder, cell):
    """After each ramp with A low: VDD at 0 V, 3.6 uA in the sum; VINT at 0 V, 6.6 uA."""
    i_vdd_off, i_vint_off = SEQUENCING["leak_a_low.spice"]
    figures = conv(folder, cell, "leak_a_low.spice")
    check(figures, "i_vdd_off", 1e9 * i_vdd_off, rel=0.01, tol=1.0)
    check(figures, "i_vint_off", 1e9 * i_vint_off, rel=0.01, tol=1.0)


# 7. Garbled stand-ins raise

@pytest.mark.parametrize(
    "stand_ins, reason",
    [
        # The cells keep the name ifsi_x2, so the rival's name is nowhere
        ("wrong_name.spice", r"(?i)unknown subckt"),
        ("missing_port.spice", r"(?i)too many parameters"),
        ("no_n1.spice", r"n1"),
        ("never_switches.spice", r"after_rise"),
    ],
)
@pytest.mark.parametrize("cell", CELLS)
def test_garbled_stand_in_raises(folder, cell, stand_ins, reason):
    with pytest.raises(BenchError, match=reason) as caught:
        conv(folder, cell, stand_ins)
    print(f"{stand_ins} on {cell}: {str(caught.value).splitlines()[0][:120]}")
