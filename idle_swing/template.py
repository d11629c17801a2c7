"""Row template."""
from __future__ import annotations

from dataclasses import dataclass, field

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
    island_top: float             # VINT island NWell, y = 0 .. island_top (converter cells only)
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
        island_top=island_top,
        n_lo=r["NW.d1.dig"],                            # 0.31 from a mirrored island across the VSS edge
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
        # Clear the mirrored VINT island, which reaches y = 0 from below
        ("NW.d1.dig", t.n_lo, r["NW.d1.dig"]),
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
    for name in ("height", "site_w", "n_lo", "n_hi", "p_lo", "p_hi", "well_y", "vint_y", "island_top", "nwell_top"):
        value = getattr(t, name)
        if abs(value - snap(value, r.grid)) > 1e-6:
            bad.append(f"grid: {name} = {value} is off the {r.grid} um grid")
    if abs(t.height / Y_PITCH - round(t.height / Y_PITCH)) > 1e-6:
        bad.append(f"tracks: height {t.height} is not a whole number of {Y_PITCH} um tracks")
    return bad
