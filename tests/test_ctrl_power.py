import os
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ronphase import macro
from ronphase.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "ctrl_power.py"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
NETLIST = ROOT / "build" / "ctrl" / "ronphase_ctrl.sp"

NEW_INPUTS = ["a1", "a2", "q0_1", "q4_1", "q0_2", "q4_2"]
INPUTS = (["ckp", "ckn", "en", "lock", "bclk1", "bclk2", *NEW_INPUTS]
          + [f"ph1_{i}" for i in range(8)] + [f"ph2_{i}" for i in range(8)])

PERIOD = 5e-9
LOAD = 1e-12


def write_header(folder):
    models = KIT / "libs.tech" / "ngspice" / "models"
    path = folder / "header.sp"
    path.write_text(f".lib {models}/cornerMOSlv.lib mos_tt\n"
                    ".option seed=1 method=gear reltol=1e-4\n.temp 27\n")
    return path


def write_load_netlist(folder, driver="ckp", ready="VDD"):
    # one strong inverter on one input charging a known capacitor, with the ports of ronphase_ctrl
    path = folder / "load.sp"
    ports = " ".join(INPUTS)
    path.write_text(f".subckt ronphase_ctrl {ports} pd ready VDD VSS\n"
                    f"xdrive pd {driver} VDD VSS sg13g2_inv_16\n"
                    f"cload pd VSS {LOAD}\n"
                    f"rready ready {ready} 1k\n"
                    ".ends ronphase_ctrl\n")
    return path


def clock(time, vddd, invert=False):
    phase = (time % PERIOD) / PERIOD
    edge = 50e-12 / PERIOD
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip(1 - (phase - 0.5) / edge, 0, 1)
    wave = np.where(phase < 0.5, rising, falling)
    return vddd * (1 - wave if invert else wave)


def write_record(path, vddd, stop=30e-9, toggling=True, enable=True, clocked=("ckp",)):
    time = np.arange(0, stop + 1e-12, 10e-12)
    columns = []
    for name in INPUTS:
        if name in ("ckp", *clocked) and toggling:
            volts = clock(time, vddd)
        elif name == "ckn" and toggling:
            volts = clock(time, vddd, invert=True)
        elif name == "ckn" or (name == "en" and enable):
            volts = np.full_like(time, vddd)
        else:
            volts = np.zeros_like(time)
        columns += [time, volts]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")
    return path


def run(record, netlist, folder, vddd=1.2, start=None):
    command = [sys.executable, str(SCRIPT), str(record), str(netlist), str(folder / "power.sp"),
               "--vddd", str(vddd), "--header", str(write_header(folder)), "--cells", str(CELLS)]
    if start is not None:
        command += ["--start", str(start)]
    done = subprocess.run(command, capture_output=True, text=True)
    figures = [line.split("=")[1] for line in done.stdout.splitlines() if line.startswith("ctrl_power_mw")]
    return done.returncode, float(figures[0]) if figures else None


@pytest.mark.parametrize("vddd", [1.2, 1.0])
def test_switched_capacitor_gives_cv2f(tmp_path, vddd):
    record = write_record(tmp_path / "record.txt", vddd)
    status, power = run(record, write_load_netlist(tmp_path), tmp_path, vddd)
    assert status == 0
    expected = LOAD * vddd ** 2 / PERIOD * 1e3
    assert 0.95 * expected < power < 1.15 * expected


@pytest.mark.parametrize("driver", NEW_INPUTS)
def test_each_new_input_reaches_its_port(tmp_path, driver):
    record = write_record(tmp_path / "record.txt", 1.2, clocked=(driver,))
    status, power = run(record, write_load_netlist(tmp_path, driver), tmp_path)
    assert status == 0
    expected = LOAD * 1.2 ** 2 / PERIOD * 1e3
    assert 0.95 * expected < power < 1.15 * expected


def test_idle_record_is_leakage(tmp_path):
    netlist = write_load_netlist(tmp_path)
    busy = run(write_record(tmp_path / "busy.txt", 1.2), netlist, tmp_path)[1]
    status, idle = run(write_record(tmp_path / "idle.txt", 1.2, toggling=False), netlist, tmp_path, start=5)
    assert status == 0
    assert abs(idle) < 1e-4 and abs(idle) < 1e-3 * busy


