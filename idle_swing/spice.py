"""Schematic reader."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[munpf]?)(m)?$", re.I)


class SchematicError(Exception):
    """A schematic that cannot be read; the message names the file and line."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str            # "n" or "p"
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float             # µm, all fingers together, as the kit's models read it
    l: float             # µm
    ng: int = 1          # fingers
    m: int = 1

    @property
    def finger_w(self) -> float:
        return self.w / self.ng

    @property
    def total_w(self) -> float:
        return self.w * self.m


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    path: Path | None = None

    def device(self, name: str) -> Device:
        for device in self.devices:
            if device.name.lower() == name.lower():
                return device
        raise SchematicError(f"{self.path}: {self.name} has no device {name}")

    def nets(self) -> set[str]:
        found = set(self.ports)
        for device in self.devices:
            found |= {device.d, device.g, device.s, device.b}
        return found


def subckt_lines(text: str, name: str, source: str) -> list[str]:
    """The lines of `.subckt name` through its `.ends` in a netlist's text (raises SchematicError)."""
    lines = text.splitlines()
    starts = [number for number, line in enumerate(lines)
              if len(line.split()) > 1 and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == name.lower()]
    if len(starts) != 1:
        raise SchematicError(f"{source}: {len(starts)} .subckt {name}, expected one")
    for number in range(starts[0] + 1, len(lines)):
        words = lines[number].split()
        if words and words[0].lower() == ".ends":
            return lines[starts[0]:number + 1]
    raise SchematicError(f"{source}: .subckt {name} has no .ends")


def value_um(text: str, where: str) -> float:
    """A SPICE length in metres as µm; a trailing 'm' after the scale is read as metre."""
    match = NUMBER.match(text.strip())
    if not match:
        raise SchematicError(f"{where}: '{text}' is not a length")
    number, scale, _ = match.groups()
    factor = 1e6 if scale.lower() == "meg" else SCALE[scale.lower()]
    return round(float(number) * factor * 1e6, 6)


def _logical_lines(path: Path):
    """(first line number, text) with '+' continuations joined and comments dropped."""
    joined: list[tuple[int, str]] = []
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise SchematicError(f"{path}: cannot read the schematic: {error}") from None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise SchematicError(f"{path}:{number}: a continuation line with nothing to continue")
            first, text = joined[-1]
            joined[-1] = (first, text + " " + line.lstrip()[1:])
        else:
            joined.append((number, line.strip()))
    return joined


def read(path: Path | str, cell: str | None = None) -> Subckt:
    """The subcircuit `cell` (default: the file's only one) of a schematic."""
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"{path}: no such schematic")

    # Key names by lower case, as SPICE reads them; keep the first spelling
    found: dict[str, Subckt] = {}
    current: Subckt | None = None
    spelling: dict[str, str] = {}
    for number, line in _logical_lines(path):
        where = f"{path}:{number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise SchematicError(f"{where}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise SchematicError(f"{where}: .subckt without a name")
            current = Subckt(words[1], list(words[2:]), path=path)
            opened = number
            if any("=" in port for port in current.ports):
                raise SchematicError(f"{where}: parameters on the .subckt line are not used here")
            spelling = {}
            for port in current.ports:
                if port.lower() in spelling:
                    raise SchematicError(f"{where}: {current.name} lists the port {port} twice")
                spelling[port.lower()] = port
        elif head == ".ends":
            if current is None:
                raise SchematicError(f"{where}: .ends without .subckt")
            if len(words) > 1 and words[1].lower() != current.name.lower():
                raise SchematicError(f"{where}: .ends {words[1]} closes .subckt {current.name}")
            if current.name.lower() in found:
                raise SchematicError(f"{path}:{opened}: a second .subckt {current.name}")
            found[current.name.lower()] = current
            current = None
        elif head[0] in "xm":
            if current is None:
                raise SchematicError(f"{where}: a device outside any .subckt")
            current.devices.append(_device(words, where, spelling))
        elif head == ".end":
            continue
        else:
            raise SchematicError(f"{where}: cannot read '{line}'")
    if current is not None:
        raise SchematicError(f"{path}: .subckt {current.name} has no .ends")

    # Pick the cell
    if cell is None:
        if len(found) != 1:
            raise SchematicError(f"{path}: {len(found)} subcircuits; name the one wanted")
        cell = next(iter(found))
    if cell.lower() not in found:
        raise SchematicError(f"{path}: no .subckt {cell}")
    sub = found[cell.lower()]
    _check(sub)
    return sub


def _device(words: list[str], where: str, spelling: dict[str, str]) -> Device:
    name = words[0]
    nodes = [word for word in words[1:] if "=" not in word]
    params = [word for word in words[1:] if "=" in word]
    if len(nodes) != 5:
        raise SchematicError(f"{where}: {name} needs drain gate source body and a model, found {' '.join(nodes)}")
    *terminals, model = nodes
    model = model.lower()
    if model not in MODELS:
        raise SchematicError(f"{where}: {name} uses the unknown device model '{nodes[-1]}' (known: {', '.join(sorted(MODELS))})")

    # Spell each net as it was first written
    d, g, s, b = (spelling.setdefault(net.lower(), net) for net in terminals)

    # Read w, l, ng and m
    values: dict[str, str] = {}
    for param in params:
        key, _, text = param.partition("=")
        if not key or not text:
            raise SchematicError(f"{where}: cannot read the parameter '{param}'")
        values[key.lower()] = text
    unknown = set(values) - {"w", "l", "ng", "m"}
    if unknown:
        raise SchematicError(f"{where}: {name} has parameters this library does not draw: {', '.join(sorted(unknown))}")
    if "w" not in values or "l" not in values:
        raise SchematicError(f"{where}: {name} needs w and l")
    try:
        ng = int(values.get("ng", "1"))
        m = int(values.get("m", "1"))
    except ValueError:
        raise SchematicError(f"{where}: {name} has a fractional ng or m") from None
    if ng < 1 or m < 1:
        raise SchematicError(f"{where}: {name} has ng or m below 1")
    w, l = value_um(values["w"], where), value_um(values["l"], where)
    if w <= 0 or l <= 0:
        raise SchematicError(f"{where}: {name} has w = {w} um and l = {l} um; both must be above zero")
    return Device(name, MODELS[model], model, d, g, s, b, w, l, ng, m)


def _check(sub: Subckt) -> None:
    names = [device.name.lower() for device in sub.devices]
    twice = sorted({device.name for device in sub.devices if names.count(device.name.lower()) > 1})
    if twice:
        raise SchematicError(f"{sub.path}: {sub.name} names devices twice: {', '.join(twice)}")
