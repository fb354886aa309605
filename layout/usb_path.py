# usb_path layout: python3 layout/usb_path.py DEVICES.gds OUT.gds
import sys

import gdstk

ACTIV, POLY, CONT, NSD, M1, PSD, VIA1, M2, VIA2, M3, NWELL = (1, 0), (5, 0), (6, 0), (7, 0), (8, 0), (14, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0)
VIA3, M4, VIA4, M5, TOPVIA1, TM1 = (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)
PIN_TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25), M5: (67, 25), TM1: (126, 25)}

GRID = 0.005
KIT = {cell.name: cell for cell in gdstk.read_gds(sys.argv[1]).cells}


def snap(value):
    return round(value / GRID) * GRID


class Block:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def hline(self, layer, x0, x1, y, width=0.2):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width=0.2):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def label(self, layer, text, x, y):
        number, kind = PIN_TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))

    def place(self, name, x, y, flip=False, turn=False):
        device = Device(KIT[name], snap(x), snap(y), flip, turn)
        self.cell.add(device.reference)
        return device

    def add(self, block):
        self.cell.add(gdstk.Reference(block.cell))

    # contacts and vias

    def poly_contact(self, x, y):
        self.rect(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.rect(M1, x - 0.13, y - 0.13, x + 0.13, y + 0.13)

    def via1(self, x, y):
        self.rect(M1, x - 0.155, y - 0.155, x + 0.155, y + 0.155)
        self.rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect(M2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via(self, lower, cut, upper, x, y):
        """A via between two upper metals, with minimum pads on both."""
        for layer, half in ((lower, 0.145), (cut, 0.095), (upper, 0.145)):
            self.rect(layer, x - half, y - half, x + half, y + half)

    def via2(self, x, y):
        self.via(M2, VIA2, M3, x, y)

    def via3(self, x, y):
        self.via(M3, VIA3, M4, x, y)

    def via4(self, x, y):
        self.via(M4, VIA4, M5, x, y)

    def stack(self, x, y, top):
        """Vias from Metal1 up to Metal2, 3, 4 or 5, with pads large enough to stand alone."""
        self.via1(x, y)
        for metal, via in ((M2, self.via2), (M3, self.via3), (M4, self.via4))[: top - 2]:
            self.rect(metal, x - 0.195, y - 0.195, x + 0.195, y + 0.195)
            via(x, y)

    # well and substrate ties

    def tap(self, x0, x1, y, well):
        self.rect(ACTIV, x0, y - 0.15, x1, y + 0.15)
        count = int((x1 - x0 - 0.3) // 1.0) + 1
        start = (x0 + x1) / 2 - (count - 1) * 0.5
        for index in range(count):
            x = start + index
            self.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.rect(M1, x0, y - 0.2, x1, y + 0.2)
        if well:
            self.rect(NWELL, x0 - 0.31, y - 0.46, x1 + 0.31, y + 0.46)
        else:
            self.rect(PSD, x0 - 0.18, y - 0.3, x1 + 0.18, y + 0.3)


def active_height(name):
    boxes = [polygon.bounding_box() for polygon in KIT[name].polygons if (polygon.layer, polygon.datatype) == ACTIV]
    return round(max(box[1][1] for box in boxes) - min(box[0][1] for box in boxes), 3)


def active_width(name):
    boxes = [polygon.bounding_box() for polygon in KIT[name].polygons if (polygon.layer, polygon.datatype) == ACTIV]
    return round(max(box[1][0] for box in boxes) - min(box[0][0] for box in boxes), 3)


def gate_centre(name):
    boxes = [polygon.bounding_box() for polygon in KIT[name].polygons if (polygon.layer, polygon.datatype) == POLY]
    return round((boxes[0][0][0] + boxes[0][1][0]) / 2, 3)


class Device:
    """A placed kit cell: its source and drain strips in order along the fingers, and its gates."""

    def __init__(self, cell, x, y, flip, turn):
        self.reference = gdstk.Reference(cell, (x, y), rotation=turn * 1.5707963267948966, x_reflection=flip)

        def boxes(layer):
            found = {tuple(map(tuple, polygon.bounding_box())) for polygon in self.reference.get_polygons(layer=layer[0], datatype=layer[1])}
            return sorted(((round(a[0], 3), round(a[1], 3), round(b[0], 3), round(b[1], 3)) for a, b in found),
                          key=lambda box: (box[1], box[0]) if turn % 2 else (box[0], box[1]))

        contacts = boxes(CONT)
        self.strips = [box for box in boxes(M1) if any(box[0] <= c[0] and c[2] <= box[2] and box[1] <= c[1] and c[3] <= box[3] for c in contacts)]
        self.gates = boxes(POLY)

    def sd(self, index):
        """Centre of a source or drain strip."""
        box = self.strips[index]
        return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


# Trim DAC. The 0.5/8 unit fingers come in pairs that share a drain, placed common-centroid on
# a 5 x 10 grid of pairs, where A is the reference diode xpd, Z the fixed share xp0 and the
# digits are the trim bits. Bit 0 has one finger, so its pair carries a dummy on the other.
# Dummy rows above and below and a dummy finger at each row end complete the array.
DAC_MAP = [
    "AZA4A",
    "Z4A3Z",
    "A3ZA4",
    "4A2ZA",
    "AA1AZ",
    "ZA0ZA",
    "AZ2A4",
    "4AZ3A",
    "Z3A4Z",
    "A4AZA",
]
DAC_NETS = {"A": "IB", "Z": "NBIAS", "0": "D0", "1": "D1", "2": "D2", "3": "D3", "4": "D4"}
DAC_BUS = {"A": -1.5, "Z": -1.0, "4": -0.5, "3": 0.5, "2": 1.0, "1": 1.5, "0": 2.0}
PAIR_PITCH = 3.22
SLOT_PITCH = 17.3
DAC_BAND = {"IB": -1.0, "NBIAS": -1.5, "D4": -2.0, "D3": -2.5, "D2": -3.0, "D1": -3.5, "D0": -4.0}


def dac_array(block):
    """Draws the array with its origin on the lowest rail. Each net leaves on an M2 line of the band below."""
    rows = ["....."] + DAC_MAP[::-1] + ["....."]
    top = len(rows) // 2 * PAIR_PITCH
    left, right = -8.93, 4 * SLOT_PITCH + 17.31
    centre = 8.53

    for index, row in enumerate(rows):
        upper = index % 2 == 1
        rail = (index // 2 + upper) * PAIR_PITCH
        sign = -1 if upper else 1

        def at(distance):
            return rail + sign * distance

        def dummy_gate(gate):
            x = (gate[0] + gate[2]) / 2
            block.poly_contact(x, at(0.37))
            block.rect(M1, x - 0.13, at(0.15), x + 0.13, at(0.37))

        def to_rail(strip):
            block.rect(M1, strip[0], at(0.15), strip[2], at(0.6))

        for edge_x in (left, right):
            edge = block.place("dac_edge", edge_x, at(0.6), flip=upper)
            dummy_gate(edge.gates[0])
            for strip in edge.strips:
                to_rail(strip)

        for column, code in enumerate(row):
            x0 = column * SLOT_PITCH
            pair = block.place("dac_pair", x0, at(0.6), flip=upper)
            if code == ".":
                drain, real = None, []
            elif code == "0":
                drain, real = 0, [0]
            else:
                drain, real = 1, [0, 1]
            for number, strip in enumerate(pair.strips):
                if number != drain:
                    to_rail(strip)
            for number, gate in enumerate(pair.gates):
                if number in real:
                    block.rect(POLY, gate[0], at(1.28), gate[2], at(1.46))
                else:
                    dummy_gate(gate)
            if drain is not None:
                x, y = pair.sd(drain)[0], at(0.85)
                bus = x0 + centre + DAC_BUS[code]
                block.via1(x, y)
                block.hline(M2, min(x, bus), max(x, bus), y)
                block.via2(bus, y)

    # gate bars on IB
    for pair in range(len(rows) // 2):
        y = pair * PAIR_PITCH + 1.61
        block.rect(POLY, 0.34, y - 0.15, 4 * SLOT_PITCH + 16.72, y + 0.15)
        for column in range(5):
            x = column * SLOT_PITCH + centre + DAC_BUS["A"]
            block.poly_contact(x, y)
            block.stack(x, y, 3)

    # rails and well ties
    for rail in range(len(rows) // 2 + 1):
        block.tap(left - 0.9, right + 9.58, rail * PAIR_PITCH, well=True)
    for x in (left - 0.9, right + 9.18):
        block.rect(M1, x, 0, x + 0.4, top)
    block.rect(NWELL, left - 1.21, -0.46, right + 9.89, top + 0.46)

    # column buses to the band
    ends = {}
    for column in range(5):
        codes = {row[column] for row in DAC_MAP}
        for code in codes:
            x, y = column * SLOT_PITCH + centre + DAC_BUS[code], DAC_BAND[DAC_NETS[code]]
            block.vline(M3, x, y - 0.145, top - 0.4)
            block.via2(x, y)
            ends.setdefault(DAC_NETS[code], []).append(x)
    for net, xs in ends.items():
        block.hline(M2, min(xs) - 0.145, max(xs) + 0.145, DAC_BAND[net])
    return ends

# A gate row runs between a VSS rail at y and a VDD rail at y + ROW_HEIGHT, with NMOS standing
# on y + 0.6, PMOS hanging from y + 4.6 and gate contacts in the channel between them.
ROW_HEIGHT = 5.2
COLUMN = 4.93
STAGE = 3.1


class Row:
    def __init__(self, block, y):
        self.block, self.y = block, y

    def nmos(self, name, x):
        return self.block.place(name, x, self.y + 0.6)

    def pmos(self, name, x):
        return self.block.place(name, x, self.y + 4.6 - active_height(name))

    def to_vss(self, strip):
        self.block.rect(M1, strip[0], self.y, strip[2], strip[1] + 0.1)

    def to_vdd(self, strip):
        self.block.rect(M1, strip[0], strip[3] - 0.1, strip[2], self.y + ROW_HEIGHT)

    def gate(self, height, shift, *gates):
        """Joins gates in the channel at y + height with one contact, moved sideways by shift."""
        y = self.y + height
        for box in gates:
            if box[3] < y:
                self.block.rect(POLY, box[0], box[3] - 0.05, box[2], y + 0.15)
            else:
                self.block.rect(POLY, box[0], y - 0.15, box[2], box[1] + 0.05)
        x = (gates[0][0] + gates[0][2]) / 2
        if shift:
            self.block.rect(POLY, min(x, x + shift), y - 0.15, max(x, x + shift), y + 0.15)
        self.block.poly_contact(x + shift, y)
        return x + shift, y

    def inverter(self, x, n, p, height=2.3):
        """Input pad left of the gate; returns the pad and the output's x on Metal1."""
        nmos = self.nmos(n, x)
        pmos = self.pmos(p, x + gate_centre(n) - gate_centre(p))
        self.to_vss(nmos.strips[0])
        self.to_vdd(pmos.strips[0])
        pad = self.gate(height, -0.2, nmos.gates[0], pmos.gates[0])
        out = max(nmos.strips[1][2], pmos.strips[1][2]) - 0.095
        self.block.rect(M1, out - 0.095, self.y + 0.6, out + 0.095, self.y + 4.6)
        return pad, out

    def nand(self, x, low=1.5):
        """Series NMOS and parallel PMOS with shared diffusion. A pad left, B pad right, output on Metal2 at
        x + 0.15 from y + low up."""
        na, nb = self.nmos("n_min", x), self.nmos("n_min", x + 0.51)
        pa, pb = self.pmos("p_min", x), self.pmos("p_min", x + 0.51)
        self.to_vss(nb.strips[1])
        self.to_vdd(pa.strips[1])
        middle = na.strips[1]
        self.block.rect(M1, middle[0], middle[1], middle[2], self.y + 1.2)
        a = self.gate(2.0, -0.8, na.gates[0], pa.gates[0])
        b = self.gate(2.6, 0.2, nb.gates[0], pb.gates[0])
        out = x + 0.15
        self.block.rect(M1, out - 0.08, self.y + 0.6, out + 0.08, self.y + low)
        for y in (low, 4.45):
            self.block.via1(out, self.y + y)
        self.block.via1(x + 1.17, self.y + 4.45)
        self.block.vline(M2, out, self.y + low, self.y + 4.45)
        self.block.hline(M2, out, x + 1.17, self.y + 4.45)
        return a, b, out

# The delay line is the DAC, its band of Metal2 lines, and one gate row (trim bits, test mux,
# nine starved stages, output gates and the one-shot bias copy) over the row of stage sinks.
LOGIC_Y = -10.2
X0 = 5.0
TRIM_X = -10.6
SINK_UNITS = 16


def delay_line():
    block = Block("delay_line")
    band = dac_array(block)
    row = Row(block, LOGIC_Y)
    y = LOGIC_Y
    pins = {}

    def column(index):
        return X0 + index * COLUMN

    # rails
    block.tap(-11.2, 96.6, y, well=False)
    block.tap(-11.2, 96.6, y + ROW_HEIGHT, well=True)
    block.rect(NWELL, -11.51, y + 1.91, 96.91, y + ROW_HEIGHT + 0.46)
    for x in (-9.83, 95.69):
        block.rect(M1, x, y + ROW_HEIGHT, x + 0.4, 0)

    # trim bits and switches
    risers = {}
    for bit in range(5):
        x = TRIM_X + 3.0 * bit
        pad, out = row.inverter(x, "n_inv", "p_min")
        block.stack(pad[0], pad[1], 3)
        block.vline(M3, pad[0], y - 3.0, pad[1])
        pins[f"TRIM{bit}"] = (pad[0], y - 3.0)
        switch = block.place("p_sw", x + 1.3, y + 4.1)
        block.rect(PSD, x + 0.9, y + 4.0, x + 1.2, y + 4.9)
        gate = row.gate(3.2, 0, switch.gates[0])
        block.rect(M1, out, gate[1] - 0.13, gate[0], gate[1] + 0.13)
        drain, source = switch.sd(0), switch.sd(1)
        block.rect(M1, source[0] - 0.08, source[1] - 0.13, x + 2.555, source[1] + 0.13)
        for net, at in ((f"D{bit}", drain[0]), ("NBIAS", x + 2.4)):
            block.via1(at, y + 4.35)
            block.vline(M2, at, y + 4.35, y + 5.0)
            block.via2(at, y + 5.0)
            block.vline(M3, at, y + 5.0, DAC_BAND[net])
            block.via2(at, DAC_BAND[net])
            risers.setdefault(net, []).append(at)

    # test mux
    first = column(6) - 4 * STAGE
    a = first - 8.5
    b, c, d = a + 2.1, a + 4.5, a + 6.9
    test_pad, testb = row.inverter(a, "n_inv", "p_min")
    in_a, testb_b, seln = row.nand(b)
    tin_a, test_b, selt = row.nand(c)
    seln_a, selt_b, n0 = row.nand(d)
    block.rect(M1, testb - 0.095, testb_b[1] - 0.13, testb_b[0], testb_b[1] + 0.13)

    block.stack(in_a[0], in_a[1], 3)
    block.vline(M3, in_a[0], y - 3.0, in_a[1])
    pins["IN"] = (in_a[0], y - 3.0)

    for pad in (test_pad, test_b, tin_a):
        block.stack(pad[0], pad[1], 3)
    block.vline(M3, test_pad[0], test_pad[1], y + 3.3)
    block.vline(M3, test_b[0], test_b[1], y + 3.3)
    block.vline(M3, tin_a[0], tin_a[1], y + 3.8)
    block.via3(test_pad[0], y + 3.3)
    block.via3(test_b[0], y + 3.3)
    block.via3(tin_a[0], y + 3.8)
    block.hline(M4, -11.2, tin_a[0] + 0.145, y + 3.8)
    pins["TIN"] = (-11.2, y + 3.8)

    block.via2(seln, y + 1.5)
    block.hline(M3, seln - 0.145, seln_a[0] + 0.145, y + 1.5)
    block.stack(seln_a[0], seln_a[1], 3)
    block.vline(M3, seln_a[0], y + 1.5, seln_a[1])
    block.via2(selt, y + 4.45)
    block.hline(M3, selt - 0.145, selt_b[0] + 0.145, y + 4.45)
    block.stack(selt_b[0], selt_b[1], 3)
    block.vline(M3, selt_b[0], selt_b[1], y + 4.45)

    # starved stages
    # Every fF of wire on N1 to N9 adds about one percent to the delay, so each stage is packed
    # around its node and the stages sit at STAGE pitch rather than over their sinks. The sinks
    # are reached with Metal2 jogs, the outer stages jogging higher so that no two cross.
    previous = n0
    for stage in range(1, 10):
        x = first + (stage - 1) * STAGE
        switch = block.place("n_min", x + 0.3, y + 1.3)
        pull_up = block.place("p_weak", x + 0.085, y + 2.22)
        row.to_vdd(pull_up.strips[0])
        gate = switch.gates[0]
        block.rect(POLY, gate[0], gate[3] - 0.05, gate[2], y + 1.8)
        gate = pull_up.gates[0]
        block.rect(POLY, gate[0], y + 2.0, gate[2], gate[1] + 0.05)
        pad = (x + 0.705, y + 1.91)
        block.poly_contact(*pad)
        if stage == 1:
            block.hline(M2, previous, pad[0], y + 2.0)
            block.via1(pad[0], y + 2.0)
        else:
            block.rect(M1, previous - 0.08, y + 1.78, pad[0], y + 2.04)
        low, high = switch.sd(1)[0], pull_up.sd(1)[0]
        block.rect(M1, low - 0.08, y + 1.3, high + 0.08, y + 1.6)
        block.rect(M1, high - 0.08, y + 1.3, high + 0.08, y + 2.52)
        source, sink = switch.sd(0)[0], column(stage + 1) + 0.45
        jog = y + (-0.35, 0.1, 0.55, 1.0)[abs(stage - 5) - 1] if stage != 5 else y + 1.4
        block.via1(source, y + 1.4)
        block.vline(M2, source, jog - 0.1, y + 1.4, 0.29)
        block.hline(M2, min(source, sink) - 0.1, max(source, sink) + 0.1, jog)
        block.vline(M2, sink, y - 0.85, jog + 0.1)
        if stage < 9:
            load = row.nmos("n_cap_odd" if stage % 2 else "n_cap_even", x + 1.4)
            for strip in load.strips:
                row.to_vss(strip)
            gate = load.gates[0]
            block.rect(POLY, gate[0], gate[3] - 0.05, gate[2], y + 2.06)
            block.poly_contact((gate[0] + gate[2]) / 2, y + 1.91)
        previous = high

    # output gates
    e = first + 8 * STAGE + 1.8
    f, g = e + 2.1, e + 4.5
    pad, out = row.inverter(e, "n_buf", "p_buf")
    block.rect(M1, previous - 0.08, y + 1.78, pad[0] + 0.13, y + 2.04)
    block.rect(M1, pad[0] - 0.13, y + 1.78, pad[0] + 0.13, y + 2.3)
    out_a, test_t, toutb = row.nand(f)
    block.rect(M1, out - 0.095, out_a[1] - 0.13, out_a[0], out_a[1] + 0.13)
    block.stack(test_t[0], test_t[1], 3)
    block.vline(M3, test_t[0], test_t[1], y + 3.3)
    block.via3(test_t[0], y + 3.3)
    block.hline(M4, -11.2, test_t[0] + 0.145, y + 3.3)
    pins["TEST"] = (-11.2, y + 3.3)
    pad, tout = row.inverter(g, "n_buf", "p_buf")
    block.hline(M2, toutb, pad[0], y + 1.6)
    block.via1(pad[0], y + 1.6)
    block.rect(M1, pad[0] - 0.13, y + 1.6, pad[0] + 0.13, y + 2.3)
    pins["OUT"] = (out, y + 3.0)
    pins["TOUT"] = (tout, y + 3.0)

    # sinks, NBIAS diodes at both ends, the threshold stage on four units joined on Metal2
    for unit in range(SINK_UNITS):
        x = column(unit) + 0.45
        sink = block.place("sink_edge", x - 4.53, y - 0.6, flip=True)
        block.rect(M1, sink.strips[0][0], y - 0.7, sink.strips[0][2], y)
        gate = sink.gates[0]
        if unit in (0, SINK_UNITS - 1):
            block.rect(M1, sink.strips[1][0], y - 0.7, sink.strips[1][2], y)
            centre = (gate[0] + gate[2]) / 2
            block.poly_contact(centre, y - 0.37)
            block.rect(M1, centre - 0.13, y - 0.37, centre + 0.13, y)
            continue
        block.rect(POLY, gate[0], y - 1.46, gate[2], gate[1] + 0.05)
        if unit in (1, SINK_UNITS - 2):
            block.rect(M1, x - 0.13, y - 1.61, x + 0.13, y - 0.6)
            block.poly_contact(x, y - 1.61)
        else:
            block.via1(x, y - 0.85)
    block.hline(M2, column(10) + 0.45, column(13) + 0.45, y - 0.85)
    block.rect(POLY, column(1) - 4.19, y - 1.76, column(SINK_UNITS - 2) + 0.6, y - 1.46)
    tap_x = column(6) + 2.5
    block.poly_contact(tap_x, y - 1.61)
    block.stack(tap_x, y - 1.61, 3)
    block.vline(M3, tap_x, y - 1.61, DAC_BAND["NBIAS"])
    block.via2(tap_x, DAC_BAND["NBIAS"])
    risers["NBIAS"].append(tap_x)

    # one-shot bias copy
    x = 69.6
    diode_a = row.pmos("osc_p", x)
    diode_b = row.pmos("osc_p", x + 8.93)
    mirror = row.pmos("osc_p", x + 17.86)
    feed = row.nmos("osc_n", x)
    for strip in (diode_a.strips[0], diode_b.strips[1], mirror.strips[0]):
        row.to_vdd(strip)
    row.to_vss(feed.strips[0])
    block.rect(POLY, diode_a.gates[0][0], y + 2.15, mirror.gates[0][2], y + 2.45)
    pios = feed.sd(1)[0]
    block.rect(M1, pios - 0.08, y + 0.6, pios + 0.08, y + 4.6)
    block.poly_contact(pios, y + 2.3)
    block.rect(M1, pios - 0.08, y + 3.4, diode_b.strips[0][2], y + 3.6)
    gate = feed.gates[0]
    block.rect(POLY, gate[2] - 0.9, y + 1.67, pios + 0.92, y + 1.97)
    tab = pios + 0.77
    block.poly_contact(tab, y + 1.82)
    block.stack(tab, y + 1.82, 3)
    block.vline(M3, tab, y + 1.82, DAC_BAND["NBIAS"])
    block.via2(tab, DAC_BAND["NBIAS"])
    risers["NBIAS"].append(tab)
    pins["IOS"] = (mirror.sd(1)[0], mirror.sd(1)[1])

    # band lines
    for net, xs in risers.items():
        xs = xs + band.get(net, [])
        block.hline(M2, min(xs) - 0.145, max(xs) + 0.145, DAC_BAND[net])
    block.hline(M2, -11.2, min(band["IB"]), DAC_BAND["IB"])
    pins["IB"] = (-11.2, DAC_BAND["IB"])
    return block, pins


# The lower half is symmetric about CENTRE. Each leg has six capacitor units: two stand one
# above the other at an edge, P on the left and N on the right, with the comparator between
# them and the bent resistors under it, and four lie in a row along the bottom, the outer one
# under the column. The bottom plates (Metal5) carry the input, so their 2 fF a unit to the
# substrate hangs on the driven pin rather than on the comparator input. The top plates
# (TopMetal1) come down to a Metal5 spine beside the column, which takes the resistor end and
# the lead to the input pair.
CENTRE = 42.7
UNIT = 12.6
PITCH = 13.2
CAP_X = -10.9
CAP_Y = (-28.1, -41.3)
ROW_Y = -54.5
ROW_UNITS = 4
SPINE_X = 3.1
TAB_Y = -22.0
TAP_Y, VCM_Y = -39.8, -40.5
EDGE = 97.0
LEAD_Y = -16.8


def mirror(x):
    return 2 * CENTRE - x


def highpass():
    block = Block("highpass")
    pins = {}
    for leg, side in (("P", 1), ("N", -1)):
        x = CAP_X if side > 0 else mirror(CAP_X + UNIT)
        for y in CAP_Y:
            block.place("hp_cap", x, y)
        row = [x + side * index * PITCH for index in range(ROW_UNITS)]
        for unit_x in row:
            block.place("hp_cap", unit_x, ROW_Y)

        # top plates, the column and the row as one plate
        block.rect(TM1, x, ROW_Y, x + UNIT, CAP_Y[0] + UNIT)
        block.rect(TM1, min(row), ROW_Y, max(row) + UNIT, ROW_Y + UNIT)

        # down to the spine
        spine = SPINE_X if side > 0 else mirror(SPINE_X)
        inner = x + UNIT if side > 0 else x
        block.rect(TM1, inner, TAB_Y - 0.82, spine + side * 0.82, TAB_Y + 0.82)
        block.rect(TOPVIA1, spine - 0.21, TAB_Y - 0.21, spine + 0.21, TAB_Y + 0.21)
        block.rect(M5, spine - 0.5, TAB_Y - 0.5, spine + 0.5, TAB_Y + 0.5)
        pins["OUT" + leg] = spine

        # bottom plates overlap, so the column and row are one plate
        pins["IN" + leg] = (x - 0.2 if side > 0 else x + UNIT + 0.2, CAP_Y[0] + UNIT / 2)
    pins["VCM"] = (-11.2, filter_resistors(block))
    return block, pins


def filter_resistors(block):
    """The bent resistors under the comparator: OUTP's ends on the left, OUTN's on the right.
    Each output end reaches its spine on Metal5, and the spine runs up to the lead."""
    upper = block.place("hp_res", 4.0, -35.0, turn=-1)
    lower = block.place("hp_res", mirror(4.0), -38.5, turn=1)
    outp, vcm_left = sorted(map(upper.sd, (0, 1)), key=lambda end: -end[1])
    outn, vcm_right = sorted(map(lower.sd, (0, 1)), key=lambda end: -end[1])
    for (x, y), spine in ((outp, SPINE_X), (outn, mirror(SPINE_X))):
        block.rect(M5, min(x, spine) - 0.2, y - 0.2, max(x, spine) + 0.2, y + 0.2)
        block.vline(M5, spine, y - 0.2, LEAD_Y + 0.2, 0.4)
        block.stack(x, y, 5)
    for x, y in (vcm_left, vcm_right):
        block.via1(x, y)
        block.vline(M2, x, VCM_Y, y)
    block.hline(M2, -11.2, vcm_right[0] + 0.1, VCM_Y)
    block.tap(4.5, 80.5, TAP_Y, well=False)
    return VCM_Y


# Comparator. Its latch nodes carry a few fF and each fF of wire on them adds most of a ns, so
# the signal path is packed and the bias devices sit aside. A PMOS row hangs from the VDD rail
# with the mirrors and the input pair (A B B A A B B A between dummies, xd2 and xd1 outside).
# Under the pair the preamplifier loads stand upright (xm3, the bleed reference xndb, the
# bleeds xbla xblb xblb xbla, xm4). To the right a two-tier cell holds the stage 2 loads (xm9
# xm7 xm8 xm10 between dummies) over the stage 2 pair (xm5 xm6 between dummies, shorted xn6 and
# xn5 outside), then the push-pull and buffer columns. The tail array hangs under that cell and
# the hysteresis resistors lie in a VDD well at the bottom.
CMP_VDD, CMP_TOP, CMP_GATE_P = -14.4, -15.0, -17.45
LINE = dict(PA=-17.95, TAIL=-18.45, PB=-18.95, IB=-19.45, INP=-19.95, INN=-20.45)
CELL = dict(GATE_P=-16.45, HA=-16.95, HB=-17.95, PA2=-18.45, STAGE2=-18.45, MID=-18.95, GATE_N=-19.45, VSS=-21.8)
LOADS_TOP, LOADS_VSS = -21.5, -28.8
TAIL_ROW = dict(GATE=-23.9, TAIL2=-24.4, BN=-24.9)
CMP_RES = (-30.3, -31.7)
LEVEL = {**LINE, **CELL, **TAIL_ROW}


def comparator():
    block = Block("comparator")
    pins = {}
    spans = {}

    def on(net, x):
        spans.setdefault(net, []).append(x)

    def centre(box):
        return (box[0] + box[2]) / 2

    def gate(box, y, shift=0.0):
        """Poly from the gate to a contact at y, moved sideways by shift; returns the contact."""
        x = centre(box)
        if y < box[1]:
            block.rect(POLY, box[0], y - 0.15, box[2], box[1] + 0.05)
        else:
            block.rect(POLY, box[0], box[3] - 0.05, box[2], y + 0.15)
        if shift:
            block.rect(POLY, min(x, x + shift) - 0.065, y - 0.15, max(x, x + shift) + 0.065, y + 0.15)
        block.poly_contact(x + shift, y)
        return x + shift, y

    def stub(x, y0, y1, via=True):
        """Metal1 from y0 to y1, with a via to Metal2 at y1."""
        block.rect(M1, x - 0.08, min(y0, y1), x + 0.08, max(y0, y1))
        if via:
            block.via1(x, y1)
        return x

    def tie_top(device):
        """A PMOS dummy: strips and gate on the VDD rail, the gate through a contact above the active."""
        for strip in device.strips:
            block.rect(M1, strip[0], strip[3] - 0.1, strip[2], CMP_VDD)
        block.rect(M1, device.strips[0][0], CMP_VDD - 0.5, device.strips[-1][2], CMP_VDD)
        box = device.gates[0]
        block.rect(POLY, box[0], box[3] - 0.05, box[2], box[3] + 0.1)
        block.poly_contact(centre(box), CMP_VDD - 0.37)
        block.rect(M1, centre(box) - 0.13, CMP_VDD - 0.37, centre(box) + 0.13, CMP_VDD)

    def tie_bottom(device, rail):
        """An NMOS dummy standing on rail: strips and gate on VSS, the gate through a contact below the active."""
        for strip in device.strips:
            block.rect(M1, strip[0], rail, strip[2], strip[1] + 0.1)
        block.rect(M1, device.strips[0][0], rail, device.strips[-1][2], rail + 0.5)
        box = device.gates[0]
        block.rect(POLY, box[0], box[1] - 0.1, box[2], box[1] + 0.05)
        block.poly_contact(centre(box), rail + 0.37)
        block.rect(M1, centre(box) - 0.13, rail, centre(box) + 0.13, rail + 0.37)

    # PMOS row
    row = {}
    x = 12.02
    for label, name in (("xmrb", "cmp_ref_bleed"), ("xml", "cmp_unit"), ("xmr", "cmp_ref"), ("xmb", "cmp_unit"),
                        ("xmt", "cmp_tail"), ("xd2", "cmp_neutral_p"), ("pl", "cmp_pair_end"), ("pair", "cmp_pair"),
                        ("pr", "cmp_pair_end"), ("xd1", "cmp_neutral_p")):
        row[label] = block.place(name, x, CMP_TOP - active_height(name))
        x += active_width(name) + 0.3
    block.rect(PSD, row["xmrb"].strips[0][0] - 0.25, CMP_TOP - 2.3, row["xd1"].strips[1][2] + 0.25, CMP_TOP + 0.3)
    block.rect(NWELL, 11.71, CMP_TOP - 2.31, row["xd1"].strips[1][2] + 0.46, CMP_VDD)

    # mirrors
    tail = row["xmt"]
    for strip in tail.strips[0::2]:
        block.rect(M1, strip[0], strip[3] - 0.1, strip[2], CMP_VDD)
    block.rect(POLY, tail.gates[0][0], CMP_GATE_P - 0.15, tail.gates[-1][2], tail.gates[0][1] + 0.05)
    block.poly_contact(centre(tail.gates[2]), CMP_GATE_P)
    on("IB", stub(centre(tail.gates[2]), CMP_GATE_P, LINE["IB"]))
    for strip in tail.strips[1::2]:
        on("TAIL", stub(centre(strip), strip[1], LINE["TAIL"]))
    for label in ("xmrb", "xml", "xmr", "xmb"):
        device = row[label]
        block.rect(M1, device.strips[0][0], device.strips[0][3] - 0.1, device.strips[0][2], CMP_VDD)
        pad = gate(device.gates[0], CMP_GATE_P)
        on("IB", stub(pad[0], pad[1], LINE["IB"]))
    on("IB", stub(row["xmb"].sd(1)[0], row["xmb"].strips[1][1], LINE["IB"]))
    drains = {label: row[label].sd(1) for label in ("xmrb", "xml", "xmr")}
    for label, (x, y) in drains.items():
        block.stack(x, y, 4 if label == "xml" else 3)

    # input pair, its dummies and the neutralising devices
    pair = row["pair"]
    for number, strip in enumerate(pair.strips):
        net = "TAIL" if number % 2 else ("PA" if number % 4 == 0 else "PB")
        on(net, stub(centre(strip), strip[1], LINE[net]))
    for number, box in enumerate(pair.gates):
        net = "INP" if number in (0, 3, 4, 7) else "INN"
        pad = gate(box, CMP_GATE_P)
        on(net, stub(pad[0], pad[1], LINE[net]))
    for label in ("pl", "pr"):
        tie_top(row[label])
    for label, net, own in (("xd2", "INN", "PA"), ("xd1", "INP", "PB")):
        device = row[label]
        a, b = device.strips
        block.rect(M1, a[0], a[3] - 0.3, b[2], a[3])
        pad = gate(device.gates[0], CMP_GATE_P, 0.25 if label == "xd2" else -0.25)
        on(net, stub(pad[0], pad[1], LINE[net]))
        riser = a if label == "xd2" else b
        on(own, stub(centre(riser), riser[1], LINE[own]))
    pins["INP"] = (row["pl"].sd(0)[0] - 0.5, LINE["INP"])
    pins["INN"] = (row["pr"].sd(1)[0] + 0.5, LINE["INN"])
    on("INP", pins["INP"][0])
    on("INN", pins["INN"][0])

    # preamplifier loads, upright under the pair with their drains at the top
    left = CENTRE - 2.16
    loads = {}
    for label, name, dx in (("xm3", "cmp_load", 0), ("xndb", "cmp_bleed_ref", 1.14), ("a1", "cmp_bleed_ref", 1.65),
                            ("b1", "cmp_bleed_ref", 2.16), ("b2", "cmp_bleed_ref", 2.67), ("a2", "cmp_bleed_ref", 3.18),
                            ("xm4", "cmp_load", 4.02)):
        height = active_width(name)
        loads[label] = block.place(name, left + dx + 0.3, LOADS_TOP - height, turn=1)
    for device in loads.values():
        strip = device.strips[0]
        block.rect(M1, strip[0], LOADS_VSS, strip[2], strip[3])
    bleeds = [loads[label] for label in ("xndb", "a1", "b1", "b2", "a2")]
    block.rect(POLY, bleeds[0].gates[0][0] - 0.3, bleeds[0].gates[0][1], bleeds[-1].gates[0][2], bleeds[0].gates[0][3])
    middle = (bleeds[0].gates[0][1] + bleeds[0].gates[0][3]) / 2
    bb = bleeds[0].gates[0][0] - 0.15
    block.poly_contact(bb, middle)
    top = LOADS_TOP - 0.15
    low = LOADS_TOP - 1.15
    xndb = loads["xndb"].strips[1]
    block.rect(M1, bb - 0.08, middle, bb + 0.08, top + 0.08)
    block.rect(M1, bb - 0.08, top - 0.08, xndb[2], top + 0.08)
    for label, net in (("xm3", "PA"), ("xm4", "PB")):
        device = loads[label]
        side = -1 if label == "xm3" else 1
        box = device.gates[0]
        pad_x = (box[0] - 0.15) if side < 0 else (box[2] + 0.15)
        block.rect(POLY, min(pad_x, centre(box)) - 0.15, middle - 0.15, max(pad_x, centre(box)) + 0.15, middle + 0.15)
        block.poly_contact(pad_x, middle)
        level = top if net == "PA" else low
        strip = device.strips[1]
        block.rect(M1, pad_x - 0.08, middle, pad_x + 0.08, level + 0.08)
        block.rect(M1, min(pad_x, strip[0]) - 0.08, level - 0.08, max(pad_x, strip[2]) + 0.08, level + 0.08)
        if net == "PB":
            block.rect(M1, centre(strip) - 0.08, low, centre(strip) + 0.08, strip[3])
    for label in ("xm3", "a1", "a2"):
        block.via1(loads[label].sd(1)[0], top)
    for label in ("b1", "b2", "xm4"):
        x = loads[label].sd(1)[0]
        block.rect(M1, x - 0.08, low, x + 0.08, loads[label].strips[1][3])
        block.via1(x, low)
    pa_rise, pb_rise = left - 0.7, left + 4.82
    block.hline(M2, pa_rise - 0.145, loads["a2"].sd(1)[0] + 0.145, top)
    block.hline(M2, loads["b1"].sd(1)[0] - 0.145, pb_rise + 0.145, low)
    for x, y, net in ((pa_rise, top, "PA"), (pb_rise, low, "PB")):
        block.via2(x, y)
        block.vline(M3, x, y, LINE[net])
        block.via2(x, LINE[net])
        on(net, x)
    block.tap(left - 0.8, left + 5.6, LOADS_VSS, well=False)

    # BB: bleed gates to the reference PMOS
    x, y = drains["xmrb"]
    route = LOADS_TOP - 2.6
    block.rect(M1, bb - 0.08, route, bb + 0.08, middle)
    block.via1(bb, route)
    block.hline(M2, x, bb, route)
    block.via2(x, route)
    block.vline(M3, x, route, y)

    # stage 2 cell: loads hang from the rail, the pair stands on the cell's VSS rail
    cell_vss = CELL["VSS"]

    def stand(name, x):
        return block.place(name, x, cell_vss + 0.6)

    n = {}
    x = 50.3
    for label, name in (("xn6", "cmp_neutral_n"), ("sl", "cmp_stage_end"), ("stage", "cmp_stage"), ("sr", "cmp_stage_end"),
                        ("xn5", "cmp_neutral_n")):
        n[label] = stand(name, x)
        x += active_width(name) + 0.3
    stage = n["stage"]
    middle_x = (n["xn6"].strips[0][0] + n["xn5"].strips[1][2]) / 2
    p = {}
    x = middle_x - 3.24
    for label, name in (("dl", "cmp_cross"), ("xm9", "cmp_cross"), ("xm7", "cmp_diode"), ("xm8", "cmp_diode"),
                        ("xm10", "cmp_cross"), ("dr", "cmp_cross")):
        p[label] = block.place(name, x, CMP_TOP - active_height(name))
        x += active_width(name) + 0.3
    for label in ("dl", "dr"):
        tie_top(p[label])
    for label in ("sl", "sr"):
        tie_bottom(n[label], cell_vss)
    block.rect(M1, p["xm9"].strips[0][0], p["xm9"].strips[0][3] - 0.1, p["xm9"].strips[0][2], CMP_VDD)
    block.rect(M1, p["xm10"].strips[1][0], p["xm10"].strips[1][3] - 0.1, p["xm10"].strips[1][2], CMP_VDD)
    junction = {}
    for left_label, right_label, net in (("xm9", "xm7", "HA"), ("xm8", "xm10", "HB")):
        a, b = p[left_label].strips[1], p[right_label].strips[0]
        block.rect(M1, a[0], min(a[1], b[1]), b[2], min(a[3], b[3]))
        junction[net] = (a[2] + b[0]) / 2
        on(net, stub(junction[net], min(a[1], b[1]), CELL[net]))
    for label, net in (("xm9", "HB"), ("xm7", "HA"), ("xm8", "HB"), ("xm10", "HA")):
        pad = gate(p[label].gates[0], CELL["GATE_P"])
        on(net, stub(pad[0], pad[1], CELL[net]))
    ends = {}
    for label, strip, net in (("xm7", 1, "RA"), ("xm8", 0, "RB")):
        x, y = p[label].sd(strip)
        block.stack(x, y, 3)
        ends[net] = x
    for number, net in ((0, "HA"), (2, "HB")):
        strip = stage.strips[number]
        x = centre(strip)
        stub(x, strip[3], CELL[net], via=False)
        block.rect(M1, min(x, junction[net]) - 0.13, CELL[net] - 0.13, max(x, junction[net]) + 0.13, CELL[net] + 0.13)
    for number, net in ((0, "PA2"), (1, "PB")):
        pad = gate(stage.gates[number], CELL["GATE_N"])
        on(net, stub(pad[0], pad[1], LEVEL[net]))
    for label, net, gate_net, side in (("xn6", "HA", "PB", -1), ("xn5", "HB", "PA2", 1)):
        device = n[label]
        a, b = device.strips
        block.rect(M1, a[0], cell_vss + 0.38, b[2], cell_vss + 0.54)
        for strip in (a, b):
            block.rect(M1, strip[0], cell_vss + 0.38, strip[2], strip[1] + 0.1)
        riser = a if side < 0 else b
        on(net, stub(centre(riser), riser[3], CELL[net]))
        box = device.gates[0]
        shift = (b[2] + 0.31 - centre(box)) if side < 0 else (a[0] - 0.31 - centre(box))
        pad = gate(box, CELL["GATE_N"], shift)
        on(gate_net, stub(pad[0], pad[1], LEVEL[gate_net]))
    x = n["xn6"].strips[0][0] - 0.7
    block.rect(M1, x - 0.08, CELL["PA2"], x + 0.08, LINE["PA"])
    block.via1(x, LINE["PA"])
    block.via1(x, CELL["PA2"])
    on("PA", x)
    on("PA2", x)
    x, y = stage.sd(1)
    jog = stage.strips[0][0] - 0.6
    block.via1(x, y)
    block.hline(M2, jog - 0.1, x, y)
    block.via2(jog, y)
    tail2 = jog

    # push-pull and buffer columns, each PMOS over its NMOS partner
    columns = {}
    x = n["xn5"].strips[1][2] + 0.9
    for label, upper_name, lower_name in (("pull", "cmp_switch", "cmp_pull_diode"), ("sink", "cmp_pull_up", "cmp_pull"),
                                          ("first", "p_min", "n_inv"), ("last", "p_buf", "n_buf")):
        upper = block.place(upper_name, x, CMP_TOP - active_height(upper_name))
        drain = upper.sd(1)[0]
        lower = stand(lower_name, drain - Device(KIT[lower_name], 0, 0, False, 0).sd(1)[0])
        block.rect(M1, drain - 0.095, lower.strips[1][1], drain + 0.095, upper.strips[1][3])
        block.rect(M1, lower.strips[0][0], cell_vss, lower.strips[0][2], lower.strips[0][1] + 0.1)
        columns[label] = (upper, lower, drain)
        x = max(upper.strips[1][2], lower.strips[1][2]) + 1.1
    for label in ("sink", "first", "last"):
        strip = columns[label][0].strips[0]
        block.rect(M1, strip[0], strip[3] - 0.1, strip[2], CMP_VDD)
    inputs = {}
    for label, net in (("first", "STAGE2"), ("last", "MID")):
        upper, lower, drain = columns[label]
        top_pad = gate(upper.gates[0], CELL["GATE_P"], -0.2)
        gate(lower.gates[0], CELL["GATE_N"], top_pad[0] - centre(lower.gates[0]))
        block.rect(M1, top_pad[0] - 0.08, CELL["GATE_N"], top_pad[0] + 0.08, CELL["GATE_P"])
        block.via1(top_pad[0], CELL[net])
        inputs[net] = top_pad[0]
    for driver, net in (("sink", "STAGE2"), ("first", "MID")):
        block.via1(columns[driver][2], CELL[net])
        block.hline(M2, columns[driver][2], inputs[net], CELL[net])
    for label, net in (("pull", "HA"), ("sink", "HB")):
        pad = gate(columns[label][0].gates[0], CELL["GATE_P"], -0.2)
        on(net, stub(pad[0], pad[1], CELL[net]))
    pull = columns["pull"][2]
    gate(columns["pull"][1].gates[0], CELL["GATE_N"], pull - centre(columns["pull"][1].gates[0]))
    pad = gate(columns["sink"][1].gates[0], CELL["GATE_N"], -0.2)
    block.rect(M1, pull, pad[1] - 0.13, pad[0], pad[1] + 0.13)
    out = columns["last"][2]
    block.via1(out, CMP_TOP - 0.5)
    block.vline(M2, out, CMP_TOP - 0.5, -13.5)
    pins["OUT"] = (out, -13.6)
    limit = columns["pull"][0].sd(0)
    block.stack(*limit, 4)
    x, y = drains["xml"]
    block.rect(M4, x - 0.195, y - 0.195, x + 0.195, y + 0.195)
    block.via3(x, y)
    block.hline(M4, x, limit[0] + 0.1, y)
    block.vline(M4, limit[0], y - 0.1, limit[1])
    cell_right = x = columns["last"][2] + 1.0
    block.tap(46.0, 81.3, cell_vss, well=False)
    block.rect(NWELL, p["dl"].strips[0][0] - 0.5, CMP_TOP - 1.31, cell_right + 0.31, CMP_VDD)

    # tail array under the cell: xnd, the twelve fingers of xmh and a dummy
    hang = {}
    x = 46.2
    for label, name in (("xnd", "cmp_sink_ref"), ("xmh", "cmp_sink"), ("dummy", "cmp_sink_ref")):
        hang[label] = block.place(name, x, cell_vss - 0.6, flip=True)
        x += active_width(name) + 0.3
    xnd, xmh, dummy = hang["xnd"], hang["xmh"], hang["dummy"]
    for strip in (xnd.strips[0], *xmh.strips[0::2], *dummy.strips):
        block.rect(M1, strip[0], strip[1] - 0.1, strip[2], cell_vss)
    box = dummy.gates[0]
    block.rect(POLY, box[0], box[3] - 0.05, box[2], box[3] + 0.1)
    block.poly_contact(centre(box), cell_vss - 0.37)
    block.rect(M1, centre(box) - 0.13, cell_vss - 0.37, centre(box) + 0.13, cell_vss)
    for strip in xmh.strips[1::2]:
        on("TAIL2", stub(centre(strip), strip[1], TAIL_ROW["TAIL2"]))
    block.rect(POLY, xnd.gates[0][0], TAIL_ROW["GATE"] - 0.15, xmh.gates[-1][2], TAIL_ROW["GATE"] + 0.15)
    for box in (*xnd.gates, *xmh.gates):
        block.rect(POLY, box[0], TAIL_ROW["GATE"], box[2], box[1] + 0.05)
    x = centre(xnd.strips[1])
    block.poly_contact(x, TAIL_ROW["GATE"])
    on("BN", stub(x, xnd.strips[1][1] + 0.1, TAIL_ROW["BN"]))
    block.vline(M3, tail2, TAIL_ROW["TAIL2"], stage.sd(1)[1])
    block.via2(tail2, TAIL_ROW["TAIL2"])
    on("TAIL2", tail2)
    x, y = drains["xmr"]
    block.vline(M3, x, TAIL_ROW["BN"], y)
    block.via2(x, TAIL_ROW["BN"])
    on("BN", x)

    for net, xs in spans.items():
        block.hline(M2, min(xs) - 0.145, max(xs) + 0.145, LEVEL[net])

    # hysteresis resistors in a VDD well, RA and RB at their left ends
    heads = {}
    start = 30.5
    for y, net in zip(CMP_RES, ("RA", "RB")):
        resistor = block.place("cmp_res", start, y, turn=-1)
        (near, near_y), (far, far_y) = sorted(map(resistor.sd, (0, 1)))
        x = ends[net]
        block.stack(near, near_y, 3)
        block.rect(M3, near - 0.1, near_y - 0.1, x + 0.1, near_y + 0.1)
        block.vline(M3, x, near_y, CMP_TOP - 0.15)
        heads[net] = (far, far_y)
    tie_y = CMP_RES[1] - 1.2
    far = max(end[0] for end in heads.values())
    block.tap(start - 0.8, far + 0.5, tie_y, well=True)
    block.rect(NWELL, start - 1.11, tie_y - 0.46, far + 0.81, CMP_RES[0] + 0.8)
    for far_x, far_y in heads.values():
        block.rect(M1, far_x - 0.13, tie_y, far_x + 0.13, far_y)
    x = far + 0.2
    block.stack(x, tie_y, 3)
    block.stack(x, CMP_VDD, 3)
    block.vline(M3, x, tie_y, CMP_VDD)

    # rails
    block.tap(3.9, 81.5, CMP_VDD, well=True)
    pins["IB"] = (min(spans["IB"]), LINE["IB"])
    pins["VSS"] = [(left + 2.0, LOADS_VSS), (52.0, cell_vss)]
    return block, pins


# top cell
TRIM_Y = [-11.2 - 0.5 * bit for bit in range(5)]
VDD_STRAPS = (35.5, 58.0)
VSS_STRAP = (33.0, 25.0, -12.8)


def usb_path():
    top = Block("usb_path")
    delay, delay_pins = delay_line()
    filter_block, filter_pins = highpass()
    compare, compare_pins = comparator()
    for block in (delay, filter_block, compare):
        top.add(block)
    ports = {}

    # USB
    (in_x, in_y), (out_x, out_y) = delay_pins["IN"], compare_pins["OUT"]
    top.vline(M3, in_x, out_y, in_y)
    top.via2(in_x, out_y)
    top.hline(M2, min(in_x, out_x) - 0.1, max(in_x, out_x) + 0.1, out_y)

    # HPP and HPN on Metal5 from the plates to the pair's gate lines
    for plate, gate in (("OUTP", "INP"), ("OUTN", "INN")):
        edge, (x, y) = filter_pins[plate], compare_pins[gate]
        top.rect(M5, min(edge, x) - 0.2, LEAD_Y - 0.2, max(edge, x) + 0.2, LEAD_Y + 0.2)
        top.rect(M4, x - 0.195, LEAD_Y - 0.195, x + 0.195, LEAD_Y + 0.195)
        top.via4(x, LEAD_Y)
        top.via3(x, LEAD_Y)
        top.vline(M3, x, y, LEAD_Y)
        top.via2(x, y)

    # supplies
    for x in VDD_STRAPS:
        top.vline(M3, x, CMP_VDD, LOGIC_Y + ROW_HEIGHT)
        for y in (CMP_VDD, LOGIC_Y + ROW_HEIGHT):
            top.stack(x, y, 3)
    upper_x, lower_x, jog = VSS_STRAP
    top.vline(M3, upper_x, jog - 0.1, LOGIC_Y)
    top.hline(M3, lower_x - 0.1, upper_x + 0.1, jog)
    top.vline(M3, lower_x, TAP_Y, jog + 0.1)
    top.stack(upper_x, LOGIC_Y, 3)
    top.stack(lower_x, TAP_Y, 3)
    for x, y in compare_pins["VSS"]:
        top.rect(M4, lower_x - 0.195, y - 0.195, lower_x + 0.195, y + 0.195)
        top.via3(lower_x, y)
        top.hline(M4, lower_x, x, y)
        top.stack(x, y, 4)
    ports["VDD"] = (M1, 0, LOGIC_Y + ROW_HEIGHT)
    ports["VSS"] = (M1, 0, LOGIC_Y)

    # left edge ports
    for bit, y in enumerate(TRIM_Y):
        x = delay_pins[f"TRIM{bit}"][0]
        top.via3(x, y)
        top.hline(M4, -11.2, x, y)
        ports[f"TRIM{bit}"] = (M4, -11.1, y)
    x, y = compare_pins["IB"]
    top.stack(x, y, 3)
    top.vline(M3, x, y, -13.7)
    top.via3(x, -13.7)
    top.hline(M4, -11.2, x, -13.7)
    ports["IBU"] = (M4, -11.1, -13.7)
    ports["TEST"] = (M4, -11.1, delay_pins["TEST"][1])
    ports["TIN"] = (M4, -11.1, delay_pins["TIN"][1])
    ports["IBD"] = (M2, -11.1, delay_pins["IB"][1])
    ports["VCM"] = (M2, -11.1, filter_pins["VCM"][1])
    ports["INP"] = (M5, *filter_pins["INP"])

    # right edge ports
    for net, pin, y in (("USBD", "OUT", LOGIC_Y + 2.8), ("TOUT", "TOUT", LOGIC_Y + 3.7)):
        x = delay_pins[pin][0]
        top.stack(x, y, 4)
        top.hline(M4, x, EDGE, y)
        ports[net] = (M4, EDGE - 0.1, y)
    x, y = delay_pins["IOS"]
    top.rect(M1, x - 0.08, y - 0.13, EDGE, y + 0.13)
    ports["IOS"] = (M1, EDGE - 0.1, y)
    ports["INN"] = (M5, *filter_pins["INN"])

    for net, (layer, x, y) in ports.items():
        top.label(layer, net, x, y)
    return top


def main():
    library = gdstk.Library("usb_path", unit=1e-6, precision=1e-9)
    top = usb_path()
    library.add(top.cell, *top.cell.dependencies(True))
    library.write_gds(sys.argv[2])


if __name__ == "__main__":
    main()
