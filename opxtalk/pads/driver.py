"""Linear RC driver model of the output pads: a Thevenin ramp through R_sw, per cell, corner, edge and grid point.

R_sw is the chord of the switching device's DC output characteristic from its rail to a depth of V_IL of the
receiving pads, and t_0 and t_r are fitted with it held, so that the model keeps the pad's 50% crossing and its
10 to 90% time into the lumped load. Where the chord is too slow for the edge, all three come from the pad's 10, 50
and 90% crossings instead. The tables reach below the Liberty's loads, because a short line's effective
capacitance lies there.
"""

import csv
import functools
import io
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from .. import kit, liberty

EDGES = ("rise", "fall")
SHARES = (0.1, 0.5, 0.9)

# Loads (pF) of the driver tables below the Liberty grid, run with the Liberty's c2p_pad deck in its run folders.
# They stay out of the Liberty, whose c2p tables begin at 0.1 pF.
DRIVER_ONLY_LOADS = (0.01, 0.02, 0.05)

# the shape ratio (t90 - t50) / (t50 - t10) of an RC response to a ramp tends to this without a ramp
EXPONENTIAL_RATIO = (math.log(10) - math.log(2)) / (math.log(2) - math.log(10 / 9))

# iteration limits of the fit's searches
ROOT_ITERATIONS = 200


class DriverError(RuntimeError):
    pass


# Response of R and C to a saturated ramp, time in units of the ramp

def _ramp_integral(u, shape):
    """The response to an unbounded ramp of unit slope, u - x (1 - exp(-u/x)), zero before the ramp."""
    if u <= 0:
        return 0.0
    if shape == 0:
        return u
    return u + shape * math.expm1(-u / shape)


def response(u, shape):
    """Normalised output at u = (t - t_0) / t_r of a ramp of duration t_r through R into C, shape = RC / t_r."""
    return _ramp_integral(u, shape) - _ramp_integral(u - 1, shape)


def progress_time(share, shape):
    """u at which the response reaches share of the swing."""
    if not 0 < share < 1:
        raise DriverError(f"a crossing at {share!r} of the swing is not inside the edge")
    if shape == 0:
        return share
    if response(1.0, shape) >= share:
        return brentq(lambda u: response(u, shape) - share, 0.0, 1.0, xtol=1e-15, rtol=1e-15,
                      maxiter=ROOT_ITERATIONS)

    # after the ramp the output relaxes as 1 - x (exp(1/x) - 1) exp(-u/x), written here without overflow
    return 1 + shape * (math.log(shape) + math.log1p(-math.exp(-1 / shape)) - math.log(1 - share))


def progress_times(shape):
    return np.array([progress_time(share, shape) for share in SHARES])


def shape_ratio(shape):
    u10, u50, u90 = progress_times(shape)
    return (u90 - u50) / (u50 - u10)


@functools.cache
def largest_shape():
    """The shape beyond which the ramp ends before the 10% crossing.

    From there on the three crossings lie on one exponential, whose ratio is EXPONENTIAL_RATIO whatever t_r is, so
    they no longer tell t_r from R C.
    """
    return brentq(lambda shape: response(1.0, shape) - SHARES[0], 0.5, 100.0, xtol=1e-14, maxiter=ROOT_ITERATIONS)


@functools.cache
def branch_start():
    """The shape at which the shape ratio is least, about 0.138, where it is 0.950.

    The ratio falls below 1 from no R to this shape and rises to EXPONENTIAL_RATIO beyond it, so a ratio between
    0.950 and 1 has two shapes. The fit from the crossings keeps to the rising branch, which holds the slow edges
    that it stands in for.
    """
    found = minimize_scalar(lambda z: shape_ratio(math.exp(z)), bounds=(math.log(0.01), math.log(1.0)),
                            method="bounded", options={"xatol": 1e-10, "maxiter": ROOT_ITERATIONS})
    return math.exp(found.x)


# Fit of one grid point

