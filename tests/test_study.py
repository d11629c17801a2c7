"""ISI study tests."""
from __future__ import annotations

import math
import os
from pathlib import Path

import pytest

from idle_swing import converters, spice, study, template
from idle_swing.char import corners
from idle_swing.study import Entry, Point, Results, StudyError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "study"
KIT_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
NO_KIT = (Path("/no/kit.spi"), "")

# Threshold of the ideal stand-in, and the V_int from which it swings fully, in mV
THRESHOLD_MV = 733
FULL_SWING_FROM_MV = 736


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", KIT_ROOT)


def typical():
    return next(corner for corner in corners.load().values() if corner.process == "tt")


def run_of(tp: float = 1.0, failed=(), lo: float = 3.3, hi: float = 0.0) -> Point:
    figures = {name: tp for name in study.FIGURES}
    figures.update(end_lo=lo, end_hi=hi)
    return Point(figures, frozenset(failed), Path("hand"))


# 1. Lowest V_int

def test_bisection_lands_within_the_step_above_a_known_threshold():
    """Converts from 734 mV: the grid brackets 700 to 800, the bisection ends at 740 over 730."""
    tried = []

    def test(mv):
        tried.append(mv)
        return mv >= 734

    found = study.lowest_vint(test, {})
    print(f"study: tried {tried}, found {found}")
    assert found == (740, 730)
    assert len(tried) == len(set(tried))


def test_bisection_reports_a_top_that_fails_and_a_floor_that_converts():
    print("study: nothing converts, then everything converts")
    assert study.lowest_vint(lambda mv: False, {}) == (None, 1200)
    assert study.lowest_vint(lambda mv: True, {}) == (400, None)


def test_bisection_reuses_known_points():
    print("study: the top point comes from the corner's own run")
    calls = []
    study.lowest_vint(lambda mv: calls.append(mv) or mv >= 950, {1200: True})
    assert 1200 not in calls


def test_bisection_on_the_ideal_stand_in(tmp_path):
    """The full bench on a tanh inverter: the found V_int lies within one step above its full swing.

    The grid is cut to 0.8 and 0.7 V, which bracket the threshold, to keep the runs to six.
    """
    entry = Entry("ideal_threshold", CASES / "threshold.spice")
    corner = typical()
    folder = tmp_path

    def test(mv):
        result = study.simulate(study.deck(entry, study.at(corner, mv / 1000), NO_KIT), folder / str(mv))
        verdict = study.converts(result, corner.vdd)
        print(f"study: ideal stand-in at {mv} mV converts: {verdict}")
        return verdict

    good, bad = study.lowest_vint(test, {}, grid=(800, 700))
    assert FULL_SWING_FROM_MV <= good < FULL_SWING_FROM_MV + study.STEP_MV
    assert good - bad == study.STEP_MV
    assert bad >= THRESHOLD_MV - study.STEP_MV


# 2. The converts criterion, a case just past each limit

@pytest.mark.parametrize("run, verdict", [
    (run_of(tp=9.99), True),
    (run_of(tp=10.01), False),
    (run_of(lo=3.3 - 0.0099), True),
    (run_of(lo=3.3 - 0.0101), False),
    (run_of(hi=0.0099), True),
    (run_of(hi=0.0101), False),
    (run_of(failed=["out_100_after_fall"]), False),
    (run_of(failed=["out_1p_after_fall"]), True),
])
def test_converts_at_each_limit(run, verdict):
    print(f"study: tp {run.figures['tp_100f']} ns, ends {run.figures['end_lo']} and "
          f"{run.figures['end_hi']} V, missed {sorted(run.failed)}: {verdict}")
    assert study.converts(run, 3.3) is verdict


def test_converts_reads_a_buffer_the_other_way():
    print("study: the kit cell's output ends high after the high hold")
    assert study.converts(run_of(lo=0.0, hi=3.3), 3.3, inverting=False)
    assert not study.converts(run_of(lo=0.0, hi=3.3), 3.3, inverting=True)


