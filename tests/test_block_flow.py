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
CONDITIONAL = re.compile(r"^(ifndef|ifdef|ifeq|ifneq|else|endif)\b|^\$\(error ")


def our_values(paths: list[Path]) -> dict[str, str]:
    """Each variable that our config files set, with $(PLATFORM_DIR) and $(PROJECT_ROOT) put in."""
    values = {}
    for path in paths:
        for number, line in enumerate(path.read_text().splitlines(), 1):
            line = line.strip()
            if not line or line.startswith("#") or CONDITIONAL.match(line):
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


# Count hv_block.v by hand: one of each converter, 16 bus inverters and 32 in the strobe's chain, one
# buffer, and one tie cell for each bit of the code 8'b0101_1010
CONVERTERS = ["ifsi_x1", "ifsb_x1", "isi_basic_x1", "isi_acc_x1"]
HAND_COUNTS = {"hv_inv_x1": 16 + 32, "hv_buf_x4": 1, "hv_tiehi": 4, "hv_tielo": 4, **{cell: 1 for cell in CONVERTERS}}


def test_logic_cell_counts_are_the_netlists(block_figures):
    netlist = (ROOT / "build" / "block" / "6_final.v").read_text()
    written = {}
    for cell in re.findall(r"^\s*((?:hv|ifs|isi)\w+)\s+\S+\s*\(", netlist, re.MULTILINE):
        written[cell] = written.get(cell, 0) + 1
    reported = {name.removeprefix("cells_"): int(count) for name, count in block_figures.items()
                if name.startswith("cells_") and not name.startswith(("cells_hv_fill_", "cells_hv_tap"))}
    print(f"hand {HAND_COUNTS}, netlist {written}, report {reported}")
    assert written == HAND_COUNTS
    assert reported == HAND_COUNTS


