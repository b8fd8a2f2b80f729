import math
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ronphase import line, macro, measure  # noqa: E402


def level_name(vctl):
    return f"{vctl:.2f}".replace(".", "p")


def main():
    started = time.time()
    corner = macro.Corner()
    levels, rows, _ = line.line_curve(corner, name="line")
    for level, (delay, spread, _) in zip(levels, rows):
        if math.isfinite(delay):
            print(f"delay_{level_name(level)}v_ns = {delay * 1e9:.4f}")
            print(f"spread_{level_name(level)}v_ps = {spread * 1e12:.3f}")
        else:
            print(f"# no edge reaches P8 at vctl {level:.3f} V")

    start_delay = rows[-1][0]
    if not math.isfinite(start_delay):
        raise measure.MeasureError("no edge reaches P8 with vctl at the reset rail")
    print(f"start_delay_ns = {start_delay * 1e9:.4f}")

    vctl, kdl, tap_phase = line.tuning(levels, rows)
    print(f"lock_vctl_v = {vctl:.4f}")
    print(f"kdl_per_v = {kdl:.4f}")
    print(f"tap_phase_ns = {tap_phase * 1e9:.4f}")

    rates = [line.pump_slope(corner, vctl, f"pump_{way}", way == "up", acq=False) for way in ("up", "down")]
    gain, mismatch = line.loop_gains(kdl, rates)
    print(f"loop_gain = {gain:.4f}")
    print(f"pump_mismatch_pct = {mismatch * 100:.3f}")
    rates = [line.pump_slope(corner, vctl, f"pump_{way}_acq", way == "up", acq=True) for way in ("up", "down")]
    print(f"loop_gain_acq = {line.loop_gains(kdl, rates)[0]:.4f}")
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"line: {error}")
