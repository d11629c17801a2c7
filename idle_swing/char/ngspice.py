"""ngspice runner."""
from __future__ import annotations

import os
import re
import resource
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from idle_swing.kit import KIT

DONE = "idle_swing: deck done"

# Lines that void a run; ngspice exits 0 after most of them in batch mode
_FATAL = [
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"\berror\s*:", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"is not available or has zero length", re.IGNORECASE),
    re.compile(r"no such command", re.IGNORECASE),
    re.compile(r"\bmeasure\b.*\bfailed\b", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
]

# Hold the kit's OSDI models to one thread; without this line they take two, whatever
# OMP_NUM_THREADS says
THREADS = "set num_threads=1"
_THREADS = re.compile(r"^set\s+num_threads\s*=\s*1$", re.IGNORECASE)

# Control commands that start an analysis, and with it the OSDI models
_ANALYSES = {"ac", "dc", "disto", "noise", "op", "pss", "pz", "run", "sens", "sp", "tf", "tran"}


class SimulationError(RuntimeError):
    """An ngspice run that did not finish cleanly; the message names the run folder."""


@dataclass(frozen=True)
class Run:
    folder: Path
    output: str
    cpu_seconds: float


def pdk_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / KIT).is_dir():
        raise SimulationError(f"{root / KIT}: the kit is not installed")
    return root


def check_output(output: str, folder: Path) -> None:
    """Raise on a fatal line or on a missing end marker."""
    for number, line in enumerate(output.splitlines(), 1):
        for pattern in _FATAL:
            if pattern.search(line):
                raise SimulationError(f"{folder}: ngspice line {number}: {line.strip()}")
    if DONE not in output:
        raise SimulationError(f"{folder}: ngspice output ends before '{DONE}' (truncated run)")


def check_threads(deck: str, source: Path | str) -> None:
    """Raise unless the deck's control block sets one thread before its first analysis.

    In batch mode ngspice runs the control block before the deck's dot analyses, so the line
    also covers `.dc` and `.tran`. Comment lines do not count; any other num_threads line fails.
    """
    fix = f"put '{THREADS}' at the top of the .control block"
    control = False
    opened = 0
    found = False
    for number, line in enumerate(deck.splitlines(), 1):
        text = line.strip()
        word = text.split()[0].lower() if text else ""

        # Track the control block
        if word == ".control":
            control, opened = True, number
            continue
        if word == ".endc":
            control = False
            continue
        if not control or not text or text.startswith("*"):
            continue

        # Take the line itself; refuse any other setting
        if _THREADS.match(text):
            found = True
            continue
        if "num_threads" in text.lower():
            raise SimulationError(f"{source}: deck line {number} sets another thread count: {text!r}; {fix}")
        if word in _ANALYSES and not found:
            raise SimulationError(f"{source}: deck line {number} runs '{text}' before '{THREADS}'; {fix}")

    # Refuse an open, a missing or a short control block
    if control:
        raise SimulationError(f"{source}: the .control block at deck line {opened} has no .endc")
    if not opened:
        raise SimulationError(f"{source}: the deck has no .control block; add one with '{THREADS}' at its top")
    if not found:
        raise SimulationError(f"{source}: the deck's .control block lacks '{THREADS}'; {fix}")


def run(deck: str, folder: Path, name: str = "run", timeout: float = 1800.0) -> Run:
    """Run one deck in batch mode in its own folder.

    The deck's control block must hold `set num_threads=1` before its first analysis, or the run
    is refused before ngspice starts. It must end with `echo "idle_swing: deck done"`; without
    that line the run counts as truncated.
    """
    check_threads(deck, folder)

    executable = shutil.which("ngspice")
    if executable is None:
        raise SimulationError("ngspice is not on PATH")
    root = pdk_root()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)

    # Copy the kit's .spiceinit, which loads the PSP models
    shutil.copyfile(root / KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")

    # Set the kit name; the shell's PDK may name another kit
    env = dict(os.environ, PDK=KIT, PDK_ROOT=str(root), OMP_NUM_THREADS="1")

    # Run and count the child's CPU time
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run([executable, "-b", f"{name}.sp"], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder}: ngspice ran past {timeout:.0f} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)

    # Fail on an exit code, a fatal line or a truncated log
    if result.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exited with {result.returncode}")
    check_output(output, folder)
    return Run(folder, output, cpu)
