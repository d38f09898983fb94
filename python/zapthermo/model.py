"""Behavioural model of the channel: codes as the sequencer counts them, and the two-point trim of Theta = (a + b x) / x."""

from dataclasses import dataclass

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


def trip_time(vin, slope, delay_s, offset_v=COMPARATOR_OFFSET_V):
    """Time from ramp release to the comparator edge."""
    return (np.asarray(vin, dtype=float) + offset_v) / slope + delay_s


def sequencer_code(time_s, limit, clock_hz=CLOCK_HZ):
    """Code stored for a comparator edge time_s after the clock edge that releases the ramp."""
    cycles = np.floor(np.asarray(time_s, dtype=float) * clock_hz) + SYNC_CYCLES
    return np.clip(cycles, 0, limit).astype(int)


def conversion(vn1, vp3, slope, mode, phase=0.0):
    """D0, Dn and Dp, with phase adding that fraction of a clock period to the comparator delay."""
    vn1 = np.asarray(vn1, dtype=float)
    vp3 = np.asarray(vp3, dtype=float)
    delay_s = mode.delay_s + phase / CLOCK_HZ
    return tuple(sequencer_code(trip_time(vin, slope, delay_s), mode.limit)
                 for vin in (np.zeros_like(vn1), vn1, vp3))


def theta_from_codes(d0, dn, dp):
    """Theta = (Dn - D0) / (Dp - D0)."""
    d0, dn, dp = (np.asarray(code, dtype=float) for code in (d0, dn, dp))
    if np.any(dp <= d0):
        raise ValueError("Dp must exceed D0 in every conversion")
    return (dn - d0) / (dp - d0)


def _check_sweep(temp_c, vn1, vp3, slope):
    temp_c, vn1, vp3 = (np.asarray(series, dtype=float) for series in (temp_c, vn1, vp3))
    slope = np.broadcast_to(np.asarray(slope, dtype=float), temp_c.shape)
    if temp_c.ndim != 1 or temp_c.size < 3 or not (temp_c.shape == vn1.shape == vp3.shape):
        raise ValueError("temperature, Vn1 and Vp3 need three or more points of equal length")
    if np.any(np.diff(temp_c) <= 0):
        raise ValueError("temperatures must rise")
    if not all(np.all(np.isfinite(series)) for series in (vn1, vp3, slope)):
        raise ValueError("the sweep holds a value that is not finite")
    if np.any(vp3 <= 0) or np.any(slope <= 0):
        raise ValueError("Vp3 and the ramp slope must be positive")
    if temp_c[0] > RANGE_C[0] or temp_c[-1] < RANGE_C[1]:
        raise ValueError(f"the sweep must cover {RANGE_C[0]:g} C to {RANGE_C[1]:g} C")
    return temp_c, vn1, vp3, slope


def in_range(temp_c):
    return (temp_c >= RANGE_C[0]) & (temp_c <= RANGE_C[1])


def curvature_error(temp_c, vn1, vp3):
    """Largest trim error over the range before quantization."""
    temp_c, vn1, vp3, _ = _check_sweep(temp_c, vn1, vp3, 1.0)
    errors = trim_errors(temp_c, vn1 / vp3)
    return float(np.max(np.abs(errors[in_range(temp_c)])))


def quantized_trim_errors(temp_c, vn1, vp3, slope, mode, phase=0.0, trim_c=TRIM_TEMPERATURES_C):
    """Trim error of each point from quantized codes, the trim points converted the same way.

    Returns the errors and the codes D0, Dn and Dp.
    """
    temp_c, vn1, vp3, slope = _check_sweep(temp_c, vn1, vp3, slope)
    if min(trim_c) < temp_c[0] or max(trim_c) > temp_c[-1]:
        raise ValueError("the trim temperatures lie outside the sweep")
    codes = conversion(vn1, vp3, slope, mode, phase)

    # trim points
    at_trim = [np.interp(trim_c, temp_c, series) for series in (vn1, vp3, slope)]
    a, b = fit_trim(theta_from_codes(*conversion(*at_trim, mode, phase)), trim_c)

    return temperature_c(theta_from_codes(*codes), a, b) - temp_c, codes


def worst_quantized_error(temp_c, vn1, vp3, slope, mode, phases=GRID_PHASES):
    """Largest error over the range and the grid phases, the phase that gives it, and the smallest Dp - D0."""
    temp_c = np.asarray(temp_c, dtype=float)
    worst = (-1.0, 0.0)
    span = None
    for phase in np.arange(phases) / phases:
        errors, (d0, _, dp) = quantized_trim_errors(temp_c, vn1, vp3, slope, mode, phase)
        inside = in_range(temp_c)
        error = float(np.max(np.abs(errors[inside])))
        worst = max(worst, (error, float(phase)))
        least = int(np.min((dp - d0)[inside]))
        span = least if span is None else min(span, least)
    return worst[0], worst[1], span
