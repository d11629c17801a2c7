"""Converter schematic figures."""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from idle_swing import ROOT, spice
from idle_swing.spice import Device, SchematicError, Subckt

GENERATOR = "python -m idle_swing.views.schematic"
CELLS = ROOT / "cells"
OUT = ROOT / "doc" / "figures"

# Size the figure at 900 x 600 px, 50 px a drawing unit
WIDTH, HEIGHT, DPI = 9.0, 6.0, 100
SPAN_X, SPAN_Y = 18.0, 12.0

# Name each cell's function in its title
FUNCTIONS = {
    "ifsi_x1": "inverting level-up converter, Y = !A",
    "ifsb_x1": "non-inverting level-up converter, X = A",
}

# Place each device by drawn name as (column, row, gate side), row 0 on VSS
PLACEMENT = {
    "M1": (0, 0, "left"), "M2": (0, 2, "left"),
    "M3": (1, 0, "left"), "M4": (1, 1, "left"), "M9": (1, 2, "left"),
    "M7": (2, 0, "left"), "M6": (2, 1, "left"), "M10": (2, 2, "left"),
    "M11": (3, 1, "left"),
    "M14": (4, 0, "left"), "M15": (4, 2, "left"),
    "M17": (5, 0, "left"), "M16": (5, 2, "left"),
    "M13": (6, 0, "left"), "M12": (6, 2, "left"),
}

# Place the devices of each cell; ifsi_x1 adds M18 under M11, both on g
PLACEMENTS = {
    "ifsi_x1": {**PLACEMENT, "M18": (3, 0, "left")},
    "ifsb_x1": PLACEMENT,
}
COLUMN_X = (1.25, 4.0, 6.55, 9.05, 11.35, 13.85, 16.35)
ROW_Y = (3.0, 5.45, 7.9)
STAGES = (
    ("V_int input stage", (0,)),
    ("cross-coupled core", (1, 2, 3)),
    ("predriver", (4,)),
    ("output pair", (5, 6)),
)

# Set the rail heights
SUPPLIES = ("VDD", "VINT", "VSS")
VDD_Y, VINT_Y, VSS_Y = 10.45, 9.85, 1.7
RAIL_LEFT, RAIL_RIGHT = 0.3, 17.7

# Size the MOS symbol from the channel outward
GATE_PLATE = 0.12
LEAD = 0.3
LEAD_Y = 0.22
TERMINAL = 0.6
GATE_END = 0.6
LABEL_X = 0.45
LINE = 0.24

# Set colours and type sizes
INK = "black"
NET_INK = "#1f4e9a"
ISLAND_FILL = "#fff0d2"
ISLAND_EDGE = "#b7791f"
QUIET = "#666666"
NAME_SIZE = 7.5
TEXT_SIZE = 6.5
NET_SIZE = 7


class FigureError(RuntimeError):
    """A netlist that the placement table does not match, or a figure that misses a net."""


@dataclass(frozen=True)
class Place:
    device: Device
    label: str
    column: int
    row: int
    side: int            # +1 with the gate on the left, -1 with the gate on the right

    @property
    def x(self) -> float:
        return COLUMN_X[self.column]

    @property
    def y(self) -> float:
        return ROW_Y[self.row]

    @property
    def top(self) -> str:
        return self.device.s if self.device.kind == "p" else self.device.d

    @property
    def bottom(self) -> str:
        return self.device.d if self.device.kind == "p" else self.device.s

    @property
    def lead_x(self) -> float:
        return self.x + self.side * LEAD

    @property
    def gate_x(self) -> float:
        return self.x - self.side * GATE_END


def drawn_name(device: Device) -> str:
    """The device name without the subcircuit prefix X."""
    return device.name[1:] if device.name[:1] in "Xx" and len(device.name) > 1 else device.name


def source_name(path: Path) -> str:
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


