import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ronphase import macro, measure  # noqa: E402

import lock_post  # noqa: E402

EN_AT = 6.1e-9
SUPPLY_RAMP = 0.5e-9
# branch 1 steps up from the reset code and branch 2 down, both to a fine code mid-segment
CODES = (37, 200)
# the run stops this long after READY, and lock_post gives no wake-up phase unless its last cycles have settled
AFTER_READY = 60e-9
LONGEST = 300e-9


def body(corner):
    lines = [
        *macro.include_lines(corner, macro.ROOT / "build" / "ctrl" / "ronphase_ctrl.vvp"),

        # supplies ramp up from zero, because with ctrl's outputs low at t = 0 nothing holds the loop filter
        # and the operating point of the powered macro fails at slow_1p08V_m40C and fast_1p32V_m40C
        f"vdda vdda 0 pwl(0 0 {SUPPLY_RAMP:.4g} {corner.vdd})",
        f"vddd vddd 0 pwl(0 0 {SUPPLY_RAMP:.4g} {corner.vddd})",
        "vgnd vss 0 0",
        *macro.clock_lines(corner.vdd),

        f"ven en_source 0 pwl(0 0 {EN_AT:.4g} 0 {EN_AT + 100e-12:.4g} {corner.vddd})",
        "ren en_source en 1k",
        *macro.code_lines(1, [0.0], [CODES[0]], corner.vddd),
        *macro.code_lines(2, [0.0], [CODES[1]], corner.vddd),
        *macro.static_lines(corner.vddd),
        *macro.load_lines(),
        macro.instance_line(),
    ]

    ready = corner.vddd / 2
    lines += [
        ".options klu",
        f".tran 20p {LONGEST:.4g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        f"stop when v(ready) > {ready:.4g}",
        "run",
        f"let finish = time[length(time)-1] + {AFTER_READY:.4g}",
        "delete all",
        "stop when time > $&finish",
        "resume",
        f"wrdata lock.txt {' '.join(lock_post.VECTORS)}",
        "rusage totiter traniter trantime",
        "quit",
        ".endc",
    ]
    return lines


def main():
    started = time.time()
    corner = macro.Corner()
    deck = macro.deck(corner, body(corner), "ronphase wake-up and lock")
    macro.run(deck, corner.folder, "lock", minutes=80)
    for name, value in lock_post.figures(corner.folder / "lock.txt", corner.vdd, corner.vddd).items():
        print(f"{name} = {value:.4f}")
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"lock: {error}")
