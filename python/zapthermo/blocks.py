"""Block runs that feed the model's second part, and the transistor conversion it is compared with."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, model, sweep

CLOCK_PERIOD_S = 1.0 / model.CLOCK_HZ
SETTLE_CYCLES = 64

# Timing of the channel testbench: the wake count after the rst_n release
# ends at 44.05 us, and the start at 45 us is sampled by the clock edge at
# 45.05 us, which opens the ground phase.
START_S = 45e-6
FIRST_EDGE_S = 45.05e-6
CONVERSION_STOP = {"fast": 85e-6, "fine": 245e-6}

# Ramp levels of the DC and AC runs on the ramp node
LEVELS_V = (0.01, 0.03, 0.06, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.7)
HOLD_V = 0.35
AC_HZ = 100e3

# After release the ramp transient is read at these times; the first two give the start level.
RAMP_SAMPLES_S = {"fast": (0.5e-6, 1e-6, 2e-6, 4e-6, 6e-6, 8e-6, 10e-6, 12e-6),
                  "fine": (2e-6, 4e-6, 6e-6, 8e-6, 10e-6, 12e-6)}
START_SAMPLES = 2

# The comparator bench's ramp runs this far above vin, past the largest trip seen.
TRIP_SPAN_V = 0.16
PWL_STEP_S = {"fast": 50e-9, "fine": 200e-9}

OPTIONS = ".option reltol=1e-6 vntol=1e-9 abstol=1e-15"
TRANSIENT_OPTIONS = ".option klu"

CORE = """
rsupply supply vdd 0.5
csupply vdd 0 10p
xcore vdd 0 vn1 vp3 vbp vbpc ibias 0 zapthermo_core
xmux vdd 0 vn1 vp3 sel_gnd sel_vn1 sel_vp3 vin zapthermo_mux
"""

# Pins as the sequencer's bridge drives them: 1 ns edges, 100 ohm, a kit buffer.
PIN = """v{pin}_src {pin}_src 0 pwl({points})
r{pin} {pin}_src {pin}_pad 100
x{pin} {pin}_pad 0 0 vdrive vdrive {pin} sky130_fd_sc_hd__buf_1"""

# The supplies ramp up from 50 mV. From 0 V, with the drawn blocks, the first 50 ns took about 3,000
# steps of 20 ps at 25 Newton iterations each, and a block run took 85 s instead of 11 s. Nothing is
# measured during power-up here.
SUPPLIES = """vsupply supply 0 pwl(0 0.05 10u {vdd})
vdrive_src drive_supply 0 pwl(0 0.05 10u {vdd})
rdrive drive_supply vdrive 0.5"""


@dataclass
class Setup:
    header: str
    netlist: str
    vdd: float
    root: Path
    folder: Path


@dataclass
class RampRun:
    """Ramp bench: leg current over the swing, node capacitance per reading, start level."""
    mode: str
    levels: np.ndarray
    current: np.ndarray
    capacitance: np.ndarray
    reset_v: float
    samples_s: tuple
    samples_v: np.ndarray
    vn1: float
    vp3: float


@dataclass
class ComparatorRun:
    """Comparator bench: trip above the settled vin in each reading, and how far vin moved."""
    mode: str
    trip_v: tuple
    vin_v: tuple
    kick_v: tuple
    crossing_s: tuple


@dataclass
class ConversionRun:
    """Transistor conversion: codes and each reading's crossing time from its releasing clock edge."""
    codes: tuple
    crossing_s: tuple
    figures: dict


def bench_setup():
    """Setup from the variables that signoff gives a command bench."""
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"not run by signoff: {', '.join(missing)} not set")
    return Setup(Path(os.environ["SIGNOFF_HEADER"]).read_text(), Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
                 float(os.environ["SIGNOFF_VDD"]), Path.cwd(), Path(os.environ["SIGNOFF_DIR"]))


