"""Constraint table tests."""
from __future__ import annotations

from pathlib import Path

import pytest

from idle_swing import ROOT
from idle_swing.char import constraint, corners, ngspice
from idle_swing.char.constraint import Arc, Cell, ConstraintError

CASES = ROOT / "tests" / "cases" / "char"
TYP = "typ_1p20V_3p30V_25C"
LATCH = Cell("latch", CASES / "latch.sp", ("D", "G", "RESET_B"), ("Q",))

# Close the latch on G falling; D rises for setup and falls for hold, RESET_B is released (rises)
ARCS = {
    "setup": Arc("setup", "D", True, "G", False, "Q", {"RESET_B": 1}),
    "hold": Arc("hold", "D", False, "G", False, "Q", {"RESET_B": 1}),
    "recovery": Arc("recovery", "RESET_B", True, "G", False, "Q", {"D": 1}),
    "removal": Arc("removal", "RESET_B", True, "G", False, "Q", {"D": 1}),
}

# Keep the runs short: a coarse step and a short check, one point at the smallest transitions
SEARCH = dict(bracket=(-1.0, 1.0), check=1.5, max_step=0.05)
STEPS = 6
SLEW = 0.1


@pytest.fixture(scope="module")
def typ():
    return corners.get(TYP)


@pytest.fixture(scope="module")
def found(typ, tmp_path_factory):
    """Each arc's table at one point, with its run folder."""
    tables = {}
    for kind, arc in ARCS.items():
        folder = tmp_path_factory.mktemp(kind)
        tables[kind] = (constraint.table(LATCH, arc, typ, folder, (SLEW,), (SLEW,), steps=STEPS, **SEARCH), folder)
    return tables


@pytest.mark.parametrize("kind", list(ARCS))
def test_the_found_limit_stores_and_30_percent_short_disturbs(kind, found, typ, tmp_path):
    table, _ = found[kind]
    value = table.values[0][0]
    short = value - 0.3 * abs(value)
    print(f"\n{kind}: {value:.4f} ns in {table.runs} runs, {table.cpu_seconds:.2f} s CPU; "
          f"separate runs at {value:.4f} and {short:.4f} ns")
    assert table.steps == STEPS and table.runs == STEPS + 2
    assert table.resolution == pytest.approx(2.0 / 2 ** STEPS)

    # Check that the limit lies inside the bracket and that 30 % of it exceeds one step
    assert -1.0 < value < 1.0 and 0.3 * abs(value) > table.resolution

    # Run the limit and 30 % short of it, each in its own ngspice run judged in Python
    at_limit = constraint.point(LATCH, ARCS[kind], typ, tmp_path / "limit", SLEW, SLEW, value, **SEARCH)
    short_of_it = constraint.point(LATCH, ARCS[kind], typ, tmp_path / "short", SLEW, SLEW, short, **SEARCH)
    print(f"{kind}: Q at the check {at_limit.output:.3f} V at the limit, {short_of_it.output:.3f} V short of it")
    assert at_limit.passed and not short_of_it.passed

    # Measure the stimulus back from the waveform
    for run, offset in ((at_limit, value), (short_of_it, short)):
        assert run.offset == pytest.approx(offset, abs=1e-6)
        assert run.check == pytest.approx(SEARCH["check"], abs=1e-6)
        assert run.constrained_slew == pytest.approx(SLEW, abs=1e-6)
        assert run.related_slew == pytest.approx(SLEW, abs=1e-6)


