"""Fine-mode noise estimate from .noise, referred to temperature."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from . import kit

BOLTZMANN = 1.380649e-23
BLOCKS = ("xcore", "xmux", "xcomparator", "xramp")
READINGS = ("ground", "vn1", "vp3")

# Slow drift of the reference current moves Vn1 and Vp3 but not the ground
# reading, so core noise is integrated down to the inverse of the observation
# time. Comparator and mux noise is sampled at the three crossings, and the D0
# subtraction cancels it below the inverse of one conversion. The fine leg's
# current noise is integrated over each ramp instead, and only the three
# ramps taken together cancel its slow part, so it goes through their joint
# transfer from the observation time.
OBSERVATION_S = 10.0
CONVERSION_S = 170e-6
UPPER_HZ = 1e9

# Between a crossing and the next ramp's release lie the comparator's delay,
# the synchronizer, the select gap and the 64 settling cycles.
CLOCK_S = 50e-9
CYCLES_BETWEEN_READINGS = 67

# Quiet mode: N whole fine conversions back to back, the row at N = 16
QUIET_COUNT = 16
QUIET_COUNTS = (4, 16, 64)

# The comparator's delay at the fine slope is not known to the bench, so the
# conversion period takes the designed 3 us a reading.
FINE_DELAY_S = 3.0e-6
GAP_S = CYCLES_BETWEEN_READINGS * CLOCK_S + FINE_DELAY_S

# The transfer of N readings is followed point by point up to this many
# multiples of 1/Tc, with this many points in each of its ripples; above it
# the ripple is replaced by its mean of 1/N.
COMB_PERIODS = 64
COMB_POINTS = 16


def read_raw(path):
    """Real vectors of an ngspice ASCII raw file, by name."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        first = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise ValueError(f"{path}: not an ngspice ASCII raw file") from error
    numbers = " ".join(lines[first:]).split()
    if len(numbers) != points * (count + 1):
        raise ValueError(f"{path}: {len(numbers)} values, expected {points * (count + 1)}")
    table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    return {name: table[:, index] for index, name in enumerate(names)}


def band(frequency, density, low, high=UPPER_HZ):
    """Integral of a density from low to high, trapezoids in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise ValueError("a noise spectrum needs rising frequencies and non-negative densities")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or low >= high:
        raise ValueError(f"band {low:g} Hz to {high:g} Hz is outside the spectrum")
    grid = np.log(frequency)
    edges = np.log([low, high])
    inside = (grid > edges[0]) & (grid < edges[1])
    points = np.concatenate([[edges[0]], grid[inside], [edges[1]]])
    values = np.interp(points, grid, density * frequency)
    return float(trapezoid(values, points))


def ramp_windows(durations, gap):
    """(release, length) of each ramp of a conversion, from its release to its crossing, one gap apart."""
    windows = []
    release = 0.0
    for duration in durations:
        if duration <= 0:
            raise ValueError("a ramp needs a positive duration")
        windows.append((release, duration))
        release += duration + gap
    return windows


def window_top(windows):
    """Frequency above which a window transfer's ripple is replaced by its mean."""
    return COMB_PERIODS / min(length for _, length in windows)


def window_weight(frequency, windows, weights):
    """|H(f)|^2 of a weighted sum of a current's integrals over several windows, in s^2.

    Above COMB_PERIODS over the shortest window the ripple is replaced by its
    mean, each window's 1/(2 pi^2 f^2) times its weight squared.
    """
    frequency = np.asarray(frequency, dtype=float)
    if len(windows) != len(weights) or not windows:
        raise ValueError("every window needs one weight")
    transfer = np.zeros(frequency.shape, dtype=complex)
    for (release, length), weight in zip(windows, weights):
        middle = release + length / 2
        transfer += weight * length * np.sinc(frequency * length) * np.exp(-2j * math.pi * frequency * middle)
    mean = sum(weight**2 for weight in weights) / (2 * math.pi**2 * np.maximum(frequency, 1e-30) ** 2)
    return np.where(frequency <= window_top(windows), np.abs(transfer) ** 2, mean)


