"""LEF writer tests."""
from __future__ import annotations

import copy
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from idle_swing import ROOT
from idle_swing.lef import LefError, cell_lef, lef_library, main, site_lef, write_cell_lef, write_site

CASES = ROOT / "tests" / "cases" / "lef"
CASE = tomllib.loads((CASES / "row_cell.toml").read_text())
NAME = CASE["name"]
PINS = {p: (d, u) for p, d, u in CASE["pins"]}


def _um(v: float) -> int:
    return round(v * 1000)


def build(path: Path, case: dict | None = None, reverse: bool = False) -> Path:
    """Write case (default: the row cell) to path as GDS, dbu 0.001 um."""
    case = CASE if case is None else case
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(case["name"])

    def layer(spec: str) -> int:
        a, b = spec.split("/")
        return layout.layer(int(a), int(b))

    items = []
    for spec, *xy in case["boxes"]:
        items.append((spec, kdb.Box(*(_um(v) for v in xy))))
    for spec, pts in case.get("polygons", []):
        items.append((spec, kdb.Polygon([kdb.Point(_um(x), _um(y)) for x, y in pts])))
    for spec, text, x, y in case["labels"]:
        items.append((spec, kdb.Text(text, kdb.Trans(_um(x), _um(y)))))
    if reverse:
        items.reverse()
    for spec, shape in items:
        top.shapes(layer(spec)).insert(shape)
    layout.write(str(path))
    return path


def variant(**changes) -> dict:
    case = copy.deepcopy(CASE)
    case.update(changes)
    return case


def boxes_with(extra=(), drop_layer=None, boundary=None) -> list:
    out = [b for b in CASE["boxes"] if b[0] != drop_layer]
    if boundary is not None:
        out = [b for b in out if b[0] != "189/4"] + [["189/4", *boundary]]
    return out + [list(e) for e in extra]


def block(text: str, start: str, end: str) -> list[str]:
    m = re.search(rf"^  {re.escape(start)}\n(.*?)^  {re.escape(end)}\n", text, re.M | re.S)
    assert m, f"no block {start} .. {end}"
    return [line.strip() for line in m.group(1).splitlines()]


@pytest.fixture
def gds(tmp_path) -> Path:
    return build(tmp_path / "row.gds")


@pytest.fixture
def text(gds) -> str:
    return cell_lef(gds, NAME, PINS, "CORE")


# Site


def test_site(tmp_path):
    p = tmp_path / "site.lef"
    write_site(p)
    t = p.read_bytes().decode("ascii")
    assert t == site_lef()
    assert t.splitlines()[0] == "VERSION 5.8 ;"
    assert "SITE idle_hv\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.480 BY 5.880 ;\nEND idle_hv\n" in t
    assert t.endswith("END LIBRARY\n") and "\r" not in t


# Macro


def test_header(text):
    head = text.splitlines()[:7]
    assert head == [
        f"MACRO {NAME}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {NAME} 0 0 ;",
        "  SIZE 1.440 BY 5.880 ;",  # the prBoundary, not the NWell bbox (-0.31 .. 1.75, .. 6.19)
        "  SYMMETRY X Y ;",
        "  SITE idle_hv ;",
    ]
    assert text.endswith(f"END {NAME}\n")


def test_pin_order_follows_pins(gds):
    t = cell_lef(gds, NAME, PINS, "CORE")
    assert re.findall(r"^  PIN (\S+)$", t, re.M) == list(PINS)
    rev = dict(reversed(list(PINS.items())))
    assert re.findall(r"^  PIN (\S+)$", cell_lef(gds, NAME, rev, "CORE"), re.M) == list(rev)


