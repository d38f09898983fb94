"""SKY130 model loading and ngspice runs for the project's own scripts."""

import os
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A/libs.tech/combined"
CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

SPICEINIT = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = "typ"


# Same corners as the locked limits file
CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 27.0),
    "ss": Corner("ss", "ss", 1.62, -20.0, "high"),
    "ff": Corner("ff", "ff", 1.98, 85.0, "low"),
}


# Crossings of the specification's ranges, run outside sign-off
CROSSINGS = {
    "ss_hot": Corner("ss_hot", "ss", 1.62, 85.0, "high"),
    "ff_cold": Corner("ff_cold", "ff", 1.98, -20.0, "low"),
    "ff_hot_low_supply": Corner("ff_hot_low_supply", "ff", 1.62, 85.0, "low"),
    "ss_high_supply": Corner("ss_high_supply", "ss", 1.98, -20.0, "high"),
    "ff_passives_high": Corner("ff_passives_high", "ff", 1.98, 85.0, "high"),
    "ss_passives_low": Corner("ss_passives_low", "ss", 1.62, -20.0, "low"),
}


def corner(name):
    try:
        return CORNERS[name] if name in CORNERS else CROSSINGS[name]
    except KeyError:
        known = ", ".join([*CORNERS, *CROSSINGS])
        raise ValueError(f"unknown corner {name!r}; choose one of {known}") from None


def _section(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise ValueError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def models(process, passives="typ", mismatch=False):
    """Model cards of one process corner, with the passives swapped to their own corner."""
    section = process + ("_mm" if mismatch else "")
    text = "\n".join(_section(COMBINED / "sky130.lib.spice", section))
    if passives != "typ":
        # The kit pairs its passive corners with typical transistors only.
        text = text.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
        text = text.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
    return text


def header(at, temp=None, vdd=None, seed=None, cells=False):
    """Models, temperature and vdd of a corner; a seed draws one mismatch sample."""
    lines = [models(at.process, at.passives, seed is not None)]
    lines.append(f".option seed={seed or 1}")
    lines.append(f".temp {at.temp if temp is None else temp}")
    lines.append(f".param vdd={at.vdd if vdd is None else vdd}")
    if cells:
        lines.append(f".include {CELLS}")
    return "\n".join(lines) + "\n"


class SimulationError(RuntimeError):
    pass


_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such command|Unable to open input file|Message: .*fail", re.M)


def environment(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")


def run(deck, folder=None, name="run", timeout=1800):
    """Run a deck in batch mode and return its log; any ngspice error raises."""
    folder = Path(folder or tempfile.mkdtemp(prefix="zapthermo-"))
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment(folder),
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice timed out after {timeout} s on {path}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or _ERROR.search(log):
        found = _ERROR.search(log)
        raise SimulationError(f"ngspice failed on {path}: {found[0] if found else f'exit code {done.returncode}'}")
    return log


def values(log):
    """Every 'name = number' line of a log, by lower-case name; a failed measure raises."""
    failed = re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", log)
    if failed:
        raise SimulationError(f"measure {next(filter(None, failed[0]))} failed")
    found = {}
    for name, number in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", log):
        found[name.lower()] = float(number)
    return found


LEAF_CELLS = ["zapthermo_core", "zapthermo_ramp", "zapthermo_mux", "zapthermo_comparator"]


def assemble(deck_path, at, temp=None, vdd=None, params=None, seed=None):
    """A bench deck made runnable outside sign-off: models, kit cells and leaf cells ahead of it.

    Later .param lines win in ngspice, so the extra parameters go after the deck's own.
    """
    deck_path = Path(deck_path).resolve()
    text = deck_path.read_text().replace("$ROOT", str(ROOT))
    text = re.sub(r"(?im)^(\.include\s+)(?![/$])(\S+)",
                  lambda match: match[1] + str((deck_path.parent / match[2]).resolve()), text)
    title, _, body = text.partition("\n")
    cells = "\n".join(f".include {ROOT / 'circuit' / (cell + '.spice')}" for cell in LEAF_CELLS)
    extra = "\n".join(f".param {name}={value}" for name, value in (params or {}).items())
    body = re.sub(r"(?im)^\s*\.end\s*$", "", body)
    return "\n".join([title, header(at, temp, vdd, seed, cells=True), cells, body, extra, ".end"]) + "\n"
