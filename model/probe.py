"""Copies of a run's netlists in which usb_path brings out its comparator's inputs and output."""

import re
from pathlib import Path

from link import offset

ROOT = Path(__file__).resolve().parent.parent
# new ports of usb_path: the comparator's inputs, moved off the filter, and its output
PORTS = ["CMPP", "CMPN", "USB"]


class ProbeError(ValueError):
    pass


def flat(text, comparator_text, usb_level_text):
    """usb_path as extracted: the comparator's gates on HPP and HPN move to CMPP and CMPN.

    Every device of the comparator gated on INP (INN) must be found on the filter's output with
    the same drain and source, and no other MOS may be gated there, as for the offset's copy."""
    lines = text.splitlines()
    start, end = offset.subckt_span(lines, "usb_path")
    instance = offset.instance_ports(usb_level_text, "usb_path", "xcmp")
    ports = offset.gated_devices(comparator_text)[0]
    outside = dict(zip(ports, [p.lower() for p in instance]))

    def placed(node):
        return outside.get(node.upper(), f"xcmp_{node}".lower())

    for port, moved in (("INP", "cmpp"), ("INN", "cmpn")):
        _, expected = offset.gated_devices(comparator_text, port)
        net = outside[port]
        wanted = sorted(tuple(sorted((placed(d), placed(s)))) for d, s in expected)
        body = offset.mos_devices(lines[start + 1:end])
        gated = [(start + 1 + i, d, s) for i, _, d, g, s in body if g.lower() == net]
        found = sorted(tuple(sorted((d.lower(), s.lower()))) for _, d, s in gated)
        if found != wanted:
            raise ProbeError(f"devices gated on {net}: drain and source {found}, expected the comparator's {wanted}")
        for index, _, _ in gated:
            words = lines[index].split()
            words[2] = moved
            lines[index] = " ".join(words)
    output = outside["OUT"]
    if not any(output in line.lower().split()[1:] for line in lines[start + 1:end]):
        raise ProbeError(f"usb_path has no net {output}")
    lines[start] = " ".join(lines[start].split() + ["cmpp", "cmpn", output])
    return "\n".join(lines) + "\n"


def hierarchical(text):
    """usb_path as its schematic level: the comparator instance takes the new ports."""
    lines = text.splitlines()
    start, end = offset.subckt_span(lines, "usb_path")
    hits = [i for i in range(start + 1, end) if offset.instance_match(lines[i], "xcmp", "HPP", "HPN")]
    if len(hits) != 1:
        raise ProbeError(f"{len(hits)} instances xcmp HPP HPN in usb_path, expected 1")
    words = lines[hits[0]].split()
    if words[3].upper() != "USB":
        raise ProbeError(f"the comparator drives {words[3]}, not USB")
    lines[hits[0]] = " ".join([words[0], "CMPP", "CMPN"] + words[3:])
    lines[start] = " ".join(lines[start].split() + PORTS)
    return "\n".join(lines) + "\n"


def write_copies(folder, netlist, levels):
    """(netlist, levels) to include in place of the run's own, with usb_path's new ports last."""
    folder = Path(folder)
    text = Path(netlist).read_text()
    if re.search(r"^\s*\.subckt\s+usb_path\b", text, re.I | re.M):
        path = folder / "model_probe_netlist.spice"
        path.write_text(flat(text, (ROOT / "circuits/comparator.spice").read_text(),
                             (ROOT / "circuits/usb_path.spice").read_text()))
        return path, list(levels)
    held = [level for level in levels if re.search(r"^\s*\.subckt\s+usb_path\b", Path(level).read_text(), re.I | re.M)]
    if len(held) != 1:
        raise ProbeError("no netlist or level holds usb_path")
    path = folder / "model_probe_usb_path.spice"
    path.write_text(hierarchical(Path(held[0]).read_text()))
    return Path(netlist), [path if level == held[0] else level for level in levels]
