"""Port direction tests."""
from __future__ import annotations

import os
import shutil

import pytest

from idle_swing import ROOT, cli
from idle_swing.draw.canvas import DrawError

CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "directions"
SIGNALS = ["A", "Y", "VDD", "VINT", "VSS"]


def read(case: str, ports: list[str] = SIGNALS) -> dict[str, str]:
    found = cli.directions(CASES / f"{case}.v", ports)
    print(f"directions: {case}.v gives {found}")
    return found


def refused(case: str, ports: list[str] = SIGNALS) -> str:
    with pytest.raises(DrawError) as error:
        cli.directions(CASES / f"{case}.v", ports)
    message = str(error.value)
    print(f"directions: {case}.v refused: {message}")
    assert str(CASES / f"{case}.v") in message
    return message


# Both header styles and comments ------------------------------------------------------------

def test_ansi_header():
    assert read("ansi") == {"A": "INPUT", "Y": "OUTPUT", "Z": "INOUT"}


def test_older_header():
    assert read("older") == {"A": "INPUT", "Y": "OUTPUT", "Z": "INOUT"}


def test_block_comments_do_not_count():
    assert read("block_comment") == {"A": "INPUT", "Y": "OUTPUT"}


def test_supplies_need_no_direction_whatever_their_case():
    assert read("ansi", ["A", "Y", "vdd", "Vint", "VSS"]) == {"A": "INPUT", "Y": "OUTPUT", "Z": "INOUT"}


# Missing and garbled models -----------------------------------------------------------------

def test_a_port_without_a_direction_fails():
    assert "module port `\\Y'" in refused("no_direction")


def test_a_schematic_port_missing_from_the_model_fails():
    assert refused("without_y").endswith("no direction for Y")


def test_signal_names_keep_their_case():
    assert refused("ansi", ["a", "Y"]).endswith("no direction for a")


def test_a_garbled_model_fails():
    assert "yosys cannot read the model" in refused("garbled")


def test_an_empty_model_fails():
    assert "it holds none" in refused("empty")


def test_a_module_of_another_name_fails():
    assert "it holds nokit_cell" in refused("other_name")


def test_a_second_module_fails():
    assert "it holds two_modules, two_modules_spare" in refused("two_modules")


def test_a_missing_model_fails():
    assert "no Verilog model" in refused("nokit_cell")


# Yosys itself -------------------------------------------------------------------------------

def test_a_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert "yosys is not on PATH" in refused("ansi")


def test_a_yosys_past_its_time_fails(tmp_path, monkeypatch):
    # Put a yosys that sleeps 30 s first on PATH, allow it 1 s
    shutil.copy(CASES / "slow_yosys.sh", tmp_path / "yosys")
    (tmp_path / "yosys").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(cli, "YOSYS_TIMEOUT_S", 1.0)
    assert "yosys took longer than 1 s" in refused("ansi")


# The library's models -----------------------------------------------------------------------

@pytest.mark.parametrize("cell, pins", [
    ("hv_inv_x1", {"A": ("INPUT", "SIGNAL"), "Y": ("OUTPUT", "SIGNAL"), "VDD": ("INOUT", "POWER"),
                   "VINT": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}),
    ("hv_tiehi", {"L_HI": ("OUTPUT", "SIGNAL"), "VDD": ("INOUT", "POWER"), "VINT": ("INOUT", "POWER"),
                  "VSS": ("INOUT", "GROUND")}),
    ("hv_tielo", {"L_LO": ("OUTPUT", "SIGNAL"), "VDD": ("INOUT", "POWER"), "VINT": ("INOUT", "POWER"),
                  "VSS": ("INOUT", "GROUND")}),
    ("hv_fill_1", {"VDD": ("INOUT", "POWER"), "VINT": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}),
])
def test_lef_pins_of_the_library(cell, pins):
    found = cli.lef_pins(cell, CELLS)
    print(f"directions: {cell} pins {found}")
    assert list(found.items()) == list(pins.items())


def test_lef_pins_spell_a_lower_case_supply_as_the_row():
    found = cli.lef_pins("hv_inv_x1", ROOT / "tests" / "cases" / "cells" / "lower_vdd")
    print(f"directions: lower_vdd pins {found}")
    assert list(found.items()) == list(cli.lef_pins("hv_inv_x1", CELLS).items())
