"""Net weights of the converters."""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from idle_swing import ROOT, spice
from idle_swing.char import corners as corner_table
from idle_swing.char import ngspice
from idle_swing.char.corners import Corner, CornerError
from idle_swing.char.ngspice import DONE, SimulationError
from idle_swing.compare import CompareError, parse_figures

GENERATOR = "python -m idle_swing.net_weights"
CORNER = "slow_1p08V_3p00V_125C"
SUPPLIES = ("VDD", "VINT", "VSS")
FIGURE = "tp_100f"

# Add the capacitance to the bench's 100 fF instance alone
INSTANCE = "Xdut_100"
LOAD_FF = 100.0

# Read each net at the end of the conv benches' holds: A low until 210 ns, at V_int until 310 ns
LOW_HOLD_END = "209.9n"
HIGH_HOLD_END = "309.9n"

ADDED_FF = 1.0
CHECK_FF = 4.0
# Count a net as switching when its holds differ by half of V_int, as far as A swings to its threshold
LEAST_SWING = 0.5

# Weigh a net that speeds the cell by less than this share of the heaviest net's figure as 0: extra
# charge on a PMOS stack's middle node helps a little; anything faster fails
NEGATIVE_SHARE = 0.05

# Let the two figures of the check differ by a factor of 1.25 at most: a factor of 2 fails
AGREEMENT = 0.25

# Run two ngspice processes at a time, each on one thread
WORKERS = 2

# Match a net's schematic and extracted widths within LVS's 1 %
WIDTH_TOLERANCE = 0.01

_NET_KEY = re.compile(r"^[A-Za-z0-9_-]+$")


class WeightsError(RuntimeError):
    """A weights file, netlist or run that cannot give net weights."""


@dataclass(frozen=True)
class NetWeights:
    weights: dict[str, int]
    rises: dict[str, bool]       # the net ends higher after A rises; false on a net that does not switch
    run: str
    switches: dict[str, bool] = field(default_factory=dict)


# 1. Reader

def load(path: Path | str) -> NetWeights:
    """The weights file of one cell; raise WeightsError on anything missing, garbled or negative."""
    path = Path(path)
    if not path.is_file():
        raise WeightsError(f"{path}: no weights file")
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise WeightsError(f"{path}: not a TOML file: {error}") from None

    # Check the run and the net table
    run = data.get("run")
    if not isinstance(run, str) or not run:
        raise WeightsError(f"{path}: no run name")
    nets = data.get("net")
    if not isinstance(nets, dict) or not nets:
        raise WeightsError(f"{path}: no [net.NAME] tables")

    # Check each net's weight and direction
    weights: dict[str, int] = {}
    rises: dict[str, bool] = {}
    switches: dict[str, bool] = {}
    for name, entry in nets.items():
        if not isinstance(entry, dict):
            raise WeightsError(f"{path}: net {name} is no table")
        if "weight" not in entry:
            raise WeightsError(f"{path}: net {name} has no weight")
        weight = entry["weight"]
        if isinstance(weight, bool) or not isinstance(weight, int):
            raise WeightsError(f"{path}: net {name} has the weight {weight!r}, not a whole number of ps/fF")
        if weight < 0:
            raise WeightsError(f"{path}: net {name} has the negative weight {weight}")
        for key in ("rises", "switches"):
            if not isinstance(entry.get(key), bool):
                raise WeightsError(f"{path}: net {name} has no {key} = true or false")
        if entry["rises"] and not entry["switches"]:
            raise WeightsError(f"{path}: net {name} rises but does not switch")
        weights[name] = weight
        rises[name] = entry["rises"]
        switches[name] = entry["switches"]
    return NetWeights(weights, rises, run, switches)


# 2. Netlists

def strip_capacitors(text: str) -> tuple[str, int]:
    """The netlist without its capacitor elements, and how many went."""
    kept: list[str] = []
    removed = 0
    dropping = False
    for line in text.splitlines():
        stripped = line.lstrip()

        # Drop a capacitor's continuation lines with it
        if stripped.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        dropping = stripped[:1] in ("C", "c")
        if dropping:
            removed += 1
        else:
            kept.append(line)
    return "\n".join(kept) + "\n", removed


def subckt_text(text: str, cell: str) -> str:
    """The lines of one .subckt, from .subckt to .ends."""
    try:
        return "\n".join(spice.subckt_lines(text, cell, "the netlist")) + "\n"
    except spice.SchematicError as error:
        raise WeightsError(str(error)) from None


