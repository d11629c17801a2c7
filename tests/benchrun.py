"""Bench runner for the tests."""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import tempfile
from collections.abc import Iterable
from pathlib import Path

from idle_swing.char.ngspice import SimulationError, check_threads

KIT = "ihp-sg13g2"

# Figure line `name = value`; some .meas kinds add `key= value` pairs (`from= 0 to= 1e-09`)
_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(.*?)\s*$")
_TRAILER = re.compile(r"^(?:[A-Za-z_]+\s*=\s*\S+\s*)*$")
_ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)

# Match ngspice's error lines after a failed measure
# ngspice reports the measure, then each let that reads it, then each echo of a name left undefined
_MEASURE_FAILED = re.compile(r"^\s*error:\s*measure\s+(\w+)\b", re.IGNORECASE)
_NO_SUCH_VECTOR = re.compile(r"no such vector", re.IGNORECASE)
_RHS_INVALID = re.compile(r'^\s*error:\s*rhs\s+"(.*)"\s+invalid\s*$', re.IGNORECASE)
_NO_SUCH_VARIABLE = re.compile(r"^\s*error:\s*&(\w+):\s*no such variable\.?\s*$", re.IGNORECASE)
_WORD = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class BenchError(RuntimeError):
    """The bench did not give a clean set of figures."""


def parse_figures(output: str, may_fail: Iterable[str] = ()) -> dict[str, float]:
    """Read every `name = value` line; raise on a value that is no finite number.

    A name in `may_fail` may print with no value at all, as echo does for an undefined name;
    it is then left out.
    """
    allowed = {name.lower() for name in may_fail}
    figures: dict[str, float] = {}
    for line in output.splitlines():
        m = _FIGURE.match(line)
        if not m:
            continue
        name, rest = m.group(1), m.group(2)

        # Skip an empty value only under a name that may fail
        if not rest and name.lower() in allowed:
            continue
        value_text, _, trailer = rest.partition(" ")
        if not _TRAILER.match(trailer.strip()):
            raise BenchError(f"cannot parse figure line: {line!r}")
        try:
            value = float(value_text)
        except ValueError:
            raise BenchError(f"cannot parse figure line: {line!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is not finite: {line!r}")
        if name in figures and figures[name] != value:
            raise BenchError(f"figure {name} printed twice: {figures[name]} and {value}")
        figures[name] = value
    return figures


def follows_failure(line: str, may_fail: Iterable[str]) -> bool:
    """True for an ngspice error line that reports only a failed measure in `may_fail`.

    That is the measure's own line, a let whose expression reads a name in `may_fail`, and an
    echo of an undefined name in `may_fail`. Every other error line counts.
    """
    allowed = {name.lower() for name in may_fail}

    # Count a measure of a vector that does not exist: a misspelt probe, not a failed search
    if _NO_SUCH_VECTOR.search(line):
        return False
    m = _MEASURE_FAILED.match(line) or _NO_SUCH_VARIABLE.match(line)
    if m:
        return m.group(1).lower() in allowed
    m = _RHS_INVALID.match(line)
    if m:
        return any(word.lower() in allowed for word in _WORD.findall(m.group(1)))
    return False


def _strip_deck(deck_text: str, cell_names: set[str]) -> str:
    """Drop the title line, .lib and .include lines and the deck's copies of the cells."""
    lines = deck_text.splitlines()[1:]
    kept: list[str] = []
    skipping = False
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if skipping:
            if head.startswith(".ends"):
                skipping = False
            continue
        if head == ".subckt" and len(words) > 1 and words[1].lower() in cell_names:
            skipping = True
            continue
        if head in (".lib", ".include", ".inc"):
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def _subckt_names(netlist: str) -> set[str]:
    names = set()
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    return names


def run_deck(
    deck: Path,
    cells: Path,
    *,
    process: str,
    vdd: float,
    temp: float,
    params: dict[str, float],
    names: list[str] | None = None,
    may_fail: Iterable[str] = (),
    timeout: float = 60.0,
) -> dict[str, float]:
    """Run `deck` at one corner with the stand-in cells; raise BenchError on any failure.

    The measures and figures in `may_fail` may fail and go missing, with the error lines that
    ngspice gives for them. Each name in `names` must still print a finite value.
    """
    may_fail = tuple(may_fail)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise BenchError(f"no kit .spiceinit at {spiceinit}")
    deck_text = Path(deck).read_text()
    cells_text = Path(cells).read_text()

    # Refuse a deck that would run the kit's models on more than one thread
    try:
        check_threads(deck_text, deck)
    except SimulationError as error:
        raise BenchError(str(error)) from None

    # Mirror the header signoff writes over the title line; load only the MOShv library,
    # since ideal and sg13_hv stand-ins need no other, and set no seed
    header = [
        f"* benchrun: {Path(deck).name} at {process}, vdd {vdd} V, {temp} C",
        f".lib cornerMOShv.lib mos_{process}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    header += [f".param {key}={value}" for key, value in params.items()]
    header.append(".include cells.spice")
    body = _strip_deck(deck_text, _subckt_names(cells_text))

    # Run in a scratch folder with the kit's .spiceinit
    with tempfile.TemporaryDirectory(prefix="benchrun_") as tmp:
        work = Path(tmp)
        shutil.copy(spiceinit, work / ".spiceinit")
        (work / "cells.spice").write_text(cells_text)
        (work / "run.sp").write_text("\n".join(header) + "\n" + body)
        env = dict(os.environ, PDK=KIT, PDK_ROOT=pdk_root)
        try:
            proc = subprocess.run(
                ["ngspice", "-b", "run.sp"],
                cwd=work,
                env=env,
                capture_output=True,
                text=True,
                timeout=timeout,
            )
        except subprocess.TimeoutExpired:
            raise BenchError(f"ngspice timed out after {timeout} s on {deck}") from None

    # Refuse a non-zero exit, an error line and a missing figure
    output = proc.stdout + "\n" + proc.stderr
    if proc.returncode != 0:
        raise BenchError(f"ngspice exited {proc.returncode} on {deck}:\n{output}")
    errors = [
        line for line in output.splitlines()
        if _ERROR.match(line) and not follows_failure(line, may_fail)
    ]
    if errors:
        raise BenchError(f"ngspice error on {deck}: " + "; ".join(errors))
    figures = parse_figures(proc.stdout, may_fail)
    missing = [name for name in (names or []) if name not in figures]
    if missing:
        raise BenchError(f"{deck} printed no {', '.join(missing)}")
    return figures
