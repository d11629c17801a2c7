"""Converter comparison with the kit's level shifter."""
from __future__ import annotations

import argparse
import math
import re
import sys
import time
from collections.abc import Sequence
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from idle_swing import ROOT
from idle_swing.char import corners as corner_table
from idle_swing.char import ngspice
from idle_swing.char.corners import Corner, CornerError
from idle_swing.char.ngspice import SimulationError
from idle_swing.kit import KIT

GENERATOR = "`python -m idle_swing.compare`"
BENCHES = ROOT / "benches"
CELLS = ROOT / "cells"
PAGE = "compare.md"

# Name the kit's level shifter and its netlist under $PDK_ROOT
KIT_CELL = "sg13g2_LevelUp"
KIT_NETLIST = Path(KIT, "libs.ref", "sg13g2_io", "spice", "sg13g2_io.spi")

# Name the folder that `signoff extract` writes; `make kit-extract` puts the kit cell in its kit folder
EXTRACTED = ROOT / "build" / "extracted"
KIT_FOLDER = "kit"

# Connect each kit cell port, by its lower-case name, to a wrapper port
KIT_PORTS = {"i": "A", "o": "X", "iovdd": "VDD", "vdd": "VINT", "vss": "VSS"}

# List the ports in the order of the kit's own netlist
KIT_ORDER = ("vdd", "iovdd", "vss", "i", "o")

# Run at most two ngspice processes at once
WORKERS = 2

# Name the two views of each cell, one table a corner each, the extracted one first
AFTER = "extracted"
BEFORE = "schematic"
VIEWS = ((AFTER, "After extraction"), (BEFORE, "Before extraction"))

# Table columns: bench figure, heading, format (None: three significant digits)
COLUMNS = (
    ("tp_100f", "delay at 100 fF (ns)", "{:.3f}"),
    ("tp_1p", "delay at 1 pF (ns)", "{:.3f}"),
    ("p_100f", "power at 100 fF (µW)", "{:.1f}"),
    ("p_1p", "power at 1 pF (µW)", "{:.1f}"),
    ("iq_lo", "static current, A low (nA)", None),
    ("iq_hi", "static current, A high (nA)", None),
)
FIGURES = tuple(name for name, _, _ in COLUMNS)

# Name the wrapper ifsb_x1, as the bench instantiates that name, and tie an n1 to VINT
# for the bench's island probe, as the kit cell has no n1
_WRAPPER = """* Stand in for ifsb_x1: the kit's {cell} in our port order
* Map vdd to VINT and iovdd to VDD; tie n1 to VINT for the bench's island probe
.subckt ifsb_x1 A X VDD VINT VSS
Xlevelup {nets} {cell}
Vn1 n1 VINT 0
.ends ifsb_x1
"""

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class CompareError(RuntimeError):
    """A missing input, an unreadable figure or a failed run."""


def wrapper(ports: Sequence[str], source: str) -> str:
    """The ifsb_x1 stand-in that connects the kit cell's ports, given in its order, by name."""
    names = [port.lower() for port in ports]
    unknown = [port for port in ports if port.lower() not in KIT_PORTS]
    if unknown:
        raise CompareError(f"{source}: {KIT_CELL} has unknown port {', '.join(unknown)}; "
                           f"expected {' '.join(KIT_PORTS)}")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CompareError(f"{source}: {KIT_CELL} lists port {', '.join(repeated)} twice")
    missing = [name for name in KIT_PORTS if name not in names]
    if missing:
        raise CompareError(f"{source}: {KIT_CELL} has no port {', '.join(missing)}")
    return _WRAPPER.format(cell=KIT_CELL, nets=" ".join(KIT_PORTS[name] for name in names))


WRAPPER = wrapper(KIT_ORDER, "the kit's port order")


