import importlib.util

import numpy as np
import pytest

from ronphase import macro
from ronphase.measure import PERIOD, MeasureError


def load_bench():
    spec = importlib.util.spec_from_file_location("trimstep", macro.ROOT / "benches" / "trimstep.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def test_settled_edge_known_answer():
    rising = 3e-9 + PERIOD * np.arange(7) + np.array([9, 6, 3, 1, 0, 0, 0]) * 1e-12
    assert bench.settled_edge(rising, 3e-9 + 3.5 * PERIOD) == pytest.approx(PERIOD / 2, abs=1e-16)
    assert bench.settled_edge(rising, 3e-9 + 2.5 * PERIOD, spread=2e-12) == pytest.approx(PERIOD / 2 + 0.5e-12, abs=1e-16)


def test_settled_edge_rejects_moving_or_missing_edges():
    rising = 3e-9 + PERIOD * np.arange(7) + np.array([0, 0, 0, 0, 0, 2, 4]) * 1e-12
    with pytest.raises(MeasureError, match="move"):
        bench.settled_edge(rising, 3e-9 + 4.5 * PERIOD)
    with pytest.raises(MeasureError, match="1 rising edges"):
        bench.settled_edge(rising, 3e-9 + 5.5 * PERIOD)
    with pytest.raises(MeasureError, match="0 rising edges"):
        bench.settled_edge([], 3e-9)


def test_trim_source_changes_one_bit():
    lines = macro.level_pwl("trim1_2", "trim1_2", [0.0, 10e-9, 20e-9, 30e-9, 40e-9], [0, 0, 0, 1, 0], 1.2)
    assert lines[0] == "vtrim1_2 trim1_2_source 0 pwl(0 0 3e-08 0 3.01e-08 1.2 4e-08 1.2 4.01e-08 0)"
    assert lines[1] == "rtrim1_2 trim1_2_source trim1_2 1k"


def test_unit_steps_signs_and_weights():
    base = 10e-9
    shifted = base + np.array([5, 10, 20, -40]) * 1e-12
    assert bench.unit_steps(base, shifted) == pytest.approx([5e-12] * 4)
    # a sign bit that moves the edge the wrong way reads as a negative step
    assert bench.unit_steps(base, base + np.array([5, 10, 20, 40]) * 1e-12)[3] == pytest.approx(-5e-12)
    # bits 1 and 2 swapped show up as half and double steps
    assert bench.unit_steps(base, base + np.array([5, 20, 10, -40]) * 1e-12)[1:3] == pytest.approx([10e-12, 2.5e-12])


def test_unit_steps_rejects_missing_edges():
    with pytest.raises(MeasureError):
        bench.unit_steps(10e-9, [10e-9, 10e-9, 10e-9])
    with pytest.raises(MeasureError):
        bench.unit_steps(10e-9, [10e-9, np.nan, 10e-9, 10e-9])
