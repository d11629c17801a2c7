"""Comparison tool tests."""
from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

import pytest

from idle_swing import compare
from idle_swing.char import corners
from idle_swing.compare import CompareError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "compare"
KIT_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_DEVICE = compare.DEVICES[2]
OWN_DEVICE = compare.DEVICES[1]


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", KIT_ROOT)


def slow():
    return corners.load()["slow_1p08V_3p00V_125C"]


# Figure parsing

def test_good_output_reads_each_figure():
    print("compare: a clean kit-cell run gives all six figures")
    figures = compare.parse_figures((CASES / "good.txt").read_text(), "good.txt")
    assert figures == {"tp_100f": 1.65155, "tp_1p": 4.20042, "p_100f": 35.6757, "p_1p": 235.994,
                       "iq_lo": 0.804882, "iq_hi": 1.80248}


@pytest.mark.parametrize("case, message", [
    ("missing_figure.txt", "no figure iq_hi in the output"),
    ("garbled_figure.txt", "figure p_1p is no number: 'p_1p = 235.9.94'"),
    ("nan_figure.txt", "figure iq_lo is not finite"),
    ("twice.txt", "figure tp_1p printed twice, 4.20042 and 3.91177"),
])
def test_bad_output_fails(case, message):
    print(f"compare: {case} fails")
    with pytest.raises(CompareError, match=re.escape(message)):
        compare.parse_figures((CASES / case).read_text(), case)


# Deck assembly

def test_own_deck_order():
    print("compare: title, header, schematic include, then the bench without its title")
    corner = slow()
    text = compare.deck(OWN_DEVICE, corner, compare.kit_netlist())
    bench = (ROOT / "benches" / "conv_ifsb_x1.sp").read_text()
    title, body = bench.split("\n", 1)
    header = corner.header()
    include = f".include {ROOT / 'cells' / 'ifsb_x1.spice'}\n"
    assert text == f"compare: ifsb_x1 on conv_ifsb_x1 at {corner.name}\n" + header + include + body
    assert title not in text
    assert "sg13g2_io.spi" not in text


def test_kit_deck_wraps_the_kit_cell():
    print("compare: the kit deck includes the kit netlist by path and holds the wrapper")
    corner = slow()
    netlist = compare.kit_netlist()
    text = compare.deck(KIT_DEVICE, corner, netlist)
    lines = text.splitlines()
    assert lines[0] == f"compare: sg13g2_LevelUp on conv_ifsb_x1 at {corner.name}"
    assert text.index(corner.header()) == len(lines[0]) + 1
    assert f".include {netlist}" in lines
    assert compare.WRAPPER in text
    assert text.index(f".include {netlist}") < text.index(compare.WRAPPER) < text.index("Va a 0 PWL")
    assert text.endswith((ROOT / "benches" / "conv_ifsb_x1.sp").read_text().split("\n", 1)[1])

    # Find only the wrapper's .subckt, not ours and no copy of the kit's
    assert [line for line in lines if line.lower().startswith(".subckt")] == [".subckt ifsb_x1 A X VDD VINT VSS"]
    assert "cells/ifsb_x1.spice" not in text
    kit_text = netlist.read_text()
    block = re.search(r"^\.subckt sg13g2_LevelUp .*?^\.ends", kit_text, re.MULTILINE | re.DOTALL).group(0)
    assert not [line for line in block.splitlines() if line.strip() and line in lines]


# Wrapper ports

# Connect each kit port to the wrapper port of the same supply or signal, by name
CONNECTIONS = {"i": "A", "o": "X", "iovdd": "VDD", "vdd": "VINT", "vss": "VSS"}


def connections(wrapper: str, ports: list[str]) -> dict[str, str]:
    """Kit port -> wrapper net, from the wrapper's instance line and the kit cell's port order."""
    instances = [line.split() for line in wrapper.splitlines() if line.startswith("Xlevelup ")]
    assert len(instances) == 1
    assert instances[0][-1] == "sg13g2_LevelUp"
    return dict(zip([port.lower() for port in ports], instances[0][1:-1], strict=True))


