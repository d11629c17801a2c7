"""Constraint tables."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from idle_swing import spice
from idle_swing.char import ngspice, waveform
from idle_swing.char.corners import SUPPLIES, Corner
from idle_swing.char.waveform import RAMP_SHARE

KINDS = ("setup", "hold", "recovery", "removal")

# Kinds whose constrained edge comes before the clock edge, which must catch it
CATCHING = ("setup", "recovery")

# Transitions of both indexes in ns, unless the caller gives others
INDEX = (0.1, 0.5, 1.5)

# Cap the bisection count; ngspice prints whole numbers exactly only up to six digits (2**16 = 65536)
MAX_STEPS = 16

# Pass a run when the cell stores the new value (setup, recovery) or holds the old one (hold,
# removal): at the check time the output lies within this share of its rail of that level
SETTLED = 0.1

_FIELDS = ("low_passes", "high_passes", "fail_step", "pass_step", "runs")
_RESULT = re.compile(r"^\s*(" + "|".join(_FIELDS) + r")_(\d+)_(\d+)\s*=\s*(-?\d+)\s*$")
_RESULT_NAME = re.compile(r"^\s*(" + "|".join(_FIELDS) + r")_")
_SENSE = {True: "rise", False: "fall"}


class ConstraintError(RuntimeError):
    """A constraint search that gave no clean value; the message names the point."""


@dataclass(frozen=True)
class Cell:
    """A cell under test: its schematic, signal pins, rails and load."""
    name: str
    netlist: Path
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    rails: dict[str, str] = field(default_factory=dict)  # signal pin -> supply port, VDD when absent
    load: float = 10.0                                    # fF on each output

    def rail(self, pin: str) -> str:
        return self.rails.get(pin, "VDD").upper()


@dataclass(frozen=True)
class Arc:
    """The constrained pin's edge against the clock's capturing edge."""
    kind: str                  # setup, hold, recovery or removal
    pin: str                   # constrained pin
    rising: bool               # sense of the constrained edge
    clock: str                 # related pin
    clock_rising: bool         # sense of the capturing edge
    output: str                # output that the check watches
    levels: dict[str, int] = field(default_factory=dict)  # every other input, held at 0 or 1
    caught: int | None = None  # output level once the clock edge catches the constrained edge;
                               # the constrained edge's final level when None

    def caught_level(self) -> int:
        return int(self.rising) if self.caught is None else self.caught

    def passing_level(self) -> int:
        """Caught level for setup and recovery, the other one for hold and removal."""
        return self.caught_level() if self.kind in CATCHING else 1 - self.caught_level()

    def label(self) -> str:
        return f"{self.kind} {self.pin} {_SENSE[self.rising]} to {self.clock} {_SENSE[self.clock_rising]}"


@dataclass(frozen=True)
class Table:
    index_1: tuple[float, ...]             # constrained pin transition, ns
    index_2: tuple[float, ...]             # related pin transition, ns
    values: tuple[tuple[float, ...], ...]  # values[index_1][index_2], ns
    steps: int
    resolution: float                      # ns
    runs: int                              # transient runs
    cpu_seconds: float


@dataclass(frozen=True)
class Point:
    """One transient judged from its waveform; times between 50 % crossings."""
    passed: bool
    output: float            # V at the check time
    offset: float            # ns, constrained edge before (setup, recovery) or after (hold, removal) the clock edge
    check: float             # ns, clock edge to check time
    constrained_slew: float  # ns, 20 % to 80 %
    related_slew: float      # ns, 20 % to 80 %
    cpu_seconds: float


def span(bracket: tuple[float, float]) -> float:
    """Largest distance of the constrained edge from the clock edge, ns."""
    low, high = bracket
    return max(abs(low), abs(high))


def _index(name: str, values) -> tuple[float, ...]:
    values = tuple(float(value) for value in values)
    if not values:
        raise ConstraintError(f"{name} is empty")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ConstraintError(f"{name} {values}: each transition must be a finite number above 0 ns")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ConstraintError(f"{name} {values}: transitions must rise strictly")
    return values


def _steps(steps: int) -> int:
    if isinstance(steps, bool) or not isinstance(steps, int) or not 1 <= steps <= MAX_STEPS:
        raise ConstraintError(f"bisection count {steps!r}: give a whole number from 1 to {MAX_STEPS}")
    return steps


def _bracket(bracket: tuple[float, float]) -> tuple[float, float]:
    low, high = (float(value) for value in bracket)
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise ConstraintError(f"bracket {bracket}: the failing end must lie below the passing end")
    return low, high


def _positive(name: str, value: float) -> float:
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ConstraintError(f"{name} {value}: must be above 0 ns")
    return value


def _ports(cell: Cell, arc: Arc) -> list[str]:
    """The cell's ports in order, checked against its pins and the arc."""
    if arc.kind not in KINDS:
        raise ConstraintError(f"arc kind {arc.kind!r}: give one of {', '.join(KINDS)}")
    ports = spice.read(cell.netlist, cell.name).ports
    signals = [port for port in ports if port.upper() not in SUPPLIES]
    if sorted(signals) != sorted(cell.inputs + cell.outputs):
        raise ConstraintError(f"{cell.name}: signal ports {', '.join(signals)} are not the inputs and "
                              f"outputs {', '.join(cell.inputs + cell.outputs)}")

    # Check the arc's pins and levels
    if arc.pin == arc.clock or arc.pin not in cell.inputs or arc.clock not in cell.inputs:
        raise ConstraintError(f"{cell.name}: {arc.pin} and {arc.clock} must be two inputs")
    held = sorted(set(cell.inputs) - {arc.pin, arc.clock})
    if sorted(arc.levels) != held:
        raise ConstraintError(f"{cell.name} {arc.label()}: give a level to {', '.join(held) or 'no input'}, "
                              f"not to {', '.join(sorted(arc.levels)) or 'none'}")
    if any(level not in (0, 1) for level in arc.levels.values()) or arc.caught_level() not in (0, 1):
        raise ConstraintError(f"{cell.name} {arc.label()}: levels are 0 or 1")
    if arc.output not in cell.outputs:
        raise ConstraintError(f"{cell.name}: {arc.output} is no output")

    # Check each pin's rail
    supplies = {port.upper() for port in ports if port.upper() in SUPPLIES} - {"VSS"}
    for pin in cell.inputs + cell.outputs:
        if cell.rail(pin) not in supplies:
            raise ConstraintError(f"{cell.name}: {pin} sits on {cell.rail(pin)}, which is no supply port")
    return ports


