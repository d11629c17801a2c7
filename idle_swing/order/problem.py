"""Order problem."""
from __future__ import annotations

import dataclasses
import math
from dataclasses import dataclass

from idle_swing import spice

RAILS = {"n": "VSS", "p": "VDD", "i": "VINT", "s": "VSS"}   # the rail of each band, and its devices' body
BANDS = ("n", "p", "i", "s")   # NMOS, PMOS in the VDD well, PMOS in the VINT island, NMOS over the island
BAND_NAMES = {"n": "NMOS band", "p": "PMOS band", "i": "VINT island", "s": "NMOS band over the island"}
GRID = 0.005                   # µm, the drawing grid a split finger's width keeps to


class OrderError(Exception):
    """A cell that the solver cannot order or wire; the message names the cell."""


@dataclass(frozen=True)
class Finger:
    """One gate of a device, as the solver places it.

    A device with more than one finger count has a candidate finger for each count (variant); the
    solver places the fingers of one variant. An NMOS finger that fits the band over the island may
    stand in either NMOS band, and the solver picks it.
    """
    name: str             # device name, then the finger's number from 1; a candidate adds its count
    device: str
    band: str             # "n", "p", "i" or "s" (NMOS over the island)
    gate: str
    source: str
    drain: str
    width: float          # µm
    variant: int = 0      # the finger count it belongs to, 0 for the schematic's
    index: int = 0        # its number in the variant, from 0
    optional: bool = False
    upper: bool = False   # an NMOS finger that may also stand in the band over the island


@dataclass(frozen=True)
class Problem:
    cell: str
    fingers: tuple[Finger, ...]
    ports: tuple[str, ...]            # signal ports, each given a pin
    widths: tuple[tuple[str, float], ...] = ()   # each device's total width, µm

    def band(self, band: str) -> list[Finger]:
        return [f for f in self.fingers if f.band == band]

    @property
    def signals(self) -> list[str]:
        """Nets other than the rails that the fingers or the pins touch, sorted."""
        nets = {net for f in self.fingers for net in (f.gate, f.source, f.drain)} | set(self.ports)
        return sorted(nets - set(RAILS.values()))

    @property
    def fixed(self) -> bool:
        """True when every finger is placed as it stands."""
        return not any(f.optional for f in self.fingers)


def side_nets(finger, flip: int) -> tuple[str, str]:
    """Nets of a finger's left and right contact columns: source then drain, swapped when flipped."""
    return (finger.source, finger.drain) if not flip else (finger.drain, finger.source)


def band_of(dev) -> str:
    """The band of a device: a PMOS with its body on VINT sits in the VINT island."""
    return "i" if dev.kind == "p" and dev.b == "VINT" else dev.kind


def split_count(width: float, limit: float, least: int) -> int | None:
    """The fewest fingers, at least `least`, that each fit `limit` and keep to the grid; None past 64."""
    for count in range(max(least, math.ceil(width / limit - 1e-9)), 65):
        each = width / count
        if each <= limit + 1e-9 and abs(each / GRID - round(each / GRID)) < 1e-6:
            return count
    return None


def band_limits(t) -> dict[str, float]:
    """The widest finger each band holds, µm."""
    return {"n": t.n_hi - t.n_lo, "p": t.p_hi - t.p_lo, "i": t.island_p_hi - t.island_p_lo,
            "s": t.n_hi - t.island_n_lo}


