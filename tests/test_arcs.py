"""Arc analysis tests."""
from __future__ import annotations

import itertools
from pathlib import Path

import numpy as np
import pytest

from idle_swing.char import arcs, logic, waveform
from idle_swing.char.arcs import ArcTables, CellContents, CharacterisationError, Grid, Settings
from idle_swing.char.corners import Corner, CornerError

CORNER = Corner("typ_1p20V_3p30V_25C", "tt", 3.3, 25.0, params={"vint": 1.2})
VDD, VINT = 3.3, 1.2
INVERTER = CellContents("inv", {"Y": logic.parse("!A")})
AND_NOT = CellContents("andn", {"Y": logic.parse("A & !B")}, {"B": "VINT"})
CONVERTER = CellContents("ifsi_x1", {"Y": logic.parse("!A")}, {"A": "VINT"})
PORTS = ["A", "Y", "VDD", "VINT", "VSS"]
NAMES = ["v(a)", "v(y)", "i(va)", "i(vvdd)", "i(vvint)", "i(vvss)"]
PICOSECOND = 1e-12


# Synthetic inverter edges

def signals(pieces: dict[str, list[tuple[float, float]]], stop: float) -> dict[str, np.ndarray]:
    """Piecewise-linear signals sampled each picosecond and at every breakpoint."""
    knots = [t for points in pieces.values() for t, _ in points if 0 <= t <= stop]
    time = np.union1d(np.arange(0.0, stop + PICOSECOND / 2, PICOSECOND), knots)
    data = {"time": time}
    for name, points in pieces.items():
        data[name] = np.interp(time, [t for t, _ in points], [v for _, v in points])
    return data


def inverter(edges: list[dict], swing_in: float, leak: float) -> tuple[dict, list[dict]]:
    """Breakpoints of an inverter driven by straight ramps, and each edge's exact figures."""
    # Take each edge's t0, ramp_in, lag and ramp_out in s, and its triangular pulses' peaks in A:
    # vdd during the output ramp, vint and pin during the input ramp
    rising = edges[0]["input_rising"]
    pieces = {
        "v(a)": [(0.0, 0.0 if rising else swing_in)],
        "v(y)": [(0.0, VDD if rising else 0.0)],
        "i(va)": [(0.0, 0.0)],
        "i(vvdd)": [(0.0, -leak)],
        "i(vvint)": [(0.0, 0.0)],
        "i(vvss)": [(0.0, 2 * leak)],
    }
    figures = []
    for edge in edges:
        t0, ramp_in, lag, ramp_out = edge["t0"], edge["ramp_in"], edge["lag"], edge["ramp_out"]
        up = edge["input_rising"]
        out0, out1 = (0.0, VDD) if not up else (VDD, 0.0)
        pieces["v(a)"] += [(t0, swing_in * (not up)), (t0 + ramp_in, swing_in * up)]
        pieces["v(y)"] += [(t0 + lag, out0), (t0 + lag + ramp_out, out1)]
        sign = -1.0 if up else 1.0
        pieces["i(va)"] += [(t0, 0.0), (t0 + ramp_in / 2, sign * edge["pin"]), (t0 + ramp_in, 0.0)]
        pieces["i(vvint)"] += [(t0, 0.0), (t0 + ramp_in / 2, -edge["vint"]), (t0 + ramp_in, 0.0)]
        pieces["i(vvdd)"] += [(t0 + lag, -leak), (t0 + lag + ramp_out / 2, -leak - edge["vdd"]),
                              (t0 + lag + ramp_out, -leak)]
        figures.append({
            "delay": (t0 + lag + ramp_out / 2) - (t0 + ramp_in / 2),
            "transition": 0.6 * ramp_out,
            "pulses": VDD * edge["vdd"] * ramp_out / 2 + VINT * edge["vint"] * ramp_in / 2,
            "charge": -sign * edge["pin"] * ramp_in / 2,
        })
    return pieces, figures