def _netlist(cell: Cell, arc: Arc, corner: Corner, ports: list[str], bracket: tuple[float, float],
             check: float, max_step: float, params: dict[str, str]) -> str:
    """Title, models, stimulus, cell and .tran line; `params` sets the point."""
    volts = {port.upper(): corner.rail(port.upper()) for port in ports if port.upper() in SUPPLIES}
    nodes = {port: ("0" if port.upper() == "VSS" else port.lower()) for port in ports}
    lines = [
        f"constraint: {arc.label()} of {cell.name} at {corner.name}",
        corner.header().rstrip(),
        f".include {Path(cell.netlist).resolve()}",
        ".option noinit",
        "",
        "* Set the point",
        *[f".param {name} = {value}" for name, value in params.items()],
        f".param span = {span(bracket)!r}n",
        f".param check = {check!r}n",
        "",
        "* Stretch each ramp so that its 20 % to 80 % time is the transition",
        f".param ramp_1 = {{constrained_slew * 1n / {RAMP_SHARE}}}",
        f".param ramp_2 = {{related_slew * 1n / {RAMP_SHARE}}}",
        "",
        "* Place the edges; edge_1 sets the old state, edge_2 is measured, the check ends the run",
        ".param pulse = {ramp_2 + check}",
        ".param edge_1 = {ramp_1 + ramp_2}",
        ".param edge_2 = {edge_1 + 2 * pulse + span + ramp_1}",
        ".param t_check = {edge_2 + check}",
        ".param moved = {edge_2 - offset}" if arc.kind in CATCHING else ".param moved = {edge_2 + offset}",
        "",
        "* Hold the supplies at the corner's rails",
    ]
    lines += [f"V{port.lower()} {nodes[port]} 0 {volts[port.upper()]:g}"
              for port in ports if port.upper() in SUPPLIES and nodes[port] != "0"]

    # Hold the other inputs
    if arc.levels:
        lines.append("* Hold the other inputs")
    lines += [f"V{pin.lower()} {nodes[pin]} 0 {level * volts[cell.rail(pin)]:g}"
              for pin, level in sorted(arc.levels.items())]

    # Drive the clock: capture, return, capture
    rail = volts[cell.rail(arc.clock)]
    idle, active = (0.0, rail) if arc.clock_rising else (rail, 0.0)
    lines += [
        f"* Drive {arc.clock}: {_SENSE[arc.clock_rising]} at edge_1, back, {_SENSE[arc.clock_rising]} at edge_2",
        f"V{arc.clock.lower()} {nodes[arc.clock]} 0 pwl(0 {idle:g} {{edge_1 - ramp_2 / 2}} {idle:g} "
        f"{{edge_1 + ramp_2 / 2}} {active:g}",
        f"+ {{edge_1 + pulse - ramp_2 / 2}} {active:g} {{edge_1 + pulse + ramp_2 / 2}} {idle:g}",
        f"+ {{edge_2 - ramp_2 / 2}} {idle:g} {{edge_2 + ramp_2 / 2}} {active:g})",
    ]

    # Drive the constrained pin; for hold and removal it first goes the other way, for edge_1 to hold
    rail = volts[cell.rail(arc.pin)]
    before, after = (0.0, rail) if arc.rising else (rail, 0.0)
    if arc.kind in CATCHING:
        lines += [
            f"* Drive {arc.pin}: {_SENSE[arc.rising]} at moved",
            f"V{arc.pin.lower()} {nodes[arc.pin]} 0 pwl(0 {before:g} {{moved - ramp_1 / 2}} {before:g} "
            f"{{moved + ramp_1 / 2}} {after:g})",
        ]
    else:
        lines += [
            f"* Drive {arc.pin}: {_SENSE[not arc.rising]} as {arc.clock} goes back, {_SENSE[arc.rising]} at moved",
            f"V{arc.pin.lower()} {nodes[arc.pin]} 0 pwl(0 {after:g} {{edge_1 + pulse - ramp_1 / 2}} {after:g} "
            f"{{edge_1 + pulse + ramp_1 / 2}} {before:g}",
            f"+ {{moved - ramp_1 / 2}} {before:g} {{moved + ramp_1 / 2}} {after:g})",
        ]

    # Place the cell and its loads
    lines += [
        "",
        "* Place the cell and load its outputs",
        f"X{cell.name} {' '.join(nodes[port] for port in ports)} {cell.name}",
        *[f"C{pin.lower()} {nodes[pin]} 0 {cell.load:g}f" for pin in cell.outputs],
        "",
        "* End each run at the check time, with a fixed largest time step",
        f".tran {max_step!r}n {{t_check}} 0 {max_step!r}n",
        "",
        "",
    ]
    return "\n".join(lines)


