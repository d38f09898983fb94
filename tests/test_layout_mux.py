import dataclasses
from pathlib import Path

import pytest

from zapthermo import layout_mux, layout_parts

NETLIST = Path(__file__).parent.parent / "circuit" / "zapthermo_mux.spice"


@pytest.fixture
def devices():
    return layout_parts.read_netlist(NETLIST, "zapthermo_mux")


def test_mux_is_drawn_whole(devices):
    assert len(devices) == 6
    canvas = layout_mux.draw(devices)
    (x0, y0), (x1, y1) = canvas.cell.bounding_box()
    assert 50 < (x1 - x0) * (y1 - y0) <= 160
    labels = sorted(label.text for label in canvas.cell.labels)
    assert labels == sorted(layout_mux.PORTS)


def test_mux_missing_device_fails(devices):
    del devices["xgnd"]
    with pytest.raises(ValueError, match="xgnd"):
        layout_mux.draw(devices)


def test_mux_extra_device_fails(devices):
    devices["xspare"] = devices["xvn1"]
    with pytest.raises(ValueError, match="xspare"):
        layout_mux.draw(devices)


# switches
@pytest.mark.parametrize("name", ["xvp3", "xgnd"])
def test_mux_switch_of_another_size_fails(devices, name):
    devices[name] = dataclasses.replace(devices[name], width=0.84)
    with pytest.raises(ValueError, match=f"{name} differs"):
        layout_mux.draw(devices)


def test_mux_lvt_switch_fails(devices):
    devices["xgnd"] = dataclasses.replace(devices["xgnd"], lvt=True)
    with pytest.raises(ValueError, match="xgnd differs"):
        layout_mux.draw(devices)


@pytest.mark.parametrize("name", ["xvn1", "xvp3", "xgnd"])
def test_mux_switch_off_the_shared_drain_fails(devices, name):
    devices[name] = dataclasses.replace(devices[name], drain="elsewhere")
    with pytest.raises(ValueError, match="one drain"):
        layout_mux.draw(devices)


def test_mux_driver_on_another_net_fails(devices):
    driver = devices["xvp3_drive"]
    devices["xvp3_drive"] = dataclasses.replace(driver, nets=driver.nets[:-1] + ["spare_gate"])
    with pytest.raises(ValueError, match="drivers"):
        layout_mux.draw(devices)