def test_record_order_is_the_netlist_port_order():
    assert NETLIST.is_file(), "build the logic first: make -f mk/ctrl.mk"
    text = NETLIST.read_text().replace("\n+", " ")
    ports = re.search(r"^\.subckt\s+ronphase_ctrl\s+(.*)$", text, re.M).group(1).split()
    assert ports[:len(INPUTS) + 1] == INPUTS + ["pd"]


def test_macro_records_every_input_in_order():
    instance = macro.instance_line().split()
    ronphase = (ROOT / "cells" / "ronphase.sp").read_text().replace("\n+", " ")
    logic = re.search(r"^xctrl\s+(.*)$", ronphase, re.M).group(1).split()
    names = []
    for vector in macro.ctrl_record_vectors():
        inner, node = re.fullmatch(r"v\((xdut\.)?(\w+)\)", vector).groups()
        assert node in (logic if inner else instance), vector
        names.append(node)
    assert names == INPUTS
    assert logic[:len(INPUTS)] == INPUTS


def test_power_down_is_leakage(tmp_path):
    assert NETLIST.is_file(), "build the logic first: make -f mk/ctrl.mk"
    record = write_record(tmp_path / "record.txt", 1.2, stop=15e-9, enable=False)
    status, power = run(record, NETLIST, tmp_path)
    assert status == 0
    assert abs(power) < 2e-3


def garble(path, kind):
    text = path.read_text().splitlines()
    if kind == "text":
        text[5] = text[5].replace("e", "x", 3)
    elif kind == "columns":
        text = [" ".join(line.split()[:-2]) for line in text]
    elif kind == "time":
        rows = [line.split() for line in text]
        rows[7][2] = "1.0e-06"
        text = [" ".join(row) for row in rows]
    elif kind == "millivolts":
        rows = [line.split() for line in text]
        text = [" ".join(value if k % 2 == 0 else f"{float(value) * 1e3:.6e}" for k, value in enumerate(row))
                for row in rows]
    elif kind == "empty":
        text = []
    path.write_text("\n".join(text) + "\n")


@pytest.mark.parametrize("kind", ["text", "columns", "time", "millivolts", "empty"])
def test_garbled_record_fails(tmp_path, kind):
    record = write_record(tmp_path / "record.txt", 1.2, stop=12e-9)
    garble(record, kind)
    status, power = run(record, write_load_netlist(tmp_path), tmp_path)
    assert status != 0 and power is None


def test_missing_record_fails(tmp_path):
    status, power = run(tmp_path / "absent.txt", write_load_netlist(tmp_path), tmp_path)
    assert status != 0 and power is None


def test_record_without_a_whole_cycle_fails(tmp_path):
    record = write_record(tmp_path / "record.txt", 1.2, stop=3e-9)
    status, power = run(record, write_load_netlist(tmp_path), tmp_path)
    assert status != 0 and power is None


def test_failed_simulation_fails(tmp_path):
    netlist = write_load_netlist(tmp_path)
    netlist.write_text(netlist.read_text().replace("sg13g2_inv_16", "sg13g2_no_such_cell"))
    record = write_record(tmp_path / "record.txt", 1.2, stop=12e-9)
    status, power = run(record, netlist, tmp_path)
    assert status != 0 and power is None


def macro_data(vddd=1.2, stop=40e-9):
    time = np.arange(0, stop, 10e-12)
    data = {"time": time}
    for vector in macro.ctrl_record_vectors():
        data[vector] = np.zeros_like(time)
    data["v(ckp)"] = clock(time, vddd)
    data["v(ckn)"] = clock(time, vddd, invert=True)
    data["v(en)"][:] = vddd
    data["v(xdut.a1)"] = clock(time - 1e-9, vddd)
    data["v(xdut.a2)"] = clock(time - 3e-9, vddd)
    data["v(xdut.q0_1)"][:] = vddd
    data["v(xdut.q4_2)"][:] = vddd
    return data


