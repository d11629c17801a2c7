"""Device columns."""
from __future__ import annotations

import math
from collections import defaultdict
from dataclasses import dataclass

from idle_swing.draw.canvas import Canvas, DrawError
from idle_swing.template import snap


@dataclass
class Piece:
    """Metal1 of one net: x span and y span (µm)."""
    x0: float
    x1: float
    y0: float
    y1: float


def contact_row(c: Canvas, lo: float, hi: float, enclosure: float) -> list[tuple[float, float]]:
    """(y0, y1) of the contacts that fit in [lo, hi] of Activ at the given enclosure, centred."""
    r = c.rules
    size, space = r["Cnt.a"], r["Cnt.b"]
    span = hi - lo - 2 * enclosure
    count = math.floor((span + space) / (size + space) + 1e-9)
    if count < 1:
        raise DrawError(f"{c.name}: {hi - lo:.3f} um of Activ holds no contact")
    used = count * size + (count - 1) * space
    start = snap(lo + enclosure + math.floor((span - used) / 2 / r.grid + 1e-9) * r.grid, r.grid)
    return [(snap(start + k * (size + space)), snap(start + k * (size + space) + size)) for k in range(count)]


def column(c: Canvas, t, sub, spec: dict, width: float, ports: list[str]) -> None:
    """Draw the recipe's column, an N/P pair on one poly line, at the cell's centre."""
    # Check the pair against the template
    r = c.rules
    n = sub.device(spec["n"])
    p = sub.device(spec["p"])
    if n.kind != "n" or p.kind != "p":
        raise DrawError(f"{c.name}: the column needs an NMOS on 'n' and a PMOS on 'p'")
    if n.g != p.g:
        raise DrawError(f"{c.name}: {n.name} and {p.name} share a poly line but their gates differ ({n.g}, {p.g})")
    for dev in (n, p):
        if dev.ng != 1 or dev.m != 1:
            raise DrawError(f"{c.name}: {dev.name} has fingers; this drawer takes one finger a device")
        if abs(dev.l - t.gate_l) > 1e-6:
            raise DrawError(f"{c.name}: {dev.name} has L = {dev.l} um; the template's gate length is {t.gate_l} um")
    if n.w > t.n_hi - t.n_lo + 1e-9 or p.w > t.p_hi - t.p_lo + 1e-9:
        raise DrawError(f"{c.name}: a width exceeds its band (NMOS <= {t.n_hi - t.n_lo:.2f}, PMOS <= {t.p_hi - t.p_lo:.2f} um)")
    if n.b != "VSS" or p.b != "VDD":
        raise DrawError(f"{c.name}: row devices have their body on VSS (NMOS) and VDD (PMOS)")

    # Place the gate and the contact columns either side of it
    size, space_f, enc = r["Cnt.a"], r["Cnt.f"], r["Cnt.c"]
    xg = snap(width / 2)
    gl, gr = snap(xg - t.gate_l / 2), snap(xg + t.gate_l / 2)
    cols = {"left": (snap(gl - space_f - size), snap(gl - space_f)),
            "right": (snap(gr + space_f), snap(gr + space_f + size))}
    ax0, ax1 = snap(cols["left"][0] - enc), snap(cols["right"][1] + enc)
    if ax0 < t.p_side - 1e-9 or width - ax1 < t.p_side - 1e-9:
        raise DrawError(f"{c.name}: Activ comes closer than {t.p_side} um to a side edge; widen the cell")

    # Draw Activ and contacts on each band
    bands = {"n": (n, t.n_lo, snap(t.n_lo + n.w)), "p": (p, snap(t.p_hi - p.w), t.p_hi)}
    pieces: dict[str, list[Piece]] = defaultdict(list)
    sides: dict[str, set[str]] = defaultdict(set)
    for band, (dev, y0, y1) in bands.items():
        c.box("Activ", ax0, y0, ax1, y1)
        left = spec[f"{band}_left"]
        if left not in ("s", "d"):
            raise DrawError(f"{c.name}: {band}_left must be 's' or 'd'")
        nets = {"left": dev.s if left == "s" else dev.d, "right": dev.d if left == "s" else dev.s}
        # Keep signal-net Metal1 M1.b clear of the band's rail
        clear_lo = snap(t.rail_w / 2 + r["M1.b"] + r["M1.c1"])
        clear_hi = snap(t.height - t.rail_w / 2 - r["M1.b"] - r["M1.c1"])
        for side, (x0, x1) in cols.items():
            net = nets[side]
            lo, hi = y0 + enc, y1 - enc
            if net not in ("VDD", "VSS"):
                lo, hi = max(lo, clear_lo), min(hi, clear_hi)
            rows = contact_row(c, lo, hi, 0.0)
            for cy0, cy1 in rows:
                c.box("Cont", x0, cy0, x1, cy1)
            m0, m1 = snap(rows[0][0] - r["M1.c1"]), snap(rows[-1][1] + r["M1.c1"])
            if net == "VSS":
                if band != "n":
                    raise DrawError(f"{c.name}: VSS on the PMOS band")
                m0 = 0.0
            elif net == "VDD":
                if band != "p":
                    raise DrawError(f"{c.name}: VDD on the NMOS band")
                m1 = t.height
            pieces[net].append(Piece(x0, x1, m0, m1))
            sides[net].add(side)

    # Draw the poly line over both bands, end caps past the Activ
    c.box("GatPoly", gl, snap(t.n_lo - r["Gat.c"]), gr, snap(t.p_hi + r["Gat.c"]))

    # Place the gate contact in the N/P gap, on the recipe's side, its poly pad joined to the line
    side = spec.get("gate_contact", "left")
    if side not in cols:
        raise DrawError(f"{c.name}: gate_contact must be 'left' or 'right'")
    yc = t.well_y
    # Touch the outermost pin track's strip, so a gate-only input needs no jog
    tracks = t.pin_xs(round(width / t.site_w))
    half = r["M1.a"] / 2
    xc = snap(tracks[0] + half + size / 2) if side == "left" else snap(tracks[-1] - half - size / 2)
    cx0, cx1 = snap(xc - size / 2), snap(xc + size / 2)
    cy0, cy1 = snap(yc - size / 2), snap(yc + size / 2)
    c.box("Cont", cx0, cy0, cx1, cy1)
    pad = r["Cnt.d"]
    if side == "left":
        c.box("GatPoly", snap(cx0 - pad), snap(cy0 - pad), xg, snap(cy1 + pad))
    else:
        c.box("GatPoly", xg, snap(cy0 - pad), snap(cx1 + pad), snap(cy1 + pad))
    tab_y0, tab_y1 = snap(cy0 - r["M1.c1"]), snap(cy1 + pad)
    gate = n.g
    if pieces.get(gate) and sides[gate] != {side}:
        raise DrawError(f"{c.name}: the gate net {gate} meets the column on the side opposite its contact")

    # Join each net's Metal1 with one bar, add the pin strip for ports and the tab onto the gate contact
    strip_y0 = snap(min(t.pin_ys) - r["V1.a"] / 2 - r["V1.c1"])
    strip_y1 = snap(max(max(t.pin_ys) + r["V1.a"] / 2 + r["V1.c1"], tab_y1))
    for net in sorted(set(pieces) | {gate}):
        if net in ("VDD", "VSS"):
            for piece in pieces[net]:
                c.box("Metal1", piece.x0, piece.y0, piece.x1, piece.y1)
            continue
        if len(sides[net]) > 1:
            raise DrawError(f"{c.name}: net {net} meets both sides of the column; this drawer joins one side")
        own = pieces[net]
        is_port = net in ports
        ys = [y for piece in own for y in (piece.y0, piece.y1)]
        if net == gate:
            ys += [tab_y0, tab_y1]
        if is_port:
            ys += [strip_y0, strip_y1]
        if own:
            bar_x0, bar_x1 = own[0].x0, own[0].x1
            centre = (bar_x0 + bar_x1) / 2
            track = min(tracks, key=lambda x: (abs(x - centre), x))
        else:
            track = tracks[0] if side == "left" else tracks[-1]
            bar_x0, bar_x1 = snap(track - half), snap(track + half)
        c.box("Metal1", bar_x0, min(ys), bar_x1, max(ys))
        if is_port:
            x0, x1 = min(bar_x0, snap(track - half)), max(bar_x1, snap(track + half))
            c.box("Metal1", x0, strip_y0, x1, strip_y1)
            c.box("Metal1.pin", x0, strip_y0, x1, strip_y1)
            c.text("Metal1.text", net, track, snap((strip_y0 + strip_y1) / 2))
        if net == gate:
            # Run the tab from the bar to M1.c1 past the contact
            if (bar_x0 + bar_x1) / 2 <= xc:
                x0, x1 = min(bar_x0, cx0), max(bar_x1, snap(cx1 + r["M1.c1"]))
            else:
                x0, x1 = min(bar_x0, snap(cx0 - r["M1.c1"])), max(bar_x1, cx1)
            c.box("Metal1", x0, tab_y0, x1, tab_y1)
