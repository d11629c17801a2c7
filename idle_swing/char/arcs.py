"""Delay, slew, energy and leakage runs."""
from __future__ import annotations

import dataclasses
import itertools
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from idle_swing import ROOT
from idle_swing.char import logic, ngspice, waveform
from idle_swing.char.corners import SUPPLIES, Corner
from idle_swing.char.waveform import RAMP_SHARE

CONTENTS = ROOT / "lib" / "idle_swing.toml"

# Input edge starts after this settling time, ns
START_NS = 0.1

# Run this long past the last edge so that its window ends inside the waveform, ns
TAIL_NS = 0.05


class CharacterisationError(RuntimeError):
    """A cell that cannot be characterised; the message names the cell and what is wrong."""


@dataclass(frozen=True)
class Grid:
    slews: tuple[float, ...]      # ns, 20 % to 80 %
    loads: tuple[float, ...]      # pF


@dataclass(frozen=True)
class Settings:
    grid: Grid
    max_step: float               # ns
    settle: float                 # share of the rail
    settle_ns_per_pf: float
    settle_margin_ns: float


@dataclass(frozen=True)
class CellContents:
    name: str
    functions: dict[str, logic.Function]
    related_power: dict[str, str] = field(default_factory=dict)
    settle_margin_ns: float | None = None     # the cell's own margin in place of the [sim] one

    @property
    def inputs(self) -> list[str]:
        return sorted({pin for function in self.functions.values() for pin in function.inputs})

    def rail(self, pin: str) -> str:
        return self.related_power.get(pin, "VDD")