def local_setup(corner_name, out, seed=None):
    """Setup outside signoff: the corner's header and the schematic leaf cells."""
    at = kit.corner(corner_name)
    folder = Path(out) / (corner_name if seed is None else f"{corner_name}_seed{seed}")
    return Setup(kit.header(at, seed=seed), sweep.CORE.read_text(), at.vdd, kit.ROOT, folder)


def core_text(netlist):
    """The core's subcircuit alone, from a netlist that may hold other cells."""
    match = re.search(r"(?ims)^\.subckt\s+zapthermo_core\b.*?^\.ends\b", netlist)
    if not match:
        raise ValueError("the netlist holds no zapthermo_core subcircuit")
    return match[0]


def leaf_cells(setup):
    """Includes for the leaf cells that the netlist does not define."""
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", setup.netlist))
    return "\n".join(f".include {setup.root / 'circuit' / (cell + '.spice')}"
                     for cell in kit.LEAF_CELLS if cell not in defined)


def circuit(setup):
    """Header, kit cells and leaf cells; the netlist's own kit cells come first and win."""
    return "\n".join([setup.header, setup.netlist, f".include {kit.CELLS}", leaf_cells(setup)])


def edge(index):
    return FIRST_EDGE_S + index * CLOCK_PERIOD_S


def pin(name, events, vdd, initial=0.0):
    """A pin driven through the bridge, buffer and resistor of the channel testbench.

    events is a list of (time, level) with level 0 or 1; each edge takes 1 ns.
    """
    points = [(0.0, initial * vdd)]
    level = initial
    for time, new in sorted(events):
        if new == level:
            continue
        points += [(time, level * vdd), (time + 1e-9, new * vdd)]
        level = new
    return PIN.format(pin=name, points=" ".join(f"{time:.6e} {value:.6g}" for time, value in points))


def sequence(release_edges):
    """Edges of each phase's release and end, and the select events, as the sequencer makes them.

    release_edges holds, for each reading, how many clock periods the ramp runs before its phase ends.
    """
    releases, ends = [], []
    selects = {"sel_gnd": [(12.05e-6, 1)], "sel_vn1": [], "sel_vp3": []}
    names = ["sel_gnd", "sel_vn1", "sel_vp3"]
    gap = 0
    for reading, cycles in enumerate(release_edges):
        if reading:
            selects[names[reading]].append((edge(gap + 1), 1))
        release = gap + 1 + SETTLE_CYCLES
        end = release + cycles
        releases.append(release)
        ends.append(end)
        selects[names[reading]].append((edge(end), 0))
        gap = end
    selects["sel_gnd"].append((edge(gap + 1), 1))
    return releases, ends, selects