def test_each_constant_output_has_a_tie_cell_of_its_own():
    result = subprocess.run(["openroad", "-python", "-exit", str(CASES / "tie_drivers.py"), str(ODB)],
                            capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    drivers = dict(re.findall(r"^(code\[\d\]) = (\S+)$", result.stdout, re.MULTILINE))
    assert sorted(drivers) == [f"code[{bit}]" for bit in range(8)]
    masters = dict(re.findall(r"^(\S+) is (hv_\w+)$", result.stdout, re.MULTILINE))
    assert len(set(drivers.values())) == 8
    assert all(masters[driver] in ("hv_tiehi", "hv_tielo") for driver in drivers.values())

    # Read the code 8'b0101_1010 from its tie cells
    value = sum(1 << bit for bit in range(8) if masters[drivers[f"code[{bit}]"]] == "hv_tiehi")
    assert value == 0b0101_1010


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

BRIDGES = ROOT / "flow" / "platform" / "bridges.tcl"
M2_SPACE_NM = 210                 # M2.b, which the check reads from the technology LEF


def clash_case(case: str, prefix: str, check: Path, **settings) -> subprocess.CompletedProcess:
    """A check of flow/platform on the routed block, changed as settings ask, through its case script."""
    if not ODB.exists():
        pytest.fail(f"{ODB.relative_to(ROOT)} is missing: run make first")
    env = dict(os.environ, **{f"{prefix}_ODB": str(ODB), f"{prefix}_CHECK": str(check)},
               **{f"{prefix}_{name.upper()}": str(value) for name, value in settings.items()})
    result = subprocess.run(["openroad", "-no_init", "-exit", str(CASES / case)],
                            env=env, capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    return result


def clashes(result: subprocess.CompletedProcess) -> int:
    found = re.findall(r"^clashes = (\d+)$", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and len(found) == 1, result.stdout + result.stderr
    return int(found[0])


def bridge_check(**settings) -> subprocess.CompletedProcess:
    """The bridge check on the routed block, a tap moved or turned as settings ask."""
    return clash_case("bridge_clash.tcl", "BRIDGE", BRIDGES, **settings)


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


# Metal4 stripes of different supplies ------------------------------------------------------------------

STRIPES = ROOT / "flow" / "platform" / "stripes.tcl"
M4_WIDE_SPACE_NM = 240            # Metal4 SPACINGTABLE, width over 0.39 um and run over 1 um


def stripe_check(**settings) -> subprocess.CompletedProcess:
    """The stripe check on the routed block, with one more VINT stripe where settings put it."""
    return clash_case("stripe_clash.tcl", "STRIPE", STRIPES, **settings)


def test_the_routed_block_has_no_stripes_too_close():
    result = stripe_check()
    assert clashes(result) == 0
    stripes = re.search(r"Metal4 stripes: (\d+) of (\d+) nets", result.stdout)
    assert stripes and int(stripes.group(1)) >= 9 and int(stripes.group(2)) == 3


# Add the stripe on the side away from the other supply of the group: VDD's right holds VINT, VSS's left
# holds the last group's VINT
SIDES = {"VDD": "right", "VSS": "left"}


@pytest.mark.parametrize("net", ["VDD", "VSS"])
def test_a_vint_stripe_at_the_spacing_passes(net):
    assert clashes(stripe_check(net=net, side=SIDES[net], gap=M4_WIDE_SPACE_NM)) == 0


@pytest.mark.parametrize("net", ["VDD", "VSS"])
def test_a_vint_stripe_one_step_inside_the_spacing_fails_and_names_both_nets(net):
    result = stripe_check(net=net, side=SIDES[net], gap=M4_WIDE_SPACE_NM - 5)
    assert clashes(result) == 1
    assert re.search(rf"^{net} and VINT Metal4 stripes 0\.235 um apart at \(", result.stdout, re.MULTILINE)


def test_a_vint_stripe_over_another_supply_fails():
    result = stripe_check(net="VDD", side="right", gap=-500)
    assert clashes(result) >= 1
    assert "VDD and VINT Metal4 stripes overlap at (" in result.stdout


def test_a_block_with_one_supply_on_metal4_fails():
    result = stripe_check(only="VDD")
    assert result.returncode != 0
    assert "Metal4 stripes of 1 supply nets" in result.stdout + result.stderr


# The platform's grid laid again on the tapped floorplan -----------------------------------------------

TAPPED = ROOT / "build" / "block" / "work" / "results" / "idle_hv" / "hv_block" / "base" / "2_3_floorplan_tapcell.odb"


def lay_grid(spacing: str) -> subprocess.CompletedProcess:
    """pdn.tcl, pdngen and vint.tcl on hv_block's tapped floorplan with the block's stripes at `spacing` um."""
    if not TAPPED.exists():
        pytest.fail(f"{TAPPED.relative_to(ROOT)} is missing: run make first")
    flow = effective(["STRIPE_WIDTH", "STRIPE_PITCH", "STRIPE_OFFSET", "PDN_TCL", "POST_PDN_TCL"])
    env = dict(os.environ, GRID_ODB=str(TAPPED), STRIPE_SPACING=spacing, **flow)
    result = subprocess.run(["openroad", "-no_init", "-exit", str(CASES / "power_grid.tcl")],
                            env=env, capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    return result


def test_the_grid_with_its_stripes_at_the_spacing_is_laid():
    result = lay_grid("0.24")
    assert result.returncode == 0
    assert "Metal4 stripes: 9 of 3 nets, 0 pairs too close" in result.stdout
    assert "grid laid" in result.stdout


def test_the_grid_with_its_stripes_one_step_inside_the_spacing_stops_the_flow():
    result = lay_grid("0.235")
    assert result.returncode != 0
    assert "PDN-9007" in result.stdout + result.stderr
    assert "grid laid" not in result.stdout
    assert re.search(r"^VDD and VSS Metal4 stripes 0\.235 um apart at \(", result.stdout, re.MULTILINE)
    assert re.search(r"^VDD and VINT Metal4 stripes 0\.235 um apart at \(", result.stdout, re.MULTILINE)


# The converters' V_int inputs ----------------------------------------------------------------------------

FINAL = ROOT / "build" / "block" / "6_final.v"
SLOW_LIBERTY = ROOT / "lib" / "idle_swing_slow_1p08V_3p00V_125C.lib"


def vint_check(netlist: Path) -> subprocess.CompletedProcess:
    result = subprocess.run([sys.executable, "-m", "idle_swing.vint_ports", str(netlist), str(SLOW_LIBERTY)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


def test_each_converter_takes_its_v_int_port_straight():
    if not FINAL.exists():
        pytest.fail(f"{FINAL.relative_to(ROOT)} is missing: run make first")
    result = vint_check(FINAL)
    assert result.returncode == 0
    for bit, cell in enumerate(CONVERTERS):
        assert f"lift_{bit} ({cell}): A from input port low[{bit}]" in result.stdout
    assert "4 V_int inputs of level shifters in hv_block, 0 faults" in result.stdout


def test_a_buffer_put_in_on_a_v_int_port_fails(tmp_path):
    text = FINAL.read_text()
    connection = re.search(r"(ifsi_x1 lift_0 \(\.A\()low\[0\](\))", text)
    assert connection, "no ifsi_x1 lift_0 with A on low[0] in the final netlist"
    buffered = text.replace(connection.group(0), connection.group(1) + "buffered_low" + connection.group(2), 1)
    buffered = buffered.replace(" wire ", " wire buffered_low;\n wire ", 1)
    buffered = buffered.replace("endmodule", " hv_buf_x4 planted_buffer (.A(low[0]),\n    .X(buffered_low));\nendmodule", 1)
    netlist = tmp_path / "6_final.v"
    netlist.write_text(buffered)
    result = vint_check(netlist)
    assert result.returncode == 1
    assert "FAULT lift_0 (ifsi_x1): A is on buffered_low, which is no input port of hv_block" in result.stdout


def test_the_v_int_nets_are_dont_touch():
    result = subprocess.run(["openroad", "-python", "-exit", str(CASES / "vint_nets.py"), str(ODB)],
                            capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    marked = dict(re.findall(r"^(low\[\d\]) dont_touch = (\w+)$", result.stdout, re.MULTILINE))
    assert marked == {f"low[{bit}]": "True" for bit in range(4)}
