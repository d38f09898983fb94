import dataclasses
import os
import re
import subprocess
from pathlib import Path

import pytest

from zapthermo import layout_comparator, layout_parts

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
NETLIST = ROOT / "circuit" / "zapthermo_comparator.spice"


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


# the block's bench on an ideal comparator
def run_bench(tmp_path, offset_low, offset_high):
    title, body = (ROOT / "benches" / "comparator_block.sp").read_text().split("\n", 1)
    header = (f".param vdd=1.8 offset_low={offset_low} offset_high={offset_high}\n"
              f".include {CASES / 'comparator_block_ideal.spice'}\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "bench.sp").write_text(f"{title}\n{header}{body}")
    run = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    log = run.stdout + run.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+_mv)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)}


@pytest.mark.parametrize("offset_low, offset_high", [(0.040, 0.042), (0.042, 0.040)])
def test_bench_offsets_known(tmp_path, offset_low, offset_high):
    figures = run_bench(tmp_path, offset_low, offset_high)
    assert figures["offset_0v_mv"] == pytest.approx(1000 * offset_low, abs=0.02)
    assert figures["offset_500mv_mv"] == pytest.approx(1000 * offset_high, abs=0.02)
    assert figures["offset_difference_mv"] == pytest.approx(2.0, abs=0.02)


def test_bench_without_second_trip_prints_no_difference(tmp_path):
    figures = run_bench(tmp_path, 0.040, 0.2)
    assert "offset_difference_mv" not in figures
