"""Whole-channel conversion in ngspice, with the sequencer in d_cosim."""

import argparse
import sys

from . import kit

DECK = kit.ROOT / "benches" / "convert_fast.sp"

# average[1:0] for each number of conversions in a run
AVERAGE_PINS = {1: (0, 0), 4: (1, 0), 16: (0, 1), 64: (1, 1)}

# The start comes at 45 us, after the wake count. Each conversion is given room for the slow
# corner (fast 35 us, fine 167.1 us at ss and -20 C), and 5 us is left after the last.
START_US = 45
CONVERSION_US = {"fast": 40, "fine": 185}

FIGURES = ["d0", "dn", "dp", "overflow", "theta", "ratio", "theta_error_pct", "vn1_mean", "vp3_mean",
           "conversion_time_us"]


def stop_us(mode, average):
    if mode not in CONVERSION_US:
        raise ValueError(f"unknown mode {mode!r}")
    if average not in AVERAGE_PINS:
        raise ValueError(f"average must be one of {sorted(AVERAGE_PINS)}, not {average}")
    return START_US + average * CONVERSION_US[mode] + 5


def params(mode, average):
    """Deck parameters of one run: mode, average pins and stop time."""
    stop = stop_us(mode, average)
    average0, average1 = AVERAGE_PINS[average]
    return {"mode_fine": int(mode == "fine"), "average0": average0, "average1": average1,
            "tstart": f"{START_US}u", "tstop": f"{stop}u"}


def result(found, average):
    """Sums, codes per conversion and Theta from a run's printed figures; a missing figure raises."""
    missing = [name for name in ("d0", "dn", "dp", "overflow", "ratio", "conversion_time_us") if name not in found]
    if missing:
        raise kit.SimulationError(f"the conversion printed no {', '.join(missing)}")
    sums = {code: found[code] for code in ("d0", "dn", "dp")}
    if found["overflow"] or sums["dp"] <= sums["d0"]:
        raise kit.SimulationError("the conversion overflowed or gave Dp at or below D0")
    theta = (sums["dn"] - sums["d0"]) / (sums["dp"] - sums["d0"])
    ratio = found["ratio"]
    return {
        "sums": sums,
        "codes": {code: value / average for code, value in sums.items()},
        "theta": theta,
        "ratio": ratio,
        "theta_error_pct": 100 * abs(theta - ratio) / ratio,
        "conversion_time_us": found["conversion_time_us"],
    }


def convert(corner, mode, temp=None, folder=None, average=1):
    at = kit.corner(corner)
    temp = at.temp if temp is None else temp
    deck = kit.assemble(DECK, at, temp=temp, params=params(mode, average))
    folder = folder or kit.ROOT / "build" / "convert" / f"{mode}_{corner}_{temp:g}_n{average}"
    log = kit.run(deck, folder, "convert", timeout=6 * 3600)
    return kit.values(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mode", default="fast", choices=sorted(CONVERSION_US))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--average", type=int, default=1, choices=sorted(AVERAGE_PINS))
    args = parser.parse_args(argv)
    found = convert(args.corner, args.mode, args.temp, average=args.average)
    at = kit.corner(args.corner)
    temp = at.temp if args.temp is None else args.temp
    print(f"conversion, {args.mode} mode, N = {args.average}, corner {args.corner}, {temp:g} C "
          "(schematic, ngspice with d_cosim)")
    try:
        run = result(found, args.average)
    except kit.SimulationError as error:
        for name in FIGURES:
            if name in found:
                print(f"{name:>20} = {found[name]:.6g}")
        print(f"conversion did not complete with the reference up: {error}")
        return 1
    label = "sum" if args.average > 1 else "code"
    for code in ("d0", "dn", "dp"):
        print(f"{code + ' ' + label:>20} = {run['sums'][code]:.0f}")
        if args.average > 1:
            print(f"{code + ' per conversion':>20} = {run['codes'][code]:.4f}")
    for name in ("theta", "ratio", "theta_error_pct", "conversion_time_us"):
        print(f"{name:>20} = {run[name]:.6g}")
    for name in ("vn1_mean", "vp3_mean"):
        if name in found:
            print(f"{name:>20} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
