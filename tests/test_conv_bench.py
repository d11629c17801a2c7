"""Converter bench tests."""

from __future__ import annotations

import math
import os
import sys
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(Path(__file__).resolve().parent))

from benchrun import BenchError, run_deck  # noqa: E402

# Compare each figure of conv_ifsi_x1 and conv_ifsb_x1 with a hand value on ideal stand-ins
# Each stand-in file defines ifsi_x1 (Y = !A) and ifsb_x1 (X = A) alike, so one file serves both benches
CASES = ROOT / "tests" / "cases" / "conv"
BENCHES = {
    "ifsi": ROOT / "benches" / "conv_ifsi_x1.sp",
    "ifsb": ROOT / "benches" / "conv_ifsb_x1.sp",
}
NAMES = [
    "tp_100f", "tp_1p", "p_100f", "p_1p", "dpp_100f", "dpp_1p",
    "iq_lo", "iq_hi", "ivdd_lo", "ivint_lo", "ivdd_hi", "ivint_hi",
    "vout_err_mv", "island_lift_mv", "i_vdd_off", "i_vint_off",
]

# Corners typ_1p20V_3p30V_25C and slow_1p08V_3p00V_125C
CORNERS = {
    "typ": dict(process="tt", vdd=3.3, temp=25, params={"vint": 1.2}),
    "slow": dict(process="ss", vdd=3.0, temp=125, params={"vint": 1.08}),
}
VDD = CORNERS["typ"]["vdd"]
VINT = CORNERS["typ"]["params"]["vint"]

# The stand-ins' delays (ns): after A rises, after A falls; A's edges last 100 ps
RISE_NS, FALL_NS = 0.40, 0.90
EDGE_NS = 0.1
TP_NS = (RISE_NS + FALL_NS) / 2
# The deck's third period: A crosses V_int/2 halfway up the edges at 90 ns and 110 ns
IN_RISE_NS, IN_FALL_NS = 90.0 + EDGE_NS / 2, 110.0 + EDGE_NS / 2
WINDOW_S = 80e-9  # the power window, 50 ns to 130 ns

TP_TOL = 0.003  # ns: a few ps
MEGA = 1e6  # the leak stand-ins' 1 Mohm
BENCH_NAMES = list(BENCHES)

# The power-up run: each supply ramps from 0 V over 10 us; the bench reads 11 us to 1.01 ms
RAMP_S = 10e-6
WINDOW_START_S, WINDOW_END_S = 11e-6, 1.01e-3


# Each bench run, by (bench, stand-in file, corner), once per session
_RUNS: dict[tuple[str, str, str], Future] = {}


def _run(key: tuple[str, str, str]) -> dict[str, float]:
    bench, stand_ins, corner = key
    return run_deck(BENCHES[bench], CASES / stand_ins, names=NAMES, **CORNERS[corner])


@pytest.fixture(scope="module", autouse=True)
def start_runs(request):
    """Start the runs the selected tests of this file take, on every core, before the first.

    Each test names its runs in its parameters: bench, stand_ins and (if not typ) corner.
    """
    here = Path(__file__).resolve()
    keys = []
    for item in request.session.items:
        params = getattr(getattr(item, "callspec", None), "params", {})
        if Path(item.path).resolve() == here and "bench" in params and "stand_ins" in params:
            keys.append((params["bench"], params["stand_ins"], params.get("corner", "typ")))
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        for key in keys:
            if key not in _RUNS:
                _RUNS[key] = pool.submit(_run, key)
        yield
        for future in _RUNS.values():
            future.cancel()


def conv(bench: str, stand_ins: str, corner: str = "typ") -> dict[str, float]:
    """The figures of one bench run with one stand-in file; raise BenchError as run_deck does."""
    key = (bench, stand_ins, corner)
    if key not in _RUNS:
        future: Future = Future()
        try:
            future.set_result(_run(key))
        except BenchError as error:
            future.set_exception(error)
        _RUNS[key] = future
    return _RUNS[key].result()


def check(figures: dict[str, float], name: str, hand: float, *, rel: float = 0.0,
          tol: float = 0.0) -> None:
    """Print the figure beside its hand value and compare within `rel` or `tol`."""
    value = figures[name]
    print(f"{name} = {value:.6g}, hand {hand:.6g}")
    assert value == pytest.approx(hand, rel=rel, abs=tol), (name, value, hand)


