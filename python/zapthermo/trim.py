"""Trim error of the channel from a temperature sweep of the core with its loads."""

import argparse
import os
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import agreement, blocks, kit, model, sweep

START_C = -20
STOP_C = 85
STEP_C = 1
HOLD_V = 0.35
AC_HZ = 100e3
SAME_STATE_V = 1e-4

# Each leg's output resistance comes from two more operating points at the first temperature.
LEG_LEVELS_V = (0.1, 0.6)
CORNERS = ("tt", "ss", "ff")
RECORD_SEEDS = range(1, 11)
RECORD_PARTS = 200
RECORD_SEED = 1

# The default reltol leaves Vn1 up to about 0.4 mV apart between two solutions
# of one point, which is a fifth of a degree.
OPTIONS = ".option reltol=1e-6 vntol=1e-9 abstol=1e-15"

# The ramp node is held at mid-scale, so the leg steered onto it is read as a
# current in the hold source. The mux rests on ground, as between conversions.
BENCH = """
rsupply supply vdd 0.5
csupply vdd 0 10p
xcore vdd 0 vn1 vp3 vbp vbpc ibias 0 zapthermo_core
vprobe ibias ibias_load 0
xramp vdd 0 vbp vbpc fast fine reset ramp zapthermo_ramp
vhold ramp 0 dc {hold} ac 1
xmux vdd 0 vn1 vp3 sel_gnd sel_vn1 sel_vp3 vin zapthermo_mux
xcomparator vdd 0 ibias_load ramp vin cmp 0 zapthermo_comparator

vfast fast_pin 0 0
vfine fine_pin 0 {vdd}
rfast fast_pin fast 1k
rfine fine_pin fine 1k
rreset reset 0 1k
rsel_gnd sel_gnd vdd 1k
rsel_vn1 sel_vn1 0 1k
rsel_vp3 sel_vp3 0 1k
"""


@dataclass
class Sweep:
    temp_c: np.ndarray
    vn1: np.ndarray
    vp3: np.ndarray
    reference_current: np.ndarray
    fine_current: np.ndarray
    fast_current: np.ndarray
    capacitance: float
    fine_resistance: float = np.inf
    fast_resistance: float = np.inf


Setup = blocks.Setup


def start_header(header):
    """The corner's header with its temperature moved to the start of the sweep."""
    text, found = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {START_C}", header)
    if found != 1:
        raise ValueError(f"the header must hold exactly one .temp line, found {found}")
    return text


def circuit(setup):
    """The core and its loads from the netlist that signoff gives, schematics for any block it lacks."""
    return "\n".join([start_header(setup.header), f".include {kit.CELLS}", setup.netlist, blocks.leaf_cells(setup),
                      BENCH.format(hold=HOLD_V, vdd="{vdd}")])


def settle_deck(setup, names):
    """A transient from 0 V supply that prints the core's inner nodes at its end."""
    lines = ["* trim: core and loads settling", circuit(setup), "vsupply supply 0 pwl(0 0 10u {vdd})", ".option klu",
             *sweep.settle_control(names)]
    return "\n".join(lines) + "\n"


def sweep_deck(setup, guess):
    """Ramp node capacitance, then a temperature sweep in fine mode and one in fast mode."""
    sweep_line = f"dc temp {START_C} {STOP_C} {STEP_C}"
    traces = "v(vn1) v(vp3) i(vprobe) i(vhold)"
    legs = {}
    for leg in ("fine", "fast"):
        legs[leg] = []
        for index, level in enumerate(LEG_LEVELS_V):
            legs[leg] += [f"alter vhold dc={level:g}", "op", f"let {leg}_leg_{index} = i(vhold)",
                          f"print {leg}_leg_{index}"]
        legs[leg].append(f"alter vhold dc={HOLD_V}")
    lines = ["* trim: core and loads over temperature", circuit(setup), "vsupply supply 0 {vdd}", guess, OPTIONS,
             ".control",
             *legs["fine"],
             "op", "let op_current = i(vprobe)", "print op_current",
             f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
             f"let ramp_capacitance = abs(imag(i(vhold))) / (2 * pi * {AC_HZ:g})", "print ramp_capacitance",
             sweep_line, f"wrdata fine.txt {traces}",
             f"alter vfast dc={setup.vdd:g}", "alter vfine dc=0",
             *legs["fast"],
             sweep_line, f"wrdata fast.txt {traces}",
             ".endc"]
    return "\n".join(lines) + "\n"


