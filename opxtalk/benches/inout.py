"""Our check of what signoff does not simulate on the in/out pads, against fresh ngspice runs.

signoff's arcs check leaves out three_state_disable and the in/out pads' c2p_en and pad to p2c arcs. For each such
arc of every in/out pad, one point between grid points is run afresh and every table of the written Liberty,
interpolated there, must match the run within the arc bound (5% or 2 ps, whichever is larger). signoff's logic check
cannot pull an in/out pad's own capacitance to a rail, so the pad's three-state logic is checked here too, at DC.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

from .. import kit, liberty, reader, spice
from . import arguments, kitref

# where the point lies inside its table interval, along the slew and the load
SHARES = (0.4, 0.6)

# A released pad must follow this pull to either rail. A weak pull is the stricter test of a pad that floats, and
# any pull this weak is far below what an enabled driver holds against.
PULL_OHMS = 100e3
LEVEL_SHARE = 0.1


class ArcCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Comparison:
    cell: str
    arc: str
    table: str
    slew: float
    load: float
    written: float
    simulated: float

    @property
    def share(self):
        """The error as a share of the arc bound."""
        return abs(self.written - self.simulated) / liberty.bound(self.simulated)


def unsimulated(cell):
    """The arcs of a cell that signoff does not simulate."""
    if not any(arc.timing_type == liberty.ENABLE for arc in cell.arcs):
        return []
    return [arc for arc in cell.arcs if arc.timing_type != liberty.COMBINATIONAL or arc.input == "pad"]


def arc_label(arc):
    """The arc's name as kitref.tables gives it."""
    label = f"{arc.input} to {arc.output}"
    return label if arc.timing_type == liberty.COMBINATIONAL else f"{label} {arc.timing_type}"


def middle(index):
    """The first point of the middle interval of an index."""
    if len(index) < 2:
        raise ArcCheckError(f"an index of {len(index)} points has no interval")
    return (len(index) - 1) // 2


def point_of(table):
    """(slew, load) between the grid points of a written table: inside its middle interval in both axes."""
    i, j = middle(table.slews), middle(table.loads)
    slew = table.slews[i] + SHARES[0] * (table.slews[i + 1] - table.slews[i])
    load = table.loads[j] + SHARES[1] * (table.loads[j + 1] - table.loads[j])
    return round(slew, 6), round(load, 6)


def table_of(name, arc, tables, figure):
    key = (arc_label(arc), liberty.TABLES[figure])
    if key not in tables:
        raise ArcCheckError(f"{name} has no {key[1]} table of {key[0]}")
    return tables[key]


def compare(name, arc, tables, figures, point):
    """[Comparison] of every table of an arc at point, the written one interpolated against the run's figures."""
    found = []
    for figure in liberty.TIMED:
        table = table_of(name, arc, tables, figure)
        if figure not in figures:
            raise ArcCheckError(f"the run of {name} {arc.name} gave no {figure}")
        written = kitref.interpolate(table, *point) * 1e-9
        found.append(Comparison(name, arc.name, liberty.TABLES[figure], *point, written, figures[figure]))
    return found


def check(corner, cells, library, root):
    """[Comparison] of every unsimulated arc of the given cells at one corner."""
    parsed = reader.read(library)
    jobs, labels = [], []
    for name in cells:
        cell = liberty.cell_of(name)
        tables = kitref.tables(parsed, name)
        for arc in unsimulated(cell):
            point = point_of(table_of(name, arc, tables, "delay_rise"))
            jobs.append((cell, arc, corner, *point, Path(root) / corner.name / name / arc.name))
            labels.append((name, arc, tables, point))
    if not jobs:
        raise ArcCheckError(f"no cell of {', '.join(cells)} has an arc that signoff does not simulate")
    results = spice.each(liberty.measure_point, jobs, f"unsimulated arcs {corner.name}")
    found = []
    for (name, arc, tables, point), figures in zip(labels, results):
        found += compare(name, arc, tables, figures, point)
    return found


# Three-state logic at DC