def load_contents(path: Path = CONTENTS) -> tuple[Settings, dict[str, CellContents]]:
    """Grid, simulation settings and cell functions of the Liberty contents file."""
    if not path.is_file():
        raise CharacterisationError(f"{path}: no Liberty contents file")
    try:
        data = tomllib.loads(path.read_text())
        grid = Grid(tuple(float(v) for v in data["grid"]["slews"]), tuple(float(v) for v in data["grid"]["loads"]))
        sim = data["sim"]
        settings = Settings(grid, float(sim["max_step"]), float(sim["settle"]),
                            float(sim["settle_ns_per_pf"]), float(sim["settle_margin_ns"]))
        cells = {}
        for name, entry in data["cell"].items():
            functions = {pin: logic.parse(text) for pin, text in entry["function"].items()}
            margin = float(entry["settle_margin_ns"]) if "settle_margin_ns" in entry else None
            cells[name] = CellContents(name, functions, dict(entry.get("related_power", {})), margin)
    except (KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise CharacterisationError(f"{path}: {type(error).__name__}: {error}") from None

    # Refuse a related supply on a pin that the cell lacks, or on no power rail
    for cell in cells.values():
        pins = set(cell.inputs) | set(cell.functions)
        for pin, supply in cell.related_power.items():
            if pin not in pins:
                raise CharacterisationError(f"{path}: {cell.name}: related_power names {pin}, which is no pin of the cell")
            if supply not in ("VDD", "VINT"):
                raise CharacterisationError(f"{path}: {cell.name}: related_power of {pin} is {supply}, not VDD or VINT")

    # Require positive settling margins
    for cell in cells.values():
        if cell.settle_margin_ns is not None and not cell.settle_margin_ns > 0:
            raise CharacterisationError(f"{path}: {cell.name}: settle_margin_ns must be positive")

    # Require increasing positive indices
    for label, values in (("slews", grid.slews), ("loads", grid.loads)):
        if len(values) < 2 or any(v <= 0 for v in values) or list(values) != sorted(set(values)):
            raise CharacterisationError(f"{path}: grid {label} must be positive and increasing")
    return settings, cells


def cell_settings(settings: Settings, contents: CellContents) -> Settings:
    """The simulation settings of one cell, with its own settling margin where it has one."""
    if contents.settle_margin_ns is None:
        return settings
    return dataclasses.replace(settings, settle_margin_ns=contents.settle_margin_ns)


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Ports on the netlist's .subckt line of `cell`."""
    if not netlist.is_file():
        raise CharacterisationError(f"{netlist}: no extracted netlist; run signoff extract first")
    # Join continuation lines first
    text = re.sub(r"\n\+", " ", netlist.read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return words[2:]
    raise CharacterisationError(f"{netlist}: no .subckt {cell}")


def check_ports(contents: CellContents, ports: list[str]) -> None:
    """Every port is a supply, an input or an output of the functions, and the reverse."""
    signals = set(contents.inputs) | set(contents.functions)
    unknown = [port for port in ports if port not in SUPPLIES and port not in signals]
    missing = [name for name in sorted(signals) + list(SUPPLIES) if name not in ports]
    if unknown or missing:
        raise CharacterisationError(f"{contents.name}: ports {ports} against functions: "
                                    f"unknown {unknown or 'none'}, missing {missing or 'none'}")


def _supply_lines(corner: Corner) -> list[str]:
    return [f"v{supply} {supply} 0 {corner.rail(supply):g}" for supply in SUPPLIES]


def half_period(settings: Settings, slew: float, load: float) -> float:
    """Time given to one edge, ns: the ramp, then settling in proportion to the load."""
    return slew / RAMP_SHARE + settings.settle_ns_per_pf * load + settings.settle_margin_ns


# Arc deck

def arc_deck(contents: CellContents, corner: Corner, netlist: Path, ports: list[str], pin: str,
             output: str, state: dict[str, int], settings: Settings) -> str:
    """One process for all points of one arc: the input rises, then falls, at each grid point."""
    grid = settings.grid
    points = list(itertools.product(grid.slews, grid.loads))
    swing = corner.rail(contents.rail(pin))
    lines = [
        f"* {contents.name} {pin} to {output} at {corner.name}",
        corner.header().rstrip(),
        f".param slew=0.1n load=10f half=5n start={START_NS:g}n swing={swing:g}",
        f".include {netlist.resolve()}",
        f"xcell {' '.join(ports)} {contents.name}",
    ]
    lines += _supply_lines(corner)

    # Drive the pin with straight ramps whose 20 % to 80 % time is the slew
    lines.append(f"v{pin} {pin} 0 pwl(0 0 {{start}} 0 {{start+slew/{RAMP_SHARE}}} {{swing}} "
                 f"{{start+half}} {{swing}} {{start+half+slew/{RAMP_SHARE}}} 0)")

    # Hold the side inputs
    for name, value in sorted(state.items()):
        lines.append(f"v{name} {name} 0 {corner.rail(contents.rail(name)) * value:g}")

    # Load every output; the one not measured takes the smallest load
    for name in sorted(contents.functions):
        load = "{load}" if name == output else f"{grid.loads[0]:g}p"
        lines.append(f"cload_{name} {name} 0 {load}")

    # Sweep the grid in one process
    vectors = [f"v({pin.lower()})", f"v({output.lower()})", f"i(v{pin.lower()})"]
    vectors += [f"i(v{supply.lower()})" for supply in SUPPLIES]
    lines += [
        ".option method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "compose slews values " + " ".join(f"{slew:g}e-9" for slew, _ in points),
        "compose loads values " + " ".join(f"{load:g}e-12" for _, load in points),
        "compose halves values " + " ".join(f"{half_period(settings, s, l):.6g}e-9" for s, l in points),
        "foreach k " + " ".join(str(k) for k in range(len(points))),
        "  let slew = slews[$k]",
        "  let load = loads[$k]",
        "  let half = halves[$k]",
        f"  let stop = {START_NS + TAIL_NS:g}e-9 + 2 * half",
        "  alterparam slew = $&slew",
        "  alterparam load = $&load",
        "  alterparam half = $&half",
        "  reset",
        f"  tran 10p $&stop 0 {settings.max_step:g}n",
        "  wrdata point$k " + " ".join(vectors),
        "  destroy all",
        "end",
        f'echo "{ngspice.DONE}"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Leakage deck

def leakage_deck(contents: CellContents, corner: Corner, netlist: Path, ports: list[str]) -> str:
    """Operating point in every input state, in one process."""
    inputs = contents.inputs
    lines = [
        f"* {contents.name} leakage at {corner.name}",
        corner.header().rstrip(),
        f".include {netlist.resolve()}",
        f"xcell {' '.join(ports)} {contents.name}",
    ]
    lines += _supply_lines(corner)
    lines += [f"v{name} {name} 0 0" for name in inputs]
    lines += [".control", "set num_threads=1"]
    for index, values in enumerate(itertools.product((0, 1), repeat=len(inputs))):
        for name, value in zip(inputs, values):
            lines.append(f"alter v{name} dc = {corner.rail(contents.rail(name)) * value:g}")
        lines += [f'echo "state {index}"', "op"]
        lines += [f"print i(v{supply.lower()})" for supply in SUPPLIES]
        lines.append("destroy all")
    lines += [f'echo "{ngspice.DONE}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


_STATE = re.compile(r"^state (\d+)\s*$")
_CURRENT = re.compile(r"^i\(v(\w+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def read_leakage(output: str, contents: CellContents, corner: Corner) -> list[dict]:
    """Leakage power of each input state, nW, from the printed supply currents."""
    inputs = contents.inputs
    states = list(itertools.product((0, 1), repeat=len(inputs)))
    currents: dict[int, dict[str, float]] = {}
    current_state = None
    for line in output.splitlines():
        if match := _STATE.match(line.strip()):
            current_state = int(match.group(1))
            currents[current_state] = {}
        elif match := _CURRENT.match(line.strip()):
            if current_state is None:
                raise CharacterisationError(f"{contents.name}: a current before any state: {line.strip()!r}")
            try:
                value = float(match.group(2))
            except ValueError:
                raise CharacterisationError(f"{contents.name}: cannot read {line.strip()!r}") from None
            if not math.isfinite(value):
                raise CharacterisationError(f"{contents.name}: current is not finite: {line.strip()!r}")
            currents[current_state][match.group(1).upper()] = value

    # Require every supply in every state
    result = []
    for index, values in enumerate(states):
        found = currents.get(index, {})
        missing = [supply for supply in SUPPLIES if supply not in found]
        if missing:
            raise CharacterisationError(f"{contents.name}: state {index}: no current for {', '.join(missing)}")
        power = -sum(corner.rail(supply) * found[supply] for supply in SUPPLIES)
        result.append({"state": dict(zip(inputs, values)), "power_nw": power * 1e9})
    return result


# Arc analysis

def edge_figures(data: dict[str, np.ndarray], pin: str, output: str, start: float, stop: float,
                 input_rising: bool, output_rising: bool, swing_in: float, swing_out: float,
                 rails: dict[str, float], leakage_w: float, load_f: float, settle: float) -> dict[str, float]:
    """Delay, transition, internal energy and input charge of one edge in [start, stop], SI units."""
    time = data["time"]
    vin, vout = data[f"v({pin.lower()})"], data[f"v({output.lower()})"]
    before, after = (0.0, swing_out) if output_rising else (swing_out, 0.0)

    # Require the output at one rail before the edge and at the other after it
    tolerance = settle * swing_out
    if not waveform.settled(time, vout, start, before, tolerance):
        raise CharacterisationError(f"{output} is not at {before:g} V before the edge at {start:.4g} s")
    if not waveform.settled(time, vout, stop, after, tolerance):
        raise CharacterisationError(f"{output} has not settled to {after:g} V by {stop:.4g} s")

    # Measure delay and transition at the pins' own rails
    t_in = waveform.crossing(time, vin, 0.5 * swing_in, input_rising, after=start)
    t_out = waveform.crossing(time, vout, 0.5 * swing_out, output_rising, after=start)
    t_20 = waveform.crossing(time, vout, 0.2 * swing_out, output_rising, after=start)
    t_80 = waveform.crossing(time, vout, 0.8 * swing_out, output_rising, after=start)

    # Take the supplies' energy, less leakage and the load's charge where the supply gave it
    supplied = sum(-rails[s] * waveform.integral(time, data[f"i(v{s.lower()})"], start, stop) for s in SUPPLIES)
    internal = supplied - leakage_w * (stop - start) - (load_f * swing_out ** 2 if output_rising else 0.0)

    # Take the input charge from its source
    charge = -waveform.integral(time, data[f"i(v{pin.lower()})"], start, stop)
    return {"delay": t_out - t_in, "transition": abs(t_80 - t_20), "energy": internal, "charge": charge}


@dataclass
class ArcTables:
    pin: str
    output: str
    sense: str
    when: str
    tables: dict[str, list[list[float]]]   # cell_rise, rise_transition, cell_fall, fall_transition (ns); rise_power, fall_power (pJ)
    capacitance: dict[str, float]          # rise, fall (pF), at the middle point
    runs: int
    cpu_seconds: float


def analyse_arc(folder: Path, contents: CellContents, corner: Corner, pin: str, output: str,
                state: dict[str, int], sense: str, settings: Settings, leakage: list[dict]) -> ArcTables:
    """Tables of one arc from the waveform files of its deck."""
    grid = settings.grid
    swing_in = corner.rail(contents.rail(pin))
    swing_out = corner.rail(contents.rail(output))
    rails = {supply: corner.rail(supply) for supply in SUPPLIES}
    names = [f"v({pin.lower()})", f"v({output.lower()})", f"i(v{pin.lower()})"]
    names += [f"i(v{s.lower()})" for s in SUPPLIES]

    # Find the leakage of the states after each edge
    def leakage_w(pin_value: int) -> float:
        wanted = {**state, pin: pin_value}
        for entry in leakage:
            if all(entry["state"].get(key) == value for key, value in wanted.items()):
                return entry["power_nw"] * 1e-9
        raise CharacterisationError(f"{contents.name}: no leakage for state {wanted}")

    # Positive unate: the output follows the input; negative: it opposes it
    if sense not in ("positive_unate", "negative_unate"):
        raise CharacterisationError(f"{contents.name}: {pin} to {output} is {sense}; only unate arcs are characterised")
    follows = sense == "positive_unate"

    shape = (len(grid.slews), len(grid.loads))
    tables = {key: np.zeros(shape) for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                                 "rise_power", "fall_power")}
    capacitance = {}
    middle = (len(grid.slews) // 2, len(grid.loads) // 2)
    for k, (i, j) in enumerate(itertools.product(range(shape[0]), range(shape[1]))):
        data = waveform.read(folder / f"point{k}", names)
        half = half_period(settings, grid.slews[i], grid.loads[j]) * 1e-9
        start = START_NS * 1e-9
        load_f = grid.loads[j] * 1e-12
        where = f"{contents.name} {pin} to {output} at {corner.name}, point {k} (slew {grid.slews[i]:g} ns, load {grid.loads[j]:g} pF)"
        try:
            for input_rising, edge_start in ((True, start), (False, start + half)):
                output_rising = input_rising == follows
                figures = edge_figures(data, pin, output, edge_start, edge_start + half, input_rising,
                                       output_rising, swing_in, swing_out, rails,
                                       leakage_w(1 if input_rising else 0), load_f, settings.settle)
                edge = "rise" if output_rising else "fall"
                tables[f"cell_{edge}"][i, j] = figures["delay"] * 1e9
                tables[f"{edge}_transition"][i, j] = figures["transition"] * 1e9
                tables[f"{edge}_power"][i, j] = figures["energy"] * 1e12
                if (i, j) == middle:
                    capacitance["rise" if input_rising else "fall"] = abs(figures["charge"]) / swing_in * 1e12
        except (waveform.WaveformError, CharacterisationError) as error:
            raise CharacterisationError(f"{where}: {error}") from None
    return ArcTables(pin, output, sense, logic.when(state), {k: v.tolist() for k, v in tables.items()},
                     capacitance, len(grid.slews) * len(grid.loads), 0.0)


def worst(arcs: list[ArcTables]) -> ArcTables:
    """One arc over several side states: the largest delay, transition and energy at each point."""
    if not arcs:
        raise CharacterisationError("no side state to take the worst of")
    first = arcs[0]
    if any((arc.pin, arc.output, arc.sense) != (first.pin, first.output, first.sense) for arc in arcs):
        raise CharacterisationError("side states of different arcs cannot be merged")
    tables = {key: np.max([np.array(arc.tables[key]) for arc in arcs], axis=0).tolist() for key in first.tables}
    capacitance = {edge: max(arc.capacitance[edge] for arc in arcs) for edge in first.capacitance}
    when = first.when if len(arcs) == 1 else ""
    return ArcTables(first.pin, first.output, first.sense, when, tables, capacitance,
                     sum(arc.runs for arc in arcs), sum(arc.cpu_seconds for arc in arcs))
