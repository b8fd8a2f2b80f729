import importlib.util
import math

import numpy as np
import pytest

from ronphase import line, macro
from ronphase.measure import LSB, PERIOD, MeasureError

START = 3e-9
STEP = 5e-12


def square(time, rise_at, swing=1.2, edge=100e-12):
    """A 50% clock with linear edges, rising at rise_at + n T; low before its first rise."""
    phase = (time - rise_at) % PERIOD
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - PERIOD / 2) / edge, 0, 1)
    return np.where(time < rise_at, 0.0, swing * (up - down))


def line_waves(delay, drift=0.0, stop=40e-9):
    """ref, and stage 0, P4 and P8 of a line whose eight stages take the given delay (plus drift per cycle)."""
    time = np.arange(0, stop, STEP)
    launch = START + 0.4e-9
    ref = square(time, launch + PERIOD / 2)
    stage0 = square(time, launch)
    cycle = np.floor((time - launch) / PERIOD)
    late = delay + drift * cycle
    p4 = square(time - late / 2 + delay / 2, launch + delay / 2)
    p8 = square(time - late + delay, launch + delay)
    return time, ref, [stage0, p4, p8]


def edge_at(delay):
    """The 50% crossing of square() comes half an edge after its start."""
    return delay + 50e-12


def test_settled_delay_known_answer():
    time, ref, chain = line_waves(2.48e-9)
    mean, delays = line.settled_delay(time, ref, chain, 1.2, 15e-9)
    assert mean == pytest.approx(2.48e-9, abs=0.05e-12)
    assert len(delays) == line.MEASURE_CYCLES


def test_settled_delay_sign_against_half_period():
    time, ref, chain = line_waves(2.53e-9)
    assert line.settled_delay(time, ref, chain, 1.2, 15e-9)[0] == pytest.approx(2.53e-9, abs=0.05e-12)
    time, ref, chain = line_waves(2.47e-9)
    assert line.settled_delay(time, ref, chain, 1.2, 15e-9)[0] == pytest.approx(2.47e-9, abs=0.05e-12)


def test_settled_delay_longer_than_a_period_is_not_folded():
    time, ref, chain = line_waves(6.2e-9, stop=60e-9)
    assert line.settled_delay(time, ref, chain, 1.2, 20e-9)[0] == pytest.approx(6.2e-9, abs=0.05e-12)


def test_settled_delay_uses_the_last_cycles():
    time, ref, chain = line_waves(2.5e-9, drift=1e-12, stop=60e-9)
    mean, delays = line.settled_delay(time, ref, chain, 1.2, 15e-9, cycles=3)
    assert np.diff(delays) == pytest.approx([1e-12, 1e-12], abs=0.05e-12)
    everything = line.settled_delay(time, ref, chain, 1.2, 15e-9, cycles=None)[1]
    assert len(everything) > 3 and everything[-1] == pytest.approx(delays[-1])


def test_settled_delay_lost_edge_is_infinite():
    time, ref, chain = line_waves(2.5e-9)
    chain[-1] = np.zeros_like(time)
    assert math.isinf(line.settled_delay(time, ref, chain, 1.2, 15e-9)[0])


def test_settled_delay_rejects_missing_input():
    time, ref, chain = line_waves(2.5e-9)
    with pytest.raises(MeasureError):
        line.settled_delay(time, ref, chain[-1:], 1.2, 15e-9)
    with pytest.raises(MeasureError):
        line.settled_delay(time, np.zeros_like(time), chain, 1.2, 15e-9)
    with pytest.raises(MeasureError):
        line.settled_delay(time, ref, [np.zeros_like(time), *chain[1:]], 1.2, 15e-9)
    with pytest.raises(MeasureError):
        line.settled_delay(time, ref, [chain[0][:-3], *chain[1:]], 1.2, 15e-9)


def tuning(vctl):
    """A starved line: dead below 0.45 V, and 2.5 ns at about 0.792 V."""
    if vctl <= 0.45:
        return math.inf
    return 1.9e-9 + 0.12e-9 / (vctl - 0.45) ** 1.5


def test_find_vctl_known_answer():
    calls = []

    def delay_at(vctl):
        calls.append(vctl)
        return tuning(vctl)

    vctl, delay, points = line.find_vctl(delay_at, 0.0, 1.2)
    assert abs(delay - 2.5e-9) <= 1e-12
    assert vctl == pytest.approx(0.45 + 0.2 ** (1 / 1.5), abs=0.5e-3)
    assert len(calls) <= 6 and all(0 <= value <= 1.2 for value in calls)
    assert points[-1] == (vctl, delay)


