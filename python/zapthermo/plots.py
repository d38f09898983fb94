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
        return f"`signoff sim` run in {run.relative_to(Path(root).resolve())}"
    except ValueError:
        return f"`signoff sim` run in a folder named {name}"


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


def read_sweeps(run):
    """Temperature, Vn1 and Vp3 of every trim sweep, by corner."""
    found = {}
    for corner in CORNERS:
        for folder in sample_folders(run, corner):
            try:
                temperatures, traces = sweep.read_table(folder / "fine.txt", 4)
            except (OSError, ValueError) as error:
                raise PlotError(f"{folder / 'fine.txt'}: {error}") from None
            found.setdefault(corner, []).append((temperatures, traces[:, 0], traces[:, 1]))
    if not found:
        raise PlotError(f"no trim sweeps (spec/trim/CORNER_sample_N/fine.txt) under {run}")
    return found


def read_trim_tables(run):
    found = {}
    for corner in CORNERS:
        for folder in sample_folders(run, corner):
            found.setdefault(corner, []).append(read_trim_table(folder / "trim_table.txt"))
    if not found:
        raise PlotError(f"no trim tables (spec/trim/CORNER_sample_N/trim_table.txt) under {run}")
    return found


def plot_sensor(found, out):
    plt, canvas = figure()
    vn1_axes = canvas.add_subplot(1, 2, 1)
    vp3_axes = canvas.add_subplot(1, 2, 2)
    for corner, sweeps in found.items():
        for index, (temperatures, vn1, vp3) in enumerate(sweeps):
            name = f"{corner} ({len(sweeps)} samples)" if index == 0 else None
            vn1_axes.plot(temperatures, vn1 * 1e3, color=COLOURS[corner], lw=0.7, label=name)
            vp3_axes.plot(temperatures, vp3 * 1e3, color=COLOURS[corner], lw=0.7, label=name)
    for axes, name in ((vn1_axes, "Vn1"), (vp3_axes, "Vp3")):
        axes.set_xlabel("temperature (C)")
        axes.set_ylabel(f"{name} (mV)")
        axes.set_title(name)
    vn1_axes.legend(frameon=False)
    save(plt, canvas, out)
    return sum(len(sweeps) for sweeps in found.values())


def plot_trim(found, out):
    plt, canvas = figure(height=2.8)
    shared = None
    for column, corner in enumerate(found):
        axes = canvas.add_subplot(1, len(found), column + 1, sharey=shared)
        shared = shared or axes
        for temperatures, errors in found[corner]:
            axes.plot(temperatures, errors, color=COLOURS[corner], lw=0.7, alpha=0.8)
        for sign in (1, -1):
            axes.axhline(sign * STRETCH_C, color="grey", ls=":", lw=0.8)
        axes.set_title(corner)
        axes.set_xlabel("temperature (C)")
    shared.set_ylabel("error after trim (C)")
    save(plt, canvas, out)
    return sum(len(tables) for tables in found.values())


def read_noise(run):
    found = {}
    for corner in CORNERS:
        path = Path(run) / "spec" / "noise_fine" / corner / "post.log"
        if path.is_file():
            found[corner] = read_shares(path)
    if not found:
        raise PlotError(f"no noise summaries (spec/noise_fine/CORNER/post.log) under {run}")
    return found


def plot_noise(found, out):
    plt, canvas = figure(height=2.6)
    axes = canvas.add_subplot(1, 1, 1)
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

def caption(name, source, count):
    """Picture and caption of one plot, naming the run that made it."""
    title, text = {
        "vn1_vp3": ("Vn1 and Vp3 over temperature",
                    f"Vn1 and Vp3 over temperature at each corner's own supply, from the fine-mode sweeps of "
                    f"the trim bench in the {source} ({count} mismatch samples in all, the core, ramp, mux and "
                    f"comparator extracted)."),
        "trim_error": ("Error after trim over temperature",
                       f"Error after the two-point trim in fine mode for every mismatch sample ({count} in all), "
                       f"at each sample's worst clock phase, from the trim tables of the trim bench in the "
                       f"{source} (model fed by the sweeps of the four extracted cells). The dotted lines are the "
                       f"stretch row's 1 C."),
        "noise_shares": ("Noise shares by block",
                         f"Fine-mode noise referred to temperature by block and in total, from the noise_fine "
                         f"bench at {count} corners in the {source} (estimate from .noise, quantization "
                         f"excluded, the four analog cells extracted). The total is the sum "
                         f"of the shares in power."),
    }[name]
    return f"![{title}](plots/{name}.png)\n\n{text} Drawn by `make plots` (python/zapthermo/plots.py)."


def markers(name):
    return f"<!-- begin plot {name} -->", f"<!-- end plot {name} -->"


PLOTS = {
    "vn1_vp3": (read_sweeps, plot_sensor, "trim"),
    "trim_error": (read_trim_tables, plot_trim, "trim"),
    "noise_shares": (read_noise, plot_noise, "noise"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/zapthermo", help="run folder of signoff/zapthermo.toml")
    parser.add_argument("--trim", help="run folder of the trim bench, if not --run")
    parser.add_argument("--noise", help="run folder of the noise_fine bench, if not --run")
    parser.add_argument("--only", help="these plots, with commas between them: " + ", ".join(PLOTS))
    parser.add_argument("--label", help="the run as the captions name it, in place of one read from the folder")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--root", default=str(kit.ROOT))
    args = parser.parse_args(argv)

    root = Path(args.root)
    sources = {"trim": Path(args.trim or args.run), "noise": Path(args.noise or args.run)}
    chosen = args.only.split(",") if args.only else list(PLOTS)
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")
    out = root / args.out
    out.mkdir(parents=True, exist_ok=True)
    # Every input is read before anything is drawn, so a missing one leaves the page as it was.
    try:
        found = {name: PLOTS[name][0](sources[PLOTS[name][2]]) for name in chosen}
        text = (root / args.datasheet).read_text() if (root / args.datasheet).is_file() else ""
        for name in chosen:
            datasheet.replace_between(text, *markers(name), "", root / args.datasheet)
    except (PlotError, datasheet.DatasheetError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    for name in chosen:
        _, draw, source = PLOTS[name]
        count = draw(found[name], out / f"{name}.png")
        source_label = args.label or label(sources[source], root)
        datasheet.write(root / args.datasheet, *markers(name), caption(name, source_label, count))
        path = out / f"{name}.png"
        print(f"{path}: {path.stat().st_size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