def expected_energy(figures: dict, leak: float, leakage_w: float, window: float, load_f: float,
                    output_rising: bool) -> float:
    supplied = figures["pulses"] + VDD * leak * window
    return supplied - leakage_w * window - (load_f * VDD ** 2 if output_rising else 0.0)


EDGE = {"t0": 200 * PICOSECOND, "ramp_in": 100 * PICOSECOND, "lag": 70 * PICOSECOND, "ramp_out": 150 * PICOSECOND,
        "vdd": 3e-4, "vint": 5e-5, "pin": 2e-5}


# Leakage

def leakage_text(blocks: list[tuple[int, float, float, float]]) -> str:
    lines = ["Circuit: * leakage", ""]
    for state, vdd, vint, vss in blocks:
        lines += [f"state {state}", "Doing analysis at TEMP = 25.000000", f"i(vvdd) = {vdd:e}",
                  f"i(vvint) = {vint:e}", f"i(vvss) = {vss:e}"]
    return "\n".join(lines + ["idle_swing: deck done"]) + "\n"


def test_read_leakage_both_orders():
    blocks = [(0, -1e-12, -2e-12, 3e-12), (1, -4e-12, 0.5e-12, 3.5e-12)]
    power = [(3.3e-12 + 2.4e-12) * 1e9, (13.2e-12 - 0.6e-12) * 1e9]
    for order in (blocks, blocks[::-1]):
        result = arcs.read_leakage(leakage_text(order), INVERTER, CORNER)
        print(f"leakage: states {[b[0] for b in order]} give {[round(r['power_nw'], 6) for r in result]} nW")
        assert [r["state"] for r in result] == [{"A": 0}, {"A": 1}]
        assert [r["power_nw"] for r in result] == pytest.approx(power, rel=1e-12)


def test_read_leakage_two_inputs():
    blocks = [(k, -(k + 1) * 1e-12, -(10 - k) * 1e-12, 0.0) for k in range(4)]
    result = arcs.read_leakage(leakage_text(blocks[::-1]), AND_NOT, CORNER)
    print(f"leakage: two inputs, {[r['state'] for r in result]}")
    assert [r["state"] for r in result] == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
    for k, entry in enumerate(result):
        assert entry["power_nw"] == pytest.approx((3.3 * (k + 1) + 1.2 * (10 - k)) * 1e-3, rel=1e-12)


@pytest.mark.parametrize("case, edit, message", [
    ("missing supply", lambda t: t.replace("i(vvint) = -2.000000e-12\n", ""), "state 0: no current for VINT"),
    ("missing state", lambda t: t.split("state 1")[0], "state 1: no current for VDD, VINT, VSS"),
    ("garbled current", lambda t: t.replace("i(vvdd) = -1.000000e-12", "i(vvdd) = -1.0e-1x"), "cannot read"),
    ("current before state", lambda t: "i(vvdd) = 1e-12\n" + t, "before any state"),
])
def test_read_leakage_bad(case, edit, message):
    text = leakage_text([(0, -1e-12, -2e-12, 3e-12), (1, -4e-12, 0.5e-12, 3.5e-12)])
    assert edit(text) != text
    print(f"leakage: {case} must raise")
    with pytest.raises(CharacterisationError, match=message):
        arcs.read_leakage(edit(text), INVERTER, CORNER)


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_read_leakage_non_finite(value):
    text = leakage_text([(0, -1e-12, -2e-12, 3e-12), (1, -4e-12, 0.5e-12, 3.5e-12)])
    text = text.replace("i(vvdd) = -1.000000e-12", f"i(vvdd) = {value}")
    print(f"leakage: a current of {value} must raise")
    with pytest.raises(CharacterisationError):
        arcs.read_leakage(text, INVERTER, CORNER)


# Worst of side states

def arc(values: list[list[float]], capacitance: float, pin: str = "A", sense: str = "positive_unate",
        when: str = "!B", fall: float | None = None) -> ArcTables:
    keys = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")
    tables = {key: [[v + index for v in row] for row in values] for index, key in enumerate(keys)}
    fall = 2 * capacitance if fall is None else fall
    return ArcTables(pin, "Y", sense, when, tables, {"rise": capacitance, "fall": fall}, 4, 1.5)


