import math
import time

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from ronphase import macro, measure
from ronphase.measure import PERIOD, MeasureError

HALF_PERIOD = PERIOD / 2
TOLERANCE = 1e-12
# the first cycles after the operating point are left out, because the line's first edges come early
SETTLE_CYCLES = 2.4
MEASURE_CYCLES = 3
RUN_CYCLES = 5.3
# settled delays of one run must agree this well, or the run is taken as still moving
SPREAD = 2e-12
RUNS = 10
START_SHARE = 0.6
# slope of the delay near lock at typical (about 6 ns/V), used only to size the first step
SLOPE_GUESS = 6e-9
MAX_FIRST_STEP_SHARE = 0.1
# codes change this long after the previous code's interpolated tap edge, which is after that code's S edge
# at every corner and leaves the update replica about 2 ns or more before the next one
CHANGE_AFTER = 3.75e-9
# the transient step also caps the internal step, and the delays that a run gives move with it by about
# 15 ps; 20p keeps edge times within about 1 ps from cycle to cycle where 50p lets them wander by 3 to 5 ps
STEP = "50p"
FINE_STEP = "20p"
# CKP starts high, so the operating point has a defined state on every stage
CLOCK_START = macro.NEAR_LOCK_CLOCK_START
LINE_VECTORS = ["v(ref)", "v(xline.s0p)", "v(p4)", "v(p8)"]
# the tuning curve rises through these vctl levels to the reset rail, because the bias settles faster
# towards more current; the first level is held longer, as the line's first edges after the operating
# point come early. fast_1p08V_85C locks below 0.38 V, hence 0.32 V, and the levels at 0.8 and 0.9 V lie
# below the knee at slow and show the shortest delay that the curve itself reaches there
SWEEP_LEVELS = (0.32, 0.38, 0.44, 0.5, 0.56, 0.63, 0.72, 0.8, 0.9)
SWEEP_FIRST_HOLD = 6.5
SWEEP_HOLD = 5.6
SWEEP_SETTLE = 2.8
SWEEP_CYCLES = 2
# settled delays of a sweep level next to the lock point must agree this well
SWEEP_SPREAD = 3e-12
# a step of 0.5 V in 100 ps into the bias stopped a 20 ps run on 'timestep too small'
SWEEP_RAMP = 500e-12
# lock points of the line bench on the drawn line at each corner; a mismatch sample moves its own by a few mV
LOCK_HINTS = {"typ_1p20V_27C": 0.489, "slow_1p08V_85C": 0.584, "slow_1p08V_m40C": 0.626, "fast_1p32V_m40C": 0.446,
              # a crossed corner, outside CI
              "fast_1p08V_85C": 0.405}
HINT_SPAN = 0.06
# the pump's slope is read after its switches have settled, and before vctl moves by more than 10 mV
PUMP_WINDOW = (0.3e-9, 1.3e-9)


def line_lines(corner, vctl, clock_start=CLOCK_START):
    """Supplies, clock, ckrx and dline at a fixed vctl, with pfd and lockdet (held in reset) on ref and P8.

    These come first in every deck that uses them, so that a mismatch sample draws the same line."""
    taps = " ".join(macro.TAPS)
    return [
        f"vdda vdda 0 {corner.vdd}",
        f"vddd vddd 0 {corner.vddd}",
        "vgnd vss 0 0",
        *macro.clock_lines(corner.vdd, clock_start),
        "vpd pd 0 0",
        f"vrst lf_rst 0 {corner.vdd}",
        f"vvctl vctl_source 0 {vctl:.6f}",
        # the bias trip point switches fast, and an ideal source straight on vctl stopped runs on 'timestep too small'
        "rvctl vctl_source vctl 1k",
        "xrx ckp ckn pd ck ckb vdda vss ckrx",
        f"xline ck ckb vctl pd ref {taps} vbn vbp vdda vss dline",
        "xpfd ref p8 lf_rst up upb dn dnb vdda vss pfd",
        "xlock ref p8 lf_rst lock vdda vss lockdet",
        *[f"cgw_{tap} {tap} vss 6f" for tap in macro.TAPS],
    ]


