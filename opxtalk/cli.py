"""The opxtalk command."""

import argparse
import shlex
import sys
from pathlib import Path

from . import kit, liberty, spice
from .pads import characteristic, driver, receiver
from .benches import arguments, xtalk
from .xtalk import playback, sweep, workloads
from .xtalk.solver import SolverError

CELLS = list(liberty.CELLS)
ARCS = sorted({arc.name for cell in liberty.CELLS.values() for arc in cell.arcs})

# CI characterises this sample afresh and compares it with its committed per-cell files in lib/sample/
SAMPLE_CORNER = "typ_1p2V_3p3V_25C"
SAMPLE_CELLS = ["sg13g2_IOPadOut16mA", "sg13g2_IOPadIn"]
SAMPLE_DRIVER, SAMPLE_RECEIVER = SAMPLE_CELLS


def _corners(names):
    every = kit.corners()
    if not names:
        return every
    return [kit.corner(name) for name in names]


def netlist(args):
    print(kit.write_netlist())


def chosen_arcs(cells, arcs):
    """{cell: [arc]} of the chosen cells that have a chosen arc; a choice that leaves nothing to run is an error."""
    found = {cell: [arc.name for arc in liberty.cell_of(cell).arcs if not arcs or arc.name in arcs] for cell in cells}
    found = {cell: names for cell, names in found.items() if names}
    if not found:
        raise liberty.CharacterisationError(f"no cell chosen ({', '.join(cells)}) has the arc "
                                            f"{' or '.join(arcs)}, so nothing would run")
    return found


def characterise(args):
    chosen = chosen_arcs(args.cell or CELLS, args.arc)
    kit.write_netlist()
    for corner in _corners(args.corner):
        for cell, arcs in chosen.items():
            result = liberty.characterise(cell, corner, Path(args.out) / "runs", levels=args.levels,
                                          only=arcs if args.arc else None)
            for arc, table in result["arcs"].items():
                share, figure, slew, load = liberty.worst_centre(table)
                print(f"{cell} {arc} {corner.name}: grid {len(table['slews'])} by {len(table['loads'])}, worst "
                      f"interval centre {100 * share:.0f}% of the arc bound ({figure} at {slew:.4g} ns, {load:.4g} pF)")
            if not args.arc:
                print(liberty.save(cell, corner, result, Path(args.out) / "lib"))
            elif "c2p_pad" in arcs:
                # some arcs of a cell are no Liberty, but the driver fit reads the crossings of this one
                path = Path(args.out) / "lib" / corner.name / f"{cell}.crossings.csv"
                print(liberty.write_crossings(cell, corner, result, path))


def sample(args):
    """The Liberty of the sample's cells, then the driver rows of its driver pad and the receiver row of its input
    pad, fitted afresh from those runs into OUT/models/sample/."""
    command = "opxtalk " + " ".join(map(shlex.quote, sys.argv[1:]))
    args.corner, args.cell, args.levels, args.arc = [SAMPLE_CORNER], SAMPLE_CELLS, liberty.LEVELS, None
    characterise(args)

    corner, out = kit.corner(SAMPLE_CORNER), Path(args.out)
    runs, folder = out / "runs", out / "models" / "sample"
    listening = receiver.measure((SAMPLE_RECEIVER, corner, runs))
    print(receiver.describe(listening))
    print(receiver.save(folder / sample_file("receivers", SAMPLE_RECEIVER), [listening.receiver], command))

    curves, _ = characteristic.characterise(corner, command, out / "models" / f"characteristics_{corner.name}.csv",
                                            runs / "characteristic", cells=[SAMPLE_DRIVER])

    # V_IL comes from the committed receiver model, as `opxtalk drivers` reads it, and the row just written is
    # compared with that model's by [[rebuilt]]
    found = chords(curves, corner, args.models, [SAMPLE_DRIVER])
    crossings = driver.crossings_of(SAMPLE_DRIVER, corner, out / "lib", runs)
    tables = [driver.fit_table(SAMPLE_DRIVER, edge, crossings, found[SAMPLE_DRIVER, edge]) for edge in driver.EDGES]
    print(driver.write(tables, corner, folder / sample_file("drivers", SAMPLE_DRIVER), command))


def sample_file(model, cell):
    """The per-cell file of the CI sample that [[rebuilt]] compares, under OUT/models/sample/ and models/sample/."""
    return f"{model}_{SAMPLE_CORNER}_{cell}.csv"


