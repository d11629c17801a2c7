"""Cell drawer tests."""
from __future__ import annotations

import json
import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from idle_swing import ROOT, cli, spice
from idle_swing.draw import build

CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "cells"
DRAWN = ["hv_buf_x4", "hv_fill_1", "hv_fill_2", "hv_fill_4", "hv_inv_x1", "hv_tap", "hv_tiehi", "hv_tielo",
         "ifsb_x1", "ifsi_x1", "isi_acc_x1", "isi_basic_x1"]
LOGIC = ["hv_buf_x4", "hv_inv_x1", "hv_tiehi", "hv_tielo", "ifsb_x1", "ifsi_x1", "isi_acc_x1", "isi_basic_x1"]
SUPPLIES = ("VDD", "VINT", "VSS")
BUDGET_S = 10.0            # seconds for the twelve cells drawn from their orders in a fresh process

# Row template in database units (1 nm)
SITE_W, HTEN = 480, 5880
RAIL_W, VINT_Y, VINT_W = 480, 840, 400
WELL_Y = 3020
MARKER_EXT = 500
GRID = 5

L_PRBOUNDARY = (189, 4)
L_ACTIV, L_PSD = (1, 0), (14, 0)
L_M1, L_M1_PIN, L_M1_TEXT = (8, 0), (8, 2), (8, 25)
L_M2, L_M2_PIN, L_M2_TEXT = (10, 0), (10, 2), (10, 25)
L_DIGIBND, L_TGO = (16, 0), (44, 0)


def env(seed: str | None = None) -> dict:
    out = dict(os.environ, PYTHONPATH=str(ROOT))
    if seed is not None:
        out["PYTHONHASHSEED"] = seed
    return out


def run_cli(args: list, cwd: Path, seed: str | None = None, command: str = "cells") -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "idle_swing.cli", command, *map(str, args)], cwd=cwd,
                          env=env(seed), capture_output=True, text=True, timeout=120)


def files_under(folder: Path) -> set[str]:
    return {str(p.relative_to(folder)) for p in folder.rglob("*")}


def test_the_library_draws_these_cells():
    assert cli.drawn_cells(CELLS) == DRAWN


# Bad inputs ---------------------------------------------------------------------------------------

BAD = {
    # case: (arguments after `cells`, what stderr must say)
    "missing_schematic": (["hv_inv_x1", "--folder", CASES / "missing_schematic"],
                          [f"{CASES / 'missing_schematic' / 'hv_inv_x1.spice'}: no such schematic"]),
    "garbled_line": (["hv_inv_x1", "--folder", CASES / "garbled_line"],
                     [f"{CASES / 'garbled_line' / 'hv_inv_x1.spice'}:5:", "XMP0 needs drain gate source body"]),
    "unknown_model": (["hv_inv_x1", "--folder", CASES / "unknown_model"],
                      [f"{CASES / 'unknown_model' / 'hv_inv_x1.spice'}:4:", "unknown device model 'nokit_nmos'"]),
    "missing_supply": (["hv_inv_x1", "--folder", CASES / "missing_supply"],
                       ["hv_inv_x1: the schematic lacks the supply ports VINT\n"]),
    # Configuration cases name no cell, so all twelve are refused
    "nokit": (["--config", ROOT / "tests" / "cases" / "nokit.toml"],
              ["names the kit 'nokit'", "drawn for ihp-sg13g2 only"]),
    "nokit_include": (["--config", CASES / "nokit_include.toml"],
                      ["names the kit 'nokit'", "drawn for ihp-sg13g2 only"]),
}
# Defect file of each folder case; its other files equal those of cells/
DEFECT = {"missing_schematic": None, "garbled_line": "hv_inv_x1.spice", "unknown_model": "hv_inv_x1.spice",
          "missing_supply": "hv_inv_x1.spice"}


