from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from zapthermo import agreement, blocks, kit, model, trim

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / model.CLOCK_HZ
FAST_SLOPE = 0.87e-6 / 18.4e-12


def ideal_converter(slope, trips, capacitance=18.4e-12):
    ramp = model.Ramp(slope * capacitance, (capacitance,) * 3, np.inf, 0.35, 0.0)
    return model.Converter(ramp, model.Comparator(tuple(trips)), 0.0)


def log(name):
    return (CASES / name).read_text()


# ramp
def test_ideal_ramp_gives_the_first_part_codes():
    rng = np.random.default_rng(4)
    for _ in range(50):
        slope = rng.uniform(5e3, 6e4)
        vn1, vp3 = rng.uniform(0.3, 0.55), rng.uniform(0.25, 0.36)
        phase = rng.uniform()
        for mode in (model.FINE, model.FAST):
            ramp = model.Ramp(slope * 18e-12, (18e-12,) * 3, np.inf, 0.35, 0.0)
            converter = model.Converter(ramp, model.designed_comparator(ramp, mode), 0.0)
            first = model.conversion(vn1, vp3, slope, mode, phase)
            assert model.conversion(vn1, vp3, converter, mode, phase) == first


def test_flat_leg_table_gives_the_first_part_codes():
    run = blocks.read_ramp("fast", kit.values(log("model_ramp_transient.log")), log("model_ramp_node.log"))
    flat = replace(run, current=np.full_like(run.current, 0.87e-6),
                   samples_v=np.array(blocks.RAMP_SAMPLES_S["fast"]) * FAST_SLOPE)
    ramp = blocks.ramp_model(flat, (0.1, 0.5, 0.45))
    assert abs(ramp.resistance) > 1e15
    assert ramp.start_v == pytest.approx(0.0, abs=1e-9)
    converter = model.Converter(ramp, model.designed_comparator(ramp, model.FAST), 0.0)
    for vn1, vp3 in [(0.394, 0.336), (0.45, 0.27), (0.31, 0.35)]:
        assert model.conversion(vn1, vp3, converter, model.FAST) == model.conversion(vn1, vp3, FAST_SLOPE, model.FAST)


def test_output_resistance_slows_the_ramp_as_it_rises():
    ideal = model.Ramp(0.87e-6, (18.4e-12,) * 3, np.inf, 0.35, 0.0)
    leaky = replace(ideal, resistance=1e8)
    levels = np.array([0.05, 0.2, 0.35, 0.5, 0.65])
    assert np.all(np.diff(model.ramp_time(leaky, 0, levels), 2) > 0)
    assert np.all(np.diff(model.ramp_time(ideal, 0, levels), 2) == pytest.approx(0.0, abs=1e-18))
    slopes = np.diff(model.ramp_level(leaky, 0, np.linspace(0, 15e-6, 7)))
    assert np.all(np.diff(slopes) < 0)

    # closed form against the integral of C / I(V)
    grid = np.linspace(0.0, 0.6, 200001)
    step = 18.4e-12 / model.leg_current(leaky, grid)
    integral = np.sum((step[1:] + step[:-1]) / 2 * np.diff(grid))
    assert model.ramp_time(leaky, 0, 0.6) == pytest.approx(integral, rel=1e-9)


def test_ramp_level_inverts_ramp_time():
    ramp = model.Ramp(0.87e-6, (18.3e-12, 18.4e-12, 18.5e-12), 2e9, 0.35, 0.4e-3)
    for reading in range(3):
        times = np.linspace(0, 15e-6, 7)
        assert model.ramp_time(ramp, reading, model.ramp_level(ramp, reading, times)) == pytest.approx(times, abs=1e-15)


def test_start_level_recovers_the_start():
    ramp = model.Ramp(0.87e-6, (18.4e-12,) * 3, 2e9, 0.35, 0.7e-3)
    level = float(model.ramp_level(ramp, 0, 1e-6))
    assert model.start_level(replace(ramp, start_v=0.0), 0, 1e-6, level) == pytest.approx(0.7e-3, abs=1e-12)