def chords(curves, corner, models, cells):
    """{(cell, edge): R_sw}: the switching device's chord to V_IL of the cell's receiving pad in the committed
    receiver model."""
    listening = {one.cell: one for one in receiver.read(receiver.path_of(corner.name, models))}
    return {(cell, edge): characteristic.r_switch(curves[cell, state], listening[sweep.receiving_pad(cell)].v_il_v)
            for cell in cells for edge, state in (("rise", "high"), ("fall", "low"))}


def drivers(args):
    """Output characteristics, the driver fit and its playback at every midpoint, into models/. Every input is read
    before anything is run or written, and the characteristics go to models/ only after the driver files."""
    command = "opxtalk " + " ".join(map(shlex.quote, sys.argv[1:]))
    cells = [cell for cell in args.cell or CELLS if cell in characteristic.CELLS]
    if not cells:
        raise driver.DriverError("no driver pad among the cells chosen")
    corners = _corners(args.corner)
    for corner in corners:
        for cell in cells:
            driver.read_crossings(Path(args.out) / "lib" / corner.name / f"{cell}.crossings.csv")
        receiver.read(receiver.path_of(corner.name, args.models))
        if set(cells) != set(characteristic.CELLS):
            keep_others(corner, cells, args.models)

    kit.write_netlist()
    for corner in corners:
        runs = Path(args.out) / "runs"
        trial = runs / "drivers" / corner.name / characteristic.path_of(corner.name, ".").name
        curves, bridges = characteristic.characterise(corner, command, trial, cells=cells)
        for one in bridges:
            print(f"{one.cell} held {one.state} at {corner.name}: bridge depth {one.predicted:.4g} V predicted, "
                  f"{one.simulated:.6g} V simulated, {100 * one.error:.3f}% off")
        lines, _ = driver.build(corner, cells, chords(curves, corner, args.models, cells), Path(args.out) / "lib",
                                args.models, runs, command)
        print("\n".join(lines))
        spice.write_whole(characteristic.path_of(corner.name, args.models), trial.read_text())


def keep_others(corner, cells, models):
    """A run narrowed to some driver pads must not replace model files that hold others."""
    table, _ = driver.model_paths(corner, models)
    curves = characteristic.path_of(corner.name, models)
    held = {cell for cell, _ in driver.read(table)} if table.exists() else set()
    held |= {cell for cell, _ in characteristic.read(curves)} if curves.exists() else set()
    if others := sorted(held - set(cells)):
        raise driver.DriverError(f"the model files of {corner.name} in {models} hold {', '.join(others)} besides "
                                 "the cells chosen, so they are kept; fit every driver pad, or give --models "
                                 "another folder")


def receivers(args):
    """The receiver model of the input pad and the in/out pads into models/."""
    command = "opxtalk " + " ".join(map(shlex.quote, sys.argv[1:]))
    kit.write_netlist()
    for corner in _corners(args.corner):
        print(receiver.write(corner, args.models, command))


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


def narrowed(args):
    return bool(args.cell) and set(args.cell) != set(CELLS)


def merge(args):
    command = "opxtalk " + " ".join(map(shlex.quote, sys.argv[1:]))
    for corner in _corners(args.corner):
        cells = args.cell or CELLS
        if args.leave_out:
            cells = passing(corner, cells, args.source)
        print(liberty.merge(corner, cells, Path(args.source), Path(args.to), command, narrowed(args)))


def everything(args):
    args.levels, args.arc = liberty.LEVELS, None
    characterise(args)
    if narrowed(args):
        # a run of some cells writes their own files only; lib/ and models/ hold every cell
        print(f"cells chosen, so the merged libraries in {args.lib} and the models in {args.models} are kept; "
              "`opxtalk merge` and `opxtalk drivers` take the per-cell files in their turn")
        return
    args.source, args.to, args.leave_out = str(Path(args.out) / "lib"), args.lib, True
    merge(args)

    # per-cell files of the CI sample, for signoff's rebuilt check
    if SAMPLE_CORNER in [corner.name for corner in _corners(args.corner)]:
        folder = Path(args.lib) / "sample"
        for cell in SAMPLE_CELLS:
            source = Path(args.out) / "lib" / SAMPLE_CORNER / f"{cell}.lib"
            try:
                text = source.read_text(encoding="utf-8")
            except (OSError, UnicodeDecodeError) as error:
                raise liberty.CharacterisationError(f"cannot read {source}: {kit.unreadable(error)}") from error
            print(spice.write_whole(folder / f"{cell}.lib", text))

    # the receiver model first, because R_sw of the driver model is the chord to the receivers' V_IL
    receivers(args)
    args.cell = list(characteristic.CELLS)
    drivers(args)