def weighted_copy(text: str, cell: str, net: str, farads: float) -> str:
    """A copy of the cell named CELL_weighted with a capacitor from `net` to ground."""
    body = subckt_text(text, cell).splitlines()
    ports = body[0].split()[2:]
    body[0] = " ".join([".subckt", f"{cell}_weighted", *ports])
    body.insert(len(body) - 1, f"Cweight {net} 0 {farads:.6g}")
    return "\n".join(body) + "\n"


def _extracted_devices(text: str, cell: str) -> list[tuple[str, str, str, str, str, float]]:
    """(model, d, g, s, b, w in um) of each MOS of an extracted .subckt."""
    devices = []
    for number, line in enumerate(subckt_text(text, cell).splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if len(nodes) != 5 or nodes[-1].lower() not in spice.MODELS or "w" not in params:
            raise WeightsError(f"extracted {cell}, line {number}: cannot read the device '{line.strip()}'")
        d, g, s, b, model = nodes
        m = int(params.get("m", "1"))
        try:
            w = spice.value_um(params["w"], f"extracted {cell} line {number}")
        except spice.SchematicError as error:
            raise WeightsError(str(error)) from None
        devices.append((model.lower(), d, g, s, b, w * m))
    if not devices:
        raise WeightsError(f"extracted {cell}: no MOS devices")
    return devices


def _signatures(devices) -> dict[str, dict[tuple[str, str], float]]:
    """By net: the total width of each (model, terminal) it touches, drain and source as one."""
    found: dict[str, dict[tuple[str, str], float]] = {}
    for model, d, g, s, b, w in devices:
        for net, role in ((d, "sd"), (g, "gate"), (s, "sd"), (b, "body")):
            key = (model, role)
            table = found.setdefault(net, {})
            table[key] = table.get(key, 0.0) + w
    return found


def _same(a: dict[tuple[str, str], float], b: dict[tuple[str, str], float]) -> bool:
    if set(a) != set(b):
        return False
    return all(abs(a[key] - b[key]) <= WIDTH_TOLERANCE * max(a[key], b[key]) for key in a)


def signal_nets(schematic: spice.Subckt) -> list[str]:
    """Every net of the schematic but the supplies, ports first."""
    nets = [port for port in schematic.ports if port not in SUPPLIES]
    for device in schematic.devices:
        for net in (device.d, device.g, device.s, device.b):
            if net not in nets and net not in SUPPLIES:
                nets.append(net)
    return nets


def map_nets(schematic: spice.Subckt, extracted: str) -> dict[str, str]:
    """Each schematic signal net's name in the extracted netlist.

    Magic keeps the drawn labels, so a name found is taken when the devices on it agree in model,
    terminal and width; a name not found is the one unnamed net whose devices agree. Anything else fails.
    """
    cell = schematic.name
    schematic_sides = _signatures(
        (device.model, device.d, device.g, device.s, device.b, device.total_w) for device in schematic.devices)
    extracted_sides = _signatures(_extracted_devices(extracted, cell))
    by_lower = {net.lower(): net for net in extracted_sides}
    ports = subckt_text(extracted, cell).splitlines()[0].split()[2:]
    by_lower.update({port.lower(): port for port in ports if port.lower() not in by_lower})
    named = {net.lower() for net in signal_nets(schematic)} | {net.lower() for net in SUPPLIES}

    mapping: dict[str, str] = {}
    for net in signal_nets(schematic):
        wanted = schematic_sides.get(net, {})

        # Take the same name when its devices agree
        if net.lower() in by_lower:
            found = by_lower[net.lower()]
            if not _same(wanted, extracted_sides.get(found, {})):
                raise WeightsError(f"{cell}: net {net} of the extracted netlist does not touch the devices it "
                                   f"touches in the schematic ({_describe(wanted)} against "
                                   f"{_describe(extracted_sides.get(found, {}))})")
            mapping[net] = found
            continue

        # Else take the one unnamed net with the same devices
        candidates = [other for other in extracted_sides
                      if other.lower() not in named and _same(wanted, extracted_sides[other])]
        if len(candidates) != 1:
            raise WeightsError(f"{cell}: schematic net {net} is not in the extracted netlist, and "
                               f"{len(candidates)} unnamed nets touch its devices ({_describe(wanted)})")
        mapping[net] = candidates[0]
    return mapping


def _describe(side: dict[tuple[str, str], float]) -> str:
    return ", ".join(f"{model} {role} {w:g} um" for (model, role), w in sorted(side.items())) or "no devices"


# 3. Bench runs

def bench_deck(bench: Path, title: str, corner: Corner, netlist: str, cell: str,
               net: str | None = None, farads: float = 0.0, levels: dict[str, str] | None = None) -> str:
    """Title, corner, netlist and bench body; with `net`, INSTANCE takes the weighted copy.

    `levels` maps names to node expressions, each printed as level_lo_NAME and level_hi_NAME at the ends
    of the two holds.
    """
    if not bench.is_file():
        raise WeightsError(f"{bench}: no bench")
    _, newline, body = bench.read_text().partition("\n")
    if not newline or not body.strip():
        raise WeightsError(f"{bench}: no bench body after the title line")
    lines = body.splitlines()

    # Point the 100 fF instance at the weighted copy
    if net is not None:
        netlist = netlist + weighted_copy(netlist, cell, net, farads)
        lines = _retarget(lines, bench, cell)

    # Read the levels before the end marker, from the first transient's plot
    # The conv benches run a power-up transient after it, which has no 100 fF instance
    if levels:
        marks = [i for i, line in enumerate(lines) if DONE in line]
        if len(marks) != 1:
            raise WeightsError(f"{bench}: {len(marks)} lines print '{DONE}', not one")
        reads = ["setplot tran1"]
        for name, node in levels.items():
            for side, at in (("lo", LOW_HOLD_END), ("hi", HIGH_HOLD_END)):
                reads.append(f"meas tran hold_{side}_{name} find v({node}) at={at}")
                reads.append(f'echo "level_{side}_{name} = $&hold_{side}_{name}"')
        lines[marks[0]:marks[0]] = reads
    header = corner.header().rstrip("\n")
    return "\n".join([title, header, netlist.rstrip("\n"), *lines]) + "\n"


def _instance_line(lines: list[str], bench: Path) -> int:
    found = [i for i, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == INSTANCE.lower()]
    if len(found) != 1:
        raise WeightsError(f"{bench}: {len(found)} instances {INSTANCE}, not one")
    return found[0]


def _retarget(lines: list[str], bench: Path, cell: str) -> list[str]:
    index = _instance_line(lines, bench)
    words = lines[index].split()
    if words[-1].lower() != cell.lower():
        raise WeightsError(f"{bench}: {INSTANCE} is a {words[-1]}, not a {cell}")
    lines = list(lines)
    lines[index] = " ".join(words[:-1] + [f"{cell}_weighted"])
    return lines


def level_nodes(bench: Path, netlist: str, cell: str, nets: dict[str, str]) -> dict[str, str]:
    """By schematic net: the node that INSTANCE's net is in the bench, a port by its outer node."""
    lines = bench.read_text().splitlines()
    outer = [word for word in lines[_instance_line(lines, bench)].split()[1:-1]]
    ports = subckt_text(netlist, cell).splitlines()[0].split()[2:]
    if len(outer) != len(ports):
        raise WeightsError(f"{bench}: {INSTANCE} has {len(outer)} nodes, {cell} {len(ports)} ports")
    port_nodes = {port.lower(): node for port, node in zip(ports, outer)}
    return {net: port_nodes.get(inner.lower(), f"{INSTANCE.lower()}.{inner.lower()}")
            for net, inner in nets.items()}


def run_bench(deck: str, folder: Path, names: tuple[str, ...]) -> dict[str, float]:
    """Run one deck and read the named figures."""
    try:
        run = ngspice.run(deck, folder, "run")
        return parse_figures(run.output, str(folder), names)
    except (SimulationError, CompareError) as error:
        raise WeightsError(str(error)) from None


@dataclass(frozen=True)
class Measurement:
    base_ps: float
    per_fF: dict[str, float]         # ps of tp_100f per fF added, by schematic net
    levels: dict[str, tuple[float, float]]  # V at the end of the low and the high hold

    def switches(self, vint: float) -> dict[str, bool]:
        """Whether each net's holds lie LEAST_SWING of V_int apart."""
        return {net: abs(high - low) >= LEAST_SWING * vint for net, (low, high) in self.levels.items()}

    def rises(self, vint: float) -> dict[str, bool]:
        """Whether each net switches and ends higher after A rises than after A falls."""
        switches = self.switches(vint)
        return {net: switches[net] and high > low for net, (low, high) in self.levels.items()}


def measure(bench: Path, corner: Corner, netlist: str, cell: str, nets: dict[str, str], out: Path,
            added_fF: float = ADDED_FF, progress=print) -> Measurement:
    """The bench once as is, then once with `added_fF` on each net; `nets` maps schematic to netlist names."""
    names = {net: re.sub(r"\W", "_", net) for net in nets}
    if len(set(names.values())) != len(names):
        raise WeightsError(f"{cell}: two nets read alike as figure names: {', '.join(nets)}")
    nodes = level_nodes(bench, netlist, cell, nets)
    levels = {names[net]: node for net, node in nodes.items()}
    level_figures = tuple(f"level_{side}_{name}" for name in names.values() for side in ("lo", "hi"))

    # Build every deck before the first run
    jobs = {None: bench_deck(bench, f"net_weights: {cell} as extracted", corner, netlist, cell, levels=levels)}
    for net, inner in nets.items():
        jobs[net] = bench_deck(bench, f"net_weights: {cell} with {added_fF:g} fF on {net}", corner, netlist,
                               cell, net=inner, farads=added_fF * 1e-15)

    # Run two at a time
    def one(net):
        folder = out / ("base" if net is None else f"{names[net]}_{added_fF:g}fF")
        start = time.monotonic()
        figures = run_bench(jobs[net], folder, (FIGURE,) + (level_figures if net is None else ()))
        progress(f"net_weights: {cell} {'as extracted' if net is None else f'+{added_fF:g} fF on {net}'}: "
                 f"{FIGURE} {figures[FIGURE]:.6f} ns after {time.monotonic() - start:.0f} s")
        return figures

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip(jobs, pool.map(one, jobs)))
    base = results[None]
    base_ps = 1000 * base[FIGURE]
    per_fF = {net: (1000 * results[net][FIGURE] - base_ps) / added_fF for net in nets}
    found = {net: (base[f"level_lo_{names[net]}"], base[f"level_hi_{names[net]}"]) for net in nets}
    return Measurement(base_ps, per_fF, found)