def read_sweep(folder, capacitance, fine_resistance=np.inf, fast_resistance=np.inf):
    """Both temperature sweeps, checked to be one working state."""
    temp_c, fine = sweep.read_table(Path(folder) / "fine.txt", 4)
    fast_temp_c, fast = sweep.read_table(Path(folder) / "fast.txt", 4)
    expected = np.arange(START_C, STOP_C + STEP_C / 2, STEP_C)
    for temperatures in (temp_c, fast_temp_c):
        if temperatures.shape != expected.shape or np.any(np.abs(temperatures - expected) > 1e-6):
            raise kit.SimulationError(f"the sweep did not run from {START_C} C to {STOP_C} C in {STEP_C} C steps")
    for traces in (fine, fast):
        if np.any(traces[:, 2] < sweep.WORKING_CURRENT):
            raise kit.SimulationError("a temperature point fell to zero current")
        if np.any(traces[:, 3] <= 0):
            raise kit.SimulationError("a ramp leg gave no current into the ramp node")
    if np.any(np.abs(fine[:, :2] - fast[:, :2]) > SAME_STATE_V):
        raise kit.SimulationError("Vn1 or Vp3 moved with the ramp mode, so a sweep left the working state")
    return Sweep(temp_c, fine[:, 0], fine[:, 1], fine[:, 2], fine[:, 3], fast[:, 3], capacitance,
                 fine_resistance, fast_resistance)


def simulate(setup):
    names = sweep.nodes(blocks.core_text(setup.netlist))
    settled = kit.values(kit.run(settle_deck(setup, names), setup.folder, "settle"))
    if settled.get("settled_current", 0) < sweep.WORKING_CURRENT:
        raise kit.SimulationError("the reference did not start")

    log = kit.run(sweep_deck(setup, sweep.nodeset(settled, names)), setup.folder, "sweep")
    found = kit.values(log)
    legs = [f"{leg}_leg_{index}" for leg in ("fine", "fast") for index in range(len(LEG_LEVELS_V))]
    for name in ("op_current", "ramp_capacitance", *legs):
        if name not in found:
            raise kit.SimulationError(f"the sweep printed no {name}")
    if found["op_current"] < sweep.WORKING_CURRENT:
        raise kit.SimulationError("the sweep's operating point is at zero current")
    resistances = [model.fit_leg(LEG_LEVELS_V, [found[f"{leg}_leg_{index}"] for index in range(len(LEG_LEVELS_V))],
                                 HOLD_V)[1] for leg in ("fine", "fast")]
    return read_sweep(setup.folder, found["ramp_capacitance"], *resistances)


def converter(result, mode):
    """The model's converter for the sweep: each leg over temperature and the designed comparator."""
    current, resistance = ((result.fine_current, result.fine_resistance) if mode is model.FINE
                           else (result.fast_current, result.fast_resistance))
    ramp = model.Ramp(current, (result.capacitance,) * 3, resistance, HOLD_V)
    return model.Converter(ramp, model.designed_comparator(ramp, mode), 0.0)


def full_converter(result, blocks_converter):
    """The fine-mode converter with the ramp and comparator from their own block runs.

    The leg current follows the sweep over temperature; the output resistance,
    the capacitance in each reading, the start level and the trip points come
    from the block runs at the corner's temperature.
    """
    return replace(blocks_converter, ramp=replace(blocks_converter.ramp, current=result.fine_current))


def figures(result, process, fine=None):
    """The row's figure and those printed beside it."""
    fine = converter(result, model.FINE) if fine is None else fine
    error, phase, span = model.worst_quantized_error(result.temp_c, result.vn1, result.vp3, fine, model.FINE)
    error_fast, _, span_fast = model.worst_quantized_error(result.temp_c, result.vn1, result.vp3,
                                                            converter(result, model.FAST), model.FAST)
    found = {
        "error_c": error,
        "curvature_c": model.curvature_error(result.temp_c, result.vn1, result.vp3),
        "error_fast_c": error_fast,
        "dp_span_min": span,
        "dp_span_fast_min": span_fast,
        "vp3_27c_mv": float(np.interp(27.0, result.temp_c, result.vp3)) * 1e3,
        "ramp_capacitance_pf": result.capacitance * 1e12,
    }
    found.update(quiet_figures(result, process, fine))
    return found, phase