def solved(args):
    """(models, line, [sweep.Figure]) of the point that the arguments name, with its heading printed."""
    found = sweep.models(kit.corner(args.corner), Path(args.models))
    line = workloads.read()[args.workload].line(args.scale)
    print(f"{args.pad} pair on the {args.workload} line at {line.length * 1e3:g} mm, k = {args.k:g}, w = {args.w:g}, "
          f"c2p slew {args.slew:g} ns, skew {args.skew:g} t_r, {args.corner}; receiver "
          f"{sweep.receiving_pad(args.pad)} as its pi")
    return found, line, sweep.point(found, args.pad, line, args.k, args.w, args.slew, args.skew)


def too_short(args, line, figures):
    """The sentence that names --scale where the solver refused a case because the line is too short for its time
    grid, or None."""
    if any(figure.short for figure in figures):
        return f"the {line.length * 1e3:g} mm line of --scale {args.scale:g} is too short for the solver's time " \
               f"grid, so a larger --scale is needed"
    return None


def solve(args):
    """The five crosstalk cases of one point on the committed models."""
    _, line, figures = solved(args)
    for text in sweep.lines(figures):
        print(text)
    if refused := [figure.name for figure in figures if figure.error]:
        reason = too_short(args, line, figures)
        sys.exit(f"opxtalk solve: the solver refused {', '.join(refused)}" + (f"; {reason}" if reason else ""))


def play(args):
    """The five cases of one point played back in ngspice beside the solver's."""
    found, line, figures = solved(args)
    if figures[0].error:
        reason = too_short(args, line, figures[:1])
        sys.exit(f"opxtalk playback: the solver refused the quiet case: {figures[0].error}" +
                 (f"; {reason}" if reason else ""))
    point = playback.Point(args.pad, args.workload, line, args.k, args.w, args.slew, args.skew, found)
    jobs = playback.point_jobs(point, figures[0].sources["victim"].t_r, args.kind,
                               args.step * 1e-12 if args.step else None, args.segments,
                               sources={figure.name: figure.sources for figure in figures})
    kit.write_netlist()
    played = spice.each(playback.play, jobs, f"playback {args.kind}")
    judged = xtalk.judge(0, args.pad, args.workload, figures, played, peak=True)
    print(f"solver against ngspice with {playback.ENDS[args.kind]}, {args.segments} segments a line")
    for text in judged.lines + [f"refused or not compared: {text}" for text in judged.misses]:
        print(text)
    if reason := too_short(args, line, figures):
        print(reason)
    if judged.misses:
        names = [text.split(":", 1)[0] for text in judged.misses]
        sys.exit(f"opxtalk playback: {', '.join(names)} could not be compared")


def c2p_slew(text):
    """An input slew in ns on the driver tables, whose slews are those of the Liberty's c2p arcs."""
    value = arguments.finite(text)
    low, high = liberty.C2P_SLEWS[0], liberty.C2P_SLEWS[-1]
    if not low <= value <= high:
        raise argparse.ArgumentTypeError(f"{text!r} ns lies outside the driver tables' slews of {low:g} to "
                                         f"{high:g} ns")
    return value


