#!/usr/bin/env python3
"""Supply power of ronphase_ctrl on kit-cell transistors, replayed from a recorded run.

The record is ngspice wrdata output with a time and a voltage column for each of INPUTS.
"""

import argparse
import os
import re
import subprocess
import sys
import warnings
from pathlib import Path

import numpy as np

INPUTS = (["ckp", "ckn", "en", "lock", "bclk1", "bclk2", "a1", "a2", "q0_1", "q4_1", "q0_2", "q4_2"]
          + [f"ph1_{i}" for i in range(8)] + [f"ph2_{i}" for i in range(8)])

EDGE = 20e-12
RUNT = 30e-12
RESET = 200e-12
# 50 ps read 0.935 mW where 20 ps read 0.926 mW on the same record, in two thirds of the time
STEP = "50p"


class ReplayError(Exception):
    pass


def read_record(path, vddd):
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ReplayError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * len(INPUTS):
        raise ReplayError(f"{path}: {data.shape[1]} columns, expected {2 * len(INPUTS)}")
    if len(data) < 3 or not np.all(np.isfinite(data)):
        raise ReplayError(f"{path}: too few rows or values that are not numbers")

    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]):
        raise ReplayError(f"{path}: time columns disagree")
    if np.any(np.diff(time) < 0) or time[0] < 0:
        raise ReplayError(f"{path}: time runs backwards or starts below zero")

    volts = data[:, 1::2]
    if volts.min() < -0.3 or volts.max() > vddd + 0.3:
        raise ReplayError(f"{path}: voltages outside 0 to {vddd} V")
    return time, volts


def crossings(time, volts, vddd):
    """Times and new levels where a signal crosses half of VDDD, runts removed."""
    high = volts > vddd / 2
    index = np.flatnonzero(high[1:] != high[:-1]) + 1
    before, after = volts[index - 1], volts[index]
    at = time[index - 1] + (vddd / 2 - before) * (time[index] - time[index - 1]) / (after - before)
    edges = list(zip(at, high[index]))

    kept = []
    for edge in edges:
        if kept and edge[0] - kept[-1][0] < RUNT:
            kept.pop()
        else:
            kept.append(edge)
    return bool(high[0]), kept


def pwl(start_high, edges, vddd, hold_low=0.0):
    level = vddd if start_high else 0.0
    points = [(0.0, 0.0 if hold_low else level)]
    if hold_low:
        points += [(hold_low, 0.0), (hold_low + EDGE, level)]
    for at, high in edges:
        at = max(at, points[-1][0] + EDGE)
        points += [(at - EDGE / 2, level), (at + EDGE / 2, vddd if high else 0.0)]
        level = vddd if high else 0.0
    return " ".join(f"{t:.9g} {v:.4g}" for t, v in points)


def netlist_ports(path):
    text = Path(path).read_text().replace("\n+", " ")
    match = re.search(r"^\.subckt\s+ronphase_ctrl\s+(.*)$", text, re.M | re.I)
    if not match:
        raise ReplayError(f"{path}: no subcircuit ronphase_ctrl")
    ports = match.group(1).split()
    missing = [name for name in INPUTS + ["ready", "VDD", "VSS"] if name not in ports]
    if missing:
        raise ReplayError(f"{path}: ports missing: {' '.join(missing)}")
    return ports


def replay_lines(signals, ports, vddd, header, cells, netlist):
    """Models, supplies, the inputs through kit buffers, ctrl and its output loads."""
    lines = [f".include {Path(header).resolve()}",
             f".include {Path(cells).resolve()}",
             f".include {Path(netlist).resolve()}",
             "",
             f"vctrl vdd_ctrl 0 {vddd}",
             f"vdrive vdd_drive 0 {vddd}",
             ""]

    # inputs through kit buffers
    # EN is held low for the first 200 ps, so the operating point has every flop in reset
    for name in INPUTS:
        start_high, edges = signals[name]
        hold = RESET if name == "en" else 0.0
        lines.append(f"vin_{name} {name}_ideal 0 pwl({pwl(start_high, edges, vddd, hold)})")
        lines.append(f"xin_{name} {name} {name}_ideal vdd_drive 0 sg13g2_buf_1")
    lines.append("")

    nodes = {"VDD": "vdd_ctrl", "VSS": "0"}
    lines.append("xctrl " + " ".join(nodes.get(port, port) for port in ports) + " ronphase_ctrl")

    # output loads
    for port in ports:
        if port not in INPUTS and port not in nodes:
            lines.append(f"xload_{port} {port}_load {port} vdd_drive 0 sg13g2_inv_1")
    return lines


