"""The drivers bench: the written driver library played back against the transistor pads.

The library's opxtalk_thevenin runs at midpoints between grid points, which the fit never saw, and each pad's own
subcircuit at its first grid point, so that a damaged or stale file fails. The bench prints the worst 50% delay
error as a share of max(5%, 2 ps) and the number of midpoints, for the locked rows driver_delay and driver_points.
"""

import sys

from .. import kit, liberty, spice
from ..pads import driver
from . import arguments

# The bench's midpoints as (cell, slew interval, load interval), where -1 is the last interval: three strengths,
# each at its largest loads, where R_sw C sets the delay and R_sw of the wrong edge shows, once at a small load of
# the Liberty grid and once below it. Load intervals count from the first of DRIVER_ONLY_LOADS.
CI_SAMPLE = (
    ("sg13g2_IOPadOut4mA", 0, -1), ("sg13g2_IOPadOut4mA", 3, -1), ("sg13g2_IOPadOut4mA", 6, -1),
    ("sg13g2_IOPadOut4mA", 2, 4), ("sg13g2_IOPadOut4mA", 3, 2),
    ("sg13g2_IOPadOut16mA", 0, -1), ("sg13g2_IOPadOut16mA", 3, -1), ("sg13g2_IOPadOut16mA", 6, -1),
    ("sg13g2_IOPadOut16mA", 4, 5), ("sg13g2_IOPadOut16mA", 6, 1),
    ("sg13g2_IOPadInOut30mA", 0, -1), ("sg13g2_IOPadInOut30mA", 3, -1), ("sg13g2_IOPadInOut30mA", 6, -1),
    ("sg13g2_IOPadInOut30mA", 1, 6), ("sg13g2_IOPadInOut30mA", 2, 0),
)


def missing_pads(tables, corner_name, sample=CI_SAMPLE, pending=None):
    """[(cell, edge)] of the sample's pads whose edge the model lacks and no row of signoff/pending names."""
    missing = []
    for cell in dict.fromkeys(cell for cell, _, _ in sample):
        for edge in driver.EDGES:
            key = f"opxtalk-spec:drivers:{cell}/{edge}/{corner_name}"
            if (cell, edge) not in tables and not kit.pending_row(key, pending or kit.PENDING):
                missing.append((cell, edge))
    return missing


def sample_points(tables, sample=CI_SAMPLE):
    """[(cell, slew, load, kind)] of the sample's midpoints, and the first grid point of each of its pads, whose
    cell the model holds; a left-out cell's points are dropped."""
    points, grid = [], []
    for cell, i, j in sample:
        if edges := driver.edges_of(tables, cell):
            table = tables[cell, edges[0]]
            points.append((cell, *driver.midpoint(table, i, j), driver.MIDPOINT))
            if (cell, table.slews[0], table.loads[0], driver.GRID) not in grid:
                grid.append((cell, table.slews[0], table.loads[0], driver.GRID))
    return points + grid


def report(comparisons, corner):
    """The bench's lines: the figures first, then a line a comparison."""
    if not [one for one in comparisons if one.kind == driver.MIDPOINT]:
        raise driver.DriverError(f"no midpoint was compared at {corner}")
    worst = max(comparisons, key=lambda one: one.share)
    points = len({(one.cell, one.slew, one.load) for one in comparisons if one.kind == driver.MIDPOINT})
    lines = [f"delay_error_of_bound_pct = {100 * worst.share:.4g}", f"points = {points}",
             f"worst {worst.cell} {worst.edge} at the {worst.kind} {worst.slew:g} ns, {worst.load:g} pF, {corner}"]
    for one in comparisons:
        lines.append(f"{one.cell} {one.edge} at the {one.kind} {one.slew:g} ns, {one.load:g} pF: model "
                     f"{one.model * 1e9:.5g} ns, transistor pad {one.transistor * 1e9:.5g} ns, "
                     f"{100 * one.share:.1f}% of the bound")
    return lines


@arguments.interruptible("drivers")
def main(argv=None):
    parser = arguments.parser("python3 -m opxtalk.benches.drivers",
                              "Play the driver model back against the transistor pads at midpoints.")
    parser.add_argument("--models", help="the folder of drivers_CORNER.csv and .sp (default: models)")
    parser.add_argument("--every", action="store_true", help="every midpoint of every cell, not the CI sample")
    args = parser.parse_args(argv)
    try:
        corner = arguments.corner(args)
        table_path, library_path = driver.model_paths(corner, args.models)
        tables = driver.read(table_path, corner.name)
        driver.check_library(tables, corner, library_path)
        if missing := missing_pads(tables, corner.name):
            pads = ", ".join(" ".join(pair) for pair in missing)
            raise driver.DriverError(f"the model files of {corner.name} lack {pads} of the bench's sample, and no row "
                                     "of signoff/pending names them")
        points = sample_points(tables)
        if args.every:
            points = driver.every_midpoint(tables) + [point for point in points if point[3] == driver.GRID]
        kit.write_netlist()
        for line in report(driver.compare(tables, corner, points, library_path), corner.name):
            print(line)
    except (driver.DriverError, arguments.BenchError, kit.KitError, liberty.CharacterisationError,
            spice.RunError) as error:
        print(f"drivers: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
