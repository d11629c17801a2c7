"""Schematic reader tests."""
from __future__ import annotations

import pytest

from idle_swing import ROOT, spice
from idle_swing.spice import SchematicError

CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "cells" / "spice"

# cell -> (ports in order, {device: (kind, model, d, g, s, b, w um, l um, ng, m)})
EXPECTED = {
    "hv_inv_x1": (["A", "Y", "VDD", "VINT", "VSS"], {
        "XMN0": ("n", "sg13_hv_nmos", "Y", "A", "VSS", "VSS", 1.0, 0.45, 1, 1),
        "XMP0": ("p", "sg13_hv_pmos", "Y", "A", "VDD", "VDD", 2.0, 0.45, 1, 1),
    }),
    "hv_buf_x4": (["A", "X", "VDD", "VINT", "VSS"], {
        "XMN0": ("n", "sg13_hv_nmos", "net1", "A", "VSS", "VSS", 1.0, 0.45, 1, 1),
        "XMP0": ("p", "sg13_hv_pmos", "net1", "A", "VDD", "VDD", 2.0, 0.45, 1, 1),
        "XMN1": ("n", "sg13_hv_nmos", "X", "net1", "VSS", "VSS", 4.0, 0.45, 4, 1),
        "XMP1": ("p", "sg13_hv_pmos", "X", "net1", "VDD", "VDD", 8.0, 0.45, 4, 1),
    }),
    "hv_tiehi": (["L_HI", "VDD", "VINT", "VSS"], {
        "XMN0": ("n", "sg13_hv_nmos", "net1", "net1", "VSS", "VSS", 0.5, 0.45, 1, 1),
        "XMP0": ("p", "sg13_hv_pmos", "L_HI", "net1", "VDD", "VDD", 1.0, 0.45, 1, 1),
    }),
    "hv_tielo": (["L_LO", "VDD", "VINT", "VSS"], {
        "XMN0": ("n", "sg13_hv_nmos", "L_LO", "net1", "VSS", "VSS", 1.0, 0.45, 1, 1),
        "XMP0": ("p", "sg13_hv_pmos", "net1", "net1", "VDD", "VDD", 0.5, 0.45, 1, 1),
    }),
    "hv_tap": (["VDD", "VINT", "VSS"], {}),
    "hv_fill_1": (["VDD", "VINT", "VSS"], {}),
    "hv_fill_2": (["VDD", "VINT", "VSS"], {}),
    "hv_fill_4": (["VDD", "VINT", "VSS"], {}),
    "ifsi_x1": (["A", "Y", "VDD", "VINT", "VSS"], {
        "XM1": ("n", "sg13_hv_nmos", "n1", "A", "VSS", "VSS", 1.0, 0.45, 1, 1),
        "XM2": ("p", "sg13_hv_pmos", "n1", "A", "VINT", "VINT", 2.52, 0.45, 9, 1),
        "XM3": ("n", "sg13_hv_nmos", "b", "n1", "VSS", "VSS", 3.0, 0.45, 2, 1),
        "XM9": ("p", "sg13_hv_pmos", "s4", "n1", "VDD", "VDD", 0.3, 0.45, 1, 1),
        "XM4": ("p", "sg13_hv_pmos", "b", "g", "s4", "VDD", 0.3, 0.45, 1, 1),
        "XM10": ("p", "sg13_hv_pmos", "s6", "VSS", "VDD", "VDD", 1.0, 0.45, 1, 1),
        "XM6": ("p", "sg13_hv_pmos", "g", "b", "s6", "VDD", 0.5, 0.45, 1, 1),
        "XM7": ("n", "sg13_hv_nmos", "g", "A", "VSS", "VSS", 4.5, 0.45, 2, 1),
        "XM18": ("n", "sg13_hv_nmos", "g", "b", "VSS", "VSS", 0.4, 0.45, 1, 1),
        "XM11": ("n", "sg13_hv_nmos", "g", "n1", "g", "VSS", 0.5, 0.45, 1, 1),
        "XM14": ("n", "sg13_hv_nmos", "z", "g", "VSS", "VSS", 0.5, 0.45, 1, 1),
        "XM15": ("p", "sg13_hv_pmos", "z", "g", "VDD", "VDD", 1.0, 0.45, 1, 1),
        "XM16": ("p", "sg13_hv_pmos", "Y", "z", "VDD", "VDD", 2.0, 0.45, 1, 1),
        "XM12": ("p", "sg13_hv_pmos", "Y", "z", "VDD", "VDD", 2.0, 0.45, 1, 1),
        "XM17": ("n", "sg13_hv_nmos", "Y", "z", "VSS", "VSS", 1.2, 0.45, 1, 1),
        "XM13": ("n", "sg13_hv_nmos", "Y", "z", "VSS", "VSS", 0.6, 0.45, 1, 1),
    }),
    "ifsb_x1": (["A", "X", "VDD", "VINT", "VSS"], {
        "XM1": ("n", "sg13_hv_nmos", "n1", "A", "VSS", "VSS", 1.0, 0.45, 1, 1),
        "XM2": ("p", "sg13_hv_pmos", "n1", "A", "VINT", "VINT", 2.52, 0.45, 9, 1),
        "XM3": ("n", "sg13_hv_nmos", "b", "n1", "VSS", "VSS", 3.0, 0.45, 2, 1),
        "XM9": ("p", "sg13_hv_pmos", "s4", "VSS", "VDD", "VDD", 0.6, 0.45, 1, 1),
        "XM4": ("p", "sg13_hv_pmos", "b", "g", "s4", "VDD", 0.3, 0.45, 1, 1),
        "XM10": ("p", "sg13_hv_pmos", "s6", "VSS", "VDD", "VDD", 1.0, 0.45, 1, 1),
        "XM6": ("p", "sg13_hv_pmos", "g", "b", "s6", "VDD", 0.4, 0.45, 1, 1),
        "XM7": ("n", "sg13_hv_nmos", "g", "A", "VSS", "VSS", 4.5, 0.45, 2, 1),
        "XM11": ("n", "sg13_hv_nmos", "g", "n1", "g", "VSS", 0.5, 0.45, 1, 1),
        "XM14": ("n", "sg13_hv_nmos", "z", "b", "VSS", "VSS", 0.5, 0.45, 1, 1),
        "XM15": ("p", "sg13_hv_pmos", "z", "b", "VDD", "VDD", 1.0, 0.45, 1, 1),
        "XM16": ("p", "sg13_hv_pmos", "X", "z", "VDD", "VDD", 2.0, 0.45, 1, 1),
        "XM12": ("p", "sg13_hv_pmos", "X", "z", "VDD", "VDD", 2.0, 0.45, 1, 1),
        "XM17": ("n", "sg13_hv_nmos", "X", "z", "VSS", "VSS", 1.2, 0.45, 1, 1),
        "XM13": ("n", "sg13_hv_nmos", "X", "z", "VSS", "VSS", 0.6, 0.45, 1, 1),
    }),
    "isi_basic_x1": (["A", "Y", "VDD", "VINT", "VSS"], {
        "XM1": ("n", "sg13_hv_nmos", "n1", "A", "VSS", "VSS", 4.0, 0.45, 2, 1),
        "XM2": ("p", "sg13_hv_pmos", "n1", "A", "VINT", "VINT", 2.52, 0.45, 9, 1),
        "XM3": ("n", "sg13_hv_nmos", "b", "n1", "VSS", "VSS", 3.0, 0.45, 2, 1),
        "XM4": ("p", "sg13_hv_pmos", "b", "g", "VDD", "VDD", 0.4, 0.45, 1, 1),
        "XM5": ("n", "sg13_hv_nmos", "g", "VINT", "n1", "VSS", 4.0, 0.45, 2, 1),
        "XM6": ("p", "sg13_hv_pmos", "g", "b", "VDD", "VDD", 0.3, 0.45, 1, 1),
        "XM7": ("n", "sg13_hv_nmos", "Y", "b", "VSS", "VSS", 1.0, 0.45, 1, 1),
        "XM8": ("p", "sg13_hv_pmos", "Y", "b", "VDD", "VDD", 2.0, 0.45, 1, 1),
    }),
}

