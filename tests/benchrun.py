"""Test-only runner: one plain ngspice bench at one corner, with stand-in cells.

Used by the unit tests of the benches (tests/test_rails.py). It is not the sign-off: `signoff sim`
and `signoff run` run the benches on the extracted cells; this file only lets a test feed a deck
with stand-in subcircuits and read back what it prints.

What is assumed about signoff's handling of a deck (its manual, `signoff help spec`: "signoff
supplies the models, temperature, seed, parameters and cells, and drops the deck's own copies of
models and cells"; the layout below is the one `signoff sim CONFIG rails --schematic` wrote as
run.sp in a scratch copy of this project):
  - the deck's title line is replaced by a header holding the corner's model libraries, `.temp`,
    `.param vdd=...`, one `.param NAME=VALUE` for each of the corner's params, and an `.include`
    of the cells' netlists; `{vdd}` and `{vint}` in the deck are then ordinary ngspice parameters;
  - the deck's own `.lib`/`.include` lines and its `.subckt` copies of the cells are dropped.
Here the header holds only `.lib cornerMOShv.lib mos_<process>` (found through the kit's
.spiceinit sourcepath, PDK=ihp-sg13g2), not signoff's other corner libraries (MOSlv, RES, CAP, HBT,
DIO): stand-ins made of ideal elements and sg13_hv devices need no more. The seed option is not set.

A run raises BenchError, and never returns a default, on: a non-zero exit, any line of output that
starts with "error" (ngspice's "Error: ..." and "ERROR, ..."), a `name = value` line whose value is
not a number, a value that is nan or infinite, one name printed twice with different values, a
name asked for that was not printed, and a time-out.
"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

KIT = "ihp-sg13g2"

# A figure line as a deck prints it with echo, print or .meas: `name = value`, and for some
# .meas kinds trailing `key= value` pairs (`from= 0 to= 1e-09`, `at= ...`, `targ= ...`).
_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(.*?)\s*$")
_TRAILER = re.compile(r"^(?:[A-Za-z_]+\s*=\s*\S+\s*)*$")
_ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)


class BenchError(RuntimeError):
    """The bench did not give a clean set of figures."""


def parse_figures(output: str) -> dict[str, float]:
    """Read every `name = value` line of ngspice's output; raise on one that is not a number."""
    figures: dict[str, float] = {}
    for line in output.splitlines():
        m = _FIGURE.match(line)
        if not m:
            continue
        name, rest = m.group(1), m.group(2)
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


def _strip_deck(deck_text: str, cell_names: set[str]) -> str:
    """Drop the title line, the deck's .lib/.include lines and its .subckt copies of the cells."""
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
    timeout: float = 60.0,
) -> dict[str, float]:
    """Run `deck` at one corner with the subcircuits of `cells`; return {name: value}.

    `names`, when given, must all be printed. Raises BenchError on any failure.
    """
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise BenchError(f"no kit .spiceinit at {spiceinit}")
    deck_text = Path(deck).read_text()
    cells_text = Path(cells).read_text()

    header = [
        f"* benchrun: {Path(deck).name} at {process}, vdd {vdd} V, {temp} C",
        f".lib cornerMOShv.lib mos_{process}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    header += [f".param {key}={value}" for key, value in params.items()]
    header.append(".include cells.spice")
    body = _strip_deck(deck_text, _subckt_names(cells_text))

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
    output = proc.stdout + "\n" + proc.stderr
    if proc.returncode != 0:
        raise BenchError(f"ngspice exited {proc.returncode} on {deck}:\n{output}")
    errors = [line for line in output.splitlines() if _ERROR.match(line)]
    if errors:
        raise BenchError(f"ngspice error on {deck}: " + "; ".join(errors))
    figures = parse_figures(proc.stdout)
    missing = [name for name in (names or []) if name not in figures]
    if missing:
        raise BenchError(f"{deck} printed no {', '.join(missing)}")
    return figures
