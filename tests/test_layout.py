import os
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import gds_fix  # noqa: E402
import netlist  # noqa: E402
import wiring  # noqa: E402
from netlist import NetlistError  # noqa: E402


def flat(path, top="top"):
    return netlist.flatten(netlist.read_subckts([path]), top)


def test_microns():
    assert netlist.microns("0.15u") == pytest.approx(0.15)
    assert netlist.microns("600n") == pytest.approx(0.6)
    assert netlist.microns("2e-6") == pytest.approx(2.0)
    assert netlist.microns("1.5U") == pytest.approx(1.5)
    for text in ["abc", "0.15x", "", "-1u"]:
        with pytest.raises(NetlistError):
            netlist.microns(text)


def test_flatten_known_answer():
    ports, devices = flat(CASES / "layout_stage.sp")
    assert ports == ["in", "out", "vdd", "vss"]
    assert [device["name"] for device in devices] == ["x1/xp", "x1/xn", "x1/xr", "x2/xp", "x2/xn", "x2/xr"]
    second_n = devices[4]
    assert second_n == {"name": "x2/xn", "model": "sg13_lv_nmos", "w": pytest.approx(0.6), "l": pytest.approx(0.13),
                        "d": "out", "g": "mid", "s": "x2/tail", "b": "vss"}
    assert devices[0]["d"] == "mid" and devices[0]["g"] == "in" and devices[0]["w"] == pytest.approx(1.2)
    assert devices[2] == {"name": "x1/xr", "model": "rhigh", "w": pytest.approx(0.5), "l": pytest.approx(2.2),
                          "r1": "x1/tail", "r2": "vss", "b": "vss"}


def test_tcl_output():
    ports, devices = flat(CASES / "layout_stage.sp")
    text = netlist.tcl(ports, devices)
    assert text.startswith("set ports {in out vdd vss}\nset devices {\n")
    assert "{name x2/xn model sg13_lv_nmos w 0.6 l 0.13 d out g mid s x2/tail b vss}" in text


def test_project_cells_flatten():
    cells = [ROOT / "cells" / name for name in ("dline.sp", "dstage.sp", "rbias.sp")]
    ports, devices = netlist.flatten(netlist.read_subckts(cells), "dline")
    assert ports[:3] == ["ck", "ckb", "vctl"] and ports[-2:] == ["vdda", "vss"]
    stages = {device["name"].split("/")[0] for device in devices if "/" in device["name"]}
    assert {"xsm", "xs0", "xs8", "xbias"} <= stages


def test_missing_length_fails():
    with pytest.raises(NetlistError, match="no w or l"):
        flat(CASES / "layout_no_length.sp")


