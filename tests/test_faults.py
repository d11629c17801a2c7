"""Planted fault tests."""

from __future__ import annotations

import shutil
import subprocess
import sys
import tomllib
from functools import cache
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(Path(__file__).resolve().parent))

from benchrun import BenchError, follows_failure, parse_figures, run_deck  # noqa: E402

BENCH = ROOT / "benches" / "conv_ifsb_x1.sp"
SCHEMATIC = ROOT / "cells" / "ifsb_x1.spice"
PATCH = ROOT / "tests" / "faults" / "vint_vext_swapped.patch"
CONFIG = ROOT / "signoff" / "idle_swing.toml"
LIMITS = ROOT / "signoff" / "idle_swing.limits.toml"
STAND_INS = ROOT / "tests" / "cases" / "conv"

FAULT = "vint_vext_swapped"
ROW = "ifsb_x1_vout_err"
TYPICAL = "typ_1p20V_3p30V_25C"

# The bench's delay measures, and the figures that rest on them
DELAY_MEASURES = ("out_100_after_rise", "out_100_after_fall", "out_1p_after_rise", "out_1p_after_fall")
DELAY_FIGURES = ("tp_100f", "tp_1p", "dpp_100f", "dpp_1p")
MAY_FAIL = DELAY_MEASURES + DELAY_FIGURES

# The output at each hold end, and the error that the bench makes of them
HOLD_ENDS = ["x_100_lo", "x_100_hi", "x_1p_lo", "x_1p_hi"]
NAMES = ["vout_err_mv", *HOLD_ENDS]

STUCK_TOL_V = 0.001  # V: X within 1 mV of 0 V at each hold end
ERROR_TOL_MV = 3.0  # mV: vout_err_mv within 3 mV of V_ext
TIMEOUT_S = 300.0  # one schematic run takes about 40 s on one thread


def row(name: str) -> dict:
    """The [[spec]] row `name` of the limits file."""
    rows = [spec for spec in tomllib.loads(LIMITS.read_text())["spec"] if spec["name"] == name]
    assert len(rows) == 1, f"{LIMITS.name} has {len(rows)} rows named {name}"
    return rows[0]


def corner(name: str) -> dict:
    """The run_deck keywords of the [[corner]] `name` of the limits file."""
    corners = [c for c in tomllib.loads(LIMITS.read_text())["corner"] if c["name"] == name]
    assert len(corners) == 1, f"{LIMITS.name} has {len(corners)} corners named {name}"
    c = corners[0]
    return dict(process=c["process"], vdd=c["vdd"], temp=c["temp"], params=dict(c["params"]))


def subckt_ports(netlist: str, cell: str) -> list[str]:
    """The ports on the .subckt line of `cell`."""
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            return words[2:]
    raise AssertionError(f"no .subckt {cell}")


