"""Order problem."""
from __future__ import annotations

from dataclasses import dataclass

from idle_swing import spice

RAILS = {"n": "VSS", "p": "VDD", "i": "VINT"}   # the rail of each band, and its devices' body
BANDS = ("n", "p", "i")                          # NMOS, PMOS in the VDD well, PMOS in the VINT island
BAND_NAMES = {"n": "NMOS band", "p": "PMOS band", "i": "VINT island"}


class OrderError(Exception):
    """A cell that the solver cannot order or wire; the message names the cell."""


@dataclass(frozen=True)
class Finger:
    """One gate of a device, as the solver places it."""
    name: str             # device name, then the finger's number from 1
    device: str
    band: str             # "n" (NMOS band), "p" (PMOS band, in the VDD well) or "i" (VINT island)
    gate: str
    source: str
    drain: str
    width: float          # µm


@dataclass(frozen=True)
class Problem:
    cell: str
    fingers: tuple[Finger, ...]
    ports: tuple[str, ...]            # signal ports, each given a pin

    def band(self, band: str) -> list[Finger]:
        return [f for f in self.fingers if f.band == band]

    @property
    def signals(self) -> list[str]:
        """Nets other than the rails that the fingers or the pins touch, sorted."""
        nets = {net for f in self.fingers for net in (f.gate, f.source, f.drain)} | set(self.ports)
        return sorted(nets - set(RAILS.values()))


def band_of(dev) -> str:
    """The band of a device: a PMOS with its body on VINT sits in the VINT island."""
    return "i" if dev.kind == "p" and dev.b == "VINT" else dev.kind


def from_subckt(sub: spice.Subckt, t, supplies=("VDD", "VINT", "VSS")) -> Problem:
    """The fingers of a schematic whose supplies are spelled VDD, VINT and VSS."""
    limits = {"n": t.n_hi - t.n_lo, "p": t.p_hi - t.p_lo, "i": t.island_p_hi - t.island_p_lo}
    # Name the rule that sets each band's finger limit
    limit_rules = {"n": "pSD.j1", "p": "pSD.i1", "i": "NW.c1.dig"}
    fingers = []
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
        others = [rail for key, rail in RAILS.items() if key != band]
        for rail in others:
            if rail in (dev.s, dev.d):
                raise OrderError(f"{sub.name}: {dev.name} has a terminal on {rail}, the rail of the "
                                 f"{BAND_NAMES[[k for k, v in RAILS.items() if v == rail][0]]}")
        if dev.g == "VINT":
            raise OrderError(f"{sub.name}: {dev.name} has its gate on VINT, which no row gate may take")
        if band == "i" and RAILS["i"] not in (dev.s, dev.d):
            raise OrderError(f"{sub.name}: {dev.name} sits in the VINT island with neither terminal on VINT")

        # Split the device into its fingers
        for k in range(dev.ng * dev.m):
            fingers.append(Finger(f"{dev.name}.{k + 1}", dev.name, band, dev.g, dev.s, dev.d,
                                  round(dev.finger_w, 6)))
    ports = tuple(p for p in sub.ports if p not in supplies)
    return Problem(sub.name, tuple(fingers), ports)