def from_subckt(sub: spice.Subckt, t, supplies=("VDD", "VINT", "VSS")) -> Problem:
    """The fingers of a schematic whose supplies are spelled VDD, VINT and VSS.

    In a cell with a VINT island, an NMOS may also stand in the band over it, its fingers split to fit;
    each way gives candidate fingers, and the solver places one.
    """
    limits = band_limits(t)
    # Name the rule that sets each band's finger limit
    limit_rules = {"n": "pSD.j1", "p": "pSD.i1", "i": "NW.c1.dig"}
    has_island = any(band_of(dev) == "i" for dev in sub.devices)
    fingers, widths = [], []
    for dev in sub.devices:
        band = band_of(dev)

        # Check each device against the bands before any solve
        if abs(dev.l - t.gate_l) > 1e-6:
            raise OrderError(f"{sub.name}: {dev.name} has L = {dev.l} um; the template's gate length is {t.gate_l} um")
        if dev.b != RAILS[band]:
            raise OrderError(f"{sub.name}: {dev.name} has its body on {dev.b}; a row {'NMOS' if dev.kind == 'n' else 'PMOS'} "
                             f"has it on {RAILS[dev.kind]}, an island PMOS on VINT")
        if dev.finger_w > limits[band] + 1e-9:
            raise OrderError(f"{sub.name}: {dev.name} has fingers of {dev.finger_w:.3f} um; the {BAND_NAMES[band]} holds "
                             f"{limits[band]:.2f} um a finger ({limit_rules[band]})")
        others = {RAILS[key] for key in RAILS if RAILS[key] != RAILS[band]}
        for rail in sorted(others):
            if rail in (dev.s, dev.d):
                owner = next(k for k in ("n", "p", "i") if RAILS[k] == rail)
                raise OrderError(f"{sub.name}: {dev.name} has a terminal on {rail}, the rail of the {BAND_NAMES[owner]}")
        # Take a gate on VINT only where an island's VINT straps give the router a place to reach it
        if dev.g == "VINT" and not has_island:
            raise OrderError(f"{sub.name}: {dev.name} has its gate on VINT, which a cell without a VINT island cannot reach")
        if band == "i" and RAILS["i"] not in (dev.s, dev.d):
            raise OrderError(f"{sub.name}: {dev.name} sits in the VINT island with neither terminal on VINT")
        count = dev.ng * dev.m
        widths.append((dev.name, round(dev.finger_w * count, 6)))

        # Offer an NMOS of a cell with an island the band over it, split to fit where it is too wide
        ways = [(count, round(dev.finger_w, 6))]
        upper = False
        if has_island and band == "n":
            split = split_count(dev.finger_w * count, limits["s"], count)
            upper = split == count
            if split is not None and split > count:
                ways.append((split, round(dev.finger_w * count / split, 6)))
        if len(ways) == 1:
            for k in range(count):
                fingers.append(Finger(f"{dev.name}.{k + 1}", dev.name, band, dev.g, dev.s, dev.d, ways[0][1], 0, k,
                                      upper=upper))
            continue

        # Give a device with two finger counts a candidate finger for each
        for variant, (each_count, each) in enumerate(ways):
            for k in range(each_count):
                fingers.append(Finger(f"{dev.name}.{k + 1}/{each_count}", dev.name, band, dev.g, dev.s, dev.d, each,
                                      variant, k, optional=True, upper=each <= limits["s"] + 1e-9))
    ports = tuple(p for p in sub.ports if p not in supplies)
    return Problem(sub.name, tuple(fingers), ports, tuple(widths))


def placed(problem: Problem, order: dict) -> Problem:
    """The problem with the fingers that `order` places, each device's width checked against the schematic."""
    by_name = {f.name: f for f in problem.fingers}
    names = [item["name"] for item in order["fingers"]]
    unknown = sorted(set(names) - set(by_name))
    if unknown or len(set(names)) != len(names):
        raise OrderError(f"{problem.cell}: the order places fingers that the schematic lacks or twice "
                         f"({', '.join(unknown) or 'a repeated name'})")
    # Take each finger's band from the order: an NMOS may stand over the island
    chosen = []
    for item in order["fingers"]:
        f = by_name[item["name"]]
        band = item.get("band", f.band)
        if band != f.band and not (f.upper and band == "s"):
            raise OrderError(f"{problem.cell}: the order puts {f.name} in the {BAND_NAMES.get(band, band)}")
        chosen.append(dataclasses.replace(f, band=band))
    for device, width in problem.widths:
        drawn = sum(f.width for f in chosen if f.device == device)
        if abs(drawn - width) > 1e-6:
            raise OrderError(f"{problem.cell}: the order gives {device} {drawn:.3f} um against the schematic's {width:.3f} um")
    variants = {}
    for f in chosen:
        if variants.setdefault(f.device, f.variant) != f.variant:
            raise OrderError(f"{problem.cell}: the order mixes two finger counts of {f.device}")
    return Problem(problem.cell, tuple(chosen), problem.ports, problem.widths)
