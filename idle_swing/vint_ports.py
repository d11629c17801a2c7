"""V_int input check."""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from idle_swing.char import libread

# Statements of a structural netlist as OpenROAD and Yosys write it
_MODULE = re.compile(r"^module\s+(\S+)\s*\((.*)\)$", re.S)
_DECLARATION = re.compile(r"^(input|output|inout|wire)\s*(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.+)$", re.S)
_ASSIGN = re.compile(r"^assign\s+(.+?)\s*=\s*(.+)$", re.S)
_INSTANCE = re.compile(r"^(\S+)\s+(\\\S+|\S+)\s*\((.*)\)$", re.S)
_CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
_NAME = re.compile(r"^(\\\S+|[A-Za-z_][\w$]*(\s*\[\s*\d+\s*\])?)$")


class VintPortError(RuntimeError):
    """A netlist or Liberty file that the check cannot read."""


@dataclass
class Netlist:
    module: str
    ports: dict[str, str]                               # bit name: direction
    instances: list[tuple[str, str, dict[str, str]]]    # cell, instance, pin: net


def _bit(name: str) -> str:
    """One spelling for a net: escaped names lose their backslash, a bus bit its spaces."""
    name = name.strip()
    if name.startswith("\\"):
        return name[1:]
    return re.sub(r"\s+", "", name)


def _statements(text: str) -> list[str]:
    """The netlist's statements, comments removed, each without its ';'."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    statements = []
    for part in re.split(r";|\bendmodule\b", text):
        part = " ".join(part.split())
        if part:
            statements.append(part)
    return statements


def read_netlist(path: Path) -> Netlist:
    """The top module's ports and instances, with assigned nets merged."""
    if not path.is_file():
        raise VintPortError(f"{path}: no netlist")
    statements = _statements(path.read_text())
    if not statements or not (first := _MODULE.match(statements[0])):
        raise VintPortError(f"{path}: no module header")
    module = first.group(1)
    ports: dict[str, str] = {}
    instances: list[tuple[str, str, dict[str, str]]] = []
    same: dict[str, str] = {}

    def root(net: str) -> str:
        while net in same:
            net = same[net]
        return net

    # Read each statement; refuse one of no known kind
    for statement in statements[1:]:
        if statement.startswith("module "):
            raise VintPortError(f"{path}: more than one module; give the flattened netlist")
        if match := _DECLARATION.match(statement):
            kind, bus, high, low, names = match.groups()
            for name in names.split(","):
                name = _bit(name)
                if not _NAME.match(name):
                    raise VintPortError(f"{path}: unread name {name!r} in: {statement}")
                if kind == "wire":
                    continue
                if bus:
                    step = -1 if int(high) > int(low) else 1
                    for index in range(int(high), int(low) + step, step):
                        ports[f"{name}[{index}]"] = kind
                else:
                    ports[name] = kind
        elif match := _ASSIGN.match(statement):
            left, right = _bit(match.group(1)), _bit(match.group(2))
            if not _NAME.match(left) or not _NAME.match(right):
                raise VintPortError(f"{path}: unread assign: {statement}")
            if root(left) != root(right):
                same[root(left)] = root(right)
        elif match := _INSTANCE.match(statement):
            cell, name, body = match.groups()
            connections = {pin: _bit(net) for pin, net in _CONNECTION.findall(body)}
            if _CONNECTION.sub("", body).replace(",", "").strip():
                raise VintPortError(f"{path}: unread connections of {name}: {statement}")
            instances.append((cell, _bit(name), connections))
        else:
            raise VintPortError(f"{path}: unread statement: {statement}")

    # Merge the nets that assign statements join
    instances = [(cell, name, {pin: root(net) for pin, net in pins.items() if net})
                 for cell, name, pins in instances]
    return Netlist(module, {root(port): kind for port, kind in ports.items()}, instances)


def vint_inputs(liberty: Path) -> dict[str, set[str]]:
    """Each level shifter's input pins that take V_int, from the Liberty file."""
    if not liberty.is_file():
        raise VintPortError(f"{liberty}: no Liberty file")
    try:
        library = libread.read(liberty)
    except libread.LibertyReadError as error:
        raise VintPortError(str(error)) from None
    found: dict[str, set[str]] = {}
    for cell in library.groups("cell"):
        if cell.attributes.get("is_level_shifter") != "true":
            continue
        pins = {pin.name for pin in cell.groups("pin")
                if pin.attributes.get("direction") == "input" and pin.attributes.get("related_power_pin") == "VINT"}
        if not pins:
            raise VintPortError(f"{liberty}: level shifter {cell.name} has no input on VINT")
        found[cell.name] = pins
    if not found:
        raise VintPortError(f"{liberty}: no level shifter")
    return found


def check(netlist: Netlist, shifters: dict[str, set[str]]) -> tuple[list[str], list[str]]:
    """Lines for the V_int inputs that come straight from an input port, and faults for the rest."""
    on_net: dict[str, list[tuple[str, str, str]]] = {}
    for cell, name, pins in netlist.instances:
        for pin, net in pins.items():
            on_net.setdefault(net, []).append((cell, name, pin))
    good: list[str] = []
    faults: list[str] = []
    for cell, name, pins in netlist.instances:
        for pin in sorted(shifters.get(cell, ())):
            net = pins.get(pin)
            if net is None:
                faults.append(f"{name} ({cell}): {pin} is not connected")
                continue
            if netlist.ports.get(net) != "input":
                faults.append(f"{name} ({cell}): {pin} is on {net}, which is no input port of {netlist.module}")
                continue
            others = [(c, n, p) for c, n, p in on_net[net] if p not in shifters.get(c, ())]
            for other_cell, other_name, other_pin in others:
                faults.append(f"{name} ({cell}): {pin} shares {net} with {other_pin} of {other_name} ({other_cell})")
            if not others:
                good.append(f"{name} ({cell}): {pin} from input port {net}")
    return good, faults


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m idle_swing.vint_ports",
                                     description="Check that each level shifter's V_int input comes straight from an input port.")
    parser.add_argument("netlist", type=Path, help="the block's flattened structural Verilog")
    parser.add_argument("liberty", type=Path, help="a Liberty file with the level shifters")
    args = parser.parse_args(argv)
    try:
        netlist = read_netlist(args.netlist)
        shifters = vint_inputs(args.liberty)
    except VintPortError as error:
        print(f"vint_ports: {error}", file=sys.stderr)
        return 2
    good, faults = check(netlist, shifters)
    for line in good:
        print(f"vint_ports: {line}")
    for line in faults:
        print(f"vint_ports: FAULT {line}")
    print(f"vint_ports: {len(good) + len(faults)} V_int inputs of level shifters in {netlist.module}, {len(faults)} faults")
    if not good and not faults:
        print(f"vint_ports: {netlist.module} places no level shifter", file=sys.stderr)
        return 2
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
