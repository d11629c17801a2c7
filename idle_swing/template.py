"""Row template."""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from idle_swing import rules as rule_table

# Match the ORFS routing tracks (x 0.48 on Metal2, y 0.42 on Metal1/Metal3): a site is one Metal2
# pitch wide and 14 Metal1 pitches high
X_PITCH = 0.48
Y_PITCH = 0.42
SITE_NAME = "idle_hv"
ROW_TRACKS = 14


def snap(value: float, grid: float = 0.005) -> float:
    """Round value to the nearest manufacturing grid point."""
    return round(round(value / grid) * grid, 4)


# Measure in µm from the cell's lower-left corner: y = 0 on the VSS edge, y = height on the VDD edge.
# Rows flip (SYMMETRY Y), so a neighbouring row meets this one mirrored across either edge.
@dataclass(frozen=True)
class Template:
    """The numbers of the row."""
    site_w: float
    height: float
    rail_w: float                 # Metal1 VSS/VDD rails, centred on the edges
    vint_y: float                 # centre of the VINT Metal2 strap
    vint_w: float
    well_y: float                 # VDD NWell lower edge and pSD lower edge
    nwell_top: float              # VDD NWell upper edge (past the VDD edge, merges with the mirrored row)
    nwell_side: float             # VDD NWell past each side edge
    marker_ext: float             # DigiBnd and ThickGateOx past every edge
    island_bottom: float          # VINT island NWell (converter cells only), clear of the VSS edge
    island_top: float
    island_p_lo: float            # island P+ Activ band
    island_p_hi: float
    island_psd_lo: float          # island pSD round the island's gates
    island_psd_hi: float
    island_n_lo: float            # NMOS Activ bottom in an island column
    n_lo: float                   # NMOS Activ band
    n_hi: float
    p_lo: float                   # PMOS Activ band
    p_hi: float
    p_side: float                 # P+ Activ inside the side edges
    n_side: float                 # N+ Activ inside the side edges
    gate_l: float                 # one poly line serves an N/P pair
    gate_pitch: float             # contacted gate pitch
    pin_ys: tuple = field(default=(1.68, 2.10, 2.52, 2.94))   # Metal2 access points of signal pins
    tap_pitch_sites: int = 76     # hv_tap centres at most this many sites apart

    @property
    def tap_pitch(self) -> float:
        return snap(self.tap_pitch_sites * self.site_w)

    def pin_xs(self, sites: int) -> list[float]:
        """Centres of the vertical tracks in a cell `sites` wide."""
        return [snap(self.site_w / 2 + self.site_w * k) for k in range(sites)]


def derive(rules: rule_table.Rules | None = None) -> Template:
    r = rules or rule_table.load()
    island_top = 1.22                                   # island NWell band reserved at the VSS edge
    well_y = snap(island_top + r["NW.b1"])              # 1.22 + 1.8 = 3.02
    height = snap(ROW_TRACKS * Y_PITCH)                 # 5.88

    # Keep the island half of NW.b off the VSS edge, so islands of rows at any offset meet whole or not at all
    island_bottom = snap(r["NW.b"] / 2)                 # 0.31
    island_p_lo = snap(island_bottom + r["NW.c1.dig"])  # 0.62
    island_p_hi = snap(island_top - r["NW.c1.dig"])     # 0.91
    island_psd_hi = snap(island_p_hi + r["pSD.i1"])     # 1.31
    return Template(
        site_w=X_PITCH,
        height=height,
        rail_w=0.48,
        vint_y=0.84,
        vint_w=0.40,
        well_y=well_y,
        nwell_top=snap(height + r["NW.c1.dig"]),        # 6.19
        nwell_side=r["NW.c1.dig"],
        marker_ext=0.50,
        island_bottom=island_bottom,
        island_top=island_top,
        island_p_lo=island_p_lo,
        island_p_hi=island_p_hi,
        island_psd_lo=snap(island_p_lo - r["pSD.i1"]),  # 0.22
        island_psd_hi=island_psd_hi,
        island_n_lo=snap(max(island_psd_hi + r["pSD.j1"], island_top + r["NW.d1.dig"])),   # 1.71
        n_lo=0.31,                                      # as first drawn; a mirrored island's pSD needs 0.18
        n_hi=snap(well_y - r["pSD.j1"]),                # 2.62
        p_lo=snap(well_y + r["pSD.i1"]),                # 3.42
        p_hi=snap(height - r["pSD.i1"]),                # 5.48: pSD ends on the VDD edge
        p_side=r["pSD.c"],                              # pSD ends on the side edges
        n_side=r["pSD.d"],
        gate_l=max(r["Gat.a3"], r["Gat.a4"]),
        gate_pitch=snap(2 * X_PITCH),
    )


