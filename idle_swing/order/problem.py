"""Order problem."""
from __future__ import annotations

from dataclasses import dataclass

from idle_swing import spice

RAILS = {"n": "VSS", "p": "VDD"}          # the rail of each band, and its devices' body
BANDS = ("n", "p")                        # the island band joins with the converters


class OrderError(Exception):
    """A cell that the solver cannot order or wire; the message names the cell."""


@dataclass(frozen=True)
class Finger:
    """One gate of a device, as the solver places it."""
    name: str             # device name, then the finger's number from 1
    device: str
    band: str             # "n" (NMOS band) or "p" (PMOS band, in the VDD well)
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


def from_subckt(sub: spice.Subckt, t, supplies=("VDD", "VINT", "VSS")) -> Problem:
    """The fingers of a schematic whose supplies are spelled VDD, VINT and VSS."""
    limits = {"n": t.n_hi - t.n_lo, "p": t.p_hi - t.p_lo}
    fingers = []
    for dev in sub.devices:
        # Check each device against the bands before any solve
        if abs(dev.l - t.gate_l) > 1e-6:
            raise OrderError(f"{sub.name}: {dev.name} has L = {dev.l} um; the template's gate length is {t.gate_l} um")
        if dev.b != RAILS[dev.kind]:
            raise OrderError(f"{sub.name}: {dev.name} has its body on {dev.b}; a row {'NMOS' if dev.kind == 'n' else 'PMOS'} "
                             f"has it on {RAILS[dev.kind]} (island devices come with the island band)")
        if dev.finger_w > limits[dev.kind] + 1e-9:
            band = "NMOS" if dev.kind == "n" else "PMOS"
            raise OrderError(f"{sub.name}: {dev.name} has fingers of {dev.finger_w:.3f} um; the {band} band holds "
                             f"{limits[dev.kind]:.2f} um a finger")
        other = RAILS["p" if dev.kind == "n" else "n"]
        if other in (dev.s, dev.d):
            raise OrderError(f"{sub.name}: {dev.name} has a terminal on {other}, the other band's rail")
        if "VINT" in (dev.s, dev.d, dev.g):
            raise OrderError(f"{sub.name}: {dev.name} touches VINT, which only island devices may")

        # Split the device into its fingers
        for k in range(dev.ng * dev.m):
            fingers.append(Finger(f"{dev.name}.{k + 1}", dev.name, dev.kind, dev.g, dev.s, dev.d,
                                  round(dev.finger_w, 6)))
    ports = tuple(p for p in sub.ports if p not in supplies)
    return Problem(sub.name, tuple(fingers), ports)
