"""Liberty writer."""
from __future__ import annotations

import re
from pathlib import Path

from idle_swing import ROOT
from idle_swing.char import arcs, corners, libread, logic

LIBRARY = "idle_swing"
SUPPLY_TYPES = {"VDD": "primary_power", "VINT": "primary_power", "VSS": "primary_ground"}

# Thresholds, % of each pin's own rail
DELAY_THRESHOLD = 50
SLEW_LOWER = 20
SLEW_UPPER = 80

# Give leakage in nW to 1 fW; a cell with no leakage path reads a few hundredths of a fW either side of 0
LEAKAGE_DIGITS = 6

# Give the level shifters' rails the ranges that the locked rows cover, in V
# V_int runs from 0.9 V (the rows at V_int = 0.9 V) to 1.2 V (the typical corner)
# V_ext runs from 3.0 V (the slow corner) to 3.6 V (the wide rows)
VOLTAGE_RANGES = {"VINT": (0.9, 1.2), "VDD": (3.0, 3.6)}


class LibertyError(RuntimeError):
    """A Liberty file that cannot be written from the results at hand."""


def area(lef: Path, cell: str) -> float:
    """Cell area in µm² from the SIZE line of its LEF."""
    if not lef.is_file():
        raise LibertyError(f"{lef}: no LEF for {cell}")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", lef.read_text(), re.MULTILINE)
    if not match:
        raise LibertyError(f"{lef}: no SIZE line")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def _number(value: float, digits: int = 5) -> str:
    text = f"{value:.{digits}f}"
    return "0.0" if float(text) == 0 else text


def _values(table: list[list[float]], indent: str) -> str:
    rows = [", ".join(_number(value) for value in row) for row in table]
    joined = f'", \\\n{indent}  "'.join(rows)
    return f'{indent}values ( \\\n{indent}  "{joined}" \\\n{indent});'


def _index(values: list[float]) -> str:
    return '"' + ", ".join(f"{value:g}" for value in values) + '"'


def _grid_of(results: list[dict]) -> dict:
    """The one grid shared by all results."""
    grids = {(tuple(r["grid"]["slews"]), tuple(r["grid"]["loads"])) for r in results if r["arcs"]}
    if len(grids) > 1:
        raise LibertyError("results were made on different grids; characterise them again")
    if not grids:
        settings, _ = arcs.load_contents()
        return {"slews": list(settings.grid.slews), "loads": list(settings.grid.loads)}
    slews, loads = grids.pop()
    return {"slews": list(slews), "loads": list(loads)}


