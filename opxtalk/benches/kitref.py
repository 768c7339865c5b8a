"""Comparison of our pad Liberty with the kit's own timing tables at the same corner.

signoff does not compare sg13g2_io cells with the kit, so the kitref bench does it for the locked row kit_median.
Our delay and slew tables are interpolated bilinearly at every grid point of the kit's tables, and the median
relative error over all those entries is printed. A kit point outside our grid is an error, never an extrapolation.
"""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit, reader
from . import arguments

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEW, LOAD = "input_net_transition", "total_output_net_capacitance"

# a kit index that equals our last index up to rounding is inside the grid
EDGE = 1e-9

# The kit's disable tables do not vary with load and repeat each delay as its transition, so they follow another
# definition than our release of the pad through a termination. Comparing them would compare the definitions.
NOT_COMPARED = ("three_state_disable",)

TIME_UNITS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
CAPACITANCE_UNITS = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}


class KitrefError(RuntimeError):
    pass


@dataclass(frozen=True)
class Table:
    """A delay or slew table in ns over input slew (ns) and load (pF)."""
    slews: tuple
    loads: tuple
    values: np.ndarray


@dataclass(frozen=True)
class Entry:
    cell: str
    arc: str
    kind: str
    slew: float
    load: float
    kit: float
    ours: float

    @property
    def error_pct(self):
        return 100 * abs(self.ours - self.kit) / abs(self.kit)

    @property
    def signed_pct(self):
        return 100 * (self.ours - self.kit) / abs(self.kit)


# Bilinear interpolation

def _interval(index, value, axis):
    """(i, share) with index[i] <= value <= index[i + 1]; outside the index is an error."""
    low, high = index[0], index[-1]
    span = high - low
    if value < low - EDGE * span or value > high + EDGE * span:
        raise KitrefError(f"{axis} {value:g} lies outside our grid from {low:g} to {high:g}")
    i = min(max(int(np.searchsorted(index, value, side="right")) - 1, 0), len(index) - 2)
    share = (value - index[i]) / (index[i + 1] - index[i])
    return i, min(max(share, 0.0), 1.0)


def interpolate(table, slew, load):
    """Our table at (slew, load), bilinear within the interval that holds the point."""
    i, a = _interval(table.slews, slew, "input slew")
    j, b = _interval(table.loads, load, "load")
    v = table.values
    return float((1 - a) * (1 - b) * v[i, j] + a * (1 - b) * v[i + 1, j]
                 + (1 - a) * b * v[i, j + 1] + a * b * v[i + 1, j + 1])


# Tables of a library

def time_scale(library):
    """ns per time unit of a library."""
    text = library.value("time_unit")
    match = re.fullmatch(r"\s*(\d*\.?\d+)\s*([a-z]+)\s*", text.lower())
    if not match or match[2] not in TIME_UNITS:
        raise KitrefError(f"library {library.name}: cannot read its time_unit {text!r}")
    return float(match[1]) * TIME_UNITS[match[2]]


def capacitance_scale(library):
    """pF per capacitive load unit of a library."""
    args = library.value("capacitive_load_unit")
    if len(args) != 2 or args[1].strip().lower() not in CAPACITANCE_UNITS:
        raise KitrefError(f"library {library.name}: cannot read its capacitive_load_unit {args}")
    try:
        return float(args[0]) * CAPACITANCE_UNITS[args[1].strip().lower()]
    except ValueError as error:
        raise KitrefError(f"library {library.name}: cannot read its capacitive_load_unit {args}") from error


def _axes(library, group, where):
    """(slews, loads, transposed) of a table group, from its template and its own indexes."""
    templates = {template.name: template for template in library.children("lu_table_template")}
    template = templates.get(group.name)
    if template is None:
        raise KitrefError(f"{where}: no lu_table_template named {group.name}")
    variables = (template.value("variable_1"), template.value("variable_2", ""))
    if set(variables) != {SLEW, LOAD}:
        raise KitrefError(f"{where}: template {group.name} is over {variables}, not input slew and load")
    indexes = []
    for number in (1, 2):
        source = group if f"index_{number}" in group.attributes else template
        args = source.value(f"index_{number}")
        if len(args) != 1:
            raise KitrefError(f"{where}: index_{number} must be one quoted list")
        values = reader.numbers(args[0], where)
        if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])):
            raise KitrefError(f"{where}: index_{number} is not strictly increasing with two or more points")
        indexes.append(values)
    return indexes[0], indexes[1], variables[0] == LOAD


def _table(library, group, where):
    first, second, transposed = _axes(library, group, where)
    rows = group.value("values")
    values = np.array([reader.numbers(row, where) for row in rows], dtype=object)
    if values.ndim != 2 or values.shape != (len(first), len(second)):
        raise KitrefError(f"{where}: values are not {len(first)} rows of {len(second)}")
    values = values.astype(float)
    if not np.all(np.isfinite(values)):
        raise KitrefError(f"{where}: a value is not a number")
    time, load = time_scale(library), capacitance_scale(library)
    if transposed:
        first, second, values = second, first, values.T
    return Table(tuple(s * time for s in first), tuple(l * load for l in second), values * time)