def clearances(t: Template, r: rule_table.Rules) -> list[tuple[str, float, float]]:
    """(rule, drawn, required) of each clearance that sets the row height, mirrored rows included."""
    out = [
        # Keep the VINT island band off the VDD well (different nets)
        ("NW.b1", t.well_y - t.island_top, r["NW.b1"]),
        # Keep the island's P+ Activ and pSD inside it
        ("NW.c1.dig", t.island_p_lo - t.island_bottom, r["NW.c1.dig"]),
        ("NW.c1.dig", t.island_top - t.island_p_hi, r["NW.c1.dig"]),
        ("Act.a", t.island_p_hi - t.island_p_lo, r["Act.a"]),
        ("pSD.i1", t.island_p_lo - t.island_psd_lo, r["pSD.i1"]),
        ("pSD.i1", t.island_psd_hi - t.island_p_hi, r["pSD.i1"]),
        # Keep island-column NMOS off the island's NWell and pSD
        ("NW.d1.dig", t.island_n_lo - t.island_top, r["NW.d1.dig"]),
        ("pSD.j1", t.island_n_lo - t.island_psd_hi, r["pSD.j1"]),
        ("Act.a", t.n_hi - t.island_n_lo, r["Act.a"]),
        # Keep the island's NWell and pSD half their space rule off the VSS edge (edge rule)
        ("NW.b", 2 * t.island_bottom, r["NW.b"]),
        ("pSD.b", 2 * t.island_psd_lo, r["pSD.b"]),
        # Keep NMOS gates below the pSD edge, PMOS gates above it
        ("pSD.j1", t.well_y - t.n_hi, r["pSD.j1"]),
        ("pSD.i1", t.p_lo - t.well_y, r["pSD.i1"]),
        # Keep PMOS gates inside the pSD ending on the VDD edge, where the mirrored row's pSD merges
        ("pSD.i1", t.height - t.p_hi, r["pSD.i1"]),
        # Enclose P+ Activ in NWell at the VDD and side edges (DigiBnd values)
        ("NW.c1.dig", t.nwell_top - t.p_hi, r["NW.c1.dig"]),
        ("NW.c1.dig", t.p_lo - t.well_y, r["NW.c1.dig"]),
        ("NW.c1.dig", t.p_side + t.nwell_side, r["NW.c1.dig"]),
        # Keep N+ Activ below the VDD well
        ("NW.d1.dig", t.well_y - t.n_hi, r["NW.d1.dig"]),
        # Clear a mirrored VINT island and its pSD across the VSS edge
        ("NW.d1.dig", t.n_lo + t.island_bottom, r["NW.d1.dig"]),
        ("pSD.j1", t.n_lo + t.island_psd_lo, r["pSD.j1"]),
        # Space PMOS Activ from its mirror across the VDD edge
        ("Act.b", 2 * (t.height - t.p_hi), r["Act.b"]),
        # Space NMOS Activ from its mirror across the VSS edge
        ("Act.b", 2 * t.n_lo, r["Act.b"]),
        # Keep P+ Activ inside pSD where the row ends
        ("pSD.c", t.p_side, r["pSD.c"]),
        # Size the rails and strap
        ("M1.a", t.rail_w, r["M1.a"]),
        ("M2.a", t.vint_w, r["M2.a"]),
        # Clear the VINT strap of the lowest pin's Via1 landing on Metal2
        ("M2.b", (min(t.pin_ys) - r["V1.a"] / 2 - r["M2.c1"]) - (t.vint_y + t.vint_w / 2), r["M2.b"]),
    ]
    return out


def violations(t: Template, r: rule_table.Rules) -> list[str]:
    """Clearances below their rule by more than half a grid step, and off-grid numbers."""
    # Check the clearances
    bad = []
    for rule, drawn, need in clearances(t, r):
        if drawn < need - r.grid / 2:
            bad.append(f"{rule}: {drawn:.3f} um drawn, {need:.3f} um required")

    # Check the grid and the track count
    for name in ("height", "site_w", "n_lo", "n_hi", "p_lo", "p_hi", "well_y", "vint_y", "island_bottom", "island_top",
                 "island_p_lo", "island_p_hi", "island_psd_lo", "island_psd_hi", "island_n_lo", "nwell_top"):
        value = getattr(t, name)
        if abs(value - snap(value, r.grid)) > 1e-6:
            bad.append(f"grid: {name} = {value} is off the {r.grid} um grid")
    if abs(t.height / Y_PITCH - round(t.height / Y_PITCH)) > 1e-6:
        bad.append(f"tracks: height {t.height} is not a whole number of {Y_PITCH} um tracks")
    return bad


