import numpy as np
import pytest

from link import analysis, startup
from trim.session import SpiceError

TIME = np.arange(0, 8e-6, 1e-9)
SUPPLY = np.clip(TIME / 5e-6, 0, 1) * 1.2


def test_edge_counted_against_the_present_supply():
    # a pulse to 0.4 V at 0.5 V of supply is high, and one at 0.1 V of supply is not counted
    edge = np.zeros_like(TIME)
    edge[(TIME > 0.3e-6) & (TIME < 0.35e-6)] = 0.07
    edge[(TIME > 2.1e-6) & (TIME < 2.15e-6)] = 0.4
    edge[(TIME > 6e-6) & (TIME < 6.02e-6)] = 1.2
    rises = startup.supply_rises(TIME, edge, SUPPLY)
    assert rises == pytest.approx([2.1e-6, 6e-6], abs=2e-9)


def test_edge_stuck_high_counts_once():
    edge = SUPPLY * 0.9
    rises = startup.supply_rises(TIME, edge, SUPPLY)
    assert len(rises) == 1 and rises[0] == pytest.approx(startup.MIN_SUPPLY / 1.2 * 5e-6, abs=2e-9)


def test_garbled_waveform_fails():
    with pytest.raises(analysis.LinkError):
        startup.supply_rises(TIME, SUPPLY[:-3], SUPPLY)


def test_hold_nodes_follow_the_comparator_ports(tmp_path):
    top = tmp_path / "demod.spice"
    top.write_text(".subckt demod VDD VSS\nxcmp LPP LPN CARRIER IBL VDD VSS HOLDL REFL comparator\n.ends demod\n")
    without = ".subckt comparator INP INN OUT IB VDD VSS\n.ends comparator\n"
    assert startup.hold_probes(without, [top]) == {"lsb": "not present", "usb": "not present"}
    with_ports = ".subckt comparator INP INN OUT IB VDD VSS HOLD REF\n.ends comparator\n"
    level = ".subckt usb_path HPP VDD\nxcmp HPP HPN USB IBU VDD VSS HOLDU REFU comparator\n.ends usb_path\n"
    probes = startup.hold_probes(with_ports, [top], level)
    assert probes == {"lsb": ("v(xdut.holdl)", "v(xdut.refl)"), "usb": ("v(xdut.xusb.holdu)", "v(xdut.xusb.refu)")}
    # in a drawn core the nets must be in the extraction
    drawn = with_ports + ".subckt usb_path INP\nX1 holdu hpp a VDD sg13_lv_pmos\n.ends usb_path\n"
    assert startup.hold_probes(drawn, [top], level)["usb"] == "not present (no net refu in the extraction)"
    old_level = level.replace(" HOLDU REFU", "")
    with pytest.raises(SpiceError, match="6 nets for 8 ports"):
        startup.hold_probes(with_ports, [top], old_level)


def test_missing_comparator_or_instance_fails(tmp_path):
    top = tmp_path / "demod.spice"
    top.write_text(".subckt demod VDD VSS\nxcmp2 LPP LPN CARRIER IBL VDD VSS HOLDL REFL comparator\n.ends demod\n")
    with pytest.raises(SpiceError):
        startup.hold_probes("* no cells\n", [top])
    with pytest.raises(SpiceError):
        startup.hold_probes(".subckt comparator INP INN OUT IB VDD VSS HOLD REF\n.ends\n", [top])
