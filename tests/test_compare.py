"""Comparison tool tests."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from idle_swing import compare
from idle_swing.char import corners
from idle_swing.compare import CompareError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "compare"
EXTRACTED_CASES = CASES / "extracted"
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
    text = compare.deck(OWN_DEVICE, corner, ROOT / "cells" / "ifsb_x1.spice")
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
        compare.extracted_kit(CASES / case)


def test_extracted_kit_deck_includes_its_netlist():
    print("compare: the extracted kit deck includes its netlist with the wrapper built from it")
    corner = slow()
    path, wrapper = compare.extracted_kit(CASES / "levelup_cdl_order.spice")
    assert path == CASES / "levelup_cdl_order.spice"
    text = compare.deck(KIT_DEVICE, corner, path, wrapper)
    lines = text.splitlines()
    assert f".include {path}" in lines
    assert wrapper in text and compare.WRAPPER not in text
    assert "sg13g2_io.spi" not in text
    assert text.index(f".include {path}") < text.index(wrapper) < text.index("Va a 0 PWL")


# Table writer

def table_cells(text: str) -> dict[tuple[str, str, str, str], str]:
    """(corner, view heading, cell, column) -> printed value, from every figure table of the page."""
    cells, corner, view, columns = {}, None, None, []
    for line in text.splitlines():
        if line.startswith("## "):
            corner, view, columns = line[3:], None, []
        elif line.startswith("### "):
            view = line[4:]
        elif line.startswith("| cell |"):
            columns = [part.strip() for part in line.strip("|").split("|")][1:]
        elif line.startswith("| `") and view is not None:
            parts = [part.strip() for part in line.strip("|").split("|")]
            for column, value in zip(columns, parts[1:], strict=True):
                cells[(corner, view, parts[0].strip("`"), column)] = value
    return cells


def made_up(marks: dict[tuple[str, str, str, str], float]) -> dict[tuple[str, str, str], dict[str, float]]:
    figures = {(view, corner.name, device.name): {name: 1.0 for name in compare.FIGURES}
               for view, _ in compare.VIEWS for corner in corners.load().values() for device in compare.DEVICES}
    for (view, corner, device, name), value in marks.items():
        figures[(view, corner, device)][name] = value
    return figures


def default_sources() -> dict[tuple[str, str], tuple[Path, str]]:
    """The netlists of the default build, named without reading them."""
    found = {}
    for device in compare.DEVICES:
        found[(compare.AFTER, device.name)] = (compare.extracted_path(compare.EXTRACTED, device), "")
        before = compare.kit_netlist() if device.kit else ROOT / "cells" / f"{device.name}.spice"
        found[(compare.BEFORE, device.name)] = (before, "")
    return found


@pytest.mark.parametrize("view, corner, device, figure, column, value, printed", [
    ("extracted", "slow_1p08V_3p00V_125C", "ifsb_x1", "p_1p", "power at 1 pF (µW)", 777.74, "777.7"),
    ("schematic", "slow_1p08V_3p00V_125C", "ifsb_x1", "p_1p", "power at 1 pF (µW)", 777.74, "777.7"),
    ("extracted", "typ_1p20V_3p30V_25C", "sg13g2_LevelUp", "iq_lo", "static current, A low (nA)", 0.001234,
     "0.00123"),
    ("schematic", "typ_1p20V_3p30V_25C", "ifsi_x1", "tp_100f", "delay at 100 fF (ns)", 0.84915, "0.849"),
    ("extracted", "slow_1p08V_3p00V_125C", "sg13g2_LevelUp", "iq_hi", "static current, A high (nA)", 1.80248,
     "1.80"),
])
def test_value_lands_in_its_row_and_column(view, corner, device, figure, column, value, printed):
    print(f"compare: {device} {view} {figure} at {corner} lands under '{column}'")
    listed = list(corners.load().values())
    heading = dict(compare.VIEWS)[view]
    text = compare.page(listed, made_up({(view, corner, device, figure): value}), 12, default_sources())
    cells = table_cells(text)
    assert len(cells) == len(compare.VIEWS) * len(listed) * len(compare.DEVICES) * len(compare.COLUMNS)
    assert cells[(corner, heading, device, column)] == printed
    assert [key for key, text in cells.items() if text == printed] == [(corner, heading, device, column)]


def test_extracted_table_comes_first_in_each_corner():
    text = compare.page(list(corners.load().values()), made_up({}), 12, default_sources())
    for corner in corners.load():
        section = text.split(f"## {corner}\n", 1)[1].split("\n## ", 1)[0]
        assert section.index("### After extraction") < section.index("### Before extraction")


@pytest.mark.parametrize("value, printed", [
    (0.000847454, "0.000847"), (0.0012045, "0.00120"), (1.80248, "1.80"), (123.4, "123"), (1234.5, "1234"),
    (0.0, "0"),
])
def test_static_current_three_significant_digits(value, printed):
    assert compare.significant(value) == printed


def test_page_names_generator_runs_and_lift():
    text = compare.page(list(corners.load().values()), made_up({}), 12, default_sources())
    assert text.splitlines()[0].startswith("Generated by `python -m idle_swing.compare` from")
    assert "12 ngspice runs" in text
    assert "island lift is not reported for `sg13g2_LevelUp`" in text
    assert "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi" in text
    assert KIT_ROOT not in text


def test_default_page_names_the_extracted_netlists():
    print("compare: the page names each extracted netlist of the build and how make writes it")
    text = compare.page(list(corners.load().values()), made_up({}), 12, default_sources())
    lines = text.splitlines()
    assert "| `ifsi_x1` | `build/extracted/ifsi_x1.spice` | `cells/ifsi_x1.spice` |" in lines
    assert "| `ifsb_x1` | `build/extracted/ifsb_x1.spice` | `cells/ifsb_x1.spice` |" in lines
    assert ("| `sg13g2_LevelUp` | `build/extracted/kit/sg13g2_LevelUp.spice` | "
            "`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi` |") in lines
    assert "`signoff extract signoff/idle_swing.toml` extracts the converters" in text
    assert "`make kit-extract` extracts the kit cell from the kit's GDS" in text
    assert "--extracted" not in text
    assert str(ROOT) not in text


def test_make_compare_builds_each_extracted_netlist():
    print("compare: make compare lists each extracted netlist that the tool reads, and make has a rule for it")
    database = subprocess.run(["make", "-pnq", "build/compare/compare.md"], cwd=ROOT, capture_output=True,
                              text=True, timeout=120).stdout
    paragraphs = database.split("\n\n")
    rules = [part for part in paragraphs if part.startswith("build/compare/compare.md:")]
    assert len(rules) == 1
    prerequisites = rules[0].splitlines()[0].split(":", 1)[1].split("|")[0].split()
    for device in compare.DEVICES:
        target = compare.extracted_path(Path("build/extracted"), device).as_posix()
        assert target in prerequisites
        own = [part for part in paragraphs if part.startswith(f"{target}:") or f"\n{target}:" in part]
        print(f"compare: {target} has {len(own)} rule")
        assert len(own) == 1 and "#  recipe to execute" in own[0]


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
    assert compare.main(["--extracted", str(EXTRACTED_CASES), "--out", str(out)]) == 1
    assert message.format(root=root) in capsys.readouterr().err
    assert not out.exists()


# Run handling, with stand-in outputs in place of ngspice

def stand_in(deck_text: str, folder: Path) -> tuple[str, float]:
    return (CASES / "good.txt").read_text(), 0.0


def stand_in_one_short(deck_text: str, folder: Path) -> tuple[str, float]:
    title = deck_text.split("\n", 1)[0]
    short = title == "compare: sg13g2_LevelUp on conv_ifsb_x1 at typ_1p20V_3p30V_25C" and \
        f".include {EXTRACTED_CASES / 'kit' / 'sg13g2_LevelUp.spice'}" in deck_text.splitlines()
    return (CASES / ("missing_figure.txt" if short else "good.txt")).read_text(), 0.0


def test_page_written_once_every_run_passes_and_same_on_rerun(tmp_path, monkeypatch):
    monkeypatch.setattr(compare, "simulate", stand_in)
    out = tmp_path / "out"
    assert compare.main(["--extracted", str(EXTRACTED_CASES), "--out", str(out)]) == 0
    first = (out / "compare.md").read_bytes()
    assert compare.main(["--extracted", str(EXTRACTED_CASES), "--out", str(out)]) == 0
    assert (out / "compare.md").read_bytes() == first
    assert not (out / "compare.md.part").exists()


def stand_in_keeping_deck(deck_text: str, folder: Path) -> tuple[str, float]:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck_text)
    return (CASES / "good.txt").read_text(), 0.0


def copy_extracted(tmp_path: Path) -> Path:
    folder = tmp_path / "extracted"
    shutil.copytree(EXTRACTED_CASES, folder)
    return folder


def test_page_names_the_extracted_netlists_and_runs_them(tmp_path, monkeypatch, capsys):
    print("compare: --extracted runs every cell from the given folder and from its schematic, "
          "and the page names both")
    monkeypatch.setattr(compare, "simulate", stand_in_keeping_deck)
    folder = copy_extracted(tmp_path)
    out = tmp_path / "out"
    assert compare.main(["--extracted", str(folder), "--out", str(out)]) == 0
    assert "compare: 12 runs, 3 cells on 2 netlists at 2 corners" in capsys.readouterr().out
    text = (out / "compare.md").read_text()
    lines = text.splitlines()
    assert lines[0].startswith(f"Generated by `python -m idle_swing.compare --extracted {folder}` from")
    assert f"| `ifsi_x1` | `{folder}/ifsi_x1.spice` | `cells/ifsi_x1.spice` |" in lines
    assert f"| `ifsb_x1` | `{folder}/ifsb_x1.spice` | `cells/ifsb_x1.spice` |" in lines
    assert f"| `sg13g2_LevelUp` | `{folder}/kit/sg13g2_LevelUp.spice` | " \
        "`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi` |" in lines
    assert f"The extracted netlists come from `{folder}`, given with `--extracted`." in text
    assert "make kit-extract" not in text
    assert "12 ngspice runs" in text

    # Check each deck includes the netlist of its view, and the kit decks the wrapper built for it
    for corner in corners.load():
        for device in ("ifsi_x1", "ifsb_x1"):
            after = (out / "runs" / "extracted" / corner / device / "deck.sp").read_text().splitlines()
            before = (out / "runs" / "schematic" / corner / device / "deck.sp").read_text().splitlines()
            assert f".include {folder / f'{device}.spice'}" in after
            assert f".include {ROOT / 'cells' / f'{device}.spice'}" in before
            assert not [line for line in after if "cells/" in line]
        after = (out / "runs" / "extracted" / corner / "sg13g2_LevelUp" / "deck.sp").read_text()
        before = (out / "runs" / "schematic" / corner / "sg13g2_LevelUp" / "deck.sp").read_text()
        assert f".include {folder / 'kit' / 'sg13g2_LevelUp.spice'}" in after.splitlines()
        assert "Xlevelup A VDD X VINT VSS sg13g2_LevelUp" in after.splitlines()
        assert "sg13g2_io.spi" not in after
        assert f".include {compare.kit_netlist()}" in before.splitlines()
        assert compare.WRAPPER in before


@pytest.mark.parametrize("missing, message", [
    ("ifsi_x1.spice", "cannot simulate ifsi_x1 after extraction: no netlist {folder}/ifsi_x1.spice"),
    ("ifsb_x1.spice", "cannot simulate ifsb_x1 after extraction: no netlist {folder}/ifsb_x1.spice"),
    ("kit/sg13g2_LevelUp.spice",
     "cannot simulate sg13g2_LevelUp after extraction: no netlist {folder}/kit/sg13g2_LevelUp.spice"),
])
def test_missing_extracted_netlist_fails_and_writes_nothing(missing, message, tmp_path, monkeypatch, capsys):
    print(f"compare: no {missing} fails before any run")
    monkeypatch.setattr(compare, "simulate", stand_in)
    folder = copy_extracted(tmp_path)
    (folder / missing).unlink()
    out = tmp_path / "out"
    assert compare.main(["--extracted", str(folder), "--out", str(out)]) == 1
    assert message.format(folder=folder) in capsys.readouterr().err
    assert not out.exists()


def test_missing_schematic_fails_and_writes_nothing(tmp_path, monkeypatch, capsys):
    print("compare: no schematic of ifsb_x1 fails before any run")
    monkeypatch.setattr(compare, "simulate", stand_in)
    cells = tmp_path / "cells"
    cells.mkdir()
    shutil.copyfile(ROOT / "cells" / "ifsi_x1.spice", cells / "ifsi_x1.spice")
    monkeypatch.setattr(compare, "CELLS", cells)
    out = tmp_path / "out"
    assert compare.main(["--extracted", str(EXTRACTED_CASES), "--out", str(out)]) == 1
    assert f"cannot simulate ifsb_x1 before extraction: no netlist {cells}/ifsb_x1.spice" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("case, target, message", [
    ("ifsb_x1_swapped_supplies.spice", "ifsb_x1.spice",
     "{folder}/ifsb_x1.spice: .subckt ifsb_x1 has ports A X VINT VDD VSS, its schematic A X VDD VINT VSS"),
    ("ifsb_x1_cut_short.spice", "ifsb_x1.spice", "{folder}/ifsb_x1.spice: no .subckt ifsb_x1"),
    ("levelup_twice.spice", "kit/sg13g2_LevelUp.spice",
     "{folder}/kit/sg13g2_LevelUp.spice: .subckt sg13g2_LevelUp appears 2 times"),
    ("levelup_unknown_port.spice", "kit/sg13g2_LevelUp.spice",
     "{folder}/kit/sg13g2_LevelUp.spice: sg13g2_LevelUp has unknown port sub"),
])
def test_garbled_extracted_netlist_fails_and_writes_nothing(case, target, message, tmp_path, monkeypatch, capsys):
    print(f"compare: {case} as {target} fails before any run")
    monkeypatch.setattr(compare, "simulate", stand_in)
    folder = copy_extracted(tmp_path)
    shutil.copyfile(CASES / case, folder / target)
    out = tmp_path / "out"
    assert compare.main(["--extracted", str(folder), "--out", str(out)]) == 1
    assert message.format(folder=folder) in capsys.readouterr().err
    assert not out.exists()


def test_one_bad_run_writes_no_page(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(compare, "simulate", stand_in_one_short)
    out = tmp_path / "out"
    assert compare.main(["--extracted", str(EXTRACTED_CASES), "--out", str(out)]) == 1
    assert "no figure iq_hi" in capsys.readouterr().err
    assert not (out / "compare.md").exists()
