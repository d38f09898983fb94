"""Datasheet and README result tables from the values of sign-off runs."""

import argparse
import csv
import json
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic", "layout", "configured"}
TYPICAL = "tt"
NOT_MEASURED = "not measured"
GENERATOR = "python/zapthermo/datasheet.py"

ROWS_BEGIN = "<!-- begin datasheet rows -->"
ROWS_END = "<!-- end datasheet rows -->"
RESULTS_BEGIN = "<!-- begin results -->"
RESULTS_END = "<!-- end results -->"


class DatasheetError(ValueError):
    pass


@dataclass
class Value:
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return self.where.split()[0]


@dataclass
class Row:
    name: str
    bench: str
    about: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    values: list = field(default_factory=list)
    kind: str = ""
    status: str = ""


@dataclass
class Run:
    name: str
    config: Path
    folder: Path
    label: str
    rows: list
    cells: list
    drawn: set
    report: dict | None


# Configuration

def load_config(path, root):
    """A configuration with its included files merged in: lists add up, tables join."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no configuration {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    merged = {}
    for include in as_list(data.pop("include", None)):
        merge(merged, load_config(Path(root) / include, root))
    merge(merged, data)
    return merged


def merge(into, other):
    """Included entries first, so the locked rows lead the table."""
    for key, value in other.items():
        if key not in into:
            into[key] = value
        elif isinstance(value, list) and isinstance(into[key], list):
            into[key] = into[key] + value
        elif isinstance(value, dict) and isinstance(into[key], dict):
            merge(into[key], value)


def as_list(value):
    if value is None:
        return []
    return [value] if isinstance(value, str) else list(value)


def drawn_cells(config):
    library = config.get("library", {})
    cells = as_list(library.get("cells"))
    drawn = set(cells) if library.get("layout") else set()
    for entry in config.get("cell", []):
        if entry.get("layout"):
            drawn.add(entry["name"])
    return cells, drawn


def spec_rows(config):
    rows = []
    for entry in config.get("spec", []):
        name = entry.get("name")
        figure = entry.get("figure", "")
        if not name or "." not in figure:
            raise DatasheetError(f"a [[spec]] entry has no name or no BENCH.FIGURE figure: {entry}")
        rows.append(Row(name, figure.split(".")[0], entry.get("about", name), entry.get("unit", ""),
                        entry.get("min"), entry.get("max"), bool(entry.get("stretch"))))
    if not rows:
        raise DatasheetError("the configuration has no [[spec]] rows")
    return rows


# Run outputs

def read_values(path):
    """Values by row from a values.csv; anything that does not read as such a file raises."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values file {path}")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise DatasheetError(f"{path}: expected the columns {','.join(COLUMNS)}, found {header}")
        found = {}
        for number, line in enumerate(reader, start=2):
            if not line:
                continue
            if len(line) != len(COLUMNS):
                raise DatasheetError(f"{path}:{number}: expected {len(COLUMNS)} fields, found {len(line)}")
            row, where, text, unit, netlist = (item.strip() for item in line)
            if not row or not where:
                raise DatasheetError(f"{path}:{number}: no row name or no place")
            if netlist not in NETLISTS:
                raise DatasheetError(f"{path}:{number}: unknown netlist {netlist!r}")
            if not text:
                found.setdefault(row, [])
                continue
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value {text!r} is not finite")
            found.setdefault(row, []).append(Value(where, value, unit, netlist))
    return found


def read_verdicts(path):
    """Status of each row in signoff's table.md, by the row's description."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no table {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise DatasheetError(f"{path}: the table has no Row or Status column")
    found = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: a line has {len(cells)} cells against {len(header)}: {line}")
        found[cells[header.index("Row")]] = cells[header.index("Status")]
    return found


def short_status(text, stretch):
    """signoff's status in a word or two; the kind column says what was simulated."""
    if not text:
        return "not in this run"
    for word in ("not measured", "missed", "met"):
        if text.startswith(word):
            return word + (" (stretch)" if stretch else "")
    return text


# Kind of each row