def _judge(cell: Cell, arc: Arc, corner: Corner) -> list[str]:
    """Control lines that run the transient at step `probe` and judge it."""
    rail = corner.rail(cell.rail(arc.output))
    return [
        "alterparam step_index = $&const.probe",
        "reset",
        "run",
        "let const.last = length(time) - 1",
        f"let const.output = v({arc.output.lower()})[const.last]",
        f"let const.passed = abs(const.output - {arc.passing_level() * rail:g}) le {SETTLED * rail:g}",
        "let const.runs = const.runs + 1",
        "destroy all",
    ]


def deck(cell: Cell, arc: Arc, corner: Corner, index_1: tuple[float, ...], index_2: tuple[float, ...],
         bracket: tuple[float, float], steps: int, check: float, max_step: float) -> str:
    """The table's deck: every point and its bisection in one control block."""
    index_1, index_2 = _index("index_1", index_1), _index("index_2", index_2)
    bracket, steps = _bracket(bracket), _steps(steps)
    check, max_step = _positive("check", check), _positive("max_step", max_step)
    ports = _ports(cell, arc)
    low, high = bracket
    top = 2 ** steps
    params = {
        "constrained_slew": repr(index_1[0]),
        "related_slew": repr(index_2[0]),
        "step_index": "0",
        "offset": f"{{{low!r}n + step_index * {high - low!r}n / {top}}}",
    }
    text = _netlist(cell, arc, corner, ports, bracket, check, max_step, params)
    control = [
        "* Pass criterion: the cell stores the new value (setup, recovery) or holds the old one",
        "* (hold, removal); the output lies within 10 % of its rail of that level at the check time",
        ".control",
        "set num_threads=1",
        "",
        "* Keep the loop's vectors in the const plot; each run's plot goes after its check",
        *[f"let {name} = 0" for name in ("row", "column", "probe", "last", "output", "passed", "low_passes",
                                         "high_passes", "fail_step", "pass_step", "step", "runs")],
        "",
        f"foreach slew_1 {' '.join(repr(value) for value in index_1)}",
        "let const.row = const.row + 1",
        "let const.column = 0",
        "alterparam constrained_slew = $slew_1",
        f"foreach slew_2 {' '.join(repr(value) for value in index_2)}",
        "let const.column = const.column + 1",
        "alterparam related_slew = $slew_2",
        "let const.runs = 0",
        "",
        "* Run the failing end of the bracket, then the passing end",
        "let const.probe = 0",
        *_judge(cell, arc, corner),
        "let const.low_passes = const.passed",
        f"let const.probe = {top}",
        *_judge(cell, arc, corner),
        "let const.high_passes = const.passed",
        'echo "low_passes_{$&const.row}_{$&const.column} = $&const.low_passes"',
        'echo "high_passes_{$&const.row}_{$&const.column} = $&const.high_passes"',
        "",
        f"* Halve the interval {steps} times; a bracket that does not straddle prints no steps and fails the parse",
        "if (const.low_passes eq 0) & (const.high_passes eq 1)",
        "let const.fail_step = 0",
        f"let const.pass_step = {top}",
        "let const.step = 0",
        f"while const.step < {steps}",
        "let const.probe = (const.fail_step + const.pass_step) / 2",
        *_judge(cell, arc, corner),
        "if const.passed eq 1",
        "let const.pass_step = const.probe",
        "else",
        "let const.fail_step = const.probe",
        "end",
        "let const.step = const.step + 1",
        "end",
        'echo "fail_step_{$&const.row}_{$&const.column} = $&const.fail_step"',
        'echo "pass_step_{$&const.row}_{$&const.column} = $&const.pass_step"',
        "end",
        'echo "runs_{$&const.row}_{$&const.column} = $&const.runs"',
        "end",
        "end",
        "",
        f'echo "{ngspice.DONE}"',
        ".endc",
        ".end",
    ]

    # Indent the loop bodies
    depth, shaped = 0, []
    for line in control:
        head = line.split(" ", 1)[0]
        if head in ("end", "else"):
            depth -= 1
        shaped.append("    " * depth + line if line else "")
        if head in ("foreach", "while", "if", "else"):
            depth += 1
    return text + "\n".join(shaped) + "\n"


