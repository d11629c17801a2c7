"""Order and wiring solver tests."""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

from idle_swing import ROOT, cli, spice
from idle_swing.draw import build
from idle_swing.order import cell as cell_order, place, report
from idle_swing.order.grid import Grid
from idle_swing.order.problem import OrderError, from_subckt
from placements import counted, legal_placements

CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "order"
# Cells wired by one CP-SAT model; tests/test_island.py reads the converters' results from the build
LOGIC = ["hv_buf_x4", "hv_inv_x1", "hv_tiehi", "hv_tielo"]
SUPPLIES = ("VDD", "VINT", "VSS")
RAILS = {"n": "VSS", "p": "VDD"}
WIDEST = 35                  # gate columns between two taps at the 76-site tap pitch
RUN_GUARD_S = 600            # a hung run fails the test rather than the session

# Order one netlist in a fresh process and print the result; its rows are not wired
ORDER_ONLY = """
import json, sys
from idle_swing import rules, spice, template
from idle_swing.draw import build
from idle_swing.order import cell, place, problem
r = rules.load()
t = template.derive(r)
sub = build.supplies_respelled(spice.read(sys.argv[1]))
print(json.dumps(place.solve(problem.from_subckt(sub, t), place.Settings(), cell.max_columns(t)), sort_keys=True))
"""


class Run:
    """A command in a fresh process with its own hash seed, started at once and read when a test needs it."""

    def __init__(self, name: str, args: list, cwd: Path, seed: str):
        self.name = name
        env = dict(os.environ, PYTHONPATH=str(ROOT), PYTHONHASHSEED=seed)
        self.process = subprocess.Popen([sys.executable, *map(str, args)], cwd=cwd, env=env, text=True,
                                        stdout=subprocess.PIPE, stderr=subprocess.PIPE)
        self.start = time.perf_counter()
        self.done: subprocess.CompletedProcess | None = None

    def result(self) -> subprocess.CompletedProcess:
        if self.done is None:
            stdout, stderr = self.process.communicate(timeout=RUN_GUARD_S)
            self.done = subprocess.CompletedProcess(self.process.args, self.process.returncode, stdout, stderr)
            print(f"\norder: run {self.name} ended with exit status {self.process.returncode} "
                  f"after {time.perf_counter() - self.start:.1f} s wall")
        return self.done

    def stop(self) -> None:
        if self.process.poll() is None:
            self.process.kill()
            self.process.communicate()


@pytest.fixture(scope="module", autouse=True)
def runs(tmp_path_factory):
    """(folder, runs): the slow solves, each in its own process, all started before the first test."""
    work = tmp_path_factory.mktemp("runs")
    started = [
        Run("library", ["-m", "idle_swing.cli", "order", *LOGIC, "--out", work / "first"], work, "11"),
        Run("again", ["-m", "idle_swing.cli", "order", "hv_buf_x4", "--out", work / "second"], work, "22"),
        Run("nineteen", ["-m", "idle_swing.cli", "order", "nineteen_apart", "--folder", CASES / "nineteen_apart",
                         "--out", work / "nineteen"], work, "33"),
        Run("eighteen", ["-c", ORDER_ONLY, CASES / "eighteen_apart" / "eighteen_apart.spice"], work, "44"),
    ]
    print(f"\norder: started {', '.join(run.name for run in started)} in {work}")
    yield work, {run.name: run for run in started}
    for run in started:
        run.stop()


def files_under(folder: Path) -> set[str]:
    return {str(p.relative_to(folder)) for p in folder.rglob("*")}


def solved_and_recounted(case, sub, row, devices, ports):
    """The solver's OPTIMAL result, and its placement counted again by the enumeration's counter."""
    result = place.solve(from_subckt(build.supplies_respelled(sub), row), place.Settings(), cell_order.max_columns(row))
    print(f"order: {case}: solver {result['status']}, stages {result['objective']}, bounds {result['bound']}")
    assert result["status"] == "OPTIMAL"
    assert result["bound"] == result["objective"]
    placed = {item["name"]: item for item in result["fingers"]}
    assert sorted(placed) == sorted(f"{d.name}.1" for d in devices)
    columns = tuple(placed[f"{d.name}.1"]["column"] for d in devices)
    flips = tuple(placed[f"{d.name}.1"]["flip"] for d in devices)
    mine = counted(devices, ports, columns, flips)
    assert mine is not None, f"the solver's placement is illegal: {result['fingers']}"
    return result, mine