def test_worst_both_orders():
    first = arc([[1.0, 5.0], [3.0, 2.0]], 0.004)
    second = arc([[2.0, 4.0], [3.5, 1.0]], 0.003)
    for order in ([first, second], [second, first]):
        merged = arcs.worst(order)
        print(f"worst: cell_rise {merged.tables['cell_rise']}, capacitance {merged.capacitance}")
        for index, key in enumerate(first.tables):
            assert merged.tables[key] == [[2.0 + index, 5.0 + index], [3.5 + index, 2.0 + index]]
        assert merged.capacitance == {"rise": 0.004, "fall": 0.008}
        assert merged.when == ""
        assert (merged.runs, merged.cpu_seconds) == (8, 3.0)


def test_worst_capacitance_crossing_both_orders():
    # Give one side state the larger rise and the other the larger fall
    larger_rise = arc([[1.0, 2.0], [3.0, 4.0]], 0.004, when="!B", fall=0.002)
    larger_fall = arc([[1.0, 2.0], [3.0, 4.0]], 0.003, when="B", fall=0.005)
    for order in ([larger_rise, larger_fall], [larger_fall, larger_rise]):
        merged = arcs.worst(order)
        print(f"worst: side states {[a.when for a in order]} give capacitance {merged.capacitance} pF")
        assert merged.capacitance == {"rise": 0.004, "fall": 0.005}


def test_worst_single_keeps_when():
    merged = arcs.worst([arc([[1.0, 2.0], [3.0, 4.0]], 0.004)])
    print(f"worst: one side state keeps when {merged.when!r}")
    assert merged.when == "!B"
    assert merged.tables["cell_rise"] == [[1.0, 2.0], [3.0, 4.0]]


@pytest.mark.parametrize("case, arcs_in", [
    ("empty", []),
    ("other pin", [arc([[1.0]], 0.1), arc([[1.0]], 0.1, pin="B")]),
    ("other sense", [arc([[1.0]], 0.1), arc([[1.0]], 0.1, sense="negative_unate")]),
])
def test_worst_bad(case, arcs_in):
    print(f"worst: {case} must raise")
    with pytest.raises(CharacterisationError):
        arcs.worst(arcs_in)


# Ports

def test_check_ports():
    print("ports: the inverter's ports in any order pass")
    arcs.check_ports(INVERTER, PORTS)
    arcs.check_ports(INVERTER, PORTS[::-1])
    with pytest.raises(CharacterisationError, match=r"unknown \['B'\], missing none"):
        arcs.check_ports(INVERTER, PORTS + ["B"])
    with pytest.raises(CharacterisationError, match=r"unknown none, missing \['VINT'\]"):
        arcs.check_ports(INVERTER, [p for p in PORTS if p != "VINT"])
    with pytest.raises(CharacterisationError, match=r"missing \['Y'\]"):
        arcs.check_ports(INVERTER, [p for p in PORTS if p != "Y"])


def test_subckt_ports(tmp_path):
    netlist = tmp_path / "inv.spice"
    netlist.write_text("* inv, extracted\n.SUBCKT other A B\n.ends\n.subckt INV A Y VDD VINT VSS\nX0 Y A VDD VDD m\n.ends\n")
    print(f"ports: {arcs.subckt_ports(netlist, 'inv')}")
    assert arcs.subckt_ports(netlist, "inv") == PORTS
    assert arcs.subckt_ports(netlist, "other") == ["A", "B"]
    with pytest.raises(CharacterisationError, match="no .subckt nand"):
        arcs.subckt_ports(netlist, "nand")
    with pytest.raises(CharacterisationError, match="no extracted netlist"):
        arcs.subckt_ports(tmp_path / "none.spice", "inv")