def parse(output: str, rows: int, columns: int, steps: int, where: str = "ngspice output") -> dict:
    """Each point's step numbers and runs; raise on a garbled, missing or inconsistent line."""
    found: dict[tuple[int, int], dict[str, int]] = {}
    for number, line in enumerate(output.splitlines(), 1):
        if not _RESULT_NAME.match(line):
            continue
        match = _RESULT.match(line)
        if not match:
            raise ConstraintError(f"{where}: line {number} cannot be read: {line.strip()!r}")
        name, row, column, value = match.group(1), int(match.group(2)), int(match.group(3)), int(match.group(4))
        if not (1 <= row <= rows and 1 <= column <= columns):
            raise ConstraintError(f"{where}: line {number} names point {row} {column} outside {rows} x {columns}")
        point = found.setdefault((row, column), {})
        if name in point:
            raise ConstraintError(f"{where}: line {number} prints {name} of point {row} {column} twice")
        point[name] = value

    # Check each point: a straddling bracket, two neighbouring ends, the planned runs
    top = 2 ** steps
    for row in range(1, rows + 1):
        for column in range(1, columns + 1):
            point = found.get((row, column), {})
            name = f"point {row} {column}"
            for key in ("low_passes", "high_passes"):
                if key not in point:
                    raise ConstraintError(f"{where}: {name} has no {key} line")
                if point[key] not in (0, 1):
                    raise ConstraintError(f"{where}: {name} {key} = {point[key]}, not 0 or 1")
            ends = (point["low_passes"], point["high_passes"])
            if ends != (0, 1):
                state = {(0, 0): "both ends fail", (1, 1): "both ends pass", (1, 0): "the ends are swapped"}
                raise ConstraintError(f"{where}: {name}: the bracket does not straddle the limit, {state[ends]}")
            for key in ("fail_step", "pass_step", "runs"):
                if key not in point:
                    raise ConstraintError(f"{where}: {name} has no {key} line")
            if not (0 <= point["fail_step"] and point["pass_step"] <= top
                    and point["pass_step"] - point["fail_step"] == 1):
                raise ConstraintError(f"{where}: {name} ends at steps {point['fail_step']} and {point['pass_step']}, "
                                      f"not two neighbours from 0 to {top}")
            if point["runs"] != steps + 2:
                raise ConstraintError(f"{where}: {name} made {point['runs']} runs, not {steps + 2}")
    return found