def test_default_wrapper_follows_the_kit_netlist():
    print("compare: the default wrapper's instance line follows the kit's .subckt sg13g2_LevelUp line")
    netlist = compare.kit_netlist()
    assert str(netlist).startswith(KIT_ROOT)
    lines = re.findall(r"^\.subckt\s+sg13g2_LevelUp\s+(.*)$", netlist.read_text(), re.MULTILINE | re.IGNORECASE)
    assert len(lines) == 1
    ports = lines[0].split()
    print(f"compare: kit order {' '.join(ports)}")
    assert connections(compare.WRAPPER, ports) == CONNECTIONS
    assert ".subckt ifsb_x1 A X VDD VINT VSS" in compare.WRAPPER.splitlines()


@pytest.mark.parametrize("case", ["levelup_cdl_order.spice", "levelup_shuffled.spice"])
def test_wrapper_connects_ports_by_name(case):
    print(f"compare: {case} gives the same connections as the kit's order")
    source = CASES / case
    ports = compare.subckt_ports(source.read_text(), case)
    assert sorted(port.lower() for port in ports) == sorted(CONNECTIONS)
    wrapper = compare.wrapper(ports, case)
    assert connections(wrapper, ports) == CONNECTIONS

    # Differ from the default wrapper in the instance line only
    assert [line for line in wrapper.splitlines() if not line.startswith("Xlevelup ")] == \
        [line for line in compare.WRAPPER.splitlines() if not line.startswith("Xlevelup ")]


def test_shuffled_ports_read_across_the_continuation_line():
    ports = compare.subckt_ports((CASES / "levelup_shuffled.spice").read_text(), "levelup_shuffled.spice")
    assert ports == ["VSS", "O", "I", "vdd", "IOVDD"]
    wrapper = compare.wrapper(ports, "levelup_shuffled.spice")
    assert "Xlevelup VSS X A VINT VDD sg13g2_LevelUp" in wrapper.splitlines()


def test_cdl_order_differs_from_the_kit_order():
    print("compare: the extracted CDL order needs its own instance line")
    ports = compare.subckt_ports((CASES / "levelup_cdl_order.spice").read_text(), "levelup_cdl_order.spice")
    assert ports == ["i", "iovdd", "o", "vdd", "vss"]
    wrapper = compare.wrapper(ports, "levelup_cdl_order.spice")
    assert "Xlevelup A VDD X VINT VSS sg13g2_LevelUp" in wrapper.splitlines()
    assert wrapper != compare.WRAPPER


@pytest.mark.parametrize("case, message", [
    ("levelup_missing_port.spice", "sg13g2_LevelUp has no port vdd"),
    ("levelup_unknown_port.spice", "sg13g2_LevelUp has unknown port sub; expected i o iovdd vdd vss"),
    ("levelup_repeated_port.spice", "sg13g2_LevelUp lists port i twice"),
    ("levelup_twice.spice", ".subckt sg13g2_LevelUp appears 2 times"),
    ("no_levelup.spi", "no .subckt sg13g2_LevelUp"),
])
def test_bad_kit_ports_fail(case, message):
    print(f"compare: {case} fails")
    with pytest.raises(CompareError, match=re.escape(f"{CASES / case}: {message}")):
        compare.given_netlist(CASES / case)


def test_given_deck_includes_the_given_netlist():
    print("compare: the kit deck includes the given netlist with the wrapper built from it")
    corner = slow()
    path, wrapper = compare.given_netlist(CASES / "levelup_cdl_order.spice")
    assert path == CASES / "levelup_cdl_order.spice"
    text = compare.deck(KIT_DEVICE, corner, path, wrapper)
    lines = text.splitlines()
    assert f".include {path}" in lines
    assert wrapper in text and compare.WRAPPER not in text
    assert "sg13g2_io.spi" not in text
    assert text.index(f".include {path}") < text.index(wrapper) < text.index("Va a 0 PWL")


# Table writer