def test_the_widest_cell_holds_35_gate_columns(row):
    assert row.tap_pitch_sites == 76
    assert cell_order.max_columns(row) == WIDEST


# Orders of small netlists against enumeration -------------------------------------------------------

SMALL = ["inverter_pair_a", "inverter_pair_b", "nand2_a", "nand2_b", "transmission_gate_a", "transmission_gate_b"]
# Stages of the solver, in order
STAGES = ("columns", "wirelength", "breaks", "tracks")
# Columns, wire length, breaks and tracks of the best order, worked by hand
BEST = {"inverter_pair": (2, 3, 0, 1), "nand2": (2, 2, 0, 1), "transmission_gate": (2, 4, 0, 1)}


def least(devices, ports) -> tuple[tuple[int, int, int, int], int]:
    """(figures, legal placements) of the best placement in columns 0 to len(devices), stage by stage.

    A placement reaching past that bound is at least one column wider than every placement inside it,
    and width is the first stage, so the least found inside is the least of all.
    """
    found = legal_placements(devices, ports)
    assert found, "no legal placement inside the bound"
    return min(tuple(figures[stage] for stage in STAGES) for figures, _, _ in found), len(found)


def stage_values(result: dict) -> tuple[int, int, int, int]:
    return tuple(result["objective"][stage] for stage in STAGES)


@pytest.mark.parametrize("case", SMALL)
def test_a_small_netlist_orders_to_the_least_objective_of_every_placement(case, row):
    sub = spice.read(CASES / "small" / f"{case}.spice")
    devices = sub.devices
    ports = [p for p in sub.ports if p not in SUPPLIES]
    assert all(d.ng == 1 and d.m == 1 for d in devices)

    # Enumerate every column and flip of every finger
    figures, legal = least(devices, ports)
    print(f"\norder: {case}: {legal} legal placements, least at {figures[0]} columns, wire length "
          f"{figures[1]}, {figures[2]} breaks, {figures[3]} tracks")
    assert figures == BEST[sub.name]

    # Solve and hold the solver to the enumeration
    result, mine = solved_and_recounted(case, sub, row, devices, ports)
    assert set(result["weights"].values()) == {1}
    assert stage_values(result) == figures
    assert tuple(mine[stage] for stage in STAGES) == figures
    assert result["figures"] == {"sites": 2 * mine["columns"] + 2, **mine}


def test_the_counter_refuses_unlike_neighbours_and_counts_a_crossing():
    # Check the enumeration's counter on the NAND2's series pair, by hand
    sub = spice.read(CASES / "small" / "nand2_a.spice")
    devices = sub.devices                  # XN1 Y A x, XN2 x B VSS, XP1 Y A VDD, XP2 Y B VDD
    ports = ["A", "B", "Y"]
    # Refuse XN1 unflipped, whose Y faces the x of XN2
    assert counted(devices, ports, (0, 1, 0, 1), (0, 1, 0, 0)) is None
    # Share x between the NMOS and VDD between the PMOS, so Y runs from slot 0 to slot 4
    assert counted(devices, ports, (0, 1, 0, 1), (1, 1, 1, 0)) == dict(zip(STAGES, (2, 4, 0, 1)))
    # Part both pairs by a column: one break a band, x runs 0 to 6 and Y 2 to 6, both crossing slots 2 to 6
    assert counted(devices, ports, (0, 2, 0, 2), (0, 0, 0, 0)) == dict(zip(STAGES, (3, 10, 2, 2)))


# Stage order against enumeration --------------------------------------------------------------------

# Netlists where the best of one stage costs the next: the stage given up, then the one it buys
TRADES = {
    "narrow_or_short": ("columns", "wirelength"),
    "short_or_unbroken": ("wirelength", "breaks"),
    "unbroken_or_one_track": ("breaks", "tracks"),
}
# Columns, wire length, breaks and tracks of the best order in the solver's stage order, then with the
# case's two stages swapped, worked by hand:
# narrow_or_short: the PMOS share Y and the NMOS share x. In 2 columns Y and x each run 2 slots, from a
#   middle contact to the other band's end contact, and C spans 2: 6 in all, 2 tracks. With the NMOS one
#   column off the PMOS, Y and x each stand in one slot and C spans 4: 3 columns, 4, 1 track.
# short_or_unbroken: the PMOS over the gap between the pull-downs wires x and Y in one slot each, at a
#   break. The pull-downs abutted on VSS put x and Y 4 slots apart, and the PMOS, whose gate B neither
#   NMOS takes, stands in a third column past one end: 6 slots.
# unbroken_or_one_track: in 3 columns XN2, on B, takes an end column under no PMOS. With the pull-ups
#   abutted on VDD beside it, Y runs 2 slots from XN1 to XP1 and A spans 2, both across one slot
#   boundary: 2 tracks. XP2 a column off XP1 lets XP1 stand over XN1 with Y in one slot and leaves A
#   alone across 4: the same 4 slots, 1 track, a break.
TRADED = {
    "narrow_or_short": ((2, 6, 0, 2), (3, 4, 0, 1)),
    "short_or_unbroken": ((3, 0, 1, 0), (3, 6, 0, 1)),
    "unbroken_or_one_track": ((3, 4, 0, 2), (3, 4, 1, 1)),
}


