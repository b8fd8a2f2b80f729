import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from ronphase import liberty, measure
from ronphase.measure import PERIOD, MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CLOCK_START = 1e-9
# runs from near lock start with CKP high, so that the line's first edge is a falling one and the first
# rising edge at P8 comes through stages that have already switched once
NEAR_LOCK_CLOCK_START = 3e-9
CLOCK_EDGE = 50e-12
CODE_EDGE = 100e-12
MACRO_RELTOL = "3e-3"
TAPS = [f"p{index}" for index in range(16)]


class Corner:
    """The corner and run folder that signoff hands a command bench."""

    def __init__(self, environment=os.environ):
        try:
            self.name = environment["SIGNOFF_CORNER"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.vddd = float(environment["SIGNOFF_VDDD"])
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
        except (KeyError, ValueError) as error:
            raise SystemExit(f"not run by signoff: {error}")
        self.seed = environment.get("SIGNOFF_SEED", "")


def clock_lines(vdd, start=CLOCK_START):
    """CKP and CKN through 50 ohm with 50 ps edges, CKP rising at start + n T; CKP starts high when start > T/2."""
    width = PERIOD / 2 - CLOCK_EDGE
    if start > PERIOD / 2:
        delay = start - PERIOD / 2 - CLOCK_EDGE / 2
        ckp, ckn = f"pulse({vdd} 0 {delay:.4g}", f"pulse(0 {vdd} {delay:.4g}"
    else:
        ckp = f"pulse(0 {vdd} {start - CLOCK_EDGE / 2:.4g}"
        ckn = f"pulse(0 {vdd} {start + PERIOD / 2 - CLOCK_EDGE / 2:.4g}"
    return [
        f"vckp ckp_source 0 {ckp} {CLOCK_EDGE:.4g} {CLOCK_EDGE:.4g} {width:.4g} {PERIOD:.4g})",
        f"vckn ckn_source 0 {ckn} {CLOCK_EDGE:.4g} {CLOCK_EDGE:.4g} {width:.4g} {PERIOD:.4g})",
        "rckp ckp_source ckp 50",
        "rckn ckn_source ckn 50",
    ]


def level_pwl(name, node, times, levels, vdd, edge=CODE_EDGE):
    """A logic input through 1 kohm: levels[i] (0 or 1) from times[i] on, with linear edges."""
    points, previous = [(0.0, levels[0] * vdd)], levels[0]
    for time, level in zip(times[1:], levels[1:]):
        if level != previous:
            points += [(time, previous * vdd), (time + edge, level * vdd)]
            previous = level
    text = " ".join(f"{time:.6g} {volts:.4g}" for time, volts in points)
    return [f"v{name} {name}_source 0 pwl({text})", f"r{name} {name}_source {node} 1k"]


def code_lines(branch, times, codes, vdd):
    """The eight bits of branch b's code, each changing at the given times (mid-cycle of CKP)."""
    lines = []
    for bit in range(8):
        levels = [(code >> bit) & 1 for code in codes]
        lines += level_pwl(f"ph{branch}_{bit}", f"ph{branch}_{bit}", times, levels, vdd)
    return lines


def static_lines(vddd, trims=(0, 0)):
    """Static trims through 1 kohm, two's complement."""
    lines = []
    for branch, trim in zip((1, 2), trims):
        for bit in range(4):
            level = (trim & 0xF) >> bit & 1
            lines += [f"vtrim{branch}_{bit} trim{branch}_{bit}_source 0 {vddd if level else 0}", f"rtrim{branch}_{bit} trim{branch}_{bit}_source trim{branch}_{bit} 1k"]
    return lines


def load_lines():
    """Each output drives one PA-driver input and 30 fF of wire."""
    lines = []
    for out in ("s1", "s2"):
        lines += [
            f"xload_{out}p {out}_pa {out} vddd vddd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u",
            f"xload_{out}n {out}_pa {out} vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u",
            f"cwire_{out} {out} vss 30f",
            f"cpa_{out} {out}_pa vss 10f",
        ]
    return lines


def instance_line():
    bits = lambda name, count: " ".join(f"{name}_{bit}" for bit in range(count))
    return (f"xdut vdda vddd vss ckp ckn en {bits('ph1', 8)} {bits('ph2', 8)} {bits('trim1', 4)} {bits('trim2', 4)} "
            f"s1 s2 ready ronphase")


def cosim_text(folder, vvp, corner_name):
    """The ctrl_cosim wrapper with its simulation file linked into the run folder (ngspice lowers the case of
    sim_args) and its delays from the kit's Liberty at the corner."""
    text = (ROOT / "rtl" / "ctrl_cosim.sp").read_text()
    link = Path(folder) / "ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(Path(vvp).resolve())
    gate, output = liberty.ctrl_delays(corner_name)
    edits = [(r'sim_args\s*=\s*\[\s*"[^"]*"', 'sim_args=["./ctrl.vvp"'),
             (r"rise_delay=\S+ fall_delay=\S+", f"rise_delay={gate * 1e12:.1f}p fall_delay={gate * 1e12:.1f}p"),
             (r"(d_cosim .*) delay=\S+", rf"\1 delay={output * 1e12:.1f}p")]
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            raise MeasureError(f"rtl/ctrl_cosim.sp: expected one match of {pattern}")
    return text


def run(deck, folder, name, minutes=30):
    """Run ngspice on a deck in the folder; any error or a missing end of run raises."""
    folder = Path(folder)
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck)
    try:
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran past {minutes} minutes")
    text = log.read_text()
    bad = [line for line in text.splitlines() if re.search(r"^\s*(Error|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open", line, re.I)]
    if done.returncode != 0 or bad:
        raise MeasureError(f"{name}: ngspice failed ({bad[:2] or done.returncode}); see {log}")
    return text


KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def deck(corner, body, title):
    """The blocks come from signoff's netlist; the kit cells that they use come from the kit."""
    if not KIT_CELLS.is_file():
        raise MeasureError(f"{KIT_CELLS}: no such file")
    return "\n".join([title, f".include {corner.header}", f".include {corner.netlist}", f".include {KIT_CELLS}", *body, ".end", ""])


def include_lines(corner, vvp):
    cosim = Path(corner.folder) / "ctrl_cosim.sp"
    cosim.write_text(cosim_text(corner.folder, vvp, corner.name))
    return [f".include {ROOT / 'cells' / 'branch.sp'}", f".include {ROOT / 'cells' / 'ronphase.sp'}", f".include {cosim}"]


def record(name, vectors, tstop, step="20p"):
    """Control lines that run the transient on one thread with KLU and write NAME.txt."""
    return [
        ".options klu",
        f".tran {step} {tstop:.6g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        "run",
        f"wrdata {name}.txt {' '.join(vectors)}",
        "rusage totiter traniter trantime",
        "quit",
        ".endc",
    ]


def read(folder, name, vectors):
    return read_wrdata(Path(folder) / f"{name}.txt", vectors)


def average_power(time, current, start, stop, volts):
    """Average power drawn by a supply source (ngspice's branch current is negative when it delivers)."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise MeasureError("average_power: window holds fewer than two samples")
    return -volts * np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])


def register_vectors(branch):
    return [f"v(xdut.sel{branch}_{bit})" for bit in range(4)] + [f"v(xdut.th{branch}_{bit})" for bit in range(15)]


def register_code(data, branch, vddd, times):
    """The code in branch b's register at each time, decoded from ctrl's sel and therm outputs."""
    index = np.searchsorted(data["time"], times)
    index = np.clip(index, 0, len(data["time"]) - 1)
    coarse = sum((data[f"v(xdut.sel{branch}_{bit})"][index] > vddd / 2).astype(int) << bit for bit in range(4))
    fine = sum((data[f"v(xdut.th{branch}_{bit})"][index] > vddd / 2).astype(int) for bit in range(15))
    return coarse * 16 + fine


def held_phases(edges, codes, clock_start):
    """Mean phase (LSB) of the edges that carry each code, as {code: phase}."""
    phases = measure.phase_lsb(edges, clock_start)
    found = {}
    for code in np.unique(codes):
        chosen = phases[codes == code]
        centre = measure.circular_median(chosen)
        found[int(code)] = (centre + measure.wrap(chosen - centre).mean()) % measure.CODES
    return found


def run_macro(corner, name, codes, extra_vectors=(), title="ronphase from near lock", minutes=30):
    """Run the macro from near lock with codes[b][n] sampled on the n-th CKP edge; return (data, sample times, stop)."""
    # the loop starts where the line alone gives T/2
    from ronphase import line
    vctl, _ = line.lock_vctl(corner)
    samples = NEAR_LOCK_CLOCK_START + PERIOD * np.arange(len(codes[0]))
    changes = samples - PERIOD / 2
    changes[0] = 0.0
    stop = samples[-1] + PERIOD
    body = [
        *include_lines(corner, ROOT / "build" / "ctrl" / "ctrl_ready.vvp"),
        f"vdda vdda 0 {corner.vdd}", f"vddd vddd 0 {corner.vddd}", "vgnd vss 0 0",
        *clock_lines(corner.vdd, NEAR_LOCK_CLOCK_START),
        f"ven en_source 0 {corner.vddd}", "ren en_source en 1k",
        *code_lines(1, changes, codes[0], corner.vddd),
        *code_lines(2, changes, codes[1], corner.vddd),
        *static_lines(corner.vddd),
        *load_lines(),
        instance_line(),
        # The filter's inner plate (node 1 of cap_cmim) is set too. The pfd starts with both outputs low, its
        # first stages discharged and its ref input disabled, as after a reset, because the operating point
        # with P8 high leaves dn set.
        (f".ic v(xdut.vctl)={vctl:.5f} v(xdut.xpump.xcf.1)={vctl:.5f} v(xdut.xpfd.en)=0 v(xdut.xpfd.enb)={corner.vdd} "
         f"v(xdut.xpfd.uy)={corner.vdd} v(xdut.xpfd.dy)={corner.vdd} v(xdut.xpfd.ux)=0 v(xdut.xpfd.dx)=0"),
    ]
    vectors = ["v(s1)", "v(s2)", *extra_vectors]
    # reltol 3e-3 took two thirds of the time of 1e-3 at typical and moved the output edges 5 to 20 ps,
    # well inside the 4 LSB that a code fault needs, and the analog power by 3 %
    body.append(f".options reltol={MACRO_RELTOL}")
    # the step of the line search, so the start vctl is at lock for this run too
    body += record(name, vectors, stop, line.STEP)
    run(deck(corner, body, title), corner.folder, name, minutes)
    return read(corner.folder, name, vectors), samples, stop


def ctrl_record_vectors():
    """ctrl's inputs in the macro run, in the order that scripts/ctrl_power.py reads."""
    return (["v(ckp)", "v(ckn)", "v(en)", "v(xdut.lock)", "v(xdut.bclk1)", "v(xdut.bclk2)",
             "v(xdut.a1)", "v(xdut.a2)", "v(xdut.q0_1)", "v(xdut.q4_1)", "v(xdut.q0_2)", "v(xdut.q4_2)"]
            + [f"v(ph1_{bit})" for bit in range(8)] + [f"v(ph2_{bit})" for bit in range(8)])


