"""Liberty writer."""
from __future__ import annotations

import re
from pathlib import Path

from idle_swing import ROOT
from idle_swing.char import arcs, corners, logic

LIBRARY = "idle_swing"
SUPPLY_TYPES = {"VDD": "primary_power", "VINT": "primary_power", "VSS": "primary_ground"}

# Thresholds, % of each pin's own rail
DELAY_THRESHOLD = 50
SLEW_LOWER = 20
SLEW_UPPER = 80

# Give leakage in nW to 1 fW; a cell with no leakage path reads a few hundredths of a fW either side of 0
LEAKAGE_DIGITS = 6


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
        out += _cell(result, lef_folder, grid)
    out.append("}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out) + "\n")


def _cell(result: dict, lef_folder: Path, grid: dict) -> list[str]:
    cell = result["cell"]
    functions = {pin: logic.parse(text) for pin, text in result["functions"].items()}
    inputs = sorted({pin for f in functions.values() for pin in f.inputs})
    leakage = result["leakage"]
    if not leakage:
        raise LibertyError(f"{cell}: no leakage state")
    average = sum(entry["power_nw"] for entry in leakage) / len(leakage)
    out = [
        f"  cell ({cell}) {{",
        f"    area : {area(lef_folder / f'{cell}.lef', cell):g};",
        f"    cell_leakage_power : {_number(average, LEAKAGE_DIGITS)};",
    ]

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
            "    }",
        ]

    # Write the outputs with their arcs
    for output, function in sorted(functions.items()):
        out += [
            f"    pin ({output}) {{",
            "      direction : output;",
            f"      function : \"{function.text}\";",
            f"      related_power_pin : {result['related_power'][output]};",
            "      related_ground_pin : VSS;",
        ]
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
