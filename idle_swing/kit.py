"""Rule values and layer numbers read from the IHP SG13G2 kit under $PDK_ROOT.

Sources, all under $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech:

* drc/rule_decks/sg13g2_tech_default.json: the values the kit's main DRC deck
  (drc/ihp-sg13g2.drc) reads as drc_rules['KEY'].  A JSON key is given the rule
  name the decks print for it: 'NW_b1' -> 'NW.b1', 'Cnt_c_digibnd' ->
  'Cnt.c.digibnd', 'Mim_c' -> 'MIM.c' (letter case as printed).  The generic
  keys 'Mn_*' and 'Vn_*' are printed once per layer by beol/5_17_metaln.drc
  (M2..M5) and beol/5_20_vian.drc (V2..V4); the layer ranges are read from
  those two decks.  A key whose name no deck prints (a parameter such as
  'M1_e_w', or 'NW_a1') is not a rule name and is left out.
* drc/rule_decks/sg13g2_maximal.drc: an extra deck whose output("NAME",
  "... = VALUE") strings carry values the main deck does not check (Gat.a3,
  pSD.i1, NW.c1.dig ...).  An output string without "= VALUE" gives no value.
* drc/rule_decks/geometry/3_1_offgrid.drc: 'GRID = 5.nm', a second source for
  the JSON's 'grid'.
* sg13g2.lyp: layer names 'Layer.purpose' and 'L/D' numbers; a '.drawing'
  layer is also named by its layer name alone ('Activ').  Its drawing and pin
  layers are checked against drc/rule_decks/layers_def.drc.

Where two sources give a value for one name and they differ, the kit disagrees
with itself on that rule: kit_rules() keeps no value for it, and looking the
name up raises KitError naming both sources and both values.  (On the kit read
here this is the case for AFil.b and GFil.j, two filler rules.)  A missing
$PDK_ROOT, a missing or unreadable file or a file that cannot be parsed raises
KitError naming the file.
"""
from __future__ import annotations

import json
import math
import os
import re
import xml.etree.ElementTree as ET
from pathlib import Path

KIT = "ihp-sg13g2"

TECH = Path(KIT, "libs.tech", "klayout", "tech")
DECKS = Path("drc", "rule_decks")
JSON_FILE = DECKS / "sg13g2_tech_default.json"
MAXIMAL_FILE = DECKS / "sg13g2_maximal.drc"
METALN_FILE = DECKS / "beol" / "5_17_metaln.drc"
VIAN_FILE = DECKS / "beol" / "5_20_vian.drc"
OFFGRID_FILE = DECKS / "geometry" / "3_1_offgrid.drc"
LAYERS_DEF_FILE = DECKS / "layers_def.drc"
LYP_FILE = Path("sg13g2.lyp")

# Two values closer than this (µm) are the same value.
SAME = 1e-9


class KitError(Exception):
    """The kit's files are missing, unreadable, unparsable or disagree."""


class KitRules(dict):
    """Rule name -> value (µm, or µm² for area rules) as the kit gives it.

    ``conflicts`` maps a name whose sources disagree to its [(source, value)];
    such a name is held in no value: ``name in kit`` is True, ``kit[name]``
    and ``kit.get(name)`` raise KitError.  ``novalue`` maps a name the kit
    prints without a number to its source.  ``sources`` maps each name with a
    value to the sources that gave it.
    """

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
    """Every rule name a deck prints, as (regex, literal parts) pairs.

    A name built in a loop ('M#{met_no}.a') becomes a regex with a digit
    group for each '#{..._no}' and a word group for any other '#{...}'.
    """
    if not decks.is_dir():
        raise KitError(f"kit folder missing: {decks}")
    names = set()
    for deck in sorted(decks.rglob("*.drc")):
        names.update(m.group(2) for m in _OUTPUT.finditer(_read(deck)))
    if not names:
        raise KitError(f"no rule names printed by any deck under {decks}")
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

    max_values, max_novalue = _maximal_values(maximal_path)
    for name, value in max_values.items():
        give(name, maximal_path.name, value)
    for name, source in max_novalue.items():
        if name not in said:
            novalue.setdefault(name, source)

    give("grid", OFFGRID_FILE.name, _offgrid_grid(tech / OFFGRID_FILE))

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
    """Kit layer name -> (GDS layer, datatype), from the kit's .lyp.

    Names are the .lyp's 'Layer.purpose' ('Metal1.pin', 'Metal1.text',
    'prBoundary.boundary'); a '.drawing' layer is also named 'Layer' alone.
    """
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
        names = [name]
        if name.endswith(".drawing"):
            names.append(name[: -len(".drawing")])
        for n in names:
            if n in layers and layers[n] != ld:
                raise KitError(f"{lyp} gives {n} twice: {layers[n]} and {ld}")
            layers[n] = ld
    if not layers:
        raise KitError(f"cannot parse kit file {lyp}: no layers")

    # The DRC decks' own layer table must agree with the .lyp.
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
    """{'kit': 'ihp-sg13g2', 'rules': kit_rules(), 'layers': kit_layers()}."""
    return {"kit": KIT, "rules": kit_rules(pdk_root), "layers": kit_layers(pdk_root)}