@pytest.mark.parametrize("case", sorted(DEFECT))
def test_each_bad_case_folder_differs_from_the_cell_in_one_file_only(case):
    folder = CASES / case
    names = sorted(p.name for p in folder.iterdir())
    wanted = ["hv_inv_x1.spice", "hv_inv_x1.toml"]    # the drawer reads no Verilog
    if DEFECT[case] is None:
        wanted.remove("hv_inv_x1.spice")
    assert names == wanted
    for name in names:
        same = (folder / name).read_bytes() == (CELLS / name).read_bytes()
        assert same == (name != DEFECT[case]), name


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_input_fails_with_a_message_and_writes_nothing(case, tmp_path):
    args, said = BAD[case]
    out = tmp_path / "build" / "gds"
    result = run_cli([*args, "--out", out], cwd=tmp_path)
    assert result.returncode == 1, (result.stdout, result.stderr)
    assert "cells: error:" in result.stderr
    assert "Traceback" not in result.stderr
    for fragment in said:
        assert fragment in result.stderr, result.stderr
    if case.startswith("nokit"):
        assert result.stderr.count("cells: error:") == len(DRAWN)
        assert f"cells: 0 of {len(DRAWN)} drawn" in result.stdout
    assert not (tmp_path / "build").exists()
    assert files_under(tmp_path) == set()


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_input_adds_no_file_to_an_existing_folder(case, tmp_path, capsys):
    args, said = BAD[case]
    out = tmp_path / "build" / "gds"
    out.mkdir(parents=True)
    (out / "keep.txt").write_text("here before\n")
    assert cli.main(["cells", *map(str, args), "--out", str(out)]) == 1
    err = capsys.readouterr().err
    for fragment in said:
        assert fragment in err, err
    assert files_under(tmp_path / "build") == {"gds", "gds/keep.txt"}


# Determinism and time ---------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(tmp_path_factory, orders) -> Path:
    """Ten cells drawn in this process, the logic cells from the build's orders."""
    out = tmp_path_factory.mktemp("drawn")
    for cell in DRAWN:
        print(f"cells: drawing {cell}")
        build.build(cell, out, orders=orders)
    return out


@pytest.fixture(scope="module")
def orders() -> Path:
    """The order solver's results for the logic cells, as make order wrote them.

    tests/test_order.py solves them afresh, in fresh processes, and holds the solve to the same bytes.
    """
    folder = ROOT / "build" / "order"
    if not folder.is_dir():
        pytest.fail(f"{folder.relative_to(ROOT)} is missing: run make first")
    assert sorted(p.name for p in folder.glob("*.json")) == [f"{c}.json" for c in LOGIC]
    return folder


@pytest.fixture(scope="module")
def fresh(tmp_path_factory, orders):
    """(folder, seconds) of a command-line draw from the orders in a fresh process with another hash seed."""
    work = tmp_path_factory.mktemp("fresh")
    seed = "4242" if os.environ.get("PYTHONHASHSEED") != "4242" else "2424"
    start = time.perf_counter()
    result = run_cli(["--order", orders, "--out", work / "gds"], cwd=work, seed=seed)
    seconds = time.perf_counter() - start
    assert result.returncode == 0, result.stderr
    return work / "gds", seconds


def test_a_lower_case_supply_port_draws_as_the_cell(drawn, tmp_path):
    # Spell VDD as vdd and Vdd in the schematic; the reader ignores case, so must the drawer
    folder = CASES / "lower_vdd"
    assert sorted(p.name for p in folder.iterdir()) == ["hv_inv_x1.spice", "hv_inv_x1.toml", "hv_inv_x1.v"]
    for name in ("hv_inv_x1.toml", "hv_inv_x1.v"):
        assert (folder / name).read_bytes() == (CELLS / name).read_bytes(), name
    assert spice.read(folder / "hv_inv_x1.spice").ports == ["A", "Y", "vdd", "VINT", "VSS"]
    path = build.build("hv_inv_x1", tmp_path, folder)
    print(f"cells: {path} drawn from a schematic with vdd")
    assert path.read_bytes() == (drawn / "hv_inv_x1.gds").read_bytes()


def test_drawing_twice_gives_the_same_bytes(drawn, orders, tmp_path):
    again = tmp_path / "again"
    for cell in DRAWN:
        print(f"cells: drawing {cell} again")
        build.build(cell, again, orders=orders)
    assert sorted(p.name for p in drawn.iterdir()) == [f"{c}.gds" for c in DRAWN]
    assert sorted(p.name for p in again.iterdir()) == [f"{c}.gds" for c in DRAWN]
    for cell in DRAWN:
        first = (drawn / f"{cell}.gds").read_bytes()
        assert len(first) > 0
        assert first == (again / f"{cell}.gds").read_bytes(), cell


