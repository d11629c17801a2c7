"""Transient timing run T1."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

from idle_swing.char import corners, ngspice

# Run from the checkout; write the decks and their output under build/
CLONE = Path.cwd()
OUT = CLONE / "build" / "t1"
TYPICAL = "typ_1p20V_3p30V_25C"
RUNS = 10
STOP_NS = 10.0
CORE = "2"

# Clock and data ramps of 50 ps; the clock period is 2 ns, the data period 4 ns
CLOCK = "pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)"
DATA = "pulse(0 {vdd} 1n 50p 50p 1.95n 4n)"


def latch_lines(corner: corners.Corner) -> list[str]:
    vdd = corner.vdd
    return [
        f".include {CLONE / 'tests/cases/char/latch.sp'}",
        "xcell D G RESET_B Q VDD VSS latch",
        f"vVDD VDD 0 {vdd:g}",
        "vVSS VSS 0 0",
        f"vRESET_B RESET_B 0 {vdd:g}",
        "vG G 0 " + CLOCK.format(vdd=f"{vdd:g}"),
        "vD D 0 " + DATA.format(vdd=f"{vdd:g}"),
        "cload_Q Q 0 10f",
    ]


def inverter_lines(corner: corners.Corner, netlist: Path) -> list[str]:
    vdd = corner.vdd
    return [
        f".include {netlist}",
        "xcell A Y VDD VINT VSS hv_inv_x1",
        f"vVDD VDD 0 {vdd:g}",
        f"vVINT VINT 0 {corner.vint:g}",
        "vVSS VSS 0 0",
        "vA A 0 " + CLOCK.format(vdd=f"{vdd:g}"),
        "cload_Y Y 0 10f",
    ]


def deck(title: str, corner: corners.Corner, circuit: list[str], max_step_ps: float) -> str:
    """Ten transients of 10 ns in one process, each counted by its time points."""
    lines = [f"* {title}", corner.header().rstrip(), *circuit, ".option method=gear reltol=1e-4", ".control",
             "set num_threads=1",
             "foreach k " + " ".join(str(k) for k in range(RUNS)),
             "  reset",
             f"  tran 10p {STOP_NS:g}n 0 {max_step_ps:g}p",
             "  let points = length(time)",
             '  echo "transient $k points $&points"',
             "  destroy all",
             "end",
             f'echo "{ngspice.DONE}"',
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def timed(name: str, text: str) -> dict:
    """Run one deck on one core under /usr/bin/time; return its CPU and wall seconds."""
    folder = OUT / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    ngspice.check_threads(text, name)
    (folder / "deck.sp").write_text(text)
    root = ngspice.pdk_root()
    shutil.copyfile(root / ngspice.KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    env = dict(os.environ, PDK=ngspice.KIT, PDK_ROOT=str(root), OMP_NUM_THREADS="1")

    # Time the whole process, OSDI loading included
    command = ["taskset", "-c", CORE, "/usr/bin/time", "-o", "time.txt", "-f", "%U %S %e",
               "ngspice", "-b", "deck.sp"]
    result = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True, timeout=1800)
    output = result.stdout + result.stderr
    (folder / "deck.log").write_text(output)
    if result.returncode != 0:
        sys.exit(f"{name}: ngspice exited with {result.returncode}")
    ngspice.check_output(output, folder)

    # Require all ten transients
    points = [int(line.split()[-1]) for line in output.splitlines() if line.startswith("transient ")]
    if len(points) != RUNS:
        sys.exit(f"{name}: {len(points)} transients finished, not {RUNS}")
    user, system, wall = (float(v) for v in (folder / "time.txt").read_text().split()[-3:])
    return {"cpu": user + system, "wall": wall, "points": points}


def main() -> int:
    corner = corners.get(TYPICAL)
    netlist = Path(sys.argv[1]) if len(sys.argv) > 1 else CLONE / "build/extracted/hv_inv_x1.spice"
    cases = [
        ("latch_2ps", "test latch, 2 ps", latch_lines(corner), 2),
        ("latch_5ps", "test latch, 5 ps", latch_lines(corner), 5),
        ("inverter_2ps", "hv_inv_x1, 2 ps", inverter_lines(corner, netlist), 2),
    ]
    print(f"t1: corner {corner.name}, netlist {netlist}, core {CORE}")

    # Run each case in its own process
    for name, title, circuit, step in cases:
        figures = timed(name, deck(title, corner, circuit, step))
        print(f"t1: {name}: {RUNS} transients, time points {min(figures['points'])} to {max(figures['points'])}")
        print(f"{name}_cpu_total = {figures['cpu']:.2f} s")
        print(f"{name}_wall_total = {figures['wall']:.2f} s")
        print(f"{name}_cpu_per_run = {figures['cpu'] / RUNS:.3f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