@dataclass(frozen=True)
class Fit:
    t0: float
    tr: float
    rsw: float
    # largest miss of the fit at the 10, 50 and 90% crossings
    error: float = 0.0


def progress_crossings(edge, crossings):
    """The 10, 50 and 90% crossings of an edge in the order the edge passes them.

    Liberty runs record crossings by voltage, so a falling edge passes 90% of iovdd first.
    """
    if edge not in EDGES:
        raise DriverError(f"no edge {edge!r}; the edges are rise and fall")
    values = [float(value) for value in crossings]
    if len(values) != 3 or not all(math.isfinite(value) for value in values):
        raise DriverError(f"three finite crossings are needed, not {crossings!r}")
    times = np.array(values if edge == "rise" else values[::-1])
    if not times[0] < times[1] < times[2]:
        raise DriverError(f"the {edge} crossings {values} are not in the order of the edge")
    return times


def _times(t0, tr, rc):
    return t0 + tr * progress_times(rc / tr)


def solve(times, load):
    """Fit of t_0, t_r and R_sw through three crossings (s) into load (F), exactly."""
    if not (math.isfinite(load) and load > 0):
        raise DriverError(f"the load {load!r} F is not positive")
    ratio = (times[2] - times[1]) / (times[1] - times[0])
    low, high = shape_ratio(branch_start()), shape_ratio(largest_shape())
    if not low <= ratio < high:
        raise DriverError(f"the edge's shape ratio {ratio:.4g} lies outside what R and C can give "
                          f"({low:.4g} to {high:.4g}), so no ramp through a resistor has these crossings")
    if ratio == low:
        return _fit_at(times, load, branch_start())
    log_shape = brentq(lambda z: shape_ratio(math.exp(z)) - ratio, math.log(branch_start()),
                       math.log(largest_shape()), xtol=1e-13, maxiter=ROOT_ITERATIONS)
    return _fit_at(times, load, math.exp(log_shape))


def _fit_at(times, load, shape):
    u = progress_times(shape)
    tr = (times[2] - times[0]) / (u[2] - u[0])
    t0 = times[1] - tr * u[1]
    rsw = shape * tr / load
    error = float(np.max(np.abs(_times(t0, tr, rsw * load) - times)))
    return Fit(t0, tr, rsw, error)


def too_slow(times, load, rsw):
    """True where R_sw into the load alone gives a 10 to 90% time at least as long as the edge's.

    A ramp shorter than R C / largest_shape() gives the exponential's 10 to 90% time, R C ln 9, whatever its
    duration, so no t_r can then meet the edge.
    """
    return times[2] - times[0] <= rsw * load * math.log(9) * (1 + 1e-12)


def fit_held(times, load, rsw):
    """t_0 and t_r with R_sw held, so that the model meets the 50% crossing and the 10 to 90% time exactly.

    Delay and transition are what a timer reads, so the held fit keeps both and leaves its error at the 10% and
    90% crossings, where it is reported.
    """
    if not (math.isfinite(rsw) and rsw > 0):
        raise DriverError(f"R_sw {rsw!r} ohm is not positive")
    if not (math.isfinite(load) and load > 0):
        raise DriverError(f"the load {load!r} F is not positive")
    rc = rsw * load
    span = times[2] - times[0]
    if too_slow(times, load, rsw):
        raise DriverError(f"R_sw of {rsw:.4g} ohm into {load * 1e12:.4g} pF is too slow for a 10 to 90% time of "
                          f"{span * 1e12:.4g} ps")

    def miss(tr):
        u = progress_times(rc / tr)
        return tr * (u[2] - u[0]) - span

    # R C only widens the ramp's own 0.8 t_r, so t_r lies at or below span / 0.8. The bracket ends just above it,
    # because where R C is a few ps the miss there rounds to just below zero.
    tr = brentq(miss, rc / largest_shape(), span / 0.8 * (1 + 1e-6), xtol=1e-18, rtol=1e-14,
                maxiter=ROOT_ITERATIONS)
    t0 = times[1] - tr * progress_time(SHARES[1], rc / tr)
    error = float(np.max(np.abs(_times(t0, tr, rc) - times)))
    return Fit(t0, tr, rsw, error)