def places(sub: Subckt, placement: dict) -> list[Place]:
    """Each device at its place, or FigureError when the netlist and the table disagree."""
    where = f"{source_name(sub.path)}: {sub.name}"

    # Match drawn names both ways
    by_name: dict[str, Device] = {}
    for device in sub.devices:
        key = drawn_name(device).lower()
        if key in by_name:
            raise FigureError(f"{where}: {by_name[key].name} and {device.name} "
                              f"would both be drawn as {drawn_name(device)}")
        by_name[key] = device
    table = {name.lower(): name for name in placement}
    unplaced = [device.name for key, device in by_name.items() if key not in table]
    if unplaced:
        raise FigureError(f"{where}: the placement table does not place {', '.join(unplaced)}")
    missing = [name for key, name in table.items() if key not in by_name]
    if missing:
        raise FigureError(f"{where}: the placement table places {', '.join(missing)}, which the netlist lacks")

    # Check each entry and keep one device a spot
    found: list[Place] = []
    taken: dict[tuple[int, int], str] = {}
    for name, entry in placement.items():
        try:
            column, row, side = entry
        except (TypeError, ValueError):
            raise FigureError(f"placement of {name}: needs (column, row, side), found {entry!r}") from None
        if column not in range(len(COLUMN_X)) or row not in range(len(ROW_Y)):
            raise FigureError(f"placement of {name}: column {column} or row {row} is off the drawing "
                              f"(columns 0 to {len(COLUMN_X) - 1}, rows 0 to {len(ROW_Y) - 1})")
        if side not in ("left", "right"):
            raise FigureError(f"placement of {name}: side '{side}' is neither left nor right")
        if (column, row) in taken:
            raise FigureError(f"placement of {name}: column {column}, row {row} already holds {taken[column, row]}")
        taken[column, row] = name
        device = by_name[name.lower()]
        found.append(Place(device, drawn_name(device), column, row, 1 if side == "left" else -1))
    return sorted(found, key=lambda place: (place.column, place.row))


class Sheet:
    """One figure in drawing units, recording each net it names."""

    def __init__(self, sub: Subckt):
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot

        self.sub = sub
        self.named: set[str] = set()
        self.figure = pyplot.figure(figsize=(WIDTH, HEIGHT), dpi=DPI, facecolor="white")
        self.axis = self.figure.add_axes((0, 0, 1, 1))
        self.axis.set_xlim(0, SPAN_X)
        self.axis.set_ylim(0, SPAN_Y)
        self.axis.set_aspect("equal")
        self.axis.axis("off")

    def line(self, xs, ys, width=1.0, color=INK, **style):
        self.axis.plot(xs, ys, color=color, linewidth=width, solid_capstyle="butt", **style)

    def dot(self, x, y):
        from matplotlib.patches import Circle
        self.axis.add_patch(Circle((x, y), 0.055, color=INK, zorder=3))

    def text(self, x, y, text, **style):
        style.setdefault("fontsize", TEXT_SIZE)
        self.axis.text(x, y, text, **style)

    def net(self, x, y, net, ha="center", va="center"):
        """A net label, with signal ports boxed, supplies bold and internal nets italic."""
        self.named.add(net)
        if net in SUPPLIES:
            style = {"fontweight": "bold", "color": INK}
        elif net in self.sub.ports:
            style = {"fontweight": "bold", "color": INK,
                     "bbox": {"boxstyle": "round,pad=0.2", "facecolor": "white", "edgecolor": INK, "linewidth": 0.8}}
        else:
            style = {"fontstyle": "italic", "color": NET_INK}
        self.text(x, y, net, ha=ha, va=va, fontsize=NET_SIZE, zorder=4, **style)


def symbol(sheet: Sheet, place: Place) -> None:
    """MOS symbol with the body lead, the PMOS gate bubble and the label block."""
    from matplotlib.patches import Circle, Polygon

    device, x, y, s = place.device, place.x, place.y, place.side

    # Draw the channel, the gate plate and the gate lead
    sheet.line([x, x], [y - 0.32, y + 0.32], width=2.2)
    plate = x - s * GATE_PLATE
    sheet.line([plate, plate], [y - 0.26, y + 0.26], width=1.3)
    if device.kind == "p":
        sheet.axis.add_patch(Circle((plate - s * 0.075, y), 0.065, fill=False, edgecolor=INK, linewidth=1.0))
        sheet.line([plate - s * 0.14, place.gate_x], [y, y])
    else:
        sheet.line([plate, place.gate_x], [y, y])

    # Draw drain and source leads out to the terminals
    for sign in (1, -1):
        sheet.line([x, place.lead_x, place.lead_x], [y + sign * LEAD_Y, y + sign * LEAD_Y, y + sign * TERMINAL])

    # Point the body arrow in for NMOS, out for PMOS
    sheet.line([x, place.lead_x], [y, y])
    tip, base = (x + s * 0.03, x + s * 0.15) if device.kind == "n" else (x + s * 0.2, x + s * 0.08)
    sheet.axis.add_patch(Polygon([(tip, y), (base, y + 0.06), (base, y - 0.06)], closed=True, color=INK))

    # Tie the body to the source, or name its net in the label block
    tied = device.b == device.s
    if tied:
        sign = 1 if device.kind == "p" else -1
        sheet.line([place.lead_x, place.lead_x], [y, y + sign * LEAD_Y])
        sheet.named.add(device.b)
    else:
        sheet.axis.add_patch(Circle((place.lead_x, y), 0.045, facecolor="white", edgecolor=INK, linewidth=1.0,
                                    zorder=3))

    # Label the device: name, W/L in µm, fingers and body where they matter
    lines = [(place.label, {"fontweight": "bold", "fontsize": NAME_SIZE}),
             (f"{device.w:g}/{device.l:g}", {})]
    if device.ng > 1:
        lines.append((f"ng={device.ng}", {}))
    if device.m > 1:
        lines.append((f"m={device.m}", {}))
    if not tied:
        lines.append((f"body {device.b}", {"color": NET_INK}))
        sheet.named.add(device.b)
    label_x = x + s * LABEL_X
    first = y + (len(lines) - 1) * LINE / 2
    for index, (text, style) in enumerate(lines):
        sheet.text(label_x, first - index * LINE, text, ha="left" if s > 0 else "right", va="center", **style)


