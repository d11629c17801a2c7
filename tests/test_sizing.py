"""K_r sizing tool tests."""
from __future__ import annotations

import math
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from idle_swing import ROOT, spice
from idle_swing.char import corners, ngspice
from idle_swing.sizing import curve, equations, fit, kr, report, sweep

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


# Second stages as built ---------------------------------------------------------------------------

SCHEMATICS = CASES / "cells"


def built_settings(tmp_path: Path, built: str) -> Path:
    """The tool's settings with `built` as their [built] table."""
    path = tmp_path / "kr.toml"
    path.write_text(kr.SETTINGS.read_text().split("[built]")[0] + "[built]\n" + built)
    return path


def test_the_widths_are_read_from_a_schematic():
    # Count M3's two fingers once and M4's two parallel devices twice
    widths = kr.second_stage(SCHEMATICS / "wide_x1.spice", "wide_x1")
    print(f"wide_x1: M3 {widths[0]} um, M4 {widths[1]} um")
    assert widths == (3.0, 0.8)


@pytest.mark.parametrize("cell, message", [
    ("no_m4_x1", "no_m4_x1 has no device XM4"),
    ("swapped_x1", "needs M3 an NMOS and M4 a PMOS"),
    ("long_x1", "XM3 has L = 0.46 um"),
    ("garbled_x1", "cannot read the parameter 'w='"),
    ("absent_x1", "no such schematic"),
], ids=["missing_device", "swapped_polarity", "length_past_the_fit", "garbled", "missing_schematic"])
def test_a_schematic_without_a_clear_second_stage_fails(cell, message):
    with pytest.raises(kr.SettingsError, match=message):
        kr.second_stage(SCHEMATICS / f"{cell}.spice", cell)


def test_rivals_built_alike_share_one_stage(tmp_path):
    path = built_settings(tmp_path, 'converters = ["narrow_x1"]\nrivals = ["wide_x1", "alike_x1"]\n')
    built = kr.load_settings(path, SCHEMATICS).built
    print(built)
    assert built == (kr.Built("converters", ("narrow_x1",), 3.0, 0.3),
                     kr.Built("rivals", ("wide_x1", "alike_x1"), 3.0, 0.8))


def test_rivals_built_apart_keep_their_own_stages(tmp_path):
    path = built_settings(tmp_path, 'converters = ["alike_x1"]\nrivals = ["narrow_x1", "wide_x1"]\n')
    built = kr.load_settings(path, SCHEMATICS).built
    print(built)
    assert built[1:] == (kr.Built("rivals", ("narrow_x1",), 3.0, 0.3), kr.Built("rivals", ("wide_x1",), 3.0, 0.8))


@pytest.mark.parametrize("order", [["wide_x1", "narrow_x1"], ["narrow_x1", "wide_x1"]],
                         ids=["wide_first", "narrow_first"])
def test_converters_built_apart_fail(tmp_path, order):
    path = built_settings(tmp_path, f'converters = ["{order[0]}", "{order[1]}"]\nrivals = ["alike_x1"]\n')
    with pytest.raises(kr.SettingsError, match="the converters' second stages differ"):
        kr.load_settings(path, SCHEMATICS)


@pytest.mark.parametrize("built, message", [
    ('converters = ["narrow_x1"]\n', "needs exactly converters and rivals"),
    ('converters = ["narrow_x1"]\nrivals = "wide_x1"\n', "rivals must list cell names"),
    ('converters = ["narrow_x1"]\nrivals = []\n', "rivals must list cell names"),
    ('converters = ["narrow_x1"]\nrivals = ["wide_x1", "narrow_x1"]\n', "names a cell twice"),
    ('converters = ["narrow_x1"]\nrivals = ["no_m4_x1"]\n', "no_m4_x1 has no device XM4"),
], ids=["no_rivals", "not_a_list", "empty", "named_twice", "rival_without_m4"])
def test_a_bad_built_table_fails(tmp_path, built, message):
    with pytest.raises(kr.SettingsError, match=message):
        kr.load_settings(built_settings(tmp_path, built), SCHEMATICS)


def test_the_settings_read_the_cells_as_built():
    built = kr.load_settings().built
    print(built)
    assert [stage.group for stage in built][0] == "converters"
    assert sum(stage.group == "converters" for stage in built) == 1
    for stage in built:
        for cell in stage.cells:
            schematic = spice.read(ROOT / "cells" / f"{cell}.spice", cell)
            assert (schematic.device("XM3").total_w, schematic.device("XM4").total_w) == (stage.wn_um, stage.wp_um)


# Sized rows ---------------------------------------------------------------------------------------

# Per micron of width: NMOS 120 uA/V^2 at V_tn 0.48 V, PMOS 40 uA/V^2 at |V_tp| 0.52 V, so V_t 0.50 V
HAND_BUILT = (kr.Built("converters", ("narrow_x1",), 3.0, 0.3), kr.Built("rivals", ("wide_x1", "alike_x1"), 3.0, 0.8))


def hand_settings() -> kr.Settings:
    return kr.Settings((0.3, 0.9), 0.1, 0.15, 3.6, 0.005, 0.001, (1.08, 1.2), (3.0, 3.3, 3.6),
                       {"nmos": 1.0, "pmos": 0.3, "island": 2.52}, HAND_BUILT)