def fit_point(edge, crossings, load, chord):
    """(Fit, source) of one grid point from its crossings (s) by voltage level, the load (F) and the chord (ohm).

    The chord is held wherever it is fast enough for the edge, and the crossings give all three parameters
    elsewhere.
    """
    if not (math.isfinite(chord) and chord > 0):
        raise DriverError(f"the chord {chord!r} ohm is not positive")
    times = progress_crossings(edge, crossings)
    if too_slow(times, load, chord):
        return solve(times, load), "crossings"
    return fit_held(times, load, chord), "chord"


# Tables of one corner

@dataclass
class Table:
    """The fitted parameters of one cell and edge over the grid, in s, ohm and pF."""
    cell: str
    edge: str
    slews: list
    loads: list
    t0: dict
    tr: dict
    rsw: dict
    source: dict
    error: dict


COLUMNS = ("cell", "edge", "input_slew_ns", "load_pf", "t0_ns", "tr_ns", "rsw_ohm", "rsw_from", "fit_error_ps")
SOURCES = ("chord", "crossings")


def read_crossings(path):
    """{(edge, slew_ns, load_pf): (t10, t50, t90) in s} of a .crossings.csv that liberty.write_crossings wrote."""
    path = Path(path)
    try:
        rows = list(csv.DictReader(path.read_text(encoding="utf-8").splitlines()))
    except (OSError, UnicodeDecodeError) as error:
        raise DriverError(f"cannot read the crossings {path}: {kit.unreadable(error)}") from error
    if not rows:
        raise DriverError(f"{path} holds no crossings")
    found, cells = {}, set()
    for number, row in enumerate(rows, 2):
        try:
            key = (row["edge"], float(row["input_slew_ns"]), float(row["load_pf"]))
            times = tuple(float(row[f"t{share}_ns"]) * 1e-9 for share in (10, 50, 90))
            cells.add((row["cell"], row["corner"]))
        except (KeyError, TypeError, ValueError) as error:
            raise DriverError(f"{path} line {number}: cannot read {row}: {error}") from error
        if key[0] not in EDGES or not all(math.isfinite(value) for value in (*key[1:], *times)):
            raise DriverError(f"{path} line {number}: garbled row {row}")
        if key in found:
            raise DriverError(f"{path} line {number}: a second row for {key}")
        found[key] = times
    if len(cells) != 1:
        raise DriverError(f"{path} holds crossings of {sorted(cells)}, not of one cell and corner")
    return found


def crossings_of(cell, corner, source, runs):
    """read_crossings' result for a cell at one corner: the Liberty's points from source/CORNER/CELL.crossings.csv,
    and the driver-only loads at the same slews, run under runs where characterise keeps its own."""
    found = read_crossings(Path(source) / corner.name / f"{cell}.crossings.csv")
    pad = liberty.cell_of(cell)
    arc = pad.arc("c2p_pad")
    points = [(slew, load) for slew in sorted({slew for _, slew, _ in found}) for load in DRIVER_ONLY_LOADS]
    jobs = [(pad, arc, corner, slew, load, liberty.run_folder(runs, corner, cell, arc.name, slew, load))
            for slew, load in points]
    results = liberty.spice.each(liberty.measure_point, jobs, f"{cell} {corner.name} driver-only loads")
    for (slew, load), figures in zip(points, results):
        for edge in EDGES:
            found[edge, slew, load] = tuple(figures[f"cross{share}_{edge}"] for share in (10, 50, 90))
    return found


def grid_of(crossings, edge):
    """(slews, loads) of the full grid that the crossings of an edge cover; a hole in the grid is an error."""
    keys = [(slew, load) for e, slew, load in crossings if e == edge]
    slews, loads = sorted({slew for slew, _ in keys}), sorted({load for _, load in keys})
    if len(slews) < 2 or len(loads) < 2:
        raise DriverError(f"the {edge} crossings span no table interval")
    if missing := [(s, l) for s in slews for l in loads if (s, l) not in keys]:
        raise DriverError(f"the {edge} crossings have no point at slew {missing[0][0]:g} ns, load {missing[0][1]:g} pF")
    return slews, loads


