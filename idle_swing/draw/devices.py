"""Device rows and in-cell wiring."""
from __future__ import annotations

from collections import defaultdict

import klayout.db as db

from idle_swing.draw.canvas import Canvas, DrawError
from idle_swing.order.grid import Grid, contact_stack
from idle_swing.order.problem import RAILS, OrderError, from_subckt, placed
from idle_swing.template import snap


def contact_row(c: Canvas, lo: float, hi: float, enclosure: float) -> list[tuple[float, float]]:
    """(y0, y1) of the contacts that fit in [lo, hi] of Activ at the given enclosure, centred."""
    rows = contact_stack(c.rules, lo + enclosure, hi - enclosure)
    if not rows:
        raise DrawError(f"{c.name}: {hi - lo:.3f} um of Activ holds no contact")
    return rows


def activ_and_poly(c: Canvas, g: Grid, problem, order: dict) -> None:
    """Activ of every finger, its gate poly across the gap, and poly bars between gates of one net."""
    t, r = g.t, c.rules
    fingers = {f.name: f for f in problem.fingers}
    reach = snap(r["Cnt.a"] / 2 + r["Cnt.c"])
    bar_lo, bar_hi = g.poly_bar
    columns: dict[int, dict[str, float]] = defaultdict(dict)

    # Draw each finger's Activ from its left contact column to its right
    for item in order["fingers"]:
        f = fingers[item["name"]]
        col = item["column"]
        y0, y1 = g.finger_activ(f.band, f.width)
        c.box("Activ", snap(g.x(2 * col) - reach), y0, snap(g.x(2 * col + 2) + reach), y1)
        columns[col][f.band] = (y0, y1)

    # Run each gate's poly over its Activ and into the gap, where its contact or bar sits
    half = t.gate_l / 2
    for col, bands in sorted(columns.items()):
        lo = min([bar_lo] + [snap(y0 - r["Gat.c"]) for y0, _ in bands.values()])
        hi = max([bar_hi] + [snap(y1 + r["Gat.c"]) for _, y1 in bands.values()])
        x = g.x(2 * col + 1)
        c.box("GatPoly", snap(x - half), lo, snap(x + half), hi)


def island(c: Canvas, g: Grid, problem, order: dict) -> None:
    """The VINT island: its NWell, its pSD round the gates and its N+ tie's Activ; and the VDD well's N+ tie."""
    t, r = g.t, c.rules
    fingers = {f.name: f for f in problem.fingers}
    columns = [item["column"] for item in order["fingers"] if fingers[item["name"]].band == "i"]
    if not columns:
        return
    first, last = min(columns), max(columns)
    reach = snap(r["Cnt.a"] / 2 + r["Cnt.c"])
    half = t.gate_l / 2
    straps = g.straps(problem, order)
    ties = [st for st in straps if st.tie and st.band == "i"]
    wells = [st for st in straps if st.tie and st.band == "p"]
    if len(ties) != 1 or len(wells) != 1:
        raise DrawError(f"{c.name}: {len(ties)} island ties and {len(wells)} VDD well ties, not one each")
    tie = ties[0]

    # Draw the tie's N+ Activ, NW.e1.dig inside the island's NWell
    c.box("Activ", snap(g.x(tie.slot) - reach), tie.activ[0], snap(g.x(tie.slot) + reach), tie.activ[1])

    # Draw the NWell round the tie and the P+ fingers, clear of the VSS edge
    c.box("NWell", snap(g.x(tie.slot) - reach - r["NW.e1.dig"]), t.island_bottom,
          snap(g.x(2 * last + 2) + reach + r["NW.c1.dig"]), t.island_top)

    # Draw the pSD round the P+ Activ (pSD.c) and its gates (pSD.i1)
    left = min(g.x(2 * first) - reach - r["pSD.c"], g.x(2 * first + 1) - half - r["pSD.i1"])
    right = max(g.x(2 * last + 2) + reach + r["pSD.c"], g.x(2 * last + 1) + half + r["pSD.i1"])
    if g.x(tie.slot) + reach > left - r["pSD.d1"] + 1e-9:
        raise DrawError(f"{c.name}: the island's N+ tie comes closer than pSD.d1 to its pSD")
    c.box("pSD", snap(left), t.island_psd_lo, snap(right), t.island_psd_hi)

    # Tie the VDD well: N+ Activ in a hole in the pSD band, pSD.d1 round it
    well = wells[0]
    x = g.x(well.slot)
    c.box("Activ", snap(x - reach), well.activ[0], snap(x + reach), well.activ[1])
    hole = db.Region(db.Box(c.dbu(snap(x - reach - r["pSD.d1"])), c.dbu(snap(well.activ[0] - r["pSD.d1"])),
                            c.dbu(snap(x + reach + r["pSD.d1"])), c.dbu(snap(well.activ[1] + r["pSD.d1"]))))
    psd = c.region("pSD") - hole
    c.cell.shapes(c.layer("pSD")).clear()
    c.cell.shapes(c.layer("pSD")).insert(psd)