def test_fit_leg_recovers_current_and_resistance():
    levels = np.array(blocks.LEVELS_V)
    current, resistance = model.fit_leg(levels, 0.87e-6 - (levels - 0.35) / 1.7e9, 0.35)
    assert current == pytest.approx(0.87e-6)
    assert resistance == pytest.approx(1.7e9)
    with pytest.raises(ValueError):
        model.fit_leg([0.35], [0.87e-6], 0.35)
    with pytest.raises(ValueError):
        model.fit_leg([0.1, 0.6], [0.87e-6, 0.0], 0.35)


def test_swing_capacitance():
    levels = np.array([0.0, 0.2, 0.4, 0.6])
    assert model.swing_capacitance(levels, np.full(4, 18.4e-12), 0.0, 0.3) == pytest.approx(18.4e-12)
    linear = 18e-12 + levels * 1e-12
    assert model.swing_capacitance(levels, linear, 0.1, 0.5) == pytest.approx(18.3e-12, rel=1e-9)
    with pytest.raises(ValueError):
        model.swing_capacitance(levels, linear, 0.3, 0.1)


# comparator and grid
def test_trip_shift_moves_every_code_alike():
    # At this slope 1 count is 50 ns of ramp; the phase keeps every crossing mid-period.
    trips = (0.0871, 0.0866, 0.0857)
    base = model.conversion(0.394, 0.336, ideal_converter(FAST_SLOPE, trips), model.FAST, 0.3)
    for counts in (1, 3, -2):
        shift = counts * FAST_SLOPE * PERIOD
        moved = model.conversion(0.394, 0.336, ideal_converter(FAST_SLOPE, [trip + shift for trip in trips]),
                                 model.FAST, 0.3)
        assert [int(code) for code in moved] == [int(code) + counts for code in base]
        assert model.theta_from_codes(*moved) == pytest.approx(model.theta_from_codes(*base))


def test_trip_difference_reaches_dp_minus_d0():
    # 1.6 mV more on the Vp3 reading than on the ground one is 0.6 count at 2.65 mV a count.
    slope = 2.65e-3 / PERIOD
    converter = ideal_converter(slope, (0.0873, 0.0867, 0.0873))
    counts = model.crossing_counts(model.crossing_times(0.394, 0.336, converter))
    moved = model.crossing_counts(model.crossing_times(0.394, 0.336, ideal_converter(slope, (0.0873, 0.0867, 0.0889))))
    assert (moved[2] - moved[0]) - (counts[2] - counts[0]) == pytest.approx(1.6 / 2.65)


def test_crossing_on_a_known_clock_phase():
    # An edge a quarter period after clock edge 100 is stored as 102.
    converter = ideal_converter(FAST_SLOPE, (0.09,) * 3)
    converter = replace(converter, comparator=model.Comparator((0.09, 0.09, 0.09)))
    time = 100.25 * PERIOD
    level = FAST_SLOPE * time
    converter = replace(converter, comparator=model.Comparator((level, level, level)))
    times = model.crossing_times(0.0, 0.0, converter)
    assert model.crossing_counts(times)[0] == pytest.approx(102.25)
    assert [int(code) for code in model.conversion(0.0, 0.0, converter, model.FAST)] == [102, 102, 102]
    delayed = replace(converter, release_delay_s=0.8 * PERIOD)
    assert [int(code) for code in model.conversion(0.0, 0.0, delayed, model.FAST)] == [103, 103, 103]


def test_span_error():
    assert model.span_error_pct((39, 205, 181), (39, 205, 181)) == 0.0
    assert model.span_error_pct((40, 205, 181), (39, 205, 181)) == pytest.approx(100 / 142)
    assert model.span_error_pct((38, 205, 181), (39, 205, 181)) == pytest.approx(100 / 142)
    with pytest.raises(ValueError):
        model.span_error_pct((39, 205, 181), (39, 205, 39))