# 3. Reading a run

def test_good_output_reads_every_figure():
    print("study: a clean run gives every figure of the page")
    result = study.point((CASES / "good.txt").read_text(), "good.txt")
    assert result.failed == frozenset()
    assert result.figures["tp_100f"] == 9.07134
    assert result.figures["island_lift_mv"] == 85.4148
    assert result.figures["end_lo"] == 3.3


def test_a_buffer_bench_names_its_output_x():
    print("study: the kit's bench prints x_100_lo, which a y reading lacks")
    text = (CASES / "good.txt").read_text().replace("y_100_", "x_100_")
    assert study.point(text, "buffer.txt", "x").figures["end_hi"] == 7.072081e-10
    with pytest.raises(StudyError, match="no figure y_100_lo"):
        study.point(text, "buffer.txt", "y")


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "no figure island_lift_mv"),
    ("garbled.txt", "figure tp_1p is no number"),
    ("other_error.txt", "Timestep too small"),
    ("truncated.txt", "truncated run"),
])
def test_bad_output_fails(case, message):
    print(f"study: {case} fails")
    with pytest.raises(StudyError, match=message):
        study.point((CASES / case).read_text(), case)


def test_missed_crossings_are_a_result():
    print("study: a cell that never switches keeps the figures it printed")
    result = study.point((CASES / "no_switch.txt").read_text(), "no_switch.txt")
    assert result.failed == frozenset(study.CROSSINGS)
    assert study.figure(result, "tp_100f") is None
    assert study.figure(result, "tp_1p") is None
    assert study.figure(result, "iq_lo") == 0.000452601


def test_a_figure_absent_for_no_reason_fails():
    result = run_of(failed=["out_1p_after_rise"])
    del result.figures["iq_hi"]
    with pytest.raises(StudyError, match="no figure iq_hi"):
        study.figure(result, "iq_hi")


# 4. Plots

def test_missing_or_garbled_plot_fails(tmp_path):
    print("study: a plot that is missing or no PNG fails")
    with pytest.raises(StudyError, match="no plot"):
        study.check_plot(tmp_path / "absent.png")
    garbled = tmp_path / "garbled.png"
    garbled.write_bytes(b"GIF89a not a png")
    with pytest.raises(StudyError, match="not a PNG"):
        study.check_plot(garbled)


def test_plots_are_pngs(tmp_path):
    results = fake_results()
    study.plot_vint(results, tmp_path / "vint.png", 3.3)
    study.plot_load(results, tmp_path / "load.png")
    study.check_plot(tmp_path / "vint.png")
    study.check_plot(tmp_path / "load.png")


# 5. The decision

@pytest.mark.parametrize("least, kept", [
    ({"ifsi_x1": 0.30, "ifsi_cc": -0.20}, "ifsi_x1"),
    ({"ifsi_x1": -0.20, "ifsi_cc": 0.30}, "ifsi_cc"),
    ({"ifsi_x1": 0.10, "ifsi_cc": 0.11}, "ifsi_cc"),
    ({"ifsi_x1": 0.11, "ifsi_cc": 0.10}, "ifsi_x1"),
    ({"ifsi_x1": -math.inf, "ifsi_cc": -0.5}, "ifsi_cc"),
])
def test_keeper_takes_the_larger_least_margin(least, kept):
    print(f"study: {least} keeps {kept}")
    assert study.keeper(least) == kept


def test_keeper_refuses_a_tie():
    with pytest.raises(StudyError, match="tie"):
        study.keeper({"ifsi_x1": 0.2, "ifsi_cc": 0.2})


def fake_results(tp_slow: float = 1.0, tp_low: float = 3.0) -> Results:
    results = Results()
    for corner in corners.load().values():
        for entry in study.ENTRIES:
            tp = tp_slow if corner.process == "ss" else 1.0
            results.table[(corner.name, entry.name)] = run_of(tp=tp)
    for entry in study.ENTRIES:
        results.low[entry.name] = run_of(tp=tp_low if entry.name != "ifsi_cc" else tp_low + 0.5)
        results.vint[entry.name] = {1200: run_of(), 800: run_of(tp=2.0), 790: run_of(failed=["out_100_after_rise"])}
        results.lowest[entry.name] = (800, 790)
        results.loads[entry.name] = {"10f": 0.5, "100f": 1.0, "1p": None}
    return results


