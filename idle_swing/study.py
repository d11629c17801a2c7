"""ISI family study on the converter bench."""
from __future__ import annotations

import argparse
import dataclasses
import math
import re
import sys
import time
from collections.abc import Callable, Iterable
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from idle_swing import ROOT, compare, spice
from idle_swing.char import corners as corner_table
from idle_swing.char import ngspice
from idle_swing.char.corners import Corner, CornerError
from idle_swing.char.ngspice import SimulationError
from idle_swing.compare import KIT_CELL, CompareError

GENERATOR = "`python -m idle_swing.study`"
# Name the run that the page records; give each new run its own name
RUN = "I4"
PAGE = "isi_study.md"
CELLS = ROOT / "cells"
STUDY = CELLS / "study" / "ifsi_cc.spice"

# Run every circuit through the ifsi_x1 bench with its own name in place of ifsi_x1, as the rivals'
# benches are made; the kit cell keeps compare's ifsb_x1 wrapper and bench
BENCH = "conv_ifsi_x1"
BENCH_CELL = "ifsi_x1"
KIT_BENCH = "conv_ifsb_x1"

# Run at most four ngspice processes at once, each on one thread
WORKERS = 4

# Figures of a clean bench run that the page reads
FIGURES = ("tp_100f", "tp_1p", "p_100f", "p_1p", "dpp_100f", "dpp_1p", "iq_lo", "iq_hi",
           "island_lift_mv", "vout_err_mv")

# Table columns: figure, heading, format
COLUMNS = (
    ("tp_100f", "delay at 100 fF (ns)", "{:.3f}"),
    ("tp_1p", "delay at 1 pF (ns)", "{:.3f}"),
    ("dpp_100f", "DPP at 100 fF (fJ)", "{:.1f}"),
    ("dpp_1p", "DPP at 1 pF (fJ)", "{:.0f}"),
    ("iq_lo", "static current, A low (nA)", None),
    ("iq_hi", "static current, A high (nA)", None),
    ("island_lift_mv", "island lift (mV)", "{:.0f}"),
)

# Name the crossings the bench measures after each input edge, and the figures built on them
CROSSINGS = ("out_100_after_rise", "out_100_after_fall", "out_1p_after_rise", "out_1p_after_fall")
_FAILED_CROSSING = re.compile(r"measure\s+(out_(?:100|1p)_after_(?:rise|fall))\s+when\(WHEN\)\s*:\s*out of interval")
_AFTERMATH = re.compile(r"(out_(?:100|1p)_after_|tp_100f|tp_1p|dpp_100f|dpp_1p)")

# Lowest V_int: a grid from the top down, then a bisection to STEP_MV inside the lowest bracket
GRID_MV = (700, 800, 900, 1000, 1100, 1200)
FLOOR_MV = 400
STEP_MV = 10

# Converts: both crossings at 100 fF found, the mean delay under a quarter period, each hold's end
# within the locked output error of its rail
QUARTER_PERIOD_NS = 10.0
FULL_SWING_MV = 10.0

# Load sweep at the typical corner: each run replaces the bench's two loads with one pair
LOAD_PAIRS = (("10f", "2p"), ("30f", "300f"))
LOADS = {"10f": 10e-15, "30f": 30e-15, "100f": 100e-15, "300f": 300e-15, "1p": 1e-12, "2p": 2e-12}
_LOAD_LINES = ("Cload_100 {node}_100 0 100f", "Cload_1p  {node}_1p 0 1p")

# The decision's rows: the locked limits of ifsi_x1 at the slow corner
LOW_VINT = 0.9
LOCKED = (
    ("tp_100f", "delay at 100 fF", 1.65, "ns", "slow"),
    ("dpp_100f", "DPP at 100 fF", 60.0, "fJ", "slow"),
    ("iq_lo", "static current, A low", 20.0, "nA", "slow"),
    ("iq_hi", "static current, A high", 20.0, "nA", "slow"),
    ("island_lift_mv", "island lift", 300.0, "mV", "slow"),
    ("tp_100f", f"delay at 100 fF, V_int {LOW_VINT:.2f} V", 4.2, "ns", "low"),
)
READINGS = ("ifsi_x1", "ifsi_cc")