def test_sequence_follows_the_sequencer():
    releases, ends, selects = blocks.sequence([40, 200, 180])
    assert releases == [65, 65 + 40 + 65, 65 + 40 + 65 + 200 + 65]
    assert ends == [release + cycles for release, cycles in zip(releases, [40, 200, 180])]
    assert selects["sel_vn1"] == [(blocks.edge(ends[0] + 1), 1), (blocks.edge(ends[1]), 0)]
    assert selects["sel_gnd"][-1] == (blocks.edge(ends[2] + 1), 1)


def test_pin_edges():
    text = blocks.pin("ramp_reset", [(43.3e-6, 0)], 1.8, initial=1.0)
    assert "pwl(0.000000e+00 1.8 4.330000e-05 1.8 4.330100e-05 0)" in text
    assert "sky130_fd_sc_hd__buf_1" in text


# block runs read back
def test_ramp_run_read_back():
    run = blocks.read_ramp("fast", kit.values(log("model_ramp_transient.log")), log("model_ramp_node.log"))
    ramp = blocks.ramp_model(run, (0.09, 0.484, 0.428))
    assert ramp.current == pytest.approx(0.87e-6)
    assert ramp.resistance == pytest.approx(2e9, rel=1e-6)
    assert ramp.capacitance == pytest.approx((18.4e-12,) * 3)
    assert ramp.start_v == pytest.approx(0.5e-3, abs=1e-9)
    assert blocks.ramp_check_ns(ramp, run) < 0.01
    assert (run.vn1, run.vp3) == (0.394, 0.336)


@pytest.mark.parametrize("transient, node", [("model_ramp_transient_missing.log", "model_ramp_node.log"),
                                             ("model_ramp_transient.log", "model_ramp_node_short.log"),
                                             ("model_ramp_transient.log", "model_ramp_node_garbled.log")])
def test_bad_ramp_run_fails(transient, node):
    with pytest.raises(kit.SimulationError):
        blocks.read_ramp("fast", kit.values(log(transient)), log(node))


def test_comparator_run_read_back():
    ramp = model.Ramp(0.87e-6, (18.4e-12,) * 3, 2e9, 0.35, 0.5e-3)
    run = blocks.read_comparator("fast", kit.values(log("model_comparator.log")), ramp)
    assert run.trip_v == pytest.approx((0.0899, 0.0900, 0.0916), abs=1e-9)
    assert run.kick_v == pytest.approx((0.0, 1e-3, 2e-3), abs=1e-12)


@pytest.mark.parametrize("case", ["model_comparator_missing.log", "model_comparator_high.log"])
def test_bad_comparator_run_fails(case):
    ramp = model.Ramp(0.87e-6, (18.4e-12,) * 3, 2e9, 0.35, 0.5e-3)
    with pytest.raises(kit.SimulationError):
        blocks.read_comparator("fast", kit.values(log(case)), ramp)


def test_conversion_read_back_and_agreement():
    transistor = blocks.read_conversion(kit.values(log("model_conversion.log")))
    ramp = model.Ramp(0.87e-6, (18.4e-12,) * 3, 2e9, 0.35, 0.5e-3)
    converter = model.Converter(ramp, model.Comparator((0.0899, 0.0900, 0.0916)))
    run = blocks.read_ramp("fast", kit.values(log("model_ramp_transient.log")), log("model_ramp_node.log"))
    comparator = blocks.ComparatorRun("fast", converter.comparator.trip_v, (0.0, 0.394, 0.336), (0, 0, 0), (0, 0, 0))
    found = agreement.figures(agreement.Prediction(converter, 0.394, 0.336, run, comparator), transistor)
    assert found["dp_error_pct"] == 0.0
    assert found["span_error_counts"] == pytest.approx(0.0, abs=1e-6)
    assert found["model_d0"] == transistor.codes[0] and found["model_dp"] == transistor.codes[2]


