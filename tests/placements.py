"""Placement counts for the tests."""

from __future__ import annotations

import itertools

SUPPLIES = ("VDD", "VINT", "VSS")


def ends(device, flip: int) -> tuple[str, str]:
    """Nets at the left and right contact of a finger: source then drain, or swapped when flipped."""
    return (device.d, device.s) if flip else (device.s, device.d)


def slots(devices, columns, flips, net: str) -> list[int]:
    """Slots a net touches: gate 2c + 1, contacts 2c and 2c + 2."""
    found = []
    for d, c, f in zip(devices, columns, flips):
        left, right = ends(d, f)
        found += [2 * c] if left == net else []
        found += [2 * c + 1] if d.g == net else []
        found += [2 * c + 2] if right == net else []
    return found


def span(devices, columns, flips, net: str) -> int:
    """A net's span in slots."""
    touched = slots(devices, columns, flips, net)
    return max(touched) - min(touched)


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
        touched = slots(devices, columns, flips, net)
        spans.append((min(touched), max(touched)))
        length += (weights or {}).get(net, 1) * (max(touched) - min(touched))
    tracks = max(sum(1 for lo, hi in spans if lo <= i < hi) for i in range(2 * used))
    return breaks, length, tracks


def counted(devices, ports, columns, flips, weights=None) -> dict | None:
    """Figures of one placement of one-finger devices in the NMOS and PMOS bands, or None when illegal."""
    # Refuse two fingers of a band in a column, N and P of different gates in a column, and unlike neighbours
    for i, j in itertools.permutations(range(len(devices)), 2):
        a, b = devices[i], devices[j]
        if a.kind == b.kind:
            if columns[i] == columns[j]:
                return None
            if columns[j] == columns[i] + 1 and ends(a, flips[i])[1] != ends(b, flips[j])[0]:
                return None
        elif columns[i] == columns[j] and a.g != b.g:
            return None

    breaks, length, tracks = counts(devices, [d.kind for d in devices], ports, columns, flips, weights)
    return {"columns": max(columns) + 1, "wirelength": length, "breaks": breaks, "tracks": tracks}


def legal_placements(devices, ports, weights=None) -> list[tuple[dict, tuple, tuple]]:
    """(figures, columns, flips) of every legal placement of one-finger devices in columns 0 to len(devices)."""
    found = []
    for columns in itertools.product(range(len(devices) + 1), repeat=len(devices)):
        for flips in itertools.product((0, 1), repeat=len(devices)):
            figures = counted(devices, ports, columns, flips, weights)
            if figures is not None:
                found.append((figures, columns, flips))
    return found
