"""idle-swing command line."""
from __future__ import annotations

import argparse
import json
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from idle_swing import ROOT, lef, spice
from idle_swing.draw import build
from idle_swing.draw.canvas import DrawError
from idle_swing.order import report as order_report
from idle_swing.order.problem import OrderError

SUPPLY_USE = lef.SUPPLIES
CONFIG = ROOT / "signoff" / "idle_swing.toml"


def drawn_cells(folder: Path) -> list[str]:
    """Cells with a layout recipe."""
    return sorted(path.stem for path in folder.glob("*.toml"))


YOSYS_TIMEOUT_S = 60.0
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}


def supply(port: str) -> str | None:
    """The row supply a schematic port names, case ignored as the SPICE reader does."""
    return port.upper() if port.upper() in SUPPLY_USE else None


def directions(verilog: Path, ports: list[str], cell: str | None = None) -> dict[str, str]:
    """LEF directions of the signal ports, from the Verilog model of `cell` (default: the file's stem)."""
    cell = cell or verilog.stem
    if not verilog.is_file():
        raise DrawError(f"{verilog}: no Verilog model")
    yosys = shutil.which("yosys")
    if yosys is None:
        raise DrawError(f"{verilog}: yosys is not on PATH; it reads the port directions of the Verilog models")

    # Read the model with Yosys; it drops comments and knows both header styles
    with tempfile.TemporaryDirectory(prefix="idle_swing_ports_") as work:
        try:
            result = subprocess.run([yosys, "-q", "-f", "verilog", "-p", "write_json ports.json",
                                     str(verilog.resolve())], cwd=work, capture_output=True, text=True,
                                    timeout=YOSYS_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise DrawError(f"{verilog}: yosys took longer than {YOSYS_TIMEOUT_S:g} s to read the model") from None
        if result.returncode != 0:
            said = [line.strip() for line in (result.stderr + result.stdout).splitlines() if line.strip()]
            errors = [line for line in said if "ERROR" in line]
            reason = (errors or said or [f"exit status {result.returncode}"])[-1]
            raise DrawError(f"{verilog}: yosys cannot read the model: {reason}")
        try:
            modules = json.loads((Path(work) / "ports.json").read_text())["modules"]
        except (OSError, ValueError, KeyError) as error:
            raise DrawError(f"{verilog}: yosys wrote no readable port list: {error}") from None

    # Require the cell's module alone
    if list(modules) != [cell]:
        held = ", ".join(modules) or "none"
        raise DrawError(f"{verilog}: the model of {cell} must hold the module {cell} alone; it holds {held}")

    # Map each port's direction to its LEF name
    found: dict[str, str] = {}
    for name, port in modules[cell].get("ports", {}).items():
        if port.get("direction") not in DIRECTIONS:
            raise DrawError(f"{verilog}: the port {name} of {cell} has the direction {port.get('direction')!r}")
        found[name] = DIRECTIONS[port["direction"]]

    # Require a direction for every signal port
    missing = [p for p in ports if p not in found and supply(p) is None]
    if missing:
        raise DrawError(f"{verilog}: no direction for {', '.join(missing)}")
    return found


def lef_pins(cell: str, folder: Path) -> dict[str, tuple[str, str]]:
    """(direction, use) of each schematic port, supplies under the row's spelling."""
    sub = spice.read(folder / f"{cell}.spice", cell)
    dirs = directions(folder / f"{cell}.v", sub.ports, cell)
    pins: dict[str, tuple[str, str]] = {}
    for port in sub.ports:
        rail = supply(port)
        if rail is not None:
            pins[rail] = ("INOUT", SUPPLY_USE[rail])
        else:
            pins[port] = (dirs[port], "SIGNAL")
    return pins


def cmd_cells(args) -> int:
    names = args.cells or drawn_cells(args.folder)
    failed = 0
    start = time.process_time()

    # Draw each cell, keep going past failures
    for name in names:
        try:
            path = build.build(name, args.out, args.folder, args.config, orders=args.order)
            print(f"cells: {path}")
        except (DrawError, OrderError, spice.SchematicError, build.ConfigError) as error:
            print(f"cells: error: {error}", file=sys.stderr)
            failed += 1
    print(f"cells: {len(names) - failed} of {len(names)} drawn in {time.process_time() - start:.2f} s of CPU")
    return 1 if failed else 0


def cmd_order(args) -> int:
    names = args.cells or [n for n in drawn_cells(args.folder) if build.recipe(n, args.folder)["kind"] == "logic"]
    failed = 0

    # Order and wire each cell, writing its result by rename so a failure leaves nothing
    for name in names:
        try:
            result = build.solve_order(name, args.folder)
        except (DrawError, OrderError, spice.SchematicError) as error:
            print(f"order: error: {error}", file=sys.stderr)
            failed += 1
            continue
        args.out.mkdir(parents=True, exist_ok=True)
        target = args.out / f"{name}.json"
        part = target.with_suffix(".json.part")
        part.write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
        part.replace(target)
        order, wiring = result["order"], result["wiring"]
        print(f"order: {name}: {result['status']}, {result['sites']} sites, "
              f"wire length {order['figures']['wirelength']}, {order['figures']['breaks']} breaks, "
              f"{order['figures']['tracks']} tracks; "
              f"order {order['status']} after {order['conflicts']} conflicts, "
              f"wiring {wiring['status']} after {wiring['conflicts']} conflicts")
    return 1 if failed else 0


def cmd_order_report(args) -> int:
    try:
        text = order_report.write(args.orders)
    except order_report.ReportError as error:
        print(f"order-report: error: {error}", file=sys.stderr)
        return 1
    part = args.out.with_name(args.out.name + ".part")
    part.write_text(text)
    part.replace(args.out)
    print(f"order-report: wrote {args.out}")
    return 0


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


def print_equations(args) -> int:
    """Print equations (1) to (4), or the least K_r, for one supply and threshold."""
    from idle_swing.sizing import equations

    try:
        if args.target is not None:
            print(f"least_kr = {equations.least_ratio(args.supply, args.threshold, args.target):.4f}")
            return 0
        if args.ratio is None:
            print("kr: error: give --ratio or --target with --supply and --threshold", file=sys.stderr)
            return 2
        points = equations.transition(args.supply, args.threshold, args.ratio)
    except equations.RangeError as error:
        print(f"kr: error: {error}", file=sys.stderr)
        return 1
    for name in ("v_il", "v_ih", "v_oh", "v_ol"):
        print(f"{name} = {getattr(points, name):.4f} V")
    return 0


def print_study(study) -> None:
    """Print each fit and each stage's prediction beside its simulation."""
    for corner, fitted in study.fitted.items():
        for name, item in fitted.items():
            law = item.law
            print(f"kr: {corner} {name}: V_t = {law.threshold:.3f} V, K = {law.k * 1e6:.2f} uA/V^2, "
                  f"largest error {law.worst_error * 100:.1f} % for |V_GS| {item.window[0]:.2f} to "
                  f"{item.window[1]:.2f} V")
    for row in study.rows:
        least = "as built" if row.as_built else ("refused" if row.least_ratio is None else f"{row.least_ratio:.2f}")
        print(f"kr: {row.corner} {row.stage} V_int {row.vint:.2f} V, V {row.supply:.2f} V: "
              f"V_tn {row.nmos.law.threshold:.3f}, |V_tp| {row.pmos.law.threshold:.3f}, mean {row.threshold:.3f} V; "
              f"least K_r {least}, W_n/W_p {row.wn_um:.2f}/{row.wp_um:.2f} um, K_r {row.ratio:.2f}")
        for name in ("v_il", "v_ih", "v_oh", "v_ol"):
            predicted = "refused" if row.predicted is None else f"{getattr(row.predicted, name):.3f}"
            print(f"kr:     {name} equation {predicted}, simulated {getattr(row.simulated, name):.3f} V")
        if row.refusal:
            print(f"kr:     refused: {row.refusal}")


def cmd_kr(args) -> int:
    if args.supply is not None or args.threshold is not None:
        if args.supply is None or args.threshold is None:
            print("kr: error: give both --supply and --threshold", file=sys.stderr)
            return 2
        return print_equations(args)

    from idle_swing.char.corners import CornerError
    from idle_swing.char.ngspice import SimulationError
    from idle_swing.sizing import curve, fit, kr, report, sweep

    # Sweep, fit and simulate; write the table and the plot only when every step has passed
    try:
        settings = kr.load_settings(args.settings)
        study = kr.run(settings, args.out / "runs")
        print_study(study)
        text = report.markdown(study, "kr.png")
        args.out.mkdir(parents=True, exist_ok=True)
        report.plot(study, args.out / "kr.png.part")
    except (kr.SettingsError, CornerError, SimulationError, sweep.SweepError, fit.FitError,
            curve.CurveError) as error:
        print(f"kr: error: {error}", file=sys.stderr)
        return 1
    (args.out / "kr.md.part").write_text(text)
    (args.out / "kr.png.part").replace(args.out / "kr.png")
    (args.out / "kr.md.part").replace(args.out / "kr.md")
    print(f"kr: wrote {args.out / 'kr.md'} and {args.out / 'kr.png'}")
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="idle-swing", description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)

    # Add the cells command
    cells = sub.add_parser("cells", help="draw cells into GDS")
    cells.add_argument("cells", nargs="*")
    cells.add_argument("--folder", type=Path, default=ROOT / "cells")
    cells.add_argument("--out", type=Path, default=ROOT / "build" / "gds")
    cells.add_argument("--config", type=Path, default=CONFIG, help="signoff configuration naming the kit")
    cells.add_argument("--order", type=Path, help="folder of the order solver's results; without it, solve afresh")
    cells.set_defaults(run=cmd_cells)

    # Add the order commands
    orders = sub.add_parser("order", help="order and wire the devices of logic cells")
    orders.add_argument("cells", nargs="*")
    orders.add_argument("--folder", type=Path, default=ROOT / "cells")
    orders.add_argument("--out", type=Path, default=ROOT / "build" / "order")
    orders.set_defaults(run=cmd_order)
    summary = sub.add_parser("order-report", help="the order report from the solver's results")
    summary.add_argument("orders", type=Path, nargs="?", default=ROOT / "build" / "order")
    summary.add_argument("--out", type=Path, default=ROOT / "build" / "order" / "order.md")
    summary.set_defaults(run=cmd_order_report)

    # Add the lef command
    lefs = sub.add_parser("lef", help="write LEF abstracts of drawn cells")
    lefs.add_argument("cells", nargs="*")
    lefs.add_argument("--folder", type=Path, default=ROOT / "cells")
    lefs.add_argument("--gds", type=Path, default=ROOT / "build" / "gds")
    lefs.add_argument("--out", type=Path, default=ROOT / "build" / "lef")
    lefs.set_defaults(run=cmd_lef)

    # Add the kr command
    ratio = sub.add_parser("kr", help="K_r table of the converters' first two stages, or equations (1) to (4)")
    ratio.add_argument("--out", type=Path, default=ROOT / "build" / "kr")
    ratio.add_argument("--settings", type=Path, default=ROOT / "idle_swing" / "sizing" / "kr.toml")
    ratio.add_argument("--supply", type=float, help="V for equations (1) to (4) alone")
    ratio.add_argument("--threshold", type=float, help="V_t for equations (1) to (4) alone")
    ratio.add_argument("--ratio", type=float, help="K_r = K_n / K_p")
    ratio.add_argument("--target", type=float, help="highest V_IH; prints the least K_r")
    ratio.set_defaults(run=cmd_kr)

    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