def test_subckt_ports_continued(tmp_path):
    netlist = tmp_path / "inv.spice"
    netlist.write_text("* inv, extracted\n.subckt inv A Y\n+ VDD VINT VSS\nX0 Y A VDD VDD m\n.ends\n")
    print(f"ports: continued line gives {arcs.subckt_ports(netlist, 'inv')}")
    assert arcs.subckt_ports(netlist, "inv") == PORTS


# Contents file

CONTENTS = """
[grid]
slews = [0.05, 0.2]
loads = [0.001, 0.01]

[sim]
max_step = 0.002
settle = 0.01
settle_ns_per_pf = 30.0
settle_margin_ns = 1.5

[cell.inv]
function = { Y = "!A" }

[cell.andn]
function = { Y = "A & !B" }
related_power = { B = "VINT" }
settle_margin_ns = 2.5
"""


def test_load_contents(tmp_path):
    path = tmp_path / "contents.toml"
    path.write_text(CONTENTS)
    settings, cells = arcs.load_contents(path)
    print(f"contents: grid {settings.grid}, cells {sorted(cells)}")
    assert settings.grid == Grid((0.05, 0.2), (0.001, 0.01))
    assert (settings.max_step, settings.settle, settings.settle_ns_per_pf, settings.settle_margin_ns) == (0.002, 0.01, 30.0, 1.5)
    assert cells["andn"].inputs == ["A", "B"]
    assert (cells["andn"].rail("A"), cells["andn"].rail("B")) == ("VDD", "VINT")
    assert cells["inv"].functions["Y"].text == "!A"
    assert (cells["inv"].settle_margin_ns, cells["andn"].settle_margin_ns) == (None, 2.5)


@pytest.mark.parametrize("case, old, new, message", [
    ("slews falling", "slews = [0.05, 0.2]", "slews = [0.2, 0.05]", "grid slews"),
    ("loads repeated", "loads = [0.001, 0.01]", "loads = [0.01, 0.01]", "grid loads"),
    ("one slew", "slews = [0.05, 0.2]", "slews = [0.05]", "grid slews"),
    ("zero load", "loads = [0.001, 0.01]", "loads = [0.0, 0.01]", "grid loads"),
    ("garbled function", 'Y = "A & !B"', 'Y = "A & "', "FunctionError"),
    ("no sim", "[sim]", "[simulation]", "KeyError"),
    ("not TOML", "[grid]", "[grid", "TOMLDecodeError"),
    ("related pin in lower case", 'related_power = { B = "VINT" }', 'related_power = { b = "VINT" }', "names b"),
    ("related pin not in the cell", 'related_power = { B = "VINT" }', 'related_power = { C = "VINT" }', "names C"),
    ("related supply unknown", 'related_power = { B = "VINT" }', 'related_power = { B = "VIO" }', "is VIO"),
    ("related supply ground", 'related_power = { B = "VINT" }', 'related_power = { B = "VSS" }', "is VSS"),
    ("settling margin of zero", "settle_margin_ns = 2.5", "settle_margin_ns = 0.0", "andn: settle_margin_ns must be positive"),
    ("settling margin below zero", "settle_margin_ns = 2.5", "settle_margin_ns = -0.001", "andn: settle_margin_ns must be positive"),
    ("settling margin not a number", "settle_margin_ns = 2.5", 'settle_margin_ns = "long"', "ValueError"),
])
def test_load_contents_bad(tmp_path, case, old, new, message):
    path = tmp_path / "contents.toml"
    assert old in CONTENTS
    path.write_text(CONTENTS.replace(old, new))
    print(f"contents: {case} must raise")
    with pytest.raises(CharacterisationError, match=message):
        arcs.load_contents(path)


def test_load_contents_missing(tmp_path):
    print("contents: a missing file must raise")
    with pytest.raises(CharacterisationError, match="no Liberty contents file"):
        arcs.load_contents(tmp_path / "none.toml")