class StudyError(RuntimeError):
    """A missing input, an unreadable figure, a failed run or a missing plot."""


@dataclass(frozen=True)
class Entry:
    """One circuit of the study: a schematic's subcircuit, one with M11 dropped, or the kit cell."""
    name: str
    source: Path | None = None
    base: str | None = None
    kit: bool = False
    about: str = ""

    @property
    def inverting(self) -> bool:
        return not self.kit


ENTRIES = (
    Entry("isi_basic_x1", CELLS / "isi_basic_x1.spice", about="the basic ISI, Figure 1 (a)"),
    Entry("isi_acc_x1", CELLS / "isi_acc_x1.spice", about="the acc ISI, Figure 1 (b)"),
    Entry("isi_acc_x1_without_m11", CELLS / "isi_acc_x1.spice", base="isi_acc_x1",
          about="`isi_acc_x1` less M11"),
    Entry("ifsi_x1", CELLS / "ifsi_x1.spice", about="the first IFSI reading, the library's cell"),
    Entry("ifsi_x1_without_m11", CELLS / "ifsi_x1.spice", base="ifsi_x1", about="`ifsi_x1` less M11"),
    Entry("ifsi_cc", STUDY, about="the second IFSI reading, M11 moves g"),
    Entry("ifsi_cc_without_m11", STUDY, about="`ifsi_cc` less M11"),
    Entry("ifsi_cc_split", STUDY, about="`ifsi_cc` with the output stage of section IV"),
    Entry(KIT_CELL, kit=True, about="the kit's level shifter"),
)

# Pairs whose difference is M11's effect
M11_PAIRS = (("isi_acc_x1", "isi_acc_x1_without_m11"), ("ifsi_x1", "ifsi_x1_without_m11"),
             ("ifsi_cc", "ifsi_cc_without_m11"))


@dataclass
class Point:
    """One bench run: its figures, and the crossings it did not find."""
    figures: dict[str, float]
    failed: frozenset[str] = frozenset()
    folder: Path | None = None

    def switched(self, load: str) -> bool:
        return not any(name.startswith(f"out_{load}_") for name in self.failed)


@dataclass
class Results:
    table: dict[tuple[str, str], Point] = field(default_factory=dict)
    low: dict[str, Point] = field(default_factory=dict)
    vint: dict[str, dict[int, Point]] = field(default_factory=dict)
    lowest: dict[str, tuple[int | None, int | None]] = field(default_factory=dict)
    loads: dict[str, dict[str, float | None]] = field(default_factory=dict)


# Netlists and decks

def subckt_block(text: str, name: str, source: str) -> list[str]:
    """The lines of `.subckt name` through its `.ends`."""
    try:
        return spice.subckt_lines(text, name, source)
    except spice.SchematicError as error:
        raise StudyError(str(error)) from None


def without_m11(text: str, base: str, name: str, source: str) -> str:
    """`base` renamed to `name` with its one M11 line dropped."""
    block = subckt_block(text, base, source)
    dropped = [line for line in block if line.split() and line.split()[0].lower() == "xm11"]
    if len(dropped) != 1:
        raise StudyError(f"{source}: .subckt {base} has {len(dropped)} XM11 lines, expected one")
    kept = [line for line in block if line not in dropped]
    words = kept[0].split()
    kept[0] = " ".join([words[0], name, *words[2:]])
    kept[-1] = f".ends {name}"
    return "\n".join(kept) + "\n"


