"""Bit order and codes of the sequencer cosim library under ngspice."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "cosim" / "zapthermo_sequencer_cosim.so"
RTL = ROOT / "rtl" / "zapthermo_sequencer.sv"

PERIOD = 50e-9
VDD = 1.8
SETTLE = 64


def wake_cycles():
    """The wake count, read from the RTL so that it stays one constant."""
    found = re.findall(r"^\s*localparam int WAKE = (\d+);", RTL.read_text(), re.MULTILINE)
    assert len(found) == 1, "no single WAKE in the RTL"
    return int(found[0])


# rst_n rises at 121 ns, so edge 3 (155 ns) begins the wake count, busy falls
# at edge 3 + WAKE and a start is taken from the edge after.
WAKE = wake_cycles()
WAKE_EDGE = 3
START_EDGE = WAKE_EDGE + WAKE + 3

# The clock is a digital NOR loop released at 30 ns, so its rising edges fall
# at 55 ns, 105 ns and on. An analog clock source would force about four time
# steps a period, and the run of 64 alone is over 200,000 periods.
CLOCK_OFFSET = 5e-9
CLOCK_RELEASE = 30e-9

# (mode_fine, average code, crossing code of each phase, None for no crossing)
# The last run of 64 sets dp[17], the top output bit.
CONVERSIONS = [
    (1, 0, [165, 860, 3130]),
    (0, 0, [3, 40, None]),
    (1, 3, [2, 1100, 2100]),
]
LIMITS = {0: 511, 1: 4095}

OUTPUT_BITS = 64
FIELDS = {
    "sel_gnd": (0, 1), "sel_vn1": (1, 1), "sel_vp3": (2, 1),
    "ramp_reset": (3, 1), "ramp_fast": (4, 1), "ramp_fine": (5, 1),
    "busy": (6, 1), "done": (7, 1), "overflow": (8, 1),
    "d0": (9, 18), "dn": (27, 18), "dp": (45, 18), "power_down": (63, 1),
}

# pd is held for this many cycles after the last run
PD_CYCLES = 20


def edge_time(edge):
    return edge * PERIOD + CLOCK_OFFSET


def mid_cycle(edge):
    return edge_time(edge) + PERIOD / 2


def pwl(points):
    text = " ".join(f"{time:.9e} {value:g}" for time, value in points)
    return f"PWL({text})"


def plan():
    """Stimulus edges and the expected outputs at a few check times."""
    start_points = [(0.0, 0.0)]
    mode_points = [(0.0, 0.0)]
    average_points = [[(0.0, 0.0)], [(0.0, 0.0)]]
    cmp_points = [(0.0, 0.0)]
    pd_points = [(0.0, 0.0)]
    checks = [(mid_cycle(WAKE_EDGE + WAKE - 1), dict(
        d0=0, dn=0, dp=0, sel_gnd=1, sel_vn1=0, sel_vp3=0, ramp_reset=1, ramp_fast=0,
        ramp_fine=0, busy=1, done=0, overflow=0, power_down=0))]
    codes = {"d0": 0, "dn": 0, "dp": 0}
    start = START_EDGE

    for mode, average, crossings in CONVERSIONS:
        limit = LIMITS[mode]
        change = edge_time(start - 2)
        mode_points += [(change, mode_points[-1][1]), (change + 1e-9, mode * VDD)]
        for bit, points in enumerate(average_points):
            points += [(change, points[-1][1]), (change + 1e-9, (average >> bit & 1) * VDD)]
        start_points += [(edge_time(start) - 30e-9, 0.0), (edge_time(start) - 29e-9, VDD),
                         (edge_time(start) + 10e-9, VDD), (edge_time(start) + 11e-9, 0.0)]
        phase_start = start
        overflow = 0
        for conversion in range(4 ** average):
            for phase, (name, crossing) in enumerate(zip(["d0", "dn", "dp"], crossings)):
                release = phase_start + 1 + SETTLE
                if conversion == 0:
                    checks.append((mid_cycle(release - 10), dict(
                        codes, sel_gnd=int(phase == 0), sel_vn1=int(phase == 1),
                        sel_vp3=int(phase == 2), ramp_reset=1, ramp_fast=1 - mode,
                        ramp_fine=mode, busy=1, done=0, overflow=overflow, power_down=0)))

                # A rise within the cycle after edge release + N reads N + 2.
                if crossing is None or crossing >= limit:
                    code = limit
                    overflow = 1
                    stop = release + limit
                else:
                    code = crossing
                    stop = release + crossing + 1
                    rise = edge_time(release + crossing - 2) + 20e-9
                    cmp_points += [(rise, 0.0), (rise + 1e-9, VDD),
                                   (edge_time(stop) + 20e-9, VDD),
                                   (edge_time(stop) + 21e-9, 0.0)]
                codes[name] = code if conversion == 0 else codes[name] + code
                phase_start = stop

        # Idle selects ground from one edge after the vp3 select falls.
        checks.append((mid_cycle(phase_start + 3), dict(
            codes, sel_gnd=1, sel_vn1=0, sel_vp3=0, ramp_reset=1, ramp_fast=0,
            ramp_fine=0, busy=0, done=1, overflow=overflow, power_down=0)))
        start = phase_start + 10

    # pd in idle: power_down from the third edge after pd rises, and the wake
    # count from the third edge after it falls, with the codes kept.
    pd_rise = edge_time(start) + 20e-9
    pd_fall = edge_time(start + PD_CYCLES) + 20e-9
    pd_points += [(pd_rise, 0.0), (pd_rise + 1e-9, VDD), (pd_fall, VDD), (pd_fall + 1e-9, 0.0)]
    kept = dict(codes, sel_gnd=1, sel_vn1=0, sel_vp3=0, ramp_reset=1, ramp_fast=0, ramp_fine=0,
                done=1, overflow=overflow)
    checks.append((mid_cycle(start + 2), dict(kept, busy=0, power_down=0)))
    checks.append((mid_cycle(start + 3), dict(kept, busy=0, power_down=1)))
    checks.append((mid_cycle(start + PD_CYCLES + 2), dict(kept, busy=0, power_down=1)))
    checks.append((mid_cycle(start + PD_CYCLES + 3), dict(kept, busy=1, power_down=0)))
    checks.append((mid_cycle(start + PD_CYCLES + 3 + WAKE), dict(kept, busy=0, power_down=0)))

    return start_points, mode_points, average_points, cmp_points, pd_points, checks


def deck(start_points, mode_points, average_points, cmp_points, pd_points, checks):
    outputs = " ".join(f"q{bit}" for bit in reversed(range(OUTPUT_BITS)))
    analog = " ".join(f"v{bit}" for bit in reversed(range(OUTPUT_BITS)))
    lines = [
        "* zapthermo sequencer cosim wrapper",
        "aclock_release [drelease] release",
        "aclock [dclk drelease] dclk clock",
        f"vrst rst 0 PWL(0 0 120n 0 121n {VDD})",
        f"vstart start 0 {pwl(start_points)}",
        f"vmode mode 0 {pwl(mode_points)}",
        f"vcmp cmp 0 {pwl(cmp_points)}",
        f"vaverage0 average0 0 {pwl(average_points[0])}",
        f"vaverage1 average1 0 {pwl(average_points[1])}",
        f"vpd pd 0 {pwl(pd_points)}",
        "aadc [pd average1 average0 cmp mode start rst] [dpd daverage1 daverage0 dcmp dmode dstart drst] adc",
        "aseq [dpd daverage1 daverage0 dcmp dmode dstart drst dclk] [" + outputs + "] null seq",
        "adac [" + outputs + "] [" + analog + "] dac",
        ".model adc adc_bridge(in_low=0.7 in_high=1.1 rise_delay=100p fall_delay=100p)",
        f".model clock d_nor(rise_delay={PERIOD / 2:g} fall_delay={PERIOD / 2:g})",
        '.model release d_source(input_file="release.txt")',
        f".model dac dac_bridge(out_low=0 out_high={VDD} out_undef=0.9"
        " input_load=1f t_rise=100p t_fall=100p)",
        f'.model seq d_cosim simulation="{LIBRARY}"',
    ]
    for index, (time, _) in enumerate(checks):
        for bit in range(OUTPUT_BITS):
            lines.append(f".meas tran c{index}b{bit} find v(v{bit}) at={time:.9e}")
    end = checks[-1][0] + 2 * PERIOD
    lines += [f".tran 1u {end:.6e}", ".end", ""]
    return "\n".join(lines)


def decode(bits, field):
    low, width = FIELDS[field]
    return sum(bits[low + offset] << offset for offset in range(width))


def test_cosim_bit_order(tmp_path):
    build = subprocess.run(["make", "--no-print-directory", "cosim"], cwd=ROOT,
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    assert LIBRARY.is_file()

    start_points, mode_points, average_points, cmp_points, pd_points, checks = plan()
    assert checks[-1][1]["dp"] >> 17 == 1
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "release.txt").write_text(f"0 1s\n{CLOCK_RELEASE:g} 0s\n")
    (tmp_path / "cosim.sp").write_text(deck(start_points, mode_points, average_points,
                                            cmp_points, pd_points, checks))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    run = subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=tmp_path, env=environment,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    (tmp_path / "cosim.log").write_text(log)
    assert run.returncode == 0, log

    values = {name: float(value) for name, value in
              re.findall(r"^(c\d+b\d+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)}
    assert len(values) == len(checks) * OUTPUT_BITS, log

    mismatches = []
    for index, (time, expected) in enumerate(checks):
        voltages = [values[f"c{index}b{bit}"] for bit in range(OUTPUT_BITS)]
        assert all(v < 0.2 * VDD or v > 0.8 * VDD for v in voltages), (time, voltages)
        bits = [int(v > VDD / 2) for v in voltages]
        for field, value in expected.items():
            got = decode(bits, field)
            if got != value:
                mismatches.append(f"t={time * 1e6:.3f} us {field}: got {got}, expected {value}")
    assert not mismatches, "\n".join(mismatches)