@pytest.mark.parametrize("start", [0.2, 0.5, 1.2])
def test_find_vctl_from_dead_slow_and_fast_starts(start):
    vctl, delay, _ = line.find_vctl(tuning, 0.0, 1.2, start=start)
    assert abs(delay - 2.5e-9) <= 1e-12


def test_find_vctl_line_too_slow_at_the_rail():
    with pytest.raises(MeasureError, match="shortest delay is 3.0"):
        line.find_vctl(lambda vctl: tuning(vctl) + 1e-9, 0.0, 1.2)


def test_find_vctl_line_too_fast_at_the_bottom():
    with pytest.raises(MeasureError, match="longest delay is 2.12"):
        line.find_vctl(lambda vctl: 2.0e-9 + 0.1e-9 * (1.2 - vctl), 0.0, 1.2)


def test_find_vctl_gives_up_and_rejects_bad_input():
    with pytest.raises(MeasureError, match="in 2 runs"):
        line.find_vctl(tuning, 0.0, 1.2, runs=2)
    with pytest.raises(MeasureError):
        line.find_vctl(lambda vctl: math.nan, 0.0, 1.2)
    with pytest.raises(MeasureError):
        line.find_vctl(tuning, 1.2, 1.2)


def test_rising_phase_known_answer_and_wrap():
    time = np.arange(0, 40e-9, STEP)
    assert line.rising_phase(time, square(time, START + 0.45e-9), 1.2, 10e-9) == pytest.approx(edge_at(0.45e-9), abs=0.05e-12)
    wrapped = line.rising_phase(time, square(time, START + PERIOD - 0.07e-9), 1.2, 10e-9)
    assert wrapped == pytest.approx(PERIOD - 0.02e-9, abs=0.05e-12)
    with pytest.raises(MeasureError):
        line.rising_phase(time, np.zeros_like(time), 1.2, 10e-9)


def test_code_levels():
    levels = line.code_levels(0x8B)
    assert [levels[f"sel{bit}"] for bit in range(4)] == [0, 0, 0, 1]
    assert [levels[f"t{bit}"] for bit in range(16)] == [1] * 11 + [0] * 5
    top = line.code_levels(255)
    assert all(top[f"sel{bit}"] for bit in range(4)) and sum(top[f"t{bit}"] for bit in range(16)) == 15
    with pytest.raises(MeasureError):
        line.code_levels(256)


def test_sequence_levels_toggles_upd_on_changes_only():
    levels = line.sequence_levels([5, 5, 6, 6, 7, 7, 7, 16])
    assert levels["upd"] == [0, 0, 1, 1, 0, 0, 0, 1]
    assert levels["t5"] == [0, 0, 1, 1, 1, 1, 1, 0]
    assert levels["sel0"] == [0] * 7 + [1]
    with pytest.raises(MeasureError):
        line.sequence_levels([])


def test_code_pin():
    assert line.code_pin(1, "sel2") == "sel1_2"
    assert line.code_pin(2, "t15") == "th2_15"
    assert line.code_pin(2, "upd") == "upd2"
    with pytest.raises(MeasureError):
        line.code_pin(1, "trim0")


def test_code_lines_drive_each_input_through_1k():
    lines = line.code_lines(1, [0x10, 0x11], [0.0, 20e-9], 1.2)
    assert "vth1_0 th1_0_source 0 pwl(0 0 2e-08 0 2.01e-08 1.2)" in lines
    assert "vsel1_0 sel1_0_source 0 pwl(0 1.2)" in lines
    assert "vupd1 upd1_source 0 pwl(0 0 2e-08 0 2.01e-08 1.2)" in lines
    assert "rth1_15 th1_15_source th1_15 1k" in lines
    assert len(lines) == 2 * 21


def test_schedule_known_answer():
    edges, changes = line.schedule([128, 129], 0.45e-9, 15e-9, clock_start=START)
    assert edges == pytest.approx([15.95e-9, 15.95e-9 + PERIOD + LSB], abs=1e-15)
    assert changes == pytest.approx([0, 15.95e-9 + line.CHANGE_AFTER], abs=1e-15)


def test_schedule_takes_the_short_way_round():
    edges, _ = line.schedule([255, 0, 240, 224], 0.45e-9, 15e-9, clock_start=START)
    assert np.diff(edges) == pytest.approx([PERIOD + LSB, PERIOD - 16 * LSB, PERIOD - 16 * LSB], abs=1e-15)
    assert edges[0] >= 15e-9 and edges[0] < 15e-9 + PERIOD