def netlist(entry: Entry) -> str:
    """The deck lines that define the entry's subcircuit."""
    if entry.source is None or not entry.source.is_file():
        raise StudyError(f"{entry.source}: no schematic for {entry.name}")
    if entry.base is None:
        subckt_block(entry.source.read_text(), entry.name, str(entry.source))
        return f".include {entry.source}\n"
    return without_m11(entry.source.read_text(), entry.base, entry.name, str(entry.source))


def at(corner: Corner, vint: float | None) -> Corner:
    """The corner with V_int moved."""
    if vint is None:
        return corner
    return dataclasses.replace(corner, params={**corner.params, "vint": vint})


def replace_loads(body: str, loads: tuple[str, str] | None, output_node: str = "y") -> str:
    """The bench body with its 100 fF and 1 pF loads replaced by the pair given."""
    if loads is None:
        return body
    for line, value in zip((line.format(node=output_node) for line in _LOAD_LINES), loads):
        if body.count(line) != 1:
            raise StudyError(f"the bench holds '{line}' {body.count(line)} times, expected once")
        body = body.replace(line, line.rsplit(" ", 1)[0] + " " + value)
    return body


def deck(entry: Entry, corner: Corner, kit: tuple[Path, str], loads: tuple[str, str] | None = None) -> str:
    """Title, corner header, the circuit, then the bench body with the circuit's name in it."""
    title = f"study: {entry.name} at {corner.name}, V_int {corner.vint:g} V"
    if loads:
        title += f", loads {loads[0]} and {loads[1]}"
    lines = [title, corner.header().rstrip("\n")]
    if entry.kit:
        kit_path, wrapper = kit
        lines += [f".include {kit_path}", wrapper.rstrip("\n")]
        body = compare.bench_body(KIT_BENCH)
    else:
        lines.append(netlist(entry).rstrip("\n"))
        body = re.sub(rf"\b{BENCH_CELL}\b", entry.name, compare.bench_body(BENCH))
    return "\n".join(lines) + "\n" + replace_loads(body, loads, "x" if entry.kit else "y")


# Reading a run

def read_figures(output: str, names: Iterable[str]) -> dict[str, float]:
    """Every named `name = value` line that holds a finite number."""
    found = {}
    for line in output.splitlines():
        words = line.split("=", 1)
        if len(words) != 2 or words[0].strip() not in names:
            continue
        try:
            value = float(words[1].split()[0]) if words[1].split() else math.nan
        except ValueError:
            continue
        if math.isfinite(value):
            found[words[0].strip()] = value
    return found


def failed_crossings(output: str, source: str) -> frozenset[str]:
    """The output crossings the bench did not find; any other fault in the log fails."""
    failed = frozenset(_FAILED_CROSSING.findall(output))
    if not failed:
        return failed

    # Drop the lines that follow from a missing crossing, then hold the rest to the runner's rules
    kept = [line for line in output.splitlines()
            if not _FAILED_CROSSING.search(line)
            and not (("not available" in line or "invalid" in line or "no such variable" in line)
                     and _AFTERMATH.search(line))]
    try:
        ngspice.check_output("\n".join(kept), Path(source))
    except SimulationError as error:
        raise StudyError(str(error)) from None
    return failed


def point(output: str, source: str, output_node: str = "y") -> Point:
    """The figures of one bench output; a run that missed a crossing keeps the figures it printed.

    The output's level at the end of each hold, `y_100_lo` or `x_100_lo` as the bench names its
    output, is kept as `end_lo` and `end_hi`.
    """
    failed = failed_crossings(output, source)
    ends = (f"{output_node}_100_lo", f"{output_node}_100_hi")
    if not failed:
        try:
            figures = compare.parse_figures(output, source, FIGURES)
        except CompareError as error:
            raise StudyError(str(error)) from None
        figures.update(read_figures(output, ends))
    else:
        figures = read_figures(output, (*FIGURES, *ends))
    for name, end in zip(ends, ("end_lo", "end_hi")):
        if name not in figures:
            raise StudyError(f"{source}: no figure {name} in the output")
        figures[end] = figures.pop(name)
    return Point(figures, failed, Path(source))