# Edge rule: rows stack at any site offset, so a well or implant shape that reaches the VSS or VDD edge
# meets whatever the mirrored row has there. Each such shape spans the cell's whole width, and only
# the layers below reach each edge; any other shape keeps half its space rule inside the edge.
EDGE_LAYERS = {
    "VSS": ("DigiBnd", "ThickGateOx"),
    "VDD": ("NWell", "pSD", "DigiBnd", "ThickGateOx"),
}
# Space rule of each well and implant layer; DigiBnd has none, so it may only cover the whole cell
EDGE_SPACE = {"NWell": "NW.b", "pSD": "pSD.b", "ThickGateOx": "TGO.e", "DigiBnd": None}


class EdgeError(ValueError):
    """A drawing that the edge rule cannot judge."""


def edge_problems(regions: dict, width: float, t: Template, r: rule_table.Rules, dbu: float = 0.001) -> list[str]:
    """Every break of the edge rule in one cell, or an empty list.

    regions maps each layer of EDGE_SPACE to a klayout.db Region in database units of `dbu` µm, with the
    cell's lower-left corner at the origin; width is the cell's width in µm.
    """
    # Check the inputs
    missing = [layer for layer in EDGE_SPACE if layer not in regions]
    if missing:
        raise EdgeError(f"no region for {', '.join(missing)}")
    if width <= 0:
        raise EdgeError(f"width {width} um is not a cell width")
    w, h = round(width / dbu), round(t.height / dbu)
    tolerance = r.grid / 2

    problems = []
    for layer, rule in EDGE_SPACE.items():
        merged = regions[layer].merged()
        for edge, y in (("VSS", 0), ("VDD", h)):
            # Take the strip one database unit deep inside the edge: a shape reaching the edge covers it
            strip = db.Region(db.Box(0, y, w, y + 1) if y == 0 else db.Box(0, y - 1, w, y))
            covered = (strip & merged).area() * dbu
            if layer in EDGE_LAYERS[edge]:
                if not (strip - merged).is_empty():
                    problems.append(f"{layer}: covers {covered:.3f} of the {width:.3f} um {edge} edge; "
                                    f"a {layer} shape at the {edge} edge spans the cell's width")
            elif not (strip & merged).is_empty():
                problems.append(f"{layer}: reaches the {edge} edge over {covered:.3f} um, "
                                f"where no cell of the row carries {layer}")

            # Hold every other shape half its space rule inside the edge
            for polygon in merged.each():
                if not (db.Region(polygon) & strip).is_empty():
                    continue
                box = polygon.bbox()
                inside = (box.bottom - y if y == 0 else y - box.top) * dbu
                if rule is None:
                    problems.append(f"{layer}: a shape {inside:.3f} um inside the {edge} edge, "
                                    f"and the rule table has no space rule for {layer}")
                    continue
                need = r[rule] / 2
                if inside < need - tolerance:
                    problems.append(f"{layer}: a shape {inside:.3f} um inside the {edge} edge, "
                                    f"under half of {rule} ({need:.3f} um)")
    return problems


def edge_problems_of(layout, cell, t: Template, r: rule_table.Rules) -> list[str]:
    """edge_problems of a drawn klayout.db cell, its width from its prBoundary."""
    # Read the cell's width from its one prBoundary box at the origin
    boundary_layer = layout.find_layer(*r.layer("prBoundary.boundary"))
    boxes = [] if boundary_layer is None else [s.bbox() for s in cell.shapes(boundary_layer).each()]
    if len(boxes) != 1 or boxes[0].left != 0 or boxes[0].bottom != 0:
        raise EdgeError(f"{cell.name}: {len(boxes)} prBoundary shapes, expected one box at the origin")
    if abs(boxes[0].top * layout.dbu - t.height) > 1e-9:
        raise EdgeError(f"{cell.name}: prBoundary {boxes[0].top * layout.dbu:.3f} um high, not the row height")

    # Collect each layer's shapes, the hierarchy flattened
    regions = {}
    for layer in EDGE_SPACE:
        index = layout.find_layer(*r.layer(layer))
        regions[layer] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    return edge_problems(regions, boxes[0].right * layout.dbu, t, r, layout.dbu)
