"""Record reading of the datasheet plots."""

import argparse
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "scripts/datasheet_plots.py")
datasheet_plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet_plots)


def write(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    return path


def test_figures_read_by_name(tmp_path):
    path = write(tmp_path, "trim_code = 16\nlatency: 0 bits\nthreshold_ns = 46.80\nshortest_true_ns = 76.69\n")
    figures = datasheet_plots.read_figures(path, ["shortest_true_ns", "threshold_ns"])
    assert figures == {"shortest_true_ns": 76.69, "threshold_ns": 46.80}


def test_similar_names_are_not_confused(tmp_path):
    path = write(tmp_path, "true_margin_ns = 29.90\ntrue_margin_sd = 31.02\n")
    assert datasheet_plots.read_figures(path, ["true_margin_sd"])["true_margin_sd"] == 31.02


def test_grid_names_keep_sign_and_supply():
    assert datasheet_plots.grid_name(1.08, -20.0) == "delay_1v08_m20c_ns"
    assert datasheet_plots.grid_name(1.32, 85.0) == "delay_1v32_85c_ns"
    assert datasheet_plots.grid_name(1.2, 27.0) != datasheet_plots.grid_name(1.2, -27.0)


@pytest.mark.parametrize("text", [
    "threshold_ns = 46.80\n",
    "shortest_true_ns = 76.69\nshortest_true_ns = 70.00\nthreshold_ns = 46.80\n",
    "shortest_true_ns = none\nthreshold_ns = 46.80\n",
    "shortest_true_ns = nan\nthreshold_ns = 46.80\n",
])
def test_missing_repeated_or_garbled_figure_fails(tmp_path, text):
    with pytest.raises(datasheet_plots.RecordError):
        datasheet_plots.read_figures(write(tmp_path, text), ["shortest_true_ns", "threshold_ns"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(datasheet_plots.RecordError):
        datasheet_plots.read_figures(tmp_path / "absent.log", ["threshold_ns"])


def test_link_without_reversal_fails(tmp_path):
    args = argparse.Namespace(link=str(tmp_path), reversal=None, delay=str(tmp_path), out=str(tmp_path / "out"))
    with pytest.raises(datasheet_plots.RecordError):
        datasheet_plots.plot(args)


def test_delay_plots_alone_need_the_delay_runs(tmp_path):
    args = argparse.Namespace(link=None, reversal=None, delay=str(tmp_path), out=str(tmp_path / "out"))
    with pytest.raises(datasheet_plots.RecordError):
        datasheet_plots.plot(args)
    assert not (tmp_path / "out").exists()