def simulate(text: str, folder: Path, output_node: str = "y") -> Point:
    """One bench run; a run that missed a crossing returns, any other fault raises."""
    try:
        output = ngspice.run(text, folder).output
    except SimulationError as error:
        log = folder / "run.log"
        if not log.is_file() or ngspice.DONE not in log.read_text(errors="replace"):
            raise StudyError(str(error)) from None
        output = log.read_text(errors="replace")
    return point(output, str(folder), output_node)


def converts(result: Point, vdd: float, inverting: bool = True) -> bool:
    """Both crossings at 100 fF found, mean delay under a quarter period, full swing after each hold."""
    if not result.switched("100") or "tp_100f" not in result.figures:
        return False
    if result.figures["tp_100f"] > QUARTER_PERIOD_NS:
        return False
    high, low = (result.figures["end_lo"], result.figures["end_hi"]) if inverting else \
        (result.figures["end_hi"], result.figures["end_lo"])
    return 1000 * abs(vdd - high) <= FULL_SWING_MV and 1000 * abs(low) <= FULL_SWING_MV


def lowest_vint(test: Callable[[int], bool], known: dict[int, bool], grid: Iterable[int] = GRID_MV,
                floor: int = FLOOR_MV, step: int = STEP_MV) -> tuple[int | None, int | None]:
    """The lowest V_int in mV that converts, to `step`, and the highest that fails below it.

    `known` holds results already run and gains every new one. The grid runs from the top down until
    a point fails; below the lowest grid point the search goes down by the grid's spacing to `floor`.
    Returns (None, top) when the top point fails, and (lowest, None) when the floor converts.
    """
    def tried(mv: int) -> bool:
        if mv not in known:
            known[mv] = test(mv)
        return known[mv]

    points = sorted(grid, reverse=True)
    spacing = points[0] - points[1] if len(points) > 1 else 100
    if not tried(points[0]):
        return None, points[0]

    # Walk down the grid, then below it, to the first point that fails
    good, bad = points[0], None
    for mv in points[1:]:
        if not tried(mv):
            bad = mv
            break
        good = mv
    while bad is None:
        below = max(floor, good - spacing)
        if below == good:
            return good, None
        if tried(below):
            good = below
        else:
            bad = below

    # Halve the bracket on the step's grid
    while good - bad > step:
        middle = bad + (good - bad) // (2 * step) * step
        if middle <= bad:
            middle = bad + step
        if tried(middle):
            good = middle
        else:
            bad = middle
    return good, bad


# The page

def cell(value: float | None, form: str | None) -> str:
    if value is None:
        return "no switch"
    return form.format(value) if form else compare.significant(value)


def figure(result: Point, name: str) -> float | None:
    """A figure of a run, or None where its crossing was missed; any other absence fails."""
    if name in ("tp_1p", "dpp_1p") and not result.switched("1p"):
        return None
    if name in ("tp_100f", "dpp_100f") and not result.switched("100"):
        return None
    if name not in result.figures:
        raise StudyError(f"{result.folder}: no figure {name}")
    return result.figures[name]


def margins(results: Results, slow: str, reading: str) -> list[float]:
    """The relative margin of each locked row, (limit - value) / limit; a missed edge is -inf."""
    found = []
    for name, _, limit, _, where in LOCKED:
        run = results.table[(slow, reading)] if where == "slow" else results.low[reading]
        value = figure(run, name)
        found.append(-math.inf if value is None else (limit - value) / limit)
    return found


