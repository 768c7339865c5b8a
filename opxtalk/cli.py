"""The opxtalk command."""

import argparse
import shlex
import sys
from pathlib import Path

from . import kit, liberty, spice

CELLS = list(liberty.CELLS)

# CI characterises this sample afresh and compares it with its committed per-cell files in lib/sample/
SAMPLE_CORNER = "typ_1p2V_3p3V_25C"
SAMPLE_CELLS = ["sg13g2_IOPadOut16mA", "sg13g2_IOPadIn"]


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


def sample(args):
    args.corner, args.cell, args.levels = [SAMPLE_CORNER], SAMPLE_CELLS, liberty.LEVELS
    characterise(args)


def passing(corner, cells, source):
    """The cells whose every arc meets the arc bound between grid points; the others are printed as left out."""
    kept = []
    for cell in cells:
        _, result = liberty.load(Path(source) / corner.name / f"{cell}.json")
        missed = [(arc, liberty.worst_centre(table)) for arc, table in result["arcs"].items()
                  if liberty.unresolved(table)]
        for arc, (share, figure, slew, load) in missed:
            print(f"left out: {cell} at {corner.name}, {arc} {figure} misses the arc bound between grid points by "
                  f"{100 * share:.0f}% of it at {slew:.4g} ns, {load:.4g} pF")
        if not missed:
            kept.append(cell)
    return kept


def merge(args):
    command = "opxtalk " + " ".join(map(shlex.quote, sys.argv[1:]))
    for corner in _corners(args.corner):
        cells = args.cell or CELLS
        if args.leave_out:
            cells = passing(corner, cells, args.source)
        print(liberty.merge(corner, cells, Path(args.source), Path(args.to), command))


def everything(args):
    args.levels = liberty.LEVELS
    characterise(args)
    args.source, args.to, args.leave_out = str(Path(args.out) / "lib"), args.lib, True
    merge(args)

    # per-cell files of the CI sample, for signoff's rebuilt check
    folder = Path(args.lib) / "sample"
    folder.mkdir(parents=True, exist_ok=True)
    for cell in SAMPLE_CELLS:
        text = (Path(args.out) / "lib" / SAMPLE_CORNER / f"{cell}.lib").read_text()
        (folder / f"{cell}.lib").write_text(text)
        print(folder / f"{cell}.lib")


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
    one.add_argument("--leave-out", action="store_true", help="leave out cells that miss the arc bound")
    one.set_defaults(run=merge)
    one = commands.add_parser("sample", help=f"characterise the CI sample, {', '.join(SAMPLE_CELLS)} at {SAMPLE_CORNER}")
    one.add_argument("--out", default="build/ci", help="the build folder (default: build/ci)")
    one.set_defaults(run=sample)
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