# Give the acc ISI the basic ISI's devices, its coupling branch before the output stage
BASIC = EXPECTED["isi_basic_x1"][1]
EXPECTED["isi_acc_x1"] = (["A", "Y", "VDD", "VINT", "VSS"], {
    **{name: BASIC[name] for name in ("XM1", "XM2", "XM3", "XM4", "XM5", "XM6")},
    "XM9": ("n", "sg13_hv_nmos", "c9", "VINT", "n1", "VSS", 4.0, 0.45, 2, 1),
    "XM11": ("n", "sg13_hv_nmos", "c9", "c10", "c9", "VSS", 2.86, 0.45, 2, 1),
    "XM10": ("p", "sg13_hv_pmos", "g", "VSS", "c10", "VDD", 1.6, 0.45, 1, 1),
    **{name: BASIC[name] for name in ("XM7", "XM8")},
})


def fields(dev: spice.Device) -> tuple:
    return (dev.kind, dev.model, dev.d, dev.g, dev.s, dev.b, dev.w, dev.l, dev.ng, dev.m)


def test_the_library_has_these_twelve_schematics():
    assert sorted(p.stem for p in CELLS.glob("*.spice")) == sorted(EXPECTED)


@pytest.mark.parametrize("cell", sorted(EXPECTED))
def test_each_schematic_reads_with_its_ports_and_sizes(cell):
    ports, devices = EXPECTED[cell]
    sub = spice.read(CELLS / f"{cell}.spice", cell)
    assert sub.name == cell
    assert sub.ports == ports
    assert [d.name for d in sub.devices] == list(devices)
    for name, want in devices.items():
        assert fields(sub.device(name)) == want
    # Default to the only subcircuit
    assert spice.read(CELLS / f"{cell}.spice").name == cell


