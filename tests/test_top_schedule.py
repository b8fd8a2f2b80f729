import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import top  # noqa: E402


def steps(codes):
    return [((new - old + 128) % 256) - 128 for old, new in zip(codes[:-1], codes[1:])]


def test_each_kind_of_step():
    generator = np.random.default_rng(1)
    assert top.next_code("held", 200, generator) == 200
    assert top.next_code("half", 200, generator) == 72
    assert top.next_code("near_12", 10, generator) == 150
    for _ in range(50):
        assert 64 <= (top.next_code("late", 250, generator) - 250) % 256 <= 127
        assert top.next_code("random", 7, generator) != 7


def test_unknown_kind_fails():
    with pytest.raises(ValueError):
        top.next_code("early", 0, np.random.default_rng(1))


@pytest.mark.parametrize("seed, first", list(zip(top.SEEDS, top.CALIBRATION_CODES)))
def test_schedule_holds_the_cases(seed, first):
    codes = top.schedule(seed, first)
    lead = top.SETTLE + top.CALIBRATION
    assert len(codes) == lead + top.RANDOM + top.TAIL
    assert codes[:lead] == [first] * lead
    made = steps(codes[lead - 1:lead + top.RANDOM])
    assert -128 in made
    assert any(64 <= step <= 127 for step in made)
    assert made.count(0) == top.STEPS.count("held")
    assert sorted(step for step in made if -116 <= step <= -96) == [-116, -106, -96]
    # the power window sees both branches change code every cycle
    assert 0 not in made[-top.POWER_CYCLES:]


def test_small_steps_on_both_branches():
    first, second = (top.schedule(seed, code, top.STEPS, small)
                     for seed, code, small in zip(top.SEEDS, top.CALIBRATION_CODES, top.SMALL_STEPS))
    lead = top.SETTLE + top.CALIBRATION + top.RANDOM
    assert len(first) == len(second) == lead + top.SMALL + top.TAIL
    assert top.SMALL == len(top.SMALL_STEPS[1]) == 24

    # the random steps and the power window are those of the run without small steps
    assert first[:lead] == top.schedule(top.SEEDS[0], top.CALIBRATION_CODES[0])[:lead]

    # branch 1: +1 every cycle across code 0, then +2 to +7 each from a held code
    ones = steps(first[lead:lead + 12])
    assert first[lead] == 250 and ones == [1] * 11 and 0 in first[lead:lead + 12]
    assert steps(first[lead + 11:lead + 24]) == [0, 2, 0, 3, 0, 4, 0, 5, 0, 6, 0, 7]

    # branch 2: +1 every second cycle, then +8 from a held code and +1 every cycle
    assert steps(second[lead - 1:lead + 12]) == [1, 0] * 6
    assert steps(second[lead + 11:lead + 24]) == [0, 8] + [1] * 10


def test_small_step_kinds():
    generator = np.random.default_rng(1)
    assert top.next_code("up_1", 255, generator) == 0
    assert top.next_code("up_8", 100, generator) == 108
    assert top.next_code("at_250", 17, generator) == 250
