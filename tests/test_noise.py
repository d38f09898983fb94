import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import trapezoid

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


def test_window_weight_of_white_current():
    # Integrating white current noise S for a time t gives a charge variance S t / 2.
    duration = 80e-6
    windows = [(0.0, duration)]
    points = noise.window_grid(0.1, 1e9, windows)
    charge = trapezoid(1e-28 * noise.window_weight(points, windows, [1.0]), points)
    assert charge == pytest.approx(1e-28 * duration / 2, rel=0.01)


def test_window_weight_of_three_ramps():
    # Ramp times in the ratio of the levels: the weights of Vn1 - theta Vp3
    # leave nothing at DC.
    theta = 1.2
    windows = noise.ramp_windows([3e-6, 63e-6, 54e-6], 6.35e-6)
    assert windows[1][0] == pytest.approx(9.35e-6)
    assert windows[2][0] == pytest.approx(78.7e-6)
    weights = noise.reading_weights(theta)
    lengths = [3e-6, 3e-6 + 60e-6, 3e-6 + 60e-6 / theta]
    level = noise.window_weight(np.array([0.0, 1.0]), noise.ramp_windows(lengths, 6.35e-6), weights)
    assert level[0] == pytest.approx(0.0, abs=1e-30)
    assert level[1] < 1e-6 * (60e-6) ** 2
    # Far above the inverse of the shortest ramp the windows add in power.
    far = noise.window_weight(np.array([1e9]), windows, weights)
    assert far[0] == pytest.approx(sum(w**2 for w in weights) / (2 * math.pi**2 * 1e18))
    with pytest.raises(ValueError):
        noise.window_weight(np.array([1.0]), windows, weights[:2])
    with pytest.raises(ValueError):
        noise.ramp_windows([3e-6, 0.0, 54e-6], 6.35e-6)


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


def core_runs(transfers, theta, density=1e-14):
    """Core runs at vn1, vp3 and the probe for devices of given (vn1, vp3) transfers."""
    runs = [{"frequency": GRID} for _ in range(3)]
    for index, (to_vn1, to_vp3) in enumerate(transfers):
        name = f"onoise.m.xcore.xm{index + 1}.msky130_fd_pr__nfet_01v8"
        for run, gain in zip(runs, (to_vn1, to_vp3, to_vn1 - theta * to_vp3)):
            run[name] = np.full(GRID.size, density * gain**2)
    return runs


def test_correlation_of_shared_and_own_noise():
    # One device moves Vn1 by 0.07 and Vp3 by 0.5 of a current change; a second
    # moves Vn1 alone.
    vn1, vp3 = 0.5, 0.25
    theta = vn1 / vp3
    shared = (0.07 * vn1, 0.5 * vp3)
    own = (0.02, 0.0)
    frequency, correlation = noise.core_correlation(*core_runs([shared, own], theta), theta)
    assert frequency is GRID or np.array_equal(frequency, GRID)
    assert correlation == pytest.approx(np.full(GRID.size, 0.035 / math.hypot(0.035, 0.02)), rel=1e-9)

    # Opposite signs give a negative coefficient of the same size.
    _, opposite = noise.core_correlation(*core_runs([(0.035, -0.125), own], theta), theta)
    assert opposite == pytest.approx(-correlation, rel=1e-9)

    # A single shared device is fully correlated.
    _, full = noise.core_correlation(*core_runs([shared], theta), theta)
    assert full == pytest.approx(np.ones(GRID.size))


def test_correlation_needs_consistent_runs():
    theta = 2.0
    first, second, probe = core_runs([(0.035, 0.125)], theta)
    with pytest.raises(ValueError, match="no core devices"):
        noise.core_correlation(first, second, {"frequency": GRID, "onoise.m.xmux.xm1.msky130_fd_pr__nfet_01v8": GRID}, theta)
    # A probe quieter than the two nodes allow
    quiet = dict(probe)
    quiet["onoise.m.xcore.xm1.msky130_fd_pr__nfet_01v8"] = probe["onoise.m.xcore.xm1.msky130_fd_pr__nfet_01v8"] * 1e-3
    with pytest.raises(ValueError, match="not possible"):
        noise.core_correlation(first, second, quiet, theta)
    shifted = {name: values[:-1] for name, values in probe.items()}
    with pytest.raises(ValueError, match="another frequency axis"):
        noise.core_correlation(first, second, shifted, theta)
    with pytest.raises(ValueError):
        noise.core_correlation(first, second, probe, 0.0)