def test_cell_settings(tmp_path):
    path = tmp_path / "contents.toml"
    path.write_text(CONTENTS.replace("settle_margin_ns = 2.5", "settle_margin_ns = 0.001"))
    settings, cells = arcs.load_contents(path)
    print("contents: andn settles with its own margin, inv with the [sim] one")
    assert arcs.cell_settings(settings, cells["inv"]) is settings
    own = arcs.cell_settings(settings, cells["andn"])
    assert own.settle_margin_ns == 0.001
    assert (own.grid, own.max_step, own.settle, own.settle_ns_per_pf) == (
        settings.grid, settings.max_step, settings.settle, settings.settle_ns_per_pf)


def test_half_period():
    settings = Settings(Grid((0.06, 0.12), (0.01, 0.02)), 0.002, 0.01, 10.0, 0.5)
    print("arcs: half period of 0.12 ns and 0.02 pF")
    assert arcs.half_period(settings, 0.12, 0.02) == pytest.approx(0.2 + 0.2 + 0.5)


# Edge figures

@pytest.mark.parametrize("input_rising", [True, False])
def test_edge_figures(input_rising):
    start, stop, leak, leakage_w, load_f = 100 * PICOSECOND, 900 * PICOSECOND, 1e-9, 2e-9, 20e-15
    pieces, [figures] = inverter([{**EDGE, "input_rising": input_rising}], VINT, leak)
    data = signals(pieces, 1000 * PICOSECOND)
    found = arcs.edge_figures(data, "A", "Y", start, stop, input_rising, not input_rising, VINT, VDD,
                              {"VDD": VDD, "VINT": VINT, "VSS": 0.0}, leakage_w, load_f, 0.01)
    energy = expected_energy(figures, leak, leakage_w, stop - start, load_f, not input_rising)
    print(f"edge: input rising {input_rising}: delay {found['delay'] / PICOSECOND:.3f} ps, transition "
          f"{found['transition'] / PICOSECOND:.3f} ps, energy {found['energy'] * 1e15:.4f} fJ, charge {found['charge'] * 1e15:.4f} fC")
    assert found["delay"] == pytest.approx(figures["delay"], rel=1e-9)
    assert found["delay"] == pytest.approx(95 * PICOSECOND, rel=1e-9)
    assert found["transition"] == pytest.approx(90 * PICOSECOND, rel=1e-9)
    assert found["energy"] == pytest.approx(energy, rel=1e-9)
    assert found["charge"] == pytest.approx(figures["charge"], rel=1e-9)
    assert found["charge"] == pytest.approx((1e-15 if input_rising else -1e-15), rel=1e-9)


@pytest.mark.parametrize("case, stop, settle, start_rail, message", [
    ("window ends inside the output ramp", 400 * PICOSECOND, 0.01, VDD, "has not settled"),
    ("output short of the rail by 1.1 %", 900 * PICOSECOND, 0.01, VDD, "has not settled"),
    ("output at the wrong rail before the edge", 900 * PICOSECOND, 0.01, 0.0, "is not at 3.3 V"),
])
def test_edge_figures_not_settled(case, stop, settle, start_rail, message):
    pieces, _ = inverter([{**EDGE, "input_rising": True}], VINT, 1e-9)
    pieces["v(y)"][0] = (0.0, start_rail)
    if "1.1 %" in case:
        pieces["v(y)"][-1] = (pieces["v(y)"][-1][0], 0.011 * VDD)
    data = signals(pieces, 1000 * PICOSECOND)
    print(f"edge: {case} must raise")
    with pytest.raises(CharacterisationError, match=message):
        arcs.edge_figures(data, "A", "Y", 100 * PICOSECOND, stop, True, False, VINT, VDD,
                          {"VDD": VDD, "VINT": VINT, "VSS": 0.0}, 0.0, 20e-15, settle)


