import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ronphase import line, macro, measure  # noqa: E402
from ronphase.measure import PERIOD, MeasureError  # noqa: E402

TAP_SPACING = PERIOD / 16
TAP_EDGE = 100e-12
TAP_START = 1e-9
CODE = 8
# two's complement weights of TRIM bits 0 to 3
WEIGHTS = (1, 2, 4, -8)
# arm holds the first two passed pulses after READY, so the first cycles are left out
SETTLE_CYCLES = 4
# each trim setting holds for three cycles, of which the last two are read
SEGMENT_CYCLES = 3
MEASURE_CYCLES = 2
# edges of one setting that differ by more than this are taken as still moving
SPREAD = 0.3e-12
STEP = "10p"


def tap_lines(vddd):
    lines = []
    width = PERIOD / 2 - TAP_EDGE
    for index, tap in enumerate(macro.TAPS):
        delay = TAP_START + index * TAP_SPACING
        lines += [f"v{tap} {tap}_source 0 pulse(0 {vddd} {delay:.6g} {TAP_EDGE:.4g} {TAP_EDGE:.4g} {width:.6g} {PERIOD:.4g})",
                  f"r{tap} {tap}_source {tap} 300"]
    return lines


def static_input(name, level, vddd):
    return [f"v{name} {name}_source 0 {vddd if level else 0}", f"r{name} {name}_source {name} 1k"]


def settled_edge(rising, start, cycles=MEASURE_CYCLES, spread=SPREAD):
    """Time from `start` to S's rising edge in each of `cycles` periods from it, averaged.

    Raises when the window holds another number of edges or they move by more than `spread`."""
    rising = np.asarray(rising, float)
    inside = rising[(rising >= start) & (rising < start + cycles * PERIOD)]
    if inside.size != cycles:
        raise MeasureError(f"{inside.size} rising edges of S in {cycles} periods from {start * 1e9:.2f} ns, {cycles} expected")
    folded = inside - PERIOD * np.arange(cycles)
    if np.ptp(folded) > spread:
        raise MeasureError(f"S's edges from {start * 1e9:.2f} ns move by {np.ptp(folded) * 1e12:.2f} ps")
    return float(folded.mean() - start)


def unit_steps(base, shifted, weights=WEIGHTS):
    """Delay added per trim unit by each bit alone: (edge with the bit - edge at trim 0) / its weight."""
    shifted = np.asarray(shifted, float)
    if shifted.size != len(weights) or not np.all(np.isfinite(shifted)) or not np.isfinite(base):
        raise MeasureError(f"unit_steps: {len(weights)} finite edges expected")
    return (shifted - base) / np.asarray(weights, float)


def main():
    started = time.time()
    corner = macro.Corner()
    vddd = corner.vddd
    trims = [f"trim1_{bit}" for bit in range(4)]
    # the trim at 0, then each bit alone
    settings = [None, 0, 1, 2, 3]
    windows = [TAP_START + (SETTLE_CYCLES + index * SEGMENT_CYCLES) * PERIOD for index in range(len(settings))]
    changes = [0.0] + [window - (SEGMENT_CYCLES - MEASURE_CYCLES) * PERIOD for window in windows[1:]]
    stop = windows[-1] + MEASURE_CYCLES * PERIOD
    code = line.code_levels(CODE)

    body = [
        f"vddd vddd 0 {vddd}",
        "vgnd vss 0 0",
        *tap_lines(vddd),
        f".include {macro.ROOT / 'cells' / 'branch.sp'}",
        *line.branch_lines(1),
        *[text for name, level in code.items() for text in static_input(line.code_pin(1, name), level, vddd)],
        *static_input("upd1", 0, vddd),
        *static_input("pd_branch", 0, vddd),
        f"vready ready_source 0 pwl(0 0 1n 0 1.1n {vddd})",
        "rready ready_source ready 1k",
        *[text for bit, trim in enumerate(trims) for text in macro.level_pwl(trim, trim, changes, [int(setting == bit) for setting in settings], vddd)],
        "xload s1_load s1 vddd vss sg13g2_inv_2",
        "cwire_s1 s1 vss 30f",
        ".save v(s1)",
        *macro.record("trim", ["v(s1)"], stop, STEP),
    ]
    macro.run(macro.deck(corner, body, "ronphase branch 1 output against its trim bits"), corner.folder, "trim")

    data = macro.read(corner.folder, "trim", ["v(s1)"])
    rising = measure.edges(data["time"], data["v(s1)"], vddd)
    base, *shifted = [settled_edge(rising, window) for window in windows]
    for bit, value in enumerate(shifted):
        print(f"shift_bit{bit}_ps = {(value - base) * 1e12:.3f}")
    for step in unit_steps(base, shifted):
        print(f"step_ps = {step * 1e12:.3f}")
    print(f"range_low_ps = {(shifted[3] - base) * 1e12:.3f}")
    print(f"range_high_ps = {sum(value - base for value in shifted[:3]) * 1e12:.3f}")
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"trimstep: {error}")