def keeper(least: dict[str, float]) -> str:
    """The reading with the larger least margin; a tie fails, as the numbers must decide."""
    ranked = sorted(least.items(), key=lambda item: item[1], reverse=True)
    if len(ranked) < 2:
        raise StudyError("the decision needs two readings")
    if ranked[0][1] == ranked[1][1]:
        raise StudyError(f"{ranked[0][0]} and {ranked[1][0]} tie at a least margin of {ranked[0][1]:.3f}")
    return ranked[0][0]


def check_plot(path: Path) -> None:
    """Fail unless the plot exists and is a PNG."""
    if not path.is_file():
        raise StudyError(f"{path}: no plot")
    if path.read_bytes()[:8] != b"\x89PNG\r\n\x1a\n":
        raise StudyError(f"{path}: not a PNG")


def page(corners: list[Corner], results: Results, plots: dict[str, Path], runs: int, bisect: Corner) -> str:
    """The study page."""
    for path in plots.values():
        check_plot(path)
    slow = next(corner for corner in corners if corner.process == "ss")
    command = GENERATOR
    lines = [
        f"Generated by {command} from `benches/{BENCH}.sp`, `benches/{KIT_BENCH}.sp`, `cells/isi_basic_x1.spice`, "
        "`cells/isi_acc_x1.spice`, `cells/ifsi_x1.spice` and `cells/study/ifsi_cc.spice`.",
        "",
        "# The ISI family on one bench",
        "",
        f"This page sets the paper's basic and acc ISI, both readings of its IFSI and the kit's `{KIT_CELL}` "
        f"on one bench. Every figure comes from run {RUN}, which is `python -m idle_swing.study`. The run "
        f"made {runs} ngspice runs, at most {WORKERS} at a time and each on one thread.",
        "",
        "## Circuits",
        "",
        "| circuit | what it is |",
        "|---|---|",
    ]
    lines += [f"| `{entry.name}` | {entry.about} |" for entry in ENTRIES]
    lines += [
        "",
        f"Each circuit runs through `benches/{BENCH}.sp` with its own name in place of `{BENCH_CELL}`, which is "
        f"how `conv_isi_basic_x1.sp` and `conv_isi_acc_x1.sp` are made. A circuit less M11 is its schematic "
        f"with the M11 line dropped. `{KIT_CELL}` runs through `benches/{KIT_BENCH}.sp` with the wrapper of "
        "`python -m idle_swing.compare`, so its island lift reads 0 mV.",
        "",
        "A takes a 25 MHz square wave from 0 V to V_int with 100 ps edges. The delay runs from V_int/2 on A to "
        "V_ext/2 on the output and is the mean of both edges of the third period. The delay-power product (DPP) "
        "takes the power of both supplies over two whole periods. The static current is the magnitude of the "
        "VDD current plus that of the VINT current at the end of a 100 ns hold. The island lift is the largest "
        "rise of n1 or A above VINT over the whole run. \"no switch\" marks a load whose output never crossed "
        "V_ext/2 after an input edge.",
    ]

    # One table for all circuits and corners
    lines += ["", f"## All circuits, run {RUN}", "",
              "| circuit | corner | " + " | ".join(title for _, title, _ in COLUMNS) + " |",
              "|---|---|" + "---|" * len(COLUMNS)]
    for entry in ENTRIES:
        for corner in corners:
            result = results.table[(corner.name, entry.name)]
            values = [cell(figure(result, name), form) for name, _, form in COLUMNS]
            lines.append(f"| `{entry.name}` | {corner.name} | " + " | ".join(values) + " |")
    lines += ["", "The corners are those of the locked limits. "
              + " ".join(f"{corner.name} runs {corner.process} models at V_ext {corner.vdd:.2f} V, V_int "
                         f"{corner.vint:.2f} V and {corner.temp:g} °C." for corner in corners)]

    # M11's effect
    lines += ["", f"## M11's effect, run {RUN}", "",
              "Each row gives the circuit with M11 less the same circuit without it. A negative delay means M11 "
              "makes the circuit faster.", "",
              "| circuit | corner | delay at 100 fF (ns) | delay at 1 pF (ns) | DPP at 100 fF (fJ) | island lift (mV) |",
              "|---|---|---|---|---|---|"]
    for with_m11, without in M11_PAIRS:
        for corner in corners:
            a, b = results.table[(corner.name, with_m11)], results.table[(corner.name, without)]
            row = []
            for name, form in (("tp_100f", "{:+.3f}"), ("tp_1p", "{:+.3f}"), ("dpp_100f", "{:+.1f}"),
                               ("island_lift_mv", "{:+.0f}")):
                first, second = figure(a, name), figure(b, name)
                if first is None or second is None:
                    row.append("no switch" if first is None else f"{form.format(first)[1:]} against no switch")
                else:
                    row.append(form.format(first - second))
            lines.append(f"| `{with_m11}` | {corner.name} | " + " | ".join(row) + " |")

    # Lowest V_int
    lines += ["", f"## Lowest V_int, run {RUN}", "",
              f"Each circuit runs at {bisect.process} models, V_ext {bisect.vdd:.2f} V and {bisect.temp:g} °C, "
              f"25 MHz, 100 fF. A circuit converts at a V_int when the bench finds both output crossings of the "
              f"100 fF load, their mean delay is under {QUARTER_PERIOD_NS:g} ns, a quarter period, and the output "
              f"ends each hold within {FULL_SWING_MV:g} mV of its rail. The search starts at "
              f"{GRID_MV[-1] / 1000:.2f} V and goes down in steps of 0.1 V to the first V_int that fails. A "
              f"bisection then halves that bracket down to {STEP_MV} mV.", "",
              "| circuit | lowest V_int (V) | highest V_int that fails (V) | delay at 100 fF at the lowest V_int (ns) |",
              "|---|---|---|---|"]
    for entry in ENTRIES:
        good, bad = results.lowest[entry.name]
        delay = "" if good is None else cell(figure(results.vint[entry.name][good], "tp_100f"), "{:.3f}")
        lines.append(f"| `{entry.name}` | " + (f"none up to {GRID_MV[-1] / 1000:.2f}" if good is None
                                               else f"{good / 1000:.2f}") + " | "
                     + (f"below {FLOOR_MV / 1000:.2f}" if bad is None else f"{bad / 1000:.2f}") + f" | {delay} |")

    # Margins on the locked rows
    least = {}
    lines += ["", f"## The readings on the locked rows, run {RUN}", "",
              f"The rows are the locked limits of `ifsi_x1` and `ifsb_x1` at {slow.name}, the last one with "
              f"V_int at {LOW_VINT:.2f} V. The margin is the limit less the figure, as a share of the limit.", "",
              "| row | limit | " + " | ".join(f"`{reading}`" for reading in READINGS) + " | "
              + " | ".join(f"margin of `{reading}`" for reading in READINGS) + " |",
              "|---|---|" + "---|" * (2 * len(READINGS))]
    found = {reading: margins(results, slow.name, reading) for reading in READINGS}
    for number, (name, title, limit, unit, where) in enumerate(LOCKED):
        values = []
        for reading in READINGS:
            run = results.table[(slow.name, reading)] if where == "slow" else results.low[reading]
            value = figure(run, name)
            values.append("no switch" if value is None else f"{value:.3g} {unit}")
        shares = ["fails" if found[reading][number] == -math.inf else f"{100 * found[reading][number]:.0f} %"
                  for reading in READINGS]
        lines.append(f"| {title} | {limit:g} {unit} | " + " | ".join(values) + " | " + " | ".join(shares) + " |")
    for reading in READINGS:
        least[reading] = min(found[reading])
    kept = keeper(least)
    shown = {reading: ("fails" if value == -math.inf else f"{100 * value:.0f} %") for reading, value in least.items()}
    lines += ["", "The least margin is " + " and ".join(f"{shown[reading]} for `{reading}`" for reading in READINGS)
              + f". `{kept}` has the larger least margin."]

    # Plots
    lines += ["", f"## Delay against V_int, run {RUN}", "",
              f"![Delay against V_int]({plots['vint'].name})", "",
              f"The plot gives the delay at 100 fF and at 1 pF at each V_int of the search above, at "
              f"{bisect.process} models, V_ext {bisect.vdd:.2f} V and {bisect.temp:g} °C, at each V_int where the "
              "circuit converts by the criterion above.",
              "", f"## Delay against load, run {RUN}", "",
              f"![Delay against load]({plots['load'].name})", "",
              f"The plot gives the delay at {bisect.process} models, V_ext {bisect.vdd:.2f} V, V_int "
              f"{bisect.vint:.2f} V and {bisect.temp:g} °C, at loads from 10 fF to 2 pF."]
    return "\n".join(lines) + "\n"


