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