def rc_delay_ns(tau: float, edge: float = EDGE_NS) -> float:
    """Delay (ns) from a linear ramp's midpoint to an R C low-pass output crossing 50 %.

    Behind a ramp from 0 to 1 over `edge`, the output for t >= edge is
    1 - (tau / edge) (exp(edge / tau) - 1) exp(-t / tau); it reaches 0.5 at
    t = tau ln(2 (tau / edge) (exp(edge / tau) - 1)).
    """
    t = tau * math.log(2 * tau / edge * math.expm1(edge / tau))
    assert t >= edge  # the crossing falls after the ramp, where the formula holds
    return t - edge / 2


# 1. Delay

@pytest.mark.parametrize("stand_ins", ["delay.spice"])
@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("bench", BENCH_NAMES)
def test_delay_is_mean_of_both_edges(bench, corner, stand_ins):
    """0.40 ns after A rises and 0.90 ns after A falls read as 0.65 ns at both loads."""
    figures = conv(bench, stand_ins, corner)
    check(figures, "tp_100f", TP_NS, tol=TP_TOL)
    check(figures, "tp_1p", TP_NS, tol=TP_TOL)
    # Right polarity: each hold ends on the correct rail
    check(figures, "vout_err_mv", 0.0, tol=1.0)


@pytest.mark.parametrize("stand_ins", ["delay.spice"])
@pytest.mark.parametrize("bench", BENCH_NAMES)
def test_delay_times_each_edge_of_the_third_period(bench, stand_ins):
    """The deck's own measurements: A's third rise and fall, the output 0.40 and 0.90 ns later."""
    figures = conv(bench, stand_ins)
    edges = {
        "in_rise": IN_RISE_NS,
        "in_fall": IN_FALL_NS,
        "out_100_after_rise": IN_RISE_NS + RISE_NS,
        "out_100_after_fall": IN_FALL_NS + FALL_NS,
        "out_1p_after_rise": IN_RISE_NS + RISE_NS,
        "out_1p_after_fall": IN_FALL_NS + FALL_NS,
    }
    edges_ns = {name: figures[name] * 1e9 for name in edges}
    for name, hand_ns in edges.items():
        check(edges_ns, name, hand_ns, tol=TP_TOL)


@pytest.mark.parametrize("stand_ins", ["driver.spice"])
@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("bench", BENCH_NAMES)
def test_delay_adds_rc_of_each_load(bench, corner, stand_ins):
    """Through 1 kohm: the 100 fF output lags by R C = 0.1 ns, the 1 pF one by 1 ns."""
    figures = conv(bench, stand_ins, corner)
    check(figures, "tp_100f", TP_NS + rc_delay_ns(1e3 * 100e-15 * 1e9), tol=TP_TOL)
    check(figures, "tp_1p", TP_NS + rc_delay_ns(1e3 * 1e-12 * 1e9), tol=TP_TOL)
    check(figures, "vout_err_mv", 0.0, tol=1.0)


@pytest.mark.parametrize("stand_ins", ["swapped.spice"])
@pytest.mark.parametrize("bench", BENCH_NAMES)
def test_opposite_polarity_reads_full_swing_error(bench, stand_ins):
    """A buffer in the inverter's place (and the reverse) ends each hold V_ext off."""
    figures = conv(bench, stand_ins)
    # The delay alone cannot tell the polarity: both crossings are timed as before
    check(figures, "tp_100f", TP_NS, tol=TP_TOL)
    check(figures, "vout_err_mv", 1000 * VDD, tol=1.0)


# 2. Power

@pytest.mark.parametrize(
    "stand_ins, hand_uw",
    [
        # 3.3^2 / 33k + 1.2^2 / 24k: VDD and VINT each at a different current
        ("power_rails.spice", 1e6 * (VDD**2 / 33e3 + VINT**2 / 24e3)),
        # VDD gives 100 uA, VINT takes it back: 3.3 * 100u - 1.2 * 100u = 2.1^2 / 21k
        ("power_vdd_vint.spice", 1e6 * (VDD * (VDD - VINT) / 21e3 - VINT * (VDD - VINT) / 21e3)),
    ],
)
@pytest.mark.parametrize("bench", BENCH_NAMES)
def test_power_of_resistors(bench, stand_ins, hand_uw):
    figures = conv(bench, stand_ins)
    check(figures, "p_100f", hand_uw, rel=1e-3)
    check(figures, "p_1p", hand_uw, rel=1e-3)
    check(figures, "dpp_100f", TP_NS * hand_uw, rel=1e-3)
    check(figures, "dpp_1p", TP_NS * hand_uw, rel=1e-3)


