"""Kit rule and layer reader."""
from __future__ import annotations

import json
import math
import os
import re
import xml.etree.ElementTree as ET
from pathlib import Path

KIT = "ihp-sg13g2"

# Name the kit files under $PDK_ROOT
TECH = Path(KIT, "libs.tech", "klayout", "tech")
DECKS = Path("drc", "rule_decks")
JSON_FILE = DECKS / "sg13g2_tech_default.json"
MAXIMAL_FILE = DECKS / "sg13g2_maximal.drc"
METALN_FILE = DECKS / "beol" / "5_17_metaln.drc"
VIAN_FILE = DECKS / "beol" / "5_20_vian.drc"
OFFGRID_FILE = DECKS / "geometry" / "3_1_offgrid.drc"
LAYERS_DEF_FILE = DECKS / "layers_def.drc"
LYP_FILE = Path("sg13g2.lyp")

# Treat values closer than this (µm) as equal
SAME = 1e-9


class KitError(Exception):
    """The kit's files are missing, unreadable, unparsable or disagree."""


class KitRules(dict):
    """Rule name -> value in µm (µm² for areas); a conflicting name is `in` but raises KitError on lookup."""

    def __init__(self, values, sources, conflicts, novalue):
        super().__init__(values)
        self.sources = dict(sources)
        self.conflicts = dict(conflicts)
        self.novalue = dict(novalue)

    def _conflict(self, name):
        said = "; ".join(f"{src} says {val}" for src, val in self.conflicts[name])
        return KitError(f"the kit disagrees with itself on {name}: {said}")

    def __missing__(self, name):
        if name in self.conflicts:
            raise self._conflict(name)
        raise KeyError(name)

    def __contains__(self, name):
        return dict.__contains__(self, name) or name in self.conflicts

    def get(self, name, default=None):
        if name in self.conflicts:
            raise self._conflict(name)
        return dict.get(self, name, default)


def tech_dir(pdk_root=None) -> Path:
    """The kit's KLayout tech folder under pdk_root (default: $PDK_ROOT)."""
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set: cannot find the ihp-sg13g2 kit")
    root = Path(pdk_root)
    tech = root / TECH
    if not tech.is_dir():
        raise KitError(f"no kit folder {tech} (PDK_ROOT={root})")
    return tech


def _read(path: Path) -> str:
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise KitError(f"kit file missing: {path}") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise KitError(f"cannot read kit file {path}: {exc}") from None


def _is_number(value) -> bool:
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def _json_rules(path: Path) -> dict:
    try:
        data = json.loads(_read(path))
    except json.JSONDecodeError as exc:
        raise KitError(f"cannot parse kit file {path}: {exc}") from None
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict) or not rules:
        raise KitError(f"cannot parse kit file {path}: no 'drc_rules' table")
    return rules


_OUTPUT = re.compile(r"""\boutput\(\s*(["'])([^"'\n]+)\1""")
_OUTPUT_WITH_TEXT = re.compile(r'''\boutput\(\s*"([^"\n]+)"\s*,\s*"((?:[^"\\]|\\.)*)"\s*\)''')
_VALUE_AT_END = re.compile(r"=\s*(-?\d+(?:\.\d+)?)\s*$")
_TEMPLATE = re.compile(r"#\{(\w+)\}")


def _printed_patterns(decks: Path) -> list[tuple[re.Pattern, list[str]]]:
    """Every rule name a deck prints, as (regex, literal parts) pairs."""
    if not decks.is_dir():
        raise KitError(f"kit folder missing: {decks}")

    # Collect the printed names
    names = set()
    for deck in sorted(decks.rglob("*.drc")):
        names.update(m.group(2) for m in _OUTPUT.finditer(_read(deck)))
    if not names:
        raise KitError(f"no rule names printed by any deck under {decks}")

    # Match a loop name such as 'M#{met_no}.a': digits for '#{..._no}', a word for any other '#{...}'
    patterns = []
    for name in sorted(names):
        literals = _TEMPLATE.split(name)[0::2]
        groups = [r"(\d+)" if var.endswith("_no") else r"(\w+)"
                  for var in _TEMPLATE.findall(name)]
        regex = "".join(re.escape(lit) + (groups[i] if i < len(groups) else "")
                        for i, lit in enumerate(literals))
        patterns.append((re.compile(regex, re.IGNORECASE), literals))
    return patterns