def weights_of(per_fF: dict[str, float]) -> dict[str, int]:
    """Whole ps/fF by net, a small negative figure as 0; raise on a larger one."""
    floor = -NEGATIVE_SHARE * max(per_fF.values(), default=0.0)
    negative = {net: round(value, 3) for net, value in per_fF.items() if value < floor}
    if negative:
        raise WeightsError(f"nets that speed the cell by more than {NEGATIVE_SHARE:.0%} of the heaviest net's "
                           f"figure: {negative} ps/fF")
    return {net: max(0, round(value)) for net, value in per_fF.items()}


def heaviest(per_fF: dict[str, float]) -> str:
    """The net with the largest delay per fF."""
    if not per_fF:
        raise WeightsError("no nets to pick the heaviest from")
    return max(per_fF, key=lambda net: per_fF[net])


def agree(first: float, second: float) -> bool:
    """Whether two positive figures per fF lie within a factor 1 + AGREEMENT of each other."""
    if first <= 0 or second <= 0:
        return False
    return max(first, second) / min(first, second) <= 1 + AGREEMENT


# 4. File

def page(command: str, run: str, cell: str, commit: str, netlist: Path, bench: Path, corner: Corner,
         removed: int, measurement: Measurement, check: tuple[str, float, float]) -> str:
    """The weights file."""
    lines = [
        f"# Generated by `{command}`, run {run}; do not edit.",
        "# Run the command again to change it.",
        "",
        f'run = "{run}"',
        f'cell = "{cell}"',
        f'about = "Run {run}: the layout of commit {commit}, extracted by signoff extract with its {removed} '
        f'wiring capacitors removed, in {bench.name} at {corner.name} with {LOAD_FF:g} fF on the output. Each '
        f'weight is the rise of {FIGURE}, the mean of both edges, for {ADDED_FF:g} fF from the net to ground. swing_V is '
        f'the net at the end of the high hold of A less the net at the end of the low hold. A net switches when '
        f'that lies {LEAST_SWING:g} V_int or more from zero, and rises when it also is positive."',
        f'commit = "{commit}"',
        f'netlist = "{netlist}"',
        f'bench = "{bench.relative_to(ROOT) if bench.is_relative_to(ROOT) else bench}"',
        f'corner = "{corner.name}"',
        f"load_fF = {LOAD_FF:g}",
        f"capacitors_removed = {removed}",
        f"base_{FIGURE}_ps = {measurement.base_ps:.3f}",
    ]
    rises, switches = measurement.rises(corner.vint), measurement.switches(corner.vint)
    weights = weights_of(measurement.per_fF)
    for net, per_fF in measurement.per_fF.items():
        low, high = measurement.levels[net]
        key = net if _NET_KEY.match(net) else f'"{net}"'
        lines += [
            "",
            f"[net.{key}]",
            f"weight = {weights[net]}",
            f"delay_per_fF = {per_fF:.3f}",
            f"rises = {'true' if rises[net] else 'false'}",
            f"switches = {'true' if switches[net] else 'false'}",
            f"swing_V = {high - low:.3f}",
        ]
    net, at_small, at_large = check
    lines += [
        "",
        "[check]",
        f'net = "{net}"',
        f"per_fF_at_{ADDED_FF:g}fF = {at_small:.3f}",
        f"per_fF_at_{CHECK_FF:g}fF = {at_large:.3f}",
    ]
    return "\n".join(lines) + "\n"


