"""Behavioural model of the channel: codes as the sequencer counts them, and the two-point trim of Theta = (a + b x) / x."""

from dataclasses import dataclass, replace

import numpy as np

KELVIN = 273.15
REFERENCE_K = 300.0

# Trim temperatures, near 15 % and 85 % of the range, where a mostly parabolic
# curvature leaves half the residual of points at the range ends.
TRIM_TEMPERATURES_C = (-5.0, 70.0)


def scaled_temperature(temp_c):
    """x = T / 300 K."""
    return (np.asarray(temp_c, dtype=float) + KELVIN) / REFERENCE_K


def fit_trim(theta_points, trim_c=TRIM_TEMPERATURES_C):
    """a and b of Theta x = a + b x through the two trim points."""
    theta_points = np.asarray(theta_points, dtype=float)
    if theta_points.shape != (2,) or not np.all(np.isfinite(theta_points)):
        raise ValueError("the trim needs one finite Theta at each of its two temperatures")
    x = scaled_temperature(trim_c)
    if x[0] == x[1]:
        raise ValueError("the two trim temperatures must differ")
    y = theta_points * x
    b = (y[1] - y[0]) / (x[1] - x[0])
    a = y[0] - b * x[0]
    return float(a), float(b)


def temperature_c(theta, a, b):
    """Temperature read back from Theta: x = a / (Theta - b)."""
    theta = np.asarray(theta, dtype=float)
    return a / (theta - b) * REFERENCE_K - KELVIN


def trim_errors(temp_c, theta, trim_c=TRIM_TEMPERATURES_C):
    """Reading minus true temperature over a sweep, trimmed at trim_c.

    Theta at the trim temperatures is interpolated from the sweep, so trim_c
    must lie inside it.
    """
    temp_c = np.asarray(temp_c, dtype=float)
    theta = np.asarray(theta, dtype=float)
    if temp_c.ndim != 1 or temp_c.shape != theta.shape or temp_c.size < 3:
        raise ValueError("temperature and Theta need three or more points of equal length")
    if np.any(np.diff(temp_c) <= 0) or not np.all(np.isfinite(theta)):
        raise ValueError("temperatures must rise and Theta must be finite")
    if min(trim_c) < temp_c[0] or max(trim_c) > temp_c[-1]:
        raise ValueError("the trim temperatures lie outside the sweep")
    a, b = fit_trim(np.interp(trim_c, temp_c, theta), trim_c)
    return temperature_c(theta, a, b) - temp_c


# Converter as the sequencer counts it

CLOCK_HZ = 20e6
RANGE_C = (-20.0, 85.0)
COMPARATOR_OFFSET_V = 0.020

# A cmp edge in the cycle after clock edge N is stored as N + 2: one cycle in
# the synchronizer and one in the compare (the sequencer's own header).
SYNC_CYCLES = 2

# The comparator constant is only known to within a clock period on silicon,
# so every quantized figure is the worst over this many grid phases.
GRID_PHASES = 16


@dataclass(frozen=True)
class Mode:
    name: str
    limit: int
    delay_s: float


# Comparator delays at each mode's own ramp slope, typical corner
FINE = Mode("fine", 4095, 3.0e-6)
FAST = Mode("fast", 511, 1.2e-6)


def ramp_slope(current_a, capacitance_f):
    """Ramp slope in V/s from the leg current and the ramp node's capacitance."""
    current_a = np.asarray(current_a, dtype=float)
    if capacitance_f <= 0 or np.any(current_a <= 0) or not np.all(np.isfinite(current_a)):
        raise ValueError("the ramp needs a positive leg current and capacitance")
    return current_a / capacitance_f


def sequencer_code(time_s, limit, clock_hz=CLOCK_HZ):
    """Code stored for a comparator edge time_s after the clock edge that releases the ramp."""
    cycles = np.floor(np.asarray(time_s, dtype=float) * clock_hz) + SYNC_CYCLES
    return np.clip(cycles, 0, limit).astype(int)


# Ramp and comparator from their own block runs

READINGS = ("ground", "vn1", "vp3")

# In the channel testbench every digital edge crosses an adc_bridge of 100 ps, so
# the ramp reset leaves 100 ps after the clock edge and the cmp edge is seen
# 100 ps late. A crossing time counted from the clock edge therefore starts
# 100 ps before the reset source moves.
RELEASE_DELAY_S = 100e-12


