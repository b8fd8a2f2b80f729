import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ronphase import macro, measure  # noqa: E402
from ronphase.measure import PERIOD  # noqa: E402

SEGMENTS = (0x00, 0x40, 0x80, 0xC0)
HOLD = 2
START = 3


def main():
    started = time.time()
    corner = macro.Corner()
    run = [SEGMENTS[0]] * START + [code for code in SEGMENTS for _ in range(HOLD)] + [SEGMENTS[-1]]
    vectors = macro.register_vectors(1) + macro.register_vectors(2)
    data, samples, stop = macro.run_macro(corner, "skew", [run, run], vectors, "ronphase at equal codes")
    first = measure.edges(data["time"], data["v(s1)"], corner.vddd)
    second = measure.edges(data["time"], data["v(s2)"], corner.vddd)
    times, skew = measure.paired_skew(first[first > samples[2]], second, PERIOD / 4)
    codes1 = macro.register_code(data, 1, corner.vddd, times)
    codes2 = macro.register_code(data, 2, corner.vddd, times - skew)
    by_segment = []
    for code in SEGMENTS:
        chosen = skew[(codes1 == code) & (codes2 == code)]
        if chosen.size == 0:
            raise measure.MeasureError(f"no pair of edges at code {code:#04x}")
        by_segment.append(chosen.mean())
        print(f"skew_{code:02x}_ps = {chosen.mean() * 1e12:.3f}")
    print(f"skew_ps = {measure.worst(by_segment) * 1e12:.3f}")
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"skew: {error}")
