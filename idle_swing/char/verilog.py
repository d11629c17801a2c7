"""Verilog specify writer."""
from __future__ import annotations

import re
from pathlib import Path

from idle_swing.char import libread

GENERATED = "// specify block written by idle_swing.char.verilog from"
_SPECIFY = re.compile(r"\n[ \t]*specify\b.*?\bendspecify[ \t]*", re.DOTALL)


class VerilogError(RuntimeError):
    """A model that cannot take its delays."""


def middle_point(timing: libread.Group, key: str) -> float:
    """The table's value at its middle index point."""
    table = timing.table(key)
    return table.values[len(table.index_1) // 2][len(table.index_2) // 2]


def specify(cell: libread.Group) -> list[str]:
    """Path delays of every arc, (rise, fall) of the output, ns."""
    lines = []
    for pin in cell.groups("pin"):
        for timing in pin.groups("timing"):
            related = timing.attribute("related_pin")
            rise, fall = middle_point(timing, "cell_rise"), middle_point(timing, "cell_fall")
            lines.append(f"    ({related} => {pin.name}) = ({rise:.3f}, {fall:.3f});")
    return lines


def rewrite(text: str, source: str, cell: libread.Group | None, point: str) -> str:
    """The model with its old specify block and header line replaced."""
    text = "\n".join(line for line in text.splitlines() if not line.startswith(GENERATED)) + "\n"
    text = _SPECIFY.sub("", text)
    paths = specify(cell) if cell is not None else []
    if not paths:
        return text

    # Put the header under the title line and the block before endmodule
    if text.count("endmodule") != 1:
        raise VerilogError("the model must hold exactly one module")
    title, _, rest = text.partition("\n")
    header = f"{GENERATED} {source}, {point}"
    block = "\n  specify\n" + "\n".join(paths) + "\n  endspecify\n"
    body = rest.replace("endmodule", block.lstrip("\n") + "endmodule", 1)
    return f"{title}\n{header}\n{body}"


def write_all(lib: Path, cells: list[str], source_folder: Path, out_folder: Path) -> list[Path]:
    """Every model of the source folder, with delays for the cells that have arcs."""
    library = libread.read(lib)
    grid = library.group("lu_table_template", "delay_template")
    slews, loads = grid.floats("index_1"), grid.floats("index_2")
    point = f"input transition {slews[len(slews) // 2]:g} ns, load {loads[len(loads) // 2]:g} pF"
    source = f"lib/{lib.name}"
    out_folder.mkdir(parents=True, exist_ok=True)
    written = []
    for path in sorted(source_folder.glob("*.v")):
        cell = library.group("cell", path.stem) if path.stem in cells else None
        out = out_folder / path.name
        out.write_text(rewrite(path.read_text(), source, cell, point))
        written.append(out)
    missing = [name for name in cells if not (source_folder / f"{name}.v").is_file()]
    if missing:
        raise VerilogError(f"no model for {', '.join(missing)} in {source_folder}")
    return written
