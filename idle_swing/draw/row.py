"""Row frame."""
from __future__ import annotations

from idle_swing.draw.canvas import Canvas


def outline(c: Canvas, t, width: float) -> None:
    c.box("prBoundary.boundary", 0, 0, width, t.height)


def rails(c: Canvas, t, width: float) -> None:
    """VSS and VDD on Metal1 centred on the edges, VINT on a Metal2 strap, pins and labels in the top cell."""
    # Draw the Metal1 rails
    half = t.rail_w / 2
    for net, y in (("VSS", 0.0), ("VDD", t.height)):
        for layer in ("Metal1", "Metal1.pin"):
            c.box(layer, 0, y - half, width, y + half)
        c.text("Metal1.text", net, width / 2, y)

    # Draw the VINT strap
    half = t.vint_w / 2
    for layer in ("Metal2", "Metal2.pin"):
        c.box(layer, 0, t.vint_y - half, width, t.vint_y + half)
    c.text("Metal2.text", "VINT", width / 2, t.vint_y)


def wells(c: Canvas, t, width: float, psd_band: bool = True) -> None:
    """The VDD NWell past the VDD and side edges, and the pSD band from the well edge to the VDD edge."""
    c.box("NWell", -t.nwell_side, t.well_y, width + t.nwell_side, t.nwell_top)
    if psd_band:
        c.box("pSD", 0, t.well_y, width, t.height)


def markers(c: Canvas, t, width: float) -> None:
    """DigiBnd and ThickGateOx past every edge, so abutting cells merge."""
    e = t.marker_ext
    for layer in ("DigiBnd", "ThickGateOx"):
        c.box(layer, -e, -e, width + e, t.height + e)


def frame(c: Canvas, t, width: float, psd_band: bool = True) -> None:
    outline(c, t, width)
    rails(c, t, width)
    wells(c, t, width, psd_band)
    markers(c, t, width)