def test_core_theta_variance_in_and_out_of_phase():
    theta = 2.0
    first = np.full(GRID.size, 4e-16)
    second = np.full(GRID.size, 1e-16)
    width = 1e9 - 0.1

    # Readings at the same instant: the shared part cancels, and its sign matters.
    together = noise.core_theta_variance(GRID, first, second, np.ones(GRID.size), theta, 0.0)
    assert together == pytest.approx((2e-8 - theta * 1e-8) ** 2 * width, abs=1e-30)
    against = noise.core_theta_variance(GRID, first, second, -np.ones(GRID.size), theta, 0.0)
    assert against == pytest.approx((2e-8 + theta * 1e-8) ** 2 * width, rel=1e-6)
    apart = noise.core_theta_variance(GRID, first, second, np.zeros(GRID.size), theta, 0.0)
    assert apart == pytest.approx((4e-16 + theta**2 * 1e-16) * width, rel=1e-6)

    # The Vp3 reading comes later: the shared part follows cos(2 pi f delay).
    delay = 56e-6
    low, high = 1e3, 1e4
    later = noise.core_theta_variance(GRID, first, second, np.ones(GRID.size), theta, delay, low, high)
    shared = 2 * theta * 2e-8 * 1e-8 * (math.sin(2 * math.pi * high * delay) - math.sin(2 * math.pi * low * delay))
    expected = (4e-16 + theta**2 * 1e-16) * (high - low) - shared / (2 * math.pi * delay)
    assert later == pytest.approx(expected, rel=1e-4)

    # Far above the inverse of the delay nothing is shared.
    far = noise.core_theta_variance(GRID, first, second, np.ones(GRID.size), theta, 1e-3, 1e6, 1e7)
    assert far == pytest.approx((4e-16 + theta**2 * 1e-16) * 9e6, rel=1e-6)


def test_core_theta_variance_rejects_bad_input():
    ones = np.ones(GRID.size)
    with pytest.raises(ValueError):
        noise.core_theta_variance(GRID, ones, ones[:-1], ones, 2.0, 0.0)
    with pytest.raises(ValueError):
        noise.core_theta_variance(GRID, ones, 0 * ones, ones, 2.0, 0.0)
    with pytest.raises(ValueError):
        noise.core_theta_variance(GRID, ones, ones, ones, 2.0, -1e-6)
    with pytest.raises(ValueError):
        noise.core_theta_variance(GRID, ones, ones, ones, 2.0, 0.0, 0.01)


def test_temperature_noise_with_the_core_referred_together():
    vn1, vp3, slope = 0.5, 0.25, -0.012
    readings = {
        "ground": {"comparator": 4e-9},
        "vn1": {"core": 1e-8, "comparator": 4e-9},
        "vp3": {"core": 4e-9, "comparator": 4e-9},
    }
    core_theta = 9e-8
    apart = {name: {block: value for block, value in blocks.items() if block != "core"}
             for name, blocks in readings.items()}
    total, shares = noise.temperature_noise(apart, vn1, vp3, slope, {"core": core_theta})
    _, independent = noise.temperature_noise(readings, vn1, vp3, slope)
    assert shares["core"] == pytest.approx(3e-4 / vp3 / abs(slope))
    assert independent["core"] == pytest.approx(2 * math.sqrt(1e-8 / vn1**2 + 4e-9 / vp3**2) / abs(slope))
    assert shares["comparator"] == pytest.approx(independent["comparator"])
    assert total == pytest.approx(math.hypot(shares["core"], shares["comparator"]))


PERIOD = 140e-6


def test_average_weight_known_points():
    # At DC and at every multiple of 1/Tc the N readings add in phase.
    assert noise.average_weight(np.array([0.0, 1 / PERIOD, 3 / PERIOD]), 16, PERIOD) == pytest.approx(np.ones(3))
    # Half-way between, two readings cancel.
    assert noise.average_weight(0.5 / PERIOD, 2, PERIOD) == pytest.approx(0.0, abs=1e-20)
    # The first null of N = 4 is at 1/(4 Tc).
    assert noise.average_weight(0.25 / PERIOD, 4, PERIOD) == pytest.approx(0.0, abs=1e-20)
    assert noise.average_weight(0.125 / PERIOD, 4, PERIOD) == pytest.approx((math.sin(math.pi / 2) / (4 * math.sin(math.pi / 8))) ** 2)
    with pytest.raises(ValueError):
        noise.average_weight(1.0, 0, PERIOD)
    with pytest.raises(ValueError):
        noise.average_weight(1.0, 4, 0.0)