def island(sheet: Sheet, place: Place) -> None:
    """Shade the VINT island around a device whose body sits on VINT."""
    from matplotlib.patches import FancyBboxPatch

    left = place.x - 0.85 if place.side > 0 else place.x - 1.55
    box = FancyBboxPatch((left, place.y - 0.82), 2.4, 1.64, boxstyle="round,pad=0,rounding_size=0.15",
                         facecolor=ISLAND_FILL, edgecolor=ISLAND_EDGE, linewidth=1.0, linestyle="--", zorder=0)
    sheet.axis.add_patch(box)
    sheet.text(left + 2.3, place.y + 0.7, "VINT island", ha="right", va="top", fontstyle="italic",
               color=ISLAND_EDGE)


def wires(sheet: Sheet, found: list[Place]) -> None:
    """Join terminals in a column, run rail wires, and label every other terminal stub."""
    done: set[tuple[str, str]] = set()
    columns: dict[int, list[Place]] = {}
    for place in found:
        columns.setdefault(place.column, []).append(place)

    # Join facing terminals and shared gates of neighbours in a column
    for stack in columns.values():
        for lower, upper in zip(stack, stack[1:]):
            if lower.side != upper.side:
                continue
            if lower.top == upper.bottom:
                x, y0, y1 = lower.lead_x, lower.y + TERMINAL, upper.y - TERMINAL
                sheet.line([x, x], [y0, y1])
                sheet.net(x + lower.side * 0.1, (y0 + y1) / 2, lower.top, ha="left" if lower.side > 0 else "right")
                done |= {(lower.label, "top"), (upper.label, "bottom")}
            if lower.device.g == upper.device.g:
                x, y0, y1 = lower.gate_x, lower.y, upper.y
                sheet.line([x, x], [y0, y1])
                sheet.net(x - lower.side * 0.1, (y0 + y1) / 2, lower.device.g, ha="right" if lower.side > 0 else "left")
                done |= {(lower.label, "gate"), (upper.label, "gate")}

    # Run the top of each column to VDD or VINT and the bottom to VSS
    # Leave a VDD top above the VINT rail as a stub, so that no wire crosses the rail
    vint_x = [stack[-1].lead_x for stack in columns.values() if stack[-1].top == "VINT"]
    vint_right = max(vint_x, default=RAIL_LEFT + 1.2) + 0.9
    for stack in columns.values():
        top, bottom = stack[-1], stack[0]
        if top.top == "VINT" or (top.top == "VDD" and top.lead_x > vint_right):
            rail = VINT_Y if top.top == "VINT" else VDD_Y
            sheet.line([top.lead_x, top.lead_x], [top.y + TERMINAL, rail])
            sheet.dot(top.lead_x, rail)
            done.add((top.label, "top"))
        if bottom.bottom == "VSS":
            sheet.line([bottom.lead_x, bottom.lead_x], [bottom.y - TERMINAL, VSS_Y])
            sheet.dot(bottom.lead_x, VSS_Y)
            done.add((bottom.label, "bottom"))

    # Draw the rails with their names at the left end
    sheet.line([RAIL_LEFT, RAIL_RIGHT], [VDD_Y, VDD_Y], width=1.6)
    sheet.line([RAIL_LEFT, vint_right], [VINT_Y, VINT_Y], width=1.6)
    sheet.line([RAIL_LEFT, RAIL_RIGHT], [VSS_Y, VSS_Y], width=1.6)
    sheet.net(RAIL_LEFT, VDD_Y + 0.08, "VDD", ha="left", va="bottom")
    sheet.net(RAIL_LEFT, VINT_Y + 0.08, "VINT", ha="left", va="bottom")
    sheet.net(RAIL_LEFT, VSS_Y - 0.1, "VSS", ha="left", va="top")

    # Label the remaining stubs at their ends
    for place in found:
        if (place.label, "gate") not in done:
            sheet.net(place.gate_x - place.side * 0.08, place.y, place.device.g,
                      ha="right" if place.side > 0 else "left")
        if (place.label, "top") not in done:
            sheet.net(place.lead_x, place.y + TERMINAL + 0.06, place.top, va="bottom")
        if (place.label, "bottom") not in done:
            sheet.net(place.lead_x, place.y - TERMINAL - 0.06, place.bottom, va="top")