def fit_table(cell, edge, crossings, chord):
    """Table of one cell and edge from read_crossings' result and the chord (ohm) of the switching device."""
    slews, loads = grid_of(crossings, edge)
    table = Table(cell, edge, slews, loads, {}, {}, {}, {}, {})
    for slew in slews:
        for load in loads:
            try:
                fit, source = fit_point(edge, crossings[edge, slew, load], load * 1e-12, chord)
            except DriverError as error:
                raise DriverError(f"{cell} {edge} at slew {slew:g} ns, load {load:g} pF: {error}") from error
            point = (slew, load)
            table.t0[point], table.tr[point], table.rsw[point] = fit.t0, fit.tr, fit.rsw
            table.source[point], table.error[point] = source, fit.error
    return table


def write(tables, corner, path, command):
    """models/drivers_CORNER.csv of the given tables, written whole or not at all."""
    text = io.StringIO()
    text.write(f"# written by `{command}` (opxtalk.pads.driver.write); driver model of {corner.name}\n")
    out = csv.writer(text)
    out.writerow(COLUMNS)
    for table in tables:
        for slew in table.slews:
            for load in table.loads:
                point = (slew, load)
                out.writerow([table.cell, table.edge, f"{slew:g}", f"{load:g}", f"{table.t0[point] * 1e9:.6f}",
                              f"{table.tr[point] * 1e9:.6f}", f"{table.rsw[point]:.6g}", table.source[point],
                              f"{table.error[point] * 1e12:.6g}"])
    return liberty.spice.write_whole(path, text.getvalue())