def test_pin_rects_exact(text):
    assert block(text, "PIN A", "END A") == [
        "DIRECTION INPUT ;",
        "USE SIGNAL ;",
        "PORT",
        "LAYER Metal1 ;",
        "RECT 0.200 2.000 0.460 2.740 ;",
        "RECT 0.200 2.740 0.800 3.000 ;",
        "END",
    ]
    assert block(text, "PIN Y", "END Y") == [
        "DIRECTION OUTPUT ;",
        "USE SIGNAL ;",
        "PORT",
        "LAYER Metal1 ;",
        "RECT 1.000 1.600 1.260 4.000 ;",
        "END",
    ]
    assert block(text, "PIN VDD", "END VDD") == [
        "DIRECTION INOUT ;",
        "USE POWER ;",
        "SHAPE ABUTMENT ;",
        "PORT",
        "LAYER Metal1 ;",
        "RECT 0.000 5.640 1.440 6.120 ;",
        "END",
    ]
    assert block(text, "PIN VINT", "END VINT") == [
        "DIRECTION INOUT ;",
        "USE POWER ;",
        "SHAPE ABUTMENT ;",
        "PORT",
        "LAYER Metal2 ;",
        "RECT 0.000 0.640 1.440 1.040 ;",
        "END",
    ]
    assert block(text, "PIN VSS", "END VSS") == [
        "DIRECTION INOUT ;",
        "USE GROUND ;",
        "SHAPE ABUTMENT ;",
        "PORT",
        "LAYER Metal1 ;",
        "RECT 0.000 -0.240 1.440 0.240 ;",
        "RECT 0.200 0.240 0.460 0.800 ;",
        "END",
    ]


def test_abutment_only_on_supplies(text):
    for pin in PINS:
        has = "SHAPE ABUTMENT ;" in block(text, f"PIN {pin}", f"END {pin}")
        assert has == (pin in ("VDD", "VINT", "VSS")), pin


def test_obs_holds_unlabelled_metal_only(text):
    assert block(text, "OBS", "END") == [
        "LAYER Metal1 ;",
        "RECT 0.200 4.400 0.600 4.700 ;",
        "LAYER Metal2 ;",
        "POLYGON 0.300 3.400 0.500 3.600 0.900 3.600 0.900 3.400 ;",
    ]
    pins_text = text.split("  OBS\n")[0]
    assert "4.400" not in pins_text and "POLYGON" not in pins_text
    assert "Via1" not in text and "0.750" not in text  # Via1 is not written


def test_ring_with_hole_is_rects(tmp_path):
    # Draw an unlabelled Metal1 ring as four overlapping bars; the hole stays open
    ring = [
        ["8/0", 0.20, 4.90, 0.80, 5.05],
        ["8/0", 0.20, 5.25, 0.80, 5.40],
        ["8/0", 0.20, 4.90, 0.40, 5.40],
        ["8/0", 0.60, 4.90, 0.80, 5.40],
    ]
    t = cell_lef(build(tmp_path / "r.gds", variant(boxes=boxes_with(ring))), NAME, PINS, "CORE")
    assert block(t, "OBS", "END")[:6] == [
        "LAYER Metal1 ;",
        "RECT 0.200 4.400 0.600 4.700 ;",
        "RECT 0.200 4.900 0.800 5.050 ;",
        "RECT 0.200 5.050 0.400 5.250 ;",
        "RECT 0.600 5.050 0.800 5.250 ;",
        "RECT 0.200 5.250 0.800 5.400 ;",
    ]


def test_kissing_corner_joins_the_pin(tmp_path):
    # Touch A's lower-left corner (0.20, 2.00) in one point: A's metal
    kiss = ["8/0", 0.00, 1.70, 0.20, 2.00]
    t = cell_lef(build(tmp_path / "k.gds", variant(boxes=boxes_with([kiss]))), NAME, PINS, "CORE")
    assert "RECT 0.000 1.700 0.200 2.000 ;" in block(t, "PIN A", "END A")
    assert "1.700" not in block(t, "OBS", "END")
    # Move it 1 nm away: a separate piece in OBS
    apart = ["8/0", 0.00, 1.70, 0.199, 2.00]
    t = cell_lef(build(tmp_path / "a.gds", variant(boxes=boxes_with([apart]))), NAME, PINS, "CORE")
    assert "RECT 0.000 1.700 0.199 2.000 ;" in block(t, "OBS", "END")
    assert "1.700" not in block(t, "PIN A", "END A")


def test_label_on_polygon_edge_counts(tmp_path):
    labels = [lb if lb[1] != "A" else ["8/25", "A", 0.20, 2.50] for lb in CASE["labels"]]
    t = cell_lef(build(tmp_path / "e.gds", variant(labels=labels)), NAME, PINS, "CORE")
    assert "RECT 0.200 2.000 0.460 2.740 ;" in block(t, "PIN A", "END A")


