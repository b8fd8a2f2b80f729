import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import sim_minutes  # noqa: E402


def make_run(folder, start, stop):
    folder.mkdir(parents=True)
    for name, time in (("run.sp", start), ("run.log", stop)):
        path = folder / name
        path.write_text(name)
        os.utime(path, (time, time))


def test_spans_add_up(tmp_path):
    make_run(tmp_path / "spec" / "top" / "typ", 1000.0, 1000.0 + 21 * 60)
    make_run(tmp_path / "spec" / "lock" / "slow", 5000.0, 5000.0 + 9 * 60)
    total, spans = sim_minutes.core_minutes([tmp_path / "spec"])
    assert total == pytest.approx(30.0)
    assert sorted(round(value, 6) for value in spans.values()) == [9.0, 21.0]


def test_folder_given_twice_counts_once(tmp_path):
    make_run(tmp_path / "spec" / "top", 0.0, 600.0)
    total, _ = sim_minutes.core_minutes([tmp_path / "spec", tmp_path / "spec" / "top"])
    assert total == pytest.approx(10.0)


def test_links_are_left_out(tmp_path):
    make_run(tmp_path / "spec" / "lock", 7200.0, 7200.0 + 12 * 60)
    target = tmp_path / "ctrl.vvp"
    target.write_text("vvp")
    os.utime(target, (60.0, 60.0))
    (tmp_path / "spec" / "lock" / "cosim").symlink_to(target)
    total, _ = sim_minutes.core_minutes([tmp_path / "spec"])
    assert total == pytest.approx(12.0)


@pytest.mark.parametrize("setup", ["missing", "empty"])
def test_nothing_to_count_fails(tmp_path, setup):
    if setup == "empty":
        (tmp_path / "spec" / "top").mkdir(parents=True)
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "sim_minutes.py"), str(tmp_path / "spec")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "sim_minutes:" in done.stderr