@dataclass(frozen=True)
class State:
    cell: str
    enable: int
    data: int
    pull: int
    pad: float
    p2c: float
    iovdd: float
    vdd: float

    @property
    def expected(self):
        """The level that pad and p2c must hold: the data when enabled, the pull when released."""
        return self.data if self.enable else self.pull

    @property
    def misses(self):
        pad_error = abs(self.pad - self.expected * self.iovdd) > LEVEL_SHARE * self.iovdd
        p2c_error = abs(self.p2c - self.expected * self.vdd) > LEVEL_SHARE * self.vdd
        return pad_error or p2c_error

    def describe(self):
        return (f"{self.cell} c2p_en={self.enable} c2p={self.data} pulled to {'iovdd' if self.pull else 'iovss'}: "
                f"pad {self.pad:.4g} V, p2c {self.p2c:.4g} V, {'miss' if self.misses else 'as the function says'}")


def logic_deck(name, corner, header=None):
    """(deck, [(enable, data, pull)]) of one DC run over every state of an in/out pad."""
    cell = liberty.cell_of(name)
    if cell.ports != "vss vdd iovss iovdd p2c c2p c2p_en pad":
        raise ArcCheckError(f"{name} has ports {cell.ports}, not those of an in/out pad")
    states = [(enable, data, pull) for enable in (0, 1) for data in (0, 1) for pull in (0, 1)]
    instances, prints = [], []
    for k, (enable, data, pull) in enumerate(states):
        instances += [f"venable_{k} enable_{k} 0 {enable * corner.vdd:g}", f"vdata_{k} data_{k} 0 {data * corner.vdd:g}",
                      f"x{k} vss vdd iovss iovdd p2c_{k} data_{k} enable_{k} pad_{k} {name}",
                      f"rpull_{k} pad_{k} {'iovdd' if pull else 'iovss'} {PULL_OHMS:g}"]
        prints += [f"print pad_{k}", f"print p2c_{k}"]
    deck = spice.render("inout_logic.sp", title=f"three-state logic of {name}, {corner.name}",
                        header=spice.header(corner) if header is None else header, vdd=f"{corner.vdd:g}",
                        iovdd=f"{corner.iovdd:g}", instances="\n".join(instances), prints="\n".join(prints))
    return deck, states


def logic(name, corner, root, header=None):
    """[State] of an in/out pad from one DC run."""
    deck, states = logic_deck(name, corner, header)
    names = [f"{pin}_{k}" for k in range(len(states)) for pin in ("pad", "p2c")]
    values = spice.run(Path(root) / corner.name / name / "logic", deck, names)
    return [State(name, *state, values[f"pad_{k}"], values[f"p2c_{k}"], corner.iovdd, corner.vdd)
            for k, state in enumerate(states)]


def report(comparisons, corner):
    worst = max(comparisons, key=lambda comparison: comparison.share)
    lines = [f"error_of_bound_pct = {100 * worst.share:.4g}",
             f"compared {len(comparisons)} tables at {corner}, worst {worst.cell} {worst.arc} {worst.table}"]
    for one in comparisons:
        lines.append(f"{one.cell} {one.arc} {one.table} at {one.slew:g} ns, {one.load:g} pF: Liberty "
                     f"{one.written * 1e9:.5g} ns, ngspice {one.simulated * 1e9:.5g} ns, {100 * one.share:.1f}% "
                     "of the bound")
    return lines


@arguments.interruptible("inout")
def main(argv=None):
    parser = arguments.parser("python3 -m opxtalk.benches.inout",
                              "Check what signoff does not simulate on the in/out pads.")
    parser.add_argument("--lib", help="the Liberty (default: lib/opxtalk_CORNER.lib)")
    parser.add_argument("--runs", default=str(spice.RUNS / "inout"), help="the run folders")
    args = parser.parse_args(argv)
    try:
        corner = arguments.corner(args)
        library = Path(args.lib or kit.ROOT / "lib" / f"opxtalk_{corner.name}.lib")
        kit.write_netlist()
        cells = arguments.configured_cells(args.config)
        comparisons = check(corner, cells, library, args.runs)
        states = [state for name in cells if unsimulated(liberty.cell_of(name))
                  for state in logic(name, corner, args.runs)]
        for line in report(comparisons, corner.name):
            print(line)
        print(f"logic_misses = {sum(state.misses for state in states)}")
        for state in states:
            print(state.describe())
    except (ArcCheckError, arguments.BenchError, kitref.KitrefError, kit.KitError, reader.LibertyError,
            liberty.CharacterisationError, spice.RunError) as error:
        print(f"inout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