def _head_commit() -> str:
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise WeightsError(f"cannot read the commit: {error}") from None


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--netlist", type=Path, help="extracted netlist (default build/extracted/CELL.spice)")
    parser.add_argument("--run", default="W1", help="name of this run, written into the file")
    parser.add_argument("--commit", help="commit the layout was drawn from (default: HEAD)")
    parser.add_argument("--out", type=Path, help="folder of the runs (default build/weights/CELL)")
    args = parser.parse_args(argv)
    cell = args.cell
    command = " ".join([GENERATOR, *(sys.argv[1:] if argv is None else argv)])
    netlist_path = args.netlist or ROOT / "build" / "extracted" / f"{cell}.spice"
    out = args.out or ROOT / "build" / "weights" / cell
    bench = ROOT / "benches" / f"conv_{cell}.sp"
    target = ROOT / "cells" / "weights" / f"{cell}.toml"
    start = time.monotonic()

    try:
        # Read the schematic, the netlist and the corner
        schematic = spice.read(ROOT / "cells" / f"{cell}.spice", cell)
        if not netlist_path.is_file():
            raise WeightsError(f"{netlist_path}: no extracted netlist; run signoff extract")
        netlist, removed = strip_capacitors(netlist_path.read_text())
        corner = corner_table.get(CORNER)
        commit = args.commit or _head_commit()

        # Map the nets and weigh each
        nets = map_nets(schematic, netlist)
        renamed = {net: inner for net, inner in nets.items() if net != inner}
        print(f"net_weights: {cell}: {removed} capacitors removed, nets {', '.join(nets)}"
              + (f", renamed {renamed}" if renamed else ", all under their schematic names"), flush=True)
        measurement = measure(bench, corner, netlist, cell, nets, out / "1fF",
                              progress=lambda text: print(text, flush=True))
        try:
            weights_of(measurement.per_fF)
        except WeightsError as error:
            raise WeightsError(f"{cell}: {error}") from None

        # Check the heaviest net at four times the capacitance
        net = heaviest(measurement.per_fF)
        larger = measure(bench, corner, netlist, cell, {net: nets[net]}, out / f"{CHECK_FF:g}fF",
                         added_fF=CHECK_FF, progress=lambda text: print(text, flush=True))
        check = (net, measurement.per_fF[net], larger.per_fF[net])
        if not agree(check[1], check[2]):
            raise WeightsError(f"{cell}: net {net} reads {check[1]:.3f} ps/fF at {ADDED_FF:g} fF and "
                               f"{check[2]:.3f} ps/fF at {CHECK_FF:g} fF")
    except (WeightsError, spice.SchematicError, CornerError, SimulationError) as error:
        print(f"net_weights: error: {error}", file=sys.stderr)
        return 1

    # Write the file only when every run has passed
    text = page(command, args.run, cell, commit, netlist_path, bench, corner, removed, measurement, check)
    load_check = target.with_name(target.name + ".part")
    load_check.write_text(text)
    try:
        load(load_check)
    except WeightsError as error:
        print(f"net_weights: error: the file written does not read back: {error}", file=sys.stderr)
        return 1
    load_check.replace(target)
    print(f"net_weights: base {FIGURE} {measurement.base_ps:.3f} ps; {net} {check[1]:.3f} ps/fF at "
          f"{ADDED_FF:g} fF, {check[2]:.3f} ps/fF at {CHECK_FF:g} fF")
    print(f"net_weights: wrote {target} after {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
