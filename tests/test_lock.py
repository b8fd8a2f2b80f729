import importlib.util
import sys

from ronphase import macro


def load_bench():
    sys.path.insert(0, str(macro.ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("lock", macro.ROOT / "benches" / "lock.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lock = load_bench()


def held_code(lines, branch):
    code = 0
    for bit in range(8):
        source = next(line for line in lines if line.startswith(f"vph{branch}_{bit} "))
        level = float(source.split("pwl(")[1].split()[1].rstrip(")"))
        code |= (level > 0.6) << bit
    return code


def test_deck_holds_the_codes_and_stops_after_ready(tmp_path):
    corner = type("Corner", (), {"name": "typ_1p20V_27C", "vdd": 1.2, "vddd": 1.2, "folder": tmp_path})()
    lines = lock.body(corner)
    assert held_code(lines, 1) == 37
    assert held_code(lines, 2) == 200
    stops = [line for line in lines if line.startswith(("stop ", "let finish", "resume", "delete"))]
    assert stops == ["stop when v(ready) > 0.6", "let finish = time[length(time)-1] + 6e-08", "delete all",
                     "stop when time > $&finish", "resume"]
    assert lines.index("run") < lines.index("resume") < next(index for index, line in enumerate(lines) if line.startswith("wrdata"))
    assert "rise_delay=50.8p" in (tmp_path / "ctrl_cosim.sp").read_text()


def test_slow_corner_takes_the_slow_delays(tmp_path):
    corner = type("Corner", (), {"name": "slow_1p08V_85C", "vdd": 1.08, "vddd": 1.08, "folder": tmp_path})()
    lines = lock.body(corner)
    assert "stop when v(ready) > 0.54" in lines
    assert "rise_delay=73.4p" in (tmp_path / "ctrl_cosim.sp").read_text()