def test_wider_cell_on_grid(tmp_path):
    t = cell_lef(build(tmp_path / "w.gds", variant(boxes=boxes_with(boundary=[0, 0, 1.92, 5.88]))), NAME, PINS, "CORE")
    assert "  SIZE 1.920 BY 5.880 ;" in t


@pytest.mark.parametrize("cls", ["CORE", "CORE WELLTAP", "CORE SPACER", "CORE TIEHIGH", "CORE TIELOW"])
def test_classes(gds, cls):
    assert cell_lef(gds, NAME, PINS, cls).splitlines()[1] == f"  CLASS {cls} ;"


# Determinism


def test_deterministic(tmp_path):
    a = cell_lef(build(tmp_path / "a.gds"), NAME, PINS, "CORE")
    b = cell_lef(build(tmp_path / "a.gds"), NAME, PINS, "CORE")
    c = cell_lef(build(tmp_path / "c.gds", reverse=True), NAME, PINS, "CORE")
    assert a == b == c
    p1, p2 = tmp_path / "1.lef", tmp_path / "2.lef"
    write_cell_lef(p1, tmp_path / "a.gds", NAME, PINS, "CORE")
    write_cell_lef(p2, tmp_path / "c.gds", NAME, PINS, "CORE")
    assert p1.read_bytes() == p2.read_bytes()
    assert b"\r" not in p1.read_bytes()
    assert p1.read_text() == lef_library([a])


# Errors


def fails(tmp_path, case, match, pins=PINS, cls="CORE"):
    g = build(tmp_path / "f.gds", case)
    with pytest.raises(LefError, match=match) as e:
        cell_lef(g, case["name"], pins, cls)
    assert e.value.cell == case["name"]


@pytest.mark.parametrize(
    "boundary, match",
    [
        ([0, 0, 1.445, 5.88], "not a multiple of the site width"),
        ([0, 0, 1.435, 5.88], "not a multiple of the site width"),
        ([0, 0, 1.44, 5.885], "not the row height"),
        ([0, 0, 1.44, 5.875], "not the row height"),
        ([0, 0, 1.44, 11.76], "not the row height"),
        ([0.48, 0, 1.92, 5.88], r"lower-left corner at \(0.480, 0.000\)"),
        ([0, -0.005, 1.44, 5.875], r"lower-left corner at \(0.000, -0.005\)"),
    ],
)
def test_boundary_off_grid_fails(tmp_path, boundary, match):
    fails(tmp_path, variant(boxes=boxes_with(boundary=boundary)), match)


def test_missing_boundary_fails(tmp_path):
    fails(tmp_path, variant(boxes=boxes_with(drop_layer="189/4")), "no prBoundary")


def test_boundary_on_other_datatype_is_not_the_boundary(tmp_path):
    boxes = boxes_with(drop_layer="189/4") + [["189/0", 0, 0, 1.44, 5.88]]
    fails(tmp_path, variant(boxes=boxes), "no prBoundary")


def test_two_boundaries_fail(tmp_path):
    fails(tmp_path, variant(boxes=boxes_with([["189/4", 1.44, 0, 1.92, 5.88]])), "2 prBoundary")


def test_non_rectangular_boundary_fails(tmp_path):
    L = ["189/4", [[0, 0], [0, 5.88], [0.96, 5.88], [0.96, 2.94], [1.44, 2.94], [1.44, 0]]]
    case = variant(boxes=boxes_with(drop_layer="189/4"), polygons=CASE["polygons"] + [L])
    fails(tmp_path, case, "not a rectangle")


def test_pin_without_label_fails(tmp_path, gds):
    with pytest.raises(LefError, match=r"pin\(s\) B have no label"):
        cell_lef(gds, NAME, {**PINS, "B": ("INPUT", "SIGNAL")}, "CORE")


def test_label_missing_from_gds_fails(tmp_path):
    labels = [lb for lb in CASE["labels"] if lb[1] != "Y"]
    fails(tmp_path, variant(labels=labels), r"pin\(s\) Y have no label")


def test_label_not_in_pins_fails(tmp_path):
    labels = CASE["labels"] + [["8/25", "Z", 0.40, 4.50]]
    fails(tmp_path, variant(labels=labels), "label 'Z' at .* is not a pin")


