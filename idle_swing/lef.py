"""LEF views of the cells."""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import klayout.db as kdb

from idle_swing import rules as rule_table, template

LEF_VERSION = "5.8"
DBU_UM = 0.001
# Take the site and layers from the row template and rule table, as the drawer does
_RULES = rule_table.load()
_ROW = template.derive(_RULES)
SITE_NAME = template.SITE_NAME
SITE_W = round(_ROW.site_w / DBU_UM)  # dbu
ROW_H = round(_ROW.height / DBU_UM)   # dbu

PR_BOUNDARY = _RULES.layer("prBoundary.boundary")
# Map the routing layers of the kit's technology LEF to (drawing, text) GDS layers
METALS = tuple((name, _RULES.layer(name), _RULES.layer(f"{name}.text")) for name in ("Metal1", "Metal2"))

CLASSES = (
    "CORE",
    "CORE FEEDTHRU",
    "CORE TIEHIGH",
    "CORE TIELOW",
    "CORE SPACER",
    "CORE ANTENNACELL",
    "CORE WELLTAP",
)
DIRECTIONS = ("INPUT", "OUTPUT", "OUTPUT TRISTATE", "INOUT", "FEEDTHRU")
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")
# Give the row supplies their USE and SHAPE ABUTMENT (drawn the full cell width)
SUPPLIES = {"VDD": "POWER", "VINT": "POWER", "VSS": "GROUND"}

_BAD_NAME_CHARS = set(' \t\r\n;#"')


class LefError(Exception):
    """A cell whose LEF view cannot be written."""

    def __init__(self, cell: str, reason: str):
        super().__init__(f"{cell}: {reason}")
        self.cell = cell
        self.reason = reason


def _num(v: int) -> str:
    """Integer dbu (nm) as µm with 3 decimals, free of float rounding."""
    sign = "-" if v < 0 else ""
    a = abs(v)
    return f"{sign}{a // 1000}.{a % 1000:03d}"


def _header() -> str:
    return f'VERSION {LEF_VERSION} ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'


def site_lef() -> str:
    return (
        _header()
        + "\n"
        + f"SITE {SITE_NAME}\n"
        + "  CLASS CORE ;\n"
        + "  SYMMETRY Y ;\n"
        + f"  SIZE {_num(SITE_W)} BY {_num(ROW_H)} ;\n"
        + f"END {SITE_NAME}\n"
        + "\nEND LIBRARY\n"
    )


def write_site(path) -> None:
    # Write beside the target and rename: under make -j every cell's lef job writes this file
    path = Path(path)
    part = path.with_name(f"{path.name}.{os.getpid()}.part")
    part.write_text(site_lef(), encoding="ascii", newline="\n")
    os.replace(part, path)


def lef_library(macros: list[str]) -> str:
    """A complete LEF file of the given MACRO texts, in order."""
    return _header() + "".join("\n" + m for m in macros) + "\nEND LIBRARY\n"


def _load(gds_path, cell_name: str):
    p = Path(gds_path)
    if not p.is_file():
        raise LefError(cell_name, f"GDS file {p} not found")
    layout = kdb.Layout()
    try:
        layout.read(str(p))
    except RuntimeError as e:
        raise LefError(cell_name, f"cannot read GDS file {p}: {e}") from None
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise LefError(cell_name, f"database unit {layout.dbu} um in {p}, expected {DBU_UM} um")
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(cell_name, f"no cell {cell_name} in {p}")
    return layout, cell


def _boundary(layout, cell, name: str) -> kdb.Box:
    li = layout.find_layer(*PR_BOUNDARY)
    shapes = []
    if li is not None:
        shapes = [s for s in cell.shapes(li).each() if s.is_box() or s.is_polygon() or s.is_path()]
    tag = f"prBoundary {PR_BOUNDARY[0]}/{PR_BOUNDARY[1]}"

    # Require one rectangle at the origin, a whole number of sites wide and one row high
    if not shapes:
        raise LefError(name, f"no {tag} shape in the cell")
    if len(shapes) > 1:
        raise LefError(name, f"{len(shapes)} {tag} shapes, expected one rectangle")
    poly = shapes[0].polygon
    if not poly.is_box():
        raise LefError(name, f"{tag} is not a rectangle: {poly}")
    b = poly.bbox()
    if b.left != 0 or b.bottom != 0:
        raise LefError(
            name, f"{tag} lower-left corner at ({_num(b.left)}, {_num(b.bottom)}), expected (0, 0)"
        )
    if b.width() <= 0 or b.width() % SITE_W != 0:
        raise LefError(
            name, f"width {_num(b.width())} um is not a multiple of the site width {_num(SITE_W)} um"
        )
    if b.height() != ROW_H:
        raise LefError(name, f"height {_num(b.height())} um is not the row height {_num(ROW_H)} um")
    return b


