"""Behavioural run of a comparator's duty-cycle offset loop on the link's own frame.

The pins carry the coil's answer to the BPSK source (the source through L1 and its resistance,
differentiated by the mutual inductance), scaled to 50 mV peak. One path is the first-order
low-pass at the carrier; its comparator has symmetric hysteresis and an input offset. The loop
pumps a fixed rate into its correction while the output is high or low, optionally through an
RC, and the correction saturates at its range. Ideal blocks throughout: it sizes the loop and
is no figure of the transistors."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from link import stimulus  # noqa: E402

STEP = 0.5e-9
FILTER_TAU = 79.6e-9
HYSTERESIS = 4.5e-3
RANGE = 15e-3
PATH_PEAK = 0.032


def pins(bits):
    per_bit = round(stimulus.BIT_TIME / STEP)
    count = len(bits) * per_bit
    time = np.arange(count) * STEP
    sign = np.repeat(np.cumprod([-1.0 if bit else 1.0 for bit in bits]), per_bit)
    source = np.sin(2 * math.pi * stimulus.CARRIER_HZ * time) * sign
    current = first_order(source, stimulus.COIL_H / stimulus.SOURCE_OHM)
    secondary = np.gradient(current, STEP)
    return secondary * stimulus.PIN_PEAK_V / np.max(np.abs(secondary[count // 4:]))


def first_order(wave, tau):
    out = np.zeros_like(wave)
    share = 1 - math.exp(-STEP / tau)
    for index in range(1, len(wave)):
        out[index] = out[index - 1] + share * (wave[index] - out[index - 1])
    return out


def loop(path, offset, rate, ripple_tau):
    """Correction against time for a loop whose correction moves at rate (V/s) while the output holds."""
    share = STEP / ripple_tau if ripple_tau else 1.0
    high, pumped, correction = False, 0.0, 0.0
    out = np.zeros_like(path)
    for index, value in enumerate(path):
        seen = value - offset + correction
        if high and seen < -HYSTERESIS:
            high = False
        elif not high and seen > HYSTERESIS:
            high = True
        pumped += (-rate if high else rate) * STEP
        pumped = min(RANGE, max(-RANGE, pumped))
        correction += share * (pumped - correction)
        out[index] = correction
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--offset-mv", type=float, default=10.0)
    parser.add_argument("--data-bits", type=int, default=32)
    args = parser.parse_args()
    bits = stimulus.frame(args.data_bits)
    path = first_order(pins(bits), FILTER_TAU)
    offset = args.offset_mv * 1e-3
    settle_index = int((stimulus.LEAD_BITS + 2) * stimulus.BIT_TIME / STEP)
    print("tau_us ripple_rc_us left_at_6us_mv wander_pp_mv")
    for tau in (2e-6, 4e-6):
        # correction rate from tau = pi A C / (2 k Ip): the correction moves at pi A / (2 tau)
        # for a full duty error
        rate = math.pi * PATH_PEAK / (2 * tau)
        for ripple_tau in (0.0, 0.5e-6):
            correction = loop(path, offset, rate, ripple_tau)
            late = correction[len(correction) // 2:]
            print(f"{tau * 1e6:.0f} {ripple_tau * 1e6:.1f} {(offset - correction[settle_index]) * 1e3:.1f} "
                  f"{(late.max() - late.min()) * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
