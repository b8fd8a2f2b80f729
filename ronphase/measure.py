import math
from pathlib import Path

import numpy as np

PERIOD = 5e-9
CODES = 256
LSB = PERIOD / CODES


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    header = [name.lower() for name in lines[0]]
    wanted = ["time"] + [name.lower() for name in names]
    if header != wanted:
        raise MeasureError(f"{path}: columns {header}, expected {wanted}")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(wanted):
        raise MeasureError(f"{path}: ragged rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(wanted)}


def edges(time, voltage, swing, rising=True, low=0.3):
    """Times where the signal crosses half its swing, each counted only once it has been back below the low share."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    if time.shape != voltage.shape or time.size < 2:
        raise MeasureError("edges: time and voltage differ in length or are empty")
    if swing <= 0:
        raise MeasureError("edges: swing must be positive")
    level = voltage / swing if rising else 1 - voltage / swing
    found, armed = [], level[0] < low
    for index in range(1, len(level)):
        armed = armed or level[index] < low
        if armed and level[index - 1] < 0.5 <= level[index]:
            share = (0.5 - level[index - 1]) / (level[index] - level[index - 1])
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
            armed = False
    return np.array(found)


def wrap(value, modulus=CODES):
    """Into [-modulus/2, modulus/2)."""
    return (np.asarray(value, float) + modulus / 2) % modulus - modulus / 2


def phase_lsb(times, clock_start, period=PERIOD):
    """Phase of each time against the clock's rising edges, in LSB of period/256, in [0, 256)."""
    return (np.asarray(times, float) - clock_start) / period * CODES % CODES


def circular_median(values, modulus=CODES):
    """Median of values on a circle, taken about their circular mean."""
    values = np.asarray(values, float)
    if values.size == 0:
        raise MeasureError("circular_median: no values")
    angle = values / modulus * 2 * math.pi
    centre = math.atan2(np.sin(angle).mean(), np.cos(angle).mean()) / (2 * math.pi) * modulus
    return (centre + np.median(wrap(values - centre, modulus))) % modulus


def code_faults(edge_times, sample_times, codes, offset_lsb, start, stop, period=PERIOD,
                tolerance_lsb=4.0, min_latency=None, max_latency=None):
    """Faults of one branch's output against the codes sampled on the clock.

    An edge is a fault unless it lies within the tolerance of one of the last two codes sampled at least
    min_latency (T/2) before it; it is named late or early by the sign of its error to the nearer code. A
    period is a fault when shorter than T/2 less the tolerance, or a lost pulse when longer than 1.5T plus
    the tolerance, the longest that a step in [-128, 128) LSB can give; the gaps from start and to stop are
    included. A code sampled on two successive edges is a fault when no edge within max_latency of its
    second sample carries it. Returns (count, list of reasons)."""
    min_latency = period / 2 if min_latency is None else min_latency
    max_latency = 3 * period if max_latency is None else max_latency
    edge_times = np.sort(np.asarray(edge_times, float))
    sample_times, codes = np.asarray(sample_times, float), np.asarray(codes, int)
    if sample_times.size != codes.size or sample_times.size < 2:
        raise MeasureError("code_faults: samples and codes differ in length or are too few")
    if np.any(np.diff(sample_times) <= 0):
        raise MeasureError("code_faults: sample times are not increasing")
    if np.any((codes < 0) | (codes >= CODES)):
        raise MeasureError("code_faults: a code is out of range")
    if stop <= start:
        raise MeasureError("code_faults: empty window")
    edge_times = edge_times[(edge_times >= start) & (edge_times <= stop)]
    tolerance = tolerance_lsb * period / CODES
    reasons = []

    phases = phase_lsb(edge_times, sample_times[0], period)
    for time, phase in zip(edge_times, phases):
        known = codes[sample_times <= time - min_latency][-2:]
        if known.size == 0:
            reasons.append(f"edge at {time * 1e9:.3f} ns comes before any code")
            continue
        error = wrap(phase - offset_lsb - known)
        nearest = error[np.argmin(np.abs(error))]
        if abs(nearest) > tolerance_lsb:
            side = "late" if nearest > 0 else "early"
            reasons.append(f"edge at {time * 1e9:.3f} ns is {abs(nearest):.1f} LSB {side} against codes {[int(code) for code in known]}")

    bounds = np.concatenate([[start], edge_times, [stop]])
    for index, gap in enumerate(np.diff(bounds)):
        inner = 0 < index < len(bounds) - 2
        if gap > 1.5 * period + tolerance:
            reasons.append(f"lost pulse: period of {gap * 1e9:.3f} ns after {bounds[index] * 1e9:.3f} ns")
        elif inner and gap < period / 2 - tolerance:
            reasons.append(f"period of {gap * 1e9:.3f} ns after {bounds[index] * 1e9:.3f} ns")

    for index in range(1, len(codes)):
        held = sample_times[index]
        if codes[index] != codes[index - 1] or held < start or held + max_latency > stop:
            continue
        window = (edge_times > sample_times[index - 1]) & (edge_times <= held + max_latency)
        if not np.any(np.abs(wrap(phases[window] - offset_lsb - codes[index])) <= tolerance_lsb):
            reasons.append(f"code {codes[index]} held at {held * 1e9:.3f} ns never appears")
    return len(reasons), reasons


def steps_lsb(phases):
    """Successive steps of a list of phases (LSB), each wrapped into [-128, 128)."""
    phases = np.asarray(phases, float)
    if phases.size < 2 or not np.all(np.isfinite(phases)):
        raise MeasureError("steps_lsb: need at least two finite phases")
    return wrap(np.diff(phases))


def dnl(phases):
    """DNL of each step of a run of consecutive codes, in LSB of the nominal step T/256."""
    return steps_lsb(phases) - 1.0


def line_delays(start_edges, end_edges, period=PERIOD):
    """For each start edge, the delay to the first end edge after it, if that comes within one period."""
    start_edges, end_edges = np.sort(np.asarray(start_edges, float)), np.sort(np.asarray(end_edges, float))
    if start_edges.size == 0 or end_edges.size == 0:
        raise MeasureError("line_delays: no edges")
    times, delays = [], []
    for edge in start_edges:
        after = end_edges[end_edges > edge]
        if after.size and after[0] - edge < period:
            times.append(edge)
            delays.append(after[0] - edge)
    if not delays:
        raise MeasureError("line_delays: no end edge follows a start edge within a period")
    return np.array(times), np.array(delays)


def overshoot(delays, final):
    """Largest excursion of the delays past their final value, on the side away from where they started."""
    delays = np.asarray(delays, float)
    if delays.size == 0:
        raise MeasureError("overshoot: no delays")
    direction = 1.0 if delays[0] <= final else -1.0
    return max(0.0, float(np.max(direction * (delays - final))))


def worst(values):
    """The value farthest from zero, with its sign."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("worst: no values, or one is not finite")
    return float(values[np.argmax(np.abs(values))])


def paired_skew(first, second, limit=PERIOD / 4):
    """For each edge of the first output, its time less that of the nearest edge of the second, if within the limit."""
    first, second = np.asarray(first, float), np.asarray(second, float)
    if first.size == 0 or second.size == 0:
        raise MeasureError("paired_skew: an output has no edges")
    nearest = second[np.argmin(np.abs(second[None, :] - first[:, None]), axis=1)]
    skew = first - nearest
    keep = np.abs(skew) <= limit
    if not np.any(keep):
        raise MeasureError("paired_skew: no pair of edges within the limit")
    return first[keep], skew[keep]
