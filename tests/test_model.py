from pathlib import Path

import numpy as np
import pytest

from zapthermo import kit, model, trim

CASES = Path(__file__).parent / "cases"
TEMPERATURES = np.arange(-20.0, 85.5, 0.5)
LOW, HIGH = model.TRIM_TEMPERATURES_C
FINE_SLOPE = 120e-9 / 18e-12


def ptat_pair(a, b, temperatures=TEMPERATURES):
    """Vn1 and Vp3 whose Theta x is exactly a + b x."""
    x = model.scaled_temperature(temperatures)
    vp3 = 0.3 * x
    return (a + b * x) / x * vp3, vp3


def reading_pair(error_c, a=1.6, b=-0.1):
    """Vn1 and Vp3 that read back as T + error_c(T) after a trim at the stated points."""
    x_read = model.scaled_temperature(TEMPERATURES + error_c(TEMPERATURES))
    vp3 = 0.3 * model.scaled_temperature(TEMPERATURES)
    return (a / x_read + b) * vp3, vp3


# continuous trim
def test_exact_line_gives_zero_curvature():
    vn1, vp3 = ptat_pair(1.6, -0.1)
    assert model.curvature_error(TEMPERATURES, vn1, vp3) == pytest.approx(0.0, abs=1e-9)


def test_parabola_gives_its_peak():
    # k (T - T1)(T - T2) peaks midway between the trim points at k (T2 - T1)^2 / 4.
    for k in (1e-3, -1e-3):
        vn1, vp3 = reading_pair(lambda t: k * (t - LOW) * (t - HIGH))
        assert model.curvature_error(TEMPERATURES, vn1, vp3) == pytest.approx(1.40625, rel=1e-6)


def test_largest_error_at_either_end():
    for shape in (lambda t: 2e-5 * (t - LOW) * (t - HIGH) * (t - 200.0),
                  lambda t: 2e-5 * (t - LOW) * (t - HIGH) * (t + 150.0)):
        vn1, vp3 = reading_pair(shape)
        expected = np.max(np.abs(shape(TEMPERATURES)))
        assert model.curvature_error(TEMPERATURES, vn1, vp3) == pytest.approx(expected, rel=1e-6)


def test_swapped_trim_points_are_caught():
    # Both temperatures swapped together are still one trim; only a swapped pair is wrong.
    vn1, vp3 = ptat_pair(1.6, -0.1)
    swapped = model.trim_errors(TEMPERATURES, vn1 / vp3, (HIGH, LOW))
    assert np.max(np.abs(swapped)) == pytest.approx(0.0, abs=1e-9)
    theta = np.interp(model.TRIM_TEMPERATURES_C, TEMPERATURES, vn1 / vp3)
    a, b = model.fit_trim(theta[::-1])
    assert abs(model.temperature_c(theta[0], a, b) - LOW) > 10


# quantizer
def test_code_counts_whole_clock_periods():
    period = 1 / model.CLOCK_HZ
    assert model.sequencer_code(100.5 * period, 4095) == 102
    assert model.sequencer_code(101.5 * period, 4095) == 103
    assert model.sequencer_code(0.3 * period, 4095) == 2
    assert model.sequencer_code(-0.5 * period, 4095) == 1
    assert model.sequencer_code(-1.5 * period, 4095) == 0


def test_code_saturates_at_the_limit():
    period = 1 / model.CLOCK_HZ
    assert model.sequencer_code(5000 * period, model.FINE.limit) == 4095
    assert model.sequencer_code(600 * period, model.FAST.limit) == 511
    assert model.sequencer_code(400.5 * period, model.FAST.limit) == 402


def test_conversion_known_codes():
    # At 10 mV/us the offset and delay take 100 cycles, and the phase adds a quarter
    slope = 1e4
    d0, dn, dp = model.conversion(0.4505, 0.3012, slope, model.FINE, phase=0.25)
    assert (int(d0), int(dn), int(dp)) == (102, 1003, 704)
    assert model.theta_from_codes(d0, dn, dp) == pytest.approx(901 / 602)


def test_theta_needs_dp_above_d0():
    with pytest.raises(ValueError):
        model.theta_from_codes(100, 900, 100)
    with pytest.raises(ValueError):
        model.theta_from_codes([100, 120], [900, 900], [800, 110])


