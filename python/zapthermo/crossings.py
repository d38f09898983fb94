"""Each block's shortest bench once at the crossings of the specification's ranges."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import convert, kit

BENCHES = {
    "startup": ["settling_error_pct", "reference_current_ua"],
    "supply": ["temperature_shift_c", "current_change_pct"],
    "comparator": ["offset_difference_mv", "offset_nonlinear_mv", "pair_margin_0v_mv", "release_margin_mv"],
    "ramp": ["pedestal_mv", "fast_counts", "fine_counts", "linearity_750mv_mv"],
    "convert_fast": ["d0", "dn", "dp", "theta_error_pct", "conversion_time_us"],
}
PARAMS = {"convert_fast": convert.params("fast", 1)}


def run_one(crossing, bench, folder):
    at = kit.corner(crossing)
    deck = kit.assemble(kit.ROOT / "benches" / f"{bench}.sp", at, params=PARAMS.get(bench))
    try:
        found = kit.values(kit.run(deck, folder / crossing / bench, bench, timeout=3600))
    except kit.SimulationError as error:
        return crossing, bench, None, str(error)
    missing = [name for name in BENCHES[bench] if name not in found]
    if missing:
        return crossing, bench, found, f"no {', '.join(missing)} printed"
    return crossing, bench, found, ""


def table(results):
    lines = ["| Crossing | Bench | Figures | Result |", "|---|---|---|---|"]
    for crossing, bench, found, problem in results:
        figures = ", ".join(f"{name} {found[name]:.4g}" for name in BENCHES[bench] if found and name in found)
        lines.append(f"| {crossing} | {bench} | {figures} | {problem or 'ran'} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossing", action="append", choices=sorted(kit.CROSSINGS))
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES))
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    folder = kit.ROOT / "build" / "crossings"
    cases = [(crossing, bench) for crossing in args.crossing or kit.CROSSINGS for bench in args.bench or BENCHES]

    # Benches with a d_cosim sequencer go first, since they take the longest.
    cases.sort(key=lambda case: case[1] != "convert_fast")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda case: run_one(*case, folder), cases))

    results.sort(key=lambda result: (list(kit.CROSSINGS).index(result[0]), list(BENCHES).index(result[1])))
    text = table(results)
    Path(folder / "results.md").write_text(text + "\n")
    print("crossings, schematic, ngspice with the kit's corner models")
    for name in args.crossing or kit.CROSSINGS:
        at = kit.corner(name)
        print(f"{name}: {at.process} devices, {at.vdd:g} V, {at.temp:g} C, res and cap {at.passives}")
    print(text)
    return 1 if any(problem for *_, problem in results) else 0


if __name__ == "__main__":
    sys.exit(main())