def plot_vint(results: Results, path: Path, vdd: float) -> None:
    """Delay at 100 fF and 1 pF against V_int, one line a circuit, at each V_int where it converts."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure_, axes = pyplot.subplots(1, 2, figsize=(9, 3.6), dpi=90)
    for axis, (name, load) in zip(axes, (("tp_100f", "100"), ("tp_1p", "1p"))):
        for entry in ENTRIES:
            points = sorted((mv, run.figures[name]) for mv, run in results.vint[entry.name].items()
                            if converts(run, vdd, entry.inverting) and run.switched(load) and name in run.figures)
            if points:
                axis.plot([mv / 1000 for mv, _ in points], [value for _, value in points], marker=".",
                          linewidth=1, label=entry.name)
        axis.set_title(f"delay at {'100 fF' if load == '100' else '1 pF'}, run {RUN}", fontsize=8)
        axis.set_xlabel("V_int (V)", fontsize=8)
        axis.set_ylabel("delay (ns)", fontsize=8)
        axis.set_yscale("log")
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    axes[0].legend(fontsize=6)
    figure_.tight_layout()
    figure_.savefig(path, format="png", metadata={"Software": None})
    pyplot.close(figure_)


def plot_load(results: Results, path: Path) -> None:
    """Delay against load at the typical corner, one line a circuit."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure_, axis = pyplot.subplots(figsize=(5.5, 3.6), dpi=90)
    for entry in ENTRIES:
        points = sorted((LOADS[load], value) for load, value in results.loads[entry.name].items() if value is not None)
        if points:
            axis.plot([1e12 * load for load, _ in points], [value for _, value in points], marker=".",
                      linewidth=1, label=entry.name)
    axis.set_title(f"delay against load, run {RUN}", fontsize=8)
    axis.set_xlabel("load (pF)", fontsize=8)
    axis.set_ylabel("delay (ns)", fontsize=8)
    axis.set_xscale("log")
    axis.tick_params(labelsize=7)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=6)
    figure_.tight_layout()
    figure_.savefig(path, format="png", metadata={"Software": None})
    pyplot.close(figure_)


