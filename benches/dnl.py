import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ronphase import macro, measure  # noqa: E402

FIRST = 128
STEPS = 16
HOLD = 2
START = 4


def schedule(rotation):
    """Codes 128 to 144, each held for HOLD samples; rotation starts the other branch elsewhere in the run."""
    run = [FIRST + (index + rotation) % (STEPS + 1) for index in range(STEPS + 1)]
    return [run[0]] * START + [code for code in run for _ in range(HOLD)] + [run[-1]]


def main():
    started = time.time()
    corner = macro.Corner()
    codes = [schedule(0), schedule((STEPS + 1) // 2)]
    vectors = macro.register_vectors(1) + macro.register_vectors(2)
    data, samples, stop = macro.run_macro(corner, "dnl", codes, vectors, "ronphase fine steps of segment 8")
    for branch in (1, 2):
        edges = measure.edges(data["time"], data[f"v(s{branch})"], corner.vddd)
        edges = edges[edges > samples[2]]
        applied = macro.register_code(data, branch, corner.vddd, edges)
        phases = macro.held_phases(edges, applied, samples[0])
        missing = [code for code in range(FIRST, FIRST + STEPS + 1) if code not in phases]
        if missing:
            raise measure.MeasureError(f"branch {branch}: no edge carried codes {missing}")
        dnl = measure.dnl([phases[code] for code in range(FIRST, FIRST + STEPS + 1)])
        print(f"dnl_s{branch} = " + " ".join(f"{value:.3f}" for value in dnl))
        print(f"dnl_max_lsb = {dnl.max():.4f}")
        print(f"dnl_min_lsb = {dnl.min():.4f}")
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"dnl: {error}")