def test_a_fresh_process_gives_the_same_bytes(drawn, fresh):
    folder, _ = fresh
    assert sorted(p.name for p in folder.iterdir()) == [f"{c}.gds" for c in DRAWN]
    for cell in DRAWN:
        assert (folder / f"{cell}.gds").read_bytes() == (drawn / f"{cell}.gds").read_bytes(), cell


def test_the_cells_draw_within_the_budget(fresh):
    _, seconds = fresh
    print(f"\ncells: {len(DRAWN)} cells drawn by `python -m idle_swing.cli cells --order` in a fresh process in {seconds:.2f} s wall "
          f"(budget {BUDGET_S:.0f} s)")
    assert seconds < BUDGET_S


# The drawn GDS ---------------------------------------------------------------------------------

def load(path: Path) -> db.Layout:
    layout = db.Layout()
    layout.read(str(path))
    return layout


def region(layout: db.Layout, cell: db.Cell, ld: tuple[int, int]) -> db.Region:
    index = layout.find_layer(*ld)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def texts(layout: db.Layout, cell: db.Cell, ld: tuple[int, int]) -> list[tuple[str, db.Point]]:
    index = layout.find_layer(*ld)
    if index is None:
        return []
    return [(s.text.string, s.text.trans.disp) for s in cell.shapes(index).each() if s.is_text()]


def holding(reg: db.Region, point: db.Point) -> list[db.Polygon]:
    """Polygons of reg holding point, edge included."""
    return [p for p in reg.each() if p.inside(point)]


@pytest.fixture(scope="module")
def sites_of(request):
    """Sites of a cell: a logic cell's from its order, another's from its recipe."""
    def get(cell: str) -> int:
        if cell in LOGIC:
            # Ask for the orders only here, so the tap and filler tests solve nothing
            orders = request.getfixturevalue("orders")
            return json.loads((orders / f"{cell}.json").read_text())["sites"]
        return tomllib.loads((CELLS / f"{cell}.toml").read_text())["sites"]
    return get


@pytest.fixture(scope="module")
def gds(drawn):
    def get(cell):
        layout = load(drawn / f"{cell}.gds")
        tops = layout.top_cells()
        assert [t.name for t in tops] == [cell]
        return layout, tops[0]
    return get


@pytest.mark.parametrize("cell", DRAWN)
def test_one_top_cell_and_its_outline(gds, sites_of, cell):
    layout, top = gds(cell)
    assert layout.dbu == pytest.approx(0.001)
    assert layout.cells() == 1
    width = sites_of(cell) * SITE_W
    boundary = region(layout, top, L_PRBOUNDARY)
    assert boundary.count() == 1
    assert boundary.is_box()
    assert boundary.bbox() == db.Box(0, 0, width, HTEN)


