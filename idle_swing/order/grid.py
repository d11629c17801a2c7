"""Wiring grid."""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from idle_swing import template as row_template
from idle_swing.order.problem import RAILS, OrderError, side_nets
from idle_swing.template import snap


def contact_stack(rules, lo: float, hi: float) -> list[tuple[float, float]]:
    """(y0, y1) of the contacts that fit between lo and hi, centred; none if none fits."""
    size, space = rules["Cnt.a"], rules["Cnt.b"]
    span = hi - lo
    count = math.floor((span + space) / (size + space) + 1e-9)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start = snap(lo + math.floor((span - used) / 2 / rules.grid + 1e-9) * rules.grid)
    return [(snap(start + k * (size + space)), snap(start + k * (size + space) + size)) for k in range(count)]


@dataclass(frozen=True)
class IslandSpacing:
    """Gate columns round the VINT island, whose fingers fill columns first to last.

    Its N+ tie sits in the contact column left of the island (slot 2 first - 2). NMOS columns keep
    left_gap columns to the left of the first island column and right_gap to the right of the last; the
    first island column is at least `first`, and end_gap columns follow the last one.
    """
    first: int
    left_gap: int
    right_gap: int
    end_gap: int

    def holds(self, first: int, last: int, columns: int, nmos: list[int]) -> str | None:
        """Why an island in columns first to last breaks the spacing, or None."""
        if first < self.first:
            return f"the island starts in column {first}, before column {self.first}"
        if columns - 1 - last < self.end_gap:
            return f"the island ends in column {last} of {columns}, under {self.end_gap} columns from the cell's end"
        for c in nmos:
            if first - self.left_gap < c < last + self.right_gap:
                return f"an NMOS finger in column {c}, by the island in columns {first} to {last}"
        return None


def first_slot_x(t, rules) -> float:
    """x of the first contact column: one pitch in, where its Activ keeps pSD.c to the side edge."""
    return t.site_w * math.ceil((max(t.p_side, t.n_side) + rules["Cnt.c"] + rules["Cnt.a"] / 2) / t.site_w - 1e-9)


def vdd_tie_column(first: int, fingers: int) -> int:
    """The gate column just right of the VDD well's tie in a cell with an island.

    The tie's contact column sits between the island's first two gates, or left of a lone one, and no
    PMOS may stand in the columns on either side of it.
    """
    return first + 1 if fingers > 1 else first


def island_spacing(t, rules) -> IslandSpacing:
    """The island's spacing in gate columns, from the rule table."""
    r, pitch = rules, t.site_w
    reach = r["Cnt.a"] / 2 + r["Cnt.c"]          # Activ past a contact column's centre
    half = t.gate_l / 2

    # Measure the island's layers from its first and last contact columns
    psd_out = max(reach + r["pSD.c"], r["pSD.i1"] - (pitch - half))
    nwell_left = 2 * pitch + reach + r["NW.e1.dig"]
    nwell_right = reach + r["NW.c1.dig"]
    if 2 * pitch - reach - psd_out < r["pSD.d1"] - 1e-9:
        raise OrderError(f"the island's N+ tie cannot keep pSD.d1 from its pSD at a slot pitch of {pitch} um")

    # Keep NMOS Activ NW.d1.dig off the island's NWell and pSD.d off its pSD, NMOS gates pSD.j1 off its pSD
    def clear_left(gap: int) -> bool:
        right_activ = -2 * pitch * (gap - 1) + reach
        right_gate = -2 * pitch * gap + pitch + half
        return (right_activ <= -nwell_left - r["NW.d1.dig"] + 1e-9 and right_activ <= -psd_out - r["pSD.d"] + 1e-9
                and right_gate <= -psd_out - r["pSD.j1"] + 1e-9)

    def clear_right(gap: int) -> bool:
        left_activ = 2 * pitch * (gap - 1) - reach
        left_gate = 2 * pitch * (gap - 1) + pitch - half
        return (left_activ >= nwell_right + r["NW.d1.dig"] - 1e-9 and left_activ >= psd_out + r["pSD.d"] - 1e-9
                and left_gate >= psd_out + r["pSD.j1"] - 1e-9)

    # Keep the island's NWell half of NW.b inside the side edges, where a neighbour's island may face it
    x0 = first_slot_x(t, r)
    edge = r["NW.b"] / 2
    first = next(c for c in range(1, 100) if x0 + 2 * pitch * c - nwell_left >= edge - 1e-9)
    end_gap = next(g for g in range(0, 100) if x0 + 2 * pitch * g - nwell_right >= edge - 1e-9)
    left_gap = next(g for g in range(1, 100) if clear_left(g))
    right_gap = next(g for g in range(1, 100) if clear_right(g))
    return IslandSpacing(first, left_gap, right_gap, end_gap)