def wires(c: Canvas, g: Grid, problem, order: dict, wiring: dict) -> None:
    """Straps, gate contacts, Metal1, Via1, Metal2 jumpers and pins from the wiring solver."""
    t, r = g.t, c.rules
    half = snap(r["M1.a"] / 2)
    straps = g.straps(problem, order)
    size = r["Cnt.a"]

    # Gather the nodes each net draws
    nodes: dict[str, set] = defaultdict(set)
    for net, found in wiring["nets"].items():
        for s0, k0, s1, k1 in found.get("m1", []):
            nodes[net] |= {(s0, k0), (s1, k1)}
        for s, k in found.get("vias", []):
            nodes[net].add((s, k))
        for col in found.get("contacts", []):
            nodes[net].add((2 * col + 1, g.gate_row))
        pin = found.get("pin")
        if pin:
            nodes[net] |= {(pin["slot"], k) for k in range(pin["rows"][0], pin["rows"][1] + 1)}

    # Draw the straps, stretched to the nodes their net uses in their column
    for st in straps:
        x = g.x(st.slot)
        for y0, y1 in st.contacts:
            c.box("Cont", snap(x - size / 2), y0, snap(x + size / 2), y1)
        lo, hi = st.metal
        for s, k in nodes.get(st.net, ()):
            if s == st.slot and g.near(st.metal, g.y(k) - half, g.y(k) + half, r["M1.b"]):
                lo, hi = min(lo, snap(g.y(k) - half)), max(hi, snap(g.y(k) + half))
        c.box("Metal1", snap(x - half), lo, snap(x + half), hi)

        # Land an island strap on VINT with a Via1 into the VINT strap, the strap as wide as its pad
        if st.band == "i" and st.net == RAILS["i"]:
            via = r["V1.a"]
            c.box("Via1", snap(x - via / 2), snap(t.vint_y - via / 2), snap(x + via / 2), snap(t.vint_y + via / 2))
            c.box("Metal1", snap(x - g.via_m1[0] / 2), lo, snap(x + g.via_m1[0] / 2), hi)

    for net, found in sorted(wiring["nets"].items()):
        # Drop VSS from the lowest row to the rail
        for s in found.get("drops", []):
            c.box("Metal1", snap(g.x(s) - half), 0.0, snap(g.x(s) + half), snap(g.y(g.rows[0]) + half))

        # Draw Metal1 between grid nodes
        for s0, k0, s1, k1 in found.get("m1", []):
            c.box("Metal1", snap(g.x(min(s0, s1)) - half), snap(g.y(min(k0, k1)) - half),
                  snap(g.x(max(s0, s1)) + half), snap(g.y(max(k0, k1)) + half))

        # Contact gates in the gap, the Metal1 pad stretched sideways
        pad_w, pad_h = g.gate_pad
        for col in found.get("contacts", []):
            x, y = g.x(2 * col + 1), g.y(g.gate_row)
            c.box("Cont", snap(x - size / 2), snap(y - size / 2), snap(x + size / 2), snap(y + size / 2))
            c.box("Metal1", snap(x - pad_w / 2), snap(y - pad_h / 2), snap(x + pad_w / 2), snap(y + pad_h / 2))

        # Join gates of one net with poly bars in the gap
        bar_lo, bar_hi = g.poly_bar
        for a, b in found.get("bars", []):
            c.box("GatPoly", g.x(2 * a + 1), bar_lo, g.x(2 * b + 1), bar_hi)

        # Jump on Metal2 where Metal1 cannot pass
        m1_w, m1_h = g.via_m1
        m2_w, m2_h = g.via_m2
        via = r["V1.a"]
        for s, k in found.get("vias", []):
            x, y = g.x(s), g.y(k)
            c.box("Via1", snap(x - via / 2), snap(y - via / 2), snap(x + via / 2), snap(y + via / 2))
            c.box("Metal1", snap(x - m1_w / 2), snap(y - m1_h / 2), snap(x + m1_w / 2), snap(y + m1_h / 2))
            c.box("Metal2", snap(x - m2_w / 2), snap(y - m2_h / 2), snap(x + m2_w / 2), snap(y + m2_h / 2))

            # Fill between the Metal1 pads of two vias a row apart, which would leave notches under M1.b
            if [s, k + 1] in found["vias"]:
                c.box("Metal1", snap(x - m1_w / 2), y, snap(x + m1_w / 2), g.y(k + 1))
        m2_half = snap(r["M2.a"] / 2)
        for s0, k0, s1, k1 in found.get("m2", []):
            c.box("Metal2", snap(g.x(min(s0, s1)) - m2_half), snap(g.y(k0) - m2_half),
                  snap(g.x(max(s0, s1)) + m2_half), snap(g.y(k0) + m2_half))

        # Draw the pin strip on its track and the pad that joins it to its slot
        pin = found.get("pin")
        if pin:
            y0, y1 = g.pin_span(*pin["rows"])
            xt, xs = g.track_x(pin["track"]), g.x(pin["slot"])
            c.box("Metal1", snap(min(xt, xs) - half), y0, snap(max(xt, xs) + half), y1)
            c.box("Metal1.pin", snap(xt - half), y0, snap(xt + half), y1)
            c.text("Metal1.text", net, xt, snap((y0 + y1) / 2))

            # Fill between the strip and the net's own metal beside it, which would leave a notch under M1.b
            for s in g.track_slots(pin["track"]):
                for k0, k1 in runs(found.get("m1", []), s):
                    lo, hi = max(y0, snap(g.y(k0) - half)), min(y1, snap(g.y(k1) + half))
                    if hi > lo:
                        c.box("Metal1", snap(min(xt, g.x(s)) - half), lo, snap(max(xt, g.x(s)) + half), hi)


