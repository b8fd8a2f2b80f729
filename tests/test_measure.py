import numpy as np
import pytest

from ronphase import measure
from ronphase.measure import LSB, PERIOD, MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def square(time, delay, swing=1.2, rise=50e-12):
    """A 200 MHz clock with linear edges, rising at delay + n T."""
    phase = (time - delay) % PERIOD
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - PERIOD / 2) / rise, 0, 1)
    return swing * (up - down)


def test_edges_known_times():
    time = np.arange(0, 20e-9, 5e-12)
    voltage = square(time, 1.3e-9)
    rising = measure.edges(time, voltage, 1.2)
    falling = measure.edges(time, voltage, 1.2, rising=False)
    assert rising == pytest.approx(1.3e-9 + 25e-12 + PERIOD * np.arange(4), abs=1e-13)
    assert falling == pytest.approx(1.3e-9 + PERIOD / 2 + 25e-12 + PERIOD * np.arange(4), abs=1e-13)


def test_edges_ignores_runt():
    time = np.linspace(0, 4e-9, 4001)
    voltage = np.interp(time, [0, 1e-9, 1.1e-9, 1.2e-9, 2e-9, 2.1e-9, 3e-9, 3.1e-9], [0, 0, 0.7, 0.7, 0.5, 0.7, 0.7, 1.2])
    # 0.7 V is past half swing, so one edge there; the dip to 0.5 V never goes below 30 %, so no second edge
    assert len(measure.edges(time, voltage, 1.2)) == 1


@pytest.mark.parametrize("time,voltage,swing", [([], [], 1.2), ([0, 1], [0], 1.2), ([0, 1], [0, 1.2], 0)])
def test_edges_rejects_bad_input(time, voltage, swing):
    with pytest.raises(MeasureError):
        measure.edges(np.array(time), np.array(voltage), swing)


def test_phase_and_wrap():
    assert measure.phase_lsb([10 * LSB, PERIOD + 3 * LSB, -LSB], 0) == pytest.approx([10, 3, 255])
    assert measure.wrap([255, 1, 128, -129]) == pytest.approx([-1, 1, -128, 127])


def test_circular_median_across_zero():
    assert measure.circular_median([254, 255, 1, 2, 3]) == pytest.approx(1, abs=1e-9)
    with pytest.raises(MeasureError):
        measure.circular_median([])


def clean_branch(codes, offset):
    """Edges of an ideal branch: each code one period after its sample, reached by the shortest rotation."""
    samples = PERIOD * np.arange(len(codes))
    edges = [PERIOD + (codes[0] + offset) * LSB]
    for previous, code in zip(codes, codes[1:]):
        edges.append(edges[-1] + PERIOD + measure.wrap(code - previous) * LSB)
    return samples, np.array(edges)


def test_code_faults_clean_run_has_none():
    codes = [0, 0, 0, 40, 150, 60, 129, 64, 3, 100, 200, 250, 17, 17, 90, 91, 92]
    samples, edges = clean_branch(codes, offset=30)
    count, reasons = measure.code_faults(edges, samples, codes, 30, 0, samples[-1] + PERIOD)
    assert count == 0, reasons


def test_code_faults_offset_sign_matters():
    codes = [0, 0, 0, 40, 150, 60, 129, 64, 3, 100, 200, 250, 17, 90, 91, 92]
    samples, edges = clean_branch(codes, offset=30)
    count, _ = measure.code_faults(edges, samples, codes, -30, 0, samples[-1] + PERIOD)
    assert count > 5


def test_code_faults_counts_one_wrong_edge():
    codes = [0, 0, 0, 40, 150, 60, 129, 64, 3, 100, 200, 250, 17]
    samples, edges = clean_branch(codes, offset=10)
    edges[6] += 5 * LSB
    count, reasons = measure.code_faults(edges, samples, codes, 10, 0, samples[-1] + PERIOD)
    assert count == 1 and "5.0 LSB" in reasons[0]
    edges[6] -= 1.5 * LSB
    assert measure.code_faults(edges, samples, codes, 10, 0, samples[-1] + PERIOD)[0] == 0


