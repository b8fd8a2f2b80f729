import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ronphase import line, macro, measure  # noqa: E402
from ronphase.measure import MeasureError  # noqa: E402

# the sweep runs from VDDA, where reset leaves vctl, to this far below the corner's lock point
BELOW_LOCK = 0.05
LEVEL_STEP = 0.025
START_HZ, STOP_HZ, PER_DECADE = 1e3, 100e9, 20


def open_loop_cell(netlist):
    """cpump from the netlist as cpump_open, with the replica's trimmed gate cut from bn.

    The gate keeps its operating point through 1 Gohm from bn and takes the test signal through 1 F, so from
    1 kHz on the loop gain is -v(bn)/v(gate)."""
    found = re.search(r"^\.subckt cpump (.*?)^\.ends", Path(netlist).read_text(), re.M | re.S | re.I)
    if not found:
        raise MeasureError(f"{netlist}: no cpump subcircuit")
    text, count = re.subn(r"^(xrd rd) bn ", r"\1 gate ", found[1], flags=re.M)
    if count != 1:
        raise MeasureError(f"{netlist}: {count} replica devices xrd with their gate on bn, one expected")
    header, _, body = text.partition("\n")
    return "\n".join([f".subckt cpump_open {header.strip()} inject", body.rstrip(),
                      "rbreak bn gate 1g", "cbreak gate inject 1", ".ends cpump_open"])


def vctl_levels(vdd, lock, below=BELOW_LOCK, step=LEVEL_STEP):
    """From VDDA down to `below` under the lock point, in steps of `step`."""
    if not 0 < lock < vdd:
        raise MeasureError(f"lock point {lock} V outside 0 to {vdd} V")
    count = int(np.floor((vdd - lock + below) / step + 1e-9))
    return vdd - step * np.arange(count + 1)


def loop_figures(freq, gain):
    """DC gain (dB), unity-gain frequency (Hz) and phase margin (degrees) of a complex loop gain.

    The margin is 180 degrees plus the phase, unwrapped from the lowest frequency, at the first crossing of unity.
    A loop whose gain stays below unity at every frequency has neither, and gets None for both."""
    freq, gain = np.asarray(freq, float), np.asarray(gain, complex)
    if freq.size < 2 or freq.shape != gain.shape or not np.all(np.isfinite(gain)) or np.any(np.diff(freq) <= 0):
        raise MeasureError("loop_figures: a rising frequency sweep with a finite gain at each point expected")
    magnitude = np.abs(gain)
    if magnitude.max() < 1:
        return 20 * np.log10(magnitude[0]), None, None
    if magnitude[0] <= 1:
        raise MeasureError(f"loop_figures: the loop gain is {magnitude[0]:.3g} at the lowest frequency and rises above unity")
    if np.real(gain[0]) <= 0:
        raise MeasureError("loop_figures: the loop's feedback is positive at the lowest frequency")
    below = np.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise MeasureError("loop_figures: the loop gain never falls to unity")
    index = below[0]
    phase = np.unwrap(np.angle(gain))
    share = (np.log(magnitude[index - 1])) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    crossing = np.exp(np.log(freq[index - 1]) + share * (np.log(freq[index]) - np.log(freq[index - 1])))
    margin = 180 + np.degrees(phase[index - 1] + share * (phase[index] - phase[index - 1]))
    return 20 * np.log10(magnitude[0]), float(crossing), float(margin)


def worst_margin(levels, margins):
    """The vctl level with the least phase margin and that margin, skipping levels without a unity crossing."""
    found = [(margin, level) for level, margin in zip(levels, margins, strict=True) if margin is not None]
    if not found:
        raise MeasureError("the loop gain stays below unity at every vctl level")
    margin, level = min(found)
    return level, margin


def read_ac(path):
    """Frequency and complex v(bn) of an ac sweep written by wrdata, with the test signal at 1 V."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = [text.split() for text in path.read_text().splitlines() if text.strip()]
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if len(rows) < 3 or rows[0][:2] != ["frequency", "v(xdut.bn)"] or data.ndim != 2 or data.shape[1] != 3:
        raise MeasureError(f"{path}: frequency and the real and imaginary parts of v(bn) expected")
    return data[:, 0], -(data[:, 1] + 1j * data[:, 2])


def main():
    started = time.time()
    corner = macro.Corner()
    if corner.name not in line.LOCK_HINTS:
        raise MeasureError(f"no lock point known at {corner.name}")
    levels = vctl_levels(corner.vdd, line.LOCK_HINTS[corner.name])
    cell = corner.folder / "cpump_open.sp"
    cell.write_text(open_loop_cell(corner.netlist) + "\n")

    body = [
        f".include {cell}",
        f"vdda vdda 0 {corner.vdd}",
        "vgnd vss 0 0",
        *[f"v{name} {name} 0 {level}" for name, level in
          (("up", 0), ("upb", corner.vdd), ("dn", 0), ("dnb", corner.vdd), ("acq", 0), ("rst", 0), ("pd", 0))],
        f"vvctl vctl 0 {levels[0]:.4f}",
        "vinject inject 0 dc 0 ac 1",
        "xdut up upb dn dnb acq rst pd vctl vdda vss inject cpump_open",
        ".save v(xdut.bn)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
    ]
    for index, level in enumerate(levels):
        body += [f"alter vvctl dc = {level:.4f}", f"ac dec {PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
                 f"wrdata loop_{index}.txt v(xdut.bn)"]
    body += ["quit", ".endc"]
    macro.run(macro.deck(corner, body, "ronphase pump matching loop opened at the replica gate"), corner.folder, "loop")

    margins = []
    for index, level in enumerate(levels):
        gain_db, unity, margin = loop_figures(*read_ac(corner.folder / f"loop_{index}.txt"))
        name = f"{level:.3f}".replace(".", "p")
        print(f"gain_{name}v_db = {gain_db:.2f}")
        margins.append(margin)
        if margin is None:
            # near VDDA the amplifier leaves its range and the loop gain is below unity
            print(f"# no unity crossing at vctl {level:.3f} V")
            continue
        print(f"unity_{name}v_mhz = {unity * 1e-6:.2f}")
        print(f"margin_{name}v_deg = {margin:.2f}")
    level, margin = worst_margin(levels, margins)
    print(f"worst_margin_vctl_v = {level:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"pumploop: {error}")