# The run

class Runner:
    """Bench runs on at most WORKERS threads, each driving one ngspice process."""

    def __init__(self, out: Path, kit: tuple[Path, str]):
        self.out, self.kit, self.count = out, kit, 0
        self.started = time.monotonic()

    def run(self, entry: Entry, corner: Corner, label: str, loads: tuple[str, str] | None = None) -> Point:
        folder = self.out / "runs" / label / entry.name
        result = simulate(deck(entry, corner, self.kit, loads), folder, "x" if entry.kit else "y")
        self.count += 1
        state = "" if not result.failed else f", no crossing {', '.join(sorted(result.failed))}"
        delay = result.figures.get("tp_100f")
        print(f"study: [{self.count}] {entry.name} at {label}: tp_100f "
              f"{'-' if delay is None or not result.switched('100') else f'{delay:.3f} ns'}{state}, "
              f"{time.monotonic() - self.started:.0f} s", flush=True)
        return result


def study(runner: Runner, corners: list[Corner], typical: Corner, slow: Corner) -> Results:
    """Every run of the page, at most WORKERS at once."""
    results = Results()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        # Run every circuit at both corners, and at the slow corner with V_int at LOW_VINT
        table = {(corner.name, entry.name): pool.submit(runner.run, entry, corner, corner.name)
                 for corner in corners for entry in ENTRIES}
        low_corner = at(slow, LOW_VINT)
        low = {entry.name: pool.submit(runner.run, entry, low_corner, f"{slow.name}_vint_{LOW_VINT:g}")
               for entry in ENTRIES}
        loads = {(entry.name, pair): pool.submit(runner.run, entry, typical, f"{typical.name}_loads_{'_'.join(pair)}",
                                                 pair)
                 for entry in ENTRIES for pair in LOAD_PAIRS}
        results.table = {key: future.result() for key, future in table.items()}
        results.low = {key: future.result() for key, future in low.items()}

        # Search each circuit's lowest V_int, the typical corner's own run standing for its V_int
        def search(entry: Entry) -> tuple[Entry, dict[int, Point], tuple[int | None, int | None]]:
            runs: dict[int, Point] = {round(1000 * typical.vint): results.table[(typical.name, entry.name)]}

            def test(mv: int) -> bool:
                if mv not in runs:
                    runs[mv] = runner.run(entry, at(typical, mv / 1000), f"{typical.name}_vint_{mv}mV")
                return converts(runs[mv], typical.vdd, entry.inverting)

            known: dict[int, bool] = {}
            found = lowest_vint(test, known)
            return entry, runs, found

        for entry, runs, found in pool.map(search, ENTRIES):
            results.vint[entry.name] = runs
            results.lowest[entry.name] = found

        # Gather the delay at each load
        for entry in ENTRIES:
            base = results.table[(typical.name, entry.name)]
            sweep = {"100f": figure(base, "tp_100f"), "1p": figure(base, "tp_1p")}
            for pair in LOAD_PAIRS:
                run = loads[(entry.name, pair)].result()
                sweep[pair[0]] = figure(run, "tp_100f")
                sweep[pair[1]] = figure(run, "tp_1p")
            results.loads[entry.name] = sweep
    return results


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m idle_swing.study", description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "study")
    args = parser.parse_args(argv)

    # Check every input and build one deck of each circuit before the first run
    try:
        corners = list(corner_table.load().values())
        typical = next(corner for corner in corners if corner.process == "tt")
        slow = next(corner for corner in corners if corner.process == "ss")
        kit = (compare.kit_netlist(), compare.WRAPPER)
        for entry in ENTRIES:
            deck(entry, typical, kit)
    except (StudyError, CompareError, CornerError, SimulationError, StopIteration) as error:
        print(f"study: error: {error}", file=sys.stderr)
        return 1
    print(f"study: {len(ENTRIES)} circuits at {len(corners)} corners, at most {WORKERS} runs at a time", flush=True)

    # Run, then write the plots and the page only when every run has been read
    runner = Runner(args.out, kit)
    try:
        results = study(runner, corners, typical, slow)
        args.out.mkdir(parents=True, exist_ok=True)
        plots = {"vint": args.out / "isi_study_vint.png", "load": args.out / "isi_study_load.png"}
        plot_vint(results, plots["vint"], typical.vdd)
        plot_load(results, plots["load"])
        text = page(corners, results, plots, runner.count, typical)
    except (StudyError, SimulationError, CompareError) as error:
        print(f"study: error: {error}", file=sys.stderr)
        return 1
    part = args.out / f"{PAGE}.part"
    part.write_text(text)
    part.replace(args.out / PAGE)
    print(f"study: wrote {args.out / PAGE} after {runner.count} runs and {time.monotonic() - runner.started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
