import importlib.util

import numpy as np
import pytest

from ronphase import macro
from ronphase.measure import MeasureError


def load_post():
    spec = importlib.util.spec_from_file_location("pump_post", macro.ROOT / "benches" / "pump_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load_post()
VCTL = np.round(np.arange(0.15, 1.351, 0.01), 4)


def write_sweeps(folder, up, down, up_acq=None, down_acq=None, idle=None):
    """The five DC sweeps as wrdata writes them; down currents leave the vctl source, so they are negative."""
    waves = {"up": up, "down": -down, "up_acq": up if up_acq is None else up_acq,
             "down_acq": -(down if down_acq is None else down_acq), "idle": np.zeros_like(VCTL) if idle is None else idle}
    for state, current in waves.items():
        rows = [" v-sweep i(vvctl)"] + [f" {volts:.9e} {amps:.9e}" for volts, amps in zip(VCTL, current)]
        (folder / f"pump_{state}.txt").write_text("\n".join(rows) + "\n")


def test_matched_range_known_answer():
    up = 20e-6 * np.ones_like(VCTL)
    down = up * (1 + 0.1 * (VCTL - 0.6))
    low, high = post.matched_range(VCTL, up, down)
    assert low == pytest.approx(0.31) and high == pytest.approx(0.90)
    assert post.matched_range(VCTL, down, up) == pytest.approx((low, high))


def test_matched_range_takes_the_widest_run():
    up = 20e-6 * np.ones_like(VCTL)
    down = up * np.where((VCTL > 0.5) & (VCTL < 0.55), 1.1, 1.0)
    assert post.matched_range(VCTL, up, down) == pytest.approx((0.55, 1.35))
    with pytest.raises(MeasureError, match="never agree"):
        post.matched_range(VCTL, up, 1.05 * up)


def test_figures_known_answer(tmp_path):
    up = 10e-6 + 40e-6 * (VCTL - 0.15)
    write_sweeps(tmp_path, up, up * (1 + 0.1 * (VCTL - 0.6)), up_acq=2.5 * up, down_acq=2.4 * up, idle=1e-9 * np.ones_like(VCTL))
    found = {}
    post.figures(tmp_path, 1.2, found)
    assert found["up_0p6v_ua"] == pytest.approx(28.0)
    assert found["down_0p6v_ua"] == pytest.approx(28.0)
    assert found["down_0p8v_ua"] == pytest.approx(36.0 * 1.02)
    assert (found["matched_low_v"], found["matched_high_v"]) == pytest.approx((0.31, 0.90))
    assert found["mismatch_max_pct"] == pytest.approx(2.96, abs=0.01)
    assert found["acq_ratio_min"] == pytest.approx(2.4 / 1.029, rel=0.01)
    assert found["acq_ratio_max"] == pytest.approx(2.5)
    assert found["idle_current_na"] == pytest.approx(1.0)


def test_figures_reject_wrong_way_and_missing_or_garbled_sweeps(tmp_path):
    up = 20e-6 * np.ones_like(VCTL)
    write_sweeps(tmp_path, up, -up)
    with pytest.raises(MeasureError, match="right way"):
        post.figures(tmp_path, 1.2, {})
    write_sweeps(tmp_path, up, up)
    (tmp_path / "pump_idle.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        post.figures(tmp_path, 1.2, {})
    write_sweeps(tmp_path, up, up)
    (tmp_path / "pump_up.txt").write_text(" v-sweep i(vvctl)\n 0.1 2e-5\n 0.2 x\n 0.3 2e-5\n")
    with pytest.raises(MeasureError):
        post.figures(tmp_path, 1.2, {})
