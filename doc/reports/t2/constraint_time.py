"""Constraint run time on the test latch."""
from pathlib import Path

from idle_swing import ROOT
from idle_swing.char import constraint, corners
from idle_swing.char.constraint import Arc, Cell

# Close the latch on G falling; D rises for setup and falls for hold
latch = Cell("latch", ROOT / "tests" / "cases" / "char" / "latch.sp", ("D", "G", "RESET_B"), ("Q",))
arcs = {
    "setup": Arc("setup", "D", True, "G", False, "Q", {"RESET_B": 1}),
    "hold": Arc("hold", "D", False, "G", False, "Q", {"RESET_B": 1}),
}
typ = corners.get("typ_1p20V_3p30V_25C")

# Find each limit at one point with the characteriser's own step and search, and time its runs
for kind, arc in arcs.items():
    table = constraint.table(latch, arc, typ, Path("build") / "t2" / kind, (0.1,), (0.1,))
    print(f"{kind}: {table.runs} runs, {table.cpu_seconds:.2f} s CPU, {table.cpu_seconds / table.runs:.3f} s a run, "
          f"largest step 20 ps, value {table.values[0][0]:.4f} ns")