def read(path, corner=None):
    """{(cell, edge): Table} of a models/drivers_CORNER.csv; corner, when given, must be the file's."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DriverError(f"cannot read the driver model {path}: {kit.unreadable(error)}") from error
    if not lines or not lines[0].startswith("# written by"):
        raise DriverError(f"{path} does not begin with the line naming its command")
    if corner is not None and not lines[0].rstrip().endswith(f"driver model of {corner}"):
        raise DriverError(f"{path} is not the driver model of {corner}")
    rows = csv.DictReader(lines[1:])
    if tuple(rows.fieldnames or ()) != COLUMNS:
        raise DriverError(f"{path}: the columns are not {', '.join(COLUMNS)}")
    records = list(rows)
    if not records:
        raise DriverError(f"{path} holds only its header, and its rows should begin at line 3")
    tables = {}
    for number, row in enumerate(records, 3):
        if None in row or None in row.values():
            raise DriverError(f"{path} line {number}: the row does not have the {len(COLUMNS)} fields of the header")
        try:
            cell, edge = row["cell"], row["edge"]
            point = (float(row["input_slew_ns"]), float(row["load_pf"]))
            values = [float(row[name]) for name in ("t0_ns", "tr_ns", "rsw_ohm", "fit_error_ps")]
        except (TypeError, ValueError) as error:
            raise DriverError(f"{path} line {number}: garbled row {row}: {error}") from error
        liberty.cell_of(cell)
        if edge not in EDGES or row["rsw_from"] not in SOURCES or not all(map(math.isfinite, (*point, *values))):
            raise DriverError(f"{path} line {number}: garbled row {row}")
        if not (values[1] > 0 and values[2] > 0 and point[1] > 0):
            raise DriverError(f"{path} line {number}: t_r, R_sw and the load must be positive in {row}")
        table = tables.setdefault((cell, edge), Table(cell, edge, [], [], {}, {}, {}, {}, {}))
        if point in table.t0:
            raise DriverError(f"{path} line {number}: a second row for {cell} {edge} at {point}")
        table.t0[point], table.tr[point], table.rsw[point] = values[0] * 1e-9, values[1] * 1e-9, values[2]
        table.source[point], table.error[point] = row["rsw_from"], values[3] * 1e-12
    for (cell, edge), table in tables.items():
        keys = list(table.t0)
        table.slews, table.loads = sorted({s for s, _ in keys}), sorted({l for _, l in keys})
        if missing := [(s, l) for s in table.slews for l in table.loads if (s, l) not in table.t0]:
            raise DriverError(f"{path}: {cell} {edge} has no row at slew {missing[0][0]:g} ns, load {missing[0][1]:g} pF")
        if len(table.slews) < 2 or len(table.loads) < 2:
            raise DriverError(f"{path}: {cell} {edge} spans no table interval")
    return tables


# Parameters between grid points

def interval(index, value, axis):
    """(i, share) with index[i] <= value <= index[i + 1]; a value outside the index is an error."""
    if not math.isfinite(value):
        raise DriverError(f"the {axis} {value!r} is not a number")
    low, high = index[0], index[-1]
    if value < low * (1 - 1e-9) or value > high * (1 + 1e-9):
        raise DriverError(f"the {axis} {value:g} lies outside the table's {low:g} to {high:g}")
    value = min(max(value, low), high)
    i = min(int(np.searchsorted(index, value, side="right")) - 1, len(index) - 2)
    return i, (value - index[i]) / (index[i + 1] - index[i])


def bilinear(values, slews, loads, slew, load):
    """A figure of {(slew, load): value} interpolated bilinearly in input slew (ns) and load (pF)."""
    i, u = interval(slews, slew, "input slew")
    j, v = interval(loads, load, "load")
    corners = [values[slews[a], loads[b]] for a in (i, i + 1) for b in (j, j + 1)]
    return (1 - u) * (1 - v) * corners[0] + (1 - u) * v * corners[1] + u * (1 - v) * corners[2] + u * v * corners[3]


def table_of(tables, cell, edge):
    if (cell, edge) not in tables:
        raise DriverError(f"the driver model has no {edge} edge of {cell}")
    return tables[cell, edge]


def r_sw(tables, cell, edge, slew, load):
    """R_sw (ohm) of a cell's edge at input slew (ns) and load (pF); every user of R_sw reads it here."""
    table = table_of(tables, cell, edge)
    return bilinear(table.rsw, table.slews, table.loads, slew, load)


def parameters(tables, cell, edge, slew, load):
    """(t_0, t_r in s, R_sw in ohm) of a cell's edge at input slew (ns) and load (pF)."""
    table = table_of(tables, cell, edge)
    return (bilinear(table.t0, table.slews, table.loads, slew, load),
            bilinear(table.tr, table.slews, table.loads, slew, load), r_sw(tables, cell, edge, slew, load))


# SPICE library

THEVENIN = """\
.subckt opxtalk_thevenin pad params: at=0 t0=0 tr=1n rsw=100 v0=0 v1=1
vth th 0 pwl(0 {v0} {at+t0} {v0} {at+t0+tr} {v1})
rsw th pad {rsw}
.ends opxtalk_thevenin
"""


def subcircuit_name(cell, edge, slew, load):
    return f"{cell}_{edge}_s{slew:g}_l{load:g}".replace(".", "p")


def levels(edge, corner):
    """(v0, v1) of the Thevenin source of an edge."""
    return (0.0, corner.iovdd) if edge == "rise" else (corner.iovdd, 0.0)


def thevenin_line(name, node, edge, corner, t0, tr, rsw, at="{at}"):
    v0, v1 = levels(edge, corner)
    return f"x{name} {node} opxtalk_thevenin at={at} t0={t0:.6g} tr={tr:.6g} rsw={rsw:.6g} v0={v0:g} v1={v1:g}"


