"""Well and substrate ties of `hv_tap` (architecture §3): a P+ tie in the NMOS band strapped to VSS and an
N+ tie in the PMOS band, outside pSD, strapped to VDD."""
from __future__ import annotations

from idle_swing.draw.canvas import Canvas, DrawError
from idle_swing.draw.devices import contact_row
from idle_swing.template import snap


def tap(c: Canvas, t, width: float) -> None:
    r = c.rules
    xc = snap(width / 2)
    # Tie Activ: pSD round the P+ tie stays pSD.j1 inside the side edges, so a neighbour's NFET gate
    # (which lies further in than its own Activ edge) keeps its distance whatever it is.
    psd_x0 = r["pSD.j1"]
    act_x0 = snap(psd_x0 + r["pSD.c1"])
    act_x1 = snap(width - act_x0)
    if act_x1 - act_x0 < r["Cnt.a"] + 2 * r["Cnt.c"] - 1e-9:
        raise DrawError(f"{c.name}: {width} um is too narrow for a tie")
    size = r["Cnt.a"]
    cx0, cx1 = snap(xc - size / 2), snap(xc + size / 2)

    # P+ substrate tie on VSS: Activ over the NMOS band, pSD round it.
    c.box("Activ", act_x0, t.n_lo, act_x1, t.n_hi)
    c.box("pSD", psd_x0, snap(t.n_lo - r["pSD.c1"]), snap(width - psd_x0), snap(t.n_hi + r["pSD.c1"]))
    rows = contact_row(c, t.n_lo, t.n_hi, r["Cnt.c"])
    for y0, y1 in rows:
        c.box("Cont", cx0, y0, cx1, y1)
    c.box("Metal1", cx0, 0, cx1, snap(rows[-1][1] + r["M1.c1"]))

    # N+ well tie on VDD: Activ over the PMOS band, inside the VDD well by NW.e1 (DigiBnd value), no pSD.
    if t.p_lo - t.well_y < r["NW.e1.dig"] - 1e-9:
        raise DrawError(f"{c.name}: the N+ tie would sit closer than NW.e1.dig to the well edge")
    c.box("Activ", act_x0, t.p_lo, act_x1, t.p_hi)
    rows = contact_row(c, t.p_lo, t.p_hi, r["Cnt.c"])
    for y0, y1 in rows:
        c.box("Cont", cx0, y0, cx1, y1)
    c.box("Metal1", cx0, snap(rows[0][0] - r["M1.c1"]), cx1, t.height)