@dataclass(frozen=True)
class Ramp:
    """One ramp leg on the ramp node, from the ramp bench.

    current is the leg current with the node held at hold_v, and may be an array
    over temperature; with resistance it comes from DC runs at several ramp
    levels. capacitance holds the node's capacitance in each reading (ground,
    Vn1, Vp3) from AC runs, because the comparator's input pair loads the node
    by a different amount in each. start_v is the level at release, pedestal
    and switch charge included, from the release transient.
    """
    current: object
    capacitance: tuple
    resistance: float = np.inf
    hold_v: float = 0.0
    start_v: float = 0.0


@dataclass(frozen=True)
class Comparator:
    """Ramp level above the settled vin at which the comparator edge comes, one per reading (comparator bench)."""
    trip_v: tuple


@dataclass(frozen=True)
class Converter:
    ramp: Ramp
    comparator: Comparator
    release_delay_s: float = RELEASE_DELAY_S


def leg_current(ramp, level_v):
    """I = I_hold - (V - V_hold) / R_out (ramp bench, DC at several ramp levels)."""
    return np.asarray(ramp.current, dtype=float) - (np.asarray(level_v, dtype=float) - ramp.hold_v) / ramp.resistance


def ramp_end(ramp):
    """Level that the ramp approaches, where the leg current falls to zero."""
    return ramp.hold_v + np.asarray(ramp.current, dtype=float) * ramp.resistance


def ramp_time(ramp, reading, level_v):
    """Time from release until the ramp reaches level_v (ramp bench).

    C dV/dt = I_hold - (V - V_hold) / R_out, so the ramp approaches V_end = V_hold + I_hold R_out with
    the time constant R_out C, and t = R_out C ln((V_end - V_start) / (V_end - V)).
    """
    capacitance = ramp.capacitance[reading]
    rise = np.asarray(level_v, dtype=float) - ramp.start_v
    if np.isinf(ramp.resistance):
        return capacitance * rise / np.asarray(ramp.current, dtype=float)
    return -ramp.resistance * capacitance * np.log1p(-rise / (ramp_end(ramp) - ramp.start_v))


def ramp_level(ramp, reading, time_s):
    """Ramp level time_s after release, the inverse of ramp_time."""
    time_s = np.asarray(time_s, dtype=float)
    capacitance = ramp.capacitance[reading]
    if np.isinf(ramp.resistance):
        return ramp.start_v + np.asarray(ramp.current, dtype=float) * time_s / capacitance
    span = ramp_end(ramp) - ramp.start_v
    return ramp.start_v - span * np.expm1(-time_s / (ramp.resistance * capacitance))


def start_level(ramp, reading, time_s, level_v):
    """Start level that takes the model ramp through level_v at time_s after release (ramp bench, transient)."""
    ideal = replace(ramp, start_v=0.0)
    if np.isinf(ramp.resistance):
        return float(level_v - ramp_level(ideal, reading, time_s))
    # expm1 keeps the risen part exact where R C is many times the ramp time.
    risen = -np.expm1(-time_s / (ramp.resistance * ramp.capacitance[reading]))
    return float((level_v - ramp_end(ramp) * risen) / (1 - risen))


def fit_leg(levels_v, currents_a, hold_v):
    """Leg current at hold_v and output resistance from a straight line through I(V) (ramp bench, DC)."""
    levels_v = np.asarray(levels_v, dtype=float)
    currents_a = np.asarray(currents_a, dtype=float)
    if levels_v.shape != currents_a.shape or levels_v.size < 2 or np.ptp(levels_v) <= 0:
        raise ValueError("the leg needs its current at two or more ramp levels")
    if not np.all(np.isfinite(currents_a)) or np.any(currents_a <= 0):
        raise ValueError("the leg current must be positive at every ramp level")
    slope, current = np.polyfit(levels_v - hold_v, currents_a, 1)
    return float(current), (np.inf if slope == 0 else float(-1 / slope))


def swing_capacitance(levels_v, capacitance_f, start_v, stop_v, points=200):
    """Mean of C(V) over the ramp's swing from start_v to stop_v, C interpolated in the ramp bench's table."""
    levels_v = np.asarray(levels_v, dtype=float)
    capacitance_f = np.asarray(capacitance_f, dtype=float)
    if levels_v.shape != capacitance_f.shape or levels_v.size < 2 or np.any(np.diff(levels_v) <= 0):
        raise ValueError("the capacitance table needs two or more rising levels")
    if not np.all(np.isfinite(capacitance_f)) or np.any(capacitance_f <= 0):
        raise ValueError("the ramp node capacitance must be positive")
    if stop_v <= start_v:
        raise ValueError("the swing must rise")
    return float(np.mean(np.interp(np.linspace(start_v, stop_v, points), levels_v, capacitance_f)))


