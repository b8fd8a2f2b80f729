import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ronphase import line, macro, measure  # noqa: E402
from ronphase.measure import PERIOD  # noqa: E402

FINE = 8
# every segment once, one a cycle, falling, because a falling step brings the next edge sooner than a rising one
SEGMENTS = list(reversed(range(16)))
CODES = [16 * segment + FINE for segment in SEGMENTS]
# a step of one segment leaves the new code 1.7 ns before its tap edge when it changes 3 ns after the
# last one, while that code's pulse is still high
CHANGE_AFTER = 3e-9


def main():
    started = time.time()
    corner = macro.Corner()
    vctl, tap_phase = line.lock_vctl(corner)

    # arm holds the first two passed pulses, so S starts with the third
    expected, changes = line.schedule(CODES, tap_phase, line.CLOCK_START + 2 * PERIOD, change_after=CHANGE_AFTER)
    stop = expected[-1] + CHANGE_AFTER
    data = line.run_branches(corner, vctl, [CODES, CODES], [changes, changes], stop, "skew",
                             "ronphase branches at equal codes on the line")

    found = []
    for branch in (1, 2):
        rising = measure.edges(data["time"], data[f"v(s{branch})"], corner.vddd)
        try:
            found.append(line.carried_edges(rising, expected, CHANGE_AFTER))
        except measure.MeasureError as error:
            raise measure.MeasureError(f"branch {branch}: {error}") from None
    skew = found[0] - found[1]
    for segment, value in sorted(zip(SEGMENTS, skew)):
        print(f"skew_s{segment}_ps = {value * 1e12:.3f}")
    delay, _ = line.line_delay(data, corner.vdd, after=expected[0], cycles=None)
    print(f"line_error_ps = {(delay - line.HALF_PERIOD) * 1e12:.3f}")
    print(f"branch_delay_ns = {(found[0] - expected).mean() * 1e9:.4f}")
    print(f"skew_ps = {measure.worst(skew) * 1e12:.3f}")
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"skew: {error}")