def _printed_spelling(candidate: str, patterns) -> str | None:
    """The deck's spelling of candidate, or None when no deck prints it."""
    found = set()
    for regex, literals in patterns:
        m = regex.fullmatch(candidate)
        if m:
            parts = []
            for i, lit in enumerate(literals):
                parts.append(lit)
                if i < len(m.groups()):
                    parts.append(m.group(i + 1))
            found.add("".join(parts))
    if len(found) > 1:
        raise KitError(f"{candidate} matches more than one printed rule name: {sorted(found)}")
    return found.pop() if found else None


def _loop_layers(path: Path, list_var: str, index_var: str, prefix: str) -> list[str]:
    """Layer names a generic deck loops over, e.g. ['M2', 'M3', 'M4', 'M5']."""
    text = _read(path)
    lst = re.search(rf"^\s*{list_var}\s*=\s*\[([^\]]*)\]", text, re.MULTILINE)
    start = re.search(rf"^\s*{index_var}\s*=\s*(\d+)\s*$", text, re.MULTILINE)
    if not lst or not start:
        raise KitError(f"cannot parse kit file {path}: no '{list_var} = [...]' "
                       f"and '{index_var} = N'")
    count = len([x for x in lst.group(1).split(",") if x.strip()])
    first = int(start.group(1))
    return [f"{prefix}{first + i}" for i in range(count)]


def _maximal_values(path: Path) -> tuple[dict, dict]:
    text = _read(path)
    values, novalue = {}, {}
    outputs = _OUTPUT_WITH_TEXT.findall(text)
    if not outputs:
        raise KitError(f"cannot parse kit file {path}: no output(\"NAME\", \"...\") calls")
    for name, said in outputs:
        # Record a string without "= VALUE" as giving no value
        m = _VALUE_AT_END.search(said)
        if not m:
            novalue[name] = path.name
            continue
        value = float(m.group(1))
        if name in values and abs(values[name] - value) > SAME:
            raise KitError(f"{path} prints {name} with two values: "
                           f"{values[name]} and {value}")
        values[name] = value
    return values, novalue


def _offgrid_grid(path: Path) -> float:
    m = re.search(r"^\s*GRID\s*=\s*(\d+(?:\.\d+)?)\.nm\b", _read(path), re.MULTILINE)
    if not m:
        raise KitError(f"cannot parse kit file {path}: no 'GRID = N.nm'")
    return float(m.group(1)) / 1000.0