def test_label_without_metal_fails(tmp_path):
    # Label A 1 nm left of its metal edge (x = 0.20)
    labels = [lb if lb[1] != "A" else ["8/25", "A", 0.199, 2.50] for lb in CASE["labels"]]
    fails(tmp_path, variant(labels=labels), r"Metal1 label 'A' at \(0.199, 2.500\) has no Metal1 under it")


def test_label_on_wrong_metal_fails(tmp_path):
    # Label VINT on Metal1 text, where no Metal1 lies
    labels = [lb if lb[1] != "VINT" else ["8/25", "VINT", 0.72, 0.84] for lb in CASE["labels"]]
    fails(tmp_path, variant(labels=labels), "'VINT' .* has no Metal1 under it")


def test_short_two_labels_one_polygon_fails(tmp_path):
    labels = CASE["labels"] + [["8/25", "Y", 0.70, 2.90]]  # Y on A's metal
    fails(tmp_path, variant(labels=labels), "short: labels A, Y on one Metal1 polygon")


def test_short_through_kissing_corner_fails(tmp_path):
    # Touch A at one corner with a piece labelled Y: a short; 1 nm away it is none
    labels = CASE["labels"] + [["8/25", "Y", 0.10, 1.80]]
    fails(tmp_path, variant(boxes=boxes_with([["8/0", 0.00, 1.70, 0.20, 2.00]]), labels=labels), "short: labels A, Y")
    ok = build(tmp_path / "ok.gds", variant(boxes=boxes_with([["8/0", 0.00, 1.70, 0.199, 2.00]]), labels=labels))
    t = cell_lef(ok, NAME, PINS, "CORE")
    assert "RECT 0.000 1.700 0.199 2.000 ;" in block(t, "PIN Y", "END Y")


def test_short_through_rail_fails(tmp_path):
    # Extend Y's bar down onto the VSS rail
    boxes = boxes_with([["8/0", 1.00, 0.00, 1.26, 1.60]])
    fails(tmp_path, variant(boxes=boxes), "short: labels VSS, Y")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LefError, match="not found"):
        cell_lef(tmp_path / "none.gds", NAME, PINS, "CORE")