def test_a_device_the_schematic_lacks_is_an_error():
    sub = spice.read(CELLS / "hv_inv_x1.spice")
    with pytest.raises(SchematicError, match="has no device XMN9"):
        sub.device("XMN9")


def test_a_cell_the_file_lacks_is_an_error():
    with pytest.raises(SchematicError, match="no .subckt hv_inv_x2"):
        spice.read(CELLS / "hv_inv_x1.spice", "hv_inv_x2")


def fails(name: str, *fragments: str) -> str:
    """Read a bad case; it must raise SchematicError whose message holds every fragment."""
    path = CASES / name
    assert path.is_file(), path
    with pytest.raises(SchematicError) as caught:
        spice.read(path)
    message = str(caught.value)
    for fragment in fragments:
        assert fragment in message, message
    return message


def test_a_garbled_device_line_names_its_line():
    fails("garbled.spice", f"{CASES / 'garbled.spice'}:4:", "XMP0", "drain gate source body")


def test_a_garbled_length_names_its_line():
    fails("garbled_length.spice", ":3:", "'1x' is not a length")


def test_continuation_lines_are_joined():
    sub = spice.read(CASES / "continuation.spice")
    assert sub.ports == ["A", "Y", "VDD", "VINT", "VSS"]
    assert fields(sub.device("XMN0")) == ("n", "sg13_hv_nmos", "Y", "A", "VSS", "VSS", 1.0, 0.45, 1, 1)
    assert fields(sub.device("XMP0")) == ("p", "sg13_hv_pmos", "Y", "A", "VDD", "VDD", 2.0, 0.45, 2, 1)
    assert sub.device("XMP0").total_w == 2.0
    assert sub.device("XMP0").finger_w == 1.0


def test_a_garbled_continuation_names_the_line_where_the_device_begins():
    fails("continuation_garbled.spice", ":4:", "cannot read the parameter 'l='")


def test_a_continuation_with_nothing_to_continue_is_an_error():
    fails("continuation_first.spice", ":1:", "nothing to continue")


@pytest.mark.parametrize("case, model", [("lv_model.spice", "sg13_lv_nmos"), ("nokit_model.spice", "nokit_nmos")])
def test_an_unknown_device_model_is_named(case, model):
    fails(case, ":3:", f"unknown device model '{model}'")


def test_a_missing_file_fails(tmp_path):
    path = tmp_path / "absent.spice"
    with pytest.raises(SchematicError, match="no such schematic"):
        spice.read(path)
    with pytest.raises(SchematicError, match="no such schematic"):
        spice.read(tmp_path)          # a folder is no schematic either


def test_a_file_that_is_not_text_fails(tmp_path):
    path = tmp_path / "binary.spice"
    path.write_bytes(b"\xff\xfe\x00.subckt x A\n")
    with pytest.raises(SchematicError, match="cannot read the schematic"):
        spice.read(path)


def test_a_device_outside_subckt_fails():
    fails("outside.spice", ":5:", "outside any .subckt")


def test_a_missing_ends_fails():
    fails("no_ends.spice", ".subckt no_ends has no .ends")


def test_a_duplicate_device_name_fails():
    fails("duplicate.spice", "names devices twice: XMN0")