@pytest.mark.parametrize("count", [4, 16, 64])
def test_white_noise_falls_as_one_over_n(count):
    white = np.full(GRID.size, 3e-16)
    single = noise.band(GRID, white, 1 / PERIOD)
    averaged = noise.averaged_band(GRID, white, 1 / PERIOD, count, PERIOD)
    assert averaged == pytest.approx(single / count, rel=2e-3)


def test_slow_noise_does_not_fall():
    # A spectrum that lies far below 1/(N Tc) is common to the N readings.
    slow = 1e-12 * (GRID / 0.1) ** -4
    single = noise.band(GRID, slow, 0.1)
    assert noise.averaged_band(GRID, slow, 0.1, 16, PERIOD) == pytest.approx(single, rel=1e-3)
    assert noise.averaged_band(GRID, slow, 0.1, 64, PERIOD) == pytest.approx(single, rel=1e-3)


def test_one_reading_is_the_plain_band():
    flicker = 2e-12 / GRID + 1e-17
    assert noise.averaged_band(GRID, flicker, 1 / PERIOD, 1, PERIOD) == pytest.approx(
        noise.band(GRID, flicker, 1 / PERIOD), rel=1e-6)


def test_averaged_band_rejects_bad_spectra():
    with pytest.raises(ValueError):
        noise.averaged_band(GRID, -np.ones(GRID.size), 1.0, 16, PERIOD)
    with pytest.raises(ValueError):
        noise.averaged_band(GRID, np.ones(GRID.size), 0.01, 16, PERIOD)


def test_core_theta_variance_averaged():
    theta = 2.0
    ones = np.ones(GRID.size)
    # White core noise, no shared part: falls as 1/N.
    white = noise.core_theta_variance(GRID, 4e-16 * ones, 1e-16 * ones, 0 * ones, theta, 0.0, 1 / PERIOD, 1e8)
    averaged = noise.core_theta_variance(GRID, 4e-16 * ones, 1e-16 * ones, 0 * ones, theta, 0.0, 1 / PERIOD, 1e8,
                                         count=16, period=PERIOD)
    assert averaged == pytest.approx(white / 16, rel=3e-3)
    # Flicker noise far below 1/(N Tc) stays.
    slow = 1e-12 * (GRID / 0.1) ** -4
    single = noise.core_theta_variance(GRID, slow, slow, 0 * ones, theta, 0.0, 0.1, 1e8)
    kept = noise.core_theta_variance(GRID, slow, slow, 0 * ones, theta, 0.0, 0.1, 1e8, count=64, period=PERIOD)
    assert kept == pytest.approx(single, rel=2e-3)


def test_conversion_period_and_counts():
    # Three ramps of 10, 60 and 50 us, each with 67 cycles of 50 ns and the 3 us delay
    period = noise.conversion_period([10e-6, 60e-6, 50e-6])
    assert period == pytest.approx(120e-6 + 3 * (3.35e-6 + 3e-6))
    with pytest.raises(ValueError):
        noise.conversion_period([10e-6, 60e-6])
    with pytest.raises(ValueError):
        noise.conversion_period([10e-6, -60e-6, 50e-6])
    # 1 mV rms on a ramp of 0.1 uA into 20 pF (5 mV/us) is 0.2 us, four counts.
    assert noise.reading_counts(1e-6, 20e-12, 0.1e-6) == pytest.approx(4.0)
    with pytest.raises(ValueError):
        noise.reading_counts(-1e-6, 20e-12, 0.1e-6)


# Fine leg current noise through the estimator's own path

LEVELS = {"vn1": 0.40, "vp3": 0.34}
TRIP = 0.02
LEG_AMPS = 128e-9
RAMP_FARADS = 18e-12
SLOPE = -6.2e-3


