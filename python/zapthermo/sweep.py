"""Vn1 and Vp3 of the core over temperature and supply, and the headroom of its stacks."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from . import kit, model

CORE = kit.ROOT / "circuit" / "zapthermo_core.spice"
SUPPLIES = [1.62, 1.8, 1.98]
TEMPERATURES = list(range(-20, 90, 5))
WORKING_CURRENT = 0.3e-6
BOLTZMANN_OVER_Q = 8.617333e-5
HEADROOM_RULE = 0.15

# Stacks from vdd to vss and the devices in each that must stay saturated
STACKS = {
    "mirror input": ["mirror_input", "cascode_input", "input_cascode", "pair_1"],
    "pair unit": ["mirror_unit", "cascode_unit"],
    "gate device": ["mirror_gate", "cascode_gate"],
    "cascode bias": ["bias_cascode", "bias_sink"],
    "vn1": ["mirror_vn1", "cascode_vn1"],
    "vp3 replica": ["mirror_replica", "cascode_replica"],
    "ibias": ["mirror_ibias", "cascode_ibias"],
}
CASCODES = ["cascode_input", "cascode_unit", "cascode_gate", "cascode_vn1", "cascode_replica",
            "cascode_ibias", "input_cascode", "bias_cascode"]
SATURATED = CASCODES + ["mirror_input", "mirror_unit", "mirror_gate", "mirror_vn1", "mirror_replica",
                        "mirror_ibias", "bias_sink", "pair_1"]

# The comparator's bias diode stands in as the ibias load; the other outputs drive gates only.
BENCH = """
xcore vdd 0 vn1 vp3 vbp vbpc ibias 0 zapthermo_core
vprobe ibias ibias_load 0
xload ibias_load ibias_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
"""


def devices(text):
    """Instance name and model of every transistor of the core subcircuit."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].lower().startswith("x") and words[5].startswith("sky130_fd_pr__"):
            found[words[0][1:].lower()] = words[5]
    if not found:
        raise ValueError("no transistors found in the core netlist")
    return found


def nodes(text):
    """Inner nodes of the core subcircuit (ports excluded)."""
    ports = set()
    inner = set()
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "zapthermo_core"]:
            ports = set(words[2:])
        elif len(words) > 5 and words[0].lower().startswith("x"):
            inner.update(words[1:5])
    return sorted(inner - ports)


def settle_control(names):
    """Control lines of an 80 us power-up transient that print each named core node and the current at its end."""
    lines = [".control", "tran 50n 80u", "let last = length(time) - 1"]
    for name in names:
        lines.append(f"let node_{name} = v(xcore.{name})[last]")
        lines.append(f"print node_{name}")
    return lines + ["let settled_current = i(vprobe)[last]", "print settled_current", ".endc"]


def settle_deck(at, vdd, names, temp=None):
    """A transient from 0 V supply that prints every inner node at its end."""
    lines = [f"* core settling at {vdd} V", kit.header(at, temp=temp, vdd=vdd), CORE.read_text(), BENCH,
             "vsupply vdd 0 pwl(0 0 10u {vdd})", *settle_control(names)]
    return "\n".join(lines) + "\n"


def nodeset(settled, names):
    return ".nodeset " + " ".join(f"v(xcore.{name})={settled[f'node_{name}']:.6g}" for name in names)


def temperature_deck(at, vdd, guess, table):
    """A DC sweep of temperature that starts from the settled state and follows it."""
    lines = [f"* core over temperature at {vdd} V", kit.header(at, temp=TEMPERATURES[0], vdd=vdd),
             CORE.read_text(), BENCH, "vsupply vdd 0 {vdd}", guess, ".control",
             f"dc temp {TEMPERATURES[0]} {TEMPERATURES[-1]} {TEMPERATURES[1] - TEMPERATURES[0]}",
             f"wrdata {table} v(vn1) v(vp3) i(vprobe) v(xcore.triode)", ".endc"]
    return "\n".join(lines) + "\n"


def headroom_deck(at, vdd, guess, found):
    """Operating point at the corner's temperature and lowest supply, with each device's VDS and VDSAT."""
    lines = [f"* core headroom at {vdd} V", kit.header(at, vdd=vdd), CORE.read_text(), BENCH,
             "vsupply vdd 0 {vdd}", guess, ".control", "op", "let op_current = i(vprobe)", "print op_current"]
    for name, model in found.items():
        device = f"@m.xcore.x{name}.m{model}"
        lines.append(f"let vds_{name} = abs({device}[vds])")
        lines.append(f"let vdsat_{name} = abs({device}[vdsat])")
        lines.append(f"print vds_{name} vdsat_{name}")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def read_table(path, columns):
    """Rows of a wrdata file holding one sweep column and a value for each of columns traces."""
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0 or data.shape[1] != 2 * columns:
        raise ValueError(f"{path}: expected {2 * columns} columns, found {data.shape[1] if data.size else 0}")
    return data[:, 0], data[:, 1::2]


