import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ronphase.measure import MeasureError  # noqa: E402

MATCH = 0.03
LOWEST = 0.15
# the top of the sweep stays this far below VDDA, where the reset clamp and the bias knee live
HEADROOM = 0.1
POINTS = (0.4, 0.5, 0.6, 0.7, 0.8)
STATES = ("idle", "up", "up_acq", "down", "down_acq")


def read_sweep(path):
    """vctl and the current into the vctl source, from a DC sweep written by wrdata."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if len(rows) < 3 or data.ndim != 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: two finite columns over at least two points expected")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: the sweep does not rise")
    return data[:, 0], data[:, 1]


def matched_range(vctl, up, down, match=MATCH):
    """The widest run of vctl over which up and down agree within `match` of their mean: (low, high)."""
    mismatch = np.abs(up - down) / ((up + down) / 2)
    inside = np.concatenate([[False], mismatch <= match, [False]])
    starts = np.flatnonzero(~inside[:-1] & inside[1:])
    ends = np.flatnonzero(inside[:-1] & ~inside[1:]) - 1
    if starts.size == 0:
        raise MeasureError(f"up and down never agree within {match * 100:.0f}%: "
                           f"least mismatch {mismatch.min() * 100:.1f}% at {vctl[np.argmin(mismatch)]:.2f} V")
    widest = np.argmax(vctl[ends] - vctl[starts])
    return float(vctl[starts[widest]]), float(vctl[ends[widest]])


def figures(folder, vdd, found):
    """Fills found with the pump's figures; the currents go in first, so a run without a matched range still shows them."""
    sweeps = {state: read_sweep(Path(folder) / f"pump_{state}.txt") for state in STATES}
    vctl = sweeps["up"][0]
    if any(sweep[0].shape != vctl.shape or np.any(sweep[0] != vctl) for sweep in sweeps.values()):
        raise MeasureError("the pump sweeps differ in their vctl points")
    keep = (vctl >= LOWEST) & (vctl <= vdd - HEADROOM)
    vctl = vctl[keep]
    # the source takes in what the pump sends up, and gives what it sinks
    up, up_acq = sweeps["up"][1][keep], sweeps["up_acq"][1][keep]
    down, down_acq = -sweeps["down"][1][keep], -sweeps["down_acq"][1][keep]
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasureError("an up or down current that does not flow the right way")

    for point in POINTS:
        index = int(np.argmin(np.abs(vctl - point)))
        if abs(vctl[index] - point) < 1e-6:
            name = f"{point:.1f}".replace(".", "p")
            found[f"up_{name}v_ua"] = up[index] * 1e6
            found[f"down_{name}v_ua"] = down[index] * 1e6
    low, high = matched_range(vctl, up, down)
    found["matched_low_v"] = low
    found["matched_high_v"] = high
    inside = (vctl >= low) & (vctl <= high)
    found["mismatch_max_pct"] = float(np.max(np.abs(up - down)[inside] / ((up + down)[inside] / 2))) * 100
    found["acq_ratio_min"] = float(min((up_acq / up)[inside].min(), (down_acq / down)[inside].min()))
    found["acq_ratio_max"] = float(max((up_acq / up)[inside].max(), (down_acq / down)[inside].max()))
    found["idle_current_na"] = float(np.abs(sweeps["idle"][1][keep][inside]).max()) * 1e9


def main():
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    found = {}
    try:
        figures(folder, vdd, found)
    finally:
        for name, value in found.items():
            print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        sys.exit(f"pump: {error}")
