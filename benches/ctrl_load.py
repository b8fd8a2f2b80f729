import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import ctrl_power  # noqa: E402
from ronphase import macro  # noqa: E402
from ronphase.measure import PERIOD, MeasureError, read_wrdata  # noqa: E402

NETLIST = ROOT / "build" / "ctrl" / "ronphase_ctrl.sp"
RTL = ROOT / "rtl" / "ronphase_ctrl.sv"
CODES = (0x7F, 0x80)
# ckp_run is one and2_1 on every R0 clock pin, and at slow_1p08V_85C it does not reach the rail within the
# 0.625 ns high phase of an 800 MHz wake-up, so the sequencer never clocks. The wake-up runs at 400 MHz.
WAKE_PERIOD = 2.5e-9
# loads of branch 1 from 0.5 ns before to 0.5 ns after P4 rises, one a cycle
OFFSETS = np.linspace(-0.5e-9, 0.5e-9, 6)
MUX_LEAD = 0.6e-9
PULSE = PERIOD / 2
# codes are read just before the next load, because a step of +32 or more reaches sel and therm about
# 2 ns after the falling edge of bclk at slow_1p08V_85C
READ_AFTER = 5.0e-9
HIGH, LOW = 0.8, 0.2

OUTPUTS = [f"sel1_{bit}" for bit in range(4)] + [f"therm1_{bit}" for bit in range(16)]
PORTS = ["ckp", "ready", "bclk1", "a1", "q0_1", "q4_1", *OUTPUTS]


def copy_nets(netlist):
    """Q nets of branch 1's bits of R0 and R1 in the synthesised netlist, bit 0 first.

    The netlist names inner nets by number, so R0 is found as the flops on ph1 and R1 as the flops on R0."""
    flops = {}
    for line in Path(netlist).read_text().replace("\n+", " ").splitlines():
        fields = line.split()
        if len(fields) == 8 and fields[-1] == "sg13g2_dfrbpq_1":
            flops.setdefault(fields[3], []).append(fields[1])

    def follow(nets):
        found = [flops.get(net, []) for net in nets]
        if any(len(outputs) != 1 for outputs in found):
            raise MeasureError(f"{netlist}: no single flop on {' '.join(nets)}")
        return [outputs[0] for outputs in found]

    r0 = follow([f"ph1_{bit}" for bit in range(8)])
    return r0, follow(r0)


def vector_names(copies):
    names = [f"v({port})" for port in PORTS]
    for copy in copies:
        names += [f"v(xctrl.{net})" for net in copy]
    return names


def read_record(path, copies):
    """The recorded ports and branch 1's copies of the code, as {name: samples} with r0_k and r1_k for the copies."""
    data = read_wrdata(path, vector_names(copies))
    record = {"time": data["time"]}
    for port in PORTS:
        record[port] = data[f"v({port})"]
    for name, copy in zip(("r0", "r1"), copies):
        for bit, net in enumerate(copy):
            record[f"{name}_{bit}"] = data[f"v(xctrl.{net})".lower()]
    return record


def crossings(time, volts, vddd, rising=None):
    edges = ctrl_power.crossings(time, volts, vddd)[1]
    return np.array([at for at, high in edges if rising is None or high == rising])


def level(record, name, at):
    return np.interp(at, record["time"], record[name])


def decode(volts, vddd):
    """The code on sel1 and therm1 (four and sixteen levels), or None for a level between the rails or a broken
    thermometer."""
    bits = []
    for value in volts:
        if value > HIGH * vddd:
            bits.append(1)
        elif value < LOW * vddd:
            bits.append(0)
        else:
            return None
    select, therm = bits[:4], bits[4:]
    fine = sum(therm)
    if therm != [1] * fine + [0] * (16 - fine) or fine > 15:
        return None
    return sum(bit << index for index, bit in enumerate(select)) * 16 + fine


def copy_value(record, name, at, vddd):
    return sum(int(level(record, f"{name}_{bit}", at) > vddd / 2) << bit for bit in range(8))


def copy_changes(record, name, vddd):
    times = [crossings(record["time"], record[f"{name}_{bit}"], vddd) for bit in range(8)]
    return np.sort(np.concatenate(times))