def swapped(first: str, second: str) -> tuple[str, ...]:
    """The solver's stages with two of them swapped."""
    return tuple(second if stage == first else first if stage == second else stage for stage in STAGES)


def best_under(found, order) -> tuple[int, int, int, int]:
    """Columns, wire length, breaks and tracks of the best placement with the stages taken in `order`."""
    figures = min((f for f, _, _ in found), key=lambda f: tuple(f[stage] for stage in order))
    return tuple(figures[stage] for stage in STAGES)


def test_the_best_under_an_order_ranks_by_its_first_stage_first():
    # Swap two stages, the others in place
    narrow, short = dict(zip(STAGES, (2, 6, 0, 2))), dict(zip(STAGES, (3, 4, 0, 1)))
    assert swapped("columns", "wirelength") == ("wirelength", "columns", "breaks", "tracks")
    assert swapped("breaks", "tracks") == ("columns", "wirelength", "tracks", "breaks")

    # Offer the narrow placement first, then last
    for found in ([(narrow, (), ()), (short, (), ())], [(short, (), ()), (narrow, (), ())]):
        assert best_under(found, STAGES) == (2, 6, 0, 2)
        assert best_under(found, swapped("columns", "wirelength")) == (3, 4, 0, 1)

    # Fail on no placement, and on figures that lack a stage
    with pytest.raises(ValueError):
        best_under([], STAGES)
    with pytest.raises(KeyError):
        best_under([({"columns": 2, "wirelength": 6, "breaks": 0}, (), ())], STAGES)


@pytest.mark.parametrize("case", sorted(TRADES))
def test_each_stage_gives_way_to_the_one_before_it(case, row):
    sub = spice.read(CASES / "stage_order" / f"{case}.spice")
    devices = sub.devices
    ports = [p for p in sub.ports if p not in SUPPLIES]
    assert all(d.ng == 1 and d.m == 1 for d in devices)
    first, second = TRADES[case]

    # Enumerate every column and flip, and take the best in the solver's stage order and with two swapped
    # Once width is not the first stage, a placement past column len(devices) may beat the swapped best
    # found here; it beats the solver's best under the swap all the same
    found = legal_placements(devices, ports)
    best, traded = best_under(found, STAGES), best_under(found, swapped(first, second))
    print(f"\norder: {case}: {len(found)} legal placements, best {best} (columns, wire length, breaks, "
          f"tracks); with {first} and {second} swapped {traded}")
    assert (best, traded) == TRADED[case]

    # Check that the case trades: the swapped best gives up the first stage for the second
    one, two = STAGES.index(first), STAGES.index(second)
    assert traded[one] > best[one] and traded[two] < best[two]
    assert traded[:one] == best[:one]

    # Solve and hold the solver to the best in its stage order
    result, mine = solved_and_recounted(case, sub, row, devices, ports)
    assert stage_values(result) == best
    assert tuple(mine[stage] for stage in STAGES) == best


# Past the widest cell -------------------------------------------------------------------------------

def test_nineteen_fingers_apart_fit_their_band_but_need_37_columns(row):
    sub = build.supplies_respelled(spice.read(CASES / "nineteen_apart" / "nineteen_apart.spice"))
    problem = from_subckt(sub, row)
    assert len(problem.band("n")) == 19 and not problem.band("p")
    nets = [net for f in problem.fingers for net in (f.gate, f.source, f.drain)]
    assert len(set(nets)) == len(nets) == 57
    assert 2 * 19 - 1 == WIDEST + 2


def test_a_cell_past_the_widest_fails_and_writes_nothing(runs):
    work, started = runs
    run = started["nineteen"].result()
    print(run.stderr.strip())
    assert run.returncode == 1, (run.stdout, run.stderr)
    assert "Traceback" not in run.stderr
    assert run.stderr.startswith("order: error: nineteen_apart: the order solver ended ")
    assert not (work / "nineteen").exists()


