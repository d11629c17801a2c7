"""idle-swing command line."""
from __future__ import annotations

import argparse
import re
import sys
import time
from pathlib import Path

from idle_swing import ROOT, lef, spice
from idle_swing.draw import build
from idle_swing.draw.canvas import DrawError

SUPPLY_USE = lef.SUPPLIES
CONFIG = ROOT / "signoff" / "idle_swing.toml"


def drawn_cells(folder: Path) -> list[str]:
    """Cells with a layout recipe."""
    return sorted(path.stem for path in folder.glob("*.toml"))


def directions(verilog: Path, ports: list[str]) -> dict[str, str]:
    """LEF directions of the signal ports, from the Verilog model."""
    if not verilog.is_file():
        raise DrawError(f"{verilog}: no Verilog model")

    # Read port declarations, bus ranges dropped
    text = re.sub(r"//.*", "", verilog.read_text())
    found: dict[str, str] = {}
    for kind, names in re.findall(r"\b(input|output|inout)\b([^;]*);", text):
        for name in re.findall(r"[A-Za-z_]\w*", re.sub(r"\[[^\]]*\]", "", names)):
            if name not in ("wire", "reg"):
                found[name] = kind.upper()

    # Require a direction for every signal port
    missing = [p for p in ports if p not in found and p not in SUPPLY_USE]
    if missing:
        raise DrawError(f"{verilog}: no direction for {', '.join(missing)}")
    return found


def lef_pins(cell: str, folder: Path) -> dict[str, tuple[str, str]]:
    sub = spice.read(folder / f"{cell}.spice", cell)
    dirs = directions(folder / f"{cell}.v", sub.ports)
    return {port: ("INOUT", SUPPLY_USE[port]) if port in SUPPLY_USE else (dirs[port], "SIGNAL") for port in sub.ports}


def cmd_cells(args) -> int:
    names = args.cells or drawn_cells(args.folder)
    failed = 0
    start = time.process_time()

    # Draw each cell, keep going past failures
    for name in names:
        try:
            path = build.build(name, args.out, args.folder, args.config)
            print(f"cells: {path}")
        except (DrawError, spice.SchematicError, build.ConfigError) as error:
            print(f"cells: error: {error}", file=sys.stderr)
            failed += 1
    print(f"cells: {len(names) - failed} of {len(names)} drawn in {time.process_time() - start:.2f} s of CPU")
    return 1 if failed else 0


def cmd_lef(args) -> int:
    names = args.cells or drawn_cells(args.folder)
    args.out.mkdir(parents=True, exist_ok=True)
    lef.write_site(args.out / "site.lef")

    # Write one LEF per cell, keep going past failures
    failed = 0
    for name in names:
        try:
            recipe = build.recipe(name, args.folder)
            lef.write_cell_lef(args.out / f"{name}.lef", args.gds / f"{name}.gds", name,
                               lef_pins(name, args.folder), recipe["lef_class"])
            print(f"lef: {args.out / (name + '.lef')}")
        except (lef.LefError, DrawError, spice.SchematicError, KeyError) as error:
            print(f"lef: error: {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="idle-swing", description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)

    # Add the cells command
    cells = sub.add_parser("cells", help="draw cells into GDS")
    cells.add_argument("cells", nargs="*")
    cells.add_argument("--folder", type=Path, default=ROOT / "cells")
    cells.add_argument("--out", type=Path, default=ROOT / "build" / "gds")
    cells.add_argument("--config", type=Path, default=CONFIG, help="signoff configuration naming the kit")
    cells.set_defaults(run=cmd_cells)

    # Add the lef command
    lefs = sub.add_parser("lef", help="write LEF abstracts of drawn cells")
    lefs.add_argument("cells", nargs="*")
    lefs.add_argument("--folder", type=Path, default=ROOT / "cells")
    lefs.add_argument("--gds", type=Path, default=ROOT / "build" / "gds")
    lefs.add_argument("--out", type=Path, default=ROOT / "build" / "lef")
    lefs.set_defaults(run=cmd_lef)

    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