def settle_cycles(rtl=ROOT / "rtl" / "ronphase_ctrl.sv"):
    """The settle count of ctrl's wake-up sequencer, from its RTL."""
    match = re.search(r"parameter\s+int\s+SETTLE_CYCLES\s*=\s*(\d+)", Path(rtl).read_text())
    if not match:
        raise MeasureError(f"{rtl}: no SETTLE_CYCLES parameter")
    return int(match[1])


# the sequencer reaches READY about 6.5 cycles plus its settle count after EN, so the prefix has 1.5 to spare
def ctrl_power(corner, data, start, stop, wake_period=1.25e-9, wake_cycles=None):
    """ctrl's supply power (W) from its synthesised netlist on kit-cell transistors, replaying the macro's inputs.

    The netlist has no forced start, so the replay opens with a wake-up at a faster clock (EN and lock high)
    that brings it to READY, and then plays the macro's inputs from a quarter period before the window."""
    if wake_cycles is None:
        wake_cycles = settle_cycles() + 8
    names = ctrl_record_vectors()
    missing = [name for name in names if name not in data]
    if missing:
        raise MeasureError(f"ctrl_power: the macro run did not record {' '.join(missing)}")
    begin = start - PERIOD / 4
    window = (data["time"] >= begin) & (data["time"] <= stop)
    if not window.any():
        raise MeasureError("ctrl_power: nothing recorded in the window")

    prefix_time = np.arange(wake_cycles * 20) * (wake_period / 20)
    phase = (prefix_time % wake_period) / wake_period
    prefix = {name: np.zeros_like(prefix_time) for name in names}
    prefix["v(ckp)"] = np.where((phase > 0.25) & (phase < 0.75), corner.vddd, 0.0)
    prefix["v(ckn)"] = np.where((phase < 0.25) | (phase > 0.75), corner.vddd, 0.0)
    prefix["v(en)"][:] = corner.vddd
    prefix["v(xdut.lock)"][:] = corner.vddd

    # a1 and a2 stay low in the wake-up while the taps already hold their first recorded level, so a mux A
    # edge where the recording starts samples settled taps
    for name in ("v(xdut.q0_1)", "v(xdut.q4_1)", "v(xdut.q0_2)", "v(xdut.q4_2)"):
        prefix[name][:] = corner.vddd if data[name][window][0] > corner.vddd / 2 else 0.0

    shift = prefix_time[-1] + wake_period / 20 - begin
    time = np.concatenate([prefix_time, data["time"][window] + shift])
    if data["v(ckp)"][window][0] > corner.vddd / 2 or data["v(ckn)"][window][0] < corner.vddd / 2:
        raise MeasureError("ctrl_power: the window must open with CKP low and CKN high, as the wake-up ends")
    columns = []
    for name in names:
        columns += [time, np.clip(np.concatenate([prefix[name], data[name][window]]), 0, corner.vddd)]
    record = corner.folder / "ctrl_inputs.txt"
    np.savetxt(record, np.column_stack(columns), fmt="%.9e")
    cells = KIT_CELLS
    done = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "ctrl_power.py"), str(record), str(ROOT / "build" / "ctrl" / "ronphase_ctrl.sp"),
         str(corner.folder / "ctrl_power.sp"), "--vddd", str(corner.vddd), "--header", str(corner.header),
         "--cells", str(cells), "--start", f"{(start + shift) * 1e9:.4f}"],
        capture_output=True, text=True)
    match = re.search(r"^ctrl_power_mw = (\S+)$", done.stdout, re.M)
    ready = re.search(r"^ready_at_start = (\S+)$", done.stdout, re.M)
    if done.returncode != 0 or not match or not ready:
        raise MeasureError(f"ctrl power run failed: {(done.stderr or done.stdout).strip()[-300:]}")
    # a wake-up that did not reach READY leaves the branch registers idle through the window
    if float(ready[1]) < corner.vddd / 2:
        raise MeasureError(f"ctrl power run: READY is {float(ready[1]):.3f} V when the window opens")
    return float(match[1]) * 1e-3