@pytest.mark.parametrize("cell", DRAWN)
def test_supply_labels_inside_their_rails(gds, sites_of, cell):
    layout, top = gds(cell)
    width = sites_of(cell) * SITE_W
    rails = {
        "VSS": (L_M1, L_M1_PIN, L_M1_TEXT, db.Box(0, -RAIL_W // 2, width, RAIL_W // 2)),
        "VDD": (L_M1, L_M1_PIN, L_M1_TEXT, db.Box(0, HTEN - RAIL_W // 2, width, HTEN + RAIL_W // 2)),
        "VINT": (L_M2, L_M2_PIN, L_M2_TEXT, db.Box(0, VINT_Y - VINT_W // 2, width, VINT_Y + VINT_W // 2)),
    }
    for net, (metal, pin, text, rail) in rails.items():
        found = [point for name, point in texts(layout, top, text) if name == net]
        assert len(found) == 1, (net, found)
        point = found[0]
        # Check the rail pin spans the cell and the label lies on pin and metal
        pins = holding(region(layout, top, pin), point)
        assert [p.bbox() for p in pins] == [rail], net
        assert holding(region(layout, top, metal), point), net
        assert (db.Region(rail) - region(layout, top, metal)).is_empty(), net
    # Check VINT is the only Metal2 label
    assert sorted(n for n, _ in texts(layout, top, L_M2_TEXT)) == ["VINT"]


@pytest.mark.parametrize("cell", DRAWN)
def test_each_signal_port_labelled_once_on_metal1(gds, cell):
    layout, top = gds(cell)
    ports = spice.read(CELLS / f"{cell}.spice", cell).ports
    signals = [p for p in ports if p not in SUPPLIES]
    labels = texts(layout, top, L_M1_TEXT)
    assert sorted(n for n, _ in labels) == sorted(signals + ["VDD", "VSS"])
    metal, pin = region(layout, top, L_M1), region(layout, top, L_M1_PIN)
    for signal in signals:
        points = [point for name, point in labels if name == signal]
        assert len(points) == 1, signal
        assert holding(pin, points[0]) and holding(metal, points[0]), signal


@pytest.mark.parametrize("cell", DRAWN)
def test_every_shape_on_the_5nm_grid(gds, cell):
    layout, top = gds(cell)
    counted = 0
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                points = [shape.text.trans.disp]
            else:
                polygon = shape.polygon
                points = list(polygon.each_point_hull())
                for hole in range(polygon.holes()):
                    points += list(polygon.each_point_hole(hole))
            for point in points:
                assert point.x % GRID == 0 and point.y % GRID == 0, (layout.get_info(index), point)
            counted += 1
    assert counted > 0


@pytest.mark.parametrize("cell", DRAWN)
def test_thick_oxide_and_digibnd_cover_the_outline_plus_half_a_micron(gds, sites_of, cell):
    layout, top = gds(cell)
    width = sites_of(cell) * SITE_W
    wanted = db.Region(db.Box(-MARKER_EXT, -MARKER_EXT, width + MARKER_EXT, HTEN + MARKER_EXT))
    for ld in (L_TGO, L_DIGIBND):
        assert (wanted - region(layout, top, ld)).is_empty(), ld


def test_hv_tap_implants(gds):
    layout, top = gds("hv_tap")
    activ = list(region(layout, top, L_ACTIV).each())
    assert len(activ) == 2
    n_tie = [p for p in activ if p.bbox().bottom >= WELL_Y]
    p_tie = [p for p in activ if p.bbox().top <= WELL_Y]
    assert len(n_tie) == 1 and len(p_tie) == 1
    psd = region(layout, top, L_PSD)
    assert (db.Region(n_tie[0]) & psd).is_empty()          # N+ tie in the VDD well: no pSD over it
    assert (db.Region(p_tie[0]) - psd).is_empty()          # P+ tie on VSS: all of it under pSD


def test_hv_tap_pSD_strip_along_the_vdd_edge(gds, sites_of):
    layout, top = gds("hv_tap")
    width = sites_of("hv_tap") * SITE_W
    psd = region(layout, top, L_PSD)
    strip = [p.bbox() for p in psd.each() if p.bbox().top == HTEN]
    assert strip == [db.Box(0, HTEN - 310, width, HTEN)]               # pSD.a tall, full width
    n_tie = [p.bbox() for p in region(layout, top, L_ACTIV).each() if p.bbox().bottom >= WELL_Y]
    assert strip[0].bottom - n_tie[0].top >= 30                             # pSD.d1 to the N+ tie


def test_hv_tap_bridges_its_vint_strap_to_the_vss_edge(gds, sites_of):
    layout, top = gds("hv_tap")
    width = sites_of("hv_tap") * SITE_W
    metal2 = list(region(layout, top, L_M2).each())
    assert len(metal2) == 1                                                 # strap and bridge are one shape
    bridge = db.Region(db.Box(width // 2 - 100, 0, width // 2 + 100, VINT_Y - VINT_W // 2))
    assert (bridge - db.Region(metal2[0])).is_empty()
    below = db.Region(db.Box(0, 0, width, VINT_Y - VINT_W // 2)) & db.Region(metal2[0])
    assert below.bbox() == bridge.bbox()                                    # 0.20 wide at the centre, nothing else


@pytest.mark.parametrize("case, words", [
    ("no_kit.toml", "names no kit"),
    ("kit_twice.toml", "names the kit 2 times"),
])
def test_a_configuration_must_name_the_kit_once(case, words):
    with pytest.raises(build.ConfigError, match=words):
        build.configured_kit(ROOT / "tests" / "cases" / "cells" / case)


def test_the_project_configuration_names_the_kit():
    assert build.configured_kit(ROOT / "signoff" / "idle_swing.toml") == "ihp-sg13g2"