def test_a_cell_past_the_widest_ends_infeasible(runs):
    _, started = runs
    run = started["nineteen"].result()
    assert "order: error: nineteen_apart: the order solver ended INFEASIBLE" in run.stderr, run.stderr


def test_eighteen_fingers_apart_fill_the_widest_cell(runs):
    _, started = runs
    run = started["eighteen"].result()
    assert run.returncode == 0, run.stderr
    result = json.loads(run.stdout)
    print(f"order: eighteen_apart: {result['status']}, {result['figures']}, objective {result['objective']}, "
          f"bound {result['bound']}, {result['conflicts']} conflicts")
    assert result["status"] in place.DRAWN
    assert result["figures"] == {"sites": 72, "columns": WIDEST, "wirelength": 0, "breaks": 17, "tracks": 0}


# Limits, seeds and bytes ----------------------------------------------------------------------------

def test_a_conflict_limit_of_one_ends_unknown_and_fails(rules, row):
    sub = build.supplies_respelled(spice.read(CELLS / "hv_buf_x4.spice", "hv_buf_x4"))
    with pytest.raises(OrderError) as error:
        cell_order.solve(sub, row, rules, place.Settings(max_conflicts=1))
    print(f"\norder: {error.value}")
    # The order ends FEASIBLE at the limit and is wired from there; the wiring needs more than one conflict
    assert str(error.value) == "hv_buf_x4: the wiring solver ended UNKNOWN (without Metal2 jumpers: UNKNOWN)"


def test_an_order_cut_short_holds_each_stage_at_its_placements_figures(row):
    # Hold each stage at the figure of the placement found, never at a rounded objective that differs
    sub = build.supplies_respelled(spice.read(CELLS / "hv_buf_x4.spice", "hv_buf_x4"))
    result = place.solve(from_subckt(sub, row), place.Settings(max_conflicts=1), WIDEST)
    print(f"\norder: hv_buf_x4 at one conflict: {result['status']}, stages {result['stages']}")
    assert result["status"] == "FEASIBLE"
    assert list(result["stages"]) == list(STAGES)
    assert result["objective"] == {stage: result["figures"][stage] for stage in STAGES}
    for stage in STAGES:
        assert result["bound"][stage] <= result["objective"][stage], stage


def test_a_conflict_limit_of_one_leaves_the_order_of_eighteen_fingers_unknown(row):
    sub = build.supplies_respelled(spice.read(CASES / "eighteen_apart" / "eighteen_apart.spice"))
    result = place.solve(from_subckt(sub, row), place.Settings(max_conflicts=1), WIDEST)
    print(f"\norder: eighteen_apart at one conflict: {result['status']}, stages {result['stages']}")
    assert result["status"] == "UNKNOWN"
    assert "fingers" not in result


def test_the_library_orders_each_cell_wired_in_one_model(runs):
    work, started = runs
    run = started["library"].result()
    print(run.stdout.strip())
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    assert sorted(p.name for p in (work / "first").iterdir()) == [f"{c}.json" for c in LOGIC]
    for cell in LOGIC:
        data = json.loads((work / "first" / f"{cell}.json").read_text())
        assert data["cell"] == cell and data["status"] == "OPTIMAL", cell
        assert data["order"]["objective"] == data["order"]["bound"], cell


def test_the_same_seed_gives_the_same_json_bytes(runs):
    work, started = runs
    first, second = started["library"].result(), started["again"].result()
    assert first.returncode == 0 and second.returncode == 0, (first.stderr, second.stderr)
    assert sorted(p.name for p in (work / "second").iterdir()) == ["hv_buf_x4.json"]
    one = (work / "first" / "hv_buf_x4.json").read_bytes()
    two = (work / "second" / "hv_buf_x4.json").read_bytes()
    print(f"order: hv_buf_x4.json of {len(one)} bytes from two processes")
    assert one == two


def test_drawing_from_the_json_gives_the_bytes_of_a_fresh_solve(runs, tmp_path):
    work, started = runs
    assert started["library"].result().returncode == 0

    # Draw from the result file, then solve afresh in this process and draw
    from_file = build.build("hv_buf_x4", tmp_path / "from_file", orders=work / "first")
    start = time.perf_counter()
    fresh = build.build("hv_buf_x4", tmp_path / "fresh")
    print(f"order: hv_buf_x4 solved and drawn in this process in {time.perf_counter() - start:.1f} s wall")
    assert len(from_file.read_bytes()) > 0
    assert from_file.read_bytes() == fresh.read_bytes()