def window_grid(low, high, windows, count=1, period=None):
    """Frequencies that follow the windows' joint transfer, and that of N readings one period apart."""
    span = max(release + length for release, length in windows)
    points = [averaging_grid(low, high, count, period or span)]
    top = min(high, window_top(windows))
    if top > low:
        points.append(np.arange(low, top, 1 / (COMB_POINTS * span)))
        points.append([top])
    grid = np.unique(np.concatenate(points))
    return grid[(grid >= low) & (grid <= high)]


def average_weight(frequency, count, period):
    """|(1/N) sum_k exp(-j 2 pi f k Tc)|^2 of N readings one period Tc apart."""
    if count < 1 or period <= 0:
        raise ValueError("averaging needs one or more readings and a positive period")
    angle = math.pi * np.asarray(frequency, dtype=float) * period
    sine = np.sin(angle)
    peak = np.abs(sine) < 1e-12
    ratio = np.sin(count * angle) / (count * np.where(peak, 1.0, sine))
    return np.where(peak, 1.0, ratio**2)


def averaging_grid(low, high, count, period):
    """Frequencies that follow the transfer of N readings: a log grid, and a linear one under its ripple."""
    points = [np.exp(np.linspace(math.log(low), math.log(high), int(math.log(high / low) / 1e-3) + 2))]
    top = min(high, COMB_PERIODS / period)
    if count > 1 and top > low:
        points.append(np.arange(low, top, 1 / (COMB_POINTS * count * period)))
        points.append([top])
    grid = np.unique(np.concatenate(points))
    return grid[(grid >= low) & (grid <= high)]


def averaged_weight(points, count, period):
    """The transfer of N readings on a grid, its mean 1/N above COMB_PERIODS / Tc."""
    exact = average_weight(points, count, period)
    return np.where(points <= COMB_PERIODS / period, exact, 1.0 / count)