def table_cells(text: str) -> dict[tuple[str, str, str], str]:
    """(corner, cell, column) -> printed value, from every table of the page."""
    cells, corner, columns = {}, None, []
    for line in text.splitlines():
        if line.startswith("## "):
            corner = line[3:]
        elif line.startswith("| cell |"):
            columns = [part.strip() for part in line.strip("|").split("|")][1:]
        elif line.startswith("| `"):
            parts = [part.strip() for part in line.strip("|").split("|")]
            for column, value in zip(columns, parts[1:], strict=True):
                cells[(corner, parts[0].strip("`"), column)] = value
    return cells


def made_up(marks: dict[tuple[str, str, str], float]) -> dict[tuple[str, str], dict[str, float]]:
    figures = {(corner.name, device.name): {name: 1.0 for name in compare.FIGURES}
               for corner in corners.load().values() for device in compare.DEVICES}
    for (corner, device, name), value in marks.items():
        figures[(corner, device)][name] = value
    return figures


@pytest.mark.parametrize("corner, device, figure, column, value, printed", [
    ("slow_1p08V_3p00V_125C", "ifsb_x1", "p_1p", "power at 1 pF (µW)", 777.74, "777.7"),
    ("typ_1p20V_3p30V_25C", "sg13g2_LevelUp", "iq_lo", "static current, A low (nA)", 0.001234, "0.00123"),
    ("typ_1p20V_3p30V_25C", "ifsi_x1", "tp_100f", "delay at 100 fF (ns)", 0.84915, "0.849"),
    ("slow_1p08V_3p00V_125C", "sg13g2_LevelUp", "iq_hi", "static current, A high (nA)", 1.80248, "1.80"),
])
def test_value_lands_in_its_row_and_column(corner, device, figure, column, value, printed):
    print(f"compare: {device} {figure} at {corner} lands under '{column}'")
    listed = list(corners.load().values())
    cells = table_cells(compare.page(listed, made_up({(corner, device, figure): value}), 6))
    assert len(cells) == len(listed) * len(compare.DEVICES) * len(compare.COLUMNS)
    assert cells[(corner, device, column)] == printed
    assert [key for key, text in cells.items() if text == printed] == [(corner, device, column)]


@pytest.mark.parametrize("value, printed", [
    (0.000847454, "0.000847"), (0.0012045, "0.00120"), (1.80248, "1.80"), (123.4, "123"), (1234.5, "1234"),
    (0.0, "0"),
])
def test_static_current_three_significant_digits(value, printed):
    assert compare.significant(value) == printed


def test_page_names_generator_runs_and_lift():
    text = compare.page(list(corners.load().values()), made_up({}), 6)
    assert text.splitlines()[0].startswith("Generated by `python -m idle_swing.compare`")
    assert "6 ngspice runs" in text
    assert "island lift is not reported for `sg13g2_LevelUp`" in text
    assert "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi" in text
    assert KIT_ROOT not in text


# Missing kit netlist

def kit_tree(tmp_path: Path, netlist: Path | None) -> Path:
    (tmp_path / "pdk" / "ihp-sg13g2").mkdir(parents=True)
    if netlist is not None:
        target = tmp_path / "pdk" / compare.KIT_NETLIST
        target.parent.mkdir(parents=True)
        shutil.copyfile(netlist, target)
    return tmp_path / "pdk"


@pytest.mark.parametrize("layout, message", [
    ("empty", "cannot simulate sg13g2_LevelUp: {root}/ihp-sg13g2: the kit is not installed"),
    ("kit without netlist", "cannot simulate sg13g2_LevelUp: no kit netlist {root}/ihp-sg13g2/libs.ref"),
    ("netlist without cell", "has no .subckt sg13g2_LevelUp"),
])
def test_missing_kit_netlist_fails_and_writes_nothing(layout, message, tmp_path, monkeypatch, capsys):
    print(f"compare: {layout} fails before any run")
    if layout == "empty":
        root = tmp_path / "pdk"
        root.mkdir()
    else:
        root = kit_tree(tmp_path, CASES / "no_levelup.spi" if layout == "netlist without cell" else None)
    monkeypatch.setenv("PDK_ROOT", str(root))
    out = tmp_path / "out"
    assert compare.main(["--out", str(out)]) == 1
    assert message.format(root=root) in capsys.readouterr().err
    assert not out.exists()


# Run handling, with stand-in outputs in place of ngspice

