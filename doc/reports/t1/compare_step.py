"""Arc tables at two largest steps."""
from __future__ import annotations

import dataclasses
import itertools
import json
import shutil
import sys
from pathlib import Path

from idle_swing.char import arcs, corners, logic, ngspice

# Run from the checkout; write the decks and their output under build/
CLONE = Path.cwd()
OUT = CLONE / "build" / "t1_compare"
CELL = "hv_inv_x1"
TYPICAL = "typ_1p20V_3p30V_25C"
STEPS_NS = (0.002, 0.010)
FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def tables_at(step: float, netlist: Path, settings: arcs.Settings, contents: arcs.CellContents,
              corner: corners.Corner, ports: list[str], leakage: list[dict]) -> dict:
    """The one arc of the cell at one largest step, each figure by point."""
    settings = dataclasses.replace(settings, max_step=step)
    function = contents.functions["Y"]
    (state,) = logic.side_states(function, "A")
    folder = OUT / f"step_{step * 1000:g}ps"
    deck = arcs.arc_deck(contents, corner, netlist, ports, "A", "Y", state, settings)
    run = ngspice.run(deck, folder)
    tables = arcs.analyse_arc(folder, contents, corner, "A", "Y", state, logic.sense(function, "A"),
                              settings, leakage)
    print(f"t1: {CELL} at {step * 1000:g} ps: {tables.runs} points, {run.cpu_seconds:.1f} s of CPU")
    return tables.tables


def main() -> int:
    netlist = Path(sys.argv[1]) if len(sys.argv) > 1 else CLONE / "build/extracted" / f"{CELL}.spice"
    if OUT.exists():
        shutil.rmtree(OUT)
    settings, cells = arcs.load_contents()
    contents = cells[CELL]
    corner = corners.get(TYPICAL)
    ports = arcs.subckt_ports(netlist, CELL)
    arcs.check_ports(contents, ports)

    # Run the leakage states once; both tables use them
    run = ngspice.run(arcs.leakage_deck(contents, corner, netlist, ports), OUT / "leakage")
    leakage = arcs.read_leakage(run.output, contents, corner)

    # Run the arc deck at each step, nothing else changed
    fine, coarse = (tables_at(step, netlist, settings, contents, corner, ports, leakage) for step in STEPS_NS)

    # Keep both tables
    (OUT / "tables.json").write_text(json.dumps({"2ps": fine, "10ps": coarse}, indent=1) + "\n")

    # Find the largest change of each figure, ps, and its point
    grid = settings.grid
    for figure in FIGURES:
        changes = []
        for i, j in itertools.product(range(len(grid.slews)), range(len(grid.loads))):
            change = (coarse[figure][i][j] - fine[figure][i][j]) * 1000
            changes.append((abs(change), change, fine[figure][i][j] * 1000, grid.slews[i], grid.loads[j]))
        largest = max(changes)
        print(f"{figure}_largest_change = {largest[1]:+.3f} ps at slew {largest[3]:g} ns, load {largest[4]:g} pF "
              f"(2 ps value {largest[2]:.2f} ps, share {largest[1] / largest[2] * 100:+.2f} %)")
        print(f"{figure}_largest_share = {max(abs(c[1] / c[2]) for c in changes) * 100:.2f} %")

        # Count points that move by more than the larger of 5 % and 2 ps
        beyond = [c for c in changes if c[0] > max(0.05 * abs(c[2]), 2.0)]
        print(f"{figure}_points_beyond_5pct_or_2ps = {len(beyond)}"
              + "".join(f"; slew {c[3]:g} ns, load {c[4]:g} pF: {c[1]:+.3f} ps of {c[2]:.2f} ps" for c in beyond))
    return 0


if __name__ == "__main__":
    sys.exit(main())
