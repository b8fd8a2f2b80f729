import importlib.util

import numpy as np
import pytest

from ronphase import macro
from ronphase.measure import LSB, PERIOD, MeasureError

STEP = 5e-12
EDGE = 100e-12


def load_post():
    spec = importlib.util.spec_from_file_location("lock_post", macro.ROOT / "benches" / "lock_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load_post()


def clock(time, rises, swing=1.2):
    """Square wave with linear edges, rising at each of the given times and falling half a period later."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave += np.clip((time - rise) / EDGE, 0, 1) - np.clip((time - rise - PERIOD / 2) / EDGE, 0, 1)
    return swing * wave


def write_run(path, final_error, drift=0.0, cycles=30, first=(0.0, 0.0), phase_drift=0.0):
    """A lock run whose line delay decays to T/2 + final_error and then moves by drift every cycle. READY rises
    at 80 ns, the first edge of S1 and S2 after it lies first[b] LSB off their final phase, and S2's phase moves
    by phase_drift LSB every cycle."""
    time = np.arange(0, cycles * PERIOD, STEP)
    launches = 3e-9 + PERIOD * np.arange(cycles - 1)
    index = np.arange(launches.size)
    delays = PERIOD / 2 + final_error + 200e-12 * np.exp(-index / 3.0) + drift * index
    en = np.clip((time - 2e-9) / EDGE, 0, 1) * 1.2
    lf_rst = np.where((time > 2e-9) & (time < 12e-9), 1.2, 0.0)
    ready = np.clip((time - 80e-9) / EDGE, 0, 1) * 1.2
    cycle = np.arange(cycles)
    rises = 1.5e-9 + PERIOD * cycle
    outputs = []
    for branch in (0, 1):
        offsets = np.where(cycle == 16, first[branch], 0.0)
        if branch == 1:
            offsets = offsets + phase_drift * (cycle - cycle[-1])
        outputs.append(clock(time, rises + offsets * LSB))
    columns = {
        "time": time, "v(en)": en, "v(xdut.lf_rst)": lf_rst, "v(xdut.xline.s0p)": clock(time, launches),
        "v(xdut.p8)": clock(time, launches + delays), "v(ready)": ready, "v(s1)": outputs[0], "v(s2)": outputs[1],
        "v(xdut.vctl)": np.full_like(time, 0.55),
    }
    names = ["time", *post.VECTORS]
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_static_error_after_settling(tmp_path):
    write_run(tmp_path / "lock.txt", 4e-12)
    found = post.figures(tmp_path / "lock.txt", 1.2, 1.2)
    assert found["static_error_ps"] == pytest.approx(4.0, abs=0.2)
    assert found["drift_lsb"] < 0.01
    write_run(tmp_path / "lock.txt", -6e-12)
    assert post.figures(tmp_path / "lock.txt", 1.2, 1.2)["static_error_ps"] == pytest.approx(6.0, abs=0.2)


def test_no_static_error_while_the_line_drifts(tmp_path):
    write_run(tmp_path / "lock.txt", 4e-12, drift=0.1 * LSB)
    found = post.figures(tmp_path / "lock.txt", 1.2, 1.2)
    assert "static_error_ps" not in found
    assert found["drift_lsb"] == pytest.approx(0.1, abs=0.01)


def test_missing_or_garbled_run(tmp_path):
    with pytest.raises(MeasureError):
        post.figures(tmp_path / "lock.txt", 1.2, 1.2)
    write_run(tmp_path / "lock.txt", 4e-12)
    lines = (tmp_path / "lock.txt").read_text().splitlines()
    (tmp_path / "lock.txt").write_text("\n".join(lines[:100] + ["1 2 x"] + lines[101:]) + "\n")
    with pytest.raises(MeasureError):
        post.figures(tmp_path / "lock.txt", 1.2, 1.2)


def test_first_edge_against_the_final_phase(tmp_path):
    write_run(tmp_path / "lock.txt", 0.0, first=(0.4, -1.2))
    found = post.figures(tmp_path / "lock.txt", 1.2, 1.2)
    assert found["phase_at_ready_lsb"] == pytest.approx(1.2, abs=0.05)
    assert found["first_s1_lsb"] == pytest.approx(0.4, abs=0.05)
    assert found["first_s2_lsb"] == pytest.approx(-1.2, abs=0.05)
    assert found["ready_ns"] == pytest.approx(78.05, abs=0.1)
    write_run(tmp_path / "lock.txt", 0.0, first=(-0.6, 0.3))
    assert post.figures(tmp_path / "lock.txt", 1.2, 1.2)["phase_at_ready_lsb"] == pytest.approx(0.6, abs=0.05)


def test_no_wakeup_phase_while_an_output_drifts(tmp_path):
    write_run(tmp_path / "lock.txt", 0.0, first=(0.0, -1.2), phase_drift=0.1)
    found = post.figures(tmp_path / "lock.txt", 1.2, 1.2)
    assert "phase_at_ready_lsb" not in found
    assert found["phase_drift_lsb"] == pytest.approx(0.1, abs=0.01)
    assert "static_error_ps" in found


def test_too_few_edges_after_ready(tmp_path):
    write_run(tmp_path / "lock.txt", 0.0, cycles=20)
    with pytest.raises(MeasureError):
        post.figures(tmp_path / "lock.txt", 1.2, 1.2)