def test_edge_figures_just_inside_settling():
    pieces, _ = inverter([{**EDGE, "input_rising": True}], VINT, 1e-9)
    pieces["v(y)"][-1] = (pieces["v(y)"][-1][0], 0.009 * VDD)
    data = signals(pieces, 1000 * PICOSECOND)
    print("edge: output 0.9 % short of the rail passes")
    found = arcs.edge_figures(data, "A", "Y", 100 * PICOSECOND, 900 * PICOSECOND, True, False, VINT, VDD,
                              {"VDD": VDD, "VINT": VINT, "VSS": 0.0}, 0.0, 20e-15, 0.01)
    assert found["delay"] > 0


# Whole arc from waveform files

SETTINGS = Settings(Grid((0.06, 0.12), (0.01, 0.02)), 0.002, 0.01, 10.0, 0.5)
LEAKAGE = [{"state": {"A": 0}, "power_nw": 0.4}, {"state": {"A": 1}, "power_nw": 0.7}]
LEAK = 1e-10


def point_edges(i: int, j: int, pins: tuple[float, float] = (2e-5, 2e-5)) -> list[dict]:
    """Rise then fall of one grid point, with lags and pulses that differ per point.

    `pins` holds the peak pin current of the rising and the falling input at the smallest load, A.
    """
    slew, load = SETTINGS.grid.slews[i], SETTINGS.grid.loads[j]
    ramp_in = slew / 0.6 * 1e-9
    half = arcs.half_period(SETTINGS, slew, load) * 1e-9
    start = arcs.START_NS * 1e-9
    shared = {"ramp_in": ramp_in, "vint": 1e-5 * (1 + i)}
    return [
        {**shared, "t0": start, "input_rising": True, "lag": (30 + 10 * i + 5 * j) * PICOSECOND,
         "ramp_out": (100 + 40 * j) * PICOSECOND, "vdd": 1e-4 * (1 + j), "pin": pins[0] * (1 + j)},
        {**shared, "t0": start + half, "input_rising": False, "lag": (50 + 10 * i + 7 * j) * PICOSECOND,
         "ramp_out": (120 + 50 * j) * PICOSECOND, "vdd": 3e-4 * (1 + j), "pin": pins[1] * (1 + j)},
    ]


