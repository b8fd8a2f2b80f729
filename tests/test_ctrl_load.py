import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ctrl_load  # noqa: E402
from ronphase.measure import PERIOD, MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
COPIES = ([f"n{index}" for index in range(1, 9)], [f"n{index}" for index in range(11, 19)])
PRESENTED = [(2e-9, 0x80), (7e-9, 0x7F), (12e-9, 0x80), (17e-9, 0x7F)]


def outputs(code):
    select = [0.0 if (code >> (4 + bit)) & 1 == 0 else 1.2 for bit in range(4)]
    return select + [1.2 if index < code % 16 else 0.0 for index in range(16)]


def evaluate(path):
    return ctrl_load.evaluate(ctrl_load.read_record(path, COPIES), 1.2, PRESENTED)


def level_at(signal, at):
    high, edges = signal
    for time, new in edges:
        if time <= at:
            high = new
    return high


@pytest.mark.parametrize("code", [0x00, 0x7F, 0x80, 0xFF, 0x12, 0x21, 0x0F, 0xF0])
def test_decode_known_codes(code):
    assert ctrl_load.decode(outputs(code), 1.2) == code


def test_decode_rejects_a_broken_thermometer_or_a_middle_level():
    broken = outputs(0x05)
    broken[4 + 2] = 0.0
    assert ctrl_load.decode(broken, 1.2) is None
    middle = outputs(0x80)
    middle[3] = 0.6
    assert ctrl_load.decode(middle, 1.2) is None
    assert ctrl_load.decode(outputs(0x80), 1.5) is None


def test_whole_loads_known_answer():
    results = evaluate(CASES / "ctrl_load_whole.txt")
    assert [result["code"] for result in results] == [0x7F, 0x80, 0x7F]
    assert not any(result["mixed"] for result in results)
    assert [result["copy"] for result in results] == ["r0"] * 3
    assert [result["offset"] for result in results] == pytest.approx([-0.25e-9, 0.25e-9, 0.35e-9], abs=5e-12)

    # the copy margin is worst at the first load and the tap margin, to P0 only, at the last
    assert [result["copy_margin"] for result in results] == pytest.approx([0.7e-9, 1.2e-9, 1.3e-9], abs=5e-12)
    assert [result["tap_margin"] for result in results] == pytest.approx([0.6e-9, 0.9e-9, 0.2e-9], abs=5e-12)
    assert [result["settle"] for result in results] == pytest.approx([2.7e-9] * 3, abs=5e-12)


def test_mixed_load_counts():
    results = evaluate(CASES / "ctrl_load_mixed.txt")
    assert [result["mixed"] for result in results] == [False, True, False]
    assert results[1]["code"] == 0xFF