def test_garbled_gds_fails(tmp_path):
    g = tmp_path / "bad.gds"
    g.write_text("not a GDS stream\n")
    with pytest.raises(LefError, match="cannot read GDS"):
        cell_lef(g, NAME, PINS, "CORE")
    good = build(tmp_path / "good.gds").read_bytes()
    g.write_bytes(good[: len(good) // 2])
    with pytest.raises(LefError, match="cannot read GDS"):
        cell_lef(g, NAME, PINS, "CORE")


def test_missing_cell_fails(gds):
    with pytest.raises(LefError, match="no cell nokit_cell"):
        cell_lef(gds, "nokit_cell", PINS, "CORE")


def test_other_dbu_fails(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.0005
    layout.create_cell(NAME)
    layout.write(str(tmp_path / "d.gds"))
    with pytest.raises(LefError, match="database unit"):
        cell_lef(tmp_path / "d.gds", NAME, PINS, "CORE")


@pytest.mark.parametrize(
    "pins, cls, match",
    [
        (PINS, "CORE FOO", "class 'CORE FOO'"),
        (PINS, "BLOCK", "class 'BLOCK'"),
        ({**PINS, "A": ("IN", "SIGNAL")}, "CORE", "pin A: direction 'IN'"),
        ({**PINS, "A": ("INPUT", "DATA")}, "CORE", "pin A: use 'DATA'"),
        ({**PINS, "VSS": ("INOUT", "POWER")}, "CORE", "pin VSS: use POWER"),
        ({**PINS, "VDD": ("INOUT", "GROUND")}, "CORE", "pin VDD: use GROUND"),
        ({**PINS, "A B": ("INPUT", "SIGNAL")}, "CORE", "pin name 'A B'"),
        ({}, "CORE", "no pins"),
    ],
)
def test_bad_arguments_fail(gds, pins, cls, match):
    with pytest.raises(LefError, match=match):
        cell_lef(gds, NAME, pins, cls)


# Command line


def _cli_args(gds, out):
    args = [str(gds), NAME, "--class", "CORE", "-o", str(out)]
    for p, (d, u) in PINS.items():
        args += ["--pin", f"{p}:{d}:{u}"]
    return args


def test_cli_writes_lef(tmp_path, gds):
    out = tmp_path / "cli.lef"
    r = subprocess.run(
        [sys.executable, "-m", "idle_swing.lef", *_cli_args(gds, out)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert r.returncode == 0, r.stderr
    assert out.read_text() == lef_library([cell_lef(gds, NAME, PINS, "CORE")])


def test_cli_error_exits_nonzero(tmp_path, gds, capsys):
    args = _cli_args(gds, tmp_path / "x.lef")
    i = args.index("--pin")
    del args[i : i + 2]  # drop pin A
    assert main(args) == 1
    assert f"{NAME}: Metal1 label 'A'" in capsys.readouterr().err
    assert not (tmp_path / "x.lef").exists()
    r = subprocess.run(
        [sys.executable, "-m", "idle_swing.lef", *args], cwd=ROOT, capture_output=True, text=True, timeout=60
    )
    assert r.returncode != 0 and "is not a pin" in r.stderr


def test_cli_bad_pin_spec_exits_nonzero(tmp_path, gds):
    with pytest.raises(SystemExit) as e:
        main([str(gds), NAME, "--pin", "A:INPUT"])
    assert e.value.code != 0


# Read by the kit's OpenROAD


def run_openroad(tmp_path: Path, cell_lef_path: Path, cell: str) -> list[str]:
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    tech = Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    assert tech.is_file(), tech
    exe = shutil.which("openroad")
    assert exe, "openroad not on PATH"
    site = tmp_path / "idle_hv_site.lef"
    write_site(site)
    env = dict(os.environ, IDLE_SITE_LEF=str(site), IDLE_CELL_LEF=str(cell_lef_path), IDLE_CELL=cell)
    r = subprocess.run(
        [exe, "-no_init", "-exit", str(CASES / "read_lef.tcl")],
        env=env, capture_output=True, text=True, timeout=10, cwd=tmp_path,
    )
    out = (r.stdout + r.stderr).splitlines()
    assert r.returncode == 0, "\n".join(out)
    return out


def openroad_problems(lines: list[str]) -> list[str]:
    # Count any warning or error: OpenROAD's LEF messages do not always name the file
    return [s for s in lines if "[ERROR" in s or "[WARNING" in s or s.startswith("Error")]


def test_openroad_reads_our_lef(tmp_path, gds):
    lef = tmp_path / f"{NAME}.lef"
    write_cell_lef(lef, gds, NAME, PINS, "CORE")
    out = run_openroad(tmp_path, lef, NAME)
    assert openroad_problems(out) == []
    assert f"MASTER {NAME} 1440 5880 idle_hv CORE" in out
    assert [s for s in out if s.startswith("MTERM")] == [
        "MTERM A INPUT SIGNAL NONE 2",
        "MTERM Y OUTPUT SIGNAL NONE 1",
        "MTERM VDD INOUT POWER ABUTMENT 1",
        "MTERM VINT INOUT POWER ABUTMENT 1",
        "MTERM VSS INOUT GROUND ABUTMENT 2",
    ]
    assert "OBS 2" in out


def test_openroad_check_sees_a_bad_lef(tmp_path, gds):
    # Give the LEF a layer and a site the kit lacks; the check must report both
    lef = tmp_path / "bad.lef"
    good = lef_library([cell_lef(gds, NAME, PINS, "CORE")])
    lef.write_text(good.replace("LAYER Metal2", "LAYER nokit_metal").replace("SITE idle_hv", "SITE nokit_site"))
    pdk = os.environ.get("PDK_ROOT")
    assert pdk
    site = tmp_path / "s.lef"
    write_site(site)
    env = dict(os.environ, IDLE_SITE_LEF=str(site), IDLE_CELL_LEF=str(lef), IDLE_CELL=NAME)
    r = subprocess.run(
        [shutil.which("openroad") or "openroad", "-no_init", "-exit", str(CASES / "read_lef.tcl")],
        env=env, capture_output=True, text=True, timeout=10, cwd=tmp_path,
    )
    problems = openroad_problems((r.stdout + r.stderr).splitlines())
    assert any("nokit_metal" in s for s in problems)
    assert any("nokit_site" in s for s in problems)