def subckt_ports(text: str, source: str, cell: str = KIT_CELL) -> list[str]:
    """The port names on the netlist's one .subckt line for the cell, with its + lines."""
    lines = text.splitlines()
    found = []
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1].lower() != cell.lower():
            continue

        # Join continuation lines, then stop at the first parameter
        for more in lines[number + 1:]:
            if not more.lstrip().startswith("+"):
                break
            words += more.lstrip()[1:].split()
        ports = []
        for word in words[2:]:
            if "=" in word or word.lower() == "params:":
                break
            ports.append(word)
        found.append(ports)
    if not found:
        raise CompareError(f"{source}: no .subckt {cell}")
    if len(found) > 1:
        raise CompareError(f"{source}: .subckt {cell} appears {len(found)} times")
    return found[0]


def netlist_ports(path: Path, cell: str, stage: str) -> list[str]:
    """The cell's ports in a netlist file, which must exist and hold the cell once."""
    if not path.is_file():
        raise CompareError(f"cannot simulate {cell} {stage}: no netlist {path}")
    return subckt_ports(path.read_text(errors="replace"), str(path), cell)


def extracted_kit(path: Path) -> tuple[Path, str]:
    """The kit cell's extracted netlist and the wrapper built from its port names."""
    path = path.absolute()
    return path, wrapper(netlist_ports(path, KIT_CELL, "after extraction"), str(path))


def shown(path: Path) -> str:
    """A path relative to the project when it lies inside it."""
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.as_posix()


@dataclass(frozen=True)
class Device:
    name: str
    bench: str
    kit: bool = False


DEVICES = (
    Device("ifsi_x1", "conv_ifsi_x1"),
    Device("ifsb_x1", "conv_ifsb_x1"),
    Device(KIT_CELL, "conv_ifsb_x1", kit=True),
)