def arc_name(pin, timing):
    kind = timing.value("timing_type", "combinational")
    related = timing.value("related_pin")
    name = f"{related} to {pin}"
    if kind != "combinational":
        name += f" {kind}"
    when = timing.value("when", "")
    return f"{name} when {when}" if when else name


def tables(library, cell):
    """{(arc, kind): Table} of the delay and slew tables of one cell."""
    groups = [group for group in library.children("cell") if group.name == cell]
    if len(groups) != 1:
        raise KitrefError(f"library {library.name} has {len(groups)} cells named {cell}")
    found = {}
    for pin in groups[0].children("pin"):
        for timing in pin.children("timing"):
            arc = arc_name(pin.name, timing)
            for kind in KINDS:
                for group in timing.children(kind):
                    where = f"library {library.name}, {cell} {arc} {kind} (line {group.line})"
                    if (arc, kind) in found:
                        raise KitrefError(f"{where}: the table is given twice")
                    found[(arc, kind)] = _table(library, group, where)
    if not found:
        raise KitrefError(f"library {library.name}: {cell} has no delay or slew table")
    return found


# Comparison

def compared(found):
    """The tables of {(arc, kind): Table} that the comparison covers."""
    return {(arc, kind): table for (arc, kind), table in found.items()
            if not any(timing_type in arc.split(" when ")[0].split() for timing_type in NOT_COMPARED)}


def compare(ours, kit_library, cells):
    """Every entry of the kit's tables of the given cells, with our table interpolated there."""
    entries = []
    for cell in cells:
        kit_tables, our_tables = compared(tables(kit_library, cell)), compared(tables(ours, cell))
        if missing := sorted(set(kit_tables) - set(our_tables)):
            raise KitrefError(f"our {cell} has no {missing[0][1]} of {missing[0][0]}, which the kit has")
        if extra := sorted(set(our_tables) - set(kit_tables)):
            raise KitrefError(f"our {cell} has {extra[0][1]} of {extra[0][0]}, which the kit has not")
        for (arc, kind), table in sorted(kit_tables.items()):
            for i, slew in enumerate(table.slews):
                for j, load in enumerate(table.loads):
                    value = float(table.values[i, j])
                    if value == 0:
                        raise KitrefError(f"the kit's {cell} {arc} {kind} is 0 at {slew:g} ns, {load:g} pF, "
                                          "so no relative error can be formed")
                    try:
                        mine = interpolate(our_tables[(arc, kind)], slew, load)
                    except KitrefError as error:
                        raise KitrefError(f"{cell} {arc} {kind}: the kit's point at {slew:g} ns, {load:g} pF: "
                                          f"{error}") from error
                    entries.append(Entry(cell, arc, kind, slew, load, value, mine))
    if not entries:
        raise KitrefError("no kit entry was compared")
    return entries


def median(entries):
    return float(np.median([entry.error_pct for entry in entries]))


def worst(entries):
    return max(entries, key=lambda entry: entry.error_pct)


def by_table(entries):
    """[(cell, arc, kind, entries)] in the order met."""
    groups = {}
    for entry in entries:
        groups.setdefault((entry.cell, entry.arc, entry.kind), []).append(entry)
    return [(*key, found) for key, found in groups.items()]


def describe(entry):
    return (f"{entry.error_pct:.1f}% at {entry.slew:g} ns, {entry.load:g} pF (ours {entry.ours:.4g} ns, "
            f"the kit's {entry.kit:.4g} ns)")


def report(entries, corner):
    """The bench's lines: the figure first, then text."""
    largest = worst(entries)
    lines = [f"median_error_pct = {median(entries):.4g}",
             f"compared {len(entries)} entries of {len(by_table(entries))} tables at {corner}",
             f"worst: {largest.cell} {largest.arc} {largest.kind}, {describe(largest)}",
             f"not compared: the {', '.join(NOT_COMPARED)} tables, whose definition differs from the kit's"]
    for cell, arc, kind, found in by_table(entries):
        signed = float(np.median([entry.signed_pct for entry in found]))
        lines.append(f"table {cell} {arc} {kind}: median {median(found):.1f}%, median of ours less the kit's "
                     f"{signed:+.1f}%, worst {describe(worst(found))}")
    return lines


@arguments.interruptible("kitref")
def main(argv=None):
    parser = arguments.parser("opxtalk kitref", "Compare our Liberty with the kit's tables.")
    parser.add_argument("--ours", help="our Liberty (default: lib/opxtalk_CORNER.lib)")
    parser.add_argument("--kit", help="the kit's Liberty (default: the kit's sg13g2_io library of the corner)")
    args = parser.parse_args(argv)
    try:
        corner = arguments.corner(args)
        ours = Path(args.ours or kit.ROOT / "lib" / f"opxtalk_{corner.name}.lib")
        theirs = Path(args.kit or kit.kit_liberty(corner.name))
        entries = compare(reader.read(ours), reader.read(theirs), arguments.configured_cells(args.config))
        for line in report(entries, corner.name):
            print(line)
    except (KitrefError, arguments.BenchError, kit.KitError, reader.LibertyError) as error:
        print(f"kitref: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