def test_schedule_rejects_bad_input():
    with pytest.raises(MeasureError):
        line.schedule([], 0.45e-9, 15e-9)
    with pytest.raises(MeasureError):
        line.schedule([256], 0.45e-9, 15e-9)
    with pytest.raises(MeasureError):
        line.schedule([1, 2], 0.45e-9, 15e-9, change_after=PERIOD)


def test_carried_edges():
    edges = np.array([1.0, 2.2, 6.1, 11.3]) * 1e-9
    found = line.carried_edges(edges, np.array([2.0, 6.0, 11.0]) * 1e-9, 0.5e-9)
    assert found == pytest.approx(np.array([2.2, 6.1, 11.3]) * 1e-9)
    with pytest.raises(MeasureError, match="0 edges"):
        line.carried_edges(edges, np.array([2.0, 7.0]) * 1e-9, 0.5e-9)
    with pytest.raises(MeasureError, match="2 edges"):
        line.carried_edges(edges, np.array([1.0]) * 1e-9, 1.5e-9)
    with pytest.raises(MeasureError):
        line.carried_edges(edges, [], 0.5e-9)


def test_dnl_by_code_either_order():
    codes = list(range(128, 133))
    steps = [1.0, 1.25, 0.5, 1.0]
    phases = 128 + np.concatenate([[0], np.cumsum(steps)])
    edges = START + 7 * PERIOD + phases * LSB
    assert line.dnl_by_code(codes, edges) == pytest.approx([0, 0.25, -0.5, 0])
    rotated = [*range(2, 5), *range(2)]
    assert line.dnl_by_code(np.array(codes)[rotated], edges[rotated]) == pytest.approx([0, 0.25, -0.5, 0])
    with pytest.raises(MeasureError):
        line.dnl_by_code(codes[:-1] + [134], edges)
    with pytest.raises(MeasureError):
        line.dnl_by_code(codes, edges[:-1])


def test_line_deck_puts_the_line_first():
    corner = type("Corner", (), {"vdd": 1.2, "vddd": 1.2})()
    lines = line.line_lines(corner, 0.7)
    instances = [text.split()[0] for text in lines if text.startswith("x")]
    assert instances == ["xrx", "xline", "xpfd", "xlock"]
    assert "vvctl vctl_source 0 0.700000" in lines and "rvctl vctl_source vctl 1k" in lines
    assert len([text for text in line.tapbuf_lines() if text.startswith("xtb")]) == 2 * len(macro.TAPS)


@pytest.mark.parametrize("runs", [([0.1, -0.3, 0.2], [0.4, -0.1]), ([0.4, -0.1], [0.1, -0.3, 0.2])])
def test_dnl_extremes_over_both_branches(runs):
    assert line.dnl_extremes(runs) == pytest.approx((0.4, -0.3))
    with pytest.raises(MeasureError):
        line.dnl_extremes([*runs, []])
    with pytest.raises(MeasureError):
        line.dnl_extremes([[0.1, math.nan]])