def quiet_figures(result, process, fine):
    """Quiet-mode errors: sums of N fine conversions with the dither, and the same without it or the bow."""
    noise = model.reading_noise(process)

    def worst(count, dither=True, curvature=model.QUIET_CURVATURE):
        return model.worst_quiet_error(result.temp_c, result.vn1, result.vp3, fine, model.FINE, count, noise,
                                       dither, curvature)[0]

    return {
        "quiet_error_c": worst(model.QUIET_COUNT),
        "quiet_error_undithered_c": worst(model.QUIET_COUNT, dither=False),
        "quiet_error_plain_c": worst(model.QUIET_COUNT, curvature=0.0),
        "quiet4_error_c": worst(4),
        "quiet64_error_c": worst(64),
    }


def table(result, phase, fine=None, every=5):
    """Fine-mode conversion and error at every few degrees, at the worst grid phase."""
    fine = converter(result, model.FINE) if fine is None else fine
    errors, (d0, dn, dp) = model.quantized_trim_errors(result.temp_c, result.vn1, result.vp3, fine,
                                                       model.FINE, phase)
    curvature = model.trim_errors(result.temp_c, result.vn1 / result.vp3)
    theta = model.theta_from_codes(d0, dn, dp)
    lines = [f"{'temp C':>7} {'Vn1 V':>8} {'Vp3 V':>8} {'I uA':>7} {'D0':>5} {'Dn':>5} {'Dp':>5} "
             f"{'theta':>8} {'error C':>8} {'curv. C':>8}"]
    for index, temperature in enumerate(result.temp_c):
        if round(temperature) % every:
            continue
        lines.append(f"{temperature:7.1f} {result.vn1[index]:8.4f} {result.vp3[index]:8.4f} "
                     f"{result.reference_current[index] * 1e6:7.4f} {d0[index]:5d} {dn[index]:5d} {dp[index]:5d} "
                     f"{theta[index]:8.5f} {errors[index]:8.3f} {curvature[index]:8.3f}")
    return "\n".join(lines)


def report(found):
    return "\n".join(f"{name} = {value:.6g}" for name, value in found.items())


def corner_run(corner_name, out):
    """Sweep and fine-mode block runs of one corner without mismatch, and the full model's converter."""
    setup = blocks.local_setup(corner_name, out)
    result = simulate(setup)
    return setup, result, full_converter(result, agreement.predict(setup, "fine").converter)


def print_corner(corner_name, result, full):
    process = kit.corner(corner_name).process
    found, phase = figures(result, process, full)
    designed, _ = figures(result, process)
    trips = ", ".join(f"{name} {trip * 1e3:.2f} mV" for name, trip in zip(model.READINGS, full.comparator.trip_v))
    print(f"Trim at corner {corner_name}, no mismatch (schematic core, ngspice sweep and block runs, full model)")
    print(f"trim points {model.TRIM_TEMPERATURES_C[0]:g} C and {model.TRIM_TEMPERATURES_C[1]:g} C, "
          f"fine mode at the worst of {model.GRID_PHASES} grid phases ({phase:.4f} of a clock period)")
    print(f"fine trip points above vin: {trips}; leg output resistance {full.ramp.resistance * 1e-9:.3g} GOhm")
    print(table(result, phase, full))
    print()
    print(report(found))
    print(f"error_c with the first part's comparator constant = {designed['error_c']:.6g}")
    print(f"quiet_error_c with the first part's comparator constant = {designed['quiet_error_c']:.6g}")
    print(f"fine mode: one conversion {found['error_c']:.3f} C, quiet N = {model.QUIET_COUNT} "
          f"{found['quiet_error_c']:.3f} C")
    print()