def read_rows(log, tag, columns):
    """Lines 'tag v1 v2 ...' echoed by a control block."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if words[:1] == [tag]:
            if len(words) != columns + 1:
                raise kit.SimulationError(f"garbled {tag} line: {line!r}")
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError:
                raise kit.SimulationError(f"garbled {tag} line: {line!r}") from None
    return np.array(rows).reshape(-1, columns)


def need(found, names, bench):
    missing = [name for name in names if name not in found]
    if missing:
        raise kit.SimulationError(f"the {bench} run printed no {', '.join(missing)}")
    return [found[name] for name in names]


# Ramp bench

def ramp_transient_deck(setup, mode, names):
    """The ramp released from reset in one mode, ground selected, and the core's nodes just before."""
    release = edge(1 + SETTLE_CYCLES)
    samples = RAMP_SAMPLES_S[mode]
    stop = release + samples[-1] + 0.2e-6
    leg_pins = [pin("ramp_fast", [(edge(0), 1)] if mode == "fast" else [], setup.vdd),
                pin("ramp_fine", [(edge(0), 1)] if mode == "fine" else [], setup.vdd),
                pin("ramp_reset", [(release, 0)], setup.vdd, initial=1.0),
                pin("sel_gnd", [(12.05e-6, 1)], setup.vdd), pin("sel_vn1", [], setup.vdd),
                pin("sel_vp3", [], setup.vdd)]
    lines = [f"* ramp bench: {mode} ramp from reset", circuit(setup), CORE, SUPPLIES, TRANSIENT_OPTIONS,
             "xramp vdd 0 vbp vbpc ramp_fast ramp_fine ramp_reset ramp zapthermo_ramp",
             "xcomparator vdd 0 ibias ramp vin cmp 0 zapthermo_comparator",
             "xcmp_load cmp 0 0 vdrive vdrive cmp_load sky130_fd_sc_hd__buf_1", *leg_pins,
             ".control", f"tran 5n {stop:.6e} 0 10n"]
    settled = release - 0.1e-6
    for name in names:
        lines.append(f"meas tran node_{name} find v(xcore.{name}) at={settled:.6e}")
    lines += [f"meas tran reset_level find v(ramp) at={release - 20e-9:.6e}",
              f"meas tran settled_vn1 find v(vn1) at={settled:.6e}",
              f"meas tran settled_vp3 find v(vp3) at={settled:.6e}"]
    for index, time in enumerate(samples):
        lines.append(f"meas tran ramp_sample_{index} find v(ramp) at={release + time:.6e}")
    printed = ["reset_level", "settled_vn1", "settled_vp3", *(f"ramp_sample_{index}" for index in range(len(samples))),
               *(f"node_{name}" for name in names)]
    for name in printed:
        lines.append(f"print {name}")
    lines.append(".endc")
    return "\n".join(lines) + "\n", release


def ramp_node_deck(setup, mode, guess):
    """DC and AC on the held ramp node at each level, with each input selected in turn."""
    fast, fine = (setup.vdd, 0) if mode == "fast" else (0, setup.vdd)
    lines = [f"* ramp bench: {mode} leg and ramp node over the swing", circuit(setup), CORE,
             "vsupply supply 0 {vdd}",
             "xramp vdd 0 vbp vbpc ramp_fast ramp_fine ramp_reset ramp zapthermo_ramp",
             "xcomparator vdd 0 ibias ramp vin cmp 0 zapthermo_comparator",
             "xcmp_load cmp 0 0 vdd vdd cmp_load sky130_fd_sc_hd__buf_1",
             f"vhold ramp 0 dc {HOLD_V} ac 1",
             f"vfast ramp_fast 0 {fast}", f"vfine ramp_fine 0 {fine}", "vreset ramp_reset 0 0",
             "vsel_gnd sel_gnd 0 0", "vsel_vn1 sel_vn1 0 0", "vsel_vp3 sel_vp3 0 0",
             guess, OPTIONS, ".control"]
    for reading, source in enumerate(["vsel_gnd", "vsel_vn1", "vsel_vp3"]):
        lines.append(f"alter {source} dc={setup.vdd:g}")
        for level in LEVELS_V:
            lines += [f"alter vhold dc={level:g}", "op",
                      "let leg_now = i(vhold)", "let vn1_now = v(vn1)", "let vp3_now = v(vp3)",
                      'set leg_text = "$&leg_now"', 'set vn1_text = "$&vn1_now"', 'set vp3_text = "$&vp3_now"',
                      f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                      f"let node_c = abs(imag(i(vhold))) / (2 * pi * {AC_HZ:g})",
                      f'echo "ramp_node {reading} {level:g} $leg_text $&node_c $vn1_text $vp3_text"',
                      "destroy all"]
        lines.append(f"alter {source} dc=0")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def run_ramp(setup, mode):
    """Both ramp runs of one mode: the release transient, then DC and AC from its settled state."""
    names = sweep.nodes(core_text(setup.netlist))
    deck, _ = ramp_transient_deck(setup, mode, names)
    found = kit.values(kit.run(deck, setup.folder, f"ramp_{mode}"))
    nodes = dict(zip(names, need(found, [f"node_{name}" for name in names], "ramp")))
    guess = ".nodeset " + " ".join(f"v(xcore.{name})={value:.6g}" for name, value in nodes.items())
    log = kit.run(ramp_node_deck(setup, mode, guess), setup.folder, f"ramp_node_{mode}")
    return read_ramp(mode, found, log)