def test_ramp_slope():
    assert model.ramp_slope(120e-9, 18e-12) == pytest.approx(6666.67, rel=1e-5)
    with pytest.raises(ValueError):
        model.ramp_slope(0.0, 18e-12)
    with pytest.raises(ValueError):
        model.ramp_slope(120e-9, -1.0)


# quantized trim
def test_trim_points_read_back_exactly():
    vn1, vp3 = reading_pair(lambda t: 1e-3 * (t - LOW) * (t - HIGH))
    errors, _ = model.quantized_trim_errors(TEMPERATURES, vn1, vp3, FINE_SLOPE, model.FINE, 0.3)
    for point in model.TRIM_TEMPERATURES_C:
        assert errors[TEMPERATURES == point][0] == pytest.approx(0.0, abs=1e-9)
    assert np.max(np.abs(errors)) > 0.5


def test_quantized_error_of_an_exact_line():
    # Dp - D0 of 760 gives 0.39 C, half or twice the LSB 0.11 C or 1.01 C
    vn1, vp3 = ptat_pair(1.6, -0.1)
    error, phase, span = model.worst_quantized_error(TEMPERATURES, vn1, vp3, FINE_SLOPE, model.FINE)
    assert 0.25 < error < 0.6
    assert 0.0 <= phase < 1.0
    expected = vp3[0] / FINE_SLOPE * model.CLOCK_HZ
    assert abs(span - expected) <= 1


def test_quantized_error_follows_the_lsb():
    vn1, vp3 = ptat_pair(1.6, -0.1)
    fine, _, fine_span = model.worst_quantized_error(TEMPERATURES, vn1, vp3, FINE_SLOPE, model.FINE)
    fast, _, fast_span = model.worst_quantized_error(TEMPERATURES, vn1, vp3, 8 * FINE_SLOPE, model.FAST)
    assert abs(fine_span - 8 * fast_span) <= 8
    assert 4 < fast / fine < 16


def test_worst_phase_is_the_largest():
    vn1, vp3 = ptat_pair(1.6, -0.1)
    each = []
    for phase in np.arange(model.GRID_PHASES) / model.GRID_PHASES:
        errors, _ = model.quantized_trim_errors(TEMPERATURES, vn1, vp3, FINE_SLOPE, model.FINE, phase)
        each.append(np.max(np.abs(errors)))
    error, phase, _ = model.worst_quantized_error(TEMPERATURES, vn1, vp3, FINE_SLOPE, model.FINE)
    assert error == pytest.approx(max(each))
    assert each[int(round(phase * model.GRID_PHASES))] == pytest.approx(error)
    assert min(each) < max(each)


def test_sweep_must_cover_the_range():
    narrow = TEMPERATURES[TEMPERATURES <= 80]
    vn1, vp3 = ptat_pair(1.6, -0.1, narrow)
    with pytest.raises(ValueError):
        model.quantized_trim_errors(narrow, vn1, vp3, FINE_SLOPE, model.FINE)
    with pytest.raises(ValueError):
        model.curvature_error(narrow, vn1, vp3)


def test_bad_values_fail():
    vn1, vp3 = ptat_pair(1.6, -0.1)
    broken = vp3.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        model.quantized_trim_errors(TEMPERATURES, vn1, broken, FINE_SLOPE, model.FINE)
    with pytest.raises(ValueError):
        model.quantized_trim_errors(TEMPERATURES, vn1[:-1], vp3, FINE_SLOPE, model.FINE)
    with pytest.raises(ValueError):
        model.quantized_trim_errors(TEMPERATURES[::-1], vn1, vp3, FINE_SLOPE, model.FINE)


# sweep tables
def test_sweep_tables_known_values():
    result = trim.read_sweep(CASES / "trim_sweep", 18e-12)
    assert result.temp_c[0] == -20 and result.temp_c[-1] == 85 and result.temp_c.size == 106
    index = int(np.flatnonzero(result.temp_c == 27)[0])
    assert result.vp3[index] == pytest.approx(0.3 * 300.15 / 300)
    assert result.fine_current[index] == pytest.approx(120e-9)
    assert result.fast_current[index] == pytest.approx(960e-9)
    assert result.reference_current[index] == pytest.approx(1e-6)


