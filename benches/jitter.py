import math
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ronphase import line, macro, measure  # noqa: E402

DECK = macro.ROOT / "benches" / "jitter.sp"
FIGURE = re.compile(r"^(jitter\w*_ps) = (\S+)\s*$", re.M)


def jitter_deck(corner, vctl):
    """benches/jitter.sp with the blocks from signoff's netlist and the line held at vctl."""
    title, body = DECK.read_text().replace("$ROOT", str(macro.ROOT)).split("\n", 1)
    return "\n".join([title, f".include {corner.header}", f".include {corner.netlist}", f".param vlock={vctl:.6f}", body])


def noise_figures(log):
    """The jitter figures that the deck echoed, as {name: ps}; raises without a finite, positive jitter_ps."""
    figures = {}
    for name, value in FIGURE.findall(log):
        try:
            figures[name] = float(value)
        except ValueError:
            raise measure.MeasureError(f"{name}: {value} is not a number") from None
    total = figures.get("jitter_ps", math.nan)
    if not math.isfinite(total) or total <= 0:
        raise measure.MeasureError("the noise runs gave no jitter_ps; see jitter.log")
    return figures


def main():
    started = time.time()
    corner = macro.Corner()
    vctl, _ = line.lock_vctl(corner)
    log = macro.run(jitter_deck(corner, vctl), corner.folder, "jitter")
    for name, value in noise_figures(log).items():
        print(f"{name} = {value:.4f}")
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"jitter: {error}")
