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
