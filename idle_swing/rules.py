"""Rule table."""
from __future__ import annotations

import math
import tomllib
from collections.abc import Mapping
from pathlib import Path

from . import ROOT
from .kit import KIT

DEFAULT_PATH = ROOT / "tech" / "sg13g2_rules.toml"

# Treat rule values within this (µm) as equal
TOLERANCE = 0.0001


class RulesError(ValueError):
    """The rule table is missing, unparsable or not a table for this kit."""


def _is_number(value) -> bool:
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


class Rules:
    """Rule values and layer numbers of one table (read-only)."""

    def __init__(self, kit: str, rules: Mapping[str, float],
                 layers: Mapping[str, tuple[int, int]], source: str):
        self.kit = kit
        self.rules = dict(rules)
        self.layers = dict(layers)
        self.source = source

    @classmethod
    def from_dict(cls, data: Mapping, source: str = "<dict>") -> "Rules":
        """Check a TOML-shaped mapping and make a Rules of it."""
        if not isinstance(data, Mapping):
            raise RulesError(f"{source}: not a table")

        # Check the kit
        kit = data.get("kit")
        if kit != KIT:
            raise RulesError(f"{source}: kit = {kit!r}, this library is drawn for {KIT!r}")

        # Read the [layers] table
        layers_in = data.get("layers")
        if not isinstance(layers_in, Mapping) or not layers_in:
            raise RulesError(f"{source}: no [layers] table")
        layers = {}
        for name, ld in layers_in.items():
            if (not isinstance(ld, (list, tuple)) or len(ld) != 2
                    or not all(isinstance(x, int) and not isinstance(x, bool) and x >= 0
                               for x in ld)):
                raise RulesError(f"{source}: layer {name} = {ld!r} is not [layer, datatype]")
            layers[name] = (ld[0], ld[1])

        # Read every other key as a rule value
        rules = {}
        for name, value in data.items():
            if name in ("kit", "layers"):
                continue
            if not _is_number(value) or value < 0:
                raise RulesError(f"{source}: rule {name} = {value!r} is not a number >= 0")
            rules[name] = float(value)
        if "grid" not in rules or rules["grid"] <= 0:
            raise RulesError(f"{source}: no grid > 0")
        return cls(kit, rules, layers, source)

    def __getitem__(self, name: str) -> float:
        try:
            return self.rules[name]
        except KeyError:
            raise KeyError(f"no rule {name!r} in {self.source}") from None

    def __contains__(self, name) -> bool:
        return name in self.rules

    def __iter__(self):
        return iter(self.rules)

    def __len__(self) -> int:
        return len(self.rules)

    @property
    def grid(self) -> float:
        return self.rules["grid"]

    def layer(self, name: str) -> tuple[int, int]:
        try:
            return self.layers[name]
        except KeyError:
            raise KeyError(f"no layer {name!r} in {self.source}") from None

    def __repr__(self) -> str:
        return f"Rules({self.source}: {len(self.rules)} rules, {len(self.layers)} layers)"


def load(path=None) -> Rules:
    """Read the rule table (default: tech/sg13g2_rules.toml)."""
    path = Path(path) if path is not None else DEFAULT_PATH
    try:
        with open(path, "rb") as fh:
            data = tomllib.load(fh)
    except FileNotFoundError:
        raise RulesError(f"rule table missing: {path}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise RulesError(f"cannot parse rule table {path}: {exc}") from None
    return Rules.from_dict(data, source=str(path))


def compare(ours, kit: Mapping) -> list[str]:
    """Differences between a rule table and kit.kit_table(); empty when they agree."""
    if not isinstance(ours, Rules):
        ours = Rules.from_dict(ours)
    if not isinstance(kit, Mapping) or "rules" not in kit or "layers" not in kit:
        raise TypeError("kit must be {'rules': ..., 'layers': ...} as kit.kit_table() returns")
    kit_rules, kit_layers = kit["rules"], kit["layers"]

    # Compare the kit names
    diffs = []
    if "kit" in kit and kit["kit"] != ours.kit:
        diffs.append(f"kit: ours {ours.kit!r}, kit {kit['kit']!r}")

    # Compare the rules
    for name, value in ours.rules.items():
        if name not in kit_rules:
            novalue = getattr(kit_rules, "novalue", {})
            if name in novalue:
                diffs.append(f"{name}: the kit gives no value ({novalue[name]}); ours {value}")
            else:
                diffs.append(f"{name}: the kit has no rule {name}")
            continue

        # Look up the kit value; raises KitError where the kit disagrees with itself
        theirs = kit_rules[name]
        if not _is_number(theirs):
            diffs.append(f"{name}: the kit gives {theirs!r}; ours {value}")
        elif abs(value - theirs) > TOLERANCE:
            diffs.append(f"{name}: ours {value}, kit {theirs}")

    # Compare the layers
    for name, ld in ours.layers.items():
        if name not in kit_layers:
            diffs.append(f"layer {name}: the kit has no layer {name}")
        elif tuple(kit_layers[name]) != tuple(ld):
            theirs = tuple(kit_layers[name])
            diffs.append(f"layer {name}: ours {ld[0]}/{ld[1]}, kit {theirs[0]}/{theirs[1]}")
    return diffs
