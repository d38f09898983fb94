"""Supply current of each analog block in fine mode, on the schematic or an extracted core."""

import argparse
import sys
from pathlib import Path

from . import kit

DECK = kit.ROOT / "benches" / "current_blocks.sp"
BLOCKS = ["core", "ramp", "mux", "comparator"]
PHASES = ["reset", "running"]


def deck(corner, core=None):
    """The bench assembled for a corner, with the core's schematic swapped for a netlist if given."""
    text = kit.assemble(DECK, kit.corner(corner))
    if core is None:
        return text
    core = Path(core).resolve()
    if not core.is_file():
        raise FileNotFoundError(f"no core netlist {core}")
    schematic = f".include {kit.ROOT / 'circuit' / 'zapthermo_core.spice'}"
    if text.count(schematic) != 1:
        raise ValueError("the assembled deck does not include the core schematic exactly once")
    return text.replace(schematic, f".include {core}")


def currents(found):
    """Block currents in uA for each phase, from the printed figures."""
    table = {}
    for phase in PHASES:
        for block in BLOCKS:
            name = f"{block}_{phase}_ua"
            if name not in found:
                raise kit.SimulationError(f"the bench printed no {name}")
            table[phase, block] = found[name]
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--core", help="extracted core netlist, such as build/signoff/NAME/netlists/zapthermo_core.spice")
    parser.add_argument("--out", default=str(kit.ROOT / "build" / "current"))
    args = parser.parse_args(argv)

    folder = Path(args.out) / args.corner
    table = currents(kit.values(kit.run(deck(args.corner, args.core), folder, "current_blocks")))
    kind = "extracted core" if args.core else "schematic core"
    print(f"Supply current by block, fine mode, corner {args.corner} ({kind}, other blocks schematic, ngspice)")
    print(f"{'block':<12} {'reset uA':>9} {'running uA':>11}")
    for block in BLOCKS:
        print(f"{block:<12} {table['reset', block]:9.3f} {table['running', block]:11.3f}")
    totals = [sum(table[phase, block] for block in BLOCKS) for phase in PHASES]
    print(f"{'total':<12} {totals[0]:9.3f} {totals[1]:11.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