def test_the_same_subckt_twice_fails():
    fails("second_subckt.spice", ":5:", "a second .subckt twice")


def test_a_fractional_ng_fails():
    fails("fractional_ng.spice", ":3:", "fractional ng")


def test_no_finger_fails():
    fails("zero_ng.spice", ":3:", "below 1")


def test_a_missing_w_fails():
    fails("missing_w.spice", ":3:", "needs w and l")


@pytest.mark.parametrize("case", ["zero_w.spice", "negative_w.spice"])
def test_a_width_not_above_zero_fails(case):
    fails(case, ":3:", "must be above zero")


def test_lengths_with_suffixes_give_the_same_um():
    sub = spice.read(CASES / "lengths.spice")
    assert [(d.w, d.l) for d in sub.devices] == [(1.0, 0.45)] * 4


@pytest.mark.parametrize("text, um", [
    ("1u", 1.0), ("1um", 1.0), ("1e-6", 1.0), ("1E-6", 1.0), ("1U", 1.0), ("1000n", 1.0),
    ("450n", 0.45), ("0.45u", 0.45), ("4.5e-7", 0.45), (".45u", 0.45), ("450nm", 0.45),
    ("1m", 1000.0), ("2p", 2e-6),
])
def test_value_um(text, um):
    assert spice.value_um(text, "here") == pytest.approx(um, abs=1e-9)


@pytest.mark.parametrize("text", ["", "u", "1x", "1 u", "1uu", "one", "1k"])
def test_value_um_rejects_what_is_no_length(text):
    with pytest.raises(SchematicError, match="here: .* is not a length"):
        spice.value_um(text, "here")


@pytest.mark.parametrize("case, spelled", [
    ("upper_first.spice", ("A", "Y", "VDD", "VSS", "net1")),
    ("lower_first.spice", ("a", "y", "vdd", "vss", "NET1")),
])
def test_names_are_case_insensitive_and_keep_their_first_spelling(case, spelled):
    a, y, vdd, vss, net1 = spelled
    sub = spice.read(CASES / case)
    assert sub.ports == [a, y, vdd, "VINT" if a == "A" else "vint", vss]
    assert [d.name.lower() for d in sub.devices] == ["xmn0", "xmn1", "xmp0", "xmp1"]
    assert fields(sub.device("XMN0")) == ("n", "sg13_hv_nmos", y, a, vss, vss, 1.0, 0.45, 1, 1)
    assert fields(sub.device("xmp0")) == ("p", "sg13_hv_pmos", y, a, vdd, vdd, 2.0, 0.45, 1, 1)
    assert sub.device("xmn1").d == sub.device("XMP1").d == net1
    assert sub.nets() == {a, y, vdd, "VINT" if a == "A" else "vint", vss, net1}


@pytest.mark.parametrize("case, asked", [
    ("upper_first.spice", "upper_first"), ("upper_first.spice", "UPPER_FIRST"),
    ("lower_first.spice", "lower_first"), ("lower_first.spice", "LOWER_FIRST"),
])
def test_a_cell_is_found_in_either_case(case, asked):
    assert spice.read(CASES / case, asked).name.lower() == asked.lower()


def test_a_library_cell_is_found_in_upper_case():
    assert spice.read(CELLS / "hv_inv_x1.spice", "HV_INV_X1").name == "hv_inv_x1"


def test_an_ends_that_names_another_subckt_fails_on_its_line():
    fails("ends_other.spice", f"{CASES / 'ends_other.spice'}:4:", ".ends hv_inv_x1 closes .subckt ends_other")


def test_a_bare_ends_closes_the_subckt():
    sub = spice.read(CASES / "bare_ends.spice")
    assert sub.name == "bare_ends"
    assert [d.name for d in sub.devices] == ["XMN0"]


@pytest.mark.parametrize("case, names", [
    ("device_twice_upper_first.spice", "XMN0, xmn0"),
    ("device_twice_lower_first.spice", "XMN0, xmn0"),
])
def test_a_device_named_twice_in_two_cases_fails(case, names):
    fails(case, f"names devices twice: {names}")


def test_a_port_listed_twice_in_two_cases_fails_on_its_line():
    fails("port_twice.spice", ":2:", "lists the port a twice")


def test_the_same_subckt_twice_in_two_cases_fails():
    fails("second_subckt_case.spice", ":5:", "a second .subckt TWICE")