def _check_name(cell: str, what: str, s: str) -> None:
    if not s or not s.isascii() or not s.isprintable() or _BAD_NAME_CHARS & set(s):
        raise LefError(cell, f"{what} {s!r} is not a valid LEF name")


def _check_args(name: str, pins: dict, cell_class: str) -> None:
    _check_name(name, "cell name", name)
    if cell_class not in CLASSES:
        raise LefError(name, f"class {cell_class!r} is not one of {', '.join(CLASSES)}")
    if not pins:
        raise LefError(name, "no pins given")
    for pin, spec in pins.items():
        _check_name(name, "pin name", pin)
        try:
            direction, use = spec
        except (TypeError, ValueError):
            raise LefError(name, f"pin {pin}: expected (direction, use), got {spec!r}") from None
        if direction not in DIRECTIONS:
            raise LefError(name, f"pin {pin}: direction {direction!r} is not one of {', '.join(DIRECTIONS)}")
        if use not in USES:
            raise LefError(name, f"pin {pin}: use {use!r} is not one of {', '.join(USES)}")
        if pin in SUPPLIES and use != SUPPLIES[pin]:
            raise LefError(name, f"pin {pin}: use {use}, a row supply {pin} is USE {SUPPLIES[pin]}")


def _polygons(layout, cell, layer: tuple[int, int]) -> list:
    li = layout.find_layer(*layer)
    if li is None:
        return []
    polys = list(kdb.Region(cell.begin_shapes_rec(li)).merged().each())
    return sorted(polys, key=lambda p: (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top, str(p)))


def _labels(layout, cell, layer: tuple[int, int]) -> list:
    li = layout.find_layer(*layer)
    if li is None:
        return []
    out = []
    for s in cell.shapes(li).each(kdb.Shapes.STexts):
        t = s.text
        out.append((t.string, kdb.Point(t.x, t.y)))
    return sorted(out, key=lambda lp: (lp[0], lp[1].x, lp[1].y))


def _pieces(polys: list) -> tuple[list, list]:
    """Rectangles (x1, y1, x2, y2) and non-rectilinear pieces (point tuples) covering polys."""
    # Cut into horizontal strips
    rects, others = [], []
    for poly in polys:
        for sp in poly.decompose_trapezoids(kdb.Polygon.TD_simple):
            if sp.is_box():
                b = sp.bbox()
                rects.append((b.left, b.bottom, b.right, b.top))
            else:
                others.append(tuple(c for pt in sp.each_point() for c in (pt.x, pt.y)))
    # Join stacked strips of equal x range
    rects.sort(key=lambda r: (r[0], r[2], r[1], r[3]))
    joined: list = []
    for r in rects:
        if joined and joined[-1][0] == r[0] and joined[-1][2] == r[2] and joined[-1][3] == r[1]:
            last = joined.pop()
            r = (last[0], last[1], last[2], r[3])
        joined.append(r)
    return sorted(joined, key=lambda r: (r[1], r[0], r[3], r[2])), sorted(others)


def _layer_block(layer_name: str, polys: list, indent: str) -> list[str]:
    rects, others = _pieces(polys)
    lines = [f"{indent}LAYER {layer_name} ;"]
    for r in rects:
        lines.append(f"{indent}  RECT {' '.join(_num(v) for v in r)} ;")
    for pts in others:
        lines.append(f"{indent}  POLYGON {' '.join(_num(v) for v in pts)} ;")
    return lines


