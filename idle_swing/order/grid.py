"""Wiring grid."""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from idle_swing import template as row_template
from idle_swing.order.problem import RAILS, OrderError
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
class Strap:
    """Metal1 over one contact column of one band."""
    slot: int
    band: str
    net: str
    activ: tuple[float, float]            # y span of its Activ
    contacts: tuple[tuple[float, float], ...]
    metal: tuple[float, float]            # y span of its Metal1, the rail included for a rail net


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
    gate_row: int = 0
    pin_rows: list[int] = field(default_factory=list)

    def __post_init__(self):
        t, r = self.t, self.rules
        self.pitch = t.site_w
        half = r["M1.a"] / 2

        # Put the first contact column one pitch in, where its Activ keeps pSD.c to the side edge
        self.x0 = self.pitch * math.ceil((max(t.p_side, t.n_side) + r["Cnt.c"] + r["Cnt.a"] / 2) / self.pitch - 1e-9)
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

        # Keep jumpers M2.b clear of the pins' Metal2 access pads, below the VDD edge
        access_top = max(t.pin_ys) + self.via_m2[0] / 2
        self.jumper_rows = [k for k in self.rows if self.y(k) - self.via_m2[1] / 2 - r["M2.b"] >= access_top - 1e-9]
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
            left, right = (f.source, f.drain) if not item["flip"] else (f.drain, f.source)
            for slot, net in ((2 * item["column"], left), (2 * item["column"] + 2, right)):
                entry = found.setdefault((slot, f.band), {"net": net, "width": 0.0})
                if entry["net"] != net:
                    raise OrderError(f"{problem.cell}: slot {slot} of the {f.band} band meets {entry['net']} and {net}")
                entry["width"] = max(entry["width"], f.width)
        out = []
        for (slot, band), entry in sorted(found.items()):
            net, width = entry["net"], entry["width"]
            activ = (t.n_lo, snap(t.n_lo + width)) if band == "n" else (snap(t.p_hi - width), t.p_hi)
            lo, hi = activ[0] + r["Cnt.c"], activ[1] - r["Cnt.c"]
            # Keep a signal strap M1.b off its band's rail
            if net != RAILS[band]:
                clear = t.rail_w / 2 + r["M1.b"] + r["M1.c1"]
                lo, hi = max(lo, clear), min(hi, t.height - clear)
            contacts = tuple(contact_stack(r, lo, hi))
            if not contacts:
                raise OrderError(f"{problem.cell}: the contact column at slot {slot} of the {band} band holds no contact")
            metal = (snap(contacts[0][0] - r["M1.c1"]), snap(contacts[-1][1] + r["M1.c1"]))
            if net == RAILS[band]:
                metal = (0.0, metal[1]) if band == "n" else (metal[0], t.height)
            out.append(Strap(slot, band, net, activ, contacts, metal))
        return out

    def near(self, span: tuple[float, float], y0: float, y1: float, space: float) -> bool:
        """True when [y0, y1] comes closer than `space` to span (touching included)."""
        return y1 > span[0] - space + 1e-9 and y0 < span[1] + space - 1e-9
