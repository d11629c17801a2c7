"""Well and substrate ties."""
from __future__ import annotations

from idle_swing.draw.canvas import Canvas, DrawError
from idle_swing.draw.devices import contact_row
from idle_swing.template import snap


def tap(c: Canvas, t, width: float) -> None:
    """Draw hv_tap: a P+ tie on VSS in the NMOS band, an N+ tie on VDD in the PMOS band, a VINT bridge."""
    r = c.rules
    xc = snap(width / 2)
    # Keep the tie's pSD pSD.j1 inside the side edges, so any neighbour's NMOS gate keeps pSD.j1 from it
    psd_x0 = r["pSD.j1"]
    act_x0 = snap(psd_x0 + r["pSD.c1"])
    act_x1 = snap(width - act_x0)
    if act_x1 - act_x0 < r["Cnt.a"] + 2 * r["Cnt.c"] - 1e-9:
        raise DrawError(f"{c.name}: {width} um is too narrow for a tie")
    size = r["Cnt.a"]
    cx0, cx1 = snap(xc - size / 2), snap(xc + size / 2)

    # Draw the P+ substrate tie on VSS, pSD round it
    c.box("Activ", act_x0, t.n_lo, act_x1, t.n_hi)
    c.box("pSD", psd_x0, snap(t.n_lo - r["pSD.c1"]), snap(width - psd_x0), snap(t.n_hi + r["pSD.c1"]))
    rows = contact_row(c, t.n_lo, t.n_hi, r["Cnt.c"])
    for y0, y1 in rows:
        c.box("Cont", cx0, y0, cx1, y1)
    c.box("Metal1", cx0, 0, cx1, snap(rows[-1][1] + r["M1.c1"]))

    # Draw the N+ well tie on VDD inside the VDD well by NW.e1.dig
    if t.p_lo - t.well_y < r["NW.e1.dig"] - 1e-9:
        raise DrawError(f"{c.name}: the N+ tie would sit closer than NW.e1.dig to the well edge")
    c.box("Activ", act_x0, t.p_lo, act_x1, t.p_hi)
    rows = contact_row(c, t.p_lo, t.p_hi, r["Cnt.c"])
    for y0, y1 in rows:
        c.box("Cont", cx0, y0, cx1, y1)
    c.box("Metal1", cx0, snap(rows[0][0] - r["M1.c1"]), cx1, t.height)

    # Run a full-width pSD strip along the VDD edge above the N+ tie
    # A mirrored row meets pSD all along this edge, whatever its offset, so no pSD corner can touch another
    strip_y0 = snap(t.height - r["pSD.a"])
    if strip_y0 - t.p_hi < r["pSD.d1"] - 1e-9:
        raise DrawError(f"{c.name}: the VDD-edge pSD strip would sit closer than pSD.d1 to the N+ tie")
    if strip_y0 - rows[-1][1] < r["Cnt.g1"] - 1e-9:
        raise DrawError(f"{c.name}: the VDD-edge pSD strip would sit closer than Cnt.g1 to a tie contact")
    c.box("pSD", 0, strip_y0, width, t.height)

    # Bridge the VINT strap to the VSS edge on Metal2
    # Taps stacked across a VSS edge join both rows' VINT here, so facing VINT islands are one net
    half = snap(r["M2.a"] / 2)
    c.box("Metal2", snap(xc - half), 0, snap(xc + half), t.vint_y)
