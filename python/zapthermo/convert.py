"""Whole-channel conversion in ngspice, with the sequencer in d_cosim."""

import argparse
import sys

from . import kit

DECK = kit.ROOT / "benches" / "convert_fast.sp"

# Stop times leave room for the slow corner, where the ramp is about 21 % slower.
STOP = {"fast": "80u", "fine": "240u"}
FIGURES = ["d0", "dn", "dp", "overflow", "theta", "ratio", "theta_error_pct", "vn1_mean", "vp3_mean",
           "conversion_time_us"]


def convert(corner, mode, temp=None, folder=None):
    at = kit.corner(corner)
    temp = at.temp if temp is None else temp
    params = {"mode_fine": int(mode == "fine"), "tstop": STOP[mode]}
    deck = kit.assemble(DECK, at, temp=temp, params=params)
    folder = folder or kit.ROOT / "build" / "convert" / f"{mode}_{corner}_{temp:g}"
    log = kit.run(deck, folder, "convert", timeout=7200)
    return kit.values(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mode", default="fast", choices=sorted(STOP))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    args = parser.parse_args(argv)
    found = convert(args.corner, args.mode, args.temp)
    at = kit.corner(args.corner)
    temp = at.temp if args.temp is None else args.temp
    print(f"conversion, {args.mode} mode, corner {args.corner}, {temp:g} C (schematic, ngspice with d_cosim)")
    for name in FIGURES:
        if name in found:
            print(f"{name:>20} = {found[name]:.6g}")
    if "theta" not in found:
        print("conversion did not complete with the reference up")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