def margins(values, names):
    """VDS - VDSAT of each named device, from 'vds_NAME' and 'vdsat_NAME' figures."""
    result = {}
    for name in names:
        try:
            result[name] = values[f"vds_{name}"] - values[f"vdsat_{name}"]
        except KeyError as missing:
            raise ValueError(f"no operating point figure {missing} for {name}") from None
    return result


def stack_spare(values, stacks=STACKS):
    """Spare voltage of each stack: the sum of its saturated devices' margins."""
    return {stack: sum(margins(values, names).values()) for stack, names in stacks.items()}


def worst(table):
    """Name and value of the smallest entry."""
    if not table:
        raise ValueError("nothing to compare")
    name = min(table, key=table.get)
    return name, table[name]


def curvature(temperatures, vn1, vp3, current, v4):
    """Figures that show how far the core is from the Oguey and PTAT laws over a sweep."""
    temperatures, vn1, vp3, current, v4 = (np.asarray(series, dtype=float)
                                           for series in (temperatures, vn1, vp3, current, v4))
    if not (len(temperatures) == len(vn1) == len(vp3) == len(current) == len(v4)) or len(temperatures) < 3:
        raise ValueError("every series needs the same three or more points")
    if np.any(vp3 <= 0) or np.any(v4 <= 0) or np.any(current <= 0):
        raise ValueError("vp3, v4 and the current must be positive at every point")

    def span_pct(series):
        return float(np.ptp(series) / np.mean(series) * 100)

    kelvin = temperatures + model.KELVIN
    thermal = BOLTZMANN_OVER_Q * kelvin
    errors = model.trim_errors(temperatures, vn1 / vp3)
    # Vn1 over a PTAT Vp3 through the middle point: the curvature of Vn1 alone
    middle = len(temperatures) // 2
    ptat = vp3[middle] * kelvin / kelvin[middle]
    return {
        "v4_ratio_cold": float(v4[0] / (thermal[0] * np.log(8))),
        "v4_ratio_hot": float(v4[-1] / (thermal[-1] * np.log(8))),
        "v4_over_t_span_pct": span_pct(v4 / kelvin),
        "current_ratio": float(current[-1] / current[0]),
        "vp3_over_t_span_pct": span_pct(vp3 / kelvin),
        "vp3_over_v4_span_pct": span_pct(vp3 / v4),
        "vn1_slope_mv_per_k": float(np.polyfit(temperatures, vn1, 1)[0] * 1e3),
        "residual_c": float(np.max(np.abs(errors))),
        "residual_vn1_alone_c": float(np.max(np.abs(model.trim_errors(temperatures, vn1 / ptat)))),
    }


def theta_slope(temperatures, vn1, vp3):
    """Least-squares slope of Theta = Vn1 / Vp3 in 1/K."""
    temperatures, vn1, vp3 = (np.asarray(series, dtype=float) for series in (temperatures, vn1, vp3))
    if len(temperatures) < 2 or not (len(temperatures) == len(vn1) == len(vp3)):
        raise ValueError("temperature, vn1 and vp3 need two or more points of equal length")
    if np.any(vp3 <= 0) or not np.all(np.isfinite(vn1 / vp3)):
        raise ValueError("vp3 must be positive at every point")
    return float(np.polyfit(temperatures, vn1 / vp3, 1)[0])


