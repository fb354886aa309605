"""Copies of the netlists with a series offset source at one comparator's positive input."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MOS_MODELS = ("sg13_lv_pmos", "sg13_lv_nmos")

# One source stands for the difference of the pair's offsets: both paths cross zero at nearly
# equal slopes, so only the difference moves the XOR's edges.
COMPARATORS = {
    "lsb": {"subckt": "demod", "instance": "xcmp", "positive": "LPP", "negative": "LPN"},
    "usb": {"subckt": "usb_path", "instance": "xcmp", "positive": "HPP", "negative": "HPN"},
}


class OffsetError(ValueError):
    pass


def source_line(positive, moved, offset_mv):
    # V(positive) - V(moved) = offset, so the comparator sees its filter output minus the offset
    return f"voffset {positive} {moved} {offset_mv:g}m"


def subckt_span(lines, name):
    """Index of the .subckt line and of its .ends."""
    start = [i for i, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{name}\s", line, re.I)]
    if len(start) != 1:
        raise OffsetError(f"{len(start)} definitions of subcircuit {name}")
    for end in range(start[0] + 1, len(lines)):
        if re.match(r"\s*\.ends\b", lines[end], re.I):
            return start[0], end
    raise OffsetError(f"subcircuit {name} has no .ends")


def has_instance(text, subckt, instance, positive, negative):
    lines = text.splitlines()
    try:
        start, end = subckt_span(lines, subckt)
    except OffsetError:
        return False
    return any(instance_match(line, instance, positive, negative) for line in lines[start + 1:end])


def instance_match(line, instance, positive, negative):
    words = line.split()
    return (len(words) > 3 and words[0].lower() == instance.lower()
            and words[1].lower() == positive.lower() and words[2].lower() == negative.lower())


def hierarchical(text, offset_mv, subckt, instance, positive, negative):
    """Move the instance's first node to a new node behind the offset source.

    Later ports of the instance are left as they are, so the match holds however many the
    comparator has."""
    lines = text.splitlines()
    start, end = subckt_span(lines, subckt)
    hits = [i for i in range(start + 1, end) if instance_match(lines[i], instance, positive, negative)]
    if len(hits) != 1:
        raise OffsetError(f"{len(hits)} instances {instance} {positive} {negative} in {subckt}, expected 1")
    index = hits[0]
    words = lines[index].split()
    moved = positive + "O"
    lines[index] = " ".join([words[0], moved] + words[2:])
    lines.insert(index, source_line(positive, moved, offset_mv))
    return "\n".join(lines) + "\n"


def mos_devices(lines):
    """(index, name, drain, gate, source) of each MOS line of a flat netlist."""
    out = []
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5].lower() in MOS_MODELS:
            out.append((index, words[0], words[1], words[2], words[3]))
    return out


def gated_devices(comparator_text, port="INP"):
    """(drain, source) of each MOS of the comparator subcircuit whose gate is on the given port."""
    lines = comparator_text.splitlines()
    start, end = subckt_span(lines, "comparator")
    ports = [word.upper() for word in lines[start].split()[2:]]
    if port.upper() not in ports:
        raise OffsetError(f"the comparator has no port {port}")
    found = [(drain, source) for _, _, drain, gate, source in mos_devices(lines[start + 1:end])
             if gate.upper() == port.upper()]
    if not found:
        raise OffsetError(f"no device of the comparator is gated on {port}")
    return ports, found


def flat(text, offset_mv, comparator_text, subckt="usb_path", instance="xcmp", net="hpp",
         instance_ports=None):
    """Move the gates on net that belong to the flattened instance to a new net behind the source.

    The extraction names the comparator's inner nets instance_NET, and its ports take the nets
    of the instance line (instance_ports, in the comparator's port order). Every device of the
    comparator gated on INP must be found on net with the same drain and source, and no other
    MOS may be gated on net."""
    lines = text.splitlines()
    start, end = subckt_span(lines, subckt)
    ports, expected = gated_devices(comparator_text)
    outside = dict(zip(ports, [p.lower() for p in instance_ports])) if instance_ports else {}

    def placed(node):
        return outside.get(node.upper(), f"{instance}_{node}".lower())

    wanted = sorted(tuple(sorted((placed(d), placed(s)))) for d, s in expected)
    body = mos_devices(lines[start + 1:end])
    gated = [(start + 1 + i, name, d, s) for i, name, d, g, s in body if g.lower() == net.lower()]
    found = sorted(tuple(sorted((d.lower(), s.lower()))) for _, _, d, s in gated)
    if found != wanted:
        names = ", ".join(name for _, name, _, _ in gated) or "none"
        raise OffsetError(f"devices gated on {net}: {names} with drain and source {found}, "
                          f"expected the comparator's {wanted}")

    moved = net + "o"
    for index, _, _, _ in gated:
        words = lines[index].split()
        words[2] = moved
        lines[index] = " ".join(words)
    lines.insert(end, source_line(net, moved, offset_mv))
    return "\n".join(lines) + "\n"


def instance_ports(level_text, subckt, instance):
    """Nets of an instance line inside a subcircuit, in order, without the subcircuit name."""
    lines = level_text.splitlines()
    start, end = subckt_span(lines, subckt)
    hits = [line.split() for line in lines[start + 1:end] if line.split()[:1] and line.split()[0].lower() == instance]
    if len(hits) != 1:
        raise OffsetError(f"{len(hits)} instances {instance} in {subckt}")
    return hits[0][1:-1]


def usb_copy(netlist_text, offset_mv, comparator_text, usb_level_text):
    """The usb_path netlist with the offset at its comparator, drawn (flat) or schematic."""
    place = COMPARATORS["usb"]
    if has_instance(netlist_text, **place):
        return hierarchical(netlist_text, offset_mv, **place)
    ports = instance_ports(usb_level_text, "usb_path", place["instance"])
    return flat(netlist_text, offset_mv, comparator_text, instance=place["instance"],
                net=place["positive"].lower(), instance_ports=ports)


def write_copies(folder, netlist, levels, offset_mv, on):
    """Offset copies for a run: (netlist, levels above) to include in place of the originals.

    levels are the hand-written files that the run would include above the netlist; the one
    that holds the chosen comparator is copied with the source in it."""
    folder = Path(folder)
    netlist, levels = Path(netlist), [Path(level) for level in levels]
    if on == "lsb":
        top = levels[-1]
        path = folder / "demod_offset.spice"
        path.write_text(hierarchical(top.read_text(), offset_mv, **COMPARATORS["lsb"]))
        return netlist, levels[:-1] + [path]
    if on != "usb":
        raise OffsetError(f"no comparator {on}: lsb or usb")

    comparator = (ROOT / "circuits/comparator.spice").read_text()
    usb_level = (ROOT / "circuits/usb_path.spice").read_text()
    text = netlist.read_text()
    if re.search(r"^\s*\.subckt\s+usb_path\b", text, re.I | re.M):
        path = folder / "netlist_offset.spice"
        path.write_text(usb_copy(text, offset_mv, comparator, usb_level))
        return path, levels
    held = [level for level in levels if re.search(r"^\s*\.subckt\s+usb_path\b", level.read_text(), re.I | re.M)]
    if len(held) != 1:
        raise OffsetError("no netlist or level holds usb_path")
    path = folder / "usb_path_offset.spice"
    path.write_text(usb_copy(held[0].read_text(), offset_mv, comparator, usb_level))
    return netlist, [path if level == held[0] else level for level in levels]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="usb_path netlist, drawn and extracted or schematic")
    parser.add_argument("out", type=Path)
    parser.add_argument("--offset-mv", type=float, required=True,
                        help="the USB comparator sees its filter output HPP minus this")
    args = parser.parse_args()
    try:
        text = usb_copy(args.netlist.read_text(), args.offset_mv, (ROOT / "circuits/comparator.spice").read_text(),
                        (ROOT / "circuits/usb_path.spice").read_text())
    except (OSError, OffsetError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
