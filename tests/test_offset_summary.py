import importlib.util
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests/cases"))
import lost_bits_record  # noqa: E402

SPEC = importlib.util.spec_from_file_location("offset_summary", ROOT / "scripts/offset_summary.py")
offset_summary = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(offset_summary)

LOG = """trim_code = 8
bit_errors = 4
bits_compared = 15
shortest_true_ns = 30.00
widest_glitch_ns = 50.00
true_margin_sd = 2.10
into_plus_shortest_true_ns = 75.00
into_minus_shortest_true_ns = 30.00
at_rise_widest_glitch_ns = 50.00
"""


def run_folder(tmp_path, log):
    folder = tmp_path / "spec" / "link_offset_usb_plus" / "ff_hot"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log)
    np.savez_compressed(folder / "link_waves.npz", **lost_bits_record.record())
    return folder


def test_row_holds_figures_and_causes(tmp_path):
    folder = run_folder(tmp_path, LOG)
    row = offset_summary.row(folder / "command.log")
    assert row[:6] == ["link_offset_usb_plus", "ff_hot", "4 (15)", "30", "2.1", "50"]
    assert row[6] == "none" and row[7] == "75, 30" and row[8] == "50, none"
    assert row[9] == ("1 CARRIER pulse missing, 1 glitch through the threshold, 1 none found, "
                      "1 shortened true pulse")


def test_run_without_figures_fails(tmp_path, capsys, monkeypatch):
    run_folder(tmp_path, "trim_code = 8\n")
    monkeypatch.setattr(sys, "argv", ["offset_summary", str(tmp_path)])
    assert offset_summary.main() == 1
    assert "failed" in capsys.readouterr().out
    monkeypatch.setattr(sys, "argv", ["offset_summary", str(tmp_path / "nothing")])
    assert offset_summary.main() == 1