def run(corner_name, out):
    at = kit.corner(corner_name)
    text = CORE.read_text()
    names = nodes(text)
    found = devices(text)
    folder = Path(out) / corner_name
    rows = []

    # Temperature sweep at each supply
    for vdd in SUPPLIES:
        settled = kit.values(kit.run(settle_deck(at, vdd, names, TEMPERATURES[0]), folder, f"settle_{vdd}"))
        if settled.get("settled_current", 0) < WORKING_CURRENT:
            raise kit.SimulationError(f"reference did not start at {vdd} V")
        guess = nodeset(settled, names)
        table = folder / f"temperature_{vdd}.txt"
        kit.run(temperature_deck(at, vdd, guess, table.name), folder, f"temperature_{vdd}")
        temperatures, traces = read_table(table, 4)
        if np.any(traces[:, 2] < WORKING_CURRENT):
            raise kit.SimulationError(f"a temperature point at {vdd} V fell to zero current")
        for temperature, (vn1, vp3, current, v4) in zip(temperatures, traces):
            rows.append((at.name, vdd, round(float(temperature), 3), vn1, vp3, current, v4))

    # Headroom at the corner's temperature and lowest supply
    vdd = min(SUPPLIES)
    settled = kit.values(kit.run(settle_deck(at, vdd, names), folder, "settle_headroom"))
    values = kit.values(kit.run(headroom_deck(at, vdd, nodeset(settled, names), found), folder, "headroom"))
    if values.get("op_current", 0) < WORKING_CURRENT:
        raise kit.SimulationError("headroom operating point is at zero current")
    return rows, margins(values, SATURATED), stack_spare(values), found, values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(kit.ROOT / "build" / "sweep"))
    args = parser.parse_args(argv)

    rows, device_margins, spare, found, values = run(args.corner, args.out)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{args.corner}.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "vdd_v", "temp_c", "vn1_v", "vp3_v", "current_ua", "v4_mv", "theta"])
        for corner_name, vdd, temperature, vn1, vp3, current, v4 in rows:
            writer.writerow([corner_name, vdd, temperature, f"{vn1:.6f}", f"{vp3:.6f}",
                             f"{current * 1e6:.5f}", f"{v4 * 1e3:.4f}", f"{vn1 / vp3:.6f}"])

    print(f"Core sweep, corner {args.corner} (schematic, ngspice), written to {path}")
    print(f"{'vdd V':>6} {'temp C':>7} {'Vn1 V':>8} {'Vp3 V':>8} {'I uA':>8} {'V4 mV':>7} {'theta':>8}")
    for _, vdd, temperature, vn1, vp3, current, v4 in rows:
        print(f"{vdd:6.2f} {temperature:7.1f} {vn1:8.4f} {vp3:8.4f} {current * 1e6:8.4f} {v4 * 1e3:7.2f} "
              f"{vn1 / vp3:8.4f}")

    # Curvature at each supply
    trim = " C and ".join(f"{point:g}" for point in model.TRIM_TEMPERATURES_C)
    print()
    print(f"Curvature, trimmed at {trim} C, before mismatch and quantization")
    print(f"{'vdd V':>6} {'V4/UTln8':>15} {'V4/T':>6} {'I85/I-20':>8} {'Vp3/T':>6} {'Vp3/V4':>6} "
          f"{'dVn1/dT':>8} {'dTheta/dT':>9} {'residual':>8} {'Vn1 alone':>9}")
    print(f"{'':>6} {'-20 C / 85 C':>15} {'span %':>6} {'':>8} {'span %':>6} {'span %':>6} "
          f"{'mV/K':>8} {'1/K':>9} {'C':>8} {'C':>9}")
    for vdd in SUPPLIES:
        chosen = np.array([row[2:] for row in rows if row[1] == vdd])
        temperatures, vn1, vp3, current, v4 = chosen.T
        figures = curvature(temperatures, vn1, vp3, current, v4)
        slope = theta_slope(temperatures, vn1, vp3)
        ratios = f"{figures['v4_ratio_cold']:.3f} / {figures['v4_ratio_hot']:.3f}"
        print(f"{vdd:6.2f} {ratios:>15} {figures['v4_over_t_span_pct']:6.2f} {figures['current_ratio']:8.4f} "
              f"{figures['vp3_over_t_span_pct']:6.2f} {figures['vp3_over_v4_span_pct']:6.2f} "
              f"{figures['vn1_slope_mv_per_k']:8.3f} {slope:9.5f} {figures['residual_c']:8.3f} "
              f"{figures['residual_vn1_alone_c']:9.3f}")

    print()
    print(f"Headroom at {args.corner}, {min(SUPPLIES)} V, {kit.corner(args.corner).temp:g} C")
    print(f"{'device':<16} {'VDS V':>7} {'VDSAT V':>8} {'margin V':>9}")
    for name, margin in device_margins.items():
        print(f"{name:<16} {values[f'vds_{name}']:7.3f} {values[f'vdsat_{name}']:8.3f} {margin:9.3f}")
    triode = [name for name, margin in device_margins.items() if margin < 0]
    print("devices out of saturation: " + (", ".join(triode) if triode else "none"))
    print(f"{'stack':<16} {'spare V':>7}")
    for stack, value in spare.items():
        print(f"{stack:<16} {value:7.3f}")
    name, value = worst(spare)
    state = "met" if value >= HEADROOM_RULE else "NOT MET"
    print(f"least spare: {name} {value:.3f} V against {HEADROOM_RULE} V, {state}")
    return 0 if value >= HEADROOM_RULE else 1


if __name__ == "__main__":
    sys.exit(main())
