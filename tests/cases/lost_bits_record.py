"""A saved link record with four lost bits of known cause, for the lost-bit reading tests.

Frame of 16 data bits (frame indices 12 to 27): bit 14 (a zero) has an EDGE from a glitch,
bit 18 (a one) has a true pulse too short for an EDGE, one CARRIER pulse is missing at 26.6 us
(bit 26 gets no clock), and bit 13 is received wrong with nothing to show for it."""

import importlib.util
from pathlib import Path

import numpy as np

from link import stimulus

ROOT = Path(__file__).resolve().parent.parent.parent
SPEC = importlib.util.spec_from_file_location("lost_bits", ROOT / "scripts/lost_bits.py")
lost_bits = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lost_bits)

VDD = 1.2
STEP = 1e-9
LAG = -50e-9
DATA_BITS = 16
GLITCH_BIT, SHORT_BIT, SLIP_BIT, UNKNOWN_BIT = 14, 18, 26, 13
SLIP_AT = 26.7e-6


def square(time, starts, width):
    wave = np.zeros_like(time)
    for start in starts:
        wave[(time >= start) & (time < start + width)] = VDD
    return wave


def record(drop_slip=True):
    bits = stimulus.frame(DATA_BITS)
    bit_time = stimulus.BIT_TIME
    time = np.arange(0, len(bits) * bit_time, STEP)

    # CARRIER at its lag behind the sent carrier at the pins
    carrier = np.where(lost_bits.sent_wave(time + STEP / 2 - LAG, bits, bit_time, 0.0) > 0, VDD, 0.0)
    if drop_slip:
        carrier[(time >= SLIP_AT - 0.2e-6) & (time < SLIP_AT + 0.2e-6)] = 0.0

    # XOR and EDGE
    reversals = [k * bit_time for k, bit in enumerate(bits) if bit]
    short = SHORT_BIT * bit_time
    xor = square(time, [r + 80e-9 for r in reversals if r != short], 75e-9) + square(time, [short + 80e-9], 30e-9)
    xor += square(time, [r + 225e-9 for r in reversals], 45e-9)
    xor += square(time, [GLITCH_BIT * bit_time + 150e-9], 50e-9)
    edge = square(time, [r + 125e-9 for r in reversals if r != short] + [GLITCH_BIT * bit_time + 195e-9], 16e-9)

    # BCLK and DATA with the lost bits planted
    received = list(bits)
    received[GLITCH_BIT], received[SHORT_BIT], received[UNKNOWN_BIT] = 1, 0, 1
    latency = 1.3e-6
    bclk = square(time, [k * bit_time + latency for k in range(len(bits)) if k != SLIP_BIT], 0.3e-6)
    data = np.zeros_like(time)
    for k, bit in enumerate(received):
        start = k * bit_time + latency - 0.9e-6
        data[(time >= start) & (time < start + bit_time)] = VDD * bit
    return {"time": time, "v(bclk)": bclk, "v(data)": data, "v(xdut.edge)": edge, "v(xdut.xedge.xor)": xor,
            "v(xdut.carrier)": carrier, "bits": np.array(bits), "bit_time": bit_time, "shift": 0.0,
            "vdd": VDD, "data_bits": DATA_BITS}