@pytest.mark.parametrize("stand_ins", ["driver.spice"])
@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("bench", BENCH_NAMES)
def test_power_of_charging_each_load(bench, corner, stand_ins):
    """Two rising outputs in the 80 ns window, each drawing C V_ext^2 from VDD."""
    figures = conv(bench, stand_ins, corner)
    vdd = CORNERS[corner]["vdd"]
    check(figures, "p_100f", 1e6 * 2 * 100e-15 * vdd**2 / WINDOW_S, rel=5e-3)
    check(figures, "p_1p", 1e6 * 2 * 1e-12 * vdd**2 / WINDOW_S, rel=5e-3)


@pytest.mark.parametrize("stand_ins", ["power_rails.spice", "power_vdd_vint.spice", "driver.spice"])
@pytest.mark.parametrize("bench", BENCH_NAMES)
def test_delay_power_product_is_tp_times_p(bench, stand_ins):
    figures = conv(bench, stand_ins)
    for load in ("100f", "1p"):
        hand = figures[f"tp_{load}"] * figures[f"p_{load}"]
        check(figures, f"dpp_{load}", hand, rel=1e-4)


# 3. Static currents, positive into the cell, nA

LEAKS = {
    # 1 Mohm VDD to VINT: 2.1 uA out of VDD and into VINT, in both terms of the sum
    "leak_vdd_vint.spice": dict(
        lo=((VDD - VINT) / MEGA, -(VDD - VINT) / MEGA),
        hi=((VDD - VINT) / MEGA, -(VDD - VINT) / MEGA),
    ),
    "leak_vint_vss.spice": dict(lo=(0.0, VINT / MEGA), hi=(0.0, VINT / MEGA)),
    "leak_vdd_vss.spice": dict(lo=(VDD / MEGA, 0.0), hi=(VDD / MEGA, 0.0)),
    # Switched by A: 1 Mohm VINT to VSS while A is high
    "leak_a_high.spice": dict(lo=(0.0, 0.0), hi=(0.0, VINT / MEGA)),
    # Switched by A: 1 Mohm VDD to VINT and 1 Mohm VINT to VSS while A is low; VINT takes
    # back 2.1 uA and gives 1.2 uA, a net -0.9 uA
    "leak_a_low.spice": dict(
        lo=((VDD - VINT) / MEGA, (2 * VINT - VDD) / MEGA),
        hi=(0.0, 0.0),
    ),
}


@pytest.mark.parametrize("stand_ins", list(LEAKS))
@pytest.mark.parametrize("bench", BENCH_NAMES)
def test_static_currents(bench, stand_ins):
    figures = conv(bench, stand_ins)
    for hold, (ivdd, ivint) in LEAKS[stand_ins].items():
        check(figures, f"ivdd_{hold}", 1e9 * ivdd, rel=0.01, tol=1.0)
        check(figures, f"ivint_{hold}", 1e9 * ivint, rel=0.01, tol=1.0)
        check(figures, f"iq_{hold}", 1e9 * (abs(ivdd) + abs(ivint)), rel=0.01, tol=1.0)


@pytest.mark.parametrize("stand_ins", ["leak_vdd_vint.spice"])
@pytest.mark.parametrize("bench", ["ifsi"])
def test_vdd_vint_leak_at_typical_corner(bench, stand_ins):
    """At 3.3 V and 1.2 V: 4.2 uA in the sum, 2.1 uA out of VDD and into VINT."""
    figures = conv(bench, stand_ins)
    for hold in ("lo", "hi"):
        check(figures, f"iq_{hold}", 4200.0, rel=0.01)
        check(figures, f"ivdd_{hold}", 2100.0, rel=0.01)
        check(figures, f"ivint_{hold}", -2100.0, rel=0.01)


# 4. Island lift

@pytest.mark.parametrize(
    "stand_ins, hand_mv",
    [
        ("lift_above.spice", 200.0),
        # The peak, not a hold end: n1 bumps 0.2 V above VINT for 0.8 ns after A falls
        ("lift_bump.spice", 200.0),
        # n1 0.3 V below VINT and A up to VINT only: 0, never -300
        ("lift_below.spice", 0.0),
        # n1 = VINT - A: on VINT while A is low
        ("delay.spice", 0.0),
        # Only one cell lifts n1, from 200 ns to 210 ns: each load's probe must be read
        ("lift_fast_load.spice", 200.0),
        ("lift_slow_load.spice", 200.0),
    ],
)
@pytest.mark.parametrize("bench", BENCH_NAMES)
def test_island_lift(bench, stand_ins, hand_mv):
    figures = conv(bench, stand_ins)
    check(figures, "island_lift_mv", hand_mv, tol=1.0)
    assert figures["island_lift_mv"] >= 0.0


