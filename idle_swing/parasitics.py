"""Wiring capacitance by net."""
from __future__ import annotations

import argparse
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# Take these nets as ground or supply, in any case: signoff ties Magic's untied_substrate to 0 by 1 mOhm
SUPPLIES = ("VDD", "VINT", "VSS", "iovdd", "VPWR", "VGND", "gnd", "0", "untied_substrate")

# Show this many couplings in each row
SHOWN = 3

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa]?)(f|farad)?", re.I)

# Split NET__PIECE, signoff's name for a piece of NET where parasitics = "rc"
PIECE = "__"


class ParasiticsError(Exception):
    """A netlist that cannot be read; the message names the file and line."""


@dataclass(frozen=True)
class Capacitor:
    name: str
    a: str
    b: str
    farads: float
    line: int


@dataclass
class Netlist:
    """One subcircuit of an extracted netlist: its nets and its capacitors."""
    path: Path
    cell: str
    ports: list[str]
    nets: list[str]
    capacitors: list[Capacitor]
    globals: list[str] = field(default_factory=list)


@dataclass(frozen=True)
class Row:
    net: str
    to_supplies: float                       # fF
    couplings: tuple[tuple[str, float], ...]  # (other signal net, fF), largest first
    total: float                             # fF

    def largest(self, count: int) -> tuple[tuple[str, float], ...]:
        return self.couplings[:count]


@dataclass(frozen=True)
class Table:
    netlist: Netlist
    supplies: tuple[str, ...]
    rows: tuple[Row, ...]
    couplings: tuple[tuple[str, str, float], ...]   # each signal pair once, largest first, fF
    cell_total: float                               # each capacitor once, fF
    between_supplies: float                         # fF
    within_nets: float                              # fF, between pieces of one net


