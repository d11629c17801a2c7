"""Cell builder."""
from __future__ import annotations

import dataclasses
import json
import os
import tempfile
import tomllib
from pathlib import Path

from idle_swing import ROOT, net_weights, rules as rule_table, spice, template
from idle_swing.draw import devices, row, ties
from idle_swing.draw.canvas import Canvas, DrawError
from idle_swing.order import cell as cell_order
from idle_swing.order.problem import OrderError

KIT = "ihp-sg13g2"
SUPPLIES = ("VDD", "VINT", "VSS")
KINDS = ("logic", "tap", "fill")


class ConfigError(Exception):
    """A configuration this library cannot be built for."""


def configured_kit(config: Path) -> str:
    """The kit a signoff configuration names, includes followed."""
    seen: set[Path] = set()

    def kits_of(path: Path) -> list[str]:
        path = path.resolve()
        if path in seen:
            raise ConfigError(f"{path}: includes itself")
        seen.add(path)
        if not path.is_file():
            raise ConfigError(f"{path}: no such configuration")
        try:
            data = tomllib.loads(path.read_text())
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise ConfigError(f"{path}: {error}") from None
        include = data.get("include", [])
        if isinstance(include, str):
            include = [include]
        if not isinstance(include, list) or not all(isinstance(name, str) for name in include):
            raise ConfigError(f"{path}: include must be a path or a list of paths")
        found = [data["kit"]] if "kit" in data else []
        for name in include:
            found += kits_of(ROOT / name)
        return found

    # Require the one kit this library is drawn for
    kits = kits_of(Path(config))
    if len(kits) != 1:
        raise ConfigError(f"{config}: names {'no kit' if not kits else 'the kit ' + str(len(kits)) + ' times'}; a configuration names it once")
    kit = kits[0]
    if kit != KIT:
        raise ConfigError(f"{config}: names the kit {kit!r}; idle-swing is drawn for {KIT} only")
    return kit


