"""Net weight tests."""

from __future__ import annotations

import math
from pathlib import Path

import pytest

from idle_swing import spice
from idle_swing.char import corners
from idle_swing.net_weights import (
    AGREEMENT, NEGATIVE_SHARE, Measurement, NetWeights, WeightsError, agree, heaviest, load, map_nets, measure,
    strip_capacitors, weights_of,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "weights"
BENCH = ROOT / "benches" / "conv_ifsi_x1.sp"
SLOW = "slow_1p08V_3p00V_125C"
VINT = 1.08

# Match the stand-ins: 10 kohm into 100 fF behind A's 100 ps edges, within 3 %
R_OHM, C_F, EDGE_NS = 10e3, 100e-15, 0.1
REL = 0.03


def rc_delay_ns(tau: float, edge: float = EDGE_NS) -> float:
    """Delay (ns) from a linear ramp's midpoint to an R C low-pass output crossing 50 %."""
    return tau * math.log(2 * tau / edge * math.expm1(edge / tau)) - edge / 2


# Add 1 fF on m: R ln2 per fF behind a step, a little less behind the 100 ps ramp
HAND_PS = 1000 * (rc_delay_ns(R_OHM * (C_F + 1e-15) * 1e9) - rc_delay_ns(R_OHM * C_F * 1e9))


def weigh(stand_in: str, nets: list[str], tmp_path: Path):
    netlist = (CASES / stand_in).read_text()
    return measure(BENCH, corners.get(SLOW), netlist, "ifsi_x1", {net: net for net in nets}, tmp_path)


# 1. Reader

def test_reader_reads_a_good_file():
    found = load(CASES / "good.toml")
    assert found == NetWeights({"n1": 12, "A": 0, "s4": 1}, {"n1": False, "A": True, "s4": False}, "T1",
                               {"n1": True, "A": True, "s4": False})


@pytest.mark.parametrize("case, reason", [
    ("missing.toml", "no weights file"),
    ("garbled.toml", "not a TOML file"),
    ("negative.toml", "negative weight -1"),
    ("no_weight.toml", "net g has no weight"),
    ("quiet_rise.toml", "net s4 rises but does not switch"),
])
def test_reader_refuses(case, reason):
    with pytest.raises(WeightsError, match=reason):
        load(CASES / case)


# 2. Measurement on ideal stand-ins

def test_weight_of_an_rc_node_is_r_ln2(tmp_path):
    """1 fF on m adds the R C delay's growth; the ideally driven k and Y add nothing."""
    found = weigh("rc.spice", ["m", "k", "Y"], tmp_path)
    print(f"m {found.per_fF['m']:.4f} ps/fF, hand {HAND_PS:.4f}; base {found.base_ps:.3f} ps")
    assert found.base_ps == pytest.approx(1000 * rc_delay_ns(R_OHM * C_F * 1e9), abs=0.5)
    assert found.per_fF["m"] == pytest.approx(HAND_PS, rel=REL)
    assert abs(found.per_fF["k"]) < 0.01 and abs(found.per_fF["Y"]) < 0.01
    assert found.rises(VINT) == {"m": True, "k": True, "Y": False}
    assert found.switches(VINT) == {"m": True, "k": True, "Y": True}


def test_reversed_edge_reads_falling(tmp_path):
    """m inverted: the same weight, but m falls when A rises."""
    found = weigh("rc_reversed.spice", ["m"], tmp_path)
    assert found.per_fF["m"] == pytest.approx(HAND_PS, rel=REL)
    assert found.rises(VINT) == {"m": False}


def test_swapped_net_moves_the_weight(tmp_path):
    """The resistor's far end on k: the weight follows it, and m would miss the hand value."""
    found = weigh("rc_swapped.spice", ["m", "k"], tmp_path)
    assert found.per_fF["k"] == pytest.approx(HAND_PS, rel=REL)
    assert found.per_fF["m"] != pytest.approx(HAND_PS, rel=REL)


@pytest.mark.parametrize("swing, switches", [(0.49, False), (0.51, True), (-0.49, False), (-0.51, True)])
def test_switching_needs_half_of_vint(swing, switches):
    found = Measurement(0.0, {"s4": 0.0}, {"s4": (1.0, 1.0 + swing * VINT)})
    assert found.switches(VINT) == {"s4": switches}
    assert found.rises(VINT) == {"s4": switches and swing > 0}


def test_strip_capacitors_keeps_the_rest():
    text = "X0 a b c d m w=1u\nC0 a b 1f\n+ m=1\nR0 a 0 1\nc1 b 0 2f\n"
    assert strip_capacitors(text) == ("X0 a b c d m w=1u\nR0 a 0 1\n", 2)


# 3. Net map

def chain(extracted: str) -> dict[str, str]:
    return map_nets(spice.read(CASES / "chain.spice", "chain"), (CASES / extracted).read_text())


def test_net_map_finds_an_unlabelled_net():
    assert chain("chain_renamed.spice") == {"A": "A", "Y": "Y", "p": "a_12_34#", "q": "q"}


@pytest.mark.parametrize("case, reason", [
    ("chain_swapped_labels.spice", "net p of the extracted netlist does not touch"),
    ("chain_lost.spice", "schematic net p is not in the extracted netlist"),
])
def test_net_map_refuses(case, reason):
    with pytest.raises(WeightsError, match=reason):
        chain(case)


# 4. Check at 4 fF and the heaviest net

@pytest.mark.parametrize("ratio, agrees", [
    (1 + AGREEMENT * 0.99, True), (1 + AGREEMENT * 1.01, False),
    (1 / (1 + AGREEMENT * 0.99), True), (1 / (1 + AGREEMENT * 1.01), False),
    (2.0, False), (0.5, False), (-1.0, False), (0.0, False),
])
def test_check_catches_a_factor_of_two(ratio, agrees):
    assert agree(10.0, 10.0 * ratio) is agrees
    assert agree(10.0 * ratio, 10.0) is agrees


def test_small_negative_figure_weighs_zero():
    assert weights_of({"g": 40.0, "s4": -NEGATIVE_SHARE * 40 * 0.99, "z": 24.5}) == {"g": 40, "s4": 0, "z": 24}
    with pytest.raises(WeightsError, match="s4"):
        weights_of({"g": 40.0, "s4": -NEGATIVE_SHARE * 40 * 1.01})


def test_heaviest_in_both_orders():
    assert heaviest({"a": 1.5, "b": 2.5}) == "b"
    assert heaviest({"b": 2.5, "a": 1.5}) == "b"
    with pytest.raises(WeightsError):
        heaviest({})