@dataclass(frozen=True)
class Strap:
    """Metal1 over one contact column of one band."""
    slot: int
    band: str
    net: str
    activ: tuple[float, float]            # y span of its Activ
    contacts: tuple[tuple[float, float], ...]
    metal: tuple[float, float]            # y span of its Metal1, the rail included for a rail net
    tie: bool = False                     # an N+ well tie: the island's, or the VDD well's in a cell with an island
    floating: bool = False                # a rail net's strap over the island, wired to its rail like a signal

    @property
    def wired(self) -> bool:
        """True when the router wires the strap as a terminal of its net, not as part of a rail."""
        return self.net not in RAILS.values() or self.floating


@dataclass
class Grid:
    """Slots, rows and tracks of a cell `columns` gate columns wide.

    Slot s sits at x = x0 + pitch * s: even slots are contact columns, odd slots gates. Row k sits at
    y = 0.42 k. Pin tracks sit half a pitch beside the slots, on the router's vertical tracks.
    """
    t: object
    rules: object
    columns: int
    pitch: float = 0.0
    x0: float = 0.0
    rows: list[int] = field(default_factory=list)          # Metal1 rows open to wiring
    jumper_rows: list[int] = field(default_factory=list)   # Metal2 rows open to jumpers
    over_pin_rows: list[int] = field(default_factory=list) # of those, the rows clear of the pins' access pads
    gate_row: int = 0
    pin_rows: list[int] = field(default_factory=list)

    def __post_init__(self):
        t, r = self.t, self.rules
        self.pitch = t.site_w
        half = r["M1.a"] / 2

        self.x0 = first_slot_x(t, r)
        if self.pitch + 1e-9 < t.gate_l / 2 + r["Cnt.f"] + r["Cnt.a"] / 2:
            raise OrderError(f"a slot pitch of {self.pitch} um cannot hold a contact beside a gate (Cnt.f)")

        # Open the rows whose Metal1 keeps M1.b from both rails
        clear = t.rail_w / 2 + r["M1.b"] + half
        self.rows = [k for k in range(row_template.ROW_TRACKS + 1)
                     if self.y(k) - clear >= -1e-9 and t.height - self.y(k) - clear >= -1e-9]

        # Contact gates in the one gap row that keeps Cnt.e from both bands' Activ
        gap = [k for k in self.rows if self.y(k) - r["Cnt.a"] / 2 - r["Cnt.e"] >= t.n_hi - 1e-9
               and self.y(k) + r["Cnt.a"] / 2 + r["Cnt.e"] <= t.p_lo + 1e-9]
        if len(gap) != 1:
            raise OrderError(f"the N/P gap holds {len(gap)} gate-contact rows; the drawer takes one")
        self.gate_row = gap[0]

        # Keep jumpers M2.b clear of the VINT strap; the slots beside each pin's track stay free of them
        strap_top = t.vint_y + t.vint_w / 2
        self.jumper_rows = [k for k in self.rows if self.y(k) - self.via_m2[1] / 2 - r["M2.b"] >= strap_top - 1e-9]
        access_top = max(t.pin_ys) + self.via_m2[0] / 2
        self.over_pin_rows = [k for k in self.jumper_rows if self.y(k) - self.via_m2[1] / 2 - r["M2.b"] >= access_top - 1e-9]
        self.pin_rows = [k for k in self.rows if any(abs(self.y(k) - y) < 1e-6 for y in t.pin_ys)]

    # Coordinates
    def x(self, slot: float) -> float:
        return snap(self.x0 + self.pitch * slot)

    def y(self, row: int) -> float:
        return snap(row_template.Y_PITCH * row)

    @property
    def slots(self) -> int:
        return 2 * self.columns + 1

    @property
    def width(self) -> float:
        return snap(2 * self.x0 + self.pitch * (self.slots - 1))

    @property
    def sites(self) -> int:
        return round(self.width / self.t.site_w)

    def track_x(self, track: int) -> float:
        return snap(self.t.site_w / 2 + self.t.site_w * track)

    @property
    def tracks(self) -> int:
        return self.sites

    def track_slots(self, track: int) -> list[int]:
        """The slots left and right of a track that exist."""
        x = self.track_x(track)
        return [s for s in range(self.slots) if abs(abs(self.x(s) - x) - self.pitch / 2) < 1e-6]

    # Shapes
    @property
    def via_m1(self) -> tuple[float, float]:
        """Metal1 pad of a Via1: width, height (end caps above and below)."""
        r = self.rules
        return snap(r["V1.a"] + 2 * r["V1.c"]), snap(r["V1.a"] + 2 * r["V1.c1"])

    @property
    def via_m2(self) -> tuple[float, float]:
        """Metal2 pad of a Via1 on a horizontal jumper: width (end caps), height."""
        r = self.rules
        return snap(r["V1.a"] + 2 * r["M2.c1"]), snap(max(r["V1.a"] + 2 * r["M2.c"], r["M2.a"]))

    @property
    def gate_pad(self) -> tuple[float, float]:
        """Metal1 over a gate contact: width (end caps left and right), height."""
        r = self.rules
        return snap(r["Cnt.a"] + 2 * r["M1.c1"]), snap(max(r["Cnt.a"] + 2 * r["M1.c"], r["M1.a"]))

    @property
    def poly_bar(self) -> tuple[float, float]:
        """y span of the poly that joins gates of one net in the gap."""
        r = self.rules
        y = self.y(self.gate_row)
        return snap(y - r["Cnt.a"] / 2 - r["Cnt.d"]), snap(y + r["Cnt.a"] / 2 + r["Cnt.d"])

    def pin_span(self, low: int, high: int) -> tuple[float, float]:
        """y span of a pin strip reaching rows low and high, with room for Via1 at each."""
        return snap(self.y(low) - self.via_m1[1] / 2), snap(self.y(high) + self.via_m1[1] / 2)

    # Straps
    def straps(self, problem, placement: dict) -> list[Strap]:
        """The strap of every contact column, from the placement's fingers."""
        t, r = self.t, self.rules
        fingers = {f.name: f for f in problem.fingers}
        found: dict[tuple[int, str], dict] = {}
        for item in placement["fingers"]:
            f = fingers[item["name"]]
            left, right = side_nets(f, item["flip"])
            for slot, net in ((2 * item["column"], left), (2 * item["column"] + 2, right)):
                entry = found.setdefault((slot, f.band), {"net": net, "width": 0.0})
                if entry["net"] != net:
                    raise OrderError(f"{problem.cell}: slot {slot} of the {f.band} band meets {entry['net']} and {net}")
                entry["width"] = max(entry["width"], f.width)
        out = []
        island_slots = {slot for slot, band in found if band == "i"}
        island = [item["column"] for item in placement["fingers"] if fingers[item["name"]].band == "i"]
        if island:
            island_slots.add(2 * min(island) - 2)
        for (slot, band), entry in sorted(found.items()):
            net, width = entry["net"], entry["width"]
            activ = self.finger_activ(band, width)
            # Enclose island contacts by the DigiBnd value: the island's P+ band is too short for Cnt.c
            enclosure = r["Cnt.c.digibnd"] if band == "i" else r["Cnt.c"]
            lo, hi = activ[0] + enclosure, activ[1] - enclosure
            # Keep a signal strap M1.b off its band's rail
            if net != RAILS[band]:
                clear = t.rail_w / 2 + r["M1.b"] + r["M1.c1"]
                lo, hi = max(lo, clear), min(hi, t.height - clear)
            contacts = tuple(contact_stack(r, lo, hi))
            if not contacts:
                raise OrderError(f"{problem.cell}: the contact column at slot {slot} of the {band} band holds no contact")
            metal = (snap(contacts[0][0] - r["M1.c1"]), snap(contacts[-1][1] + r["M1.c1"]))
            # Wire a VSS strap over an island contact to the rail like a signal: the island blocks its way down
            floating = band == "s" and net == RAILS[band] and slot in island_slots
            if net == RAILS[band] and not floating:
                metal = self.rail_metal(band, metal)
            else:
                # Stretch a short strap away from its rail until it holds M1.d
                least = math.ceil(r["M1.d"] / r["M1.a"] / r.grid - 1e-9) * r.grid
                if metal[1] - metal[0] < least - 1e-9:
                    metal = (metal[0], snap(metal[0] + least)) if band != "p" else (snap(metal[1] - least), metal[1])
            out.append(Strap(slot, band, net, activ, contacts, metal, floating=floating))

        # Tie the island to VINT in the contact column left of its first finger
        if island:
            slot = 2 * min(island) - 2
            activ = (snap(t.island_bottom + r["NW.e1.dig"]), snap(t.island_top - r["NW.e1.dig"]))
            contacts = tuple(contact_stack(r, activ[0] + r["Cnt.c"], activ[1] - r["Cnt.c"]))
            if slot < 0 or not contacts:
                raise OrderError(f"{problem.cell}: the island's N+ tie has no place left of column {min(island)}")
            metal = self.rail_metal("i", (snap(contacts[0][0] - r["M1.c1"]), snap(contacts[-1][1] + r["M1.c1"])))
            out.append(Strap(slot, "i", RAILS["i"], activ, contacts, metal, tie=True))

            # Tie the VDD well above the island, under the pSD strip that keeps the VDD edge whole
            slot = 2 * vdd_tie_column(min(island), len(island))
            top = snap(t.height - r["pSD.a"] - r["pSD.d1"])
            # Make the Activ tall enough for Act.d, and its hole in the pSD band for pSD.l
            wide = r["Cnt.a"] + 2 * r["Cnt.c"]
            least = max(wide, r["Act.d"] / wide, r["pSD.l"] / (wide + 2 * r["pSD.d1"]) - 2 * r["pSD.d1"])
            activ = (snap(top - math.ceil(least / r.grid - 1e-9) * r.grid), top)
            contacts = tuple(contact_stack(r, activ[0] + r["Cnt.c"], min(activ[1] - r["Cnt.c"],
                                                                          t.height - r["pSD.a"] - r["Cnt.g1"])))
            if not contacts:
                raise OrderError(f"{problem.cell}: the VDD well's N+ tie holds no contact")
            metal = self.rail_metal("p", (snap(contacts[0][0] - r["M1.c1"]), snap(contacts[-1][1] + r["M1.c1"])))
            out.append(Strap(slot, "p", RAILS["p"], activ, contacts, metal, tie=True))
        return out

    def finger_activ(self, band: str, width: float) -> tuple[float, float]:
        """y span of a finger's Activ: NMOS on the band's foot, PMOS under the VDD edge, island PMOS on its foot."""
        t = self.t
        if band == "n":
            return t.n_lo, snap(t.n_lo + width)
        if band == "p":
            return snap(t.p_hi - width), t.p_hi
        if band == "s":
            return t.island_n_lo, snap(t.island_n_lo + width)
        return t.island_p_lo, snap(t.island_p_lo + width)

    def rail_metal(self, band: str, metal: tuple[float, float]) -> tuple[float, float]:
        """y span of a rail strap's Metal1: to the rail, or over the Via1 that lands on the VINT strap."""
        if band in ("n", "s"):
            return 0.0, metal[1]
        if band == "p":
            return metal[0], self.t.height
        # Run the island strap as wide as the Via1 pad, down far enough for M1.d
        pad = self.via_m1[1] / 2
        top = max(metal[1], snap(self.t.vint_y + pad))
        least = self.rules["M1.d"] / self.via_m1[0]
        bottom = min(metal[0], snap(self.t.vint_y - pad), math.floor((top - least) / self.rules.grid + 1e-9) * self.rules.grid)
        return snap(bottom), top

    def near(self, span: tuple[float, float], y0: float, y1: float, space: float) -> bool:
        """True when [y0, y1] comes closer than `space` to span (touching included)."""
        return y1 > span[0] - space + 1e-9 and y0 < span[1] + space - 1e-9