# Wiring ---------------------------------------------------------------------------------------------

def test_a_latch_needs_a_metal2_jumper_and_draws(rules, tmp_path, capsys):
    folder = CASES / "latch"
    result = build.solve_order("latch", folder)
    wiring = result["wiring"]
    print(f"\norder: latch: {result['sites']} sites, wiring tried {wiring['tried']}")
    assert wiring["tried"] == [{"jumpers": False, "status": "INFEASIBLE"}, {"jumpers": True, "status": "OPTIMAL"}]
    jumped = {net: w for net, w in wiring["nets"].items() if w.get("m2")}
    assert jumped
    for net, w in jumped.items():
        assert len(w.get("vias", [])) >= 2, net
    vias = sum(len(w.get("vias", [])) for w in wiring["nets"].values())

    # Write the result and draw the cell from it through the command line
    assert cli.main(["order", "latch", "--folder", str(folder), "--out", str(tmp_path / "order")]) == 0
    assert cli.main(["cells", "latch", "--folder", str(folder), "--order", str(tmp_path / "order"),
                     "--out", str(tmp_path / "gds")]) == 0
    print(capsys.readouterr().out.strip())
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "latch.gds"))
    top = layout.top_cells()[0]
    drawn = db.Region(top.shapes(layout.find_layer(*rules.layer("Via1"))))
    assert drawn.count() == vias


def test_five_pins_in_four_tracks_fail_and_write_nothing(rules, row, tmp_path, capsys):
    folder = CASES / "five_ports"
    sub = build.supplies_respelled(spice.read(folder / "five_ports.spice"))
    problem = from_subckt(sub, row)
    assert len(problem.ports) == 5
    order = place.solve(problem, place.Settings(), WIDEST)
    assert order["figures"]["columns"] == 1
    assert Grid(row, rules, 1).sites == Grid(row, rules, 1).tracks == 4

    # Fail in the solver, then through each command
    said = ("five_ports: the wiring solver ended INFEASIBLE "
            "(without Metal2 jumpers: INFEASIBLE, with Metal2 jumpers: INFEASIBLE)")
    with pytest.raises(OrderError) as error:
        build.solve_order("five_ports", folder)
    assert str(error.value) == said
    assert cli.main(["order", "five_ports", "--folder", str(folder), "--out", str(tmp_path / "order")]) == 1
    assert cli.main(["cells", "five_ports", "--folder", str(folder), "--out", str(tmp_path / "gds")]) == 1
    err = capsys.readouterr().err
    print(err.strip())
    assert err == f"order: error: {said}\ncells: error: {said}\n"
    assert files_under(tmp_path) == set()


# Missing or garbled input ---------------------------------------------------------------------------