def runs(segments, slot: int) -> list[tuple[int, int]]:
    """(first row, last row) of each piece of a net's Metal1 in one slot, single nodes included."""
    spans = []
    for s0, k0, s1, k1 in segments:
        if s0 == s1 == slot:
            spans.append((min(k0, k1), max(k0, k1)))
        else:
            spans += [(k, k) for s, k in ((s0, k0), (s1, k1)) if s == slot]
    return spans


def check_areas(c: Canvas) -> None:
    """Refuse Metal1 or Metal2 pieces under their minimum area (M1.d, M2.d)."""
    for layer, rule in (("Metal1", "M1.d"), ("Metal2", "M2.d")):
        for polygon in c.region(layer).merged().each():
            area = polygon.area() * 1e-6
            if area < c.rules[rule] - 1e-9:
                box = polygon.bbox()
                raise DrawError(f"{c.name}: a {layer} piece of {area:.4f} um2 at ({box.left / 1000}, {box.bottom / 1000}) "
                                f"is under {rule} = {c.rules[rule]} um2")


def draw(c: Canvas, t, sub, result: dict) -> float:
    """Draw the ordered and wired devices; returns the cell's width."""
    order = result["order"]
    g = Grid(t, c.rules, order["figures"]["columns"])
    try:
        problem = placed(from_subckt(sub, t), order)
    except OrderError as error:
        raise DrawError(f"{c.name}: the order does not match the schematic: {error}") from None
    for st in g.straps(problem, order):
        if st.net in RAILS.values() and st.net != RAILS[st.band]:
            raise DrawError(f"{c.name}: {st.net} on the {st.band} band")
    activ_and_poly(c, g, problem, order)
    island(c, g, problem, order)
    wires(c, g, problem, order, result["wiring"])
    return g.width