def designed_comparator(ramp, mode):
    """One trip level in every reading: the designed offset and the mode's delay at the ramp's slope at hold."""
    slope = leg_current(ramp, ramp.hold_v) / ramp.capacitance[0]
    trip = COMPARATOR_OFFSET_V + slope * mode.delay_s
    return Comparator((trip, trip, trip))


def designed_converter(slope, mode):
    """The first part's converter: a straight ramp of the given slope and the designed comparator."""
    ramp = Ramp(current=np.asarray(slope, dtype=float), capacitance=(1.0, 1.0, 1.0))
    return Converter(ramp, designed_comparator(ramp, mode), 0.0)


def as_converter(converter, mode):
    """A converter, or a ramp slope that stands for the first part's converter."""
    return converter if isinstance(converter, Converter) else designed_converter(converter, mode)


def crossing_times(vn1, vp3, converter):
    """Time from the releasing clock edge to each reading's comparator edge: the ramp reaches vin + trip."""
    vn1 = np.asarray(vn1, dtype=float)
    vp3 = np.asarray(vp3, dtype=float)
    inputs = (np.zeros_like(vn1), vn1, vp3)
    return tuple(converter.release_delay_s
                 + ramp_time(converter.ramp, reading, vin + converter.comparator.trip_v[reading])
                 for reading, vin in enumerate(inputs))


def crossing_counts(time_s, clock_hz=CLOCK_HZ):
    """Code before flooring: clock periods to the comparator edge plus the synchronizer's two."""
    return np.asarray(time_s, dtype=float) * clock_hz + SYNC_CYCLES


def conversion(vn1, vp3, converter, mode, phase=0.0):
    """D0, Dn and Dp, with phase adding that fraction of a clock period to every crossing.

    converter may be a ramp slope, which gives the first part's straight ramp and comparator constant.
    """
    converter = as_converter(converter, mode)
    return tuple(sequencer_code(time + phase / CLOCK_HZ, mode.limit)
                 for time in crossing_times(vn1, vp3, converter))


def span_error_pct(model_codes, transistor_codes):
    """Model Dp - D0 against the transistors' Dp - D0, in percent."""
    model_span = model_codes[2] - model_codes[0]
    transistor_span = transistor_codes[2] - transistor_codes[0]
    if transistor_span <= 0:
        raise ValueError("the transistor conversion needs Dp above D0")
    return 100.0 * abs(model_span - transistor_span) / transistor_span


def theta_from_codes(d0, dn, dp):
    """Theta = (Dn - D0) / (Dp - D0)."""
    d0, dn, dp = (np.asarray(code, dtype=float) for code in (d0, dn, dp))
    if np.any(dp <= d0):
        raise ValueError("Dp must exceed D0 in every conversion")
    return (dn - d0) / (dp - d0)


def _check_sweep(temp_c, vn1, vp3, converter):
    temp_c, vn1, vp3 = (np.asarray(series, dtype=float) for series in (temp_c, vn1, vp3))
    if temp_c.ndim != 1 or temp_c.size < 3 or not (temp_c.shape == vn1.shape == vp3.shape):
        raise ValueError("temperature, Vn1 and Vp3 need three or more points of equal length")
    if np.any(np.diff(temp_c) <= 0):
        raise ValueError("temperatures must rise")
    current = np.broadcast_to(np.asarray(converter.ramp.current, dtype=float), temp_c.shape)
    trips = [np.broadcast_to(np.asarray(trip, dtype=float), temp_c.shape) for trip in converter.comparator.trip_v]
    if not all(np.all(np.isfinite(series)) for series in (vn1, vp3, current, *trips)):
        raise ValueError("the sweep holds a value that is not finite")
    if np.any(vp3 <= 0) or np.any(current <= 0) or min(converter.ramp.capacitance) <= 0:
        raise ValueError("Vp3, the leg current and the ramp capacitance must be positive")
    if temp_c[0] > RANGE_C[0] or temp_c[-1] < RANGE_C[1]:
        raise ValueError(f"the sweep must cover {RANGE_C[0]:g} C to {RANGE_C[1]:g} C")
    return temp_c, vn1, vp3