def test_a_bracket_at_the_limit_searches_and_one_just_past_fails(found, typ, tmp_path):
    table, _ = found["setup"]
    value, step = table.values[0][0], table.resolution
    arc = ARCS["setup"]

    # Keep each bracket's span at 1 ns so that the stimulus is the fixture's
    print(f"\nsetup limit {value:.4f} ns: brackets ending at it search, brackets one step past it fail")
    upper = constraint.table(LATCH, arc, typ, tmp_path / "upper", (SLEW,), (SLEW,), steps=1,
                             bracket=(-1.0, value), check=1.5, max_step=0.05)
    assert upper.values[0][0] == pytest.approx(value) and upper.runs == 3
    lower = constraint.table(LATCH, arc, typ, tmp_path / "lower", (SLEW,), (SLEW,), steps=1,
                             bracket=(value - step, 1.0), check=1.5, max_step=0.05)
    assert lower.values[0][0] == pytest.approx((value - step + 1.0) / 2) and lower.runs == 3
    with pytest.raises(ConstraintError, match="both ends fail"):
        constraint.table(LATCH, arc, typ, tmp_path / "fail", (SLEW,), (SLEW,), steps=1,
                         bracket=(-1.0, value - step), check=1.5, max_step=0.05)
    with pytest.raises(ConstraintError, match="both ends pass"):
        constraint.table(LATCH, arc, typ, tmp_path / "pass", (SLEW,), (SLEW,), steps=1,
                         bracket=(value, 1.0), check=1.5, max_step=0.05)


def test_a_three_by_three_table_keeps_index_1_in_rows(typ, tmp_path):
    index = (0.1, 0.3, 0.9)
    search = dict(bracket=(0.0, 1.0), check=1.5, max_step=0.05)
    table = constraint.table(LATCH, ARCS["setup"], typ, tmp_path / "table", index, index, steps=1, **search)
    print(f"\nsetup 3 x 3 in {table.runs} runs, {table.cpu_seconds:.2f} s CPU: {table.values}")
    assert table.index_1 == index and table.index_2 == index
    assert len(table.values) == 3 and all(len(row) == 3 for row in table.values)
    assert table.runs == 9 * 3 and table.resolution == 0.5

    # Pick a corner point whose mirror differs, then run it with its own transitions
    value = table.values[2][0]
    assert value != table.values[0][2]
    print(f"setup at D {index[2]} ns, G {index[0]} ns: {value} ns passes, {value - 0.5} ns fails")
    at_limit = constraint.point(LATCH, ARCS["setup"], typ, tmp_path / "limit", index[2], index[0], value, **search)
    below = constraint.point(LATCH, ARCS["setup"], typ, tmp_path / "below", index[2], index[0], value - 0.5, **search)
    assert at_limit.passed and not below.passed
    assert at_limit.constrained_slew == pytest.approx(index[2], abs=1e-6)
    assert at_limit.related_slew == pytest.approx(index[0], abs=1e-6)


def test_a_rising_clock_edge_fits(typ, tmp_path):
    cell = Cell("latch_open_low", CASES / "latch_open_low.sp", ("D", "G", "RESET_B"), ("Q",))
    arc = Arc("setup", "D", False, "G", True, "Q", {"RESET_B": 1})
    table = constraint.table(cell, arc, typ, tmp_path / "table", (SLEW,), (SLEW,), steps=4, **SEARCH)
    value, step = table.values[0][0], table.resolution
    print(f"\nsetup D fall to G rise: {value:.4f} ns passes, {value - step:.4f} ns fails")
    assert constraint.point(cell, arc, typ, tmp_path / "limit", SLEW, SLEW, value, **SEARCH).passed
    assert not constraint.point(cell, arc, typ, tmp_path / "below", SLEW, SLEW, value - step, **SEARCH).passed


@pytest.mark.parametrize("steps", [0, constraint.MAX_STEPS + 1, True, 2.0])
def test_a_count_past_the_limits_fails(steps, typ, tmp_path):
    print(f"\nbisection count {steps!r}")
    with pytest.raises(ConstraintError, match="bisection count"):
        constraint.table(LATCH, ARCS["setup"], typ, tmp_path, steps=steps)
    assert not any(tmp_path.iterdir())


