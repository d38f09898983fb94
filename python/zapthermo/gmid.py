"""gm/ID tables of the four core device types, swept in ngspice."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import kit

DEVICES = ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"]
LENGTHS = [0.5, 1.0, 2.0, 4.0, 8.0, 20.0]
WIDTH = 4.0
VDS = 0.6
STEP = 0.005
TABLE_GMID = [5, 10, 15, 20, 24]
COLUMNS = ["l_um", "vgs", "id_a", "id_per_w", "gm_id", "gain", "ft_hz", "vth"]


def _instance(device, length, index):
    model = f"sky130_fd_pr__{device}"
    drain = f"d{index}"
    if device.startswith("n"):
        body, gate, source, supply = "0", "gn", "0", "dn"
    else:
        body, gate, source, supply = "sp", "gp", "sp", "dp"
    # Junctions sized as a single finger with 0.29 um diffusion
    diffusion = 0.29 * WIDTH
    perimeter = 2 * (WIDTH + 0.29)
    lines = [f"vm{index} {supply} {drain} 0",
             f"xm{index} {drain} {gate} {source} {body} {model} w={WIDTH} l={length} nf=1 "
             f"ad={diffusion:.4g} as={diffusion:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"]
    probes = [f"@m.xm{index}.m{model}[{name}]" for name in ("gm", "gds", "cgg", "vth")]
    return lines, [f"i(vm{index})"] + probes


def deck(corner, device):
    """One DC sweep of VGS at |VDS| = 0.6 V for every length of one device type."""
    lines = [f"* gm/ID sweep {device} {corner.name}", kit.header(corner)]
    lines += [".param vsupply=1.8", "vsp sp 0 {vsupply}"]
    vector = []
    for index, length in enumerate(LENGTHS):
        body, probes = _instance(device, length, index)
        lines += body
        vector += probes
    if device.startswith("n"):
        lines += ["vgn gn 0 0", f"vdn dn 0 {VDS}"]
        sweep = f"dc vgn 0 1.8 {STEP}"
    else:
        # The PMOS gate is swept down from its source, so the sweep variable is VSG.
        lines += ["vgp sp gp 0", f"vdp sp dp {VDS}"]
        sweep = f"dc vgp 0 1.8 {STEP}"
    lines += [".save " + " ".join(vector), ".control", sweep,
              "wrdata sweep.txt " + " ".join(vector), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(path, count):
    """Columns of a wrdata file: one sweep value and five probes for each of count devices."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * 5 * count:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {2 * 5 * count}")
    vgs = data[:, 0]
    blocks = []
    for index in range(count):
        values = data[:, 10 * index + 1:10 * index + 10:2]
        blocks.append((vgs, values))
    return blocks


def figures(vgs, current, gm, gds, cgg, width):
    """gm/ID, current density, intrinsic gain and fT of one device from its sweep."""
    current = np.abs(current)
    if np.any(current <= 0) or np.any(cgg <= 0):
        raise ValueError("current and gate capacitance must be positive over the sweep")
    gm = np.abs(gm)
    return {
        "vgs": vgs,
        "id_a": current,
        "id_per_w": current / width,
        "gm_id": gm / current,
        "gain": gm / np.abs(gds),
        "ft_hz": gm / (2 * np.pi * cgg),
    }


def at_gmid(table, target):
    """Current density, gain and fT where gm/ID first falls through target above its peak."""
    gm_id = table["gm_id"]
    peak = int(np.argmax(gm_id))
    below = np.nonzero(gm_id[peak:] <= target)[0]
    if target > gm_id[peak] or below.size == 0 or below[0] == 0:
        return None
    upper = peak + int(below[0])
    lower = upper - 1
    share = (gm_id[lower] - target) / (gm_id[lower] - gm_id[upper])
    return {name: float(table[name][lower] + share * (table[name][upper] - table[name][lower]))
            for name in ("vgs", "id_per_w", "gain", "ft_hz")}


def build(corner, device, folder):
    run_folder = Path(folder) / "runs" / f"{device}_{corner.name}"
    kit.run(deck(corner, device), run_folder, "sweep", timeout=600)
    rows = []
    for length, (vgs, values) in zip(LENGTHS, parse(run_folder / "sweep.txt", len(LENGTHS))):
        current, gm, gds, cgg, vth = values.T
        skip = np.abs(current) > 1e-13
        table = figures(vgs[skip], current[skip], gm[skip], gds[skip], cgg[skip], WIDTH)
        table["vth"] = np.abs(vth[skip])
        table["l_um"] = np.full(skip.sum(), length)
        rows.append(table)
    return rows


def write(rows, path):
    data = np.column_stack([np.concatenate([table[name] for table in rows]) for name in COLUMNS])
    np.savetxt(path, data, delimiter=",", header=",".join(COLUMNS), comments="", fmt="%.6g")


def summary(results):
    """Text table of current density, gain and fT at a few gm/ID values."""
    lines = [f"gm/ID tables, W = {WIDTH} um, |VDS| = {VDS} V (schematic, ngspice)", ""]
    for (device, corner), rows in results.items():
        lines.append(f"{device} {corner}")
        lines.append(f"{'L um':>6} {'gm/ID':>6} {'VGS V':>7} {'ID/W A/um':>11} {'gm/gds':>8} {'fT Hz':>10} {'Vth V':>7}")
        for table in rows:
            length = table["l_um"][0]
            vth = float(np.interp(0.9, table["vgs"], table["vth"]))
            for target in TABLE_GMID:
                row = at_gmid(table, target)
                if row is None:
                    continue
                lines.append(f"{length:6.2f} {target:6.1f} {row['vgs']:7.3f} {row['id_per_w']:11.3e} "
                             f"{row['gain']:8.1f} {row['ft_hz']:10.3e} {vth:7.3f}")
            peak = float(np.max(table["gm_id"]))
            lines.append(f"{length:6.2f}   peak gm/ID {peak:.1f}")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corners", default="tt,ss,ff")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    results = {}
    for name in args.corners.split(","):
        at = kit.corner(name)
        for device in DEVICES:
            rows = build(at, device, out)
            write(rows, out / f"{device}_{name}.csv")
            results[(device, name)] = rows
    text = summary(results)
    (out / "summary.txt").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