def nearest(times, at):
    return float(np.min(np.abs(times - at))) if len(times) else np.inf


def evaluate(record, vddd, presented):
    """Loads of branch 1 and the code each one took; presented holds (CKP rising edge, code sampled) pairs."""
    samples = np.array([at for at, _ in presented])
    codes = [code for _, code in presented]
    ready = np.flatnonzero(record["ready"] > HIGH * vddd)
    if not len(ready):
        raise MeasureError("READY never rises")
    ready_at = record["time"][ready[0]]
    loads = crossings(record["time"], record["bclk1"], vddd, rising=True)
    loads = loads[loads > ready_at]
    if not len(loads):
        raise MeasureError("no load of branch 1 after READY")
    if loads[-1] + READ_AFTER > record["time"][-1]:
        raise MeasureError(f"the record ends before the code of the load at {loads[-1] * 1e9:.3f} ns is read")
    if np.any(np.diff(loads) <= READ_AFTER):
        raise MeasureError("loads closer than the time at which their codes are read")

    # with QUADRANT_R0 = 4'b0011 the copy changes only where the mux A edge crosses an edge of P0
    mux = crossings(record["time"], record["a1"], vddd, rising=True)
    taps = crossings(record["time"], record["q0_1"], vddd)
    p4 = crossings(record["time"], record["q4_1"], vddd, rising=True)
    changes = {name: copy_changes(record, name, vddd) for name in ("r0", "r1")}

    results = []
    for load in loads:
        edge = np.searchsorted(samples, load) - 1
        if edge < 1:
            raise MeasureError(f"the load at {load * 1e9:.3f} ns comes before two codes were presented")
        allowed = {codes[edge], codes[edge - 1]}
        code = decode([level(record, name, load + READ_AFTER) for name in OUTPUTS], vddd)
        moves = np.concatenate([crossings(record["time"], record[name], vddd) for name in OUTPUTS])
        moves = moves[(moves > load) & (moves < load + READ_AFTER)]

        taken = [name for name in ("r0", "r1") if copy_value(record, name, load, vddd) == code] or ["r0", "r1"]
        copy_margin = min(nearest(changes[name], load) for name in taken)
        lead = mux[mux < load]
        if not len(lead) or not len(taps):
            raise MeasureError(f"no mux A edge or tap edge before the load at {load * 1e9:.3f} ns")
        tap_margin = nearest(taps, lead[-1])
        results.append({"load": load, "offset": load - p4[np.argmin(np.abs(p4 - load))] if len(p4) else np.nan,
                        "code": code, "allowed": sorted(allowed), "mixed": code not in allowed,
                        "copy": "/".join(taken), "copy_margin": copy_margin, "tap_margin": tap_margin,
                        "settle": moves.max() - load if len(moves) else 0.0})
    return results