@pytest.mark.parametrize("case", ["model_conversion_missing.log", "model_conversion_overflow.log"])
def test_bad_conversion_fails(case):
    with pytest.raises(kit.SimulationError):
        blocks.read_conversion(kit.values(log(case)))


# trim through the same model
def test_trim_converter_is_the_first_part_without_resistance():
    result = trim.read_sweep(CASES / "trim_sweep", 18e-12)
    slope = model.ramp_slope(result.fine_current, result.capacitance)
    first = model.worst_quantized_error(result.temp_c, result.vn1, result.vp3, slope, model.FINE)
    assert model.worst_quantized_error(result.temp_c, result.vn1, result.vp3,
                                       trim.converter(result, model.FINE), model.FINE) == first


def test_trim_full_converter_follows_the_sweep_current():
    result = trim.read_sweep(CASES / "trim_sweep", 18e-12)
    blocks_converter = model.Converter(model.Ramp(1e-7, (18e-12,) * 3, 5e10, 0.35, 0.3e-3),
                                       model.Comparator((0.035, 0.036, 0.037)))
    full = trim.full_converter(result, blocks_converter)
    assert np.array_equal(full.ramp.current, result.fine_current)
    assert full.comparator == blocks_converter.comparator
    error, _, span = model.worst_quantized_error(result.temp_c, result.vn1, result.vp3, full, model.FINE)
    assert 0.15 < error < 0.6
    assert span > 700


def test_parts_follow_the_samples():
    rng = np.random.default_rng(2)
    samples = rng.normal(size=(10, 4)) * [1.0, 2.0, 0.5, 3.0] + [5, 6, 7, 8]
    parts = trim.draw_parts(samples, 20000, 7)
    assert parts.shape == (20000, 4)
    assert parts.mean(axis=0) == pytest.approx(samples.mean(axis=0), abs=0.05)
    assert np.cov(parts.T) == pytest.approx(np.cov(samples.T), abs=0.1)
    assert np.array_equal(trim.draw_parts(samples, 5, 7), trim.draw_parts(samples, 5, 7))
    with pytest.raises(ValueError):
        trim.draw_parts(samples[:1], 5, 7)


def test_readings_start_from_the_settled_vin():
    comparator = blocks.ComparatorRun("fast", (0.09, 0.09, 0.09), (2e-6, 0.3945, 0.3365), (0, 0, 0), (0, 0, 0))
    assert agreement.settled_inputs(comparator) == (0.0, 0.3945, 0.3365)
    swapped = blocks.ComparatorRun("fast", (0.09, 0.09, 0.09), (2e-6, 0.3365, 0.3945), (0, 0, 0), (0, 0, 0))
    assert agreement.settled_inputs(swapped) == (0.0, 0.3365, 0.3945)
    for vins in [(0.02, 0.3945, 0.3365), (0.0, 0.0, 0.3365)]:
        with pytest.raises(ValueError):
            agreement.settled_inputs(blocks.ComparatorRun("fast", (0.09,) * 3, vins, (0, 0, 0), (0, 0, 0)))


def test_settling_figures():
    transistor = blocks.read_conversion(kit.values(log("model_conversion.log")))
    ramp = model.Ramp(0.87e-6, (18.4e-12,) * 3, 2e9, 0.35, 0.5e-3)
    converter = model.Converter(ramp, model.Comparator((0.0899, 0.0900, 0.0916)))
    run = blocks.read_ramp("fast", kit.values(log("model_ramp_transient.log")), log("model_ramp_node.log"))
    comparator = blocks.ComparatorRun("fast", converter.comparator.trip_v, (0.0, 0.394, 0.336), (0, 0, 0), (0, 0, 0))
    prediction = agreement.Prediction(converter, run.vn1 + 0.2e-3, run.vp3 + 0.5e-3, run, comparator)
    found = agreement.figures(prediction, transistor)
    assert found["vn1_settling_mv"] == pytest.approx(0.2, abs=1e-9)
    assert found["vp3_settling_mv"] == pytest.approx(0.5, abs=1e-9)