def load_bench(name):
    spec = importlib.util.spec_from_file_location(name, macro.ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_jitter_deck_holds_the_line_at_the_given_vctl(tmp_path):
    jitter = load_bench("jitter")
    corner = type("Corner", (), {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"})()
    deck = jitter.jitter_deck(corner, 0.71234).splitlines()
    assert deck[0].startswith("ronphase branch output jitter")
    assert deck[1:4] == [f".include {corner.header}", f".include {corner.netlist}", ".param vlock=0.712340"]
    assert "vctl vctl 0 {vlock}" in deck
    assert not any("$ROOT" in text or "alter vctl" in text for text in deck)


def test_jitter_figures():
    jitter = load_bench("jitter")
    log = "jitter_line_ps = 2.9558\nnoise note\njitter_ps = 3.1332\njitter_interp_ps = 0.3244 \n"
    assert jitter.noise_figures(log) == {"jitter_line_ps": 2.9558, "jitter_ps": 3.1332, "jitter_interp_ps": 0.3244}
    with pytest.raises(MeasureError):
        jitter.noise_figures("jitter_line_ps = 2.9558\n")
    with pytest.raises(MeasureError):
        jitter.noise_figures("jitter_ps = nan\n")
    with pytest.raises(MeasureError):
        jitter.noise_figures("jitter_ps = 1.2.3\n")


def test_trend_follows_the_slope_not_the_wobble():
    assert line.trend(0.1e-12 * np.arange(11)) == pytest.approx(0.1e-12)
    assert line.trend(-0.1e-12 * np.arange(11)) == pytest.approx(-0.1e-12)
    wobble = 1e-12 * np.array([1, -1] * 8 + [1])
    assert abs(line.trend(wobble)) < 0.01e-12
    with pytest.raises(MeasureError):
        line.trend([1e-12])
    with pytest.raises(MeasureError):
        line.trend([1e-12, math.inf])


def starved_delay(vctl):
    """A line dead below 0.45 V, 2.5 ns at 0.45 + 0.2^(2/3) V and 2.1 ns at 1.2 V."""
    if vctl <= 0.45:
        return math.inf
    return 1.9e-9 + 0.12e-9 / (vctl - 0.45) ** 1.5


LOCK = 0.45 + 0.2 ** (2 / 3)
KDL = 1.5 * 0.12e-9 * (LOCK - 0.45) ** -2.5 / PERIOD
LEVELS = [0.45, 0.52, 0.59, 0.66, 0.73, 0.8, 0.9, 1.2]


def curve(levels=LEVELS, delay=starved_delay, spread=1e-12):
    """Rows as window_delays gives them, with P0 a quarter period ahead of the 1.2 V phase per ns of delay."""
    return [(delay(level), spread, (1e-9 + 0.25 * delay(level)) % PERIOD if math.isfinite(delay(level)) else math.nan)
            for level in levels]


def test_tuning_known_answer():
    vctl, kdl, phase = line.tuning(LEVELS, curve())
    assert vctl == pytest.approx(LOCK, abs=2e-3)
    assert kdl == pytest.approx(KDL, rel=0.05)
    assert phase == pytest.approx(1e-9 + 0.25 * 2.5e-9, abs=5e-12)


def test_tuning_takes_the_levels_in_either_order():
    forward = line.tuning(LEVELS, curve())
    backward = line.tuning(LEVELS[::-1], curve(LEVELS[::-1]))
    assert backward == pytest.approx(forward)


def test_tuning_gain_scales_with_the_slope():
    steep = line.tuning(LEVELS, curve(delay=lambda level: 2.5e-9 + 2 * (starved_delay(level) - 2.5e-9)))
    assert steep[0] == pytest.approx(LOCK, abs=2e-3)
    assert steep[1] == pytest.approx(2 * KDL, rel=0.05)


def test_tuning_goal_out_of_range():
    with pytest.raises(MeasureError, match="shortest delay is 2.58"):
        line.tuning(LEVELS, curve(delay=lambda level: starved_delay(level) + 0.5e-9))
    with pytest.raises(MeasureError, match="longest delay is 2.47"):
        line.tuning(LEVELS[5:], curve(LEVELS[5:]))


def test_tuning_rejects_unsettled_rising_and_garbled_curves():
    with pytest.raises(MeasureError, match="not settled"):
        line.tuning(LEVELS, curve(spread=5e-12))
    rising = curve()
    rising[-1] = (3e-9, 1e-12, 0.0)
    with pytest.raises(MeasureError, match="does not fall"):
        line.tuning(LEVELS, rising)
    with pytest.raises(MeasureError):
        line.tuning(LEVELS, curve()[:-1])
    garbled = curve()
    garbled[4] = (math.nan, 1e-12, 0.0)
    with pytest.raises(MeasureError):
        line.tuning(LEVELS, garbled)
    with pytest.raises(MeasureError):
        line.tuning(LEVELS[:2], curve(LEVELS[:2]))


def test_sweep_source_holds_each_level():
    text, windows = line.sweep_source([0.5, 0.7, 1.2], first_hold=5, hold=4)
    assert text.startswith("vvctl vctl_source 0 pwl(0 0.500000 ")
    first_end = line.CLOCK_START + 5 * PERIOD
    assert windows[0] == pytest.approx((0.0, first_end))
    assert windows[1] == pytest.approx((first_end + line.SWEEP_RAMP, first_end + line.SWEEP_RAMP + 4 * PERIOD))
    assert windows[2][1] - windows[2][0] == pytest.approx(4 * PERIOD)
    assert text.rstrip(")").split()[-1] == "1.200000"
    with pytest.raises(MeasureError):
        line.sweep_source([])


def sweep_waves(delays, windows, stop):
    """ref, stage 0, P4, P8 and P0 of a line whose delay is delays[i] through windows[i]."""
    time = np.arange(0, stop, STEP)
    launch = START + 0.4e-9
    ref = square(time, launch + PERIOD / 2)
    stage0 = square(time, launch)
    late = np.full_like(time, delays[-1])
    for delay, (start, end) in zip(delays, windows):
        late[(time >= start) & (time < end)] = delay
    p8 = square(time - late, launch)
    p4 = square(time - late / 2, launch)
    p0 = square(time - late - PERIOD / 2, launch)
    return {"time": time, "v(ref)": ref, "v(xline.s0p)": stage0, "v(p4)": p4, "v(p8)": p8, "v(p0)": p0}


def test_window_delays_known_answer():
    _, windows = line.sweep_source([0.5, 0.7, 0.9])
    delays = [3.1e-9, 2.6e-9, 2.2e-9]
    data = sweep_waves(delays, windows, windows[-1][1])
    rows = line.window_delays(data, 1.2, windows)
    assert [row[0] for row in rows] == pytest.approx(delays, abs=0.2e-12)
    assert all(row[1] < 0.2e-12 for row in rows)
    # P0 rises 0.4 + 2.6 + 2.5 ns after CKP, and its 50% point is half an edge later
    assert rows[1][2] == pytest.approx(0.55e-9, abs=1e-12)


def test_window_delays_dead_line_and_missing_input():
    _, windows = line.sweep_source([0.3, 0.7])
    data = sweep_waves([2.6e-9, 2.6e-9], windows, windows[-1][1])
    data["v(p8)"] = np.where(data["time"] < windows[0][1], 0.0, data["v(p8)"])
    rows = line.window_delays(data, 1.2, windows)
    assert math.isinf(rows[0][0]) and rows[1][0] == pytest.approx(2.6e-9, abs=0.2e-12)
    del data["v(p4)"]
    with pytest.raises(KeyError):
        line.window_delays(data, 1.2, windows)


def test_pump_rate_known_slope():
    time = np.linspace(0, 2e-9, 201)
    vctl = 0.6 + 5e6 * time + np.where(time < 0.2e-9, 0.01, 0.0)
    assert line.pump_rate(time, vctl) == pytest.approx(5e6, rel=1e-6)
    assert line.pump_rate(time, 1.2 - vctl) == pytest.approx(-5e6, rel=1e-6)
    with pytest.raises(MeasureError):
        line.pump_rate(time[:20], vctl[:20])
    with pytest.raises(MeasureError):
        line.pump_rate(time, np.where(time > 0.5e-9, math.nan, vctl))


def test_loop_gains_known_answer():
    # 30 uA into 1.5 pF is 20 mV/ns; with Kdl 1.5 a period of it moves the line by 0.15 of a period
    gain, mismatch = line.loop_gains(1.5, (20e6, -20e6))
    assert gain == pytest.approx(0.15)
    assert mismatch == pytest.approx(0.0)
    gain, mismatch = line.loop_gains(1.5, (21e6, -19e6))
    assert gain == pytest.approx(0.15)
    assert mismatch == pytest.approx(0.1)
    assert line.loop_gains(1.5, (19e6, -21e6))[1] == pytest.approx(-0.1)
    assert line.loop_gains(3.0, (20e6, -20e6))[0] == pytest.approx(0.3)


def test_loop_gains_reject_wrong_signs():
    for kdl, rates in ((1.5, (-20e6, -20e6)), (1.5, (20e6, 20e6)), (-1.5, (20e6, -20e6)), (math.nan, (20e6, -20e6))):
        with pytest.raises(MeasureError):
            line.loop_gains(kdl, rates)


@pytest.mark.parametrize("hint, runs", [(LOCK, 1), (1.0, 2)])
def test_lock_vctl_sweeps_the_whole_curve_only_when_the_hint_misses(monkeypatch, hint, runs):
    calls = []

    def fake_curve(corner, step, name="sweep", levels=None):
        levels = LEVELS if levels is None else list(levels)
        calls.append(levels)
        return levels, curve(levels), 1.0

    monkeypatch.setattr(line, "line_curve", fake_curve)
    monkeypatch.setitem(line.LOCK_HINTS, "nokit_corner", hint)
    corner = type("Corner", (), {"name": "nokit_corner", "vdd": 1.2})()
    vctl, phase = line.lock_vctl(corner, log=lambda text: None)
    assert len(calls) == runs
    assert vctl == pytest.approx(LOCK, abs=2e-3)
    assert phase == pytest.approx(1e-9 + 0.25 * 2.5e-9, abs=5e-12)