def hand_fitted(device: sweep.Device) -> kr.Fitted:
    k_per_um, threshold = (120e-6, 0.48) if device.polarity == "n" else (40e-6, 0.52)
    return kr.Fitted(device, fit.SquareLaw(k_per_um * device.width_um, threshold, 0.0, 10), (0.8, 1.4))


def hand_pair() -> tuple[kr.Fitted, kr.Fitted]:
    return (hand_fitted(sweep.Device("nmos_330", "n", 1.0, 3.3, 0.0)),
            hand_fitted(sweep.Device("pmos_330", "p", 0.3, 3.3, 0.0)))


def test_a_sized_row_matches_a_hand_calculation():
    row = kr.size(hand_settings(), TYPICAL, "second", 1.2, 3.3, *hand_pair())
    print(f"least K_r {row.least_ratio:.4f}, W_n {row.wn_um} um, K_r {row.ratio:.4f}, V_IH {row.predicted.v_ih:.4f} V")

    # Size by hand: least K_r = (((3.3 - 1.0) / (1.05 - 0.50))^2 - 1) / 2 = 8.2438
    # W_n = 8.2438 x 40 x 0.3 / 120 = 0.824, 0.82 on the grid; K_r = 120 x 0.82 / (40 x 0.3) = 8.20
    # An inverted width ratio would give W_n 7.42 and K_r 74.2
    assert row.threshold == pytest.approx(0.50)
    assert row.least_ratio == pytest.approx(8.2438, abs=1e-4)
    assert (row.wn_um, row.wp_um) == (0.82, 0.3)
    assert row.ratio == pytest.approx(8.20)

    # Predict V_IH = 0.50 + 2.3 / sqrt(2 x 8.20 + 1) = 1.0514 V, a little above 1.05 V as the grid rounds W_n down
    assert row.predicted.v_ih == pytest.approx(1.0514, abs=1e-4)
    assert not row.refusal


def test_a_row_as_built_matches_a_hand_calculation():
    row = kr.size(hand_settings(), TYPICAL, "second", 1.08, 3.3, *hand_pair())
    rival = kr.built(row, HAND_BUILT[1])
    print(f"as built: W_n / W_p {rival.wn_um} / {rival.wp_um} um, K_r {rival.ratio:.4f}, "
          f"V_IH {rival.predicted.v_ih:.4f} V")

    # Work by hand: K_r = 120 x 3 / (40 x 0.8) = 11.25, V_IH = 0.50 + 2.3 / sqrt(23.5) = 0.9745 V
    assert (rival.wn_um, rival.wp_um) == (3.0, 0.8)
    assert rival.ratio == pytest.approx(11.25)
    assert rival.predicted.v_ih == pytest.approx(0.9745, abs=1e-4)
    assert rival.least_ratio is None and rival.as_built == HAND_BUILT[1]
    assert rival.name == "second_108_330_built_wide_x1_alike_x1"
    assert kr.built(row, HAND_BUILT[0]).name == "second_108_330_built"


def test_devices_cover_every_bias():
    biased = {device.name: device for device in kr.devices(hand_settings())}
    print(sorted(biased))

    # Count NMOS at five supplies, PMOS at three, PMOS with its source at V_int six times, the island twice
    assert len(biased) == 16
    assert biased["pmos_108_330"] == sweep.Device("pmos_108_330", "p", 0.3, 1.08, 2.22)
    assert biased["island_120"] == sweep.Device("island_120", "p", 2.52, 1.2, 0.0)
    assert biased["nmos_108"] == sweep.Device("nmos_108", "n", 1.0, 1.08, 0.0)


def test_the_stage_rows_give_each_stage_as_built():
    settings = hand_settings()
    fitted = {device.name: hand_fitted(device) for device in kr.devices(settings)}
    rows = kr.stage_rows(settings, TYPICAL, fitted)
    print("\n".join(f"{row.name}: {row.wn_um} / {row.wp_um} um, K_r {row.ratio:.2f}" for row in rows))

    # Count two first-stage rows, six sized second-stage rows, and three rows for each stage as built
    assert len(rows) == 14 and len({row.name for row in rows}) == 14
    rivals = [row for row in rows if row.as_built and row.as_built.group == "rivals"]
    assert [row.supply for row in rivals] == [3.0, 3.3, 3.6]
    assert all(row.vint == 1.08 and (row.wn_um, row.wp_um) == (3.0, 0.8) for row in rivals)


def test_the_page_names_the_cells_of_each_rival_row():
    settings = hand_settings()
    fitted = {device.name: hand_fitted(device) for device in kr.devices(settings)}
    points = curve.UnityGain(0.6, 1.0, 3.2, 0.1)
    rows = [replace(row, simulated=points) for row in kr.stage_rows(settings, TYPICAL, fitted)]
    text = "\n".join(report.rivals(kr.Study(settings, {}, rows, {})))
    print(text)
    assert "`wide_x1` and `alike_x1` build M3 and M4 at 3 and 0.8 µm." in text
    table = [line for line in text.splitlines() if line.startswith("| `")]
    assert len(table) == 3 and all(line.startswith("| `wide_x1` and `alike_x1` | typ_") for line in table)