def write_points(folder, swing_in: float = VDD, pins: tuple[float, float] = (2e-5, 2e-5)):
    """Point files of the 2 x 2 grid as wrdata writes them, and the expected tables."""
    folder.mkdir(parents=True, exist_ok=True)
    tables = {key: [[0.0, 0.0], [0.0, 0.0]] for key in
              ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")}
    capacitance = {}
    for k, (i, j) in enumerate(itertools.product(range(2), range(2))):
        edges = point_edges(i, j, pins)
        half = arcs.half_period(SETTINGS, SETTINGS.grid.slews[i], SETTINGS.grid.loads[j]) * 1e-9
        pieces, figures = inverter(edges, swing_in, LEAK)
        stop = (arcs.START_NS + arcs.TAIL_NS) * 1e-9 + 2 * half
        data = signals(pieces, stop)
        columns = np.column_stack([data["time"]] + [data[name] for name in NAMES])
        np.savetxt(folder / f"point{k}", columns, fmt="%.17e", header=" ".join(["time"] + NAMES), comments=" ")
        load_f = SETTINGS.grid.loads[j] * 1e-12
        for figure, rising_out, state in ((figures[0], False, 1), (figures[1], True, 0)):
            edge = "rise" if rising_out else "fall"
            tables[f"cell_{edge}"][i][j] = figure["delay"] * 1e9
            tables[f"{edge}_transition"][i][j] = figure["transition"] * 1e9
            energy = expected_energy(figure, LEAK, LEAKAGE[state]["power_nw"] * 1e-9, half, load_f, rising_out)
            tables[f"{edge}_power"][i][j] = energy * 1e12
        if (i, j) == (1, 1):
            capacitance = {"rise": abs(figures[0]["charge"]) / swing_in * 1e12,
                           "fall": abs(figures[1]["charge"]) / swing_in * 1e12}
    return tables, capacitance


def test_analyse_arc(tmp_path):
    tables, capacitance = write_points(tmp_path / "A_Y_0")
    found = arcs.analyse_arc(tmp_path / "A_Y_0", INVERTER, CORNER, "A", "Y", {}, "negative_unate", SETTINGS, LEAKAGE)
    print(f"arc: cell_fall {np.round(found.tables['cell_fall'], 5).tolist()} ns, capacitance {found.capacitance}")
    assert (found.pin, found.output, found.sense, found.when, found.runs) == ("A", "Y", "negative_unate", "", 4)
    assert set(found.tables) == set(tables)
    for key in tables:
        assert np.allclose(found.tables[key], tables[key], rtol=1e-9, atol=0), key
    assert found.capacitance == pytest.approx(capacitance, rel=1e-9)

    # Check that the tables differ by point and by edge, so that a swapped index would show
    assert len({v for row in found.tables["cell_rise"] + found.tables["cell_fall"] for v in row}) == 8


def test_analyse_arc_converter(tmp_path):
    # Drive A on VINT and load Y on VDD, with unequal input charge on the two edges
    tables, _ = write_points(tmp_path / "A_Y_0", VINT, pins=(1.5e-5, 0.9e-5))
    found = arcs.analyse_arc(tmp_path / "A_Y_0", CONVERTER, CORNER, "A", "Y", {}, "negative_unate", SETTINGS, LEAKAGE)
    print(f"arc: converter, cell_rise {np.round(found.tables['cell_rise'], 5).tolist()} ns, capacitance {found.capacitance} pF")
    for key in tables:
        assert np.allclose(found.tables[key], tables[key], rtol=1e-9, atol=0), key

    # Take Q / V at the middle point: a 0.2 ns input ramp, triangular pin current
    # of 2 x 15 uA peak on the rise and 2 x 9 uA on the fall, over the 1.2 V of VINT
    rise_charge = 30e-6 * 0.2e-9 / 2
    fall_charge = 18e-6 * 0.2e-9 / 2
    assert found.capacitance["rise"] == pytest.approx(rise_charge / 1.2 * 1e12, rel=1e-9)
    assert found.capacitance["fall"] == pytest.approx(fall_charge / 1.2 * 1e12, rel=1e-9)
    assert found.capacitance == pytest.approx({"rise": 0.0025, "fall": 0.0015}, rel=1e-9)


def test_analyse_arc_converter_bad(tmp_path):
    folder = tmp_path / "A_Y_0"
    write_points(folder, VINT, pins=(1.5e-5, 0.9e-5))
    print("arc: converter without a vint parameter, or with its pin on an unknown rail, must raise")
    without_vint = Corner("typ_1p20V_3p30V_25C", "tt", 3.3, 25.0)
    with pytest.raises(CornerError, match="has no vint parameter"):
        arcs.analyse_arc(folder, CONVERTER, without_vint, "A", "Y", {}, "negative_unate", SETTINGS, LEAKAGE)
    unknown_rail = CellContents("ifsi_x1", CONVERTER.functions, {"A": "VIO"})
    with pytest.raises(CornerError, match="no rail named VIO"):
        arcs.analyse_arc(folder, unknown_rail, CORNER, "A", "Y", {}, "negative_unate", SETTINGS, LEAKAGE)


def test_analyse_arc_bad(tmp_path):
    write_points(tmp_path / "A_Y_0")
    folder = tmp_path / "A_Y_0"
    print("arc: non-unate sense, missing leakage state and missing point file must raise")
    with pytest.raises(CharacterisationError, match="only unate arcs"):
        arcs.analyse_arc(folder, INVERTER, CORNER, "A", "Y", {}, "non_unate", SETTINGS, LEAKAGE)
    with pytest.raises(CharacterisationError, match="no leakage for state"):
        arcs.analyse_arc(folder, INVERTER, CORNER, "A", "Y", {}, "negative_unate", SETTINGS, LEAKAGE[:1])
    with pytest.raises(CharacterisationError, match="point 0 .*Y is not at 0 V before the edge"):
        arcs.analyse_arc(folder, INVERTER, CORNER, "A", "Y", {}, "positive_unate", SETTINGS, LEAKAGE)
    (folder / "point2").unlink()
    with pytest.raises(waveform.WaveformError, match="point2: no waveform file"):
        arcs.analyse_arc(folder, INVERTER, CORNER, "A", "Y", {}, "negative_unate", SETTINGS, LEAKAGE)


# Arc deck

def deck_values(deck: str) -> tuple[dict[str, str], list[str]]:
    """Parameters of the deck's .param line, and its lines."""
    lines = deck.splitlines()
    params = [line for line in lines if line.startswith(".param slew=")]
    assert len(params) == 1, params
    return {word.split("=")[0]: word.split("=")[1] for word in params[0].split()[1:]}, lines


@pytest.mark.parametrize("pin, state, swing, side", [
    ("B", {"A": 1}, "1.2", "vA A 0 3.3"),
    ("A", {"B": 1}, "3.3", "vB B 0 1.2"),
])
def test_arc_deck_swing_from_pin_rail(pin, state, swing, side):
    # Take the swing from the pin's rail: B on VINT, A and Y on VDD
    deck = arcs.arc_deck(AND_NOT, CORNER, Path("andn.spice"), PORTS[:1] + ["B"] + PORTS[1:], pin, "Y", state, SETTINGS)
    params, lines = deck_values(deck)
    print(f"deck: {pin} to Y swings {params['swing']} V, side input line {side!r}")
    assert params["swing"] == swing
    assert side in lines
    assert ["vVDD VDD 0 3.3", "vVINT VINT 0 1.2", "vVSS VSS 0 0"] == [line for line in lines if line.startswith("vV")]
    drive = [line for line in lines if line.startswith(f"v{pin} {pin} 0 pwl(")]
    assert len(drive) == 1 and drive[0].count("{swing}") == 2


def test_arc_deck_converter():
    deck = arcs.arc_deck(CONVERTER, CORNER, Path("ifsi_x1.spice"), PORTS, "A", "Y", {}, SETTINGS)
    params, lines = deck_values(deck)
    print(f"deck: converter A on VINT swings {params['swing']} V")
    assert params["swing"] == "1.2"
    assert lines[0] == "* ifsi_x1 A to Y at typ_1p20V_3p30V_25C"


def test_arc_deck_cell_margin():
    own = arcs.cell_settings(SETTINGS, CellContents("ifsi_x1", CONVERTER.functions, {"A": "VINT"}, 3.0))
    halves = {}
    for label, settings in (("sim", SETTINGS), ("cell", own)):
        deck = arcs.arc_deck(CONVERTER, CORNER, Path("ifsi_x1.spice"), PORTS, "A", "Y", {}, settings)
        [line] = [line for line in deck.splitlines() if line.startswith("compose halves values ")]
        halves[label] = [float(word) for word in line.split()[3:]]
    print(f"deck: halves with the [sim] margin {halves['sim']}, with the cell's {halves['cell']}")
    extra = (3.0 - SETTINGS.settle_margin_ns) * 1e-9
    assert [cell - sim for sim, cell in zip(halves["sim"], halves["cell"])] == pytest.approx([extra] * len(halves["sim"]))


def test_arc_deck_bad():
    print("deck: a corner without vint, or a pin on an unknown rail, must raise")
    without_vint = Corner("typ_1p20V_3p30V_25C", "tt", 3.3, 25.0)
    with pytest.raises(CornerError, match="has no vint parameter"):
        arcs.arc_deck(CONVERTER, without_vint, Path("ifsi_x1.spice"), PORTS, "A", "Y", {}, SETTINGS)
    unknown_rail = CellContents("ifsi_x1", CONVERTER.functions, {"A": "VIO"})
    with pytest.raises(CornerError, match="no rail named VIO"):
        arcs.arc_deck(unknown_rail, CORNER, Path("ifsi_x1.spice"), PORTS, "A", "Y", {}, SETTINGS)
