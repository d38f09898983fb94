"""Trim error of the channel from a temperature sweep of the core with its loads."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, model, sweep

START_C = -20
STOP_C = 85
STEP_C = 1
HOLD_V = 0.35
AC_HZ = 100e3
LOADS = ["zapthermo_ramp", "zapthermo_mux", "zapthermo_comparator"]
SAME_STATE_V = 1e-4

# The default reltol leaves Vn1 up to about 0.4 mV apart between two solutions
# of one point, which is a fifth of a degree.
OPTIONS = ".option reltol=1e-6 vntol=1e-9 abstol=1e-15"

# The ramp node is held at mid-scale, so the leg steered onto it is read as a
# current in the hold source. The mux rests on ground, as between conversions.
BENCH = """
rsupply supply vdd 0.5
csupply vdd 0 10p
xcore vdd 0 vn1 vp3 vbp vbpc ibias zapthermo_core
vprobe ibias ibias_load 0
xramp vdd 0 vbp vbpc fast fine reset ramp zapthermo_ramp
vhold ramp 0 dc {hold} ac 1
xmux vdd 0 vn1 vp3 sel_gnd sel_vn1 sel_vp3 vin zapthermo_mux
xcomparator vdd 0 ibias_load ramp vin cmp zapthermo_comparator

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


@dataclass
class Setup:
    header: str
    netlist: str
    vdd: float
    root: Path
    folder: Path


def start_header(header):
    """The corner's header with its temperature moved to the start of the sweep."""
    text, found = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {START_C}", header)
    if found != 1:
        raise ValueError(f"the header must hold exactly one .temp line, found {found}")
    return text


def circuit(setup):
    loads = "\n".join(f".include {setup.root / 'circuit' / (cell + '.spice')}" for cell in LOADS)
    return "\n".join([start_header(setup.header), f".include {kit.CELLS}", setup.netlist, loads,
                      BENCH.format(hold=HOLD_V, vdd="{vdd}")])


def settle_deck(setup, names):
    """A transient from 0 V supply that prints the core's inner nodes at its end."""
    lines = ["* trim: core and loads settling", circuit(setup), "vsupply supply 0 pwl(0 0 10u {vdd})",
             ".control", "tran 50n 80u", "let last = length(time) - 1"]
    for name in names:
        lines.append(f"let node_{name} = v(xcore.{name})[last]")
        lines.append(f"print node_{name}")
    lines += ["let settled_current = i(vprobe)[last]", "print settled_current", ".endc"]
    return "\n".join(lines) + "\n"


def sweep_deck(setup, guess):
    """Ramp node capacitance, then a temperature sweep in fine mode and one in fast mode."""
    sweep_line = f"dc temp {START_C} {STOP_C} {STEP_C}"
    traces = "v(vn1) v(vp3) i(vprobe) i(vhold)"
    lines = ["* trim: core and loads over temperature", circuit(setup), "vsupply supply 0 {vdd}", guess, OPTIONS,
             ".control",
             "op", "let op_current = i(vprobe)", "print op_current",
             f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
             f"let ramp_capacitance = abs(imag(i(vhold))) / (2 * pi * {AC_HZ:g})", "print ramp_capacitance",
             sweep_line, f"wrdata fine.txt {traces}",
             f"alter vfast dc={setup.vdd:g}", "alter vfine dc=0",
             sweep_line, f"wrdata fast.txt {traces}",
             ".endc"]
    return "\n".join(lines) + "\n"


def read_sweep(folder, capacitance):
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
    return Sweep(temp_c, fine[:, 0], fine[:, 1], fine[:, 2], fine[:, 3], fast[:, 3], capacitance)


def simulate(setup):
    names = sweep.nodes(setup.netlist)
    settled = kit.values(kit.run(settle_deck(setup, names), setup.folder, "settle"))
    if settled.get("settled_current", 0) < sweep.WORKING_CURRENT:
        raise kit.SimulationError("the reference did not start")

    log = kit.run(sweep_deck(setup, sweep.nodeset(settled, names)), setup.folder, "sweep")
    found = kit.values(log)
    for name in ("op_current", "ramp_capacitance"):
        if name not in found:
            raise kit.SimulationError(f"the sweep printed no {name}")
    if found["op_current"] < sweep.WORKING_CURRENT:
        raise kit.SimulationError("the sweep's operating point is at zero current")
    return read_sweep(setup.folder, found["ramp_capacitance"])


def figures(result):
    """The row's figure and those printed beside it."""
    fine_slope = model.ramp_slope(result.fine_current, result.capacitance)
    fast_slope = model.ramp_slope(result.fast_current, result.capacitance)
    error, phase, span = model.worst_quantized_error(result.temp_c, result.vn1, result.vp3, fine_slope, model.FINE)
    error_fast, _, span_fast = model.worst_quantized_error(result.temp_c, result.vn1, result.vp3, fast_slope,
                                                            model.FAST)
    return {
        "error_c": error,
        "curvature_c": model.curvature_error(result.temp_c, result.vn1, result.vp3),
        "error_fast_c": error_fast,
        "dp_span_min": span,
        "dp_span_fast_min": span_fast,
        "vp3_27c_mv": float(np.interp(27.0, result.temp_c, result.vp3)) * 1e3,
        "ramp_capacitance_pf": result.capacitance * 1e12,
    }, phase


def table(result, phase, every=5):
    """Fine-mode conversion and error at every few degrees, at the worst grid phase."""
    slope = model.ramp_slope(result.fine_current, result.capacitance)
    errors, (d0, dn, dp) = model.quantized_trim_errors(result.temp_c, result.vn1, result.vp3, slope,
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


def bench_setup():
    """Setup from the variables that signoff gives a command bench."""
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"not run by signoff: {', '.join(missing)} not set")
    return Setup(Path(os.environ["SIGNOFF_HEADER"]).read_text(), Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
                 float(os.environ["SIGNOFF_VDD"]), Path.cwd(), Path(os.environ["SIGNOFF_DIR"]))


def local_setup(corner_name, seed, out):
    at = kit.corner(corner_name)
    folder = Path(out) / (corner_name if seed is None else f"{corner_name}_seed{seed}")
    return Setup(kit.header(at, seed=seed), sweep.CORE.read_text(), at.vdd, kit.ROOT, folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", nargs="?", default="run", choices=["run", "bench"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, help="mismatch sample; none gives the corner without mismatch")
    parser.add_argument("--out", default=str(kit.ROOT / "build" / "trim"))
    args = parser.parse_args(argv)

    if args.command == "bench":
        setup = bench_setup()
        result = simulate(setup)
        found, phase = figures(result)
        # Every degree, so the datasheet can plot the error of each sample.
        (setup.folder / "trim_table.txt").write_text(table(result, phase, every=1) + "\n")
        print(report(found))
        return 0

    setup = local_setup(args.corner, args.seed, args.out)
    result = simulate(setup)
    found, phase = figures(result)
    sample = "no mismatch" if args.seed is None else f"mismatch seed {args.seed}"
    print(f"Trim at corner {args.corner}, {sample} (schematic core, ngspice sweep, model conversion)")
    print(f"trim points {model.TRIM_TEMPERATURES_C[0]:g} C and {model.TRIM_TEMPERATURES_C[1]:g} C, "
          f"fine mode at the worst of {model.GRID_PHASES} grid phases ({phase:.4f} of a clock period)")
    print(table(result, phase))
    print()
    print(report(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
