import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "ronphase_ctrl.sv"
CASES = Path(__file__).resolve().parent / "cases"
BENCH = CASES / "branch_rules_tb.sv"
BUG = CASES / "branch_every_step_on_rise.patch"


def run_bench(folder, rtl, table=None):
    program = folder / "branch_rules.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", "branch_rules_tb", "-o", str(program)]
    if table:
        command.append(f"-Pbranch_rules_tb.TABLE={table}")
    built = subprocess.run(command + [str(BENCH), str(rtl)], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=60)
    counts = re.search(r"^(\d+) passed, (\d+) failed$", done.stdout, re.M)
    loads = re.search(r"^loads: (\d+)$", done.stdout, re.M)
    assert done.returncode == 0 and counts and loads, done.stdout[-2000:] + done.stderr
    return int(counts[1]), int(counts[2]), int(loads[1]), done.stdout


# the default table reads P0 only, and 1010 needs both taps
@pytest.mark.parametrize("table", [None, "4'b1010"])
def test_branch_register_rules(tmp_path, table):
    passed, failed, loads, output = run_bench(tmp_path, RTL, table)
    assert failed == 0, output
    assert loads >= 200
    assert passed >= 5 * loads


def test_bench_catches_every_step_on_the_rising_edge(tmp_path):
    assert BUG.read_text().splitlines()[0].startswith("Deliberate test bug")
    (tmp_path / "rtl").mkdir()
    shutil.copy(RTL, tmp_path / "rtl" / RTL.name)
    patched = subprocess.run(["patch", "-p1", "--batch", "-i", str(BUG)], cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    assert (tmp_path / "rtl" / RTL.name).read_text() != RTL.read_text()

    passed, failed, loads, output = run_bench(tmp_path, tmp_path / "rtl" / RTL.name)
    assert loads >= 200
    assert failed > 0, output
