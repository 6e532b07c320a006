# -----------------------------------------------------------------------------
# test_run_times.py  run wall times of a sign-off folder
# -----------------------------------------------------------------------------

import os
import subprocess
import sys

from conftest import ROOT

SCRIPT = ROOT / "scripts/run_times.py"


def run_folder(folder, start, seconds, nested=None, log="run.log"):
    """A run folder whose files were written from start to start + seconds."""
    folder.mkdir(parents=True)
    for name, when in (("run.sp", start), (log, start + seconds / 2), ("waves.raw", start + seconds)):
        (folder / name).write_text(name)
        os.utime(folder / name, (when, when))
    if nested:
        inner = folder / nested
        inner.mkdir()
        (inner / "run.log").write_text("inner")
        os.utime(inner / "run.log", (start + 1, start + 1))


def times(root):
    return subprocess.run([sys.executable, str(SCRIPT), str(root)], capture_output=True, text=True, timeout=60)


def test_runs_grouped_by_configuration_and_testbench(tmp_path):
    root = tmp_path / "signoff"
    run_folder(root / "kedro/spec/regulation/tt", 1000, 120)
    run_folder(root / "kedro/spec/regulation/fast_hot", 5000, 300)
    run_folder(root / "kedro/spec/model/tt", 1000, 60, nested="chain", log="command.log")
    run_folder(root / "kedro/faults/skip_select_inverted/run/spec/skip/tt", 9000, 30)
    run_folder(root / "crossings/spec/regulation/weak", 2000, 600)
    done = times(root)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[2] == "| crossings | regulation | 1 | 10.0 | 10.0 |"
    assert lines[3] == "| kedro | regulation | 2 | 2.0 to 5.0 | 7.0 |"
    assert lines[4] == "| kedro | model | 1 | 1.0 | 1.0 |"
    assert lines[5] == "| kedro | skip (fault skip_select_inverted) | 1 | 0.5 | 0.5 |"
    assert lines[6] == "| all | | 5 | | 18.5 |"


def test_missing_or_empty_folder_fails(tmp_path):
    done = times(tmp_path / "none")
    assert done.returncode != 0 and "no sign-off folder" in done.stderr
    (tmp_path / "empty/kedro/spec").mkdir(parents=True)
    done = times(tmp_path / "empty")
    assert done.returncode != 0 and "no run folder" in done.stderr