def tapbuf_lines():
    """One tapbuf of each branch on every tap, with the mux inputs and wire that it drives."""
    lines = []
    for branch in (1, 2):
        for tap in macro.TAPS:
            lines += [f"xtb{branch}_{tap} {tap} q{branch}_{tap} vddd vss tapbuf", f"cq{branch}_{tap} q{branch}_{tap} vss 10f"]
    return lines


def control_lines(name, vectors, tstop, step=STEP):
    """Only the vectors needed are saved; the transient and NAME.txt are the macro runs' own."""
    return [".save " + " ".join(vectors), *macro.record(name, vectors, tstop, step)]


def settled_delay(time, ref, chain, swing, after, cycles=MEASURE_CYCLES, period=PERIOD):
    """Eight-stage delay as the pfd sees it, T/2 plus P8's rising edge less ref's, over the last settled cycles.

    chain holds stage 0's true output, any taps between, and P8 last. The P8 edge that pairs with a ref edge
    is the one launched by stage 0's rise before it, followed tap by tap, so a delay longer than a period is
    not taken for a short one. An edge that does not reach the next tap within a period counts as an infinite
    delay. Only ref edges after the given time and at least half a period before the end count, the last `cycles`
    of them, or all with cycles None. Returns (mean, delays used)."""
    if len(chain) < 2:
        raise MeasureError("settled_delay: the chain needs stage 0 and P8")
    starts = measure.edges(time, ref, swing)
    starts = starts[(starts > after) & (starts < time[-1] - period / 2)]
    if starts.size < (cycles or 1):
        raise MeasureError(f"settled_delay: {starts.size} ref edges after {after * 1e9:.2f} ns, {cycles or 1} needed")
    taps = [measure.edges(time, wave, swing) for wave in chain]
    delays = []
    for start in starts[-(cycles or starts.size):]:
        launch = taps[0][(taps[0] < start) & (taps[0] > start - period)]
        if launch.size == 0:
            raise MeasureError(f"settled_delay: stage 0 has no rising edge in the period before ref at {start * 1e9:.3f} ns")
        edge = launch[-1]
        for tap in taps[1:]:
            later = tap[(tap > edge) & (tap < edge + period)]
            edge = later[0] if later.size else math.inf
        delays.append(period / 2 + edge - start)
    delays = np.array(delays)
    return float(delays.mean()), delays


def next_vctl(points, low, high, goal):
    """Secant on the line's speed (1/delay) through the last two runs, kept inside the bracket found so far."""
    slow = [vctl for vctl, delay in points if delay > goal]
    fast = [vctl for vctl, delay in points if delay < goal]
    bottom = max(slow) if slow else low
    top = min(fast) if fast else high
    if len(points) == 1:
        vctl, delay = points[0]
        step = min(abs(delay - goal) / SLOPE_GUESS, MAX_FIRST_STEP_SHARE * (high - low))
        return min(high, vctl + step) if delay > goal else max(low, vctl - step)

    (first, first_delay), (second, second_delay) = points[-2:]
    first_speed, second_speed = 1 / first_delay, 1 / second_delay
    guess = math.nan
    if second_speed != first_speed and first != second:
        guess = second + (1 / goal - second_speed) * (second - first) / (second_speed - first_speed)
    if not math.isfinite(guess):
        return (bottom + top) / 2
    if guess >= high and not fast:
        return high
    if guess <= low and not slow:
        return low
    if bottom < guess < top:
        return guess
    return (bottom + top) / 2