# 5. Output error at the ends of the holds

@pytest.mark.parametrize(
    "stand_ins, hand_mv",
    [
        # From 150 ns on: ifsi_x1 misses VDD in the low hold, ifsb_x1 in the high hold
        ("stuck_low.spice", 1000 * VDD),
        # From 150 ns on: ifsi_x1 misses 0 V in the high hold, ifsb_x1 in the low hold
        ("stuck_high.spice", 1000 * VDD),
        ("weak_high.spice", 250.0),
        ("weak_low.spice", 150.0),
        ("delay.spice", 0.0),
    ],
)
@pytest.mark.parametrize("bench", BENCH_NAMES)
def test_output_error(bench, stand_ins, hand_mv):
    check(conv(bench, stand_ins), "vout_err_mv", hand_mv, tol=1.0)


def ramp_lag(t: float, tau: float, ramp: float) -> float:
    """Share of a step that an R C output still lacks at t >= ramp, behind a linear ramp of `ramp`.

    (tau / ramp) (exp(ramp / tau) - 1) exp(-t / tau), in any one unit of time.
    """
    assert t >= ramp
    return tau / ramp * math.expm1(ramp / tau) * math.exp(-t / tau)


def slow_hold_error_mv(elapsed_ns: float, tau_ns: float) -> float:
    """Distance (mV) from its rail of an R C output `elapsed_ns` after its 100 ps edge began."""
    return 1000 * VDD * ramp_lag(elapsed_ns, tau_ns, EDGE_NS)


@pytest.mark.parametrize(
    "stand_ins, elapsed_ns",
    [
        # 100 kohm through the low hold: the output starts 0.9 ns after A falls at 110 ns
        ("slow_lo_hold.spice", 209.9 - (110.0 + FALL_NS)),
        # 100 kohm through the high hold: the output starts 0.4 ns after A rises at 210 ns
        ("slow_hi_hold.spice", 309.9 - (210.0 + RISE_NS)),
    ],
)
@pytest.mark.parametrize("bench", BENCH_NAMES)
def test_output_error_of_the_slow_load(bench, stand_ins, elapsed_ns):
    """Only the 1 pF output (R C = 100 ns) is still off its rail; the 100 fF one (10 ns) is on."""
    hand_mv = max(slow_hold_error_mv(elapsed_ns, 100.0), slow_hold_error_mv(elapsed_ns, 10.0))
    check(conv(bench, stand_ins), "vout_err_mv", hand_mv, tol=1.0)


# 6. Power sequencing, nA

# Read after each ramp: each leak follows its rails and A at once
SEQUENCING = {
    # VDD at 0 V: 1.2 uA from VINT into VDD, in both terms; VINT at 0 V: 3.3 uA, in both
    "leak_vdd_vint.spice": (2 * VINT / MEGA, 2 * VDD / MEGA),
    "leak_vint_vss.spice": (VINT / MEGA, 0.0),
    "leak_vdd_vss.spice": (0.0, VDD / MEGA),
    # Only at the end of the high hold; the VINT-off cell holds A at 0 V
    "leak_a_high.spice": (VINT / MEGA, 0.0),
    # Only at the end of the low hold: VINT gives 1.2 uA into VDD and 1.2 uA to VSS, VDD
    # takes 1.2 uA; with VINT off, A at 0 V switches the VDD-to-VINT leak on, 3.3 uA in both
    "leak_a_low.spice": ((2 * VINT + VINT) / MEGA, 2 * VDD / MEGA),
    "delay.spice": (0.0, 0.0),
}


@pytest.mark.parametrize("stand_ins", list(SEQUENCING))
@pytest.mark.parametrize("bench", BENCH_NAMES)
def test_power_sequencing(bench, stand_ins):
    i_vdd_off, i_vint_off = SEQUENCING[stand_ins]
    figures = conv(bench, stand_ins)
    check(figures, "i_vdd_off", 1e9 * i_vdd_off, rel=0.01, tol=1.0)
    check(figures, "i_vint_off", 1e9 * i_vint_off, rel=0.01, tol=1.0)


# The cells powered up with VDD at 0 V, A held at 0 V (lo) or raised with VINT (hi), in A
POWER_UP_A = {
    # 1 Mohm VINT to VSS while A is high
    "leak_a_high.spice": dict(lo=0.0, hi=VINT / MEGA),
    # While A is low: VINT gives 1.2 uA into VDD and 1.2 uA to VSS, VDD takes 1.2 uA
    "leak_a_low.spice": dict(lo=3 * VINT / MEGA, hi=0.0),
}