@pytest.mark.parametrize("tp, low, first", [
    (1.64, 4.19, True),
    (1.66, 4.19, False),
    (1.64, 4.21, False),
])
def test_margin_turns_negative_just_past_each_delay_limit(tp, low, first):
    """tp_100f against 1.65 ns at the slow corner, and against 4.2 ns at V_int 0.9 V."""
    slow = next(corner for corner in corners.load().values() if corner.process == "ss")
    found = study.margins(fake_results(tp, low), slow.name, "ifsi_x1")
    print(f"study: tp {tp} ns and {low} ns give margins {[round(value, 4) for value in found]}")
    assert (min(found) > 0) is first


def test_page_names_the_run_and_the_generator(tmp_path):
    results = fake_results()
    plots = {"vint": tmp_path / "vint.png", "load": tmp_path / "load.png"}
    study.plot_vint(results, plots["vint"], 3.3)
    study.plot_load(results, plots["load"])
    text = study.page(list(corners.load().values()), results, plots, 7, typical())
    print(text.splitlines()[0])
    assert text.startswith("Generated by `python -m idle_swing.study`")
    assert text.count(f"run {study.RUN}") >= 5
    plots["load"].unlink()
    with pytest.raises(StudyError, match="no plot"):
        study.page(list(corners.load().values()), results, plots, 7, typical())


# 6. Netlists

def test_dropping_m11_gives_the_written_variant(tmp_path):
    """ifsi_cc less its M11 line equals ifsi_cc_without_m11 device for device."""
    text = study.without_m11(study.STUDY.read_text(), "ifsi_cc", "ifsi_cc_without_m11", "ifsi_cc.spice")
    derived = tmp_path / "derived.spice"
    derived.write_text(text)
    written = spice.read(study.STUDY, "ifsi_cc_without_m11")
    made = spice.read(derived, "ifsi_cc_without_m11")
    print(f"study: {len(made.devices)} devices after M11 is dropped")
    assert [(d.name, d.d, d.g, d.s, d.b, d.w, d.l) for d in made.devices] == \
        [(d.name, d.d, d.g, d.s, d.b, d.w, d.l) for d in written.devices]
    assert "XM11" not in text


def test_dropping_m11_from_a_circuit_without_one_fails():
    with pytest.raises(StudyError, match="0 XM11 lines"):
        study.without_m11(study.STUDY.read_text(), "ifsi_cc_without_m11", "twice", "ifsi_cc.spice")


def test_missing_subckt_fails():
    with pytest.raises(StudyError, match="0 .subckt ifsi_xx"):
        study.subckt_block(study.STUDY.read_text(), "ifsi_xx", "ifsi_cc.spice")


@pytest.mark.parametrize("cell", ["ifsi_cc", "ifsi_cc_without_m11", "ifsi_cc_split"])
def test_study_schematics_keep_the_island_and_body_rules(cell):
    found = converters.problems(spice.read(study.STUDY, cell), template.derive())
    print(f"study: {cell}: {found or 'no problem'}")
    assert found == []


def test_load_pair_replaces_each_load_once():
    body = study.replace_loads(study.compare.bench_body("conv_ifsi_x1"), ("10f", "2p"))
    assert "Cload_100 y_100 0 10f" in body and "Cload_1p  y_1p 0 2p" in body
    buffer = study.replace_loads(study.compare.bench_body("conv_ifsb_x1"), ("30f", "300f"), "x")
    assert "Cload_100 x_100 0 30f" in buffer and "Cload_1p  x_1p 0 300f" in buffer
    with pytest.raises(StudyError, match="0 times"):
        study.replace_loads("no loads here", ("10f", "2p"))