@pytest.mark.parametrize("order", [(40, 120), (120, 40)])
def test_code_faults_takes_either_recent_code(order):
    codes = [0, 0, 0, *order, 90, 91]
    samples, edges = clean_branch(codes, offset=0)
    # the edge of cycle 4 still carries cycle 3's code: allowed, in either order of the two codes
    edges[4] = samples[4] + PERIOD + order[0] * LSB
    assert measure.code_faults(edges, samples, codes, 0, 0, samples[-1] + PERIOD)[0] == 0


def test_code_faults_extra_and_missing_edges():
    codes = [0, 0, 0, 40, 150, 60, 129, 64, 3, 100, 200, 250, 17, 90, 91, 92]
    samples, edges = clean_branch(codes, offset=0)
    stop = samples[-1] + PERIOD
    extra = np.sort(np.append(edges, edges[5] + 0.3 * PERIOD))
    assert measure.code_faults(extra, samples, codes, 0, 0, stop)[0] >= 2
    missing = np.delete(edges, [6, 7])
    count, reasons = measure.code_faults(missing, samples, codes, 0, 0, stop)
    assert count == 1 and "period" in reasons[0]
    assert measure.code_faults([], samples, codes, 0, 0, stop)[0] >= 1


def test_code_faults_held_code_must_appear():
    codes = [0, 0, 0, 40, 77, 77, 130, 131, 132, 133, 134]
    samples, edges = clean_branch(codes, offset=0)
    stop = samples[-1] + PERIOD
    assert measure.code_faults(edges, samples, codes, 0, 0, stop)[0] == 0
    skipped = edges.copy()
    skipped[4] = samples[4] + PERIOD + 40 * LSB
    skipped[5] = samples[5] + PERIOD + 130 * LSB
    count, reasons = measure.code_faults(skipped, samples, codes, 0, 0, stop)
    assert any("77 held" in reason for reason in reasons)


def test_code_faults_lost_pulse_in_small_steps():
    codes = [0, 0, 0, 96, 97, 97, 98, 98, 99, 100, 101, 102, 102, 102]
    samples, edges = clean_branch(codes, offset=20)
    stop = samples[-1] + PERIOD
    assert measure.code_faults(edges, samples, codes, 20, 0, stop)[0] == 0
    # the pulse after the step to 98 is lost, a period of 2T + 1 LSB
    count, reasons = measure.code_faults(np.delete(edges, 6), samples, codes, 20, 0, stop)
    assert count == 1 and reasons[0].startswith("lost pulse: period of 10.020 ns")


@pytest.mark.parametrize("extra_lsb, lost", [(3.0, False), (5.0, True)])
def test_code_faults_lost_pulse_limit(extra_lsb, lost):
    # a period of 1.5T plus 3 LSB can come from a step; plus 5 LSB cannot
    codes = [0, 0, 0, 10, 10, 10, 10]
    samples, edges = clean_branch(codes, offset=0)
    stop = samples[-1] + PERIOD
    gapped = np.append(edges[:4], edges[4:] + PERIOD / 2 + extra_lsb * LSB)
    count, reasons = measure.code_faults(gapped, samples, codes, 0, 0, stop, tolerance_lsb=4.0,
                                         max_latency=0)
    assert any(reason.startswith("lost pulse") for reason in reasons) == lost


def test_code_faults_largest_steps_lose_nothing():
    codes = [0, 0, 0, 127, 127, 254, 254, 126, 126]
    samples, edges = clean_branch(codes, offset=0)
    assert np.diff(edges).max() == pytest.approx(PERIOD + 127 * LSB)
    assert measure.code_faults(edges, samples, codes, 0, 0, samples[-1] + PERIOD)[0] == 0