def test_sweep_figures_from_tables():
    found, _ = trim.figures(trim.read_sweep(CASES / "trim_sweep", 18e-12), "tt")
    assert found["curvature_c"] == pytest.approx(0.0, abs=1e-9)
    assert 0.15 < found["error_c"] < 0.6
    assert found["error_fast_c"] > found["error_c"]
    assert abs(found["dp_span_min"] - 0.3 * 253.15 / 300 / FINE_SLOPE * model.CLOCK_HZ) <= 1
    assert abs(found["dp_span_fast_min"] - 0.3 * 253.15 / 300 / (8 * FINE_SLOPE) * model.CLOCK_HZ) <= 1
    assert found["vp3_27c_mv"] == pytest.approx(300.15)
    # A straight sweep: the sums halve the staircase, and the bow term alone is left beside it.
    assert found["quiet_error_plain_c"] < 0.75 * found["error_c"]
    assert found["quiet_error_undithered_c"] > found["quiet_error_plain_c"]
    for name in ("quiet_error_c", "quiet4_error_c", "quiet64_error_c"):
        assert 0.0 < found[name] < 1.0
    with pytest.raises(ValueError):
        trim.figures(trim.read_sweep(CASES / "trim_sweep", 18e-12), "nokit")


@pytest.mark.parametrize("case", ["trim_sweep_garbled", "trim_sweep_short", "trim_sweep_zero_current",
                                  "trim_sweep_other_state", "trim_sweep_missing"])
def test_bad_sweep_fails(case):
    with pytest.raises((ValueError, OSError, kit.SimulationError)):
        trim.read_sweep(CASES / case, 18e-12)


# header
def test_header_starts_cold():
    header = ".include models.spice\n.option seed=3\n.temp 85\n.param vdd=1.98\n"
    moved = trim.start_header(header)
    assert ".temp -20\n" in moved and ".temp 85" not in moved
    with pytest.raises(ValueError):
        trim.start_header(".include models.spice\n")
    with pytest.raises(ValueError):
        trim.start_header(".temp 27\n.temp 85\n")


# quiet mode
def straight_converter(counts):
    """A converter whose every reading crosses counts clock periods after release, synchronizer included."""
    slope = 1.0
    ramp = model.Ramp(current=np.asarray(slope), capacitance=(1.0, 1.0, 1.0))
    trip = (counts - model.SYNC_CYCLES) / model.CLOCK_HZ * slope
    return model.Converter(ramp, model.Comparator((trip, trip, trip)), 0.0)


def test_one_quiet_conversion_is_a_conversion():
    vn1, vp3 = ptat_pair(1.6, -0.1)
    plain = model.conversion(vn1, vp3, FINE_SLOPE, model.FINE, 0.3)
    sums = model.quiet_sums(vn1, vp3, FINE_SLOPE, model.FINE, 1, 0.3, dither=False)
    for code, total in zip(plain, sums):
        assert np.array_equal(code, total)


def test_dither_resolves_half_a_count():
    # Every reading crosses 100.6 counts after release: even conversions read
    # 100, odd ones 101.
    converter = straight_converter(100.6)
    sums = model.quiet_sums(0.0, 0.0, converter, model.FINE, 16)
    assert [int(total) for total in sums] == [8 * 100 + 8 * 101] * 3
    flat = model.quiet_sums(0.0, 0.0, converter, model.FINE, 16, dither=False)
    assert [int(total) for total in flat] == [1600] * 3
    # At 100.4 counts the odd conversions still read 100.
    low = model.quiet_sums(0.0, 0.0, straight_converter(100.4), model.FINE, 16)
    assert int(low[0]) == 1600


def test_reading_noise_dithers_only_its_own_code():
    converter = straight_converter(100.25)
    rng = np.random.default_rng(7)
    sums = model.quiet_sums(0.0, 0.0, converter, model.FINE, 4000, noise=(1.0, 0.0, 0.0), dither=False, rng=rng)
    # A floored code under noise of one count reads its crossing less half a count on average.
    assert sums[0] / 4000 == pytest.approx(99.75, abs=0.05)
    assert int(sums[1]) == int(sums[2]) == 400000
    again = model.quiet_sums(0.0, 0.0, converter, model.FINE, 4000, noise=(1.0, 0.0, 0.0), dither=False,
                             rng=np.random.default_rng(7))
    assert int(again[0]) == int(sums[0])


def test_quiet_sums_refuse_bad_settings():
    converter = straight_converter(100.0)
    with pytest.raises(ValueError):
        model.quiet_sums(0.0, 0.0, converter, model.FINE, 0)
    with pytest.raises(ValueError):
        model.quiet_sums(0.0, 0.0, converter, model.FINE, 4, noise=(0.1, -0.1, 0.1), rng=np.random.default_rng(1))
    with pytest.raises(ValueError):
        model.quiet_sums(0.0, 0.0, converter, model.FINE, 4, noise=(0.1, 0.1, 0.1))


