"""Transmitter side of the link bench."""

import cmath
import math

import numpy as np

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

# white noise at the pins, band-limited to 10 MHz
NOISE_BAND_HZ = 10e6
NOISE_STEP = 5e-9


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


def frame(data_bits=DATA_BITS, first_data_bit=0):
    """Sent bits: idle zeros, the preamble of ones, PRBS-7 data from its bit first_data_bit on, and idle zeros."""
    data = prbs7(first_data_bit + data_bits)[first_data_bit:]
    return [0] * LEAD_BITS + [1] * PREAMBLE_BITS + data + [0] * TAIL_BITS


def data_slice(data_bits=DATA_BITS):
    start = LEAD_BITS + PREAMBLE_BITS
    return range(start, start + data_bits)


def reversal_shift(phase_deg, carrier=CARRIER_HZ):
    """Time by which the transmitter's reversal follows its carrier zero crossing."""
    return phase_deg / 360.0 / carrier


def sign_pwl(bits, bit_time=BIT_TIME, edge=1e-9, shift=0.0):
    """Phase sign of the carrier, reversed at the start of each one, shift after a zero crossing."""
    points, sign = [(0.0, 1.0)], 1.0
    for index, bit in enumerate(bits):
        if bit:
            start = index * bit_time + shift
            points += [(start - edge / 2, sign), (start + edge / 2, -sign)]
            sign = -sign
    points.append((len(bits) * bit_time + bit_time / 2, sign))
    return points


def reversal_signs(bits):
    """Carrier sign after each reversal, from the sign_pwl start of +1."""
    signs, sign = [], 1
    for bit in bits:
        if bit:
            sign = -sign
            signs.append(sign)
    return signs


def noise_pwl(rms, stop, seed, band=NOISE_BAND_HZ, step=NOISE_STEP):
    """Gaussian white noise of the given rms, flat to the band edge and cut there, from a fixed seed."""
    count = int(math.ceil(stop / step)) + 1
    samples = np.random.default_rng(seed).standard_normal(count)
    spectrum = np.fft.rfft(samples)
    spectrum[np.fft.rfftfreq(count, step) > band] = 0.0
    wave = np.fft.irfft(spectrum, count)
    wave *= rms / np.sqrt(np.mean(wave ** 2))
    return [(index * step, float(value)) for index, value in enumerate(wave)]


def pwl_text(points, separator=" "):
    """PWL points with enough digits that 1 ns apart stays apart after 100 us."""
    return separator.join(f"{t:.12g}{separator}{v:.6g}" for t, v in points)


def write_pwl(path, points):
    """The same points with the same digits, one time and value a line, for the model to read."""
    with open(path, "w") as out:
        for t, v in points:
            out.write(f"{t:.12g} {v:.6g}\n")
    return path


def stop_time(bits, bit_time=BIT_TIME):
    return len(bits) * bit_time
