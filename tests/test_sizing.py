"""K_r sizing tool tests."""
from __future__ import annotations

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from idle_swing import ROOT
from idle_swing.char import corners, ngspice
from idle_swing.sizing import curve, equations, fit, kr, sweep

CASES = ROOT / "tests" / "cases" / "kr"
TYPICAL = "typ_1p20V_3p30V_25C"


def cli(*args: str, env: dict | None = None) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "idle_swing.cli", "kr", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=600)


# Equations (1) to (4) -----------------------------------------------------------------------------

# The paper's Figure 3 conditions, V = 5 V and V_t = 1 V
FIGURE_3 = {
    1: equations.Transition(v_il=2.268, v_ih=2.732, v_oh=4.536, v_ol=0.464),
    4: equations.Transition(v_il=1.551, v_ih=2.000, v_oh=4.753, v_ol=0.500),
}


@pytest.mark.parametrize("ratio", sorted(FIGURE_3))
def test_figure_3_points(ratio):
    got = equations.transition(5.0, 1.0, ratio)
    print(f"K_r {ratio}: {got}")
    for name in ("v_il", "v_ih", "v_oh", "v_ol"):
        assert abs(getattr(got, name) - getattr(FIGURE_3[ratio], name)) <= 0.0005, name


def test_the_command_prints_figure_3():
    result = cli("--supply", "5", "--threshold", "1", "--ratio", "4")
    print(result.stdout)
    assert result.returncode == 0
    assert "v_il = 1.5505 V" in result.stdout and "v_ol = 0.5000 V" in result.stdout


@pytest.mark.parametrize("supply, threshold, ratio, message", [
    (2.0, 1.0, 4.0, "not above 2 V_t"),
    (1.999, 1.0, 4.0, "not above 2 V_t"),
    (5.0, 1.0, 0.0, "above 0"),
    (5.0, 1.0, -1.0, "above 0"),
    (5.0, 1.0, math.nan, "finite"),
    (5.0, 0.0, 1.0, "V_t above 0"),
    (20.0, 1.0, 0.04, "out of order"),
], ids=["at_2vt", "under_2vt", "zero_ratio", "negative_ratio", "nan_ratio", "zero_threshold", "v_ih_above_v_oh"])
def test_outside_the_range_is_refused(supply, threshold, ratio, message):
    with pytest.raises(equations.RangeError, match=message):
        equations.transition(supply, threshold, ratio)


def test_just_above_2vt_is_accepted():
    points = equations.transition(2.001, 1.0, 1.0)
    assert points.v_ol < points.v_il < points.v_ih < points.v_oh


def test_the_command_refuses_clearly():
    result = cli("--supply", "2", "--threshold", "1", "--ratio", "4")
    print(result.stderr)
    assert result.returncode == 1
    assert "kr: error: V = 2.000 V is not above 2 V_t = 2.000 V" in result.stderr
    assert not result.stdout


# Least K_r ----------------------------------------------------------------------------------------

def test_least_ratio_inverts_equation_3():
    assert equations.least_ratio(5.0, 1.0, 2.0) == pytest.approx(4.0)
    least = equations.least_ratio(3.3, 0.53, 1.05)
    assert equations.transition(3.3, 0.53, least).v_ih == pytest.approx(1.05)


def test_a_margin_just_past_the_reachable_one_fails():
    vint, threshold = 1.2, 0.5

    # Reach V_IH 1 mV above V_t, then ask for V_t itself
    reachable = equations.least_ratio(3.3, threshold, vint - 0.699)
    print(f"margin 0.699 V needs K_r {reachable:.0f}")
    assert reachable > 0
    with pytest.raises(equations.RangeError, match="out of reach: V_IH stays above V_t = 0.500 V"):
        equations.least_ratio(3.3, threshold, vint - 0.701)


def test_the_command_names_an_unreachable_target():
    result = cli("--supply", "3.3", "--threshold", "0.5", "--target", "0.499")
    assert result.returncode == 1
    assert "out of reach" in result.stderr


def test_a_target_every_ratio_meets_needs_no_ratio():
    assert equations.least_ratio(3.3, 0.5, 2.9) == 0.0


# Square-law fit -----------------------------------------------------------------------------------

