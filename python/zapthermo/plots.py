"""Datasheet plots from the run folders of the trim and noise benches."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import datasheet, kit, sweep

CORNERS = ["tt", "ss", "ff"]
COLOURS = {"tt": "tab:blue", "ss": "tab:green", "ff": "tab:red"}
SHARES = ["core", "ramp", "comparator", "mux", "bench"]
TABLE_HEADER = ["temp", "C", "Vn1", "V", "Vp3", "V", "I", "uA", "D0", "Dn", "Dp", "theta", "error", "C",
                "curv.", "C"]
STRETCH_C = 1.0

PLOTS_BEGIN = "<!-- begin plots -->"
PLOTS_END = "<!-- end plots -->"


class PlotError(ValueError):
    pass


# Run folders

def sample_folders(run, corner):
    """Trim run folders of one corner, in sample order."""
    folders = []
    for folder in (Path(run) / "spec" / "trim").glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{corner}_sample_(\d+)", folder.name)
        if match and folder.is_dir():
            folders.append((int(match[1]), folder))
    return [folder for _, folder in sorted(folders)]


def read_trim_table(path):
    """Temperature and error after trim from a trim_table.txt, at any temperature step."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no trim table {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != TABLE_HEADER:
        raise PlotError(f"{path}: not a trim table (header {lines[0] if lines else 'missing'!r})")
    rows = []
    for line in lines[1:]:
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise PlotError(f"{path}: unreadable line {line!r}") from None
        if len(values) != 10:
            raise PlotError(f"{path}: expected 10 columns in {line!r}")
        rows.append(values)
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two temperatures")
    data = np.array(rows)
    return data[:, 0], data[:, 8]


