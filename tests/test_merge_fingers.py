"""The merge of extracted fingers into the simulation netlist (layout/merge_fingers.py)."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/fingers.spice"
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout/merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def devices(lines):
    out = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Xx" and fields[5] in merge_fingers.MOS:
            out[fields[0]] = (fields[1:6], dict(field.split("=", 1) for field in fields[6:]))
    return out


def test_parallel_fingers_merge_with_their_sums():
    lines, fingers, count = merge_fingers.merge(CASE.read_text().splitlines(keepends=True))
    assert (fingers, count) == (6, 3)
    merged = devices(lines)
    nodes, params = merged["X0"]
    assert nodes == ["A", "B", "VDD", "VDD", "sg13_lv_pmos"]
    assert float(params["w"]) == pytest.approx(1e-6)
    assert params["ng"] == "2"
    # X1 is the same device with drain and source exchanged: its areas follow its nodes
    assert float(params["ad"]) == pytest.approx(95e-15 + 95e-15)
    assert float(params["as"]) == pytest.approx(0.34e-12)
    assert float(params["ps"]) == pytest.approx(3.36e-6)


def test_dummy_dropped_and_other_lengths_and_widths_kept_apart():
    lines, _, _ = merge_fingers.merge(CASE.read_text().splitlines(keepends=True))
    merged = devices(lines)
    assert "X2" not in merged
    assert merged["X3"][1]["l"] == "4u"
    # X4 has 1 um fingers and X5 one 1 um finger: the same finger width, so one device
    assert "X5" not in merged and merged["X4"][1]["ng"] == "3"
    assert float(merged["X4"][1]["w"]) == pytest.approx(3e-6)


def test_capacitors_and_other_devices_kept():
    lines, _, _ = merge_fingers.merge(CASE.read_text().splitlines(keepends=True))
    text = "".join(lines)
    assert "X6 A B cap_cmim" in text and "Cw0 A VSS 2.5e-15" in text


def test_unreadable_value_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 A B C D sg13_lv_nmos w=2x l=1u\n"])
