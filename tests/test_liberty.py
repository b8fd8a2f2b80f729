from pathlib import Path

import pytest

from ronphase import liberty
from ronphase.measure import MeasureError

TINY = (Path(__file__).parent / "cases" / "tiny.lib").read_text()


def test_arc_known_answer():
    # rise 0.10 + 0.5 * 0.20 + 0.5 * 0.10 = 0.25 ns at mid slew and mid load, fall 0.05 less
    delay = liberty.arc_delay(TINY, "sg13g2_nand2_1", "Y", "A", slew=0.06e-9, load=6e-15)
    assert delay == pytest.approx(0.225e-9, abs=1e-15)


def test_arc_takes_its_own_related_pin():
    assert liberty.arc_delay(TINY, "sg13g2_nand2_1", "Y", "B") == pytest.approx(9e-9)


def test_load_and_slew_are_not_swapped():
    # at low slew and high load the rise is 0.20 ns, at high slew and low load 0.30 ns
    low_slew = liberty.arc_delay(TINY, "sg13g2_nand2_1", "Y", "A", slew=0.01e-9, load=11e-15)
    high_slew = liberty.arc_delay(TINY, "sg13g2_nand2_1", "Y", "A", slew=0.11e-9, load=1e-15)
    assert low_slew == pytest.approx(0.175e-9, abs=1e-15)
    assert high_slew == pytest.approx(0.275e-9, abs=1e-15)


@pytest.mark.parametrize("text", [TINY.replace("cell (sg13g2_nand2_1)", "cell (other)"),
                                  TINY.replace('"0.30, 0.40"', '"0.30"'),
                                  TINY[:len(TINY) // 2]])
def test_missing_or_garbled_fails(text):
    with pytest.raises(MeasureError):
        liberty.arc_delay(text, "sg13g2_nand2_1", "Y", "A")


def test_corner_without_liberty_fails(tmp_path):
    with pytest.raises(MeasureError):
        liberty.liberty_file("nokit_1p20V_27C", tmp_path)
    with pytest.raises(MeasureError):
        liberty.liberty_file("typ_1p20V_27C", tmp_path)


def test_kit_corners_in_order():
    typical, slow, fast = (liberty.ctrl_delays(name) for name in ("typ_1p20V_27C", "slow_1p08V_85C", "fast_1p32V_m40C"))
    assert fast[1] < typical[1] < slow[1]
    assert 0.2e-9 < typical[1] < 0.45e-9