def test_unresolved_output_counts(tmp_path):
    lines = (CASES / "ctrl_load_whole.txt").read_text().splitlines()
    column = lines[0].split().index("v(sel1_3)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        if float(row[0]) > 16.5e-9 and float(row[0]) < 19e-9:
            row[column] = "6.0e-01"
    path = tmp_path / "record.txt"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    results = evaluate(path)
    assert [result["mixed"] for result in results] == [False, True, False]
    assert results[1]["code"] is None


def test_code_older_than_two_cycles_counts():
    presented = [(2e-9, 0x80), (7e-9, 0x7F), (12e-9, 0x7F), (17e-9, 0x7F)]
    results = ctrl_load.evaluate(ctrl_load.read_record(CASES / "ctrl_load_whole.txt", COPIES), 1.2, presented)
    assert [result["mixed"] for result in results] == [False, True, False]


def garble(source, target, kind):
    lines = source.read_text().splitlines()
    if kind == "text":
        lines[5] = lines[5].replace("e", "x", 2)
    elif kind == "column":
        lines = [" ".join(line.split()[:-1]) for line in lines]
    elif kind == "name":
        lines[0] = lines[0].replace("v(bclk1)", "v(bclk2)")
    elif kind == "backwards":
        lines[3], lines[9] = lines[9], lines[3]
    elif kind == "short":
        lines = lines[:40]
    elif kind == "empty":
        lines = []
    target.write_text("\n".join(lines) + "\n")
    return target


@pytest.mark.parametrize("kind", ["text", "column", "name", "backwards", "short", "empty"])
def test_garbled_record_fails(tmp_path, kind):
    path = garble(CASES / "ctrl_load_whole.txt", tmp_path / "record.txt", kind)
    with pytest.raises(MeasureError):
        evaluate(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        evaluate(tmp_path / "absent.txt")


def test_record_without_ready_fails():
    record = ctrl_load.read_record(CASES / "ctrl_load_whole.txt", COPIES)
    record["ready"] = np.zeros_like(record["ready"])
    with pytest.raises(MeasureError, match="READY"):
        ctrl_load.evaluate(record, 1.2, PRESENTED)


def test_stimulus_places_the_loads_across_p4():
    wake = 18
    signals, presented, stop = ctrl_load.stimulus(wake)
    begin = wake * ctrl_load.WAKE_PERIOD
    assert 60e-9 < stop < 80e-9

    rising = {name: [at for at, high in signals[name][1] if high] for name in ("ckp", "q0_1", "q4_1", "a1", "bclk1")}
    main = [at for at in rising["ckp"] if at > begin]
    assert main[0] == pytest.approx(begin + PERIOD / 4)
    assert np.diff(main) == pytest.approx(PERIOD)
    assert rising["q0_1"] == pytest.approx(main)
    assert np.array(rising["q4_1"]) - main == pytest.approx(PERIOD / 4)

    loads = np.array(rising["bclk1"])
    assert loads - np.array(rising["q4_1"][:len(loads)]) == pytest.approx(ctrl_load.OFFSETS, abs=1e-15)
    assert ctrl_load.OFFSETS[0] == pytest.approx(-0.5e-9) and ctrl_load.OFFSETS[-1] == pytest.approx(0.5e-9)
    assert loads - np.array(rising["a1"]) == pytest.approx(0.6e-9)
    falling = np.array([at for at, high in signals["bclk1"][1] if not high])
    assert falling - loads == pytest.approx(2.5e-9)
    assert loads[-1] + ctrl_load.READ_AFTER < stop

    # PH1 at every CKP edge is the code presented there, alternating
    for at, code in presented:
        sampled = sum(int(level_at(signals[f"ph1_{bit}"], at)) << bit for bit in range(8))
        assert sampled == code
    assert [code for _, code in presented] == [0x80] + [(0x7F, 0x80)[index % 2] for index in range(len(presented) - 1)]
    assert presented[0][0] == pytest.approx(rising["ckp"][wake - 1])


def test_copy_nets_follow_r0_into_r1(tmp_path):
    netlist = tmp_path / "ctrl.sp"
    rows = [f"x{bit} q0_{bit} ckp_run ph1_{bit} en VDD VSS sg13g2_dfrbpq_1" for bit in range(8)]
    rows += [f"x{bit + 8} q1_{bit} ckn_run q0_{bit} en VDD VSS sg13g2_dfrbpq_1" for bit in range(8)]
    rows += ["x20 y q0_3 VDD VSS sg13g2_inv_1"]
    netlist.write_text(".subckt ronphase_ctrl ckp VDD VSS\n" + "\n".join(rows) + "\n.ends\n")
    r0, r1 = ctrl_load.copy_nets(netlist)
    assert r0 == [f"q0_{bit}" for bit in range(8)] and r1 == [f"q1_{bit}" for bit in range(8)]

    netlist.write_text(".subckt ronphase_ctrl ckp VDD VSS\n" + "\n".join(rows[:8] + rows[9:]) + "\n.ends\n")
    with pytest.raises(MeasureError):
        ctrl_load.copy_nets(netlist)


def test_copy_nets_in_the_synthesised_netlist():
    assert ctrl_load.NETLIST.is_file(), "build the logic first: make ctrl"
    r0, r1 = ctrl_load.copy_nets(ctrl_load.NETLIST)
    assert len(set(r0 + r1)) == 16


def test_failed_simulation_fails(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(".include /nonexistent/models.lib\n")
    environment = dict(os.environ, SIGNOFF_CORNER="typ_1p20V_27C", SIGNOFF_VDD="1.2", SIGNOFF_VDDD="1.2",
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(tmp_path / "none.sp"))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "ctrl_load.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    assert "mixed_loads" not in done.stdout
