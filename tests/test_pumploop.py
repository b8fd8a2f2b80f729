import importlib.util

import numpy as np
import pytest
from scipy.optimize import brentq

from ronphase import macro
from ronphase.measure import MeasureError


def load_bench():
    spec = importlib.util.spec_from_file_location("pumploop", macro.ROOT / "benches" / "pumploop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()
FREQ = np.logspace(3, 11, 161)


def two_poles(freq, gain, first, second):
    s = 2j * np.pi * freq
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_loop_figures_known_answer():
    gain = two_poles(FREQ, 1000, 1e5, 1e8)
    unity = brentq(lambda f: abs(two_poles(f, 1000, 1e5, 1e8)) - 1, 1e6, 1e9)
    margin = 180 + np.degrees(np.angle(two_poles(unity, 1000, 1e5, 1e8)))
    gain_db, found_unity, found_margin = bench.loop_figures(FREQ, gain)
    assert gain_db == pytest.approx(60, abs=0.01)
    assert found_unity == pytest.approx(unity, rel=0.01)
    assert found_margin == pytest.approx(margin, abs=0.5)
    assert 40 < found_margin < 60


def test_loop_figures_unwraps_a_third_pole():
    s = 2j * np.pi * FREQ
    gain = two_poles(FREQ, 1000, 1e5, 2e7) / (1 + s / (2 * np.pi * 2e7))
    _, _, margin = bench.loop_figures(FREQ, gain)
    assert margin < 0


def test_loop_figures_below_unity_and_bad_sweeps():
    assert bench.loop_figures(FREQ, two_poles(FREQ, 0.5, 1e5, 1e8))[1:] == (None, None)
    with pytest.raises(MeasureError, match="positive"):
        bench.loop_figures(FREQ, -two_poles(FREQ, 1000, 1e5, 1e8))
    peaking = two_poles(FREQ, 0.5, 1e5, 1e8) * (1 + 2j * np.pi * FREQ / 1e4)
    with pytest.raises(MeasureError, match="rises above unity"):
        bench.loop_figures(FREQ, peaking)
    with pytest.raises(MeasureError, match="never falls"):
        bench.loop_figures(FREQ[:20], two_poles(FREQ[:20], 1000, 1e5, 1e8))
    with pytest.raises(MeasureError):
        bench.loop_figures(FREQ[::-1], two_poles(FREQ, 1000, 1e5, 1e8))


def test_worst_margin_in_both_orders():
    assert bench.worst_margin([0.9, 0.6, 0.5], [None, 30.0, 70.0]) == (0.6, 30.0)
    assert bench.worst_margin([0.5, 0.6, 0.9], [70.0, 30.0, None]) == (0.6, 30.0)
    with pytest.raises(MeasureError, match="below unity"):
        bench.worst_margin([0.9, 0.8], [None, None])
    with pytest.raises(ValueError):
        bench.worst_margin([0.9, 0.8], [40.0])


def test_vctl_levels_reach_below_lock():
    levels = bench.vctl_levels(1.08, 0.626)
    assert levels[0] == pytest.approx(1.08)
    assert levels[-1] <= 0.626 - 0.025 and levels[-1] > 0.626 - 0.05 - 0.025
    assert np.all(np.diff(levels) == pytest.approx(-0.025))
    with pytest.raises(MeasureError):
        bench.vctl_levels(1.08, 1.2)


CELL = """.subckt cpump up upb dn dnb acq rst pd vctl vdda vss
xrdf rd bnf vss vss sg13_lv_nmos w=0.5u l=1u m=2
xrd rd bn vss vss sg13_lv_nmos w=0.5u l=1u
xid sd bn vss vss sg13_lv_nmos w=0.5u l=1u m=2
.ends cpump
"""


def test_open_loop_cell_cuts_only_the_replica_gate(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends other\n" + CELL)
    text = bench.open_loop_cell(netlist)
    assert text.splitlines()[0] == ".subckt cpump_open up upb dn dnb acq rst pd vctl vdda vss inject"
    assert "xrd rd gate vss vss" in text and "xid sd bn vss vss" in text
    assert "rbreak bn gate 1g" in text and "cbreak gate inject 1" in text
    assert text.rstrip().endswith(".ends cpump_open")
    netlist.write_text(CELL.replace("xrd rd bn", "xrd rd bnx"))
    with pytest.raises(MeasureError, match="0 replica"):
        bench.open_loop_cell(netlist)
    netlist.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(MeasureError, match="no cpump"):
        bench.open_loop_cell(netlist)


def test_read_ac_takes_the_negative_of_bn(tmp_path):
    path = tmp_path / "loop_0.txt"
    path.write_text(" frequency v(xdut.bn) v(xdut.bn)\n 1e3 -20 1\n 2e3 -19 2\n")
    freq, gain = bench.read_ac(path)
    assert freq.tolist() == [1e3, 2e3]
    assert gain[0] == pytest.approx(20 - 1j)
    path.write_text(" frequency v(xdut.bn) v(xdut.bn)\n 1e3 -20 1\n 2e3 x 2\n")
    with pytest.raises(MeasureError):
        bench.read_ac(path)
    path.write_text(" frequency v(xdut.rep) v(xdut.rep)\n 1e3 -20 1\n 2e3 -19 2\n")
    with pytest.raises(MeasureError, match="expected"):
        bench.read_ac(path)
    with pytest.raises(MeasureError, match="no such file"):
        bench.read_ac(tmp_path / "loop_1.txt")