def read_ramp(mode, found, node_log):
    """RampRun from the transient's figures and the DC and AC run's log."""
    samples = RAMP_SAMPLES_S[mode]
    reset_v, vn1, vp3, *values = need(
        found, ["reset_level", "settled_vn1", "settled_vp3", *(f"ramp_sample_{index}" for index in range(len(samples)))],
        "ramp")
    if vp3 <= 0.1 or vn1 <= 0.1:
        raise kit.SimulationError("the reference did not start in the ramp run")
    if np.any(np.diff(values) <= 0):
        raise kit.SimulationError("the ramp did not rise after release")

    rows = read_rows(node_log, "ramp_node", 6)
    expected = 3 * len(LEVELS_V)
    if rows.shape[0] != expected:
        raise kit.SimulationError(f"the ramp node run gave {rows.shape[0]} of {expected} points")
    levels = np.array(LEVELS_V)
    by_reading = [rows[rows[:, 0] == reading] for reading in range(3)]
    if any(part.shape[0] != len(LEVELS_V) or np.any(np.abs(part[:, 1] - levels) > 1e-9) for part in by_reading):
        raise kit.SimulationError("the ramp node run did not give every level for every input")
    current = np.array([part[:, 2] for part in by_reading])
    capacitance = np.array([part[:, 3] for part in by_reading])
    if np.any(current <= 0) or np.any(capacitance <= 0):
        raise kit.SimulationError("the leg gave no current into the held ramp node, or the node no capacitance")
    if np.ptp(current, axis=0).max() > 1e-3 * current.mean():
        raise kit.SimulationError("the leg current moved with the selected input, so a point left the working state")
    hold = by_reading[0][np.isclose(levels, HOLD_V)][0]
    if abs(hold[4] - vn1) > 5e-3 or abs(hold[5] - vp3) > 5e-3:
        raise kit.SimulationError("the DC run of the ramp node found another state than the transient")
    return RampRun(mode, levels, current.mean(axis=0), capacitance, reset_v, samples, np.array(values),
                   float(hold[4]), float(hold[5]))


def ramp_model(run, swings):
    """The model's ramp from a ramp run: leg fit, capacitance over each reading's swing, start level.

    swings holds the top of each reading's swing (ground, Vn1, Vp3).
    """
    current, resistance = model.fit_leg(run.levels, run.current, HOLD_V)
    capacitance = tuple(model.swing_capacitance(run.levels, run.capacitance[reading], run.reset_v, top)
                        for reading, top in enumerate(swings))
    ramp = model.Ramp(current, capacitance, resistance, HOLD_V, 0.0)
    starts = [model.start_level(ramp, 0, time, level)
              for time, level in zip(run.samples_s[:START_SAMPLES], run.samples_v[:START_SAMPLES])]
    return model.Ramp(current, capacitance, resistance, HOLD_V, float(np.mean(starts)))


def ramp_check_ns(ramp, run):
    """Largest gap in time between the model ramp and the ramp run's samples, ground selected."""
    capacitance = model.swing_capacitance(run.levels, run.capacitance[0], run.reset_v, run.samples_v[-1])
    ramp = model.Ramp(ramp.current, (capacitance,) * 3, ramp.resistance, ramp.hold_v, ramp.start_v)
    times = model.ramp_time(ramp, 0, run.samples_v)
    return float(np.max(np.abs(times - np.array(run.samples_s)))) * 1e9


# Comparator bench