def find_vctl(delay_at, low, high, goal=HALF_PERIOD, tolerance=TOLERANCE, start=None, runs=RUNS):
    """vctl in [low, high] where delay_at(vctl) is the goal within the tolerance; the delay falls as vctl rises.

    delay_at gives math.inf for a line that carries no edge. Raises when the goal lies outside the delays
    that the ends of the range give, or when the runs are used up. Returns (vctl, delay, points)."""
    if not low < high:
        raise MeasureError("find_vctl: empty vctl range")
    vctl = low + START_SHARE * (high - low) if start is None else start
    points = []
    for _ in range(runs):
        delay = float(delay_at(vctl))
        if math.isnan(delay) or delay <= 0:
            raise MeasureError(f"find_vctl: delay {delay} at vctl {vctl:.4f} V")
        points.append((vctl, delay))
        if abs(delay - goal) <= tolerance:
            return vctl, delay, points
        if delay > goal and vctl >= high:
            raise MeasureError(f"the line's shortest delay is {delay * 1e9:.4f} ns at vctl {vctl:.3f} V, "
                               f"so it can't reach {goal * 1e9:.3f} ns")
        if delay < goal and vctl <= low:
            raise MeasureError(f"the line's longest delay is {delay * 1e9:.4f} ns at vctl {vctl:.3f} V, "
                               f"so it can't reach {goal * 1e9:.3f} ns")
        vctl = next_vctl(points, low, high, goal)
    raise MeasureError(f"find_vctl: no vctl within {tolerance * 1e12:.1f} ps of {goal * 1e9:.3f} ns in {runs} runs: "
                       + ", ".join(f"{vctl:.4f} V {delay * 1e9:.4f} ns" for vctl, delay in points))


def rising_phase(time, wave, swing, after, clock_start=CLOCK_START, period=PERIOD):
    """Mean phase (s, in [0, T)) of a signal's rising edges after the given time, against the clock's rising edges."""
    edges = measure.edges(time, wave, swing)
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasureError(f"rising_phase: no rising edge after {after * 1e9:.2f} ns")
    angle = (edges - clock_start) / period * 2 * math.pi
    return math.atan2(np.sin(angle).mean(), np.cos(angle).mean()) / (2 * math.pi) * period % period


def measure_line(corner, vctl, name, step=STEP, cycles=RUN_CYCLES):
    """One short run of the line with its tap loads at a fixed vctl: settled delay, spread of its cycles, P0's phase."""
    stop = CLOCK_START + cycles * PERIOD
    vectors = [*LINE_VECTORS, "v(p0)"]
    body = [*line_lines(corner, vctl), *tapbuf_lines(), *control_lines(name, vectors, stop, step)]
    macro.run(macro.deck(corner, body, f"line at vctl {vctl:.4f} V"), corner.folder, name, minutes=5)
    data = macro.read(corner.folder, name, vectors)
    if measure.edges(data["time"], data["v(p8)"], corner.vdd).size == 0:
        return math.inf, 0.0, math.nan
    delay, delays = line_delay(data, corner.vdd)
    if not math.isfinite(delay):
        return delay, 0.0, math.nan
    tap_phase = rising_phase(data["time"], data["v(p0)"], corner.vdd, CLOCK_START + SETTLE_CYCLES * PERIOD)
    return delay, float(np.ptp(delays)), tap_phase


def line_delay(data, vdd, after=CLOCK_START + SETTLE_CYCLES * PERIOD, cycles=MEASURE_CYCLES):
    """settled_delay on the vectors of LINE_VECTORS."""
    return settled_delay(data["time"], data["v(ref)"], [data[name] for name in LINE_VECTORS[1:]], vdd, after, cycles)


def sweep_source(levels, first_hold=SWEEP_FIRST_HOLD, hold=SWEEP_HOLD, clock_start=CLOCK_START, period=PERIOD):
    """vctl held at each level in turn, the first one from the operating point on.

    Returns the source line and each level's window (start, end): a level starts once vctl has reached it
    and ends where vctl starts to move to the next one."""
    if len(levels) == 0:
        raise MeasureError("sweep_source: no levels")
    points, windows = [(0.0, levels[0])], []
    start = 0.0
    end = clock_start + first_hold * period
    for index, level in enumerate(levels):
        windows.append((start, end))
        if index + 1 < len(levels):
            points += [(end, level), (end + SWEEP_RAMP, levels[index + 1])]
            start, end = end + SWEEP_RAMP, end + SWEEP_RAMP + hold * period
    text = " ".join(f"{time:.6g} {volts:.6f}" for time, volts in points)
    return f"vvctl vctl_source 0 pwl({text})", windows