def recipe(cell: str, folder: Path) -> dict:
    path = folder / f"{cell}.toml"
    if not path.is_file():
        raise DrawError(f"{cell}: no recipe {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DrawError(f"{path}: {error}") from None
    if data.get("kind") not in KINDS:
        raise DrawError(f"{path}: kind must be one of {', '.join(KINDS)}")
    # Leave the devices' order and the width of a logic cell to the order solver
    if data["kind"] == "logic":
        if "column" in data:
            raise DrawError(f"{path}: holds a hand-written column; the order solver places every device")
        if "sites" in data:
            raise DrawError(f"{path}: gives sites; a logic cell is as wide as the order solver makes it")
    elif not isinstance(data.get("sites"), int) or data["sites"] < 1:
        raise DrawError(f"{path}: sites must be a whole number of sites")
    return data


def read_order(cell: str, folder: Path) -> dict:
    """The order solver's result for `cell` from folder/CELL.json."""
    path = Path(folder) / f"{cell}.json"
    if not path.is_file():
        raise DrawError(f"{cell}: no order {path}; make order writes it")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DrawError(f"{path}: {error}") from None
    if not isinstance(data, dict) or data.get("cell") != cell or data.get("status") not in ("OPTIMAL", "FEASIBLE"):
        raise DrawError(f"{path}: not a drawn order of {cell}")
    # Refuse a result cut short, before the drawer reads it
    try:
        parts = [data["sites"], data["order"]["figures"]["columns"], data["order"]["fingers"], data["wiring"]["nets"]]
    except (KeyError, TypeError) as error:
        raise DrawError(f"{path}: the order of {cell} lacks {error}") from None
    if not isinstance(parts[0], int) or not isinstance(parts[2], list) or not isinstance(parts[3], dict):
        raise DrawError(f"{path}: the order of {cell} is garbled")
    return data


def solve_order(cell: str, folder: Path | None = None, rules=None) -> dict:
    """Order and wire the devices of a logic cell (raises OrderError, DrawError or SchematicError)."""
    folder = Path(folder or ROOT / "cells")
    r = rules or rule_table.load()
    spec = recipe(cell, folder)
    if spec["kind"] != "logic":
        raise DrawError(f"{cell}: a {spec['kind']} cell has no devices to order")
    sub = supplies_respelled(spice.read(folder / f"{cell}.spice", cell))
    # Weigh nets by the committed weights where a cell has them, every net alike where not
    path = folder / "weights" / f"{cell}.toml"
    weights = net_weights.load(path) if path.exists() else None
    return cell_order.solve(sub, template.derive(r), r, weights=weights)


def supplies_respelled(sub):
    """The schematic with its supplies spelled as the row labels them; the SPICE reader ignores case."""
    rails = {s.lower(): s for s in SUPPLIES}
    respelled = [dataclasses.replace(d, d=rails.get(d.d.lower(), d.d), g=rails.get(d.g.lower(), d.g),
                                     s=rails.get(d.s.lower(), d.s), b=rails.get(d.b.lower(), d.b)) for d in sub.devices]
    sub = spice.Subckt(sub.name, [rails.get(p.lower(), p) for p in sub.ports], respelled, sub.path)
    missing = [s for s in SUPPLIES if s not in sub.ports]
    if missing:
        raise DrawError(f"{sub.name}: the schematic lacks the supply ports {', '.join(missing)}")
    return sub


def draw(cell: str, folder: Path | None = None, rules=None, order: dict | None = None) -> Canvas:
    """The cell drawn in memory (raises DrawError, OrderError or SchematicError).

    A logic cell is drawn from `order`, the order solver's result, or from a fresh solve without one.
    """
    # Read the rules, template, schematic and recipe
    folder = Path(folder or ROOT / "cells")
    r = rules or rule_table.load()
    t = template.derive(r)
    sub = spice.read(folder / f"{cell}.spice", cell)
    spec = recipe(cell, folder)
    sub = supplies_respelled(sub)

    # Order and wire a logic cell's devices, which sets its width
    kind = spec["kind"]
    if kind == "logic":
        if not sub.devices:
            raise DrawError(f"{cell}: a logic cell needs devices")
        order = order or cell_order.solve(sub, t, r)
        width = template.snap(order["sites"] * t.site_w)
    else:
        if sub.devices:
            raise DrawError(f"{cell}: a {kind} cell holds no device, the schematic has {len(sub.devices)}")
        width = template.snap(spec["sites"] * t.site_w)

    # Draw the row frame, leaving out the pSD band on a tap for its N+ tie
    c = Canvas(cell, r)
    row.frame(c, t, width, psd_band=kind != "tap")

    # Draw the devices and their wiring, or the ties
    if kind == "logic":
        drawn = devices.draw(c, t, sub, order)
        if abs(drawn - width) > 1e-6:
            raise DrawError(f"{cell}: the order gives {order['sites']} sites, the drawing {drawn} um")
    elif kind == "tap":
        ties.tap(c, t, width)

    c.merge_layers()
    devices.check_areas(c)
    return c


def build(cell: str, out: Path, folder: Path | None = None, config: Path | None = None, rules=None,
          orders: Path | None = None) -> Path:
    """Draw `cell` and write out/CELL.gds, a logic cell from orders/CELL.json if given; on any error nothing is written."""
    if config is not None:
        configured_kit(config)
    order = None
    if orders is not None and recipe(cell, Path(folder or ROOT / "cells"))["kind"] == "logic":
        order = read_order(cell, orders)
    canvas = draw(cell, folder, rules, order)

    # Write to a temporary file and rename, so a failed write leaves no partial GDS
    out.mkdir(parents=True, exist_ok=True)
    target = out / f"{cell}.gds"
    handle, temporary = tempfile.mkstemp(suffix=".gds", dir=out)
    os.close(handle)
    try:
        canvas.write(temporary)
        os.replace(temporary, target)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)
    return target
