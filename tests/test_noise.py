import math
from pathlib import Path

import numpy as np
import pytest

from zapthermo import noise

CASES = Path(__file__).parent / "cases"
GRID = np.logspace(-1, 9, 201)


def test_band_white_and_flicker():
    white = np.full(GRID.size, 2e-16)
    assert noise.band(GRID, white, 1.0, 1e6) == pytest.approx(2e-16 * (1e6 - 1), rel=2e-3)
    flicker = 3e-12 / GRID
    assert noise.band(GRID, flicker, 0.1, 1e9) == pytest.approx(3e-12 * math.log(1e10), rel=1e-9)
    assert noise.band(GRID, flicker, 1e3, 1e9) == pytest.approx(3e-12 * math.log(1e6), rel=1e-9)


def test_band_rejects_bad_spectra():
    with pytest.raises(ValueError):
        noise.band(GRID[::-1], np.ones(GRID.size), 1, 10)
    with pytest.raises(ValueError):
        noise.band(GRID, -np.ones(GRID.size), 1, 10)
    with pytest.raises(ValueError):
        noise.band(GRID, np.ones(GRID.size), 0.01, 10)


def test_ramp_weight_of_white_current():
    # Integrating white current noise S for a time t gives a charge variance S t / 2.
    duration = 80e-6
    density = np.full(GRID.size, 1e-28)
    charge = noise.band(GRID, density * noise.ramp_weight(GRID, duration), 0.1, 1e9)
    assert charge == pytest.approx(1e-28 * duration / 2, rel=0.02)


def test_blocks_from_device_names():
    assert noise.block_of("m.xcore.xm12.msky130_fd_pr__nfet_01v8_lvt") == "core"
    assert noise.block_of("m.xmux.xdriver.x1.msky130_fd_pr__pfet_01v8_hvt") == "mux"
    assert noise.block_of("m.xcomparator.xm3.msky130_fd_pr__pfet_01v8_lvt") == "comparator"
    assert noise.block_of("rsource") == "bench"


def test_core_noise_starts_at_the_observation_time():
    vectors = {
        "frequency": GRID,
        "onoise.m.xcore.xm1.msky130_fd_pr__nfet_01v8": 1e-12 / GRID,
        "onoise.m.xcore.xm1.msky130_fd_pr__nfet_01v8.1overf": 1e-12 / GRID,
        "onoise.m.xcomparator.xm2.msky130_fd_pr__pfet_01v8_lvt": 1e-12 / GRID,
        "onoise_spectrum": 2e-12 / GRID,
    }
    variance = noise.reading_variance(vectors, gain=10.0)
    assert variance["core"] == pytest.approx(1e-14 * math.log(1e9 / 0.1), rel=1e-6)
    assert variance["comparator"] == pytest.approx(1e-14 * math.log(1e9 * noise.CONVERSION_S), rel=1e-6)
    assert set(variance) == {"core", "comparator"}


def test_temperature_noise_by_hand():
    vn1, vp3, slope = 0.5, 0.25, -0.012
    theta = vn1 / vp3
    readings = {
        "ground": {"comparator": 4e-9},
        "vn1": {"core": 1e-8, "comparator": 4e-9},
        "vp3": {"core": 4e-9, "comparator": 4e-9},
    }
    total, shares = noise.temperature_noise(readings, vn1, vp3, slope)
    core = theta * math.sqrt(1e-8 / vn1**2 + 4e-9 / vp3**2) / abs(slope)
    comparator = theta * math.sqrt(4e-9 / vn1**2 + 4e-9 / vp3**2 + 4e-9 * (1 / vn1 - 1 / vp3) ** 2) / abs(slope)
    assert shares["core"] == pytest.approx(core)
    assert shares["comparator"] == pytest.approx(comparator)
    assert total == pytest.approx(math.hypot(core, comparator))

    # Unequal core noise in both orders: the Vp3 reading weighs four times as much.
    swapped = {"ground": {}, "vn1": {"core": 4e-9}, "vp3": {"core": 1e-8}}
    total_swapped, _ = noise.temperature_noise(swapped, vn1, vp3, slope)
    straight = {"ground": {}, "vn1": {"core": 1e-8}, "vp3": {"core": 4e-9}}
    total_straight, _ = noise.temperature_noise(straight, vn1, vp3, slope)
    assert total_swapped > total_straight
    assert total_swapped == pytest.approx(theta * math.sqrt(4e-9 / vn1**2 + 1e-8 / vp3**2) / abs(slope))


def test_temperature_noise_needs_a_slope():
    with pytest.raises(ValueError):
        noise.temperature_noise({"ground": {}, "vn1": {}, "vp3": {}}, 0.5, 0.25, 0.0)


def test_read_raw_case():
    vectors = noise.read_raw(CASES / "noise_two_devices_raw.txt")
    assert list(vectors["frequency"]) == [1.0, 10.0, 100.0]
    frequency, groups = noise.contributions(vectors)
    assert groups["core"][1] == pytest.approx(4e-13)
    assert groups["comparator"][2] == pytest.approx(1e-14)


def test_read_raw_garbled(tmp_path):
    text = (CASES / "noise_two_devices_raw.txt").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: text.rindex("1.000000e-14")])
    with pytest.raises(ValueError):
        noise.read_raw(cut)
    plain = tmp_path / "plain.raw"
    plain.write_text("frequency onoise\n1 2\n")
    with pytest.raises(ValueError):
        noise.read_raw(plain)
    with pytest.raises(FileNotFoundError):
        noise.read_raw(tmp_path / "missing.raw")


def test_summary_needs_every_figure(tmp_path):
    (tmp_path / "run.log").write_text("vn1 = 0.45\nvp3 = 0.3\n")
    with pytest.raises(ValueError, match="printed no"):
        noise.summarise(tmp_path, "run.log", 27.0)


def test_gain_from_the_lowest_frequency():
    vectors = {"onoise_spectrum": np.array([4e-10, 1e-12]), "inoise_spectrum": np.array([1e-12, 1e-12])}
    assert noise.low_frequency_gain(vectors) == pytest.approx(20.0)
    vectors["inoise_spectrum"] = np.array([0.0, 1e-12])
    with pytest.raises(ValueError):
        noise.low_frequency_gain(vectors)
