import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from link import analysis

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests/cases"))
import lost_bits_record  # noqa: E402

SPEC = importlib.util.spec_from_file_location("lost_bits", ROOT / "scripts/lost_bits.py")
lost_bits = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lost_bits)


def causes(rows):
    return {bit: cause for bit, _, _, cause, _ in rows}


def test_each_lost_bit_gets_its_cause():
    rows = lost_bits.read(lost_bits_record.record())
    assert causes(rows) == {
        lost_bits_record.UNKNOWN_BIT: "none found",
        lost_bits_record.GLITCH_BIT: lost_bits.GLITCH,
        lost_bits_record.SHORT_BIT: lost_bits.SHORT,
        lost_bits_record.SLIP_BIT: lost_bits.MISSING,
    }
    received = {bit: value for bit, _, value, _, _ in rows}
    assert received[lost_bits_record.SLIP_BIT] == "-"
    detail = {bit: text for bit, _, _, _, text in rows}
    assert "30.0 ns" in detail[lost_bits_record.SHORT_BIT]
    assert "11 CARRIER rises for 12 sent" in detail[lost_bits_record.SLIP_BIT]


def test_clean_carrier_has_no_slip_and_lag_is_found():
    record = lost_bits_record.record(drop_slip=False)
    rows = lost_bits.read(record)
    assert lost_bits.MISSING not in causes(rows).values()
    sent = lost_bits.transmitter_rises([int(b) for b in record["bits"]], 1e-6, 0.0, record["time"][-1])
    rises = analysis.crossings(record["time"], record["v(xdut.carrier)"], 0.6, True)
    assert lost_bits.carrier_lag(rises[rises > 2e-6], sent, 0.5e-6) == pytest.approx(lost_bits_record.LAG, abs=2e-9)


def test_extra_carrier_pulse_is_named():
    record = lost_bits_record.record(drop_slip=False)
    time = record["time"]
    # a 40 ns runt in the low half of a cycle
    record["v(xdut.carrier)"][(time >= 26.52e-6) & (time < 26.56e-6)] = lost_bits_record.VDD
    slips = lost_bits.carrier_slips(analysis.crossings(time, record["v(xdut.carrier)"], 0.6, True),
                                    lost_bits.transmitter_rises([int(b) for b in record["bits"]], 1e-6, 0.0,
                                                                time[-1]),
                                    [k * 1e-6 for k, b in enumerate(record["bits"]) if b], 0.5e-6, 2e-6, time[-1])
    assert [(seen, sent) for _, _, seen, sent in slips] == [(13, 12)]


def test_table_lists_data_bit_numbers():
    text = lost_bits.table([(14, 0, "1", lost_bits.GLITCH, "EDGE at 195 ns into a zero")])
    assert "| 14 | 3 | 0 | 1 | glitch through the threshold |" in text


def test_missing_or_garbled_record_fails(tmp_path):
    record = lost_bits_record.record()
    path = tmp_path / "link_waves.npz"
    np.savez(path, **{key: value for key, value in record.items() if key != "vdd"})
    with pytest.raises(analysis.LinkError, match="vdd"):
        lost_bits.load(path)
    path.write_text("not a record")
    with pytest.raises(analysis.LinkError):
        lost_bits.load(path)
    record["data_bits"] = 64
    with pytest.raises(analysis.LinkError):
        lost_bits.read(record)
    record = lost_bits_record.record()
    record["v(xdut.carrier)"] = record["v(xdut.carrier)"] * 0
    with pytest.raises(analysis.LinkError):
        lost_bits.read(record)


def test_saved_record_reads_back(tmp_path):
    record = lost_bits_record.record()
    path = tmp_path / "link_waves.npz"
    np.savez_compressed(path, **record)
    assert causes(lost_bits.read(lost_bits.load(path))) == causes(lost_bits.read(record))