def test_the_largest_count_prints_exact_steps(typ):
    top = 2 ** constraint.MAX_STEPS
    print(f"\nbisection count {constraint.MAX_STEPS}: steps up to {top}")
    text = constraint.deck(LATCH, ARCS["setup"], typ, (SLEW,), (SLEW,), (-1.0, 1.0), constraint.MAX_STEPS, 1.5, 0.05)
    assert f"let const.pass_step = {top}" in text
    lines = ["low_passes_1_1 = 0", "high_passes_1_1 = 1", f"fail_step_1_1 = {top - 1}", f"pass_step_1_1 = {top}",
             f"runs_1_1 = {constraint.MAX_STEPS + 2}"]
    assert constraint.parse("\n".join(lines), 1, 1, constraint.MAX_STEPS)[1, 1]["pass_step"] == top

    # Step one past the last step
    lines[2:4] = [f"fail_step_1_1 = {top}", f"pass_step_1_1 = {top + 1}"]
    with pytest.raises(ConstraintError, match="neighbours"):
        constraint.parse("\n".join(lines), 1, 1, constraint.MAX_STEPS)


@pytest.mark.parametrize("bracket", [(0.5, 0.5), (0.5, -0.5), (float("nan"), 1.0)])
def test_a_bracket_without_a_lower_failing_end_fails(bracket, typ, tmp_path):
    print(f"\nbracket {bracket}")
    with pytest.raises(ConstraintError, match="failing end"):
        constraint.table(LATCH, ARCS["setup"], typ, tmp_path, bracket=bracket)


@pytest.mark.parametrize("bracket, reach", [((-3.0, 1.0), 3.0), ((-1.0, 3.0), 3.0),
                                            ((-0.5, 2.0), 2.0), ((-2.0, 0.5), 2.0)])
def test_the_span_is_the_larger_end_in_either_order(bracket, reach, typ):
    print(f"\nbracket {bracket}: span {reach} ns")
    assert constraint.span(bracket) == reach
    text = constraint.deck(LATCH, ARCS["hold"], typ, (SLEW,), (SLEW,), bracket, 2, 1.5, 0.05)
    assert f".param span = {reach!r}n" in text


@pytest.mark.parametrize("index", [(), (0.1, 0.1), (0.5, 0.1), (0.0, 0.1), (0.1, float("inf"))])
def test_an_index_that_does_not_rise_above_zero_fails(index, typ, tmp_path):
    print(f"\nindex {index}")
    with pytest.raises(ConstraintError, match="index_1"):
        constraint.table(LATCH, ARCS["setup"], typ, tmp_path, index_1=index)


def test_the_deck_runs_every_point_in_one_loop(typ):
    print("\nsetup deck, 3 x 3")
    text = constraint.deck(LATCH, ARCS["setup"], typ, (0.1, 0.5, 1.5), (0.2, 0.4, 0.8), (-1.0, 1.0), 3, 1.5, 0.05)
    assert text.count("foreach slew_1 0.1 0.5 1.5") == 1 and text.count("foreach slew_2 0.2 0.4 0.8") == 1
    assert text.count("while const.step < 3") == 1 and text.count(ngspice.DONE) == 1
    assert "set num_threads=1" in text and ".tran 0.05n {t_check} 0 0.05n" in text
    assert text.count("alterparam step_index") == 3 and text.count("\n.control") == 1


@pytest.mark.parametrize("arc, message", [
    (Arc("setup", "D", True, "G", False, "Q", {}), "give a level"),
    (Arc("setup", "D", True, "G", False, "Q", {"RESET_B": 2}), "levels are 0 or 1"),
    (Arc("setup", "D", True, "D", False, "Q", {"RESET_B": 1, "G": 1}), "two inputs"),
    (Arc("setup", "D", True, "G", False, "D", {"RESET_B": 1}), "no output"),
    (Arc("latch", "D", True, "G", False, "Q", {"RESET_B": 1}), "arc kind"),
])
def test_an_arc_that_does_not_fit_the_cell_fails(arc, message, typ):
    print(f"\n{arc}")
    with pytest.raises(ConstraintError, match=message):
        constraint.deck(LATCH, arc, typ, (SLEW,), (SLEW,), (-1.0, 1.0), 2, 1.5, 0.05)


