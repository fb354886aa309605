"""Reading of the model's offset sweep for the datasheet."""

import csv
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_offset_plot", ROOT / "scripts/model_offset_plot.py")
model_offset_plot = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_offset_plot)
COLUMNS = model_offset_plot.offset_sweep.COLUMNS


def write(folder, corner, rows):
    path = folder / "spec/model_offset_sweep" / corner / model_offset_plot.offset_sweep.TABLE
    path.parent.mkdir(parents=True)
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(COLUMNS)
        writer.writerows(rows)


def whole(errors=0):
    return [[path, sigma, sigma * 10.1 / 3, errors if sigma else 0, 2000, "5.0", "6.0"]
            for path in ("lsb", "usb") for sigma in (-1.0, 0.0, 1.0)]


def test_each_corner_is_read_from_the_folder_that_holds_it(tmp_path):
    write(tmp_path / "a", "tt", whole(3))
    write(tmp_path / "b", "ss_cold", whole(7))
    rows = model_offset_plot.read_corner([tmp_path / "a", tmp_path / "b"], "ss_cold")
    assert [row["bit_errors"] for row in rows if row["sigma"] == 1.0] == [7, 7]


@pytest.mark.parametrize("rows", [whole()[:4], [r[:-1] for r in whole()], [["lsb", "x"] + r[2:] for r in whole()]])
def test_a_partial_or_garbled_sweep_fails(tmp_path, rows):
    write(tmp_path, "tt", rows)
    with pytest.raises(model_offset_plot.SweepError):
        model_offset_plot.read_corner([tmp_path], "tt")


def test_a_missing_corner_fails(tmp_path):
    with pytest.raises(model_offset_plot.SweepError):
        model_offset_plot.read_corner([tmp_path], "ff_hot")
