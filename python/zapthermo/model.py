"""Behavioural model of the channel: the two-point trim of Theta = (a + b x) / x."""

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
