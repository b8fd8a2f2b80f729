import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ronphase import measure  # noqa: E402
from ronphase.line import trend  # noqa: E402
from ronphase.macro import CLOCK_START  # noqa: E402
from ronphase.measure import LSB, PERIOD  # noqa: E402

VECTORS = ["v(en)", "v(xdut.lf_rst)", "v(xdut.xline.s0p)", "v(xdut.p8)", "v(ready)", "v(s1)", "v(s2)", "v(xdut.vctl)"]
# The final line delay and each output's final phase are the means of the last four cycles, and they count
# only once the line delay and both phases move by less than 0.05 LSB a cycle over the last six.
SETTLED = 4
DRIFT = 0.05 * LSB
DRIFT_CYCLES = 6


def output_phases(time, wave, vddd, ready):
    """Phases (LSB) of an output's rising edges after READY, unwrapped around the last one."""
    found = measure.edges(time, wave, vddd)
    found = found[found > ready]
    if found.size < DRIFT_CYCLES:
        raise measure.MeasureError(f"{found.size} output edges after READY, {DRIFT_CYCLES} needed")
    phases = measure.phase_lsb(found, CLOCK_START)
    return phases[-1] + measure.wrap(phases - phases[-1])


def figures(path, vdd, vddd):
    """Each figure that this run can give; one that it can't is left out, so its row is not measured."""
    data = measure.read_wrdata(path, VECTORS)
    time = data["time"]
    found = {}
    enable = measure.edges(time, data["v(en)"], vddd)
    if enable.size != 1:
        raise measure.MeasureError(f"{path.name}: {enable.size} EN edges, one expected")
    released = measure.edges(time, data["v(xdut.lf_rst)"], vdd, rising=False)
    released = released[released > enable[0]]
    starts = measure.edges(time, data["v(xdut.xline.s0p)"], vdd)
    ends = measure.edges(time, data["v(xdut.p8)"], vdd)
    times, delays = measure.line_delays(starts[starts > enable[0]], ends)
    if released.size:
        early = delays[times < released[0]]
        if early.size:
            found["start_delay_ns"] = early.max() * 1e9
    final = delays[-SETTLED:].mean()
    drift = trend(delays[-DRIFT_CYCLES:])
    found["drift_lsb"] = abs(drift) / LSB
    line_settled = abs(drift) <= DRIFT
    if line_settled:
        found["static_error_ps"] = abs(final - PERIOD / 2) * 1e12
    if released.size:
        found["overshoot_lsb"] = measure.overshoot(delays[times > released[0]], final) / LSB

    ready = measure.edges(time, data["v(ready)"], vddd)
    if ready.size == 1:
        found["ready_ns"] = (ready[0] - enable[0]) * 1e9
        errors, drifts = [], []
        for branch in (1, 2):
            phases = output_phases(time, data[f"v(s{branch})"], vddd, ready[0])
            final_phase = phases[-SETTLED:].mean()
            found[f"first_s{branch}_lsb"] = phases[0] - final_phase
            errors.append(np.abs(phases - final_phase).max())
            drifts.append(abs(trend(phases[-DRIFT_CYCLES:])))
        found["phase_drift_lsb"] = max(drifts)
        if line_settled and max(drifts) <= DRIFT / LSB:
            found["phase_at_ready_lsb"] = max(errors)
    found["vctl_end"] = data["v(xdut.vctl)"][-1]
    return found

