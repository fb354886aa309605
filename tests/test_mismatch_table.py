import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("mismatch_table", ROOT / "scripts/mismatch_table.py")
mismatch_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mismatch_table)

RAN = """trim_code = 21
latency: 2 bits
bit_errors = 0
bits_compared = 32
shortest_true_ns = 68.40
widest_second_ns = 61.02
widest_glitch_ns = 22.91
narrowest_edge_ns = 17.50
threshold_ns = 45.88
threshold_sd_ns = 0.31
true_margin_ns = 22.52
glitch_margin_ns = 22.97
second_margin_ns = -15.14
true_margin_sd = 7.44
glitch_margin_sd = 7.02
"""
STALLED = """trim_code = 16
link: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.071e-05
"""


def run_folder(tmp_path, logs):
    for sample, text in logs.items():
        folder = tmp_path / "spec" / "link_mismatch_noise" / f"ss_cold_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return tmp_path


def test_row_holds_the_printed_digits(tmp_path):
    run_folder(tmp_path, {1: RAN})
    cells, why = mismatch_table.sample_row(tmp_path / "spec/link_mismatch_noise/ss_cold_sample_1/command.log")
    assert why is None
    assert cells == ["1", "21", "0", "68.40", "45.88", "22.52", "7.44", "22.91", "22.97", "7.02", "61.02", "17.50"]


def test_samples_in_numeric_order(tmp_path):
    run_folder(tmp_path, {sample: RAN for sample in (10, 2, 9, 1, 3, 4, 5, 6, 7, 8)})
    logs = mismatch_table.sample_logs(tmp_path, 10)
    assert [log.parent.name for log in logs] == [f"ss_cold_sample_{sample}" for sample in range(1, 11)]


def test_stalled_sample_is_listed_and_fails(tmp_path, capsys, monkeypatch):
    run_folder(tmp_path, {1: RAN, 2: STALLED})
    monkeypatch.setattr(sys, "argv", ["mismatch_table", str(tmp_path), "--samples", "2"])
    assert mismatch_table.main() == 1
    out = capsys.readouterr().out
    assert any(line.split()[:4] == ["2", "16", "stopped", "-"] for line in out.splitlines())
    assert "Sample 2: link: ngspice: doAnalyses: TRAN:  Timestep too small" in out


def test_no_glitch_margin_sd_reads_none(tmp_path):
    run_folder(tmp_path, {1: RAN.replace("glitch_margin_sd = 7.02\n", "")})
    cells, why = mismatch_table.sample_row(tmp_path / "spec/link_mismatch_noise/ss_cold_sample_1/command.log")
    assert why is None and cells[9] == "none"


@pytest.mark.parametrize("logs, expected", [
    ({}, 30),
    ({1: RAN, 3: RAN}, 3),
    ({1: RAN.replace("threshold_ns = 45.88", "threshold_ns = 45.88x")}, 1),
    ({1: RAN + "bit_errors = 1\n"}, 1),
])
def test_missing_or_garbled_runs_fail(tmp_path, capsys, monkeypatch, logs, expected):
    run_folder(tmp_path, logs)
    monkeypatch.setattr(sys, "argv", ["mismatch_table", str(tmp_path), "--samples", str(expected)])
    assert mismatch_table.main() == 1
    assert "mismatch_table:" in capsys.readouterr().err
