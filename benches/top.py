import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ronphase import macro, measure  # noqa: E402
from ronphase.measure import PERIOD  # noqa: E402

# the first code is held while arm starts and the first edges pass
SETTLE = 3
CALIBRATION = 3
TAIL = 2
SEEDS = (11, 23)
CALIBRATION_CODES = (0x00, 0x40)
# the steps after calibration, by kind; near_N puts the new tap's edge N LSB after the old pulse falls
STEPS = ("random", "near_12", "late", "held", "random", "near_22", "late", "held",
         "random", "near_32", "half", "random")
RANDOM = len(STEPS)
# small steps above zero after those, different on the two branches in the same cycles: +1 every cycle across
# code 0 and +2 to +7 from held codes on branch 1, +1 every second cycle and then +8 from a held code and
# +1 every cycle on branch 2
SMALL_STEPS = (
    ("at_250", *["up_1"] * 11, *[kind for size in range(2, 8) for kind in ("held", f"up_{size}")]),
    (*["up_1", "held"] * 6, "held", "up_8", *["up_1"] * 10),
)
SMALL = len(SMALL_STEPS[0])
# supply power is taken over the last steps, where both branches change code every cycle
POWER_CYCLES = 4


def next_code(kind, previous, generator):
    """The code after the previous one for a kind of step: a step of -128, a late one (+64 to +127 LSB), a held
    code, a negative step whose new tap rises just after the switch, a small step up (up_N), a given code
    (at_N), or any other code."""
    if kind == "held":
        return previous
    if kind.startswith("up_"):
        return (previous + int(kind[3:])) % 256
    if kind.startswith("at_"):
        return int(kind[3:]) % 256
    if kind == "half":
        return (previous + 128) % 256
    if kind == "late":
        return (previous + int(generator.integers(64, 128))) % 256
    if kind.startswith("near_"):
        return (previous + 128 + int(kind[5:])) % 256
    if kind != "random":
        raise ValueError(f"no step kind {kind}")
    code = previous
    while code == previous:
        code = int(generator.integers(256))
    return code


def schedule(seed, first, steps=STEPS, small=()):
    """Codes sampled on successive CKP edges: the first code held through settling and calibration, then the steps
    and the small steps."""
    generator = np.random.default_rng(seed)
    codes = [first] * (SETTLE + CALIBRATION)
    for kind in (*steps, *small):
        codes.append(next_code(kind, codes[-1], generator))
    return codes + [codes[-1]] * TAIL


def main():
    started = time.time()
    corner = macro.Corner()
    codes = [schedule(seed, first, STEPS, small) for seed, first, small in zip(SEEDS, CALIBRATION_CODES, SMALL_STEPS)]
    record = ["i(vdda)", "i(vddd)", *macro.ctrl_record_vectors()]
    # the 44 cycles took 29 minutes at typical on one core
    data, samples, stop = macro.run_macro(corner, "top", codes, record, "ronphase with random and small steps", minutes=70)

    start = samples[SETTLE]
    calibrated = samples[SETTLE + CALIBRATION]
    total = 0
    for branch in (1, 2):
        edges = measure.edges(data["time"], data[f"v(s{branch})"], corner.vddd)
        settled = edges[(edges > start) & (edges < calibrated)]
        if len(settled) < 2:
            raise measure.MeasureError(f"branch {branch}: {len(settled)} edges in the calibration window")
        offset = measure.circular_median(measure.phase_lsb(settled, samples[0]) - codes[branch - 1][0])
        count, reasons = measure.code_faults(edges, samples, codes[branch - 1], offset, start, stop)
        total += count
        print(f"offset_s{branch}_lsb = {offset:.2f}")
        print(f"faults_s{branch} = {count}")
        for reason in reasons:
            print(f"fault s{branch}: {reason}")
    print(f"code_faults = {total}")

    window = samples[SETTLE + CALIBRATION + RANDOM - POWER_CYCLES], samples[SETTLE + CALIBRATION + RANDOM]
    analog = sum(macro.average_power(data["time"], data[f"i({supply})"], *window, volts)
                 for supply, volts in (("vdda", corner.vdd), ("vddd", corner.vddd)))
    print(f"analog_power_mw = {analog * 1e3:.4f}")
    if corner.name.startswith("typ"):
        logic = macro.ctrl_power(corner, data, *window)
        print(f"ctrl_power_mw = {logic * 1e3:.4f}")
        print(f"power_mw = {(analog + logic) * 1e3:.4f}")
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"top: {error}")