def farads(text: str, where: str) -> float:
    """A SPICE capacitance such as 1.5e-15, 1.5f or 1.5fF, in farads."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ParasiticsError(f"{where}: '{text}' is not a capacitance")
    number, scale, _ = match.groups()
    return float(number) * SCALE[scale.lower()]


def net_of(node: str) -> str:
    """The net of a node: signoff writes a piece of net n1 as n1__a_21_506n0 where parasitics = "rc"."""
    head, mark, _ = node.partition(PIECE)
    return head if mark and head else node


def _logical_lines(path: Path) -> list[tuple[int, str]]:
    """(first line number, text) with '+' continuations joined and comments dropped."""
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ParasiticsError(f"{path}: no such netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ParasiticsError(f"{path}: cannot read the netlist: {error}") from None
    joined: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = "" if raw.lstrip().startswith("*") else re.split(r"\s[$;]|^[$;]", raw)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not joined:
                raise ParasiticsError(f"{path}:{number}: a continuation line with nothing to continue")
            first, previous = joined[-1]
            joined[-1] = (first, previous + " " + line[1:].strip())
        else:
            joined.append((number, line))
    return joined


def _capacitor(words: list[str], where: str) -> tuple[str, str, float]:
    """Nodes and value of a capacitor card: C a b value, or C a b c=value."""
    nodes = [word for word in words[1:] if "=" not in word]
    values = {key.lower(): value for key, _, value in (word.partition("=") for word in words[1:] if "=" in word)}
    if len(nodes) == 3 and not values.get("c"):
        a, b, text = nodes
    elif len(nodes) == 2 and values.get("c"):
        (a, b), text = nodes, values["c"]
    else:
        raise ParasiticsError(f"{where}: cannot read the capacitor '{' '.join(words)}'")
    value = farads(text, where)
    if value < 0:
        raise ParasiticsError(f"{where}: {words[0]} has a negative value, {text}")
    return a, b, value


def _nodes(words: list[str]) -> list[str]:
    """The nodes of a device or resistor card; an X card ends in its model, a CDL one may have a '/'."""
    plain = [word for word in words[1:] if "=" not in word and word != "/"]
    letter = words[0][0].lower()
    if letter == "m":
        return plain[:4]
    if letter in "rdlv":
        return plain[:2]
    if letter == "q":
        return plain[:3]
    return plain[:-1]


def read(path: Path | str, cell: str | None = None) -> Netlist:
    """The subcircuit `cell` (default: the file's only one) of an extracted netlist."""
    path = Path(path)

    # Key subcircuits by lower case, as SPICE reads them
    found: dict[str, Netlist] = {}
    globals_: list[str] = []
    current: Netlist | None = None
    for number, line in _logical_lines(path):
        where = f"{path}:{number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise ParasiticsError(f"{where}: .subckt inside .subckt {current.cell}")
            if len(words) < 2:
                raise ParasiticsError(f"{where}: .subckt without a name")
            ports = [word for word in words[2:] if "=" not in word]
            current = Netlist(path, words[1], ports, list(ports), [])
        elif head == ".ends":
            if current is None:
                raise ParasiticsError(f"{where}: .ends without .subckt")
            if current.cell.lower() in found:
                raise ParasiticsError(f"{where}: a second .subckt {current.cell}")
            found[current.cell.lower()] = current
            current = None
        elif head == ".global":
            globals_ += words[1:]
        elif head.startswith("."):
            continue
        elif current is None:
            raise ParasiticsError(f"{where}: an element outside any .subckt: '{line[:60]}'")
        elif head[0] == "c":
            a, b, value = _capacitor(words, where)
            current.capacitors.append(Capacitor(words[0], a, b, value, number))
            current.nets += [a, b]
        elif head[0] in "xmrdlvq":
            current.nets += _nodes(words)
        else:
            raise ParasiticsError(f"{where}: cannot read '{line[:60]}'")
    if current is not None:
        raise ParasiticsError(f"{path}: .subckt {current.cell} has no .ends")

    # Pick the cell
    if not found:
        raise ParasiticsError(f"{path}: no .subckt, so this is no extracted cell")
    if cell is None:
        if len(found) != 1:
            raise ParasiticsError(f"{path}: {len(found)} subcircuits ({', '.join(one.cell for one in found.values())}); "
                                  f"name the one wanted with --cell")
        chosen = next(iter(found.values()))
    elif cell.lower() in found:
        chosen = found[cell.lower()]
    else:
        raise ParasiticsError(f"{path}: no .subckt {cell}")
    chosen.globals = globals_

    # Keep each net once, in its first spelling
    spelling: dict[str, str] = {}
    for node in chosen.nets:
        spelling.setdefault(net_of(node).lower(), net_of(node))
    chosen.nets = list(spelling.values())
    return chosen


def tabulate(netlist: Netlist, supplies=SUPPLIES) -> Table:
    """Per signal net: capacitance to supplies, couplings to other signal nets, and total, in fF."""
    supply = {name.lower() for name in (*supplies, *netlist.globals)}
    spelling = {net.lower(): net for net in netlist.nets}
    to_supplies = {net.lower(): 0.0 for net in netlist.nets if net.lower() not in supply}
    pairs: dict[tuple[str, str], float] = {}
    between_supplies = within_nets = 0.0

    # Sort each capacitor by what its two ends are
    for capacitor in netlist.capacitors:
        a, b = net_of(capacitor.a).lower(), net_of(capacitor.b).lower()
        femtofarads = capacitor.farads * 1e15
        if a == b:
            within_nets += femtofarads
        elif a in supply and b in supply:
            between_supplies += femtofarads
        elif a in supply or b in supply:
            to_supplies[b if a in supply else a] += femtofarads
        else:
            pair = tuple(sorted((a, b)))
            pairs[pair] = pairs.get(pair, 0.0) + femtofarads

    # Count each coupling toward both of its nets
    rows = []
    for net in sorted(to_supplies, key=lambda key: spelling[key].lower()):
        couplings = [(spelling[b if a == net else a], value) for (a, b), value in pairs.items() if net in (a, b)]
        couplings.sort(key=lambda item: (-item[1], item[0].lower()))
        total = to_supplies[net] + sum(value for _, value in couplings)
        rows.append(Row(spelling[net], to_supplies[net], tuple(couplings), total))
    ordered = sorted(((spelling[a], spelling[b], value) for (a, b), value in pairs.items()),
                     key=lambda item: (-item[2], item[0].lower(), item[1].lower()))
    cell_total = sum(capacitor.farads for capacitor in netlist.capacitors) * 1e15
    present = tuple(sorted({spelling[net] for net in spelling if net in supply}, key=str.lower))
    return Table(netlist, present, tuple(rows), tuple(ordered), cell_total, between_supplies, within_nets)


def largest(table: Table, count: int) -> tuple[tuple[str, str, float], ...]:
    """The `count` largest couplings between two signal nets, each pair once, parallel capacitors summed."""
    if count < 1:
        raise ParasiticsError(f"--largest takes a count of 1 or more, not {count}")
    return table.couplings[:count]


def schematic_nets(path: Path | str, cell: str) -> list[str]:
    """The nets of the subcircuit `cell` in a schematic, SPICE or CDL."""
    return read(path, cell).nets


def signoff_wiring(report: Path | str, cell: str) -> float:
    """The wiring figure, in fF, that signoff's pex check wrote for `cell` in its report.json."""
    report = Path(report)
    try:
        figures = json.loads(report.read_text(encoding="utf-8"))["figures"]
    except FileNotFoundError:
        raise ParasiticsError(f"{report}: no such report") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise ParasiticsError(f"{report}: cannot read the report's figures: {error}") from None
    key = f"{cell}.wiring_fF"
    if not isinstance(figures, dict) or not isinstance(figures.get(key), (int, float)):
        raise ParasiticsError(f"{report}: no figure {key}")
    return float(figures[key])


def fF(value: float) -> str:
    return f"{value:.3f}"


def markdown(table: Table, count: int | None = None, schematic: list[str] | None = None,
             wiring: tuple[Path, float] | None = None) -> str:
    """The table of one cell, its total and notes, as markdown."""
    netlist = table.netlist
    lines = [f"## {netlist.cell}", "",
             f"From `{netlist.path}`: {len(netlist.capacitors)} capacitors on {len(table.rows)} signal nets. "
             f"Supplies: {', '.join(table.supplies) or 'none'}.", "",
             "| net | to supplies (fF) | largest couplings (fF) | total (fF) |",
             "|---|---:|---|---:|"]
    for row in table.rows:
        shown = ", ".join(f"{other} {fF(value)}" for other, value in row.largest(SHOWN)) or "none"
        lines.append(f"| {row.net} | {fF(row.to_supplies)} | {shown} | {fF(row.total)} |")

    # State the cell's total and how the rows relate to it
    lines += ["", f"Cell total: {fF(table.cell_total)} fF of wiring, each capacitor once, "
                  f"of which {fF(table.between_supplies)} fF lies between supplies."]
    if table.within_nets:
        lines.append(f"{fF(table.within_nets)} fF lies between pieces of one net and is in no row.")
    if not netlist.capacitors:
        lines.append("The netlist holds no capacitor, so every figure is 0 fF.")
    lines.append("A coupling between two signal nets counts toward both nets' totals, so the rows add up to more "
                 "than the cell total. Parallel capacitors between two nets are summed.")
    lines.append("Nets carry the netlist's own names, and the pieces NET__PIECE of a net extracted with "
                 "resistance count toward NET. No other name is mapped.")
    if schematic is not None:
        known = {net.lower() for net in schematic}
        strangers = [row.net for row in table.rows if row.net.lower() not in known]
        lines.append(f"Signal nets not in the schematic: {', '.join(strangers)}." if strangers
                     else "Every signal net is a net of the schematic.")
    if wiring is not None:
        report, figure = wiring
        lines.append(f"signoff's pex figure {netlist.cell}.wiring_fF in `{report}` is {figure:.3f} fF; "
                     f"the cell total differs from it by {round(table.cell_total - figure, 3) + 0.0:.3f} fF.")

    # List the largest couplings of the cell
    if count is not None:
        lines += ["", f"Largest couplings of {netlist.cell}:", "", "| nets | coupling (fF) |", "|---|---:|"]
        lines += [f"| {a}, {b} | {fF(value)} |" for a, b, value in largest(table, count)] or ["| none | |"]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m idle_swing.parasitics", description=__doc__)
    parser.add_argument("netlists", nargs="+", type=Path, metavar="NETLIST")
    parser.add_argument("--cell", help="the subcircuit to read in each netlist (default: its only one)")
    parser.add_argument("--largest", type=int, metavar="N", help="list the N largest couplings of each cell")
    parser.add_argument("--supply", action="append", default=[], metavar="NET",
                        help=f"take NET as a supply too (always: {' '.join(SUPPLIES)})")
    parser.add_argument("--schematic", metavar="PATH", help="name the signal nets missing from this schematic, "
                        "where {cell} stands for the cell's name")
    parser.add_argument("--report", type=Path, help="compare with the wiring_fF figures of this signoff report.json")
    args = parser.parse_args(argv)

    # Read every netlist before printing any table
    pages = []
    try:
        if args.largest is not None and args.largest < 1:
            raise ParasiticsError(f"--largest takes a count of 1 or more, not {args.largest}")
        for path in args.netlists:
            print(f"parasitics: reading {path}", file=sys.stderr, flush=True)
            table = tabulate(read(path, args.cell), (*SUPPLIES, *args.supply))
            cell = table.netlist.cell
            schematic = schematic_nets(args.schematic.replace("{cell}", cell), cell) if args.schematic else None
            wiring = (args.report, signoff_wiring(args.report, cell)) if args.report else None
            pages.append(markdown(table, args.largest, schematic, wiring))
    except ParasiticsError as error:
        print(f"parasitics: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(pages), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