def stimulus(wake_cycles, offsets=OFFSETS):
    """Edges of ctrl's inputs: a wake-up at WAKE_PERIOD, then CKP at 200 MHz with PH1 alternating and one load of
    branch 1 a cycle. Returns the signals, the (CKP edge, code) pairs presented and the stop time."""
    signals = {name: (False, []) for name in ctrl_power.INPUTS}
    signals["en"] = (True, [])
    signals["lock"] = (True, [])

    ckp, ckn = [], []
    for cycle in range(wake_cycles):
        start = cycle * WAKE_PERIOD
        ckp += [(start + WAKE_PERIOD / 4, True), (start + 3 * WAKE_PERIOD / 4, False)]
        ckn += [(start + WAKE_PERIOD / 4, False), (start + 3 * WAKE_PERIOD / 4, True)]
    begin = wake_cycles * WAKE_PERIOD
    sample_times = begin + PERIOD / 4 + PERIOD * np.arange(len(offsets) + 1)
    for at in sample_times:
        ckp += [(at, True), (at + PERIOD / 2, False)]
        ckn += [(at, False), (at + PERIOD / 2, True)]
    signals["ckp"] = (False, ckp)
    signals["ckn"] = (True, ckn)

    # taps at their locked phases, held low through the wake-up
    q0, q4, mux, bclk = [], [], [], []
    for at in sample_times:
        q0 += [(at, True), (at + PERIOD / 2, False)]
        q4 += [(at + PERIOD / 4, True), (at + 3 * PERIOD / 4, False)]
    for at, offset in zip(sample_times, offsets):
        load = at + PERIOD / 4 + offset
        mux += [(load - MUX_LEAD, True), (load - MUX_LEAD + PERIOD / 2, False)]
        bclk += [(load, True), (load + PULSE, False)]
    signals["q0_1"], signals["q4_1"] = (False, q0), (False, q4)
    signals["a1"], signals["bclk1"] = (False, mux), (False, bclk)

    # PH1 changes while CKP is low, the wake-up ending on the second code
    codes = [CODES[index % 2] for index in range(len(sample_times))]
    changes = [begin] + [at + PERIOD / 2 for at in sample_times[:-1]]
    for bit in range(8):
        previous = (CODES[1] >> bit) & 1
        edges = []
        for at, code in zip(changes, codes):
            value = (code >> bit) & 1
            if value != previous:
                edges.append((at, bool(value)))
            previous = value
        signals[f"ph1_{bit}"] = ((CODES[1] >> bit) & 1 == 1, edges)

    presented = [(begin - 3 * WAKE_PERIOD / 4, CODES[1])] + list(zip(sample_times, codes))
    return signals, presented, bclk[-2][0] + READ_AFTER + 0.2e-9


def write_deck(path, corner, signals, stop, copies, record):
    ports = ctrl_power.netlist_ports(NETLIST)
    lines = ["ronphase_ctrl branch 1 loads across the rising edge of P4 on kit cells",
             *ctrl_power.replay_lines(signals, ports, corner.vddd, corner.header, macro.KIT_CELLS, NETLIST),
             "",
             ".options klu",
             f".tran {ctrl_power.STEP} {stop:.6g}",
             "",
             ".control",
             "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             "run",
             f"wrdata {record} {' '.join(vector_names(copies))}",
             "quit",
             ".endc",
             ".end"]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    started = time.time()
    corner = macro.Corner()
    if not NETLIST.is_file():
        raise MeasureError(f"{NETLIST}: no such file, run make ctrl")
    if NETLIST.stat().st_mtime < RTL.stat().st_mtime:
        raise MeasureError(f"{NETLIST} is older than {RTL}, run make ctrl")
    copies = copy_nets(NETLIST)

    signals, presented, stop = stimulus(macro.settle_cycles() + 8)
    deck = corner.folder / "ctrl_load.sp"
    write_deck(deck, corner, signals, stop, copies, "ctrl_load.txt")
    try:
        log = ctrl_power.simulate(deck)
    except ctrl_power.ReplayError as error:
        raise MeasureError(str(error)) from None
    if log is None:
        raise MeasureError(f"ngspice failed, see {deck.with_suffix('.log')}")

    results = evaluate(read_record(corner.folder / "ctrl_load.txt", copies), corner.vddd, presented)
    if len(results) != len(OFFSETS):
        raise MeasureError(f"{len(results)} loads of branch 1, expected {len(OFFSETS)}")
    for index, result in enumerate(results):
        code = "no code" if result["code"] is None else f"0x{result['code']:02x}"
        print(f"load {index}: {result['offset'] * 1e9:+.3f} ns from P4, took {code} from {result['copy']}, "
              f"presented {' '.join(f'0x{value:02x}' for value in result['allowed'])}, "
              f"copy margin {result['copy_margin'] * 1e9:.3f} ns, tap margin {result['tap_margin'] * 1e9:.3f} ns, "
              f"settled {result['settle'] * 1e9:.3f} ns after the load")
    print(f"mixed_loads = {sum(result['mixed'] for result in results)}")
    print(f"loads = {len(results)}")
    print(f"copy_margin_ns = {min(result['copy_margin'] for result in results) * 1e9:.4f}")
    print(f"tap_margin_ns = {min(result['tap_margin'] for result in results) * 1e9:.4f}")
    print(f"code_settle_ns = {max(result['settle'] for result in results) * 1e9:.4f}")
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"ctrl_load: {error}")