def apply_patch(patch: Path, folder: Path) -> Path:
    """Copy the schematic into `folder` as cells/ifsb_x1.spice and apply `patch` there."""
    program = shutil.which("patch")
    assert program, "the patch program is not installed"
    (folder / "cells").mkdir()
    shutil.copy(SCHEMATIC, folder / "cells" / SCHEMATIC.name)

    # Refuse fuzz: a hunk placed by guesswork could plant another fault
    done = subprocess.run(
        [program, "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(patch)],
        cwd=folder, capture_output=True, text=True,
    )
    print(done.stdout.strip())
    assert done.returncode == 0, f"{patch.name} does not apply:\n{done.stdout}{done.stderr}"
    assert "offset" not in done.stdout and "fuzz" not in done.stdout, done.stdout
    return folder / "cells" / SCHEMATIC.name


@cache
def bench_figures(netlist: str) -> dict[str, float]:
    """The figures of conv_ifsb_x1 at the typical corner on `netlist`; the delay may fail."""
    print(f"running {BENCH.name} at {TYPICAL} on {netlist}")
    return run_deck(BENCH, Path(netlist), names=NAMES, may_fail=MAY_FAIL, timeout=TIMEOUT_S,
                    **corner(TYPICAL))


@pytest.fixture(scope="module")
def faulty_schematic(tmp_path_factory) -> Path:
    return apply_patch(PATCH, tmp_path_factory.mktemp(FAULT))


# 1. The planted fault and its entry

def test_patch_says_it_is_deliberate():
    first = PATCH.read_text().splitlines()[0]
    print(first)
    assert first.lower().startswith("deliberate test bug")


def test_patch_swaps_vint_and_vdd(faulty_schematic):
    clean = subckt_ports(SCHEMATIC.read_text(), "ifsb_x1")
    faulty = subckt_ports(faulty_schematic.read_text(), "ifsb_x1")
    print(f"clean {clean}, patched {faulty}")
    assert clean == ["A", "X", "VDD", "VINT", "VSS"]
    assert faulty == ["A", "X", "VINT", "VDD", "VSS"]


def test_fault_entry_names_the_output_error_row():
    entries = [f for f in tomllib.loads(CONFIG.read_text())["fault"] if f.get("name") == FAULT]
    assert len(entries) == 1, f"{CONFIG.name} has {len(entries)} [[fault]] entries named {FAULT}"
    entry = entries[0]
    print(entry)
    assert ROOT / entry["patch"] == PATCH
    assert entry["fails"] == f"spec:{ROW}"
    assert row(ROW)["figure"] == "conv_ifsb_x1.vout_err_mv"


# 2. The output error on the schematic, with and without the fault

def test_swapped_supplies_leave_the_output_at_0_v(faulty_schematic):
    """The output stays at 0 V through both holds; after the high hold it misses V_ext by all of V_ext."""
    figures = bench_figures(str(faulty_schematic))
    for name in HOLD_ENDS:
        print(f"{name} = {figures[name]:.3g} V")
        assert abs(figures[name]) < STUCK_TOL_V, (name, figures[name])

    # The delay measures find no crossing of V_ext/2
    for name in DELAY_FIGURES:
        assert name not in figures, (name, figures.get(name))

    vdd = corner(TYPICAL)["vdd"]
    limit = row(ROW)["max"]
    print(f"vout_err_mv = {figures['vout_err_mv']:.6g}, hand {1000 * vdd:.6g}, limit {limit}")
    assert figures["vout_err_mv"] == pytest.approx(1000 * vdd, abs=ERROR_TOL_MV)
    assert figures["vout_err_mv"] > limit


def test_clean_schematic_meets_the_output_error_row():
    """The same run without the fault: X reaches both rails, so the row holds."""
    figures = bench_figures(str(SCHEMATIC))
    limit = row(ROW)["max"]
    print(f"vout_err_mv = {figures['vout_err_mv']:.6g}, limit {limit}")
    assert 0.0 <= figures["vout_err_mv"] < limit
    for name in DELAY_FIGURES:
        assert name in figures, name


# 3. Failed measures that a run may allow

def never_switches(**keywords) -> dict[str, float]:
    """conv_ifsb_x1 at the typical corner on stand-ins whose output stays at 0 V."""
    return run_deck(BENCH, STAND_INS / "never_switches.spice", **corner(TYPICAL), **keywords)


def test_failed_delay_measures_raise_by_default():
    with pytest.raises(BenchError, match="after_rise") as caught:
        never_switches(names=NAMES)
    print(str(caught.value)[:160])


def test_allowed_delay_measures_leave_the_output_error():
    """X on 1 kohm to VSS: it misses V_ext by all of V_ext after the high hold."""
    figures = never_switches(names=NAMES, may_fail=MAY_FAIL)
    vdd = corner(TYPICAL)["vdd"]
    print(f"vout_err_mv = {figures['vout_err_mv']:.6g}, hand {1000 * vdd:.6g}")
    assert figures["vout_err_mv"] == pytest.approx(1000 * vdd, abs=1.0)
    for name in MAY_FAIL:
        assert name not in figures, name


def test_allowed_measure_still_fails_a_required_figure():
    with pytest.raises(BenchError, match="printed no tp_100f"):
        never_switches(names=[*NAMES, "tp_100f"], may_fail=MAY_FAIL)


@pytest.mark.parametrize(
    "may_fail",
    [
        # Leave out the figures that rest on the measures
        DELAY_MEASURES,
        # Leave out the measures of the 1 pF load
        ("out_100_after_rise", "out_100_after_fall", *DELAY_FIGURES),
    ],
)
def test_unlisted_failure_still_raises(may_fail):
    with pytest.raises(BenchError, match="ngspice error") as caught:
        never_switches(names=NAMES, may_fail=may_fail)
    print(str(caught.value)[:160])


def test_allowed_measure_does_not_excuse_a_garbled_cell():
    with pytest.raises(BenchError, match=r"(?i)syntax error"):
        run_deck(BENCH, STAND_INS / "bad_element.spice", names=NAMES, may_fail=MAY_FAIL,
                 **corner(TYPICAL))


# Lines as ngspice 45 prints them for the failed measures never and late, a let and an echo
FAILED_LINES = [
    ("Error: measure  never  when(WHEN) : out of interval", "never"),
    ("Error: measure  late  find(AT) : out of interval", "late"),
    ('Error: RHS "never * 2" invalid', "never"),
    ("Error: &never: no such variable.", "never"),
]


@pytest.mark.parametrize("line, name", FAILED_LINES)
def test_failure_line_is_allowed_only_for_its_name(line, name):
    assert follows_failure(line, [name])
    assert follows_failure(line, [name.upper()])
    assert not follows_failure(line, [])
    assert not follows_failure(line, ["other"])


@pytest.mark.parametrize(
    "line",
    [
        # A misspelt probe is no failed search
        "Error: measure  typo  when(WHEN) : no such vector as 'v(nosuch)'",
        "Error: unknown subckt: xdut_100 a x_100 vdd_100 vint_100 0 ifsb_x1",
        "Error: RHS \"\" invalid",
        "Error: &nevermore: no such variable.",
    ],
)
def test_other_error_lines_are_never_allowed(line):
    assert not follows_failure(line, ["typo", "never", "ifsb_x1"])


def test_empty_figure_is_left_out_only_if_allowed():
    output = "tp_100f = \nvout_err_mv = 3300\n"
    assert parse_figures(output, ["tp_100f"]) == {"vout_err_mv": 3300.0}
    with pytest.raises(BenchError, match="cannot parse"):
        parse_figures(output)
    with pytest.raises(BenchError, match="cannot parse"):
        parse_figures(output, ["vout_err_mv"])


@pytest.mark.parametrize("value", ["nan", "inf", "failed", "1.0 garbage"])
def test_allowed_figure_must_still_be_a_finite_number(value):
    with pytest.raises(BenchError):
        parse_figures(f"tp_100f = {value}\n", ["tp_100f"])
