import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import bench_times  # noqa: E402


def touch(path, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("")
    os.utime(path, (when, when))


def test_run_lasts_from_command_to_last_file(tmp_path):
    touch(tmp_path / "spec/link/tt/command.log.cmd", 1000.0)
    touch(tmp_path / "spec/link/tt/command.log", 1600.0)
    touch(tmp_path / "spec/link/tt/deck.sp", 1001.0)
    touch(tmp_path / "spec/trim/tt/command.log.cmd", 1060.0)
    touch(tmp_path / "spec/trim/tt/command.log", 1180.0)
    found = sorted(bench_times.runs(tmp_path))
    assert [(end - start, name) for start, end, name in found] == [
        (600.0, "spec/link/tt/command.log"), (120.0, "spec/trim/tt/command.log")]


def test_folder_with_no_run_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts/bench_times.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no run" in result.stderr