def converter_at(converter, temp_c, points_c):
    """The converter at other temperatures, its values over the sweep interpolated."""
    temp_c = np.asarray(temp_c, dtype=float)

    def at(value):
        value = np.asarray(value, dtype=float)
        return np.interp(points_c, temp_c, value) if value.shape == temp_c.shape else value

    ramp = replace(converter.ramp, current=at(converter.ramp.current))
    comparator = Comparator(tuple(at(trip) for trip in converter.comparator.trip_v))
    return replace(converter, ramp=ramp, comparator=comparator)


def in_range(temp_c):
    return (temp_c >= RANGE_C[0]) & (temp_c <= RANGE_C[1])


def curvature_error(temp_c, vn1, vp3):
    """Largest trim error over the range before quantization."""
    temp_c, vn1, vp3 = _check_sweep(temp_c, vn1, vp3, designed_converter(1.0, FINE))
    errors = trim_errors(temp_c, vn1 / vp3)
    return float(np.max(np.abs(errors[in_range(temp_c)])))


def quantized_trim_errors(temp_c, vn1, vp3, converter, mode, phase=0.0, trim_c=TRIM_TEMPERATURES_C):
    """Trim error of each point from quantized codes, the trim points converted the same way.

    converter may be a ramp slope over the sweep (the first part's converter).
    Returns the errors and the codes D0, Dn and Dp.
    """
    converter = as_converter(converter, mode)
    temp_c, vn1, vp3 = _check_sweep(temp_c, vn1, vp3, converter)
    if min(trim_c) < temp_c[0] or max(trim_c) > temp_c[-1]:
        raise ValueError("the trim temperatures lie outside the sweep")
    codes = conversion(vn1, vp3, converter, mode, phase)

    # trim points
    at_trim = [np.interp(trim_c, temp_c, series) for series in (vn1, vp3)]
    trim_codes = conversion(*at_trim, converter_at(converter, temp_c, trim_c), mode, phase)
    a, b = fit_trim(theta_from_codes(*trim_codes), trim_c)

    return temperature_c(theta_from_codes(*codes), a, b) - temp_c, codes


def worst_quantized_error(temp_c, vn1, vp3, converter, mode, phases=GRID_PHASES):
    """Largest error over the range and the grid phases, the phase that gives it, and the smallest Dp - D0."""
    temp_c = np.asarray(temp_c, dtype=float)
    worst = (-1.0, 0.0)
    span = None
    for phase in np.arange(phases) / phases:
        errors, (d0, _, dp) = quantized_trim_errors(temp_c, vn1, vp3, converter, mode, phase)
        inside = in_range(temp_c)
        error = float(np.max(np.abs(errors[inside])))
        worst = max(worst, (error, float(phase)))
        least = int(np.min((dp - d0)[inside]))
        span = least if span is None else min(span, least)
    return worst[0], worst[1], span


# Quiet mode: sums of N conversions back to back

QUIET_COUNT = 16

# In odd conversions the ramp reset is released half a clock period after the
# edge that releases it in even ones, on the same count grid.
DITHER_COUNTS = 0.5

# Noise that changes from one conversion to the next, rms counts of a fine
# reading (ground, Vn1, Vp3): reading_noise_*_counts of signoff sim noise_fine
# at each corner, all four cells extracted. The core's slow noise is common to
# the N conversions and dithers nothing.
READING_NOISE_COUNTS = {
    "tt": (0.0605, 0.3203, 0.2935),
    "ss": (0.0646, 0.4127, 0.3189),
    "ff": (0.0580, 0.2457, 0.2726),
}
QUIET_SEED = 1

# Fixed curvature term of the host's quiet equation, the same for every part,
# in 1/C: quiet_curvature_fit of make trim, the least-squares fit to the
# nominal sweeps at tt, ss and ff before quantization (schematic core, no
# mismatch).
QUIET_CURVATURE = 1.2699e-4


def reading_noise(corner_name):
    """Reading-to-reading noise of a corner's fine readings, rms counts."""
    try:
        return READING_NOISE_COUNTS[corner_name]
    except KeyError:
        raise ValueError(f"no reading noise for corner {corner_name!r}") from None


