"""Transmitter side of the link bench."""

import cmath
import math

CARRIER_HZ = 2e6
BIT_TIME = 1e-6
SOURCE_OHM = 1e3
COIL_H = 10e-6
COIL_Q = 10.0
COUPLING = 0.5
PIN_PEAK_V = 0.05

LEAD_BITS = 4
PREAMBLE_BITS = 8
DATA_BITS = 64
TAIL_BITS = 3


def coil_ohm():
    return 2 * math.pi * CARRIER_HZ * COIL_H / COIL_Q


def source_peak(pin_peak=PIN_PEAK_V):
    """Source amplitude for the given open-circuit peak at the pins (the macro loads L2 by under 0.5%)."""
    omega = 2 * math.pi * CARRIER_HZ
    primary = SOURCE_OHM + coil_ohm() + 1j * omega * COIL_H
    mutual = COUPLING * COIL_H
    return pin_peak * abs(primary) / abs(1j * omega * mutual)


def prbs7(count, state=0x7F):
    """x^7 + x^6 + 1 from the all-ones state."""
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def frame():
    """Sent bits: idle zeros, the preamble of ones, PRBS-7 data and idle zeros."""
    return [0] * LEAD_BITS + [1] * PREAMBLE_BITS + prbs7(DATA_BITS) + [0] * TAIL_BITS


def data_slice():
    start = LEAD_BITS + PREAMBLE_BITS
    return range(start, start + DATA_BITS)


def sign_pwl(bits, bit_time=BIT_TIME, edge=1e-9):
    """Phase sign of the carrier, reversed at the start of each one, at a carrier zero crossing."""
    points, sign = [(0.0, 1.0)], 1.0
    for index, bit in enumerate(bits):
        if bit:
            start = index * bit_time
            points += [(start - edge / 2, sign), (start + edge / 2, -sign)]
            sign = -sign
    points.append((len(bits) * bit_time, sign))
    return points


def stop_time(bits, bit_time=BIT_TIME):
    return len(bits) * bit_time