def replay(tmp_path, monkeypatch, data, start=20e-9, stop=35e-9, ready=1.2):
    calls = []

    def fake_run(command, **options):
        calls.append(command)
        return SimpleNamespace(returncode=0, stdout=f"ctrl_power_mw = 0.4\nready_at_start = {ready}\n", stderr="")

    monkeypatch.setattr(macro.subprocess, "run", fake_run)
    corner = SimpleNamespace(folder=tmp_path, vddd=1.2, header=tmp_path / "header.sp")
    power = macro.ctrl_power(corner, data, start, stop)
    return power, calls, np.loadtxt(tmp_path / "ctrl_inputs.txt")


def test_replay_record_holds_the_new_inputs(tmp_path, monkeypatch):
    data = macro_data()
    power, calls, record = replay(tmp_path, monkeypatch, data)
    assert power == pytest.approx(0.4e-3)
    assert record.shape[1] == 2 * len(INPUTS)

    # wake-up prefix, then the window from a quarter period before the start
    start = float(calls[0][calls[0].index("--start") + 1]) * 1e-9
    wake = (macro.settle_cycles() + 8) * 1.25e-9
    shift = wake - (20e-9 - PERIOD / 4)
    assert start == pytest.approx(20e-9 + shift, abs=1e-13)
    time = record[:, 0]
    prefix = time < wake - 1e-12
    column = {name: record[:, 2 * index + 1] for index, name in enumerate(INPUTS)}
    assert np.ptp(column["ckp"][prefix]) == pytest.approx(1.2)
    assert np.all(column["a1"][prefix] == 0) and np.all(column["a2"][prefix] == 0)
    assert np.all(column["q0_1"][prefix] == 1.2) and np.all(column["q4_2"][prefix] == 1.2)
    assert np.all(column["q4_1"][prefix] == 0) and np.all(column["q0_2"][prefix] == 0)

    window = ~prefix
    source = (data["time"] >= 20e-9 - PERIOD / 4) & (data["time"] <= 35e-9)
    assert time[window] - shift == pytest.approx(data["time"][source], abs=1e-15)
    for vector, name in zip(macro.ctrl_record_vectors(), INPUTS):
        assert column[name][window] == pytest.approx(data[vector][source], abs=1e-6), name


@pytest.mark.parametrize("vector", ["v(xdut.a2)", "v(xdut.q4_1)"])
def test_replay_without_a_new_input_fails(tmp_path, monkeypatch, vector):
    data = macro_data()
    del data[vector]
    with pytest.raises(MeasureError, match=re.escape(vector)):
        replay(tmp_path, monkeypatch, data)


@pytest.mark.parametrize("ready", [0.0, 0.59])
def test_replay_before_ready_fails(tmp_path, monkeypatch, ready):
    with pytest.raises(MeasureError, match="READY"):
        replay(tmp_path, monkeypatch, macro_data(), ready=ready)


def test_script_reports_the_level_of_ready(tmp_path):
    record = write_record(tmp_path / "record.txt", 1.2, stop=12e-9)
    for level, high in (("VDD", True), ("VSS", False)):
        done = subprocess.run([sys.executable, str(SCRIPT), str(record), str(write_load_netlist(tmp_path, ready=level)),
                               str(tmp_path / "power.sp"), "--vddd", "1.2", "--header", str(write_header(tmp_path)),
                               "--cells", str(CELLS)], capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        value = float(re.search(r"^ready_at_start = (\S+)$", done.stdout, re.M).group(1))
        assert (value > 0.6) == high


def test_settle_cycles_from_the_rtl(tmp_path):
    rtl = tmp_path / "ctrl.sv"
    rtl.write_text("module m #(\n  parameter int SETTLE_CYCLES = 13,\n  parameter int OTHER = 2\n) ();\nendmodule\n")
    assert macro.settle_cycles(rtl) == 13
    rtl.write_text("module m #(parameter int OTHER = 2) ();\nendmodule\n")
    with pytest.raises(MeasureError):
        macro.settle_cycles(rtl)