def point_arguments(command):
    command.add_argument("--corner", default=SAMPLE_CORNER, choices=list(kit.IOVDD),
                         help=f"a corner of the specification (default: {SAMPLE_CORNER})")
    command.add_argument("--pad", required=True, choices=workloads.PADS, help="the driver pad of both lines")
    command.add_argument("--workload", required=True, choices=workloads.NAMES, help="a line of the second paper")
    command.add_argument("--scale", type=arguments.above_zero, default=1.0,
                         help="the line's length in units of the workload's")
    command.add_argument("--k", type=arguments.at_least_zero, default=1.0,
                         help="defect factor of the coupling capacitance")
    command.add_argument("--w", type=arguments.at_least_zero, default=0.0,
                         help="defect factor of the mutual conductance")
    command.add_argument("--slew", type=c2p_slew, required=True, help="c2p input slew in ns")
    command.add_argument("--skew", type=arguments.finite, default=0.0,
                         help="the aggressor's lag in units of the victim's t_r")
    command.add_argument("--models", default="models", help="the model files (default: models)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="opxtalk", description="Crosstalk sign-off of the sg13g2_io pads.")
    commands = parser.add_subparsers(dest="command", required=True)

    corners = list(kit.IOVDD)

    def with_selection(command):
        command.add_argument("--cell", action="append", choices=CELLS, help="a cell (default: every cell)")
        command.add_argument("--corner", action="append", choices=corners,
                             help=f"a corner of the specification, one of {', '.join(corners)} (default: every corner)")
        return command

    commands.add_parser("netlist", help="write the characterisation netlist").set_defaults(run=netlist)
    one = with_selection(commands.add_parser("characterise", help="characterise cells into OUT/lib/CORNER/CELL.*"))
    one.add_argument("--out", default="build", help="the build folder (default: build)")
    one.add_argument("--levels", type=arguments.count(0, "interval splits"), default=liberty.LEVELS,
                     help="interval splits at most (default: 2)")
    one.add_argument("--arc", action="append", choices=ARCS,
                     help="run only this arc of each cell that has it; writes no Liberty (default: every arc)")
    one.set_defaults(run=characterise)
    one = with_selection(commands.add_parser("merge", help="merge characterised cells into one library a corner"))
    one.add_argument("--source", default="build/lib", help="the characterised cells (default: build/lib)")
    one.add_argument("--to", default="lib", help="where opxtalk_CORNER.lib goes (default: lib)")
    one.add_argument("--leave-out", action="store_true", help="leave out cells that miss the arc bound")
    one.set_defaults(run=merge)
    one = with_selection(commands.add_parser("drivers", help="fit the driver model of each driver pad into models/"))
    one.add_argument("--out", default="build", help="the build folder with the crossings (default: build)")
    one.add_argument("--models", default="models", help="where the model files go (default: models)")
    one.set_defaults(run=drivers)
    one = commands.add_parser("receivers", help="measure the receiver model of the receiving pads into models/")
    one.add_argument("--corner", action="append", choices=corners,
                     help=f"a corner of the specification, one of {', '.join(corners)} (default: every corner)")
    one.add_argument("--models", default="models", help="where receivers_CORNER.csv goes (default: models)")
    one.set_defaults(run=receivers)
    one = commands.add_parser("sample", help=f"characterise the CI sample, {', '.join(SAMPLE_CELLS)} at {SAMPLE_CORNER}")
    one.add_argument("--out", default="build/ci", help="the build folder (default: build/ci)")
    one.add_argument("--models", default="models", help="the committed receiver model (default: models)")
    one.set_defaults(run=sample)
    one = with_selection(commands.add_parser("all", help="characterise every cell and corner, write lib/ and models/"))
    one.add_argument("--out", default="build", help="the build folder (default: build)")
    one.add_argument("--lib", default="lib", help="where the merged libraries go (default: lib)")
    one.add_argument("--models", default="models", help="where the driver and receiver models go (default: models)")
    one.set_defaults(run=everything)
    one = commands.add_parser("solve", help="solve the five crosstalk cases of one point on the committed models")
    point_arguments(one)
    one.set_defaults(run=solve)
    one = commands.add_parser("playback", help="play the five cases of one point back in ngspice beside the solver's")
    point_arguments(one)
    one.add_argument("--kind", choices=playback.KINDS, default=playback.TRANSISTOR,
                     help="what ends the lines in ngspice (default: the transistor pads)")
    one.add_argument("--step", type=arguments.step_ps, help="largest ngspice step in ps (default: the workload's)")
    one.add_argument("--segments", type=arguments.count(1, "ladder segments"), default=playback.SEGMENTS,
                     help=f"ladder segments a line (default: {playback.SEGMENTS})")
    one.set_defaults(run=play)

    args = parser.parse_args(argv)
    try:
        with spice.interruptible():
            args.run(args)
    except spice.Interrupted as stop:
        print(f"opxtalk: {stop}; the points that finished are kept in their run folders for the next start",
              file=sys.stderr)
        return 128 + stop.number
    except (kit.KitError, liberty.CharacterisationError, spice.RunError, driver.DriverError,
            characteristic.CharacteristicError, receiver.ReceiverError, SolverError, playback.PlaybackError,
            xtalk.XtalkError) as error:
        print(f"opxtalk: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