def sweep_line(corner, levels, name, step=STEP):
    """One run of the line with its tap loads while vctl steps through the levels; returns (data, windows)."""
    source, windows = sweep_source(levels)
    body = [*line_lines(corner, levels[0]), *tapbuf_lines()]
    fixed = [index for index, text in enumerate(body) if text.startswith("vvctl ")]
    if len(fixed) != 1:
        raise MeasureError("sweep_line: the line's deck must hold one vctl source")
    body[fixed[0]] = source
    vectors = [*LINE_VECTORS, "v(p0)"]
    stop = windows[-1][1]
    body += control_lines(name, vectors, stop, step)
    macro.run(macro.deck(corner, body, "line over a vctl sweep"), corner.folder, name, minutes=10)
    return macro.read(corner.folder, name, vectors), windows


def window_delays(data, vdd, windows, settle=SWEEP_SETTLE, cycles=SWEEP_CYCLES, period=PERIOD):
    """Settled eight-stage delay, spread of its cycles and P0's rising phase in each window of a sweep.

    Only edges within a window count, the first `settle` periods of it left out. A line that carries no
    edge to P8 in a window gives an infinite delay there."""
    rows = []
    for start, end in windows:
        inside = data["time"] < end
        time = data["time"][inside]
        after = start + settle * period
        chain = [data[name][inside] for name in LINE_VECTORS[1:]]
        if measure.edges(time[time > after], chain[-1][time > after], vdd).size == 0:
            rows.append((math.inf, 0.0, math.nan))
            continue
        delay, delays = settled_delay(time, data["v(ref)"][inside], chain, vdd, after, cycles)
        if not math.isfinite(delay):
            rows.append((math.inf, 0.0, math.nan))
            continue
        phase = rising_phase(time, data["v(p0)"][inside], vdd, after)
        rows.append((delay, float(np.ptp(delays)), phase))
    return rows


def tuning(levels, rows, goal=HALF_PERIOD, period=PERIOD, spread=SWEEP_SPREAD):
    """Lock point of a tuning curve: (vctl at the goal, Kdl in periods per volt, P0's phase there).

    The delay must fall as vctl rises. The curve is interpolated monotonically through the finite points,
    in the line's speed (1/delay), which is close to linear in vctl. Raises when the goal is outside the
    delays of the sweep, or when a point next to it is not settled."""
    levels = np.asarray(levels, float)
    if levels.size != len(rows) or levels.size < 3:
        raise MeasureError("tuning: the levels and the measured points differ in number, or are fewer than three")
    delays = np.array([row[0] for row in rows], float)
    if np.any(np.isnan(delays)) or np.any(delays <= 0):
        raise MeasureError("tuning: a delay that is not a positive number")
    order = np.argsort(levels)
    levels, delays = levels[order], delays[order]
    spreads = np.array([row[1] for row in rows], float)[order]
    phases = np.array([row[2] for row in rows], float)[order]
    finite = np.isfinite(delays)
    if np.any(np.diff(delays[finite]) >= 0):
        raise MeasureError("tuning: the delay does not fall as vctl rises: "
                           + ", ".join(f"{level:.3f} V {delay * 1e9:.4f} ns" for level, delay in zip(levels, delays)))
    if delays[-1] > goal:
        raise MeasureError(f"the line's shortest delay is {delays[-1] * 1e9:.4f} ns at vctl {levels[-1]:.3f} V, "
                           f"so it can't reach {goal * 1e9:.3f} ns")
    if delays[0] < goal:
        raise MeasureError(f"the line's longest delay is {delays[0] * 1e9:.4f} ns at vctl {levels[0]:.3f} V, "
                           f"so it can't reach {goal * 1e9:.3f} ns")
    levels, delays, spreads, phases = levels[finite], delays[finite], spreads[finite], phases[finite]
    above = int(np.argmax(delays <= goal))
    if above == 0:
        raise MeasureError(f"tuning: no finite delay above {goal * 1e9:.3f} ns to bracket the lock point")
    for index in (above - 1, above):
        if spreads[index] > spread:
            raise MeasureError(f"the line at vctl {levels[index]:.4f} V is not settled: its cycles spread by "
                               f"{spreads[index] * 1e12:.2f} ps")
    speed = PchipInterpolator(levels, 1 / delays)
    vctl = float(brentq(lambda level: speed(level) - 1 / goal, levels[above - 1], levels[above]))
    kdl = float(speed(vctl, 1)) * goal ** 2 / period
    angle = np.unwrap(phases / period * 2 * math.pi)
    phase = float(PchipInterpolator(levels, angle)(vctl)) / (2 * math.pi) * period % period
    return vctl, kdl, phase


