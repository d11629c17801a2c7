"""Cell builder."""
from __future__ import annotations

import dataclasses
import os
import tempfile
import tomllib
from pathlib import Path

from idle_swing import ROOT, rules as rule_table, spice, template
from idle_swing.draw import devices, row, ties
from idle_swing.draw.canvas import Canvas, DrawError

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
    if not isinstance(data.get("sites"), int) or data["sites"] < 1:
        raise DrawError(f"{path}: sites must be a whole number of sites")
    return data


def draw(cell: str, folder: Path | None = None, rules=None) -> Canvas:
    """The cell drawn in memory (raises DrawError or SchematicError)."""
    # Read the rules, template, schematic and recipe
    folder = Path(folder or ROOT / "cells")
    r = rules or rule_table.load()
    t = template.derive(r)
    sub = spice.read(folder / f"{cell}.spice", cell)
    spec = recipe(cell, folder)

    # Spell the supplies as the row labels them; the SPICE reader ignores case
    rails = {s.lower(): s for s in SUPPLIES}
    respelled = [dataclasses.replace(d, d=rails.get(d.d.lower(), d.d), g=rails.get(d.g.lower(), d.g),
                                     s=rails.get(d.s.lower(), d.s), b=rails.get(d.b.lower(), d.b)) for d in sub.devices]
    sub = spice.Subckt(sub.name, [rails.get(p.lower(), p) for p in sub.ports], respelled, sub.path)
    missing = [s for s in SUPPLIES if s not in sub.ports]
    if missing:
        raise DrawError(f"{cell}: the schematic lacks the supply ports {', '.join(missing)}")

    # Draw the row frame, leaving out the pSD band on a tap for its N+ tie
    width = template.snap(spec["sites"] * t.site_w)
    c = Canvas(cell, r)
    kind = spec["kind"]
    row.frame(c, t, width, psd_band=kind != "tap")

    # Draw the devices or the ties
    if kind == "logic":
        columns = spec.get("column", [])
        if len(columns) != 1:
            raise DrawError(f"{cell}: this drawer takes one column; the order solver draws more")
        signals = [p for p in sub.ports if p not in SUPPLIES]
        devices.column(c, t, sub, columns[0], width, signals)
        used = {d.name for d in sub.devices}
        drawn = {columns[0]["n"], columns[0]["p"]}
        if used != drawn:
            raise DrawError(f"{cell}: devices {', '.join(sorted(used - drawn))} are in the schematic but not in the order")
    else:
        if sub.devices:
            raise DrawError(f"{cell}: a {kind} cell holds no device, the schematic has {len(sub.devices)}")
        if kind == "tap":
            ties.tap(c, t, width)

    c.merge_layers()
    return c


def build(cell: str, out: Path, folder: Path | None = None, config: Path | None = None, rules=None) -> Path:
    """Draw `cell` and write out/CELL.gds; on any error nothing is written."""
    if config is not None:
        configured_kit(config)
    canvas = draw(cell, folder, rules)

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
