"""Routed block flow tests."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from idle_swing import ROOT

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CASES = ROOT / "tests" / "cases" / "block"
CONFIGS = [ROOT / "flow" / "platform" / "config.mk", ROOT / "flow" / "block" / "config.mk"]
PLATFORM_FOLDER = ROOT / "build" / "platform" / "idle_hv"
ODB = ROOT / "build" / "block" / "6_final.odb"
ROUTE_LOG = ROOT / "build" / "block" / "work" / "logs" / "idle_hv" / "hv_block" / "base" / "5_2_route.log"
REPORT = ROOT / "flow" / "block" / "report.py"

# Variables whose values are make functions, with the value each must take
CELL_LEFS = sorted(p for p in (ROOT / "lef").glob("*.lef") if p.name != "site.lef")
DERIVED = {
    "LIBRARY_CELLS": " ".join(p.stem for p in CELL_LEFS),
    "ADDITIONAL_LEFS": " ".join(str(p) for p in CELL_LEFS),
    "GDS_FILES": " ".join(str(ROOT / "build" / "gds" / f"{p.stem}.gds") for p in CELL_LEFS),
    "PROJECT_ROOT": str(ROOT),
}
ASSIGNMENT = re.compile(r"^export\s+(\w+)\s*(\?=|:=|\+=|=)\s*(.*)$")


def our_values(paths: list[Path]) -> dict[str, str]:
    """Each variable that our config files set, with $(PLATFORM_DIR) and $(PROJECT_ROOT) put in."""
    values = {}
    for path in paths:
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if not line.strip() or line.startswith("#"):
                continue
            match = ASSIGNMENT.match(line)
            if not match:
                raise ValueError(f"{path.name}:{number}: unread line: {line}")
            name, _, value = match.groups()
            if name in DERIVED:
                values[name] = DERIVED[name]
                continue
            value = value.replace("$(PLATFORM_DIR)", str(PLATFORM_FOLDER)).replace("$(PROJECT_ROOT)", str(ROOT))
            if "$(" in value:
                raise ValueError(f"{path.name}:{number}: a make function with no expected value: {line}")
            values[name] = value
    return values


def effective(names: list[str], config: Path | None = None) -> dict[str, str]:
    """Values that the flow's own `make print-VAR` gives."""
    if config is None:
        command = ["make", "--no-print-directory", "-C", str(ROOT), "print-block", f"VARIABLES={' '.join(names)}"]
    else:
        command = ["make", "--no-print-directory", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={config}",
                   *(f"print-{name}" for name in names)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    printed = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(":")
        if separator and name in names:
            printed[name] = " ".join(value.split())
    assert sorted(printed) == sorted(names), result.stdout
    return printed


def test_the_flow_takes_every_value_that_we_set():
    ours = our_values(CONFIGS)
    print(f"comparing {len(ours)} variables")
    flow = effective(sorted(ours))
    differ = {name: (ours[name], flow[name]) for name in ours if " ".join(ours[name].split()) != flow[name]}
    assert not differ, differ


def test_the_kit_platform_overrides_the_design():
    flow = effective(["PLACE_SITE", "TIEHI_CELL_AND_PORT", "MIN_BUF_CELL_AND_PORTS", "ABC_DRIVER_CELL"],
                     CASES / "kit_platform.mk")
    print(flow)
    assert flow["PLACE_SITE"] == "CoreSite"
    assert flow["TIEHI_CELL_AND_PORT"] == "sg13g2_tiehi L_HI"
    assert flow["MIN_BUF_CELL_AND_PORTS"] == "sg13g2_buf_1 A X"
    assert flow["ABC_DRIVER_CELL"] == "sg13g2_buf_4"


def test_an_unread_config_line_fails(tmp_path):
    config = tmp_path / "config.mk"
    config.write_text("export PLACE_SITE idle_hv\n")
    with pytest.raises(ValueError, match="unread line"):
        our_values([config])


def test_a_make_function_without_an_expected_value_fails(tmp_path):
    config = tmp_path / "config.mk"
    config.write_text("export FILL_CELLS = $(wildcard hv_fill_*)\n")
    with pytest.raises(ValueError, match="no expected value"):
        our_values([config])


# Block figures ------------------------------------------------------------------------------------

def report(odb: Path) -> subprocess.CompletedProcess:
    return subprocess.run(["openroad", "-python", "-exit", str(REPORT), str(odb)],
                          capture_output=True, text=True, timeout=120)


def figures(text: str) -> dict[str, str]:
    out = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            out[name.strip()] = value.strip()
    return out


def lef_size(cell: str) -> tuple[float, float]:
    match = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", (ROOT / "lef" / f"{cell}.lef").read_text())
    return float(match.group(1)), float(match.group(2))


@pytest.fixture(scope="module")
def block_figures():
    if not ODB.exists():
        pytest.fail(f"{ODB.relative_to(ROOT)} is missing: run make first")
    result = report(ODB)
    assert result.returncode == 0, result.stderr
    print(result.stdout)
    return figures(result.stdout)


def test_utilisation_is_the_hand_sum_of_the_cell_areas(block_figures):
    placed = 0.0
    for name, count in block_figures.items():
        if name.startswith("cells_") and not name.startswith("cells_hv_fill_"):
            width, height = lef_size(name.removeprefix("cells_"))
            placed += int(count) * width * height
    core = float(block_figures["core_um2"])
    hand = 100.0 * placed / core
    print(f"hand utilisation = {hand:.2f} %, report {block_figures['utilisation_percent']} %")
    assert abs(float(block_figures["utilisation_percent"]) - hand) < 0.1


def test_logic_cell_counts_are_the_netlists(block_figures):
    netlist = (ROOT / "flow" / "block" / "hv_block.v").read_text()
    written = {}
    for cell in re.findall(r"^\s*(hv_\w+)\s+\w+\s*\(", netlist, re.MULTILINE):
        written[cell] = written.get(cell, 0) + 1
    reported = {name.removeprefix("cells_"): int(count) for name, count in block_figures.items()
                if name.startswith("cells_") and name.removeprefix("cells_") in written}
    print(f"netlist {written}, report {reported}")
    assert reported == written


def test_wire_length_agrees_with_the_router(block_figures):
    match = re.findall(r"Total wire length = ([\d.]+) um", ROUTE_LOG.read_text())
    assert match, f"no wire length in {ROUTE_LOG.name}"
    router = float(match[-1])
    ours = float(block_figures["wire_um"])
    print(f"router {router} um, report {ours} um")
    assert abs(ours - router) <= 0.02 * router


@pytest.mark.parametrize("odb", [CASES / "missing.odb", CASES / "garbled_odb.txt"], ids=["missing", "garbled"])
def test_the_report_refuses_a_bad_database(odb):
    result = report(odb)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert not figures(result.stdout)


# VSS vias against the taps' VINT bridges ----------------------------------------------------------------

BRIDGES = ROOT / "flow" / "block" / "bridges.tcl"
M2_SPACE_NM = 210                 # M2.b, which the check reads from the technology LEF


def bridge_check(**settings) -> subprocess.CompletedProcess:
    """The bridge check on the routed block, a tap moved or turned as settings ask."""
    if not ODB.exists():
        pytest.fail(f"{ODB.relative_to(ROOT)} is missing: run make first")
    env = dict(os.environ, BRIDGE_ODB=str(ODB), BRIDGE_CHECK=str(BRIDGES),
               **{f"BRIDGE_{name.upper()}": str(value) for name, value in settings.items()})
    result = subprocess.run(["openroad", "-no_init", "-exit", str(CASES / "bridge_clash.tcl")],
                            env=env, capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    return result


def clashes(result: subprocess.CompletedProcess) -> int:
    found = re.findall(r"^clashes = (\d+)$", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and len(found) == 1, result.stdout + result.stderr
    return int(found[0])


def test_no_vss_via_comes_near_a_bridge_in_the_routed_block():
    result = bridge_check()
    assert clashes(result) == 0
    taps = re.search(r"VINT bridges: (\d+) taps against (\d+) VSS vias", result.stdout)
    assert taps and int(taps.group(1)) > 0 and int(taps.group(2)) > 0


def test_a_bridge_one_step_inside_the_spacing_of_a_vss_via_fails():
    assert clashes(bridge_check(gap=M2_SPACE_NM - 5)) == 1


def test_a_bridge_at_the_spacing_of_a_vss_via_passes():
    assert clashes(bridge_check(gap=M2_SPACE_NM)) == 0


def test_a_tap_turned_out_of_its_row_fails():
    result = bridge_check(orient="R90")
    assert result.returncode != 0
    assert "orientation R90; taps stand R0 or MX" in result.stdout + result.stderr