def figure(path: Path | str, cell: str, placement: dict | None = None):
    """The schematic figure of `cell` from its netlist, as a matplotlib figure.

    Without `placement`, the cell's own table in PLACEMENTS places its devices.
    """
    path = Path(path)
    sub = spice.read(path, cell)
    source = source_name(path)

    # Check the cell before drawing anything
    if sub.name.lower() not in FUNCTIONS:
        raise FigureError(f"{source}: {sub.name} has no function line in FUNCTIONS")
    if placement is None:
        if sub.name.lower() not in PLACEMENTS:
            raise FigureError(f"{source}: {sub.name} has no placement table in PLACEMENTS")
        placement = PLACEMENTS[sub.name.lower()]
    lacking = [supply for supply in SUPPLIES if supply not in sub.ports]
    if lacking:
        raise FigureError(f"{source}: {sub.name} lacks the supply ports {', '.join(lacking)}")
    found = places(sub, placement)

    # Draw the island, the devices, the wires and the stage names
    sheet = Sheet(sub)
    for place in found:
        if place.device.kind == "p" and place.device.b == "VINT":
            island(sheet, place)
    for place in found:
        symbol(sheet, place)
    wires(sheet, found)
    for title, stage_columns in STAGES:
        xs = [COLUMN_X[column] for column in stage_columns]
        sheet.text((min(xs) + max(xs)) / 2 + 0.3, VSS_Y - 0.6, title, ha="center", va="top",
                   fontsize=7.5, color=QUIET)

    # Title the cell and name the source
    sheet.figure.text(0.5, 0.965, f"{sub.name}, {FUNCTIONS[sub.name.lower()]}", ha="center", va="top",
                      fontsize=12, fontweight="bold")
    sheet.figure.text(0.5, 0.015, f"Drawn by {GENERATOR} from {source}. W/L in µm, W over all fingers.",
                      ha="center", va="bottom", fontsize=7, color=QUIET)

    # Fail when a net or port of the netlist has no label
    unnamed = sorted(sub.nets() - sheet.named)
    if unnamed:
        close(sheet.figure)
        raise FigureError(f"{source}: the figure of {sub.name} does not name {', '.join(unnamed)}")
    return sheet.figure


def close(drawn) -> None:
    from matplotlib import pyplot
    pyplot.close(drawn)


def write(drawn, target: Path) -> None:
    """Save through a part file so that a failed save leaves nothing."""
    target.parent.mkdir(parents=True, exist_ok=True)
    part = target.with_name(target.name + ".part")
    try:
        drawn.savefig(part, format="png", dpi=DPI, facecolor="white", metadata={"Software": None})
        part.replace(target)
    finally:
        part.unlink(missing_ok=True)
        close(drawn)


def draw(path: Path | str, cell: str, out: Path | str, placement: dict | None = None) -> Path:
    """Draw `cell` from the netlist at `path` into out/CELL.png."""
    drawn = figure(path, cell, placement)
    target = Path(out) / f"{cell}.png"
    write(drawn, target)
    return target


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__)
    parser.add_argument("cells", nargs="+", metavar="CELL", help="a cell with a netlist cells/CELL.spice")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)

    # Draw every cell before writing any file
    drawn = []
    try:
        for cell in args.cells:
            drawn.append((cell, figure(CELLS / f"{cell}.spice", cell)))
    except (FigureError, SchematicError) as error:
        for _, each in drawn:
            close(each)
        print(f"schematic: error: {error}", file=sys.stderr)
        return 1

    # Write the figures
    for cell, each in drawn:
        target = args.out / f"{cell}.png"
        write(each, target)
        print(f"schematic: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