def test_a_cell_whose_ports_are_not_its_pins_fails(typ):
    cell = Cell("latch", CASES / "latch.sp", ("D", "G"), ("Q",))
    print(f"\n{cell.name} without RESET_B")
    with pytest.raises(ConstraintError, match="signal ports"):
        constraint.deck(cell, ARCS["setup"], typ, (SLEW,), (SLEW,), (-1.0, 1.0), 2, 1.5, 0.05)


def _log(found) -> str:
    _, folder = found["setup"]
    return (folder / "setup_d_g.log").read_text()


def test_the_real_output_reads_back(found):
    print("\nsetup log read back")
    point = constraint.parse(_log(found), 1, 1, STEPS)[1, 1]
    table, _ = found["setup"]
    assert point["pass_step"] * table.resolution - 1.0 == pytest.approx(table.values[0][0])
    assert point["runs"] == STEPS + 2


@pytest.mark.parametrize("case", ["missing", "garbled", "cut line", "truncated", "twice", "outside"])
def test_a_missing_or_garbled_result_fails(case, found):
    text = _log(found)
    lines = text.splitlines()
    line = next(number for number, words in enumerate(lines) if words.startswith("pass_step_1_1 = "))
    edited = {
        "missing": lines[:line] + lines[line + 1:],
        "garbled": lines[:line] + ["pass_step_1_1 = 0.0.1"] + lines[line + 1:],
        "cut line": lines[:line] + ["pass_step_1_1 ="],
        "truncated": lines[:line],
        "twice": lines[:line + 1] + lines[line:],
        "outside": lines + ["runs_2_1 = 8"],
    }[case]
    print(f"\nsetup log, {case}")
    with pytest.raises(ConstraintError):
        constraint.parse("\n".join(edited), 1, 1, STEPS)

    # Check that the runner also refuses a log cut before its end marker
    if case in ("cut line", "truncated"):
        with pytest.raises(ngspice.SimulationError, match="truncated"):
            ngspice.check_output("\n".join(edited), Path("cut"))


@pytest.mark.parametrize("ends, message", [((0, 0), "both ends fail"), ((1, 1), "both ends pass"),
                                           ((1, 0), "swapped"), ((0, 2), "not 0 or 1")])
def test_a_bracket_that_does_not_straddle_fails(ends, message):
    lines = [f"low_passes_1_1 = {ends[0]}", f"high_passes_1_1 = {ends[1]}", "runs_1_1 = 2"]
    print(f"\nbracket ends pass {ends}")
    with pytest.raises(ConstraintError, match=message):
        constraint.parse("\n".join(lines), 1, 1, 2)


@pytest.mark.parametrize("fail, passing, runs, good", [(2, 3, 4, True), (1, 3, 4, False), (3, 3, 4, False),
                                                        (2, 3, 3, False), (2, 3, 5, False)])
def test_ends_that_are_not_neighbours_or_a_wrong_run_count_fail(fail, passing, runs, good):
    lines = ["low_passes_1_1 = 0", "high_passes_1_1 = 1", f"fail_step_1_1 = {fail}", f"pass_step_1_1 = {passing}",
             f"runs_1_1 = {runs}"]
    print(f"\nends {fail} and {passing} after {runs} runs of 4")
    if good:
        assert constraint.parse("\n".join(lines), 1, 1, 2)[1, 1]["pass_step"] == passing
        return
    with pytest.raises(ConstraintError):
        constraint.parse("\n".join(lines), 1, 1, 2)


def test_an_ngspice_error_fails(typ, tmp_path):
    cell = Cell("latch", CASES / "latch_m_line.sp", ("D", "G", "RESET_B"), ("Q",))
    print("\nlatch with an M line, which ngspice cannot model")
    with pytest.raises(ngspice.SimulationError):
        constraint.table(cell, ARCS["setup"], typ, tmp_path, (SLEW,), (SLEW,), steps=1, **SEARCH)
