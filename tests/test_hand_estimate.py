"""Hand RC estimate of hv_inv_x1."""
from __future__ import annotations

import math

import numpy as np
import pytest

from idle_swing import ROOT
from idle_swing.char import corners, libread, ngspice, waveform

CELL = "hv_inv_x1"
CORNER = "typ_1p20V_3p30V_25C"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBRARY = ROOT / "lib" / f"idle_swing_{CORNER}.lib"

# Compare at the fastest input and the largest load, where a step drive and one RC hold best
SLEW_INDEX, LOAD_INDEX = 0, -1

# Catch a factor of 2 and a swapped edge: the two edges differ by about 25 %
BOUND = 0.10


def wiring_on(netlist_text: str, net: str) -> float:
    """Extracted capacitance on a net, F: every capacitor with the net on one side."""
    total = 0.0
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0].upper() == "C" and net in (words[1], words[2]):
            total += float(words[3])
    return total


def discharge_time(volts: np.ndarray, amps: np.ndarray, start: float, stop: float, load: float) -> float:
    """Time for the DC current to move `load` from `start` to `stop`, s."""
    low, high = sorted((start, stop))
    inside = (volts >= low) & (volts <= high)
    return load * float(np.trapezoid(1.0 / np.abs(amps[inside]), volts[inside]))


@pytest.fixture(scope="module")
def output_device(tmp_path_factory):
    """DC current into Y with the pull-down on, then the pull-up on."""
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run make first, which extracts the cell")
    corner = corners.get(CORNER)
    deck = "\n".join([
        f"* {CELL} output device currents",
        corner.header().rstrip(),
        f".include {NETLIST}",
        f"xcell A Y VDD VINT VSS {CELL}",
        f"vVDD VDD 0 {corner.vdd:g}",
        f"vVINT VINT 0 {corner.vint:g}",
        "vVSS VSS 0 0",
        f"vA A 0 {corner.vdd:g}",
        "vY Y 0 0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vY 0 {corner.vdd:g} 0.005",
        "wrdata pulldown i(vy)",
        "alter vA dc = 0",
        f"dc vY 0 {corner.vdd:g} 0.005",
        "wrdata pullup i(vy)",
        f'echo "{ngspice.DONE}"',
        ".endc",
        ".end",
    ]) + "\n"
    folder = tmp_path_factory.mktemp("hand")
    ngspice.run(deck, folder)
    down = waveform.read(folder / "pulldown", ["i(vy)"])
    up = waveform.read(folder / "pullup", ["i(vy)"])
    return corner, down, up


def test_delay_matches_the_hand_estimate(output_device):
    corner, down, up = output_device
    vdd = corner.vdd
    library = libread.read(LIBRARY)
    timing = library.group("cell", CELL).group("pin", "Y").group("timing")
    fall_table, rise_table = timing.table("cell_fall"), timing.table("cell_rise")
    load_pf = fall_table.index_2[LOAD_INDEX]
    wiring = wiring_on(NETLIST.read_text(), "Y")
    load = load_pf * 1e-12 + wiring
    print(f"hand: load {load_pf:g} pF plus {wiring * 1e15:.2f} fF of extracted wiring on Y")

    # Take the effective resistance as the time to the half rail over C ln 2
    fall = discharge_time(down["v-sweep"], down["i(vy)"], vdd, vdd / 2, load)
    rise = discharge_time(up["v-sweep"], up["i(vy)"], 0.0, vdd / 2, load)
    print(f"hand: pull-down {fall / (load * math.log(2)):.0f} ohm, pull-up {rise / (load * math.log(2)):.0f} ohm")

    # Compare each edge with its table at the same point
    table_fall = fall_table.values[SLEW_INDEX][LOAD_INDEX] * 1e-9
    table_rise = rise_table.values[SLEW_INDEX][LOAD_INDEX] * 1e-9
    print(f"hand: fall {fall * 1e9:.3f} ns against {table_fall * 1e9:.3f} ns, "
          f"rise {rise * 1e9:.3f} ns against {table_rise * 1e9:.3f} ns")
    assert abs(fall / table_fall - 1) < BOUND
    assert abs(rise / table_rise - 1) < BOUND

    # Show the bound would catch a swapped edge
    assert abs(fall / table_rise - 1) > BOUND
    assert abs(rise / table_fall - 1) > BOUND


def test_wiring_reads_both_sides():
    text = "C1 Y VSS 1e-15\nC2 A Y 2e-15\nC3 A VSS 5e-15\nX0 Y A VSS VSS sg13_hv_nmos w=1u\n"
    assert wiring_on(text, "Y") == pytest.approx(3e-15)
    assert wiring_on(text, "B") == 0.0


def test_discharge_time_of_a_resistor():
    # A 1 kohm resistor discharging 1 pF from 1 V to 0.5 V takes R C ln 2
    volts = np.linspace(0.0, 1.0, 2001)
    amps = volts / 1000.0
    assert discharge_time(volts, amps, 1.0, 0.5, 1e-12) == pytest.approx(1e-9 * math.log(2), rel=1e-4)
