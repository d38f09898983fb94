import dataclasses
from pathlib import Path

import pytest

from zapthermo import layout_comparator, layout_parts

NETLIST = Path(__file__).parent.parent / "circuit" / "zapthermo_comparator.spice"


@pytest.fixture
def devices():
    return layout_parts.read_netlist(NETLIST, layout_comparator.CELL)


def drawn_labels(canvas):
    return sorted(label.text for label in canvas.cell.labels)


def test_comparator_is_drawn_whole(devices):
    assert len(devices) == 34
    canvas = layout_comparator.draw(devices)
    (x0, y0), (x1, y1) = canvas.cell.bounding_box()
    assert 3_000 < (x1 - x0) * (y1 - y0) < 7_000
    assert drawn_labels(canvas) == sorted(layout_comparator.PORTS)


def test_missing_device_fails(devices):
    del devices["xvin_3"]
    with pytest.raises(ValueError, match="xvin_3"):
        layout_comparator.draw(devices)


def test_extra_device_fails(devices):
    devices["xspare"] = devices["xtail_1"]
    with pytest.raises(ValueError, match="xspare"):
        layout_comparator.draw(devices)


# matched groups
@pytest.mark.parametrize("name", ["xramp_5", "xvin_1"])
def test_pair_unit_of_another_length_fails(devices, name):
    devices[name] = dataclasses.replace(devices[name], length=4.0)
    with pytest.raises(ValueError, match=f"input pair: {name}"):
        layout_comparator.draw(devices)


def test_pair_unit_on_other_drain_fails(devices):
    devices["xramp_3"] = dataclasses.replace(devices["xramp_3"], drain="fold_vin")
    with pytest.raises(ValueError, match="ramp units"):
        layout_comparator.draw(devices)


def test_pair_well_on_vdd_fails(devices):
    devices["xvin_2"] = dataclasses.replace(devices["xvin_2"], body="vdd")
    with pytest.raises(ValueError, match="xvin_2 has its body on vdd"):
        layout_comparator.draw(devices)


@pytest.mark.parametrize("name, other", [("xsink_ramp_2", "xsink_vin_1"), ("xmirror_out", "xmirror_diode"),
                                         ("xcascode_ramp", "xcascode_vin")])
def test_matched_device_of_another_width_fails(devices, name, other):
    devices[name] = dataclasses.replace(devices[name], width=devices[name].width * 2)
    with pytest.raises(ValueError, match=f"{name} differs in size or type from {other}"):
        layout_comparator.draw(devices)


def test_lvt_mirror_half_fails(devices):
    devices["xmirror_diode"] = dataclasses.replace(devices["xmirror_diode"], lvt=False)
    with pytest.raises(ValueError, match="xmirror_out differs"):
        layout_comparator.draw(devices)


def test_output_buffer_not_a_kit_cell_fails(devices):
    devices["xoutput"] = devices["xsecond_1"]
    with pytest.raises(ValueError, match="xoutput is not a kit cell"):
        layout_comparator.draw(devices)
