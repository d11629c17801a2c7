"""Characteriser command line."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from idle_swing import ROOT
from idle_swing.char import arcs, cell, corners, liberty, ngspice, verilog, waveform


def cmd_cell(args) -> int:
    netlist = args.netlist or ROOT / "build" / "extracted" / f"{args.cell}.spice"
    folder = ROOT / "build" / "char" / args.corner / args.cell
    result = cell.characterise(args.cell, args.corner, netlist, folder)
    path = ROOT / "build" / "char" / args.corner / f"{args.cell}.json"
    cell.write(result, path)
    print(f"char: {path}")
    return 0


def cmd_liberty(args) -> int:
    results = [cell.read(ROOT / "build" / "char" / args.corner / f"{name}.json") for name in args.cells]
    path = ROOT / "build" / "lib" / f"{liberty.LIBRARY}_{args.corner}.lib"
    liberty.write(args.corner, results, ROOT / "lef", path)
    print(f"char: {path}")
    return 0


def cmd_verilog(args) -> int:
    written = verilog.write_all(args.lib, args.cells, ROOT / "cells", ROOT / "build" / "verilog")
    for path in written:
        print(f"char: {path}")
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m idle_swing.char", description="Cell characteriser")
    sub = parser.add_subparsers(dest="command", required=True)

    # Add the cell command
    one = sub.add_parser("cell", help="characterise one cell at one corner")
    one.add_argument("cell")
    one.add_argument("corner")
    one.add_argument("--netlist", type=Path, help="default: build/extracted/CELL.spice")
    one.set_defaults(run=cmd_cell)

    # Add the liberty command
    lib = sub.add_parser("liberty", help="write the Liberty file of one corner")
    lib.add_argument("corner")
    lib.add_argument("cells", nargs="+")
    lib.set_defaults(run=cmd_liberty)

    # Add the verilog command
    models = sub.add_parser("verilog", help="write specify delays from a Liberty file")
    models.add_argument("lib", type=Path)
    models.add_argument("cells", nargs="+")
    models.set_defaults(run=cmd_verilog)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (arcs.CharacterisationError, corners.CornerError, ngspice.SimulationError, waveform.WaveformError,
            liberty.LibertyError, verilog.VerilogError) as error:
        print(f"char: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