def draw_parts(samples, count, seed):
    """Model parts drawn from a normal distribution with the samples' mean and covariance.

    Each sample is a row of values over the sweep; a part is the mean plus the
    samples' deviations weighted by independent normal draws, which has the
    samples' covariance.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[0] < 2:
        raise ValueError("the parts need two or more simulated samples")
    deviations = samples - samples.mean(axis=0)
    weights = np.random.default_rng(seed).standard_normal((count, samples.shape[0]))
    return samples.mean(axis=0) + weights @ deviations / np.sqrt(samples.shape[0] - 1)


def record(corners, out, parts=RECORD_PARTS, seed=RECORD_SEED):
    """Trim error of model parts drawn from ten mismatch samples, and the fine-mode error in 1 C steps."""
    lines = ["# Trim record", "# Generated by make trim-record (python -m zapthermo.trim record); do not edit.",
             f"# Schematic core. Parts drawn with seed {seed} from the mismatch samples {RECORD_SEEDS[0]} to "
             f"{RECORD_SEEDS[-1]}; fine mode, worst of {model.GRID_PHASES} grid phases.", ""]
    for corner_name in corners:
        _, nominal, full = corner_run(corner_name, out)
        print_corner(corner_name, nominal, full)
        process = kit.corner(corner_name).process
        found, phase = figures(nominal, process, full)
        errors, _ = model.quantized_trim_errors(nominal.temp_c, nominal.vn1, nominal.vp3, full, model.FINE, phase)

        samples, sample_errors = [], []
        for sample in RECORD_SEEDS:
            result = simulate(blocks.local_setup(corner_name, out, seed=sample))
            if not np.array_equal(result.temp_c, nominal.temp_c):
                raise kit.SimulationError("a mismatch sample swept other temperatures")
            samples.append(np.concatenate([result.vn1, result.vp3, result.fine_current]))
            sample_errors.append(figures(result, process, full_converter(result, full))[0]["error_c"])

        size = nominal.temp_c.size
        part_errors = []
        for values in draw_parts(samples, parts, seed):
            vn1, vp3, current = values[:size], values[size:2 * size], values[2 * size:]
            converter = replace(full, ramp=replace(full.ramp, current=current))
            part_errors.append(model.worst_quantized_error(nominal.temp_c, vn1, vp3, converter, model.FINE)[0])
        part_errors = np.array(part_errors)

        lines += [f"## {corner_name}", "",
                  f"nominal error_c = {found['error_c']:.4f} C at phase {phase:.4f}, curvature_c = "
                  f"{found['curvature_c']:.4f} C",
                  "simulated samples error_c: " + " ".join(f"{error:.3f}" for error in sample_errors),
                  f"{parts} parts: mean {part_errors.mean():.3f} C, median {np.median(part_errors):.3f} C, "
                  f"95th percentile {np.percentile(part_errors, 95):.3f} C, largest {part_errors.max():.3f} C",
                  f"parts over 2.0 C: {int(np.sum(part_errors > 2.0))}, over 1.0 C: {int(np.sum(part_errors > 1.0))}",
                  "", "fine-mode error without mismatch, 1 C steps (temp C, error C):"]
        lines += [" ".join(f"{temperature:4.0f} {error:+.3f}" for temperature, error in
                           zip(nominal.temp_c[start:start + 8], errors[start:start + 8]))
                  for start in range(0, size, 8)]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", nargs="?", default="run", choices=["run", "bench", "record"])
    parser.add_argument("--corner", action="append", help="corner to run (repeat for more); all three by default")
    parser.add_argument("--seed", type=int, help="mismatch sample; none gives the corner without mismatch")
    parser.add_argument("--out", default=str(kit.ROOT / "build" / "trim"))
    parser.add_argument("--record", help="file that the record is written to")
    args = parser.parse_args(argv)

    if args.command == "bench":
        setup = blocks.bench_setup()
        process = os.environ.get("SIGNOFF_PROCESS")
        if not process:
            raise SystemExit("not run by signoff: SIGNOFF_PROCESS not set")
        result = simulate(setup)
        found, phase = figures(result, process)
        # Every degree, so the datasheet can plot the error of each sample.
        (setup.folder / "trim_table.txt").write_text(table(result, phase, every=1) + "\n")
        print(report(found))
        return 0

    corners = args.corner or list(CORNERS)
    if args.command == "record":
        text = record(corners, args.out)
        print(text)
        if args.record:
            Path(args.record).write_text(text + "\n")
        return 0

    nominal = {}
    for corner_name in corners:
        if args.seed is None:
            _, result, full = corner_run(corner_name, args.out)
            print_corner(corner_name, result, full)
            nominal[corner_name] = result
            continue
        result = simulate(blocks.local_setup(corner_name, args.out, seed=args.seed))
        found, phase = figures(result, kit.corner(corner_name).process)
        print(f"Trim at corner {corner_name}, mismatch seed {args.seed} (schematic core, ngspice sweep, "
              "first part's comparator constant)")
        print(table(result, phase))
        print()
        print(report(found))
    if set(CORNERS) <= set(nominal):
        print(curvature_report([nominal[name] for name in CORNERS]))
    return 0


def curvature_report(results):
    """The fixed bow of the quiet equation, fitted to nominal sweeps before quantization."""
    curvature, residual = model.fit_curvature([(result.temp_c, result.vn1, result.vp3) for result in results])
    return "\n".join([f"Quiet-mode curvature from the nominal sweeps at {', '.join(CORNERS)}, before quantization",
                      f"quiet_curvature_fit = {curvature:.6g}",
                      f"quiet_curvature_residual_c = {residual:.6g}",
                      f"quiet_curvature_in_model = {model.QUIET_CURVATURE:.6g}"])


if __name__ == "__main__":
    sys.exit(main())