def read_shares(path):
    """Noise share of each block and the total, in C rms, from the noise bench's post.log."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no noise summary {path}")
    found = kit.values(path.read_text())
    missing = [f"{name}_c" for name in SHARES if f"{name}_c" not in found]
    if missing or "temperature_rms_c" not in found:
        raise PlotError(f"{path}: no {', '.join(missing or ['temperature_rms_c'])}")
    return {name: found[f"{name}_c"] for name in SHARES}, found["temperature_rms_c"]


def label(run, root):
    """Which run made a plot, as the captions print it."""
    run = Path(run).resolve()
    name = run.name
    if (run / "report.json").is_file():
        return f"full sign-off run of `signoff run signoff/{name}.toml`"
    try:
        where = run.relative_to(Path(root).resolve())
    except ValueError:
        where = Path("build/signoff") / name
    return f"`signoff sim -j 1 signoff/zapthermo.toml` run in {where}"


# Plots

def save(plt, canvas, out):
    """PNG with a small palette, which keeps thin-line plots well under 100 kB."""
    from PIL import Image

    canvas.tight_layout()
    canvas.savefig(out)
    plt.close(canvas)
    with Image.open(out) as image:
        small = image.convert("RGB").quantize(colors=64)
    small.save(out, optimize=True)


def figure(width=7.0, height=3.2):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt, plt.figure(figsize=(width, height), dpi=110)


def plot_sensor(run, out):
    plt, canvas = figure()
    vn1_axes = canvas.add_subplot(1, 2, 1)
    vp3_axes = canvas.add_subplot(1, 2, 2)
    count = 0
    for corner in CORNERS:
        folders = sample_folders(run, corner)
        for index, folder in enumerate(folders):
            try:
                temperatures, traces = sweep.read_table(folder / "fine.txt", 4)
            except (OSError, ValueError) as error:
                raise PlotError(f"{folder / 'fine.txt'}: {error}") from None
            name = f"{corner} ({len(folders)} samples)" if index == 0 else None
            vn1_axes.plot(temperatures, traces[:, 0] * 1e3, color=COLOURS[corner], lw=0.7, label=name)
            vp3_axes.plot(temperatures, traces[:, 1] * 1e3, color=COLOURS[corner], lw=0.7, label=name)
            count += 1
    if not count:
        raise PlotError(f"no trim sweeps (spec/trim/CORNER_sample_N/fine.txt) under {run}")
    for axes, name in ((vn1_axes, "Vn1"), (vp3_axes, "Vp3")):
        axes.set_xlabel("temperature (C)")
        axes.set_ylabel(f"{name} (mV)")
        axes.set_title(name)
    vn1_axes.legend(frameon=False)
    save(plt, canvas, out)
    return count


def plot_trim(run, out):
    plt, canvas = figure(height=2.8)
    count = 0
    shared = None
    for column, corner in enumerate(CORNERS):
        axes = canvas.add_subplot(1, len(CORNERS), column + 1, sharey=shared)
        shared = shared or axes
        for folder in sample_folders(run, corner):
            temperatures, errors = read_trim_table(folder / "trim_table.txt")
            axes.plot(temperatures, errors, color=COLOURS[corner], lw=0.7, alpha=0.8)
            count += 1
        for sign in (1, -1):
            axes.axhline(sign * STRETCH_C, color="grey", ls=":", lw=0.8)
        axes.set_title(corner)
        axes.set_xlabel("temperature (C)")
    if not count:
        raise PlotError(f"no trim tables (spec/trim/CORNER_sample_N/trim_table.txt) under {run}")
    shared.set_ylabel("error after trim (C)")
    save(plt, canvas, out)
    return count


def plot_noise(run, out):
    plt, canvas = figure(height=2.6)
    axes = canvas.add_subplot(1, 1, 1)
    found = {}
    for corner in CORNERS:
        path = Path(run) / "spec" / "noise_fine" / corner / "post.log"
        if path.is_file():
            found[corner] = read_shares(path)
    if not found:
        raise PlotError(f"no noise summaries (spec/noise_fine/CORNER/post.log) under {run}")
    width = 0.8 / len(found)
    positions = np.arange(len(SHARES) + 1)
    for index, (corner, (shares, total)) in enumerate(found.items()):
        heights = [shares[name] for name in SHARES] + [total]
        axes.bar(positions + (index - (len(found) - 1) / 2) * width, heights, width, color=COLOURS[corner],
                 label=corner)
    axes.set_xticks(positions, SHARES + ["total"])
    axes.set_ylabel("noise as temperature (C rms)")
    axes.legend(frameon=False)
    save(plt, canvas, out)
    return len(found)


# Captions

def captions(labels, counts):
    sensor, trim, noise = labels
    return "\n\n".join([
        f"Generated by `make plots` (python/zapthermo/plots.py). Edit the generator or rerun it, not this part.",
        "![Vn1 and Vp3 over temperature](plots/vn1_vp3.png)",
        f"Vn1 and Vp3 over temperature at each corner's own supply, from the fine-mode sweeps of the trim "
        f"bench ({counts[0]} mismatch samples in all, extracted core with the ramp, mux and comparator "
        f"as schematic loads), {sensor}.",
        "![Error after trim over temperature](plots/trim_error.png)",
        f"Error after the two-point trim in fine mode for every mismatch sample ({counts[1]} in all), at "
        f"each sample's worst clock phase, from the trim bench's trim_table.txt (model fed by the sweeps "
        f"of the extracted core), {trim}. The dotted lines are the stretch row's 1 C.",
        "![Noise shares by block](plots/noise_shares.png)",
        f"Fine-mode noise referred to temperature by block and in total (estimate from .noise, "
        f"quantization excluded, extracted core), from the noise_fine bench's summary at {counts[2]} "
        f"corners, {noise}. The total is the sum of the shares in power.",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/zapthermo", help="run folder of signoff/zapthermo.toml")
    parser.add_argument("--trim", help="run folder of the trim bench, if not --run")
    parser.add_argument("--noise", help="run folder of the noise_fine bench, if not --run")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--root", default=str(kit.ROOT))
    args = parser.parse_args(argv)

    root = Path(args.root)
    trim = Path(args.trim or args.run)
    noise = Path(args.noise or args.run)
    out = root / args.out
    out.mkdir(parents=True, exist_ok=True)
    try:
        counts = [plot_sensor(trim, out / "vn1_vp3.png"), plot_trim(trim, out / "trim_error.png"),
                  plot_noise(noise, out / "noise_shares.png")]
        text = captions([label(trim, root), label(trim, root), label(noise, root)], counts)
        datasheet.write(root / args.datasheet, PLOTS_BEGIN, PLOTS_END, text)
    except (PlotError, datasheet.DatasheetError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for path in sorted(out.glob("*.png")):
        print(f"{path}: {path.stat().st_size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