def library_text(points, corner, command):
    """The text of models/drivers_CORNER.sp from [(cell, edge, slew, load, t_0, t_r, R_sw)].

    A grid point's subcircuit takes at, the time at which c2p crosses vdd/2, which must exceed -t_0, because the
    ramp of a slow edge begins before that crossing.
    """
    lines = [f"* written by `{command}` (opxtalk.pads.driver.library); driver model of {corner.name}", "", THEVENIN]
    for cell, edge, slew, load, t0, tr, rsw in points:
        name = subcircuit_name(cell, edge, slew, load)
        lines += [f".subckt {name} pad params: at={max(1e-9, 1e-9 - t0):.6g}",
                  thevenin_line("thevenin", "pad", edge, corner, t0, tr, rsw), f".ends {name}"]
    return "\n".join(lines) + "\n"


def library(tables, corner, command):
    """models/drivers_CORNER.sp: the Thevenin subcircuit, and one subcircuit a cell, edge and grid point, whose
    parameters are read as every user reads them."""
    tables = list(tables)
    found = index(tables)
    return library_text([(table.cell, table.edge, slew, load, *parameters(found, table.cell, table.edge, slew, load))
                         for table in tables for slew in table.slews for load in table.loads], corner, command)


def write_library(tables, corner, path, command):
    return liberty.spice.write_whole(path, library(tables, corner, command))


def check_library(tables, corner, path):
    """The .sp must be the library that its table gives, under its own command, or DriverError names the line."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise DriverError(f"cannot read the driver library {path}: {kit.unreadable(error)}") from error
    match = re.match(r"\* written by `(.+?)`", text)
    if not match:
        raise DriverError(f"{path} does not begin with the line naming its command")
    # The table's own values, not the functions that read them, so that the check judges the files alone
    points = [(table.cell, table.edge, slew, load, table.t0[slew, load], table.tr[slew, load], table.rsw[slew, load])
              for table in tables.values() for slew in table.slews for load in table.loads]
    given, expected = text.splitlines(), library_text(points, corner, match[1]).splitlines()
    for number, (line, wanted) in enumerate(zip(given, expected), 1):
        if line != wanted:
            raise DriverError(f"{path} line {number} is {line[:80]!r} where the table gives {wanted[:80]!r}")
    if len(given) != len(expected):
        raise DriverError(f"{path} has {len(given)} lines where the table gives {len(expected)}")


def crossing_of(t0, tr, rsw, load_pf, share=0.5):
    """Time (s) after the c2p crossing at which the model's pad passes share of its edge, into a lumped load."""
    rc = rsw * load_pf * 1e-12
    return t0 + tr * progress_time(share, rc / tr)


# Playback of the model against the transistor pad

MIDPOINT, GRID = "midpoint", "grid point"


@dataclass(frozen=True)
class Comparison:
    cell: str
    edge: str
    slew: float
    load: float
    model: float
    transistor: float
    kind: str = MIDPOINT

    @property
    def share(self):
        """The model's 50% delay error as a share of the bound, 5% or 2 ps, whichever is larger."""
        return abs(self.model - self.transistor) / liberty.bound(self.transistor)


def midpoint(table, i, j):
    """(slew, load) at the centre of a table interval, as liberty.centres gives it; -1 is the last interval."""
    count_i, count_j = len(table.slews) - 1, len(table.loads) - 1
    i, j = (i + count_i if i < 0 else i), (j + count_j if j < 0 else j)
    if not (0 <= i < count_i and 0 <= j < count_j):
        raise DriverError(f"{table.cell} has no table interval ({i}, {j})")
    return (table.slews[i] + table.slews[i + 1]) / 2, (table.loads[j] + table.loads[j + 1]) / 2


def edges_of(tables, cell):
    return [edge for edge in EDGES if (cell, edge) in tables]