def sweep_levels(vdd, levels=SWEEP_LEVELS):
    """The sweep's vctl levels below the supply, then the reset rail."""
    return [level for level in levels if level < vdd - 0.05] + [vdd]


def line_curve(corner, step=STEP, name="sweep", levels=None):
    """The tuning curve of the line at this corner: (levels, rows of window_delays, run seconds)."""
    started = time.time()
    levels = sweep_levels(corner.vdd) if levels is None else list(levels)
    data, windows = sweep_line(corner, levels, name, step)
    return levels, window_delays(data, corner.vdd, windows), time.time() - started


def pump_slope(corner, vctl, name, up, acq):
    """Slope (V/s) of vctl from the pump alone, started at vctl, with up or down held on; rises for up."""
    vdd = corner.vdd
    body = [
        f"vdda vdda 0 {vdd}", "vgnd vss 0 0", "vpd pd 0 0", "vrst rst 0 0",
        f"vup up 0 {vdd if up else 0}", f"vupb upb 0 {0 if up else vdd}",
        f"vdn dn 0 {0 if up else vdd}", f"vdnb dnb 0 {vdd if up else 0}",
        f"vacq acq 0 {vdd if acq else 0}",
        "xpump up upb dn dnb acq rst pd vctl vdda vss cpump",
        f".ic v(vctl)={vctl:.5f}",
        ".save v(vctl)",
        *macro.record(name, ["v(vctl)"], PUMP_WINDOW[1], "10p"),
    ]
    macro.run(macro.deck(corner, body, "pump into the loop filter"), corner.folder, name, minutes=2)
    data = macro.read(corner.folder, name, ["v(vctl)"])
    return pump_rate(data["time"], data["v(vctl)"])


def pump_rate(time, vctl, window=PUMP_WINDOW):
    """Least-squares slope of vctl over the window, in V/s."""
    inside = (time >= window[0]) & (time <= window[1])
    if inside.sum() < 3 or not np.all(np.isfinite(vctl[inside])):
        raise MeasureError("pump_rate: fewer than three finite samples in the window")
    return float(np.polyfit(time[inside], vctl[inside], 1)[0])


def loop_gains(kdl, rates, period=PERIOD):
    """Loop gain per cycle, Kdl times the change of vctl that a whole period of pump current makes.

    rates are the slopes of vctl with up and with down on (V/s, down negative). Returns (mean gain, mismatch of
    the up and down currents as a share of their mean)."""
    rise, fall = rates
    if not (kdl > 0 and rise > 0 and fall < 0) or not all(map(math.isfinite, (kdl, rise, fall))):
        raise MeasureError(f"loop_gains: Kdl {kdl} and the rates {rise}, {fall} V/s must be positive, positive and negative")
    mean = (rise - fall) / 2
    return kdl * mean * period, (rise + fall) / mean


