"""One cell at one corner."""
from __future__ import annotations

import dataclasses
import json
from pathlib import Path

from idle_swing.char import arcs, corners, logic, ngspice


def characterise(name: str, corner_name: str, netlist: Path, folder: Path, contents_file: Path = arcs.CONTENTS) -> dict:
    """Leakage, pin capacitance and every arc's tables; prints its runs and CPU seconds."""
    settings, cells = arcs.load_contents(contents_file)
    if name not in cells:
        raise arcs.CharacterisationError(f"{name}: not in {contents_file}")
    contents = cells[name]
    settings = arcs.cell_settings(settings, contents)
    corner = corners.get(corner_name)
    ports = arcs.subckt_ports(netlist, name)
    arcs.check_ports(contents, ports)
    runs, cpu = 0, 0.0

    # Run the leakage states
    run = ngspice.run(arcs.leakage_deck(contents, corner, netlist, ports), folder / "leakage")
    leakage = arcs.read_leakage(run.output, contents, corner)
    runs += 2 ** len(contents.inputs)
    cpu += run.cpu_seconds
    print(f"char: {name} {corner.name}: leakage in {2 ** len(contents.inputs)} states, {run.cpu_seconds:.1f} s")

    # Run every arc in each of its side states, one process a state
    results = []
    for output, function in sorted(contents.functions.items()):
        for pin in function.inputs:
            sense = logic.sense(function, pin)
            per_state = []
            for index, state in enumerate(logic.side_states(function, pin)):
                arc_folder = folder / f"{pin}_{output}_{index}"
                deck = arcs.arc_deck(contents, corner, netlist, ports, pin, output, state, settings)
                run = ngspice.run(deck, arc_folder)
                tables = arcs.analyse_arc(arc_folder, contents, corner, pin, output, state, sense, settings, leakage)
                per_state.append(dataclasses.replace(tables, cpu_seconds=run.cpu_seconds))
                print(f"char: {name} {corner.name}: {pin} to {output} ({logic.when(state) or 'no side inputs'}): "
                      f"{tables.runs} runs, {run.cpu_seconds:.1f} s")
            merged = arcs.worst(per_state)
            runs += merged.runs
            cpu += merged.cpu_seconds
            results.append(dataclasses.asdict(merged))

    # Take each input's capacitance as the largest over its arcs
    capacitance: dict[str, dict[str, float]] = {}
    for arc in results:
        pin = capacitance.setdefault(arc["pin"], {"rise": 0.0, "fall": 0.0})
        for edge in ("rise", "fall"):
            pin[edge] = max(pin[edge], arc["capacitance"][edge])
    print(f"char: {name} {corner.name}: {runs} runs, {cpu:.1f} core-seconds")
    return {
        "cell": name,
        "corner": corner.name,
        "netlist": str(netlist),
        "grid": {"slews": list(settings.grid.slews), "loads": list(settings.grid.loads)},
        "max_step_ns": settings.max_step,
        "functions": {output: function.text for output, function in contents.functions.items()},
        "related_power": {pin: contents.rail(pin) for pin in list(contents.inputs) + list(contents.functions)},
        "leakage": leakage,
        "capacitance": capacitance,
        "arcs": results,
        "runs": runs,
        "cpu_seconds": cpu,
    }


def write(result: dict, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")


def read(path: Path) -> dict:
    if not path.is_file():
        raise arcs.CharacterisationError(f"{path}: no characterisation result")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise arcs.CharacterisationError(f"{path}: {error}") from None