@pytest.mark.parametrize("text, message", [
    (".subckt top a\nxq a b sg13_lv_nfet w=1u l=1u\n.ends\n", "unknown model"),
    (".subckt top a\nxq a b sg13_lv_nmos w=1u l=1u\n.ends\n", "needs 4 nodes"),
    (".subckt top a\nxq a a a a sg13_lv_nmos w=1u l=1u\n", "without .ends"),
    (".subckt top a\nr1 a 0 1k\n.ends\n", "can't be drawn"),
    (".subckt top a\nxq a a a a sg13_lv_nmos w=one l=1u\n.ends\n", "bad size"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "bad.sp"
    path.write_text(text)
    with pytest.raises(NetlistError, match=message):
        flat(path)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "netlist.py"), "dline", str(tmp_path / "none.sp")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "none.sp" in result.stderr and result.stdout == ""


def test_missing_top_fails():
    with pytest.raises(NetlistError, match="no subcircuit dline"):
        flat(CASES / "layout_stage.sp", "dline")


def write_resistor(path, with_psd=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("dline")
    resistor = layout.create_cell("rhigh_TEST")
    resistor.shapes(layout.layer(5, 0)).insert(db.Box(-250, -1100, 250, 1100))
    if with_psd:
        resistor.shapes(layout.layer(14, 0)).insert(db.Box(-430, -1300, 430, 1300))
    top.insert(db.CellInstArray(resistor.cell_index(), db.Trans(db.Point(5000, 0))))
    layout.write(str(path))


def test_resistor_gets_nsd_and_extblock(tmp_path):
    write_resistor(tmp_path / "in.gds")
    assert gds_fix.mark_resistors(str(tmp_path / "in.gds"), str(tmp_path / "out.gds")) == 1
    layout = db.Layout()
    layout.read(str(tmp_path / "out.gds"))
    resistor = layout.cell("rhigh_TEST")
    for layer in [(7, 0), (111, 0)]:
        boxes = [shape.box for shape in resistor.shapes(layout.find_layer(*layer)).each()]
        assert boxes == [db.Box(-430, -1300, 430, 1300)]
    assert layout.find_layer(7, 0) is not None
    assert layout.cell("dline").shapes(layout.find_layer(7, 0)).is_empty()


def test_resistor_without_psd_fails(tmp_path):
    write_resistor(tmp_path / "in.gds", with_psd=False)
    with pytest.raises(SystemExit, match="no pSD"):
        gds_fix.mark_resistors(str(tmp_path / "in.gds"), str(tmp_path / "out.gds"))


def tcl(command):
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "run.tcl"
        script.write_text(f"source {{{ROOT / 'layout' / 'place.tcl'}}}\nputs [{command}]\n")
        result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(result.stderr.strip())
    return result.stdout.strip()


def tracks(text):
    result, count = tcl(f"left_edge {{{text}}} 0.8").rsplit(" ", 1)
    words = result.strip("{}").split()
    return {words[i]: int(words[i + 1].strip("{")) for i in range(0, len(words), 4)}, int(count)


def test_left_edge_known_answer():
    assigned, count = tracks("a {0 5} b {3 8} c {5.5 9} d {9.9 12}")
    assert assigned == {"a": 0, "b": 1, "c": 2, "d": 0}
    assert count == 3
    assert tracks("d {9.9 12} c {5.5 9} b {3 8} a {0 5}") == (assigned, count)


def test_left_edge_gap_is_inclusive():
    assert tracks("a {0 5} b {5.8 7}") == ({"a": 0, "b": 0}, 1)
    assert tracks("a {0 5} b {5.79 7}") == ({"a": 0, "b": 1}, 2)


def apart_tracks(text, pairs):
    result, count = tcl(f"left_edge {{{text}}} 0.8 {{{pairs}}}").rsplit(" ", 1)
    words = result.strip("{}").split()
    return {words[i]: int(words[i + 1].strip("{")) for i in range(0, len(words), 4)}, int(count)


def test_left_edge_keeps_pairs_apart():
    spans = "a {0 5} c {0.5 2} d {0.6 2} b {3 8}"
    assert tracks(spans) == ({"a": 0, "c": 1, "d": 2, "b": 1}, 3)
    assert apart_tracks(spans, "{a b}") == ({"a": 0, "c": 1, "d": 2, "b": 2}, 3)
    assert apart_tracks(spans, "{b a}") == ({"a": 0, "c": 1, "d": 2, "b": 2}, 3)
    assert apart_tracks("a {0 2} c {3 5} b {6 9}", "{a b}") == ({"a": 0, "c": 0, "b": 0}, 1)


def test_left_edge_opens_a_track_to_keep_pairs_apart():
    spans = "a {0 5} c {0.5 2} b {3 8}"
    assert tracks(spans) == ({"a": 0, "c": 1, "b": 1}, 2)
    assert apart_tracks(spans, "{a b}") == ({"a": 0, "c": 1, "b": 2}, 3)
    assert apart_tracks("a {0 5} b {1 6}", "{a b}") == ({"a": 0, "b": 1}, 2)


def test_reorder_tracks():
    result = tcl("reorder_tracks {vdda {0 0 9} x {1 2 3} vbp {2 1 8}} 3 {vbp vbn} {vdda vss}")
    assert result.split() == ["vdda", "{2", "0", "9}", "x", "{1", "2", "3}", "vbp", "{0", "1", "8}"]
    with pytest.raises(RuntimeError, match="track 3 of 3"):
        tcl("reorder_tracks {vbp {3 0 1}} 3 {vbp} {}")


def test_left_edge_reversed_span_fails():
    with pytest.raises(RuntimeError, match="net b"):
        tcl("left_edge {a {0 1} b {3 2}} 0.8")


def test_turn():
    assert tcl("turn 90 1 2") == "2 -1"
    assert tcl("turn 270 1 2") == "-2 1"
    assert tcl("turn 0 1 2") == "1 2"
    assert tcl("turn_box 90 {-0.7 -0.9 0.7 1.1}") == "-0.9 -0.7 1.1 0.7"
    assert tcl("turn_box 270 {-0.7 -0.9 0.7 1.1}") == "-1.1 -0.7 0.9 0.7"
    with pytest.raises(RuntimeError, match="orientation 180"):
        tcl("turn 180 1 2")


def test_outward_pin():
    assert tcl("outward_pin {d vbp} {s vdda} {vdda vbp}") == "s"
    assert tcl("outward_pin {d vdda} {s vbp} {vdda vbp}") == "d"
    assert tcl("outward_pin {d x1/hn} {s vbp} {vdda vbp}") == "s"
    assert tcl("outward_pin {d vbp} {s x1/hn} {vdda vbp}") == "d"
    assert tcl("outward_pin {d a} {s b} {vdda vbp}") == "d"


def test_strap_x():
    assert float(tcl("strap_x {1.0 2.0} {0.0 4.0} 0.1")) == pytest.approx(1.5)
    assert float(tcl("strap_x {3.5 5.0} {0.0 4.0} 0.1")) == pytest.approx(3.9)
    assert float(tcl("strap_x {-1.0 0.5} {0.0 4.0} 0.1")) == pytest.approx(0.1)
    with pytest.raises(RuntimeError, match="do not overlap"):
        tcl("strap_x {4.5 5.0} {0.0 4.0} 0.1")
    with pytest.raises(RuntimeError):
        tcl("strap_x {4.5} {0.0 4.0} 0.1")


def test_free_position():
    assert float(tcl("free_position {1 2 3} {} 0.6 0.05")) == pytest.approx(2.0)
    assert float(tcl("free_position {1 2 3} {2.1} 0.6 0.05")) == pytest.approx(1.0)
    assert float(tcl("free_position {2} {2 1.5 2.5} 0.6 0.05")) == pytest.approx(3.1)


def write_extracted(path, extra=""):
    lines = [".subckt dline " + " ".join(wiring.TAPS + ["vbn", "vbp", "vdda", "vss"])]
    for index, net in enumerate(wiring.TAPS):
        lines.append(f"C{index} {net} vss {index + 1}e-15")
    lines += ["Cc p0 p8 2f", "Cb vbn vss 30e-15", "Cp vbp vdda 0.04p", "Ch xs1_hn vss 1.5e-15",
              "Ct xs1_tp p3 500a", extra, ".ends"]
    path.write_text("\n".join(lines) + "\n")


def test_wiring_known_answer(tmp_path):
    write_extracted(tmp_path / "dline.spice")
    caps = wiring.net_caps(tmp_path / "dline.spice")
    assert caps["p0"] == pytest.approx(5.0 + 2.0)
    assert caps["p8"] == pytest.approx(13.0 + 2.0)
    assert caps["p3"] == pytest.approx(8.0 + 0.5)
    rows = {name: (mean, worst) for name, mean, worst in wiring.groups(caps)}
    assert rows["tap"] == (pytest.approx((210 + 4.5) / 20), pytest.approx(20.0))
    assert rows["inner"] == (pytest.approx(1.0), pytest.approx(1.5))
    assert rows["vbn"][0] == pytest.approx(30.0) and rows["vbp"][0] == pytest.approx(40.0)
    assert "vctl" not in rows


def test_wiring_worst_tap_in_either_order(tmp_path):
    write_extracted(tmp_path / "dline.spice", "Cx ref vss 50f")
    rows = {name: worst for name, _, worst in wiring.groups(wiring.net_caps(tmp_path / "dline.spice"))}
    assert rows["tap"] == pytest.approx(54.0)
    write_extracted(tmp_path / "dline.spice", "Cx p15 vss 50f")
    rows = {name: worst for name, _, worst in wiring.groups(wiring.net_caps(tmp_path / "dline.spice"))}
    assert rows["tap"] == pytest.approx(70.0)


@pytest.mark.parametrize("extra, message", [("Cbad p1 vss 3x", "bad capacitance"), ("Cbad p1 vss", "two nets")])
def test_wiring_garbled_fails(tmp_path, extra, message):
    write_extracted(tmp_path / "dline.spice", extra)
    with pytest.raises(wiring.WiringError, match=message):
        wiring.net_caps(tmp_path / "dline.spice")


def test_wiring_missing_tap_fails(tmp_path):
    (tmp_path / "dline.spice").write_text("C1 p0 vss 1f\nC2 vbn vss 1f\nC3 vbp vss 1f\nC4 xs1_hn vss 1f\n")
    with pytest.raises(wiring.WiringError, match="no wiring on m0p"):
        wiring.groups(wiring.net_caps(tmp_path / "dline.spice"))


def test_wiring_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "wiring.py"), str(tmp_path / "none.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "none.spice" in result.stderr and result.stdout == ""


def run_magic(tmp_path, cells):
    env = dict(os.environ, LAYOUT_BUILD=str(tmp_path / "build"), LAYOUT_CELLS=" ".join(str(path) for path in cells))
    rc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "layout" / "dline.tcl")],
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, env=env, timeout=300)
    return result.stdout + result.stderr, tmp_path / "build" / "dline_magic.gds"


def project_cells(tmp_path, edit=None):
    paths = []
    for name in ("dline.sp", "dstage.sp", "rbias.sp"):
        text = (ROOT / "cells" / name).read_text()
        if edit and name in edit:
            old, new = edit[name]
            assert old in text
            text = text.replace(old, new)
        path = tmp_path / name
        path.write_text(text)
        paths.append(path)
    return paths


def test_layout_known_answer(tmp_path):
    log, gds = run_magic(tmp_path, project_cells(tmp_path))
    assert gds.is_file(), log[-2000:]
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("dline")
    ports, devices = netlist.flatten(netlist.read_subckts([ROOT / "cells" / name for name in
                                                           ("dline.sp", "dstage.sp", "rbias.sp")]), "dline")
    assert sum(1 for _ in top.each_inst()) == len(devices)
    texts = {shape.text.string for shape in top.shapes(layout.layer(30, 25)).each() if shape.is_text()}
    assert set(ports) <= texts


def test_layout_pmos_off_the_well_fails(tmp_path):
    cells = project_cells(tmp_path, {"dstage.sp": ("xps1 outn inp hn vdda", "xps1 outn inp hn hn")})
    log, gds = run_magic(tmp_path, cells)
    assert not gds.exists()
    assert "pmos body" in log