def playback_deck(tables, cell, corner, slew, load, library_path, kind=MIDPOINT):
    """(deck, names, tstop, at) of one run of the model's edges at input slew (ns) and load (pF).

    At a midpoint the library's opxtalk_thevenin takes the interpolated parameters, and at a grid point the
    library's own subcircuit of that point is played, so that the run reads what the .sp holds.
    """
    found = {edge: parameters(tables, cell, edge, slew, load) for edge in edges_of(tables, cell)}
    if not found:
        raise DriverError(f"the driver model has no edge of {cell}")
    if kind not in (MIDPOINT, GRID):
        raise DriverError(f"no playback of a {kind!r}")
    at = liberty.START + max(0.0, -min(t0 for t0, _, _ in found.values()))
    instances, measures, ends = [], [], []
    for edge, (t0, tr, rsw) in found.items():
        if kind == GRID:
            instances.append(f"x{edge} pad_{edge} {subcircuit_name(cell, edge, slew, load)} at={at:.6g}")
        else:
            instances.append(thevenin_line(edge, f"pad_{edge}", edge, corner, t0, tr, rsw, at=f"{at:.6g}"))
        instances.append(f"c{edge} pad_{edge} 0 {load:g}p")
        measures.append(f"meas tran p50_{edge} when v(pad_{edge})={corner.iovdd / 2:.6g} {edge}=1")
        ends.append(at + t0 + tr + 10 * rsw * load * 1e-12)
    tstop = max(ends)
    title = f"driver model of {cell} at the {kind} of slew {slew:g} ns and load {load:g} pF, {corner.name}"
    deck = liberty.spice.render("driver_playback.sp", title=title, library=str(library_path),
                                instances="\n".join(instances),
                                control=liberty.spice.control(measures, tstop, liberty.TIME_STEP))
    return deck, [f"p50_{edge}" for edge in found], tstop, at


def _play(job):
    tables, cell, corner, slew, load, kind, library_path, folder = job
    deck, names, _, at = playback_deck(tables, cell, corner, slew, load, library_path, kind)
    values = liberty.spice.run(folder, deck, names)
    return {name.removeprefix("p50_"): values[name] - at for name in names}


def compare(tables, corner, points, library_path, root=None):
    """[Comparison] of the model played back against the transistor pad at (cell, slew, load, kind) points."""
    root = Path(root or liberty.spice.RUNS)
    transistor_jobs, model_jobs = [], []
    for cell, slew, load, kind in points:
        arc = liberty.cell_of(cell).arc("c2p_pad")
        transistor_jobs.append((liberty.cell_of(cell), arc, corner, slew, load,
                                liberty.run_folder(root, corner, cell, arc.name, slew, load)))
        folder = liberty.run_folder(root / "drivers", corner, cell, "model" if kind == MIDPOINT else "grid", slew,
                                    load)
        model_jobs.append((tables, cell, corner, slew, load, kind, Path(library_path).resolve(), folder))
    transistors = liberty.spice.each(liberty.measure_point, transistor_jobs, f"driver pads {corner.name}")
    models = liberty.spice.each(_play, model_jobs, f"driver models {corner.name}")
    found = []
    for (cell, slew, load, kind), transistor, model in zip(points, transistors, models):
        for edge in model:
            found.append(Comparison(cell, edge, slew, load, model[edge], transistor[f"delay_{edge}"], kind))
    return found


def every_midpoint(tables):
    points = []
    for cell in dict.fromkeys(cell for cell, _ in tables):
        table = tables[cell, edges_of(tables, cell)[0]]
        points += [(cell, *midpoint(table, i, j), MIDPOINT) for i in range(len(table.slews) - 1)
                   for j in range(len(table.loads) - 1)]
    return points


# The full run of one corner

def index(tables):
    return {(table.cell, table.edge): table for table in tables}


def crossing_places(table):
    """Where the crossings stood in for the chord: whole load columns, then single points."""
    found = {point for point in table.rsw if table.source[point] == "crossings"}
    columns = [load for load in table.loads if all((slew, load) in found for slew in table.slews)]
    single = sorted(point for point in found if point[1] not in columns)
    words = []
    if columns:
        words.append(f"every slew at {', '.join(f'{load:g}' for load in columns)} pF")
    words += [f"{slew:g} ns and {load:g} pF" for slew, load in single]
    return "; ".join(words) or "nowhere"