def kit_rules(pdk_root=None) -> KitRules:
    """Kit rule name (as the decks print it) -> value in µm (µm² for areas)."""
    # Read the sources
    tech = tech_dir(pdk_root)
    json_path = tech / JSON_FILE
    maximal_path = tech / MAXIMAL_FILE
    json_rules = _json_rules(json_path)
    patterns = _printed_patterns(tech / DECKS)
    generic = {
        "Mn": _loop_layers(tech / METALN_FILE, "mets_lay", "metal_start_index", "M"),
        "Vn": _loop_layers(tech / VIAN_FILE, "vias_lay", "via_start_index", "V"),
    }

    said: dict[str, list[tuple[str, float]]] = {}
    novalue: dict[str, str] = {}

    def give(name, source, value):
        if _is_number(value):
            said.setdefault(name, []).append((source, float(value)))
        else:
            novalue[name] = source

    # Name each JSON key as the decks print it ('NW_b1' -> 'NW.b1', 'Mn_a' -> 'M2.a' .. 'M5.a')
    # and drop keys no deck prints, which are parameters rather than rules
    for key, value in json_rules.items():
        source = f"{json_path.name} '{key}'"
        if key == "grid":
            give("grid", source, value)
            continue
        head, _, tail = key.partition("_")
        if head in generic and tail:
            candidates = [f"{layer}.{tail.replace('_', '.')}" for layer in generic[head]]
        else:
            candidates = [key.replace("_", ".")]
        for candidate in candidates:
            name = _printed_spelling(candidate, patterns)
            if name is not None:
                give(name, source, value)

    # Add the values only the maximal deck prints (Gat.a3, pSD.i1 ...)
    max_values, max_novalue = _maximal_values(maximal_path)
    for name, value in max_values.items():
        give(name, maximal_path.name, value)
    for name, source in max_novalue.items():
        if name not in said:
            novalue.setdefault(name, source)

    # Add the off-grid deck's GRID as a second source of grid
    give("grid", OFFGRID_FILE.name, _offgrid_grid(tech / OFFGRID_FILE))

    # Hold no value where sources disagree, as they do on AFil.b and GFil.j
    values, sources, conflicts = {}, {}, {}
    for name, given in said.items():
        first = given[0][1]
        if any(abs(v - first) > SAME for _, v in given):
            conflicts[name] = given
        else:
            values[name] = first
            sources[name] = [src for src, _ in given]
    for name in values:
        novalue.pop(name, None)
    return KitRules(values, sources, conflicts, novalue)


_SOURCE = re.compile(r"\s*(\d+)/(\d+)\s*")


def kit_layers(pdk_root=None) -> dict[str, tuple[int, int]]:
    """Kit layer name -> (GDS layer, datatype), from the kit's .lyp."""
    # Read the .lyp
    tech = tech_dir(pdk_root)
    lyp = tech / LYP_FILE
    try:
        root = ET.fromstring(_read(lyp))
    except ET.ParseError as exc:
        raise KitError(f"cannot parse kit file {lyp}: {exc}") from None
    layers: dict[str, tuple[int, int]] = {}
    for props in root.iter("properties"):
        name = (props.findtext("name") or "").strip()
        source = props.findtext("source")
        if not name:
            continue
        m = _SOURCE.fullmatch(source or "")
        if not m:
            raise KitError(f"cannot parse kit file {lyp}: layer {name} has source {source!r}")
        ld = (int(m.group(1)), int(m.group(2)))

        # Name a '.drawing' layer also by its layer name alone ('Activ')
        names = [name]
        if name.endswith(".drawing"):
            names.append(name[: -len(".drawing")])
        for n in names:
            if n in layers and layers[n] != ld:
                raise KitError(f"{lyp} gives {n} twice: {layers[n]} and {ld}")
            layers[n] = ld
    if not layers:
        raise KitError(f"cannot parse kit file {lyp}: no layers")

    # Check the .lyp against the DRC decks' layer table
    layers_def = tech / LAYERS_DEF_FILE
    by_lower = {n.lower(): n for n in layers}
    purposes = {"drw": "drawing", "pin": "pin"}
    checked = 0
    for var, lay, dt in re.findall(r"^(\w+)\s*=\s*get_polygons\((\d+),\s*(\d+)\)",
                                   _read(layers_def), re.MULTILINE):
        base, _, suffix = var.rpartition("_")
        name = by_lower.get(f"{base}.{purposes.get(suffix, '')}")
        if suffix not in purposes or name is None:
            continue
        checked += 1
        if layers[name] != (int(lay), int(dt)):
            raise KitError(f"{lyp} gives {name} as {layers[name]} but {layers_def} "
                           f"reads {var} from {lay}/{dt}")
    if not checked:
        raise KitError(f"cannot parse kit file {layers_def}: no 'x_drw = get_polygons(L, D)'")
    return layers


def kit_table(pdk_root=None) -> dict:
    return {"kit": KIT, "rules": kit_rules(pdk_root), "layers": kit_layers(pdk_root)}