BAD = {
    # case: (the file that differs from cells/, or None when one is missing; what stderr must say)
    "missing_schematic": (None, [f"{CASES / 'missing_schematic' / 'hv_inv_x1.spice'}: no such schematic"]),
    "unknown_model": ("hv_inv_x1.spice", [f"{CASES / 'unknown_model' / 'hv_inv_x1.spice'}:4:",
                                          "unknown device model 'nokit_nmos'"]),
    "column_recipe": ("hv_inv_x1.toml", [f"{CASES / 'column_recipe' / 'hv_inv_x1.toml'}: holds a hand-written column"]),
    "sites_recipe": ("hv_inv_x1.toml", [f"{CASES / 'sites_recipe' / 'hv_inv_x1.toml'}: gives sites"]),
    "wide_nmos": ("hv_inv_x1.spice", ["hv_inv_x1: XMN0 has fingers of 2.320 um; the NMOS band holds 2.31 um a finger"]),
    "wide_pmos": ("hv_inv_x1.spice", ["hv_inv_x1: XMP0 has fingers of 2.070 um; the PMOS band holds 2.06 um a finger"]),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_each_bad_case_folder_differs_from_the_cell_in_one_file_only(case):
    defect, _ = BAD[case]
    names = sorted(p.name for p in (CASES / case).iterdir())
    wanted = ["hv_inv_x1.spice", "hv_inv_x1.toml"]
    if defect is None:
        wanted.remove("hv_inv_x1.spice")
    assert names == wanted
    for name in names:
        same = (CASES / case / name).read_bytes() == (CELLS / name).read_bytes()
        assert same == (name != defect), name


@pytest.mark.parametrize("command", ["order", "cells"])
@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_input_fails_with_a_message_and_writes_nothing(case, command, tmp_path, capsys):
    _, said = BAD[case]
    out = tmp_path / "out"
    assert cli.main([command, "hv_inv_x1", "--folder", str(CASES / case), "--out", str(out)]) == 1
    err = capsys.readouterr().err
    print(err.strip())
    assert err.startswith(f"{command}: error: ")
    assert err.count("\n") == 1
    for fragment in said:
        assert fragment in err, err
    assert files_under(tmp_path) == set()


@pytest.mark.parametrize("case, said", [
    ("missing_result", "hv_inv_x1: no order {folder}/hv_inv_x1.json; make order writes it"),
    ("garbled_result", "{folder}/hv_inv_x1.json: Expecting"),
    ("other_cell", "{folder}/hv_inv_x1.json: not a drawn order of hv_inv_x1"),
])
def test_drawing_from_a_missing_or_garbled_result_fails(case, said, runs, tmp_path, capsys):
    work, started = runs
    folder = CASES / case
    if case == "missing_result":
        folder = tmp_path / "orders"
        folder.mkdir()
    if case == "other_cell":
        # Give hv_inv_x1 the result of hv_tiehi
        assert started["library"].result().returncode == 0
        folder = tmp_path / "orders"
        folder.mkdir()
        shutil.copy(work / "first" / "hv_tiehi.json", folder / "hv_inv_x1.json")
    out = tmp_path / "gds"
    assert cli.main(["cells", "hv_inv_x1", "--order", str(folder), "--out", str(out)]) == 1
    err = capsys.readouterr().err
    print(err.strip())
    assert err.startswith("cells: error: ")
    assert said.format(folder=folder) in err
    assert not out.exists()


def test_drawing_from_a_result_without_its_wiring_fails_with_a_message(tmp_path, capsys):
    folder = CASES / "result_without_wiring"
    out = tmp_path / "gds"
    assert cli.main(["cells", "hv_inv_x1", "--order", str(folder), "--out", str(out)]) == 1
    err = capsys.readouterr().err
    assert err.startswith("cells: error: ") and "wiring" in err
    assert not out.exists()


# Report ---------------------------------------------------------------------------------------------

def test_the_report_starts_with_its_header_and_lists_each_cell(runs, tmp_path, capsys):
    work, started = runs
    assert started["library"].result().returncode == 0
    text = report.write(work / "first")
    assert text.startswith("# Transistor order and in-cell wiring\n\nGenerated by `python -m idle_swing.cli "
                           "order-report` from `build/order/*.json`")
    assert text.startswith(report.HEADER)
    rows = text[len(report.HEADER):].splitlines()
    assert [line.split(" | ")[0] for line in rows] == [f"| {c}" for c in LOGIC]
    for line in rows:
        assert line.split(" | ")[1] == "OPTIMAL", line

    # Write the same text through the command line
    out = tmp_path / "order.md"
    assert cli.main(["order-report", str(work / "first"), "--out", str(out)]) == 0
    print(capsys.readouterr().out.strip())
    assert out.read_text() == text
    assert files_under(tmp_path) == {"order.md"}


@pytest.mark.parametrize("case, said", [
    ("garbled_result", "hv_inv_x1.json: not an order result (JSONDecodeError: "),
    ("result_without_wiring", "hv_inv_x1.json: not an order result (KeyError: 'wiring')"),
    ("empty", ": no order results"),
    ("renamed", "hv_tiehi.json: holds the order of hv_inv_x1"),
])
def test_a_bad_result_folder_fails_the_report_and_writes_nothing(case, said, runs, tmp_path, capsys):
    work, started = runs
    folder = CASES / case
    if case in ("empty", "renamed"):
        folder = tmp_path / case
        folder.mkdir()
    if case == "renamed":
        # File the result of hv_inv_x1 under the name of hv_tiehi
        assert started["library"].result().returncode == 0
        shutil.copy(work / "first" / "hv_inv_x1.json", folder / "hv_tiehi.json")
    with pytest.raises(report.ReportError) as error:
        report.write(folder)
    assert said in str(error.value)

    # Fail through the command line, leaving no file
    out = tmp_path / "report" / "order.md"
    out.parent.mkdir()
    assert cli.main(["order-report", str(folder), "--out", str(out)]) == 1
    err = capsys.readouterr().err
    print(err.strip())
    assert err.startswith("order-report: error: ") and said in err
    assert files_under(out.parent) == set()
