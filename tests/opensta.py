"""OpenSTA reader for the tests."""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path


def liberty_lines(path: Path, folder: Path) -> tuple[int, list[str]]:
    """OpenSTA's exit code and output lines after reading `path` and listing its cells as `CELL name`."""
    executable = shutil.which("sta")
    assert executable, "sta is not on PATH"
    script = folder / "read.tcl"
    script.write_text(f"read_liberty {path}\nforeach cell [get_lib_cells */*] {{ puts \"CELL [get_name $cell]\" }}\nexit\n")
    result = subprocess.run([executable, "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, (result.stdout + result.stderr).splitlines()