def lock_vctl(corner, step=STEP, log=print):
    """The line at lock for this corner and sample: (vctl, P0's rising phase against CKP).

    vctl is where the tuning curve of one sweep run crosses T/2; raises when the line can't reach it. The
    sweep first takes three levels around the corner's lock point in LOCK_HINTS, and the whole curve when
    the lock point is not between them. The step must be the one of the run that uses vctl, because the
    delay that a run gives depends on it."""
    hint = LOCK_HINTS.get(getattr(corner, "name", ""))
    found = None
    seconds = 0.0
    if hint is not None:
        levels, rows, seconds = line_curve(corner, step, levels=[hint - HINT_SPAN, hint, hint + HINT_SPAN])
        try:
            found = tuning(levels, rows)
        except MeasureError as error:
            log(f"# lock search: {error}; sweeping the whole curve")
    if found is None:
        levels, rows, more = line_curve(corner, step)
        seconds += more
        found = tuning(levels, rows)
    vctl, kdl, tap_phase = found
    log(f"line_vctl = {vctl:.5f}")
    log(f"line_kdl_per_v = {kdl:.4f}")
    log(f"tap_phase_ns = {tap_phase * 1e9:.4f}")
    log(f"line_minutes = {seconds / 60:.2f}")
    return vctl, tap_phase


def code_levels(code):
    """Levels of a branch's sel0..sel3 and t0..t15 for a code: segment in sel, fine code as a thermometer."""
    if not 0 <= code < measure.CODES:
        raise MeasureError(f"code_levels: code {code} out of range")
    levels = {f"sel{bit}": (code >> (4 + bit)) & 1 for bit in range(4)}
    levels.update({f"t{bit}": int(bit < code % 16) for bit in range(16)})
    return levels


def sequence_levels(codes):
    """Each code input's level at every step of a sequence, upd included, which toggles when the code changes."""
    if len(codes) == 0:
        raise MeasureError("sequence_levels: no codes")
    steps = [code_levels(code) for code in codes]
    upd = 0
    for index, levels in enumerate(steps):
        if index and codes[index] != codes[index - 1]:
            upd ^= 1
        levels["upd"] = upd
    return {name: [levels[name] for levels in steps] for name in steps[0]}


def code_pin(branch, name):
    """The deck node of a branch's code input: sel0 is sel1_0 on branch 1, t3 is th1_3, upd is upd1."""
    if name == "upd":
        return f"upd{branch}"
    for prefix, node in (("sel", "sel"), ("t", "th")):
        if name.startswith(prefix) and name[len(prefix):].isdigit():
            return f"{node}{branch}_{name[len(prefix):]}"
    raise MeasureError(f"code_pin: no input {name}")


def code_lines(branch, codes, times, vddd):
    """Branch b's code inputs through 1 kohm with 100 ps edges: codes[j] from times[j] on."""
    lines = []
    for name, levels in sequence_levels(codes).items():
        pin = code_pin(branch, name)
        lines += macro.level_pwl(pin, pin, times, levels, vddd)
    return lines


def schedule(codes, tap_phase, first_after, change_after=CHANGE_AFTER, clock_start=CLOCK_START, period=PERIOD):
    """Edge times and code changes for one code a cycle.

    The edge of codes[j] is expected at its interpolated tap edge, the first one at or after first_after
    and each next one a period plus the wrapped step later; the branch's own delay comes on top. The code
    changes change_after past the previous code's expected edge, while that edge's pulse is still under
    way, so the replica of the update path has most of a cycle before the new code's edge.
    Returns (expected edges, change times); the first change time is 0."""
    codes = np.asarray(codes, int)
    if codes.size == 0 or np.any((codes < 0) | (codes >= measure.CODES)):
        raise MeasureError("schedule: no codes, or a code out of range")
    if not 0 < change_after < period:
        raise MeasureError("schedule: the change must come within a period of the edge")
    phase = (tap_phase + codes[0] * measure.LSB) % period
    cycles = math.ceil((first_after - clock_start - phase) / period - 1e-9)
    edges = [clock_start + cycles * period + phase]
    for previous, code in zip(codes[:-1], codes[1:]):
        edges.append(edges[-1] + period + measure.wrap(code - previous) * measure.LSB)
    edges = np.array(edges)
    return edges, np.concatenate([[0.0], edges[:-1] + change_after])