def synthetic(k: float, threshold: float) -> tuple[np.ndarray, np.ndarray]:
    """A square law above V_t with an exponential tail below it."""
    vgs = np.round(np.arange(0, 3.0001, 0.005), 6)
    above = k * np.clip(vgs - threshold, 0, None) ** 2
    tail = 1e-9 * np.exp((vgs - threshold) / 0.08)
    return vgs, np.where(vgs > threshold + 0.1, above, np.minimum(tail, k * 0.01 ** 2) + above)


@pytest.mark.parametrize("k, threshold", [(120e-6, 0.5), (40e-6, 1.2)])
def test_a_synthetic_square_law_is_recovered(k, threshold):
    vgs, current = synthetic(k, threshold)
    law = fit.square_law(vgs, current, (threshold + 0.3, threshold + 0.9))
    print(law)
    assert law.k == pytest.approx(k, rel=0.005)
    assert law.threshold == pytest.approx(threshold, rel=0.005)
    assert law.worst_error < 0.005


@pytest.mark.parametrize("where", [0, -1], ids=["low_end", "high_end"])
def test_the_worst_error_is_found_at_either_end(where):
    vgs, current = synthetic(100e-6, 0.5)
    inside = np.nonzero((vgs >= 0.8) & (vgs <= 1.4))[0]
    current = current.copy()
    current[inside[where]] *= 1.10
    law = fit.square_law(vgs, current, (0.8, 1.4))
    print(law)
    assert 0.08 < law.worst_error < 0.11


@pytest.mark.parametrize("vgs, current, window, message", [
    (np.arange(5.0), np.arange(4.0), (0, 4), "gate voltages against"),
    (np.arange(5.0), np.array([0, 1, np.nan, 3, 4.0]), (0, 4), "not finite"),
    (np.arange(5.0), np.arange(5.0) ** 2, (2, 2), "empty"),
    (np.arange(5.0), np.arange(5.0) ** 2, (3.5, 4), "fewer than 3"),
    (np.arange(5.0), np.array([4.0, 3, 2, 1, 0.5]), (0, 4), "falls"),
    (np.arange(5.0), np.array([0, 0, 0, 1, 2.0]), (0, 4), "at or below 0"),
], ids=["shapes", "nan", "empty_window", "few_points", "falling", "no_current"])
def test_a_bad_sweep_fails_the_fit(vgs, current, window, message):
    with pytest.raises(fit.FitError, match=message):
        fit.square_law(vgs, current, window)


def test_the_constant_current_threshold_interpolates():
    vgs = np.array([0.0, 0.5, 1.0])
    assert fit.constant_current_threshold(vgs, np.array([0.0, 1e-7, 3e-7]), 2e-7) == pytest.approx(0.75)
    with pytest.raises(fit.FitError, match="never rises"):
        fit.constant_current_threshold(vgs, np.array([0.0, 1e-8, 2e-8]), 2e-7)


# Slope -1 points ----------------------------------------------------------------------------------

# A piecewise-linear inverter: flat, slope -0.5, steep at -4, slope -0.25, flat
BREAKS = [(0.0, 3.0), (0.6, 3.0), (1.0, 2.8), (1.6, 0.4), (2.0, 0.3), (3.0, 0.3)]


def piecewise(step: float) -> tuple[np.ndarray, np.ndarray]:
    x = np.round(np.arange(0, 3.0 + step / 2, step), 9)
    return x, np.interp(x, *zip(*BREAKS))


@pytest.mark.parametrize("direction", [1, -1], ids=["rising_sweep", "falling_sweep"])
def test_slope_points_of_a_piecewise_curve(direction):
    step = 0.01
    x, y = piecewise(step)
    got = curve.unity_gain(x[::direction], y[::direction])
    print(got)

    # The slope passes -1 at the breaks 1.0 and 1.6 V, each within one step
    assert abs(got.v_il - 1.0) <= step and abs(got.v_ih - 1.6) <= step
    assert abs(got.v_oh - 2.8) <= 4 * step and abs(got.v_ol - 0.4) <= step


def test_the_first_fall_and_the_last_rise_are_taken():
    # Two steep parts: V_IL lies at the first, V_IH at the second
    breaks = [(0.0, 3.0), (0.5, 3.0), (0.7, 2.0), (1.0, 1.9), (1.2, 0.2), (2.0, 0.2)]
    x = np.round(np.arange(0, 2.0001, 0.01), 9)
    got = curve.unity_gain(x, np.interp(x, *zip(*breaks)))
    print(got)
    assert abs(got.v_il - 0.5) <= 0.01 and abs(got.v_ih - 1.2) <= 0.01