def mixed(table, slew, load):
    """True where the corners of the table interval centred on (slew, load) take R_sw from different sources."""
    i, _ = interval(table.slews, slew, "input slew")
    j, _ = interval(table.loads, load, "load")
    return len({table.source[table.slews[a], table.loads[b]] for a in (i, i + 1) for b in (j, j + 1)}) > 1


def switch_over(comparisons, tables):
    """{(cell, edge): worst Comparison} among the midpoints whose interval mixes the two sources of R_sw."""
    worst = {}
    for one in comparisons:
        key = (one.cell, one.edge)
        if one.kind == MIDPOINT and mixed(tables[key], one.slew, one.load):
            if key not in worst or one.share > worst[key].share:
                worst[key] = one
    return worst


def summary(table, share, chord, across):
    """One line of a fitted table: its parameters' ranges, where the crossings stood in, its worst midpoint and
    its worst midpoint across a change of source (a Comparison or None)."""
    def span(values, scale):
        return f"{min(values.values()) * scale:.4g} to {max(values.values()) * scale:.4g}"

    change = (f"{100 * across.share:.1f}% of the bound at {across.slew:g} ns, {across.load:g} pF" if across
              else "no such midpoint")
    return (f"{table.cell} {table.edge}: chord {chord:.4g} ohm, t_0 {span(table.t0, 1e9)} ns, t_r "
            f"{span(table.tr, 1e9)} ns, R_sw {span(table.rsw, 1)} ohm, crossings at {crossing_places(table)}, "
            f"worst midpoint {100 * share:.1f}% of the bound, across a change of source {change}")


def worst_by_edge(comparisons):
    """{(cell, edge): the largest share of the bound among its comparisons}."""
    worst = {}
    for one in comparisons:
        worst[one.cell, one.edge] = max(worst.get((one.cell, one.edge), 0.0), one.share)
    return worst


def build(corner, cells, chords, source, models, runs, command):
    """Fits every cell's edges at one corner, plays back every midpoint and writes the model files of the
    cells and edges that meet the bound there. chords is {(cell, edge): ohm}. Returns (lines, left out)."""
    tables = []
    for cell in cells:
        crossings = crossings_of(cell, corner, source, runs)
        tables += [fit_table(cell, edge, crossings, chords[cell, edge]) for edge in EDGES]

    # Every midpoint is played against trial files before anything is written to models/. The tables are those
    # read back from the trial file, so that the playback and the committed files give the same figures.
    trial_table, trial = model_paths(corner, Path(runs) / "drivers" / corner.name)
    write(tables, corner, trial_table, command)
    tables = list(read(trial_table, corner.name).values())
    write_library(tables, corner, trial, command)
    comparisons = compare(index(tables), corner, every_midpoint(index(tables)), trial, runs)
    worst = worst_by_edge(comparisons)
    if missing := [(table.cell, table.edge) for table in tables if (table.cell, table.edge) not in worst]:
        raise DriverError(f"no midpoint of {missing[0][0]} {missing[0][1]} was compared")
    kept = [table for table in tables if worst[table.cell, table.edge] <= 1]
    left = [(table.cell, table.edge, worst[table.cell, table.edge]) for table in tables if table not in kept]

    table_path, library_path = model_paths(corner, models)
    if kept:
        write(kept, corner, table_path, command)
        write_library(kept, corner, library_path, command)
    else:
        # no file rather than an old one, so that the bench of this corner fails
        table_path.unlink(missing_ok=True)
        library_path.unlink(missing_ok=True)
    across = switch_over(comparisons, index(tables))
    lines = [summary(table, worst[key], chords[key], across.get(key))
             for table in tables for key in [(table.cell, table.edge)]]
    lines += [f"left out: {cell} {edge} at {corner.name}, worst midpoint {100 * share:.1f}% of the bound"
              for cell, edge, share in left]
    return lines, left


def model_paths(corner, folder=None):
    folder = Path(folder or liberty.kit.ROOT / "models")
    return folder / f"drivers_{corner.name}.csv", folder / f"drivers_{corner.name}.sp"