def test_curved_reading_is_zero_at_the_trim_points():
    a, b = model.fit_trim(np.array([1.2, 1.0]))
    theta = np.array([1.2, 1.0, 1.1])
    plain = model.temperature_c(theta, a, b)
    curved = model.curved_temperature_c(theta, a, b, 2e-3)
    assert curved[:2] == pytest.approx(plain[:2], abs=1e-9)
    assert curved[2] - plain[2] == pytest.approx(2e-3 * (plain[2] - LOW) * (plain[2] - HIGH))


@pytest.mark.parametrize("bow", [1e-4, -2e-4])
def test_fit_curvature_takes_out_a_bow(bow):
    vn1, vp3 = reading_pair(lambda t: bow * (t - LOW) * (t - HIGH))
    curvature, residual = model.fit_curvature([(TEMPERATURES, vn1, vp3)])
    assert curvature == pytest.approx(-bow, rel=0.05)
    assert residual < 0.02 * abs(bow) * 2000
    # Two sweeps with unequal bows, in both orders, share one c between them.
    other = reading_pair(lambda t: 3 * bow * (t - LOW) * (t - HIGH))
    both, _ = model.fit_curvature([(TEMPERATURES, vn1, vp3), (TEMPERATURES, *other)])
    swapped, _ = model.fit_curvature([(TEMPERATURES, *other), (TEMPERATURES, vn1, vp3)])
    assert both == pytest.approx(swapped, rel=1e-4)
    assert both == pytest.approx(-2 * bow, rel=0.05)
    with pytest.raises(ValueError):
        model.fit_curvature([])


def test_quiet_error_with_and_without_dither():
    vn1, vp3 = ptat_pair(1.6, -0.1)
    single, _, _ = model.worst_quantized_error(TEMPERATURES, vn1, vp3, FINE_SLOPE, model.FINE)
    undithered, _ = model.worst_quiet_error(TEMPERATURES, vn1, vp3, FINE_SLOPE, model.FINE, 16, dither=False,
                                            curvature=0.0)
    dithered, phase = model.worst_quiet_error(TEMPERATURES, vn1, vp3, FINE_SLOPE, model.FINE, 16, curvature=0.0)
    assert undithered == pytest.approx(single)
    assert dithered < 0.75 * undithered
    assert 0.0 <= phase < 1.0
    errors, _ = model.quiet_trim_errors(TEMPERATURES, vn1, vp3, FINE_SLOPE, model.FINE, 16, phase, curvature=0.0)
    for point in model.TRIM_TEMPERATURES_C:
        assert errors[TEMPERATURES == point][0] == pytest.approx(0.0, abs=1e-9)


def test_quiet_error_of_a_bowed_sweep_with_the_fixed_term():
    bow = 1e-3
    vn1, vp3 = reading_pair(lambda t: bow * (t - LOW) * (t - HIGH))
    plain, _ = model.worst_quiet_error(TEMPERATURES, vn1, vp3, FINE_SLOPE, model.FINE, 16, curvature=0.0)
    fixed, _ = model.worst_quiet_error(TEMPERATURES, vn1, vp3, FINE_SLOPE, model.FINE, 16, curvature=-bow)
    wrong, _ = model.worst_quiet_error(TEMPERATURES, vn1, vp3, FINE_SLOPE, model.FINE, 16, curvature=bow)
    assert plain > 1.0
    assert fixed < 0.4
    assert wrong > 1.5 * plain


def test_reading_noise_by_corner():
    for name in ("tt", "ss", "ff"):
        assert len(model.reading_noise(name)) == 3
    with pytest.raises(ValueError):
        model.reading_noise("nokit")


def test_curvature_report_of_straight_sweeps():
    result = trim.read_sweep(CASES / "trim_sweep", 18e-12)
    text = trim.curvature_report([result, result, result])
    found = kit.values(text)
    assert found["quiet_curvature_fit"] == pytest.approx(0.0, abs=1e-7)
    assert found["quiet_curvature_residual_c"] == pytest.approx(0.0, abs=1e-6)
    assert found["quiet_curvature_in_model"] == pytest.approx(model.QUIET_CURVATURE)
