import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "ctrl_power.py"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
NETLIST = ROOT / "build" / "ctrl" / "ronphase_ctrl.sp"

INPUTS = (["ckp", "ckn", "en", "lock", "bclk1", "bclk2"]
          + [f"ph1_{i}" for i in range(8)] + [f"ph2_{i}" for i in range(8)])

PERIOD = 5e-9
LOAD = 1e-12


def write_header(folder):
    models = KIT / "libs.tech" / "ngspice" / "models"
    path = folder / "header.sp"
    path.write_text(f".lib {models}/cornerMOSlv.lib mos_tt\n"
                    ".option seed=1 method=gear reltol=1e-4\n.temp 27\n")
    return path


def write_load_netlist(folder):
    # one strong inverter on CKP charging a known capacitor, with the ports of ronphase_ctrl
    path = folder / "load.sp"
    ports = " ".join(INPUTS)
    path.write_text(f".subckt ronphase_ctrl {ports} pd VDD VSS\n"
                    "xdrive pd ckp VDD VSS sg13g2_inv_16\n"
                    f"cload pd VSS {LOAD}\n"
                    ".ends ronphase_ctrl\n")
    return path


def clock(time, vddd, invert=False):
    phase = (time % PERIOD) / PERIOD
    edge = 50e-12 / PERIOD
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip(1 - (phase - 0.5) / edge, 0, 1)
    wave = np.where(phase < 0.5, rising, falling)
    return vddd * (1 - wave if invert else wave)


def write_record(path, vddd, stop=30e-9, toggling=True, enable=True):
    time = np.arange(0, stop + 1e-12, 10e-12)
    columns = []
    for name in INPUTS:
        if name == "ckp" and toggling:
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


def test_idle_record_is_leakage(tmp_path):
    netlist = write_load_netlist(tmp_path)
    busy = run(write_record(tmp_path / "busy.txt", 1.2), netlist, tmp_path)[1]
    status, idle = run(write_record(tmp_path / "idle.txt", 1.2, toggling=False), netlist, tmp_path, start=5)
    assert status == 0
    assert abs(idle) < 1e-4 and abs(idle) < 1e-3 * busy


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