def deck_words(path, seen=None):
    """Words of a deck and of the files it includes, comments left out."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen or not path.is_file():
        return set()
    seen.add(path)
    words = set()
    for line in path.read_text().replace("$ROOT", str(kit.ROOT)).splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = re.match(r"(?i)\.include\s+(\S+)", stripped)
        if match:
            words |= deck_words(path.parent / match[1].strip("\"'"), seen)
            continue
        words.update(re.findall(r"[A-Za-z_][\w]*", stripped.split(";")[0]))
    return words


def short_name(cell, prefix):
    return cell[len(prefix):] if prefix and cell.startswith(prefix) and cell != prefix.rstrip("_") else cell


def cells_of_bench(bench, cells, root):
    if "cell" in bench:
        return as_list(bench["cell"])
    if "deck" in bench:
        words = deck_words(Path(root) / bench["deck"])
        return [cell for cell in cells if cell in words]
    return []


def extracted_in_run(run_folder, cells, drawn):
    """Cells that a run simulated from their layout: netlists/CELL.spice against CELL.schematic.spice."""
    netlists = Path(run_folder) / "netlists"
    extracted = set()
    for cell in cells:
        if (netlists / f"{cell}.spice").is_file():
            extracted.add(cell)
        elif not (netlists / f"{cell}.schematic.spice").is_file() and cell in drawn:
            extracted.add(cell)
    return extracted


def describe(simulated, extracted, prefix, named=False):
    names = [short_name(cell, prefix) for cell in simulated]
    drawn = [name for cell, name in zip(simulated, names) if cell in extracted]
    if len(drawn) == len(names):
        return f"extracted {', '.join(names)}" if named else "extracted"
    if not drawn:
        return f"schematic {', '.join(names)}" if named else "schematic"
    return f"extracted {', '.join(drawn)}, rest schematic"


def kind(row, benches, cells, extracted, prefix, root):
    bench = benches.get(row.bench)
    if bench is None:
        return "no bench"
    simulated = cells_of_bench(bench, cells, root)
    netlists = {value.netlist for value in row.values} or {"configured" if "command" in bench else "schematic"}
    kinds = []
    for netlist in sorted(netlists):
        if netlist == "layout":
            kinds.append("extracted")
        elif netlist == "configured" and not simulated:
            kinds.append("logic")
        elif netlist == "configured" and "command" in bench:
            kinds.append("model fed by " + describe(simulated, extracted, prefix, named=True))
        else:
            kinds.append(describe(simulated, extracted, prefix))
    return " and ".join(kinds)


# Loading a run

def config_name(values_path):
    folder = Path(values_path).parent
    return folder.parent.name if folder.name == "spec" else folder.name


def run_label(name, folder):
    if (Path(folder) / "report.json").is_file():
        return f"full sign-off run of `signoff run signoff/{name}.toml`"
    return f"`signoff sim` run of `signoff/{name}.toml` (no report.json, so not a full run)"


def load_run(values_path, root, name=None):
    values_path = Path(values_path)
    name = name or config_name(values_path)
    config_path = Path(root) / "signoff" / f"{name}.toml"
    config = load_config(config_path, root)
    spec_folder = values_path.parent
    run_folder = spec_folder.parent if spec_folder.name == "spec" else spec_folder

    values = read_values(values_path)
    verdicts = read_verdicts(spec_folder / "table.md")
    rows = spec_rows(config)
    known = {row.name for row in rows}
    unknown = sorted(set(values) - known)
    if unknown:
        raise DatasheetError(f"{values_path}: rows {', '.join(unknown)} are not in {config_path.name}")

    cells, drawn = drawn_cells(config)
    extracted = extracted_in_run(run_folder, cells, drawn)
    benches = {bench["name"]: bench for bench in config.get("bench", []) if "name" in bench}
    prefix = name.split("_")[0] + "_"
    for row in rows:
        row.values = values.get(row.name, [])
        row.kind = kind(row, benches, cells, extracted, prefix, root)
        row.status = short_status(verdicts.get(row.about, ""), row.stretch)

    report = None
    if (run_folder / "report.json").is_file():
        try:
            report = json.loads((run_folder / "report.json").read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{run_folder / 'report.json'}: {error}") from None
    return Run(name, config_path, run_folder, run_label(name, run_folder), rows, cells, drawn, report)


# Figures

def number(value):
    if value == 0:
        return "0"
    size = abs(value)
    if size >= 1000:
        return f"{value:,.0f}"
    if size >= 1e-3:
        return f"{value:.4g}"
    return f"{value:.2g}"


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def limit(row):
    parts = []
    if row.minimum is not None:
        parts.append(f"at least {number(row.minimum)}")
    if row.maximum is not None:
        parts.append(f"at most {number(row.maximum)}")
    return with_unit(" and ".join(parts) or "none", row.unit)


def spread(row):
    """Least, typical and greatest figure, each with where it was taken."""
    if not row.values:
        return NOT_MEASURED, NOT_MEASURED, NOT_MEASURED
    unit = row.values[0].unit or row.unit
    least = min(row.values, key=lambda value: value.value)
    greatest = max(row.values, key=lambda value: value.value)
    typical = [value.value for value in row.values if value.corner == TYPICAL]
    if not typical:
        typ = f"no {TYPICAL} value"
    elif len(typical) == 1:
        typ = with_unit(number(typical[0]), unit)
    else:
        typ = f"{with_unit(number(statistics.median(typical)), unit)} (median of {len(typical)})"
    return (f"{with_unit(number(least.value), unit)} ({least.where})", typ,
            f"{with_unit(number(greatest.value), unit)} ({greatest.where})")


# Tables

def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(cells) + " |" for cells in lines]
    return "\n".join(out)


def rows_table(run, full):
    lines = []
    for row in run.rows:
        least, typ, greatest = spread(row)
        name = f"{row.name} (stretch)" if row.stretch else row.name
        if full:
            lines.append([name, row.about, limit(row), least, typ, greatest, row.kind, row.bench, row.status])
        else:
            lines.append([name, limit(row), least, typ, greatest, row.kind, row.status])
    if full:
        header = ["Row", "Description", "Limit", "Min", f"Typ ({TYPICAL})", "Max", "Kind", "Bench", "Status"]
    else:
        header = ["Row", "Limit", "Min", f"Typ ({TYPICAL})", "Max", "Kind", "Status"]
    return table(header, lines)


def layout_table(runs):
    cells = []
    for run in runs:
        cells += [cell for cell in run.cells if cell not in cells]
    lines = []
    for cell in cells:
        drawn = any(cell in run.drawn for run in runs)
        found = None
        for run in runs:
            figures = (run.report or {}).get("figures", {})
            if f"{cell}.area_um2" in figures:
                found = run, figures
                break
        if not drawn:
            lines.append([cell, "not drawn", "", "", "", ""])
        elif found is None:
            lines.append([cell, "drawn", NOT_MEASURED, NOT_MEASURED, NOT_MEASURED, ""])
        else:
            run, figures = found
            lines.append([cell, "drawn", check_text(run, "drc", cell), check_text(run, "lvs", cell),
                          f"{number(figures[f'{cell}.area_um2'])} um2", run.label])
    return table(["Cell", "Layout", "DRC", "LVS", "Area", "Run"], lines)


def check_text(run, check, cell):
    for item in run.report.get("checks", {}).get(check, {}).get("items", []):
        if item.get("name") == cell:
            return f"{item.get('status', '')}: {item.get('text', '')}".strip(": ")
    return NOT_MEASURED


def generated(runs, full):
    parts = [f"Generated by `make datasheet` ({GENERATOR}) from spec/values.csv and spec/table.md of each "
             "run named below. Edit the generator or rerun it, not this part."]
    for run in runs:
        parts.append(f"Rows of `signoff/{run.name}.toml`, from the {run.label}:")
        parts.append(rows_table(run, full))
    parts.append("Layout of each cell, from the report.json of the same runs:")
    parts.append(layout_table(runs))
    return "\n\n".join(parts)


def replace_between(text, begin, end, body, path):
    start = text.find(begin)
    stop = text.find(end)
    if start < 0 or stop < start or text.count(begin) != 1 or text.count(end) != 1:
        raise DatasheetError(f"{path} must hold exactly one {begin} followed by one {end}")
    return text[:start + len(begin)] + "\n" + body + "\n" + text[stop:]


def write(path, begin, end, body):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no file {path}")
    path.write_text(replace_between(path.read_text(), begin, end, body, path))


def default_values(root):
    configs = sorted(path for path in (Path(root) / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
    return [str(Path(root) / "build" / "signoff" / path.stem / "spec" / "values.csv") for path in configs]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="*",
                        help="values.csv of a run, or NAME=PATH to name its configuration "
                             "(default build/signoff/NAME/spec/values.csv for every signoff/NAME.toml)")
    parser.add_argument("--root", default=str(kit.ROOT))
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(argv)

    root = Path(args.root)
    try:
        runs = []
        for item in args.values or default_values(root):
            name, _, path = item.partition("=") if "=" in item and not Path(item).exists() else ("", "", item)
            runs.append(load_run(path, root, name or None))
        write(root / args.datasheet, ROWS_BEGIN, ROWS_END, generated(runs, full=True))
        write(root / args.readme, RESULTS_BEGIN, RESULTS_END, generated(runs, full=False))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for run in runs:
        measured = sum(1 for row in run.rows if row.values)
        print(f"{run.name}: {len(run.rows)} rows, {measured} measured, from {run.folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