@pytest.mark.parametrize("stand_ins", list(POWER_UP_A))
@pytest.mark.parametrize("bench", BENCH_NAMES)
def test_power_up_takes_larger_of_a_low_and_a_high(bench, stand_ins):
    """The deck's own readings with A low and A high, and i_vdd_off as the larger."""
    figures = conv(bench, stand_ins)
    for a, amps in POWER_UP_A[stand_ins].items():
        check(figures, f"ramp_vdd_off_{a}", amps, rel=0.01, tol=1e-9)
    check(figures, "i_vdd_off", 1e9 * max(POWER_UP_A[stand_ins].values()), rel=0.01, tol=1.0)


def rc_power_up_a(v: float, t: float, r: float = MEGA, c: float = 10e-12) -> float:
    """Current (A) at t >= RAMP_S through R and C in series behind a ramp from 0 to v over RAMP_S.

    Through the ramp R C di/dt + i = C v / T from i = 0, so i = (C v / T) (1 - exp(-t / tau));
    after it i decays from there: (C v / T) (1 - exp(-T / tau)) exp(-(t - T) / tau).
    """
    assert t >= RAMP_S
    tau = r * c
    return c * v / RAMP_S * -math.expm1(-RAMP_S / tau) * math.exp(-(t - RAMP_S) / tau)


def slow_node_v(v: float, t: float, tau: float = 1e-3) -> float:
    """Voltage at t >= RAMP_S of an R C low-pass behind a ramp from 0 to v over RAMP_S."""
    return v * (1 - ramp_lag(t, tau, RAMP_S))


# Allow 0.2 %: the ramps' sources put a time point at 11 us, where the window starts
DECAY_REL = 0.002


@pytest.mark.parametrize("stand_ins", ["decay_rc.spice"])
@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("bench", BENCH_NAMES)
def test_power_up_current_that_decays(bench, corner, stand_ins):
    """1 Mohm and 10 pF from each supply: the current at 11 us, where it is largest."""
    vdd, vint = CORNERS[corner]["vdd"], CORNERS[corner]["params"]["vint"]
    figures = conv(bench, stand_ins, corner)

    # Ramp VDD in the cell with VINT off and VINT in the two with VDD off
    for name, v in (("i_vint_off", vdd), ("i_vdd_off", vint)):
        hand_a = rc_power_up_a(v, WINDOW_START_S)

        # Check that a window from 10 us or from 12 us would read otherwise
        for start in (RAMP_S, WINDOW_START_S + 1e-6):
            shifted_a = rc_power_up_a(v, start)
            print(f"{name} from {start * 1e6:.0f} us: {1e9 * shifted_a:.6g}")
            assert abs(shifted_a / hand_a - 1) > 5 * DECAY_REL

        check(figures, name, 1e9 * hand_a, rel=DECAY_REL)


@pytest.mark.parametrize("stand_ins", ["slow_leak.spice"])
@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("bench", BENCH_NAMES)
def test_power_up_current_that_grows(bench, corner, stand_ins):
    """1 uS times a node 1 ms behind each supply: the current at 1.01 ms, where it is largest."""
    vdd, vint = CORNERS[corner]["vdd"], CORNERS[corner]["params"]["vint"]
    figures = conv(bench, stand_ins, corner)

    # Ramp VDD in the cell with VINT off and VINT in the two with VDD off
    for name, v in (("i_vint_off", vdd), ("i_vdd_off", vint)):
        hand_a = slow_node_v(v, WINDOW_END_S) / MEGA

        # Check that a window that ends at 0.11 ms would read far less
        shifted_a = slow_node_v(v, 0.11e-3) / MEGA
        print(f"{name} to 0.11 ms: {1e9 * shifted_a:.6g}")
        assert shifted_a < 0.5 * hand_a

        check(figures, name, 1e9 * hand_a, rel=0.01)


# 7. Garbled stand-ins raise

@pytest.mark.parametrize(
    "stand_ins, reason",
    [
        ("wrong_name.spice", r"(?i)unknown subckt"),
        ("missing_port.spice", r"(?i)too many parameters"),
        ("no_n1.spice", r"n1"),
        ("never_switches.spice", r"after_rise"),
        ("bad_element.spice", r"(?i)syntax error"),
    ],
)
@pytest.mark.parametrize("bench", BENCH_NAMES)
def test_garbled_stand_in_raises(bench, stand_ins, reason):
    with pytest.raises(BenchError, match=reason) as caught:
        conv(bench, stand_ins)
    print(f"{stand_ins} on {bench}: {str(caught.value).splitlines()[0][:120]}")
