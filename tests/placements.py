"""Placement counts for the tests."""

from __future__ import annotations

SUPPLIES = ("VDD", "VINT", "VSS")


def ends(device, flip: int) -> tuple[str, str]:
    """Nets at the left and right contact of a finger: source then drain, or swapped when flipped."""
    return (device.d, device.s) if flip else (device.s, device.d)


def counts(devices, bands, ports, columns, flips, weights=None) -> tuple[int, int, int]:
    """Diffusion breaks, weighted wire length and horizontal tracks of a legal placement of one-finger devices.

    bands gives each device's band, "s" for an NMOS over the island; a break is a pair of band neighbours
    in columns that are not adjacent. The wire length adds each signal net's span in slots times its
    weight, 1 where weights gives none; the tracks are the most signal nets whose slot span crosses one
    slot boundary.
    """
    # Count a break between band neighbours that are not in adjacent columns
    used = max(columns) + 1
    breaks = 0
    for band in sorted(set(bands)):
        taken = sorted(c for c, b in zip(columns, bands) if b == band)
        breaks += sum(1 for left, right in zip(taken, taken[1:]) if right != left + 1)

    # Count the signal nets whose slot span crosses each boundary between slot i and slot i + 1
    nets = ({n for d in devices for n in (d.g, d.s, d.d)} | set(ports)) - set(SUPPLIES)
    spans = []
    length = 0
    for net in sorted(nets):
        slots = []
        for d, c, f in zip(devices, columns, flips):
            left, right = ends(d, f)
            slots += [2 * c] if left == net else []
            slots += [2 * c + 1] if d.g == net else []
            slots += [2 * c + 2] if right == net else []
        spans.append((min(slots), max(slots)))
        length += (weights or {}).get(net, 1) * (max(slots) - min(slots))
    tracks = max(sum(1 for lo, hi in spans if lo <= i < hi) for i in range(2 * used))
    return breaks, length, tracks
