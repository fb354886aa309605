from pathlib import Path

import pytest

from link import offset

CASES = Path(__file__).parent / "cases"
COMPARATOR = (CASES / "offset_comparator.spice").read_text()
LEVEL = (CASES / "offset_usb_level.spice").read_text()
ROOT = Path(__file__).resolve().parent.parent


def lines_of(text):
    return [line.split() for line in text.splitlines()]


def test_flat_core_moves_exactly_the_input_gates():
    text = offset.usb_copy((CASES / "offset_flat.spice").read_text(), 10.1, COMPARATOR, LEVEL)
    words = {line[0]: line for line in lines_of(text) if line}
    assert words["X158"][:4] == ["X158", "xcmp_pa", "hppo", "xcmp_tail"]
    assert words["X144"][:4] == ["X144", "xcmp_pb", "hppo", "xcmp_pb"]
    # the other side, the filter and the wiring stay on their nets
    assert words["X159"][2] == "hpn" and words["X145"][2] == "hpn"
    assert words["X54"][1] == "hpp" and words["X10"][2] == "hpp" and words["Cw327"][2] == "hpp"
    assert words["voffset"] == ["voffset", "hpp", "hppo", "10.1m"]
    assert text.splitlines().index("voffset hpp hppo 10.1m") < text.splitlines().index(".ends usb_path")


def test_flat_core_keeps_the_sign():
    text = offset.usb_copy((CASES / "offset_flat.spice").read_text(), -10.1, COMPARATOR, LEVEL)
    assert "voffset hpp hppo -10.1m" in text.splitlines()


def test_flat_core_without_the_miller_device_fails():
    with pytest.raises(offset.OffsetError, match="expected"):
        offset.usb_copy((CASES / "offset_flat_missing.spice").read_text(), 10.1, COMPARATOR, LEVEL)


def test_flat_core_with_a_stray_gate_on_the_node_fails():
    with pytest.raises(offset.OffsetError, match="X160"):
        offset.usb_copy((CASES / "offset_flat_stray.spice").read_text(), 10.1, COMPARATOR, LEVEL)


def test_schematic_core_with_more_ports_moves_the_first_node():
    text = offset.usb_copy(LEVEL, 10.1, COMPARATOR, LEVEL)
    lines = text.splitlines()
    index = lines.index("xcmp HPPO HPN USB IBU VDD VSS HOLDU REFU comparator")
    assert lines[index - 1] == "voffset HPP HPPO 10.1m"
    assert "xhp INP INN HPP HPN VCM VSS highpass" in lines


def test_low_pass_comparator_in_the_top():
    top = (ROOT / "circuits/demod.spice").read_text()
    text = offset.hierarchical(top, 10.1, **offset.COMPARATORS["lsb"])
    lines = text.splitlines()
    index = [i for i, line in enumerate(lines) if line.startswith("xcmp LPPO LPN CARRIER")]
    assert len(index) == 1 and lines[index[0] - 1] == "voffset LPP LPPO 10.1m"


def test_missing_or_doubled_instance_fails():
    with pytest.raises(offset.OffsetError):
        offset.hierarchical(LEVEL.replace("xcmp HPP", "xcmq HPP"), 10.1, **offset.COMPARATORS["usb"])
    doubled = LEVEL.replace("xdly USB", "xcmp HPP HPN USB2 IBU VDD VSS HOLDU REFU comparator\nxdly USB")
    with pytest.raises(offset.OffsetError):
        offset.hierarchical(doubled, 10.1, **offset.COMPARATORS["usb"])
    with pytest.raises(offset.OffsetError):
        offset.usb_copy(LEVEL.replace(".subckt usb_path", ".subckt other"), 10.1, COMPARATOR, LEVEL)


def test_write_copies_replaces_only_the_holding_file(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "offset_flat.spice").read_text().replace("xcmp_", "xq_"))
    with pytest.raises(offset.OffsetError):
        offset.write_copies(tmp_path, netlist, [ROOT / "circuits/demod.spice"], 10.1, "usb")
    moved, levels = offset.write_copies(tmp_path, netlist, [ROOT / "circuits/demod.spice"], 10.1, "lsb")
    assert moved == netlist and levels == [tmp_path / "demod_offset.spice"]
    assert "voffset LPP LPPO 10.1m" in levels[0].read_text()
    with pytest.raises(offset.OffsetError):
        offset.write_copies(tmp_path, netlist, [ROOT / "circuits/demod.spice"], 10.1, "both")