def write_raw(path, vectors):
    """vectors as an ngspice ASCII raw file, frequency first."""
    names = list(vectors)
    points = len(vectors["frequency"])
    lines = ["Title: noise estimator case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.9e}")
        lines += [f"\t{vectors[name][point]:.9e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def bench_folder(folder, leg_density):
    """A noise bench folder whose only sizeable noise is the fine leg's current."""
    grid = np.logspace(-1, 9, 101)
    ramp_late = 0.01 + LEG_AMPS * 6e-6 / RAMP_FARADS
    (folder / "run.log").write_text(
        f"vn1 = {LEVELS['vn1']}\nvp3 = {LEVELS['vp3']}\ntheta_slope = {SLOPE}\n"
        f"ramp_current_na = {LEG_AMPS * 1e9}\nramp_early = 0.01\nramp_late = {ramp_late}\ntrip_ground = {TRIP}\n")
    write_raw(folder / "noise.ramp", {"frequency": grid, "onoise_spectrum": leg_density(grid)})
    quiet = np.full(grid.size, 1e-30)
    for reading in noise.READINGS:
        write_raw(folder / f"noise.{reading}", {
            "frequency": grid,
            "onoise.m.xcore.xm1.msky130_fd_pr__nfet_01v8": quiet,
            "onoise.m.xcomparator.xm2.msky130_fd_pr__pfet_01v8_lvt": quiet,
            "onoise_spectrum": 2 * quiet,
            "inoise_spectrum": 2 * quiet / 100,
        })
    theta = LEVELS["vn1"] / LEVELS["vp3"]
    for name, gain in (("core_vn1", 0.5), ("core_vp3", 0.5), ("theta", 0.5 - theta * 0.5)):
        write_raw(folder / f"noise.{name}", {
            "frequency": grid,
            "onoise.m.xcore.xm1.msky130_fd_pr__nfet_01v8": quiet * gain**2,
            "onoise_spectrum": quiet * gain**2,
        })
    return theta


def ramp_times():
    """Ramp time of each reading, ground first."""
    return {name: RAMP_FARADS * (level + TRIP) / LEG_AMPS for name, level in (("ground", 0.0), *LEVELS.items())}


def reset_variance(theta, temperature=27.0):
    return noise.BOLTZMANN * (temperature + 273.15) / RAMP_FARADS * (1 + theta**2 + (1 - theta) ** 2)


def test_white_leg_noise_keeps_every_window(tmp_path):
    # White current noise in disjoint windows is independent at every
    # frequency, so each reading keeps S t / 2 of charge.
    density = 2.5e-25
    theta = bench_folder(tmp_path, lambda grid: np.full(grid.size, density))
    _, shares, _, figures = noise.summarise(tmp_path, "run.log", 27.0)

    time = ramp_times()
    charge = density / 2 * (time["vn1"] + theta**2 * time["vp3"] + (1 - theta) ** 2 * time["ground"])
    variance = charge / RAMP_FARADS**2 + reset_variance(theta)
    expected = math.sqrt(variance) / LEVELS["vp3"] / abs(SLOPE)
    assert shares["ramp"] == pytest.approx(expected, rel=0.01)

    # N conversions back to back are independent too.
    assert figures["quiet_ramp_c"] == pytest.approx(expected / math.sqrt(noise.QUIET_COUNT), rel=0.01)

    # So is one reading from the next: each code keeps its whole window.
    for name, length in time.items():
        variance = density / 2 * length / RAMP_FARADS**2 + noise.BOLTZMANN * 300.15 / RAMP_FARADS
        counts = math.sqrt(variance) * RAMP_FARADS / LEG_AMPS / noise.CLOCK_S
        assert figures[f"reading_noise_{name}_counts"] == pytest.approx(counts, rel=0.01)


def test_constant_relative_leg_noise_cancels(tmp_path):
    # A leg current that drifts far slower than a conversion scales all three
    # ramps alike, and Theta does not move: only the reset kT/C is left.
    theta = bench_folder(tmp_path, lambda grid: 1e-19 * (grid / 0.1) ** -4)
    _, shares, _, _ = noise.summarise(tmp_path, "run.log", 27.0)
    alone = math.sqrt(reset_variance(theta)) / LEVELS["vp3"] / abs(SLOPE)
    assert shares["ramp"] == pytest.approx(alone, rel=1e-3)

    # The Vn1 ramp by itself sees ten times more of this drift than the reset noise.
    drift = noise.read_raw(tmp_path / "noise.ramp")
    single = noise.leg_variance(drift, RAMP_FARADS, [(0.0, ramp_times()["vn1"])], [1.0])
    assert single > 10 * reset_variance(theta)