def cell_lef(gds_path, cell_name: str, pins: dict, cell_class: str) -> str:
    """One LEF MACRO; pins maps name -> (direction, use) in written order."""
    _check_args(cell_name, pins, cell_class)
    layout, cell = _load(gds_path, cell_name)
    box = _boundary(layout, cell, cell_name)

    pin_geo: dict = {p: {} for p in pins}  # pin -> layer name -> [polygon]
    obs: dict = {}  # layer name -> [polygon]
    for lname, drawing, text_layer in METALS:
        # Merge the metal of all hierarchy levels; polygons touching at a corner become one
        polys = _polygons(layout, cell, drawing)

        # Give each top-cell label the merged polygons under its point, edges included
        owner: dict = {}  # polygon index -> set of pin names
        for text, pt in _labels(layout, cell, text_layer):
            where = f"{lname} label {text!r} at ({_num(pt.x)}, {_num(pt.y)})"
            if text not in pins:
                raise LefError(cell_name, f"{where} is not a pin in the pin list")
            hits = [i for i, p in enumerate(polys) if p.inside(pt)]
            if not hits:
                raise LefError(cell_name, f"{where} has no {lname} under it")
            for i in hits:
                owner.setdefault(i, set()).add(text)
        for i in sorted(owner):
            names = owner[i]
            if len(names) > 1:
                b = polys[i].bbox()
                raise LefError(
                    cell_name,
                    f"short: labels {', '.join(sorted(names))} on one {lname} polygon "
                    f"({_num(b.left)} {_num(b.bottom)} {_num(b.right)} {_num(b.top)})",
                )
            pin_geo[next(iter(names))].setdefault(lname, []).append(polys[i])

        # Send unlabelled polygons to OBS; a whole merged polygon is pin or OBS, never both
        rest = [p for i, p in enumerate(polys) if i not in owner]
        if rest:
            obs[lname] = rest

    unlabelled = [p for p in pins if not pin_geo[p]]
    if unlabelled:
        raise LefError(cell_name, f"pin(s) {', '.join(unlabelled)} have no label on Metal1 or Metal2")

    # Write the MACRO
    lines = [
        f"MACRO {cell_name}",
        f"  CLASS {cell_class} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {_num(box.width())} BY {_num(box.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE_NAME} ;",
    ]
    for pin, (direction, use) in pins.items():
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if pin in SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for lname, _, _ in METALS:
            if lname in pin_geo[pin]:
                lines += _layer_block(lname, pin_geo[pin][lname], "      ")
        lines += ["    END", f"  END {pin}"]
    if obs:
        lines.append("  OBS")
        for lname, _, _ in METALS:
            if lname in obs:
                lines += _layer_block(lname, obs[lname], "    ")
        lines.append("  END")
    lines.append(f"END {cell_name}")
    return "\n".join(lines) + "\n"


def write_cell_lef(path, gds_path, cell_name: str, pins: dict, cell_class: str) -> None:
    """Write a LEF file holding the one MACRO of cell_name."""
    text = lef_library([cell_lef(gds_path, cell_name, pins, cell_class)])
    Path(path).write_text(text, encoding="ascii", newline="\n")


def _pin_arg(s: str):
    parts = s.split(":")
    if len(parts) != 3 or not all(parts):
        raise argparse.ArgumentTypeError(f"pin {s!r}: expected NAME:DIRECTION:USE")
    return parts[0], (parts[1], parts[2])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(
        prog="python -m idle_swing.lef",
        description="Write the LEF MACRO of one idle-swing cell from its GDS.",
    )
    ap.add_argument("gds", help="GDS file")
    ap.add_argument("cell", help="cell name in the GDS")
    ap.add_argument("--class", dest="cell_class", default="CORE", help='LEF CLASS, e.g. "CORE WELLTAP"')
    ap.add_argument(
        "--pin",
        action="append",
        type=_pin_arg,
        default=[],
        metavar="NAME:DIRECTION:USE",
        help="one pin, in LEF order (repeat); e.g. A:INPUT:SIGNAL",
    )
    ap.add_argument("-o", "--output", help="LEF file to write (default: standard output)")
    args = ap.parse_args(argv)

    # Collect the pins in order
    pins: dict = {}
    for name, spec in args.pin:
        if name in pins:
            ap.error(f"pin {name} given twice")
        pins[name] = spec
    try:
        text = lef_library([cell_lef(args.gds, args.cell, pins, args.cell_class)])
    except LefError as e:
        print(f"lef: error: {e}", file=sys.stderr)
        return 1
    if args.output:
        Path(args.output).write_text(text, encoding="ascii", newline="\n")
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