def table(cell: Cell, arc: Arc, corner: Corner, folder: Path,
          index_1=INDEX, index_2=INDEX,                # transitions, ns
          bracket: tuple[float, float] = (-2.0, 4.0),  # a failing and a passing separation, ns
          steps: int = 8,                              # bisection count
          check: float = 3.0,                          # clock edge to check time, ns
          max_step: float = 0.02) -> Table:            # largest time step, ns
    """One constraint table at one corner, every point in one ngspice process."""
    index_1, index_2 = _index("index_1", index_1), _index("index_2", index_2)
    bracket, steps = _bracket(bracket), _steps(steps)
    check, max_step = _positive("check", check), _positive("max_step", max_step)
    resolution = (bracket[1] - bracket[0]) / 2 ** steps
    text = deck(cell, arc, corner, index_1, index_2, bracket, steps, check, max_step)

    # Run every point in one process
    title = f"constraint: {cell.name} {arc.label()} at {corner.name}"
    print(f"{title}: {len(index_1)} x {len(index_2)} points, {steps} bisection steps to {resolution:.4g} ns "
          f"from {bracket[0]:g} to {bracket[1]:g} ns", flush=True)
    name = f"{arc.kind}_{arc.pin}_{arc.clock}".lower()
    result = ngspice.run(text, Path(folder), name)
    found = parse(result.output, len(index_1), len(index_2), steps, str(result.folder / f"{name}.log"))

    # Report the passing end of each final interval
    values = tuple(tuple(bracket[0] + found[row, column]["pass_step"] * resolution
                         for column in range(1, len(index_2) + 1))
                   for row in range(1, len(index_1) + 1))
    runs = sum(point["runs"] for point in found.values())
    print(f"{title}: {runs} transient runs, {result.cpu_seconds:.2f} s CPU", flush=True)
    return Table(index_1, index_2, values, steps, resolution, runs, result.cpu_seconds)


def point(cell: Cell, arc: Arc, corner: Corner, folder: Path,
          constrained: float, related: float,          # transitions, ns
          offset: float,                               # separation, ns
          bracket: tuple[float, float] = (-2.0, 4.0),  # the table's, which sets the stimulus
          check: float = 3.0, max_step: float = 0.02) -> Point:
    """One transient at one separation, judged in Python from its waveform."""
    constrained = _index("constrained transition", (constrained,))[0]
    related = _index("related transition", (related,))[0]
    bracket = _bracket(bracket)
    check, max_step = _positive("check", check), _positive("max_step", max_step)
    if not (math.isfinite(offset) and abs(offset) <= span(bracket)):
        raise ConstraintError(f"offset {offset} ns lies beyond the bracket's span of {span(bracket):g} ns")
    ports = _ports(cell, arc)
    params = {"constrained_slew": repr(constrained), "related_slew": repr(related), "offset": f"{float(offset)!r}n"}
    names = [f"v({pin.lower()})" for pin in (arc.output, arc.clock, arc.pin)]
    text = _netlist(cell, arc, corner, ports, bracket, check, max_step, params) + "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata point.txt {' '.join(names)}",
        f'echo "{ngspice.DONE}"',
        ".endc",
        ".end",
    ]) + "\n"
    result = ngspice.run(text, Path(folder), "point")
    data = waveform.read(result.folder / "point.txt", names)
    time, output, clock, pin = (data[name] for name in ["time", *names])

    # Find the measured clock edge, the second capturing one
    clock_rail = corner.rail(cell.rail(arc.clock))
    first = waveform.crossing(time, clock, clock_rail / 2, arc.clock_rising)
    back = waveform.crossing(time, clock, clock_rail / 2, not arc.clock_rising, after=first)
    edge = waveform.crossing(time, clock, clock_rail / 2, arc.clock_rising, after=back)

    # Find the constrained edge; for hold and removal it follows a first edge the other way
    pin_rail = corner.rail(cell.rail(arc.pin))
    start = -math.inf if arc.kind in CATCHING else waveform.crossing(time, pin, pin_rail / 2, not arc.rising)
    moved = waveform.crossing(time, pin, pin_rail / 2, arc.rising, after=start)

    # Judge the output at the last time point, the check time
    output_rail = corner.rail(cell.rail(arc.output))
    passed = waveform.settled(time, output, float(time[-1]), arc.passing_level() * output_rail,
                              SETTLED * output_rail)
    separation = edge - moved if arc.kind in CATCHING else moved - edge
    return Point(passed, float(output[-1]), separation * 1e9, float(time[-1] - edge) * 1e9,
                 _slew(time, pin, pin_rail, arc.rising, moved) * 1e9,
                 _slew(time, clock, clock_rail, arc.clock_rising, edge) * 1e9, result.cpu_seconds)


def _slew(time, value, rail: float, rising: bool, middle: float) -> float:
    """20 % to 80 % time of the edge whose 50 % crossing is at `middle`, s."""
    first, second = (0.2, 0.8) if rising else (0.8, 0.2)

    # Search back from the middle on the reversed waveform, where the edge runs the other way
    start = -waveform.crossing(-time[::-1], value[::-1], first * rail, not rising, after=-middle)
    end = waveform.crossing(time, value, second * rail, rising, after=middle)
    return end - start
