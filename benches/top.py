import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ronphase import macro, measure  # noqa: E402
from ronphase.measure import PERIOD  # noqa: E402

# the loop recovers from the start of a near-lock run with a time constant of about 30 ns, so the first
# code is held this many cycles before the offset is taken
SETTLE = 15
CALIBRATION = 5
RANDOM = 20
TAIL = 2
SEEDS = (11, 23)
CALIBRATION_CODES = (0x00, 0x40)
# the new tap rises this many LSB after the old pulse falls, so just after the switch
NEAR_SWITCH = {2: 12, 6: 22, 10: 32}
HELD = (4, 8, 12)
# supply power is taken over the last random codes, where both branches change code every cycle
POWER_CYCLES = 4


def schedule(seed, first):
    """Codes sampled on successive CKP edges: calibration, then random codes with near-switch pairs and held codes."""
    generator = np.random.default_rng(seed)
    codes = [first] * (SETTLE + CALIBRATION)
    for index in range(RANDOM):
        previous = codes[-1]
        if index in NEAR_SWITCH:
            code = (previous + 128 + NEAR_SWITCH[index]) % 256
        elif index in HELD:
            code = previous
        else:
            code = int(generator.integers(256))
            while code == previous:
                code = int(generator.integers(256))
        codes.append(code)
    return codes + [codes[-1]] * TAIL


def main():
    started = time.time()
    corner = macro.Corner()
    codes = [schedule(seed, first) for seed, first in zip(SEEDS, CALIBRATION_CODES)]
    record = ["i(vdda)", "i(vddd)", *macro.ctrl_record_vectors()]
    data, samples, stop = macro.run_macro(corner, "top", codes, record, "ronphase with random codes")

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