def parse_figures(output: str, source: str, names: tuple[str, ...] = FIGURES) -> dict[str, float]:
    """Read each named `name = value` line once; a missing, repeated or non-numeric figure fails."""
    found: dict[str, float] = {}
    for line in output.splitlines():
        match = _FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise CompareError(f"{source}: figure {name} is no number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise CompareError(f"{source}: figure {name} is not finite: {line.strip()!r}")
        if name in found:
            raise CompareError(f"{source}: figure {name} printed twice, {found[name]:g} and {value:g}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CompareError(f"{source}: no figure {', '.join(missing)} in the output")
    return found


def significant(value: float) -> str:
    """Three significant digits without an exponent, as static currents span decades."""
    if value == 0:
        return "0"
    return f"{value:.{max(0, 2 - math.floor(math.log10(abs(value))))}f}"


def kit_netlist() -> Path:
    """The kit's IO netlist, checked to hold the level shifter."""
    try:
        path = ngspice.pdk_root() / KIT_NETLIST
    except SimulationError as error:
        raise CompareError(f"cannot simulate {KIT_CELL}: {error}") from None
    if not path.is_file():
        raise CompareError(f"cannot simulate {KIT_CELL}: no kit netlist {path}")
    subckt = re.compile(rf"^\s*\.subckt\s+{KIT_CELL}\s", re.MULTILINE | re.IGNORECASE)
    if not subckt.search(path.read_text(errors="replace")):
        raise CompareError(f"cannot simulate {KIT_CELL}: {path} has no .subckt {KIT_CELL}")
    return path


def bench_body(bench: str) -> str:
    """The bench without its title line."""
    path = BENCHES / f"{bench}.sp"
    if not path.is_file():
        raise CompareError(f"{path}: no bench")
    _, newline, body = path.read_text().partition("\n")
    if not newline or not body.strip():
        raise CompareError(f"{path}: no bench body after the title line")
    return body


def extracted_path(folder: Path, device: Device) -> Path:
    """Where `signoff extract` writes the cell's netlist: the kit cell in the kit folder."""
    return folder / KIT_FOLDER / f"{device.name}.spice" if device.kit else folder / f"{device.name}.spice"


def sources(folder: Path = EXTRACTED) -> dict[tuple[str, str], tuple[Path, str]]:
    """(view, cell) -> netlist and kit wrapper, for both views, each file checked."""
    found: dict[tuple[str, str], tuple[Path, str]] = {}
    for device in DEVICES:
        extracted = extracted_path(folder, device)
        if device.kit:
            found[(AFTER, device.name)] = extracted_kit(extracted)
            found[(BEFORE, device.name)] = (kit_netlist(), WRAPPER)
            continue

        # Hold the extracted ports to the schematic's order, as the bench connects them by position
        schematic = CELLS / f"{device.name}.spice"
        ports = netlist_ports(schematic, device.name, "before extraction")
        extracted_ports = netlist_ports(extracted, device.name, "after extraction")
        if [port.lower() for port in extracted_ports] != [port.lower() for port in ports]:
            raise CompareError(f"{extracted}: .subckt {device.name} has ports {' '.join(extracted_ports)}, "
                               f"its schematic {' '.join(ports)}")
        found[(AFTER, device.name)] = (extracted.absolute(), "")
        found[(BEFORE, device.name)] = (schematic, "")
    return found


def deck(device: Device, corner: Corner, netlist: Path, kit_wrapper: str = WRAPPER) -> str:
    """Title, corner header, netlist include and the kit cell's wrapper, then the bench body."""
    lines = [f"compare: {device.name} on {device.bench} at {corner.name}", corner.header().rstrip("\n"),
             f".include {netlist}"]
    if device.kit:
        lines.append(kit_wrapper.rstrip("\n"))
    return "\n".join(lines) + "\n" + bench_body(device.bench)


def netlists_section(found: dict[tuple[str, str], tuple[Path, str]], folder: Path) -> list[str]:
    """The table of netlists and where the extracted ones come from."""
    lines = [
        "## Netlists",
        "",
        "Each corner has two tables. The first gives each cell on its extracted netlist. The second gives the "
        "converters on their schematics and the kit cell on the kit's netlist, which shows what extraction adds.",
        "",
        "| cell | after extraction | before extraction |",
        "|---|---|---|",
    ]
    for device in DEVICES:
        before = f"$PDK_ROOT/{KIT_NETLIST.as_posix()}" if device.kit else shown(found[(BEFORE, device.name)][0])
        lines.append(f"| `{device.name}` | `{shown(found[(AFTER, device.name)][0])}` | `{before}` |")
    lines.append("")
    if folder == EXTRACTED:
        lines.append("`make compare` writes the extracted netlists before it runs the benches. "
                     "`signoff extract signoff/idle_swing.toml` extracts the converters from their layouts in "
                     "`build/gds/`. `make kit-extract` extracts the kit cell from the kit's GDS with "
                     "`signoff extract signoff/kit_levelup.toml`. Magic extracts all three the same way, into "
                     "flat netlists with their wiring capacitance.")
    else:
        lines.append(f"The extracted netlists come from `{shown(folder)}`, given with `--extracted`.")
    lines += [
        "",
        f"`{KIT_CELL}` runs through the `ifsb_x1` bench, as it has the same polarity. A wrapper reads the port "
        "names on the `.subckt` line of each of its netlists and connects vdd to VINT, iovdd to VDD, vss to "
        "VSS, i to A and o to X. The bench also probes the island node n1 of our converters, which the kit "
        f"cell lacks. The wrapper ties an n1 to VINT, so the island lift is not reported for `{KIT_CELL}`. "
        "The sign-off limits hold the lift of our converters, and the tables leave it out.",
    ]
    return lines


def page(corners: list[Corner], figures: dict[tuple[str, str, str], dict[str, float]], runs: int,
         found: dict[tuple[str, str], tuple[Path, str]], folder: Path = EXTRACTED) -> str:
    """The comparison page: two tables a corner, the extracted one first."""
    heading = "| cell | " + " | ".join(title for _, title, _ in COLUMNS) + " |"
    rule = "|---|" + "---|" * len(COLUMNS)
    generator = GENERATOR if folder == EXTRACTED else f"`python -m idle_swing.compare --extracted {shown(folder)}`"
    lines = [
        f"Generated by {generator} from `benches/conv_ifsi_x1.sp` and `benches/conv_ifsb_x1.sp`.",
        "",
        "# Converters beside the kit's level shifter",
        "",
        f"These tables set `ifsi_x1` and `ifsb_x1` beside the kit's level shifter `{KIT_CELL}`, after "
        "extraction and before it. Each cell runs through the project's converter bench on its own VDD and "
        "VINT supplies.",
        "",
        "A takes a 25 MHz square wave from 0 V to V_int with 100 ps edges. The delay runs from V_int/2 on A "
        "to V_ext/2 on the output and is the mean of the rising and falling edges of the third period. The "
        "power is the mean of VDD and VINT power over two whole periods. The static current is the magnitude "
        "of the VDD current plus the magnitude of the VINT current at the end of a 100 ns hold.",
        "",
        f"The page comes from {runs} ngspice runs, one for each cell and netlist at each corner, at most "
        f"{WORKERS} at a time and each on one thread.",
        "",
        *netlists_section(found, folder),
    ]
    for corner in corners:
        lines += ["", f"## {corner.name}", "",
                  f"{corner.process} models, V_ext {corner.vdd:.2f} V, V_int {corner.vint:.2f} V, "
                  f"{corner.temp:g} °C."]
        for view, title in VIEWS:
            lines += ["", f"### {title}", "", heading, rule]
            for device in DEVICES:
                values = figures[(view, corner.name, device.name)]
                cells = [form.format(values[name]) if form else significant(values[name])
                         for name, _, form in COLUMNS]
                lines.append(f"| `{device.name}` | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def simulate(deck_text: str, folder: Path) -> tuple[str, float]:
    """One bench run; returns the output and the CPU seconds."""
    run = ngspice.run(deck_text, folder, "run")
    return run.output, run.cpu_seconds


def run_all(jobs: dict[tuple[str, str, str], str], out: Path) -> dict[tuple[str, str, str], dict[str, float]]:
    """Run every deck, at most WORKERS at once, and read its figures; the first failure stops the rest."""
    figures: dict[tuple[str, str, str], dict[str, float]] = {}
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        pending = {pool.submit(simulate, text, out / "runs" / view / corner / device): (view, corner, device)
                   for (view, corner, device), text in jobs.items()}
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                view, corner, device = pending.pop(future)
                folder = out / "runs" / view / corner / device
                try:
                    output, cpu = future.result()
                    figures[(view, corner, device)] = parse_figures(output, str(folder))
                except (SimulationError, CompareError):
                    for other in pending:
                        other.cancel()
                    raise
                values = figures[(view, corner, device)]
                print(f"compare: [{len(figures)}/{len(jobs)}] {device} {view} at {corner}: "
                      f"tp_100f {values['tp_100f']:.3f} ns, tp_1p {values['tp_1p']:.3f} ns, "
                      f"{cpu:.1f} s of CPU", flush=True)
    return figures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m idle_swing.compare", description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "compare")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED, metavar="FOLDER",
                        help=f"read the extracted netlists from FOLDER, {KIT_CELL} from FOLDER/{KIT_FOLDER} "
                             f"(default {shown(EXTRACTED)})")
    args = parser.parse_args(argv)
    folder = args.extracted.absolute()
    start = time.monotonic()

    # Check every input and build every deck before the first run
    try:
        corners = list(corner_table.load().values())
        found = sources(folder)
        jobs = {(view, corner.name, device.name): deck(device, corner, *found[(view, device.name)])
                for view, _ in VIEWS for corner in corners for device in DEVICES}
    except (CompareError, CornerError, SimulationError) as error:
        print(f"compare: error: {error}", file=sys.stderr)
        return 1
    print(f"compare: {len(jobs)} runs, {len(DEVICES)} cells on {len(VIEWS)} netlists at {len(corners)} "
          f"corners, at most {WORKERS} at a time", flush=True)
    for (view, cell), (path, _) in found.items():
        print(f"compare: {cell} {view} from {path}", flush=True)

    # Run, then write the page only when every run has passed
    try:
        figures = run_all(jobs, args.out)
    except (CompareError, SimulationError) as error:
        print(f"compare: error: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    part = args.out / f"{PAGE}.part"
    part.write_text(page(corners, figures, len(jobs), found, folder))
    part.replace(args.out / PAGE)
    print(f"compare: wrote {args.out / PAGE} after {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