@pytest.mark.parametrize("vin, vout, message", [
    (np.linspace(0, 1, 11), np.linspace(1, 0.5, 11), "never passes -1"),
    (np.linspace(0, 1, 11), np.array([1.0] * 5 + [np.nan] + [0.0] * 5), "not finite"),
    (np.array([0, 0.1, 0.1, 0.2, 0.3]), np.array([1, 1, 0.5, 0, 0.0]), "stands twice"),
    (np.arange(3.0), np.arange(3.0), "at least 4"),
], ids=["shallow", "nan", "repeated_input", "too_short"])
def test_a_bad_curve_fails(vin, vout, message):
    with pytest.raises(curve.CurveError, match=message):
        curve.unity_gain(vin, vout)


# Sweep tables -------------------------------------------------------------------------------------

def test_a_good_table_is_read():
    table = sweep.read_table(CASES / "good.txt", ["id_a", "id_b"], 1.0, 0.25)
    assert table["id_b"][-1] == pytest.approx(2e-5)


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "no waveform file"),
    ("no_column.txt", "no column for id_b"),
    ("garbled.txt", "not numeric"),
    ("cut_row.txt", "has 2 values"),
    ("cut_short.txt", "3 sweep points where 5 were due"),
])
def test_a_bad_table_fails(case, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.read_table(CASES / case, ["id_a", "id_b"], 1.0, 0.25)


def test_a_missing_ngspice_fails_and_writes_nothing(tmp_path):
    env = dict(os.environ, PATH=str(Path(sys.executable).parent))
    result = cli("--out", str(tmp_path / "kr"), env=env)
    print(result.stderr)
    assert result.returncode == 1
    assert "kr: error: ngspice is not on PATH" in result.stderr
    assert not (tmp_path / "kr" / "kr.md").exists() and not (tmp_path / "kr" / "kr.png").exists()


def test_a_bad_table_in_a_run_writes_nothing(tmp_path, monkeypatch, capsys):
    from idle_swing import cli as command

    def cut_short(*args, **kwargs):
        raise sweep.SweepError("transfer.txt: 10 sweep points where 3601 were due (cut short)")

    monkeypatch.setattr(sweep, "sweep_devices", cut_short)
    assert command.main(["kr", "--out", str(tmp_path)]) == 1
    assert "cut short" in capsys.readouterr().err
    assert not any(tmp_path.glob("kr.*"))


@pytest.mark.parametrize("text, message", [
    (None, "no settings file"),
    ("window = [0.3, 0.9]\n", "missing or unknown"),
    ("window = [0.3, \n", "Expected|Invalid|expected"),
], ids=["missing", "incomplete", "garbled"])
def test_bad_settings_fail(tmp_path, text, message):
    path = tmp_path / "kr.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(kr.SettingsError, match=message):
        kr.load_settings(path)


# Second simulation --------------------------------------------------------------------------------

def test_the_fit_predicts_a_fresh_operating_point(tmp_path):
    settings = kr.load_settings()
    corner = corners.get(TYPICAL)
    device = sweep.Device("pmos_330", "p", settings.width["pmos"], 3.3, 0.0)
    swept = sweep.sweep_devices(corner, [device], settings.sweep_top, settings.device_step, tmp_path / "sweep")
    fitted = kr.fit_devices(settings, swept, [device])["pmos_330"]

    # Bias the same device at one point inside the window in a run of its own
    vgs = round((fitted.window[0] + fitted.window[1]) / 2, 3)
    deck = "\n".join([
        "PMOS at one bias", corner.header().rstrip(),
        "vd d 0 -3.3", "vg g 0 " + f"{-vgs:g}",
        sweep._instance("one", "p", "d", "g", "0", "0", device.width_um),
        ".control", "set num_threads=1", "op", 'echo "id =" $&i(vd)', 'echo "idle_swing: deck done"', ".endc", ".end", ""])
    output = ngspice.run(deck, tmp_path / "op", "op").output
    measured = float(output.split("id =")[1].split()[0])
    predicted = fitted.law.current(vgs)
    print(f"|V_GS| {vgs} V: ngspice {measured * 1e6:.3f} uA, fit {predicted * 1e6:.3f} uA")
    assert predicted == pytest.approx(measured, rel=0.05)