def comparator_deck(setup, mode, ramp, inputs, reset_v):
    """Three readings through the mux from the core's own nodes, each with the model's ramp.

    The ramp input is a source that follows the model ramp from each release; the
    ramp cell stays on the bias lines with its node held, so the core sees its loads.
    """
    step = PWL_STEP_S[mode]
    spans = [model.ramp_time(ramp, reading, vin + TRIP_SPAN_V) for reading, vin in enumerate(inputs)]
    releases, ends, selects = sequence([math.ceil(span / CLOCK_PERIOD_S) + 1 for span in spans])

    points = [(0.0, 0.0), (edge(0), reset_v)]
    for reading, (release, end) in enumerate(zip(releases, ends)):
        start, stop = edge(release), edge(end)
        points.append((start, reset_v))
        for elapsed in np.arange(step, stop - start, step):
            points.append((start + elapsed, float(model.ramp_level(ramp, reading, elapsed))))
        points.append((stop, float(model.ramp_level(ramp, reading, stop - start))))
        points.append((stop + 50e-9, reset_v))
    stop_time = edge(ends[-1]) + 0.5e-6
    fast, fine = ([(edge(0), 1)], []) if mode == "fast" else ([], [(edge(0), 1)])

    lines = [f"* comparator bench: three {mode} readings through the mux", circuit(setup), CORE, SUPPLIES,
             TRANSIENT_OPTIONS,
             "xramp vdd 0 vbp vbpc ramp_fast ramp_fine ramp_reset ramp_cell zapthermo_ramp",
             f"vramp_cell ramp_cell 0 {HOLD_V}",
             "xcomparator vdd 0 ibias ramp vin cmp 0 zapthermo_comparator",
             "xcmp_load cmp 0 0 vdrive vdrive cmp_load sky130_fd_sc_hd__buf_1",
             "vramp ramp 0 pwl(" + " ".join(f"{time:.9e} {level:.9g}" for time, level in points) + ")",
             pin("ramp_fast", fast, setup.vdd), pin("ramp_fine", fine, setup.vdd), pin("ramp_reset", [], setup.vdd),
             *(pin(name, events, setup.vdd) for name, events in selects.items()),
             ".control", f"tran 5n {stop_time:.6e} 0 {min(step, 10e-9):.3e}"]
    printed = []
    for reading, (release, end) in enumerate(zip(releases, ends)):
        start, stop = edge(release), edge(end)
        lines += [f"meas tran vin_settled_{reading} avg v(vin) from={start - 0.5e-6:.9e} to={start:.9e}",
                  f"meas tran cmp_release_{reading} find v(cmp) at={start:.9e}",
                  f"meas tran trip_at_{reading} when v(cmp)=1.0 rise=1 from={start:.9e} to={stop:.9e}",
                  f"meas tran vin_trip_{reading} find v(vin) at=trip_at_{reading}",
                  f"let release_{reading} = {start:.9e}"]
        printed += [f"vin_settled_{reading}", f"cmp_release_{reading}", f"trip_at_{reading}",
                    f"vin_trip_{reading}", f"release_{reading}"]
    lines += [f"print {name}" for name in printed]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def run_comparator(setup, mode, ramp, inputs, reset_v):
    log = kit.run(comparator_deck(setup, mode, ramp, inputs, reset_v), setup.folder, f"comparator_{mode}")
    return read_comparator(mode, kit.values(log), ramp)


def read_comparator(mode, found, ramp):
    """Each reading's trip as a level on the model ramp, less the settled vin."""
    trips, vins, kicks, crossings = [], [], [], []
    for reading in range(3):
        vin, level, trip_at, vin_trip, release = need(
            found, [f"vin_settled_{reading}", f"cmp_release_{reading}", f"trip_at_{reading}",
                    f"vin_trip_{reading}", f"release_{reading}"], "comparator")
        if level > 0.7:
            raise kit.SimulationError(f"cmp was high at the release of the {model.READINGS[reading]} reading")
        elapsed = trip_at - release
        if elapsed <= 0:
            raise kit.SimulationError(f"cmp rose before the release of the {model.READINGS[reading]} reading")
        trips.append(float(model.ramp_level(ramp, reading, elapsed)) - vin)
        vins.append(vin)
        kicks.append(vin_trip - vin)
        crossings.append(elapsed)
    if abs(vins[0]) > 5e-3:
        raise kit.SimulationError("vin did not settle at ground in the ground reading")
    return ComparatorRun(mode, tuple(trips), tuple(vins), tuple(kicks), tuple(crossings))