def stand_in(deck_text: str, folder: Path) -> tuple[str, float]:
    return (CASES / "good.txt").read_text(), 0.0


def stand_in_one_short(deck_text: str, folder: Path) -> tuple[str, float]:
    title = deck_text.split("\n", 1)[0]
    short = title == "compare: sg13g2_LevelUp on conv_ifsb_x1 at typ_1p20V_3p30V_25C"
    return (CASES / ("missing_figure.txt" if short else "good.txt")).read_text(), 0.0


def test_page_written_once_every_run_passes_and_same_on_rerun(tmp_path, monkeypatch):
    monkeypatch.setattr(compare, "simulate", stand_in)
    out = tmp_path / "out"
    assert compare.main(["--out", str(out)]) == 0
    first = (out / "compare.md").read_bytes()
    assert compare.main(["--out", str(out)]) == 0
    assert (out / "compare.md").read_bytes() == first
    assert not (out / "compare.md.part").exists()


def stand_in_keeping_deck(deck_text: str, folder: Path) -> tuple[str, float]:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck_text)
    return (CASES / "good.txt").read_text(), 0.0


def test_given_netlist_page_names_its_source(tmp_path, monkeypatch):
    print("compare: --kit-netlist runs the kit cell from the given netlist and says so on the page")
    monkeypatch.setattr(compare, "simulate", stand_in_keeping_deck)
    given = tmp_path / "levelup.spice"
    shutil.copyfile(CASES / "levelup_cdl_order.spice", given)
    out = tmp_path / "out"
    assert compare.main(["--kit-netlist", str(given), "--out", str(out)]) == 0
    text = (out / "compare.md").read_text()
    assert text.splitlines()[0].startswith(f"Generated by `python -m idle_swing.compare --kit-netlist {given}`")
    assert f"# Converters beside the kit's level shifter from `{given}`" in text.splitlines()
    assert f"`sg13g2_LevelUp` comes from `{given}`, given with `--kit-netlist`" in text
    assert "make kit-extract" not in text
    for corner in corners.load():
        kit_deck = (out / "runs" / corner / "sg13g2_LevelUp" / "deck.sp").read_text()
        assert f".include {given}" in kit_deck.splitlines()
        assert "Xlevelup A VDD X VINT VSS sg13g2_LevelUp" in kit_deck.splitlines()
        assert "sg13g2_io.spi" not in kit_deck
        own_deck = (out / "runs" / corner / "ifsb_x1" / "deck.sp").read_text()
        assert f".include {ROOT / 'cells' / 'ifsb_x1.spice'}" in own_deck.splitlines()


def test_extracted_page_names_the_extraction():
    print("compare: the page for the extracted netlist names make kit-extract and signoff extract")
    text = compare.page(list(corners.load().values()), made_up({}), 6, compare.EXTRACTED)
    assert text.splitlines()[0].startswith(
        "Generated by `python -m idle_swing.compare --kit-netlist build/extracted/kit/sg13g2_LevelUp.spice`")
    assert "`make kit-extract` writes that netlist from the kit's GDS with `signoff extract`." in text
    assert "`sg13g2_LevelUp` comes from `$PDK_ROOT" not in text
    assert str(ROOT) not in text
    default = compare.page(list(corners.load().values()), made_up({}), 6)
    assert "--kit-netlist" not in default and "signoff extract" not in default


@pytest.mark.parametrize("case, message", [
    ("levelup_unknown_port.spice", "has unknown port sub"),
    ("absent.spice", "cannot simulate sg13g2_LevelUp: no netlist"),
])
def test_bad_given_netlist_fails_and_writes_nothing(case, message, tmp_path, monkeypatch, capsys):
    print(f"compare: --kit-netlist {case} fails before any run")
    monkeypatch.setattr(compare, "simulate", stand_in)
    out = tmp_path / "out"
    assert compare.main(["--kit-netlist", str(CASES / case), "--out", str(out)]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_one_bad_run_writes_no_page(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(compare, "simulate", stand_in_one_short)
    out = tmp_path / "out"
    assert compare.main(["--out", str(out)]) == 1
    assert "no figure iq_hi" in capsys.readouterr().err
    assert not (out / "compare.md").exists()
