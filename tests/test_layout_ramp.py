import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import gdstk
import pytest

from zapthermo import layout_parts, layout_ramp

ROOT = Path(__file__).parent.parent
NETLIST = ROOT / "circuit" / "zapthermo_ramp.spice"
BENCH = ROOT / "benches" / "ramp_linearity.sp"


def devices():
    return layout_parts.read_netlist(NETLIST, "zapthermo_ramp")


def shapes(canvas, layer):
    number, datatype = layout_parts.LAYERS[layer]
    return [polygon.bounding_box() for polygon in canvas.cell.polygons
            if (polygon.layer, polygon.datatype) == (number, datatype)]


# the ramp itself
def test_ramp_is_drawn_whole():
    netlist = devices()
    assert len(netlist) == 25
    canvas = layout_ramp.draw(netlist)
    (x0, y0), (x1, y1) = canvas.cell.bounding_box()
    assert 1e4 < (x1 - x0) * (y1 - y0) <= 18_000


def test_units_and_dummies_on_capm():
    canvas = layout_ramp.draw(devices())
    sizes = sorted(round(x1 - x0, 3) * round(y1 - y0, 3) for (x0, y0), (x1, y1) in shapes(canvas, "capm"))
    units = [size for size in sizes if size == 900.0]
    assert len(units) == 10
    # every dummy strip is 2 um across
    strips = [((x0, y0), (x1, y1)) for (x0, y0), (x1, y1) in shapes(canvas, "capm")
              if round(x1 - x0, 3) * round(y1 - y0, 3) != 900.0]
    assert strips and all(min(x1 - x0, y1 - y0) == pytest.approx(2.0) for (x0, y0), (x1, y1) in strips)


def test_ramp_missing_device_fails():
    netlist = devices()
    del netlist["xcap3"]
    with pytest.raises(ValueError, match="xcap3"):
        layout_ramp.draw(netlist)


def test_ramp_extra_device_fails():
    netlist = devices()
    netlist["xspare"] = netlist["xfast_steer"]
    with pytest.raises(ValueError, match="xspare"):
        layout_ramp.draw(netlist)


@pytest.mark.parametrize("change", [
    {"width": 20.0},
    {"top": "vss", "bottom": "ramp"},
    {"bottom": "vdd"},
])
def test_unit_that_differs_fails(change):
    netlist = devices()
    netlist["xcap7"] = dataclasses.replace(netlist["xcap7"], **change)
    with pytest.raises(ValueError, match="MIM units differ"):
        layout_ramp.draw(netlist)


def test_fine_mirror_halves_not_in_series_fail():
    netlist = devices()
    netlist["xfine_mirror_2"] = dataclasses.replace(netlist["xfine_mirror_2"], source="vdd")
    with pytest.raises(ValueError, match="xfine_mirror_1 and xfine_mirror_2"):
        layout_ramp.draw(netlist)


def test_switch_off_the_ramp_fails():
    netlist = devices()
    netlist["xreset"] = dataclasses.replace(netlist["xreset"], drain="fast_leg")
    with pytest.raises(ValueError, match="ramp"):
        layout_ramp.draw(netlist)


# the bench's straight-line fit on signals of known bow
def fit(tmp_path, expression):
    """Runs the bench's window and fit on a behavioural ramp; returns the figure, or None if none was printed."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed")
    text = BENCH.read_text()
    start = text.index("* window from")
    end = text.index("print ramp_nonlinearity_mv") + len("print ramp_nonlinearity_mv")
    deck = tmp_path / "fit.sp"
    deck.write_text(f"* fit test\nbramp ramp 0 v = {expression}\nrload ramp 0 1meg\nvdd vdd 0 1.8\n"
                    f".save v(ramp) v(vdd)\n.control\nset num_threads=1\ntran 0.5u 140u 0 0.5u\n"
                    f"{text[start:end]}\n.endc\n.end\n")
    result = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True, timeout=60)
    found = re.findall(r"^ramp_nonlinearity_mv\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    return float(found[-1]) if found else None


@pytest.mark.parametrize("bow", [2e6, -2e6])
def test_fit_of_a_parabola(tmp_path, bow):
    # v = s t + c t^2 leaves c T^2 / 6 at the ends of a window of length T after the best line
    slope = 6.6e3
    value = fit(tmp_path, f"{slope}*time + {bow}*time*time")
    times = [(-slope + (slope ** 2 + 4 * bow * level) ** 0.5) / (2 * bow) for level in (0.05, 0.65)]
    expected = 1000 * abs(bow) * (times[1] - times[0]) ** 2 / 6
    assert value == pytest.approx(expected, rel=0.05)


def test_fit_of_a_straight_ramp(tmp_path):
    assert fit(tmp_path, "6.6e3*time") < 1e-3


def test_ramp_that_stops_short_fails(tmp_path):
    assert fit(tmp_path, "3e3*time") is None