@pytest.mark.parametrize("shift_lsb, text", [(9.0, "9.0 LSB late"), (-9.0, "8.0 LSB early")])
def test_code_faults_names_late_and_early_edges(shift_lsb, text):
    codes = [0, 0, 0, 96, 97, 98, 99, 100, 101, 101, 101]
    samples, edges = clean_branch(codes, offset=10)
    edges[5] += shift_lsb * LSB
    count, reasons = measure.code_faults(edges, samples, codes, 10, 0, samples[-1] + PERIOD)
    # the edge of code 98 moved, and the nearer of codes 97 and 98 counts
    assert count == 1 and f"is {text} against codes [97, 98]" in reasons[0]


@pytest.mark.parametrize("samples,codes", [([0, 1e-9], [3]), ([0, 0], [3, 4]), ([0, 1e-9], [3, 256])])
def test_code_faults_rejects_bad_samples(samples, codes):
    with pytest.raises(MeasureError):
        measure.code_faults([1e-9], samples, codes, 0, 0, 1e-8)


def test_dnl_known_steps():
    phases = [100, 101, 102.5, 103, 255.5, 0.5]
    assert measure.dnl([100, 101, 102.5, 103]) == pytest.approx([0, 0.5, -0.5])
    assert measure.dnl([255.5, 0.25]) == pytest.approx([-0.25])
    assert measure.dnl([10, 9]) == pytest.approx([-2])
    assert len(measure.steps_lsb(phases)) == 5
    with pytest.raises(MeasureError):
        measure.dnl([1.0])
    with pytest.raises(MeasureError):
        measure.dnl([1.0, float("nan")])


def test_line_delays_and_overshoot():
    starts = PERIOD * np.arange(5)
    ends = starts + np.array([1.6e-9, 2.2e-9, 2.6e-9, 2.52e-9, 2.5e-9])
    times, delays = measure.line_delays(starts, ends)
    assert delays == pytest.approx([1.6e-9, 2.2e-9, 2.6e-9, 2.52e-9, 2.5e-9])
    assert measure.overshoot(delays, 2.5e-9) == pytest.approx(0.1e-9)
    assert measure.overshoot(delays[::-1][:-1].tolist()[::-1], 2.5e-9) == pytest.approx(0.1e-9)
    assert measure.overshoot([3.0e-9, 2.4e-9, 2.5e-9], 2.5e-9) == pytest.approx(0.1e-9)
    assert measure.overshoot([1.6e-9, 2.4e-9, 2.5e-9], 2.5e-9) == 0
    with pytest.raises(MeasureError):
        measure.line_delays([], ends)
    with pytest.raises(MeasureError):
        measure.line_delays([10e-9], [1e-9])


def test_read_wrdata(tmp_path):
    good = CASES / "wrdata_two_signals.txt"
    data = measure.read_wrdata(good, ["v(a)", "v(b)"])
    assert data["time"][-1] == pytest.approx(3e-9) and data["v(b)"][1] == pytest.approx(1.2)
    with pytest.raises(MeasureError):
        measure.read_wrdata(good, ["v(b)", "v(a)"])
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(a)", "v(b)"])
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_garbled.txt", ["v(a)", "v(b)"])


@pytest.mark.parametrize("values,expected", [([3.0, -7.5, 2.0], -7.5), ([-2.0, 7.5, -3.0], 7.5), ([7.5, -2.0], 7.5), ([-2.0, 7.5], 7.5)])
def test_worst_keeps_sign_in_either_order(values, expected):
    assert measure.worst(values) == expected
    with pytest.raises(MeasureError):
        measure.worst([])


def test_paired_skew_sign_and_limit():
    first = PERIOD * np.arange(4) + 12e-12
    second = PERIOD * np.arange(4)
    times, skew = measure.paired_skew(first, second)
    assert skew == pytest.approx([12e-12] * 4)
    times, skew = measure.paired_skew(second, first)
    assert skew == pytest.approx([-12e-12] * 4)
    with pytest.raises(MeasureError):
        measure.paired_skew(first, second + PERIOD / 2)
    with pytest.raises(MeasureError):
        measure.paired_skew([], second)