# Transistor conversion

CONVERSION = """
.include {root}/circuit/zapthermo_channel.spice
.include {root}/benches/channel_stimulus.inc
xchannel vdd 0 sel_gnd sel_vn1 sel_vp3 ramp_reset ramp_fast ramp_fine cmp power_down zapthermo_channel
.model sequencer d_cosim simulation="{root}/build/cosim/zapthermo_sequencer_cosim.so"

vstart start_src 0 pwl(0 0 {start:.6e} 0 {start_edge:.6e} {{vdd}} {start_end:.6e} {{vdd}} {start_fall:.6e} 0)
vmode mode_src 0 {mode_level}

.save v(clk) v(cmp) v(ramp_reset) v(done) v(overflow)
+ {bits}

.control
tran 2n {stop:.6e}
let last = length(time) - 1
meas tran done_at when v(done)=0.9 rise=1
meas tran clock_edge when v(clk)=1.0 rise=1 from={start:.6e}
"""


def conversion_deck(setup, mode):
    bits = " ".join(f"v(code_{code}_{bit})" for code in ("d0", "dn", "dp") for bit in range(12))
    lines = [f"* transistor conversion, {mode} mode", circuit(setup), TRANSIENT_OPTIONS,
             CONVERSION.format(root=setup.root, start=START_S, start_edge=START_S + 2e-9,
                               start_end=START_S + 302e-9, start_fall=START_S + 304e-9,
                               mode_level="{vdd}" if mode == "fine" else 0, bits=bits,
                               stop=CONVERSION_STOP[mode])]
    printed = ["done_at", "clock_edge"]
    for reading in range(3):
        lines += [f"meas tran release_{reading} when v(ramp_reset)=0.9 fall={reading + 1} from={START_S:.6e}",
                  f"meas tran crossing_{reading} when v(cmp)=1.0 rise={reading + 1} from={START_S:.6e}"]
        printed += [f"release_{reading}", f"crossing_{reading}"]
    for code in ("d0", "dn", "dp"):
        lines.append(f"let {code} = 0")
        for bit in range(12):
            lines += [f"let level = v(code_{code}_{bit})[last]", f"let {code} = {code} + {2 ** bit} * (level gt 0.9)"]
        printed.append(code)
    lines += ["let level = v(overflow)[last]", "let overflow = level gt 0.9"]
    printed.append("overflow")
    lines += [f"print {name}" for name in printed]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def run_conversion(setup, mode):
    log = kit.run(conversion_deck(setup, mode), setup.folder, f"conversion_{mode}", timeout=7200)
    return read_conversion(kit.values(log))


def read_conversion(found):
    """Codes, and each crossing from the last clock edge before its release."""
    d0, dn, dp, overflow, clock = need(found, ["d0", "dn", "dp", "overflow", "clock_edge"], "conversion")
    if overflow or dp <= d0:
        raise kit.SimulationError("the transistor conversion overflowed or gave Dp at or below D0")
    crossings = []
    for reading in range(3):
        release, crossing = need(found, [f"release_{reading}", f"crossing_{reading}"], "conversion")
        edge_time = clock + CLOCK_PERIOD_S * math.floor((release - clock) / CLOCK_PERIOD_S)
        if not 0 < release - edge_time < 10e-9 or crossing <= release:
            raise kit.SimulationError(f"{model.READINGS[reading]} reading: no clock edge just before the release, "
                                      "or cmp rose before it")
        crossings.append(crossing - edge_time)
    return ConversionRun((int(d0), int(dn), int(dp)), tuple(crossings), found)
