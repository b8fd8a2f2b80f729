import os
import re
from pathlib import Path

import numpy as np

from ronphase.measure import MeasureError

LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
# the kit has Liberty at three conditions; each macro corner takes the nearest, and both slow corners the slow one
LIBERTY_CORNER = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}
# the conditions of ctrl's outputs: 50 ps slew at every pin, a flop driving one xor2 input, the xor2 driving
# the branch's select inverters and wire
SLEW = 0.05e-9
FLOP_LOAD = 3e-15
OUTPUT_LOAD = 10e-15
INPUT_LOAD = 5e-15


def block(text, head, start=0):
    """Body of the first group `head { ... }` at or after start, as (body, end); head is a regular expression."""
    match = re.compile(head + r"\s*\{").search(text, start)
    if not match:
        raise MeasureError(f"liberty: no group {head}")
    depth, index = 1, match.end()
    while depth:
        if index >= len(text):
            raise MeasureError(f"liberty: group {head} is not closed")
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        index += 1
    return text[match.end():index - 1], index


def numbers(text, name):
    match = re.search(name + r'\s*\(([\s\\]*(?:"[^"]*"[\s,\\]*)+)\)', text)
    if not match:
        raise MeasureError(f"liberty: no {name}")
    try:
        rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', match[1])]
    except ValueError:
        raise MeasureError(f"liberty: {name} holds something that is not a number") from None
    if len({len(row) for row in rows}) != 1:
        raise MeasureError(f"liberty: {name} has rows of unequal length")
    return np.array(rows)


def arc_delay(text, cell, pin, related, slew=SLEW, load=FLOP_LOAD):
    """Mean of cell_rise and cell_fall (s) of an arc, interpolated at an input slew (s) and a load (F)."""
    body, _ = block(text, rf'cell\s*\(\s*"?{cell}"?\s*\)')
    pin_body, _ = block(body, rf'pin\s*\(\s*"?{pin}"?\s*\)')
    start = 0
    while True:
        timing, start = block(pin_body, r"timing\s*\(\s*\)", start)
        if re.search(rf'related_pin\s*:\s*"{related}"', timing):
            break
    delays = []
    for kind in ("cell_rise", "cell_fall"):
        table, _ = block(timing, kind + r"\s*\([^)]*\)")
        slews, loads, values = numbers(table, "index_1")[0], numbers(table, "index_2")[0], numbers(table, "values")
        if values.shape != (slews.size, loads.size):
            raise MeasureError(f"liberty: {cell} {kind} table is {values.shape}, not {slews.size} x {loads.size}")
        # the kit's units are ns and pF
        by_slew = [np.interp(load * 1e12, loads, row) for row in values]
        delays.append(np.interp(slew * 1e9, slews, by_slew) * 1e-9)
    return float(np.mean(delays))


def liberty_file(corner_name, folder=LIBRARY):
    prefix = corner_name.split("_")[0]
    if prefix not in LIBERTY_CORNER:
        raise MeasureError(f"liberty: no Liberty corner for {corner_name}")
    path = Path(folder) / f"sg13g2_stdcell_{LIBERTY_CORNER[prefix]}.lib"
    if not path.is_file():
        raise MeasureError(f"liberty: {path} not found")
    return path


def ctrl_delays(corner_name, folder=LIBRARY):
    """ctrl's d_cosim delays at a corner (s): (input gate, clock to output through the output xor)."""
    text = liberty_file(corner_name, folder).read_text()
    gate = arc_delay(text, "sg13g2_nand2_1", "Y", "A", load=INPUT_LOAD)
    output = (arc_delay(text, "sg13g2_dfrbpq_1", "Q", "CLK", load=FLOP_LOAD)
              + arc_delay(text, "sg13g2_xor2_1", "X", "A", load=OUTPUT_LOAD))
    return gate, output