def write(corner_name: str, results: list[dict], lef_folder: Path, path: Path) -> None:
    """One library at one corner from the cells' results."""
    corner = corners.get(corner_name)
    wrong = [r["cell"] for r in results if r["corner"] != corner.name]
    if wrong:
        raise LibertyError(f"results of {', '.join(wrong)} are not at {corner.name}")
    grid = _grid_of(results)
    steps = sorted({r["max_step_ns"] for r in results})
    name = f"{LIBRARY}_{corner.name}"
    out: list[str] = [
        f"/* {name}: written by idle_swing.char.liberty from ngspice runs on the netlists of signoff extract.",
        f"   Input ramps are straight; thresholds {DELAY_THRESHOLD} % (delay) and {SLEW_LOWER} to {SLEW_UPPER} % (slew) of each pin's rail.",
        f"   Largest transient step {', '.join(f'{s * 1000:g}' for s in steps)} ps. Energies exclude leakage and the load's CV^2.",
        f"   Leakage is given to 1 fW. */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  technology (cmos);",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1mA\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  leakage_power_unit : \"1nW\";",
        "  capacitive_load_unit (1, pf);",
        f"  nom_process : 1;",
        f"  nom_voltage : {corner.vdd:g};",
        f"  nom_temperature : {corner.temp:g};",
        f"  operating_conditions ({corner.name}) {{",
        f"    process : 1;",
        f"    voltage : {corner.vdd:g};",
        f"    temperature : {corner.temp:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
    ]
    for supply in SUPPLY_TYPES:
        out.append(f"  voltage_map ({supply}, {corner.rail(supply):g});")
    for edge in ("rise", "fall"):
        out += [
            f"  input_threshold_pct_{edge} : {DELAY_THRESHOLD};",
            f"  output_threshold_pct_{edge} : {DELAY_THRESHOLD};",
            f"  slew_lower_threshold_pct_{edge} : {SLEW_LOWER};",
            f"  slew_upper_threshold_pct_{edge} : {SLEW_UPPER};",
        ]
    out += [
        "  slew_derate_from_library : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_leakage_power_density : 0;",
        f"  default_max_transition : {max(grid['slews']):g};",
        "  lu_table_template (delay_template) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_index(grid['slews'])});",
        f"    index_2 ({_index(grid['loads'])});",
        "  }",
        "  power_lut_template (energy_template) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_index(grid['slews'])});",
        f"    index_2 ({_index(grid['loads'])});",
        "  }",
    ]
    for result in sorted(results, key=lambda r: r["cell"]):
        out += _cell(result, lef_folder, grid, corner)
    out.append("}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out) + "\n")


def level_shift(result: dict, corner: corners.Corner) -> tuple[str, str] | None:
    """(input rail, output rail) of a cell whose inputs and outputs have different related rails; None for others."""
    cell = result["cell"]
    functions = {pin: logic.parse(text) for pin, text in result["functions"].items()}
    inputs = sorted({pin for f in functions.values() for pin in f.inputs})
    related = result.get("related_power", {})
    missing = [pin for pin in inputs + sorted(functions) if pin not in related]
    if missing:
        raise LibertyError(f"{cell}: no related power for {', '.join(missing)}")
    input_rails = {related[pin] for pin in inputs}
    output_rails = {related[pin] for pin in functions}
    if not inputs or (input_rails == output_rails and len(input_rails) == 1):
        return None

    # Refuse a cell whose inputs or outputs lie on more than one rail
    if len(input_rails) != 1 or len(output_rails) != 1:
        raise LibertyError(f"{cell}: inputs on {', '.join(sorted(input_rails))} and outputs on "
                           f"{', '.join(sorted(output_rails))}; a level shifter takes one rail for each")
    rails = (input_rails.pop(), output_rails.pop())

    # Require each rail at this corner inside its stated range
    for rail in rails:
        if rail not in VOLTAGE_RANGES:
            raise LibertyError(f"{cell}: no voltage range for {rail}")
        low, high = VOLTAGE_RANGES[rail]
        volts = corner.rail(rail)
        if not low <= volts <= high:
            raise LibertyError(f"{cell}: {rail} is {volts:g} V at {corner.name}, outside its range {low:g} V to {high:g} V")
    if corner.rail(rails[0]) == corner.rail(rails[1]):
        raise LibertyError(f"{cell}: {rails[0]} and {rails[1]} are both {corner.rail(rails[0]):g} V at {corner.name}")
    return rails


def _range(rail: str) -> str:
    low, high = VOLTAGE_RANGES[rail]
    return f"({low:g}, {high:g})"


def _cell(result: dict, lef_folder: Path, grid: dict, corner: corners.Corner) -> list[str]:
    cell = result["cell"]
    functions = {pin: logic.parse(text) for pin, text in result["functions"].items()}
    inputs = sorted({pin for f in functions.values() for pin in f.inputs})
    leakage = result["leakage"]
    if not leakage:
        raise LibertyError(f"{cell}: no leakage state")
    average = sum(entry["power_nw"] for entry in leakage) / len(leakage)
    shift = level_shift(result, corner)
    out = [
        f"  cell ({cell}) {{",
        f"    area : {area(lef_folder / f'{cell}.lef', cell):g};",
        f"    cell_leakage_power : {_number(average, LEAKAGE_DIGITS)};",
    ]

    # Mark a level shifter, low to high where its input rail is the lower
    if shift:
        kind = "LH" if corner.rail(shift[0]) < corner.rail(shift[1]) else "HL"
        out += ["    is_level_shifter : true;", f"    level_shifter_type : {kind};"]

    # Write leakage per input state
    for entry in leakage:
        out.append("    leakage_power () {")
        if entry["state"]:
            out.append(f"      when : \"{logic.when(entry['state'])}\";")
        out += [f"      value : {_number(entry['power_nw'], LEAKAGE_DIGITS)};", "    }"]

    # Write the supplies
    for supply, kind in SUPPLY_TYPES.items():
        out += [f"    pg_pin ({supply}) {{", f"      voltage_name : {supply};", f"      pg_type : {kind};", "    }"]

    # Write the inputs
    for pin in inputs:
        caps = result["capacitance"].get(pin)
        if caps is None:
            raise LibertyError(f"{cell}: no capacitance for input {pin}")
        out += [
            f"    pin ({pin}) {{",
            "      direction : input;",
            f"      related_power_pin : {result['related_power'][pin]};",
            "      related_ground_pin : VSS;",
            f"      capacitance : {(caps['rise'] + caps['fall']) / 2:.6f};",
            f"      rise_capacitance : {caps['rise']:.6f};",
            f"      fall_capacitance : {caps['fall']:.6f};",
        ]
        if shift:
            out += ["      level_shifter_data_pin : true;", f"      input_voltage_range {_range(shift[0])};"]
        out.append("    }")

    # Write the outputs with their arcs
    for output, function in sorted(functions.items()):
        out += [
            f"    pin ({output}) {{",
            "      direction : output;",
            f"      function : \"{function.text}\";",
            f"      related_power_pin : {result['related_power'][output]};",
            "      related_ground_pin : VSS;",
        ]
        if shift:
            out.append(f"      output_voltage_range {_range(shift[1])};")
        arcs_here = [arc for arc in result["arcs"] if arc["output"] == output]
        if function.inputs:
            out.append(f"      max_capacitance : {max(grid['loads']):g};")
        missing = [pin for pin in function.inputs if pin not in {arc["pin"] for arc in arcs_here}]
        if missing:
            raise LibertyError(f"{cell}: no arc from {', '.join(missing)} to {output}")
        for arc in sorted(arcs_here, key=lambda a: a["pin"]):
            out += _timing(arc)
        out.append("    }")
    out.append("  }")
    return out


def _timing(arc: dict) -> list[str]:
    out = ["      timing () {", f"        related_pin : \"{arc['pin']}\";", f"        timing_sense : {arc['sense']};",
           "        timing_type : combinational;"]
    if arc["when"]:
        out.append(f"        when : \"{arc['when']}\";")
    for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        out += [f"        {key} (delay_template) {{", _values(arc["tables"][key], "          "), "        }"]
    out += ["      }", "      internal_power () {", f"        related_pin : \"{arc['pin']}\";"]
    for key in ("rise_power", "fall_power"):
        out += [f"        {key} (energy_template) {{", _values(arc["tables"][key], "          "), "        }"]
    out.append("      }")
    return out


def level_shifter_faults(library: libread.Group, name: str) -> list[str]:
    """What the cell `name` of a library lacks as a level shifter; empty for a whole one."""
    cell = library.group("cell", name)
    words = library.complex.get("voltage_map", [])
    try:
        volts = {words[k]: float(words[k + 1]) for k in range(0, len(words) - 1, 2)}
    except ValueError:
        return [f"{name}: voltage_map {words} is not a list of names and volts"]
    faults = []

    # Require a pg_pin of each supply
    kinds = {group.name: group.attributes.get("pg_type") for group in cell.groups("pg_pin")}
    faults += [f"{name}: pg_pin {supply} is {kinds.get(supply) or 'missing'}, not {kind}"
               for supply, kind in SUPPLY_TYPES.items() if kinds.get(supply) != kind]

    # Require the cell's attributes
    if cell.attributes.get("is_level_shifter") != "true":
        faults.append(f"{name}: is_level_shifter is {cell.attributes.get('is_level_shifter', 'missing')}, not true")

    # Require each pin's rail and voltage range, which must hold the rail's voltage
    rails: dict[str, set[str]] = {"input": set(), "output": set()}
    for pin in cell.groups("pin"):
        direction = pin.attributes.get("direction")
        if direction not in rails:
            continue
        if direction == "input" and pin.attributes.get("level_shifter_data_pin") != "true":
            faults.append(f"{name}: input {pin.name} has no level_shifter_data_pin : true")
        rail = pin.attributes.get("related_power_pin")
        if rail not in volts:
            faults.append(f"{name}: {pin.name} has related_power_pin {rail or 'missing'}, which has no voltage_map")
            continue
        rails[direction].add(rail)
        key = f"{direction}_voltage_range"
        try:
            low, high = pin.floats(key)
        except (libread.LibertyReadError, ValueError):
            faults.append(f"{name}: {pin.name} has no {key} of two numbers")
            continue
        if not low <= volts[rail] <= high:
            faults.append(f"{name}: {pin.name} has {key} ({low:g}, {high:g}), which leaves out {rail} at {volts[rail]:g} V")

    # Require one rail each side, and the type that their voltages give
    if len(rails["input"]) != 1 or len(rails["output"]) != 1 or rails["input"] == rails["output"]:
        faults.append(f"{name}: inputs on {sorted(rails['input'])} and outputs on {sorted(rails['output'])}, "
                      "not one rail each side")
    else:
        input_volts, output_volts = volts[next(iter(rails["input"]))], volts[next(iter(rails["output"]))]
        wanted = "LH" if input_volts < output_volts else "HL" if input_volts > output_volts else None
        if wanted is None:
            faults.append(f"{name}: inputs and outputs are both at {input_volts:g} V")
        elif cell.attributes.get("level_shifter_type") != wanted:
            faults.append(f"{name}: level_shifter_type is {cell.attributes.get('level_shifter_type', 'missing')}, not {wanted}")
    return faults
