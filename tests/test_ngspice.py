"""ngspice runner tests."""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from idle_swing.char import ngspice
from idle_swing.char.ngspice import SimulationError

FOLDER = Path("run")
CASES = Path(__file__).parent / "cases" / "ngspice"

# Take a clean leakage run's output as ngspice-45 prints it
CLEAN = """
Note: No compatibility mode selected!


Circuit: * hv_inv_x1 leakage at typ_1p20v_3p30v_25c

state 0
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
 Reference value :  0.00000e+00
No. of Data Rows : 1
i(vvdd) = -1.19134e-13
i(vvint) = 0.000000e+00
i(vvss) = 1.191369e-13
idle_swing: deck done
Note: Simulation executed from .control section
"""

DIVIDER = """* Resistor divider
v1 in 0 2
r1 in mid 1k
r2 mid 0 1k
.control
set num_threads=1
op
print v(mid)
echo "idle_swing: deck done"
.endc
.end
"""


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


# Output check

def test_check_output_clean():
    print("ngspice: clean output with the end marker passes")
    ngspice.check_output(CLEAN, FOLDER)


@pytest.mark.parametrize("case, line", [
    ("error line", "Error: no such vector v(nothere)"),
    ("error at line start", "ERROR: fatal error in ngspice, exit(1)"),
    ("timestep", "doAnalyses: TRAN:  Timestep too small; time = 1.23e-10, timestep = 1.25e-22: trouble with node \"y\""),
    ("aborted", "tran simulation(s) aborted"),
    ("measure", "Error: measure  tx  when(WHEN) : out of interval"),
    ("model", "could not find a valid modelname"),
])
def test_check_output_fatal_line(case, line):
    output = CLEAN.replace("No. of Data Rows : 1", f"No. of Data Rows : 1\n{line}")
    print(f"ngspice: {case} must raise")
    with pytest.raises(SimulationError, match="ngspice line 1[0-9]"):
        ngspice.check_output(output, FOLDER)


def test_check_output_truncated():
    output = CLEAN.split("i(vvint)")[0]
    print("ngspice: output cut before the end marker must raise")
    with pytest.raises(SimulationError, match="truncated run"):
        ngspice.check_output(output, FOLDER)
    with pytest.raises(SimulationError, match="truncated run"):
        ngspice.check_output("", FOLDER)


@pytest.mark.parametrize("line", [
    "Warning from checkvalid: vector i(vvint) is not available or has zero length.",
    "prnt: no such command available in ngspice",
])
def test_check_output_missing_vector_and_unknown_command(line):
    output = CLEAN.replace("idle_swing: deck done", f"{line}\nidle_swing: deck done")
    print(f"ngspice: {line!r} must raise")
    with pytest.raises(SimulationError):
        ngspice.check_output(output, FOLDER)


# Thread check

# Decks the check refuses, each with the start of its message after the source
REFUSED = [
    ("no_threads.sp", "deck line 6 runs 'op' before 'set num_threads=1'"),
    ("comment_only.sp", "deck line 7 runs 'op' before 'set num_threads=1'"),
    ("after_analysis.sp", "deck line 6 runs 'op' before 'set num_threads=1'"),
    ("two_threads.sp", "deck line 6 sets another thread count: 'set num_threads=2'"),
    ("reset_threads.sp", "deck line 7 sets another thread count: 'set num_threads=2'"),
    ("unset_threads.sp", "deck line 7 sets another thread count: 'unset num_threads'"),
    ("before_control.sp", "deck line 7 runs 'op' before 'set num_threads=1'"),
    ("late_run.sp", "deck line 7 runs 'run' before 'set num_threads=1'"),
    ("two_blocks.sp", "deck line 6 runs 'op' before 'set num_threads=1'"),
    ("no_control.sp", "the deck has no .control block"),
    ("no_analysis.sp", "the deck's .control block lacks 'set num_threads=1'"),
    ("unterminated.sp", "the .control block at deck line 5 has no .endc"),
]


@pytest.mark.parametrize("name, message", REFUSED)
def test_check_threads_refuses(name, message):
    path = CASES / name
    print(f"ngspice: {name} must be refused with {message!r}")
    with pytest.raises(SimulationError) as caught:
        ngspice.check_threads(path.read_text(), path)
    assert str(caught.value).startswith(f"{path}: {message}")
    assert ngspice.THREADS in str(caught.value) or "no .endc" in str(caught.value)


@pytest.mark.parametrize("deck", ["", "* title only\n", "\n\n"])
def test_check_threads_refuses_an_empty_deck(deck):
    print(f"ngspice: deck {deck!r} must be refused")
    with pytest.raises(SimulationError, match="no .control block"):
        ngspice.check_threads(deck, FOLDER)


@pytest.mark.parametrize("name", ["threads_first.sp", "dot_analysis.sp"])
def test_check_threads_passes(name):
    path = CASES / name
    print(f"ngspice: {name} sets one thread before its analysis and passes")
    ngspice.check_threads(path.read_text(), path)


def test_check_threads_passes_the_divider():
    print("ngspice: the divider passes")
    ngspice.check_threads(DIVIDER, FOLDER)


# Real runs

def test_run_divider(tmp_path):
    run = ngspice.run(DIVIDER, tmp_path / "divider")
    print(f"ngspice: divider ran in {run.cpu_seconds:.3f} s")
    assert run.cpu_seconds >= 0
    assert "v(mid) = 1.000000e+00" in run.output
    assert (tmp_path / "divider" / "run.sp").read_text() == DIVIDER
    assert (tmp_path / "divider" / "run.log").read_text() == run.output
    assert (tmp_path / "divider" / ".spiceinit").is_file()


@pytest.mark.parametrize("case, old, new, message, cause", [
    ("syntax error", "r2 mid 0 1k", "r2 mid 0 1k 2k {", "exited with|ngspice line", 'Closing "}" not found'),
    ("unknown model", "r2 mid 0 1k", "m2 mid mid 0 0 no_such_model w=1u l=1u", "exited with|ngspice line",
     "could not find a valid modelname"),
    ("no end marker", 'echo "idle_swing: deck done"\n', "", "truncated run", "v(mid) = 1.000000e+00"),
])
def test_run_bad_deck(tmp_path, case, old, new, message, cause):
    deck = DIVIDER.replace(old, new)
    assert deck != DIVIDER
    print(f"ngspice: deck with {case} must raise")
    with pytest.raises(SimulationError, match=message):
        ngspice.run(deck, tmp_path / "bad")
    assert cause in (tmp_path / "bad" / "run.log").read_text()


@pytest.mark.parametrize("name, message", REFUSED)
def test_run_refuses_a_deck_without_one_thread(tmp_path, monkeypatch, name, message):
    print(f"ngspice: the runner must refuse {name} before ngspice starts")
    folder = tmp_path / name.removesuffix(".sp")

    # Empty PATH: a refusal that reached ngspice would read 'not on PATH' instead
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError) as caught:
        ngspice.run((CASES / name).read_text(), folder)
    assert str(caught.value).startswith(f"{folder}: {message}")
    assert not folder.exists()


def test_run_without_tool_or_kit(tmp_path, monkeypatch):
    print("ngspice: no kit, then no ngspice on PATH, must raise")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError, match="not installed"):
        ngspice.run(DIVIDER, tmp_path / "nokit")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not on PATH"):
        ngspice.run(DIVIDER, tmp_path / "notool")
