import dataclasses
from pathlib import Path

import pytest

from zapthermo import layout_core, layout_parts

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def write(tmp_path, body):
    path = tmp_path / "core.spice"
    path.write_text(f"* test\n.subckt small a b c\n{body}\n.ends small\n")
    return path


# known netlist
def test_devices_and_nets():
    devices = layout_parts.read_netlist(CASES / "layout_netlist.spice", "small")
    assert sorted(devices) == ["xdivider", "xload", "xunit"]
    unit = devices["xunit"]
    assert (unit.drain, unit.gate, unit.source, unit.body) == ("out", "bias", "vss", "vss")
    assert (unit.kind, unit.lvt, unit.width, unit.length) == ("n", False, 160.0, 4.0)
    divider = devices["xdivider"]
    assert (divider.drain, divider.source) == ("out", "mid")
    assert (divider.kind, divider.lvt, divider.width, divider.length) == ("n", True, 2.8, 20.0)


def test_continuation_line():
    load = layout_parts.read_netlist(CASES / "layout_netlist.spice", "small")["xload"]
    assert (load.kind, load.lvt, load.width, load.length) == ("p", True, 8.0, 2.0)
    assert (load.drain, load.gate, load.source, load.body) == ("out", "out", "vdd", "vdd")


def test_other_cell_only():
    devices = layout_parts.read_netlist(CASES / "layout_netlist.spice", "other")
    assert list(devices) == ["xother"]


def test_capacitor_and_kit_cell(tmp_path):
    devices = layout_parts.read_netlist(write(tmp_path, "xcap a b sky130_fd_pr__cap_mim_m3_1 w=30 l=20\n"
                                                        "xdrive a b b c c d sky130_fd_sc_hd__buf_1"), "small")
    assert devices["xcap"] == layout_parts.Capacitor("xcap", "a", "b", 30.0, 20.0)
    assert devices["xdrive"] == layout_parts.KitCell("xdrive", ["a", "b", "b", "c", "c", "d"], "sky130_fd_sc_hd__buf_1")


# garbled input
def test_garbled_width_fails():
    with pytest.raises(ValueError, match="not a number"):
        layout_parts.read_netlist(CASES / "layout_netlist_garbled.spice", "small")


def test_missing_file_fails():
    with pytest.raises(OSError):
        layout_parts.read_netlist(CASES / "layout_no_such_netlist.spice", "small")


def test_missing_cell_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        layout_parts.read_netlist(CASES / "layout_netlist.spice", "nocell")


@pytest.mark.parametrize("body, message", [
    ("x1 a b c c sky130_fd_pr__nfet_01v8 l=4 nf=1", "no positive w"),
    ("x1 a b c c sky130_fd_pr__nfet_01v8 w=0 l=4", "no positive w"),
    ("x1 a b c c nokit_nfet w=1 l=4", "unknown model"),
    ("x1 a b c c sky130_fd_pr__nfet_01v8 w=1 l=4 m=2", "repeat the instance"),
    ("x1 a b c c sky130_fd_pr__nfet_01v8 w=1 l=4 nf=2", "nf="),
    ("x1 a b c c sky130_fd_pr__nfet_01v8 w=1 l", "unreadable parameter"),
    ("cwire a c 30f", "not a drawn device"),
    ("x1 a b c sky130_fd_pr__nfet_01v8 w=1 l=4", "not a drawn device"),
    ("xcap a b sky130_fd_pr__cap_mim_m3_1 w=30", "no positive l"),
    ("x1 a b c c sky130_fd_pr__nfet_01v8 w=1 l=4\nx1 a b c c sky130_fd_pr__nfet_01v8 w=1 l=4", "twice"),
])
def test_bad_lines_fail(tmp_path, body, message):
    with pytest.raises(ValueError, match=message):
        layout_parts.read_netlist(write(tmp_path, body), "small")


def test_empty_cell_fails(tmp_path):
    with pytest.raises(ValueError, match="no device"):
        layout_parts.read_netlist(write(tmp_path, "* nothing here"), "small")


# lanes
@pytest.mark.parametrize("spans", [
    [(0.0, 5.0, "a"), (5.8, 9.0, "b"), (2.0, 7.0, "c")],
    [(5.8, 9.0, "b"), (2.0, 7.0, "c"), (0.0, 5.0, "a")],
])
def test_pack_shares_a_lane(spans):
    assert layout_parts.pack(spans) == [("a", "b"), ("c",)]


@pytest.mark.parametrize("spans", [
    [(0.0, 5.0, "a"), (5.6, 9.0, "b")],
    [(5.6, 9.0, "b"), (0.0, 5.0, "a")],
])
def test_pack_keeps_close_ends_apart(spans):
    assert layout_parts.pack(spans) == [("a",), ("b",)]


def test_overlapping_tracks_in_one_lane_fail():
    wiring = layout_parts.Wiring(layout_parts.Canvas("lanes"))
    for net, stops in (("a", (0.0, 5.0)), ("b", (4.0, 9.0))):
        wiring.track(net, 1.0)
        wiring.tracks[(net, 1.0)].extend(stops)
    with pytest.raises(ValueError, match="overlap"):
        wiring.draw()


def test_net_in_two_lanes_fails():
    with pytest.raises(ValueError, match="two lanes"):
        layout_parts.Band(layout_parts.Wiring(None), 0.0, ["a", ("b", "a")], [], 1.0)


# the core itself
def test_core_is_drawn_whole():
    devices = layout_parts.read_netlist(ROOT / "circuit" / "zapthermo_core.spice", "zapthermo_core")
    assert len(devices) == 61
    canvas = layout_core.draw(devices)
    (x0, y0), (x1, y1) = canvas.cell.bounding_box()
    assert 1e4 < (x1 - x0) * (y1 - y0) <= 15_498


def test_core_missing_device_fails():
    devices = layout_parts.read_netlist(ROOT / "circuit" / "zapthermo_core.spice", "zapthermo_core")
    del devices["xpair_unit"]
    with pytest.raises(ValueError, match="xpair_unit"):
        layout_core.draw(devices)


def test_core_extra_device_fails():
    devices = layout_parts.read_netlist(ROOT / "circuit" / "zapthermo_core.spice", "zapthermo_core")
    devices["xspare"] = devices["xvn1"]
    with pytest.raises(ValueError, match="xspare"):
        layout_core.draw(devices)


def test_core_unit_halves_not_in_series_fail():
    devices = layout_parts.read_netlist(ROOT / "circuit" / "zapthermo_core.spice", "zapthermo_core")
    devices["xtriode_b"] = dataclasses.replace(devices["xtriode_b"], drain="elsewhere")
    with pytest.raises(ValueError, match="xtriode_a and xtriode_b"):
        layout_core.draw(devices)


def test_core_vn1_not_a_diode_fails():
    devices = layout_parts.read_netlist(ROOT / "circuit" / "zapthermo_core.spice", "zapthermo_core")
    devices["xvn1"] = dataclasses.replace(devices["xvn1"], gate="vp3")
    with pytest.raises(ValueError, match="xvn1"):
        layout_core.draw(devices)