def write_deck(args, time, volts, ports):
    signals = {name: crossings(time, volts[:, column], args.vddd)
               for column, name in enumerate(INPUTS)}
    rising = [at for at, high in signals["ckp"][1] if high]
    if args.start is not None:
        start = args.start * 1e-9
    elif len(rising) >= 2:
        start = rising[1]
    else:
        raise ReplayError(f"{args.record}: fewer than two CKP rising edges")
    stop = time[-1]
    if not start < stop:
        raise ReplayError(f"{args.record}: nothing recorded after {start * 1e9:.3f} ns")

    lines = ["ronphase_ctrl supply power on kit cells",
             *replay_lines(signals, ports, args.vddd, args.header, args.cells, args.netlist),
             "",
             ".options klu",
             f".tran {STEP} {stop:.6g}",
             f".meas tran ctrl_current avg i(vctrl) from={start:.6g} to={stop:.6g}",
             f".meas tran ctrl_power_mw param='-ctrl_current*{args.vddd}*1e3'",
             f".meas tran ready_at_start find v(ready) at={start:.6g}",
             "",
             ".control",
             "set num_threads=1",
             "run",
             "quit",
             ".endc",
             ".end"]
    Path(args.deck).write_text("\n".join(lines) + "\n")


# signoff points ngspice at its own start-up file, and a run outside it loads the kit's OSDI models here
def environment(deck):
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        folder = Path(deck).parent / "ctrl_power_init"
        folder.mkdir(exist_ok=True)
        models = sorted(Path(env["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
        lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in models]
        (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
        env["SPICE_USERINIT_DIR"] = str(folder)
    return env


def simulate(deck):
    """Run ngspice on the deck in its own folder; returns the log, or None when the run failed."""
    log = Path(deck).with_suffix(".log")
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=Path(deck).parent, env=environment(deck),
                                stdout=output, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    failed = re.search(r"^\s*(error|fatal)\b|error:|aborted|interrupted|timestep too small|^\s*\w+\s*=\s*failed",
                       text, re.I | re.M)
    return None if status != 0 or failed else text


def run_deck(deck):
    log = Path(deck).with_suffix(".log")
    text = simulate(deck)
    match = text and re.search(r"^ctrl_power_mw\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    if not match:
        raise ReplayError(f"ngspice failed or the measure is missing, see {log}")
    ready = re.search(r"^ready_at_start\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    if not ready:
        raise ReplayError(f"the level of READY is missing, see {log}")

    # a small negative figure is solver noise on leakage, a large one a wrong sign
    power = float(match.group(1))
    if power < -1e-6:
        raise ReplayError(f"negative supply power {power} mW, see {log}")
    return power, float(ready.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record")
    parser.add_argument("netlist")
    parser.add_argument("deck")
    parser.add_argument("--vddd", type=float, required=True)
    parser.add_argument("--header", required=True)
    parser.add_argument("--cells", required=True)
    parser.add_argument("--start", type=float, help="start of the average in ns (default: second CKP rising edge)")
    args = parser.parse_args()

    try:
        for path in (args.header, args.cells, args.netlist):
            if not Path(path).is_file():
                raise ReplayError(f"{path}: no such file")
        if not 0.5 < args.vddd < 2.0:
            raise ReplayError(f"VDDD of {args.vddd} V is out of range")
        ports = netlist_ports(args.netlist)
        time, volts = read_record(args.record, args.vddd)
        write_deck(args, time, volts, ports)
        power, ready = run_deck(args.deck)
    except ReplayError as error:
        print(f"ctrl_power: {error}", file=sys.stderr)
        return 1
    print(f"ctrl_power_mw = {power:.6g}")
    print(f"ready_at_start = {ready:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