def branch_lines(branch):
    """Branch b on the taps, with its code inputs, trims and outputs; bclk and the outputs to ctrl see only their wire."""
    taps = " ".join(macro.TAPS)
    select = " ".join(f"sel{branch}_{bit}" for bit in range(4))
    therm = " ".join(f"th{branch}_{bit}" for bit in range(16))
    trims = " ".join(f"trim{branch}_{bit}" for bit in range(4))
    lines = [f"xbr{branch} {taps} {select} {therm} ready upd{branch} pd_branch {trims} s{branch} bclk{branch} "
             f"tap0_{branch} tap4_{branch} mux_a{branch} vddd vss branch"]
    for node in (f"bclk{branch}", f"tap0_{branch}", f"tap4_{branch}", f"mux_a{branch}"):
        lines.append(f"cw_{node} {node} vss 3f")
    return lines


def run_branches(corner, vctl, codes, times, stop, name, title, step=STEP, vectors=()):
    """The line at vctl and both branches, branch b taking codes[b][j] from times[b][j] on, until stop.

    READY rises after the operating point, so arm starts from reset and S from its third passed pulse.
    Returns the data, with v(s1), v(s2) and LINE_VECTORS."""
    if len(codes) != 2 or len(times) != 2:
        raise MeasureError("run_branches: codes and times for two branches expected")
    vddd = corner.vddd
    vectors = ["v(s1)", "v(s2)", *LINE_VECTORS, *vectors]
    body = [
        *line_lines(corner, vctl),
        f".include {macro.ROOT / 'cells' / 'branch.sp'}",
        *branch_lines(1),
        *branch_lines(2),
        f"vready ready_source 0 pwl(0 0 1n 0 1.1n {vddd})",
        "rready ready_source ready 1k",
        "vpd_branch pd_branch_source 0 0",
        "rpd_branch pd_branch_source pd_branch 1k",
        *macro.static_lines(vddd),
        *macro.load_lines(),
        *code_lines(1, codes[0], times[0], vddd),
        *code_lines(2, codes[1], times[1], vddd),
        *control_lines(name, vectors, stop, step),
    ]
    macro.run(macro.deck(corner, body, title), corner.folder, name, minutes=30)
    return macro.read(corner.folder, name, vectors)


def carried_edges(edges, expected, window):
    """For each expected time, the one edge in [expected, expected + window); raises when there is none or more."""
    edges, expected = np.asarray(edges, float), np.asarray(expected, float)
    if expected.size == 0:
        raise MeasureError("carried_edges: nothing expected")
    found = []
    for index, start in enumerate(expected):
        inside = edges[(edges >= start) & (edges < start + window)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} edges within {window * 1e9:.2f} ns after {start * 1e9:.3f} ns (step {index})")
        found.append(inside[0])
    return np.array(found)


def dnl_by_code(codes, edges, clock_start=CLOCK_START):
    """DNL (LSB) of the steps between consecutive codes, from one edge a code in any order of codes.

    The codes must run without a gap from the lowest to the highest, each once."""
    codes, edges = np.asarray(codes, int), np.asarray(edges, float)
    if codes.size != edges.size or codes.size < 2:
        raise MeasureError("dnl_by_code: codes and edges differ in number or are fewer than two")
    order = np.argsort(codes)
    if np.any(np.diff(codes[order]) != 1):
        raise MeasureError(f"dnl_by_code: codes {sorted(codes.tolist())} are not a run of consecutive codes")
    return measure.dnl(measure.phase_lsb(edges[order], clock_start))


def dnl_extremes(runs):
    """Highest and lowest DNL over several runs, as (max, min)."""
    runs = [np.asarray(run, float) for run in runs]
    if not runs or any(run.size == 0 or not np.all(np.isfinite(run)) for run in runs):
        raise MeasureError("dnl_extremes: an empty run, or a value that is not finite")
    return max(run.max() for run in runs), min(run.min() for run in runs)


def trend(values):
    """Least-squares slope of a run of per-cycle values, per cycle."""
    values = np.asarray(values, float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("trend: fewer than two values, or one that is not finite")
    return float(np.polyfit(np.arange(values.size), values, 1)[0])
