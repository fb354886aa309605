import importlib.util
from pathlib import Path

import numpy as np
import pytest

from link import stimulus

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("bclk_timing", ROOT / "scripts/bclk_timing.py")
bclk_timing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bclk_timing)

VDD = 1.2
BIT = 1e-6
STEP = 1e-9
HIGH = 0.45e-6
SETUP = 0.25e-6
RTL_LOG = """bclk_period_min_us = 0.750
bclk_period_max_us = 1.590
latency_min_us = 1.000
latency_max_us = 1.720
data_setup_min_ns = 250.0
1852 passed, 0 failed
failures = 0
"""


def record(latency=None, drop=None):
    """Four data bits; BCLK rises 1.2 us after each bit boundary, bit 6 at 1.45 us and bit 9 at 1.0 us.

    DATA takes each bit SETUP before its BCLK rise, so it changes at bits 4 (to one) and 12 (to zero)."""
    bits = stimulus.frame(4)
    latency = latency or {6: 1.45e-6, 9: 1.0e-6}
    rises = [k * BIT + latency.get(k, 1.2e-6) for k in range(len(bits)) if k != drop]
    time = np.arange(0, (len(bits) + 3) * BIT, STEP)
    bclk = np.zeros_like(time)
    data = np.zeros_like(time)
    for rise in rises:
        bclk[(time >= rise) & (time < rise + HIGH)] = VDD
    for k, bit in enumerate(bits):
        if k + 1 < len(bits):
            start = k * BIT + latency.get(k, 1.2e-6) - SETUP
            stop = (k + 1) * BIT + latency.get(k + 1, 1.2e-6) - SETUP
            data[(time >= start) & (time < stop)] = VDD * bit
    return {"time": time, "v(bclk)": bclk, "v(data)": data, "bits": np.array(bits), "bit_time": BIT,
            "shift": 0.0, "vdd": VDD, "data_bits": 4}


def test_known_record():
    found = bclk_timing.timing(record())
    expected = {"period": (0.75e-6, 1.25e-6), "high": (HIGH, HIGH), "low": (0.30e-6, 0.80e-6),
                "setup": (SETUP, 7.25e-6), "hold": (0.75e-6, 7.75e-6), "latency": (1.0e-6, 1.45e-6)}
    for name, (low, high) in expected.items():
        assert found[name] == pytest.approx((low, high), abs=2 * STEP), name


def test_late_and_early_bits_in_the_other_order():
    found = bclk_timing.timing(record({6: 1.0e-6, 9: 1.45e-6}))
    assert found["period"] == pytest.approx((0.75e-6, 1.25e-6), abs=2 * STEP)
    assert found["latency"] == pytest.approx((1.0e-6, 1.45e-6), abs=2 * STEP)


def test_lost_clock_fails():
    with pytest.raises(bclk_timing.TimingError):
        bclk_timing.timing(record(drop=8))


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(bclk_timing.TimingError):
        bclk_timing.load(tmp_path / "link_waves.npz")
    waves = record()
    del waves["v(data)"]
    np.savez(tmp_path / "link_waves.npz", **waves)
    with pytest.raises(bclk_timing.TimingError):
        bclk_timing.load(tmp_path / "link_waves.npz")


def test_rtl_log(tmp_path):
    log = tmp_path / "check_rtl.log"
    log.write_text(RTL_LOG)
    figures = bclk_timing.rtl_figures(log)
    assert figures["bclk_period_max_us"] == 1.59 and figures["data_setup_min_ns"] == 250.0
    log.write_text(RTL_LOG.replace("failures = 0", "failures = 2"))
    with pytest.raises(bclk_timing.TimingError):
        bclk_timing.rtl_figures(log)
    log.write_text(RTL_LOG.replace("latency_min_us = 1.000\n", ""))
    with pytest.raises(bclk_timing.TimingError):
        bclk_timing.rtl_figures(log)


def test_table_cells(tmp_path):
    log = tmp_path / "check_rtl.log"
    log.write_text(RTL_LOG)
    run = bclk_timing.timing(record())
    text = bclk_timing.table(bclk_timing.rtl_figures(log), [run, run], ["tt", "ss_cold"])
    assert "   :widths: 40 15 15 15\n" in text
    assert "     - RTL test\n     - link, tt\n     - link, ss_cold\n" in text
    assert "     - 0.75 to 1.59 us\n     - 0.750 to 1.250 us" in text
    assert "   * - DATA valid before the BCLK rise\n     - 250 ns or more\n     - 250 ns or more" in text
    assert "   * - DATA held after the BCLK rise\n     -\n     - 750 ns or more" in text


def test_command_line(tmp_path, capsys, monkeypatch):
    log = tmp_path / "check_rtl.log"
    log.write_text(RTL_LOG)
    np.savez(tmp_path / "link_waves.npz", **record())
    monkeypatch.setattr("sys.argv", ["bclk_timing", "--rtl", str(log), f"tt={tmp_path / 'link_waves.npz'}"])
    assert bclk_timing.main() == 0
    assert "     - link, tt\n" in capsys.readouterr().out
    for runs in ([str(tmp_path / "link_waves.npz")], [f"tt={tmp_path / 'missing.npz'}"]):
        monkeypatch.setattr("sys.argv", ["bclk_timing", "--rtl", str(log), *runs])
        assert bclk_timing.main() == 1
