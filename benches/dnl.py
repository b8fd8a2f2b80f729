import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ronphase import line, macro, measure  # noqa: E402
from ronphase.measure import PERIOD  # noqa: E402

FIRST = 128
STEPS = 16
# the other branch runs the same codes from the middle on, so the two never share a code
ROTATION = 8
# the first code's edge comes once the line has settled, and the line must then move by less than
# 0.05 LSB a cycle
FIRST_EDGE_AFTER = line.CLOCK_START + line.SETTLE_CYCLES * PERIOD
DRIFT = 0.05 * measure.LSB


def main():
    started = time.time()
    corner = macro.Corner()
    vctl, tap_phase = line.lock_vctl(corner, step=line.FINE_STEP)

    run = [FIRST + step for step in range(STEPS + 1)]
    codes = [run, run[ROTATION:] + run[:ROTATION]]
    schedules = [line.schedule(branch_codes, tap_phase, FIRST_EDGE_AFTER) for branch_codes in codes]
    stop = max(expected[-1] for expected, _ in schedules) + line.CHANGE_AFTER
    data = line.run_branches(corner, vctl, codes, [changes for _, changes in schedules], stop, "dnl",
                             "ronphase fine steps of segment 8 on the line", step=line.FINE_STEP)

    first = min(expected[0] for expected, _ in schedules)
    _, delays = line.line_delay(data, corner.vdd, after=first - PERIOD, cycles=None)
    drift = line.trend(delays)
    print(f"line_error_ps = {(delays.mean() - line.HALF_PERIOD) * 1e12:.3f}")
    print(f"line_drift_ps = {drift * 1e12:.4f}")
    if abs(drift) > DRIFT:
        raise measure.MeasureError(f"the line drifted by {drift * 1e12:.2f} ps a cycle while the codes were measured")

    found = []
    for branch, (branch_codes, (expected, _)) in enumerate(zip(codes, schedules), start=1):
        rising = measure.edges(data["time"], data[f"v(s{branch})"], corner.vddd)
        try:
            edges = line.carried_edges(rising, expected, line.CHANGE_AFTER)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"branch {branch}: {error}") from None
        dnl = line.dnl_by_code(branch_codes, edges)
        found.append(dnl)
        print(f"dnl_s{branch} = " + " ".join(f"{value:.3f}" for value in dnl))
        print(f"branch_delay_s{branch}_ns = {(edges - expected).mean() * 1e9:.4f}")
    highest, lowest = line.dnl_extremes(found)
    print(f"dnl_max_lsb = {highest:.4f}")
    print(f"dnl_min_lsb = {lowest:.4f}")
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"dnl: {error}")