def averaged_band(frequency, density, low, count, period, high=UPPER_HZ):
    """Integral of a density times the transfer of N readings one period apart."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    band(frequency, density, low, high)
    points = averaging_grid(low, high, count, period)
    values = np.interp(np.log(points), np.log(frequency), density * frequency) / points
    return float(trapezoid(values * averaged_weight(points, count, period), points))


def block_of(name):
    """Block that a per-device noise vector belongs to; bench parts are their own group."""
    for part in re.split(r"[.:]", name.lower()):
        if part in BLOCKS:
            return part[1:]
    return "bench"


def contributions(vectors):
    """Per-device output noise densities summed by block, with the frequency axis."""
    if "frequency" not in vectors:
        raise ValueError("noise raw file has no frequency vector")
    groups = {}
    for name, density in vectors.items():
        # Device totals only; the kit adds sub-vectors such as .1overf and .id.
        if not name.startswith("onoise.") and not name.startswith("onoise_"):
            continue
        if name == "onoise_spectrum":
            continue
        device = name.split(".", 1)[1] if name.startswith("onoise.") else name.split("_", 1)[1]
        if name.startswith("onoise.") and re.search(r"\.msky130_fd_pr__\w+\.\w+$", name):
            continue
        if name.startswith("onoise_") and re.search(r"_(1overf|thermal|shot)$", name):
            continue
        block = block_of(device)
        groups[block] = groups.get(block, 0) + density
    if not groups:
        raise ValueError("noise raw file has no per-device contributions")
    return vectors["frequency"], groups


def reading_variance(vectors, gain, count=1, period=None, low=None):
    """Input-referred variance of one reading by block: core from the observation time, the rest from one conversion.

    With count and period, each block's spectrum is weighted by the transfer of
    that many readings one period apart. low replaces both lower limits.
    """
    frequency, groups = contributions(vectors)
    variance = {}
    for block, density in groups.items():
        start = low or (1 / OBSERVATION_S if block == "core" else 1 / CONVERSION_S)
        if count == 1:
            variance[block] = band(frequency, density, start) / gain**2
        else:
            variance[block] = averaged_band(frequency, density, start, count, period) / gain**2
    return variance


def leg_variance(vectors, capacitance, windows, weights, count=1, period=None, low=1 / OBSERVATION_S):
    """Variance of a weighted sum of ramp voltages at their crossings, from the leg's current noise.

    Each ramp integrates the leg current over its own window. With count and
    period, the sum is averaged over that many conversions one period apart.
    """
    frequency = np.asarray(vectors["frequency"], dtype=float)
    density = np.asarray(vectors["onoise_spectrum"], dtype=float)
    if np.any(density <= 0):
        raise ValueError("the leg current noise must be positive at every frequency")
    high = frequency[-1]
    if low < frequency[0] * (1 - 1e-9) or low >= high:
        raise ValueError(f"band from {low:g} Hz is outside the spectrum")
    points = window_grid(low, high, windows, count, period)
    spectrum = np.exp(np.interp(np.log(points), np.log(frequency), np.log(density)))
    weight = window_weight(points, windows, weights)
    if count > 1:
        weight = weight * averaged_weight(points, count, period)
    return float(trapezoid(spectrum * weight, points)) / capacitance**2


def core_correlation(node_vn1, node_vp3, probe, theta):
    """Correlation of the core's noise on Vn1 and Vp3 at each frequency.

    The three runs are taken in one state: the core's noise at vn1, at vp3, and
    at vn1 - theta vp3 (the probe). Their difference gives the in-phase part of
    the cross spectrum, which is divided by the two node densities.
    """
    if theta <= 0:
        raise ValueError("theta must be positive")
    densities = []
    frequency = None
    for name, vectors in (("vn1", node_vn1), ("vp3", node_vp3), ("probe", probe)):
        axis, groups = contributions(vectors)
        if "core" not in groups:
            raise ValueError(f"{name} run has no core devices")
        if frequency is not None and (axis.shape != frequency.shape or not np.allclose(axis, frequency)):
            raise ValueError(f"{name} run has another frequency axis")
        frequency = axis
        densities.append(np.asarray(groups["core"], dtype=float))
    vn1, vp3, difference = densities
    if np.any(vn1 <= 0) or np.any(vp3 <= 0):
        raise ValueError("core noise at vn1 and vp3 must be positive at every frequency")
    correlation = (vn1 + theta**2 * vp3 - difference) / (2 * theta * np.sqrt(vn1 * vp3))
    # A coefficient past 1 means the runs were not taken in one state.
    if np.any(np.abs(correlation) > 1.01):
        raise ValueError(f"correlation of {np.max(np.abs(correlation)):.3f} between vn1 and vp3 is not possible")
    return frequency, np.clip(correlation, -1.0, 1.0)


def core_theta_variance(frequency, vn1, vp3, correlation, theta, delay, low=1 / OBSERVATION_S, high=UPPER_HZ,
                        count=1, period=None):
    """Variance of Vn1 - theta Vp3 from the core, as the two readings see it.

    vn1 and vp3 are the core's input-referred densities in each reading, and
    correlation is that of the core's noise on the two nodes. The Vp3 reading
    is taken delay seconds after the Vn1 reading, so the shared part enters
    through cos(2 pi f delay); the transfers are taken as in phase. With count
    and period, the readings are averaged over that many conversions.
    """
    frequency = np.asarray(frequency, dtype=float)
    vn1 = np.asarray(vn1, dtype=float)
    vp3 = np.asarray(vp3, dtype=float)
    correlation = np.asarray(correlation, dtype=float)
    if not vn1.shape == vp3.shape == correlation.shape == frequency.shape:
        raise ValueError("core densities and correlation need one frequency axis")
    if np.any(vn1 <= 0) or np.any(vp3 <= 0) or delay < 0:
        raise ValueError("core densities must be positive and the delay not negative")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or low >= high:
        raise ValueError(f"band {low:g} Hz to {high:g} Hz is outside the spectrum")

    # Dense log grid, so that the cosine is followed up to 100 periods of the
    # delay; above that it is replaced by its mean of zero.
    if count == 1:
        grid = np.linspace(math.log(low), math.log(high), int(math.log(high / low) / 1e-3) + 2)
        points = np.exp(grid)
    else:
        points = averaging_grid(low, high, count, period)
        grid = np.log(points)
    logs = np.log(frequency)
    first = np.exp(np.interp(grid, logs, np.log(vn1)))
    second = np.exp(np.interp(grid, logs, np.log(vp3)))
    shared = np.interp(grid, logs, correlation) * np.sqrt(first * second)
    phase = np.where(points * delay < 100, np.cos(2 * math.pi * points * delay), 0.0)
    density = first + theta**2 * second - 2 * theta * shared * phase
    if count == 1:
        return float(trapezoid(density * points, grid))
    return float(trapezoid(density * averaged_weight(points, count, period), points))


def reading_weights(theta):
    """Weight of the ground, Vn1 and Vp3 readings in Vn1 - theta Vp3."""
    return -(1 - theta), 1.0, -theta


def temperature_noise(readings, vn1, vp3, slope, joint=None):
    """Temperature noise by block, in C rms.

    readings maps each reading (ground, vn1, vp3) to input-referred variances by block.
    Every block but the core adds independent noise to all three readings, and the
    ground reading enters both differences. joint maps a block to a variance of
    Vn1 - theta Vp3 that its readings do not hold, such as noise whose effect on
    the readings is referred together, and adds to that block's share. The
    shares are added in power.
    """
    theta = vn1 / vp3
    if slope == 0 or vn1 <= 0 or vp3 <= 0:
        raise ValueError("Vn1, Vp3 and dTheta/dT must be non-zero")
    joint = joint or {}
    blocks = set(joint).union(*(set(readings[name]) for name in READINGS))
    shares = {}
    for block in sorted(blocks):
        ground, high, low = (readings[name].get(block, 0.0) for name in READINGS)
        if block == "core":
            ground = 0.0
        variance = sum(weight**2 * value for weight, value in zip(reading_weights(theta), (ground, high, low)))
        shares[block] = math.sqrt(variance + joint.get(block, 0.0)) / vp3 / abs(slope)
    total = math.sqrt(sum(value**2 for value in shares.values()))
    return total, shares


def low_frequency_gain(vectors):
    """Gain from the input source to the output at the lowest frequency of a .noise run."""
    output, referred = vectors["onoise_spectrum"][0], vectors["inoise_spectrum"][0]
    if not output > 0 or not referred > 0:
        raise ValueError("noise run has no input-referred spectrum to take its gain from")
    return math.sqrt(output / referred)


def summarise(folder, log_name, temperature):
    """Figures of one noise bench run from its log and the raw files its deck wrote."""
    folder = Path(folder)
    found = kit.values((folder / log_name).read_text())
    needed = ["vn1", "vp3", "theta_slope", "ramp_current_na", "ramp_early", "ramp_late", "trip_ground"]
    missing = [name for name in needed if name not in found]
    if missing:
        raise ValueError(f"noise bench printed no {', '.join(missing)}")
    if found["vn1"] < 0.2 or found["vp3"] < 0.15:
        raise ValueError(f"reference not in its working state (Vn1 {found['vn1']:.3f} V, Vp3 {found['vp3']:.3f} V)")
    current = found["ramp_current_na"] * 1e-9
    # The free ramp is read at 4 us and 10 us.
    capacitance = current * 6e-6 / (found["ramp_late"] - found["ramp_early"])
    if not 1e-12 < capacitance < 1e-10:
        raise ValueError(f"ramp capacitance of {capacitance * 1e12:.3g} pF is not plausible")
    ramp = read_raw(folder / "noise.ramp")
    spectra = {}
    core = {}
    durations = {}
    for name, level in zip(READINGS, (0.0, found["vn1"], found["vp3"])):
        vectors = read_raw(folder / f"noise.{name}")
        gain = low_frequency_gain(vectors)
        spectra[name] = (vectors, gain)
        frequency, groups = contributions(vectors)
        if "core" in groups:
            core[name] = (frequency, groups["core"] / gain**2)
        durations[name] = capacitance * (level + found["trip_ground"]) / current
    period = conversion_period(durations.values())
    windows = ramp_windows([durations[name] for name in READINGS], GAP_S)
    theta = found["vn1"] / found["vp3"]
    reset = BOLTZMANN * (temperature + 273.15) / capacitance

    def averaged(count=1, low=None):
        return {name: reading_variance(*spectra[name], count, period, low) for name in READINGS}

    # core noise on Vn1 and Vp3 referred together
    frequency, correlation = core_correlation(read_raw(folder / "noise.core_vn1"),
                                              read_raw(folder / "noise.core_vp3"),
                                              read_raw(folder / "noise.theta"), theta)
    if "vn1" not in core or "vp3" not in core:
        raise ValueError("the Vn1 and Vp3 readings carry no core noise")
    for name in ("vn1", "vp3"):
        axis = core[name][0]
        if axis.shape != frequency.shape or not np.allclose(axis, frequency):
            raise ValueError(f"the {name} reading and the core runs have other frequency axes")
    crossings = [release + length for release, length in windows]
    delay = crossings[2] - crossings[1]

    # The leg's current noise goes through the three ramps' joint transfer, and
    # the reset kT/C is a reading's own.
    def referred(count=1):
        readings = averaged(count)
        for name in READINGS:
            readings[name].pop("core", None)
        core_theta = core_theta_variance(frequency, core["vn1"][1], core["vp3"][1], correlation, theta, delay,
                                         count=count, period=period)
        weights = reading_weights(theta)
        leg = leg_variance(ramp, capacitance, windows, weights, count, period)
        leg += reset * sum(weight**2 for weight in weights) / count
        return temperature_noise(readings, found["vn1"], found["vp3"], found["theta_slope"],
                                 {"core": core_theta, "ramp": leg})

    total, shares = referred()
    _, independent = temperature_noise(averaged(), found["vn1"], found["vp3"], found["theta_slope"])
    # The former core figure, with its noise on Vn1 and Vp3 taken as independent,
    # is printed beside the others.
    figures = {
        "core_independent_c": independent["core"],
        "core_correlation_10hz": float(np.interp(math.log(10.0), np.log(frequency), correlation)),
        "core_correlation_10khz": float(np.interp(math.log(1e4), np.log(frequency), correlation)),
        "readings_apart_us": delay * 1e6,
        "conversion_period_us": period * 1e6,
    }

    # quiet mode
    for count in QUIET_COUNTS:
        quiet_total, quiet_shares = referred(count)
        if count == QUIET_COUNT:
            figures.update({f"quiet_{block}_c": value for block, value in sorted(quiet_shares.items())})
            figures["quiet_temperature_rms_c"] = quiet_total
        else:
            figures[f"quiet{count}_temperature_rms_c"] = quiet_total

    # Reading-to-reading noise of each code, which is all that dithers the sums.
    # The leg's share is half that of the difference of one ramp and the same
    # ramp a conversion later.
    changing = averaged(low=1 / period)
    for name, (_, length) in zip(READINGS, windows):
        pair = [(0.0, length), (period, length)]
        leg = leg_variance(ramp, capacitance, pair, (math.sqrt(0.5), -math.sqrt(0.5)))
        variance = sum(changing[name].values()) + leg + reset
        figures[f"reading_noise_{name}_counts"] = reading_counts(variance, capacitance, current)
    return total, shares, capacitance, figures


def conversion_period(durations):
    """Tc of one fine conversion: three ramps, each with its gap, settling, synchronizer and comparator delay."""
    durations = list(durations)
    if len(durations) != 3 or min(durations) <= 0:
        raise ValueError("a conversion needs three positive ramp times")
    return sum(durations) + 3 * GAP_S


def reading_counts(variance, capacitance, current):
    """A voltage variance at the crossing as rms counts of the fine ramp."""
    if variance < 0 or capacitance <= 0 or current <= 0:
        raise ValueError("counts need a variance, a capacitance and a current")
    return math.sqrt(variance) * capacitance / current / CLOCK_S


def report(total, shares, capacitance, figures):
    lines = ["note: fine-mode noise is an estimate from .noise, quantization excluded",
             f"ramp_capacitance_pf = {capacitance * 1e12:.3f}"]
    for block, value in sorted(shares.items()):
        lines.append(f"{block}_c = {value:.5f}")
    for name, value in figures.items():
        lines.append(f"{name} = {value:.5f}")
    lines.append(f"temperature_rms_c = {total:.5f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", nargs="?", default="run", choices=["run", "post"])
    parser.add_argument("--mode", default="fine", choices=["fine"])
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    if args.command == "post":
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SystemExit("SIGNOFF_DIR is not set")
        log_name = "run.log"
        temperature = float(os.environ["SIGNOFF_TEMP"])
    else:
        at = kit.corner(args.corner)
        folder = kit.ROOT / "build" / "noise" / at.name
        deck = kit.assemble(kit.ROOT / "benches" / "noise_fine.sp", at)
        kit.run(deck, folder, "noise_fine")
        log_name = "noise_fine.log"
        temperature = at.temp
    print(report(*summarise(folder, log_name, temperature)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
