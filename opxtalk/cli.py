"""The opxtalk command."""

import argparse
import shlex
import sys
from pathlib import Path

from . import kit, liberty, spice

CELLS = list(liberty.CELLS)


def _corners(names):
    every = kit.corners()
    if not names:
        return every
    return [kit.corner(name) for name in names]


def netlist(args):
    print(kit.write_netlist())


def characterise(args):
    kit.write_netlist()
    for corner in _corners(args.corner):
        for cell in args.cell or CELLS:
            result = liberty.characterise(cell, corner, Path(args.out) / "runs", levels=args.levels)
            for arc in liberty.cell_of(cell).arcs:
                table = result["arcs"][arc.name]
                share, figure, slew, load = liberty.worst_centre(table)
                print(f"{cell} {arc.name} {corner.name}: grid {len(table['slews'])} by {len(table['loads'])}, worst "
                      f"interval centre {100 * share:.0f}% of the arc bound ({figure} at {slew:.4g} ns, {load:.4g} pF)")
            print(liberty.save(cell, corner, result, Path(args.out) / "lib"))


def merge(args):
    command = "opxtalk " + " ".join(map(shlex.quote, sys.argv[1:]))
    for corner in _corners(args.corner):
        print(liberty.merge(corner, args.cell or CELLS, Path(args.source), Path(args.to), command))


def everything(args):
    args.levels = liberty.LEVELS
    characterise(args)
    args.source, args.to = str(Path(args.out) / "lib"), args.lib
    merge(args)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="opxtalk", description="Crosstalk sign-off of the sg13g2_io pads.")
    commands = parser.add_subparsers(dest="command", required=True)

    def with_selection(command):
        command.add_argument("--cell", action="append", choices=CELLS, help="a cell (default: every cell)")
        command.add_argument("--corner", action="append", help="a corner of the specification (default: every corner)")
        return command

    commands.add_parser("netlist", help="write the characterisation netlist").set_defaults(run=netlist)
    one = with_selection(commands.add_parser("characterise", help="characterise cells into OUT/lib/CORNER/CELL.*"))
    one.add_argument("--out", default="build", help="the build folder (default: build)")
    one.add_argument("--levels", type=int, default=liberty.LEVELS, help="interval splits at most (default: 2)")
    one.set_defaults(run=characterise)
    one = with_selection(commands.add_parser("merge", help="merge characterised cells into one library a corner"))
    one.add_argument("--source", default="build/lib", help="the characterised cells (default: build/lib)")
    one.add_argument("--to", default="lib", help="where opxtalk_CORNER.lib goes (default: lib)")
    one.set_defaults(run=merge)
    one = with_selection(commands.add_parser("all", help="characterise every cell and corner and write lib/"))
    one.add_argument("--out", default="build", help="the build folder (default: build)")
    one.add_argument("--lib", default="lib", help="where the merged libraries go (default: lib)")
    one.set_defaults(run=everything)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (kit.KitError, liberty.CharacterisationError, spice.RunError) as error:
        print(f"opxtalk: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
