import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ronphase import measure  # noqa: E402
from ronphase.line import trend  # noqa: E402
from ronphase.macro import CLOCK_START  # noqa: E402
from ronphase.measure import LSB, PERIOD  # noqa: E402

VECTORS = ["v(en)", "v(xdut.lf_rst)", "v(xdut.xline.s0p)", "v(xdut.p8)", "v(ready)", "v(s1)", "v(s2)", "v(xdut.vctl)"]
SETTLED = 4
# the static error counts only once the line moves by less than this over the last cycles
DRIFT = 0.05 * LSB
DRIFT_CYCLES = 6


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
    if abs(drift) <= DRIFT:
        found["static_error_ps"] = abs(final - PERIOD / 2) * 1e12
    if released.size:
        found["overshoot_lsb"] = measure.overshoot(delays[times > released[0]], final) / LSB

    ready = measure.edges(time, data["v(ready)"], vddd)
    if ready.size == 1:
        found["ready_ns"] = (ready[0] - enable[0]) * 1e9
        phase_error = []
        for out in ("v(s1)", "v(s2)"):
            edges = measure.edges(time, data[out], vddd)
            edges = edges[edges > ready[0]]
            if edges.size >= 3:
                phases = measure.phase_lsb(edges, CLOCK_START)
                settled = measure.circular_median(phases[-2:])
                phase_error.append(np.abs(measure.wrap(phases - settled)).max())
        if len(phase_error) == 2:
            found["phase_at_ready_lsb"] = max(phase_error)
    found["vctl_end"] = data["v(xdut.vctl)"][-1]
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    for name, value in figures(folder / "lock.txt", vdd, vddd).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        sys.exit(f"lock: {error}")
