"""Converter schematic rules."""
from __future__ import annotations

from idle_swing import spice
from idle_swing.template import Template

def problems(sub: spice.Subckt, template: Template) -> list[str]:
    """Every way the schematic breaks the template's device rules, or an empty list.

    A PMOS with its body on VINT sits in the VINT island: its source must be VINT and its fingers fit the
    island's P+ band. Every other PMOS has its body on VDD, every NMOS on VSS. Every gate is at least the
    template's length, and every finger fits its band.
    """
    found = []
    for dev in sub.devices:
        where = f"{sub.name} {dev.name}"

        # Keep to the template's gate length; spice.read takes no model but the thick-oxide pair
        if dev.l < template.gate_l - 1e-9:
            found.append(f"{where}: L = {dev.l:g} um is under {template.gate_l:g} um")

        # Tie each body to its domain's supply
        if dev.kind == "n" and dev.b != "VSS":
            found.append(f"{where}: an NMOS body on {dev.b}, not VSS")
        if dev.kind == "p" and dev.b not in ("VDD", "VINT"):
            found.append(f"{where}: a PMOS body on {dev.b}, neither VDD nor VINT")
        if dev.kind == "p" and dev.b == "VINT" and dev.s != "VINT":
            found.append(f"{where}: a VINT-island PMOS with its source on {dev.s}, not VINT")

        # Fit each finger to its band
        if dev.kind == "n":
            band = template.n_hi - template.n_lo
        elif dev.b == "VINT":
            band = template.island_p_hi - template.island_p_lo
        else:
            band = template.p_hi - template.p_lo
        if dev.finger_w > band + 1e-9:
            found.append(f"{where}: a finger of {dev.finger_w:g} um is wider than its band of {band:.2f} um")
    return found