def quiet_sums(vn1, vp3, converter, mode, count, phase=0.0, noise=(0.0, 0.0, 0.0), dither=True, rng=None):
    """Sums S0, Sn and Sp of count conversions, as the sequencer adds the codes.

    Every conversion sees the same crossings. Odd conversions read DITHER_COUNTS
    later when dither is set, and each code gets its own normal draw of its
    reading's noise (rms counts) from rng.
    """
    converter = as_converter(converter, mode)
    if count < 1 or len(noise) != 3 or min(noise) < 0:
        raise ValueError("the quiet mode needs one or more conversions and a noise figure per reading")
    if max(noise) > 0 and rng is None:
        raise ValueError("noisy readings need a random generator")
    late = DITHER_COUNTS * (np.arange(count) % 2) if dither else np.zeros(count)
    sums = []
    for time, sigma in zip(crossing_times(vn1, vp3, converter), noise):
        time = np.asarray(time, dtype=float)
        shifts = np.broadcast_to((phase + late).reshape((count,) + (1,) * time.ndim), (count,) + time.shape)
        if sigma > 0:
            shifts = shifts + sigma * rng.standard_normal((count,) + time.shape)
        sums.append(sequencer_code(time + shifts / CLOCK_HZ, mode.limit).sum(axis=0))
    return tuple(sums)


def curved_temperature_c(theta, a, b, curvature, trim_c=TRIM_TEMPERATURES_C):
    """The two-point reading with a fixed bow c (T - T1)(T - T2) added, zero at the trim points."""
    plain = temperature_c(theta, a, b)
    return plain + curvature * (plain - trim_c[0]) * (plain - trim_c[1])


def fit_curvature(sweeps, trim_c=TRIM_TEMPERATURES_C):
    """One c for every sweep, by least squares over the range before quantization, and the largest error left.

    sweeps is a list of (temp_c, vn1, vp3), each trimmed on its own.
    """
    if not sweeps:
        raise ValueError("the curvature needs one or more sweeps")
    bows, errors = [], []
    for temp_c, vn1, vp3 in sweeps:
        temp_c = np.asarray(temp_c, dtype=float)
        plain = trim_errors(temp_c, np.asarray(vn1, dtype=float) / np.asarray(vp3, dtype=float), trim_c)
        inside = in_range(temp_c)
        read = (temp_c + plain)[inside]
        bows.append((read - trim_c[0]) * (read - trim_c[1]))
        errors.append(plain[inside])
    bows, errors = np.concatenate(bows), np.concatenate(errors)
    if not np.any(bows):
        raise ValueError("the sweeps hold no point away from the trim temperatures")
    curvature = -float(np.dot(bows, errors) / np.dot(bows, bows))
    return curvature, float(np.max(np.abs(errors + curvature * bows)))


def quiet_trim_errors(temp_c, vn1, vp3, converter, mode, count, phase=0.0, noise=(0.0, 0.0, 0.0), dither=True,
                      curvature=QUIET_CURVATURE, seed=QUIET_SEED, trim_c=TRIM_TEMPERATURES_C):
    """Trim error of each point from the quiet sums, the trim points read the same way."""
    converter = as_converter(converter, mode)
    temp_c, vn1, vp3 = _check_sweep(temp_c, vn1, vp3, converter)
    if min(trim_c) < temp_c[0] or max(trim_c) > temp_c[-1]:
        raise ValueError("the trim temperatures lie outside the sweep")
    rng = np.random.default_rng(seed)
    sums = quiet_sums(vn1, vp3, converter, mode, count, phase, noise, dither, rng)

    # trim points
    at_trim = [np.interp(trim_c, temp_c, series) for series in (vn1, vp3)]
    trim_sums = quiet_sums(*at_trim, converter_at(converter, temp_c, trim_c), mode, count, phase, noise, dither, rng)
    a, b = fit_trim(theta_from_codes(*trim_sums), trim_c)

    return curved_temperature_c(theta_from_codes(*sums), a, b, curvature, trim_c) - temp_c, sums


def worst_quiet_error(temp_c, vn1, vp3, converter, mode, count, noise=(0.0, 0.0, 0.0), dither=True,
                      curvature=QUIET_CURVATURE, phases=GRID_PHASES, seed=QUIET_SEED):
    """Largest quiet-mode error over the range and the grid phases, and the phase that gives it."""
    temp_c = np.asarray(temp_c, dtype=float)
    worst = (-1.0, 0.0)
    for phase in np.arange(phases) / phases:
        errors, _ = quiet_trim_errors(temp_c, vn1, vp3, converter, mode, count, phase, noise, dither, curvature, seed)
        worst = max(worst, (float(np.max(np.abs(errors[in_range(temp_c)]))), float(phase)))
    return worst
