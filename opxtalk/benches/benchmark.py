"""The solver against ngspice on the same linear network: time per point and the largest differences in figures.

Both sides see the fixed Thevenin drivers of each pad strength and the receiver's pi on both far ends, the solver
in closed form and ngspice as a ladder of the line. ngspice runs one deck at a time on one thread, so the wall time
of a run is that of one case on one core.
"""

import argparse
import shlex
import statistics
import sys
import time
from dataclasses import dataclass

from .. import kit, spice
from ..xtalk import ladder, workloads
from ..xtalk.solver import Receiver, Source, SolverError, newton, solve

FOLDER = kit.ROOT / "build" / "benchmark"

IOVDD = 3.3
T_0 = 0.6e-9
T_R = 0.4e-9
RECEIVER = Receiver(30e-15, 1.5e3, 81.5e-15)

# (R_sw, R_hold) in ohm by drive strength, parameters of the benchmark rather than the fitted drivers
DRIVES = {"4mA": (300.0, 260.0), "16mA": (80.0, 65.0), "30mA": (45.0, 38.0)}

# A case's ngspice run ends where the solver's search window ends, and its largest step is a hundredth of the ramp.
# Half that step moved no delay by more than 0.005 ps and no glitch by more than 0.2 mV on the CI sample.
STEP = T_R / 100

# The solver's five cases are timed this many times after the warm-up and the median is kept, because one pass
# takes under a tenth of a second and a single reading moves with the machine's load.
REPEATS = 5


@dataclass(frozen=True)
class Case:
    """What each pad does in one case: 'rise', 'fall' or held 'low' or 'high'."""
    name: str
    victim: str
    aggressor: str

    @property
    def switching(self):
        return self.victim == "rise"

    @property
    def rail(self):
        return IOVDD if self.victim == "high" else 0.0

    @property
    def sense(self):
        return 1.0 if self.aggressor == "rise" else -1.0


CASES = (Case("quiet", "rise", "low"), Case("same", "rise", "rise"), Case("opposite", "rise", "fall"),
         Case("held low", "low", "rise"), Case("held high", "high", "fall"))


def drive(pad):
    strength = pad.rsplit("Out", 1)[-1]
    if strength not in DRIVES:
        raise SolverError(f"no driver parameters for the pad {pad}")
    return DRIVES[strength]


def source(action, start, r_switch, r_hold):
    """The Thevenin source of a pad that rises or falls from start (s), or holds a rail."""
    if action == "rise":
        return Source(0.0, IOVDD, start, T_R, r_switch)
    if action == "fall":
        return Source(IOVDD, 0.0, start, T_R, r_switch)
    level = IOVDD if action == "high" else 0.0
    return Source(level, level, 0.0, 0.0, r_hold)


def sources(point, case):
    """{line: Source} of a case; the victim's c2p is at t = 0 and the aggressor's edge is skewed by skew t_r."""
    r_switch, r_hold = drive(point.pad)
    return {"victim": source(case.victim, T_0, r_switch, r_hold),
            "aggressor": source(case.aggressor, T_0 + point.skew * T_R, r_switch, r_hold)}


def solver_figure(case, solution):
    """The victim's delay (s) from its c2p, or its far-end excursion from the rail (V)."""
    wave = solution.far["victim"]
    if case.switching:
        crossing = newton.last_crossing(wave, IOVDD / 2)
        if crossing is None:
            raise SolverError(f"{case.name}: the victim's far end never crosses {IOVDD / 2:g} V")
        return crossing
    _, value = newton.extreme(wave, case.sense)
    return value - case.rail


def solve_point(point, line):
    """({case: (figure, tstop)}, median seconds of the five cases) of a point on the solver."""
    cases = {case.name: sources(point, case) for case in CASES}
    solve(line, point.k, point.w, cases["quiet"]["aggressor"], cases["quiet"]["victim"], RECEIVER)

    timings = []
    for _ in range(REPEATS):
        start = time.perf_counter()
        found = {}
        for case in CASES:
            pair = cases[case.name]
            solution = solve(line, point.k, point.w, pair["aggressor"], pair["victim"], RECEIVER)
            found[case.name] = (solver_figure(case, solution), solution)
        timings.append(time.perf_counter() - start)

    figures = {name: (figure, newton.window(solution.far["victim"])[1]) for name, (figure, solution) in found.items()}
    return figures, statistics.median(timings)


def measure(case, count):
    far = f"v({ladder.node('victim', count)})"
    if case.switching:
        return f"meas tran figure when {far}={IOVDD / 2:g} cross=LAST"
    return f"meas tran figure {'max' if case.sense > 0 else 'min'} {far}"


def spice_point(point, line, stops, count, step):
    """({case: figure}, wall seconds of the five runs) of a point on ngspice, each run in its own folder."""
    figures, elapsed = {}, 0.0
    for case in CASES:
        title = f"benchmark point {point.number} {case.name}, {count} segments"
        deck = ladder.deck(title, line, point.k, point.w, sources(point, case), RECEIVER, [measure(case, count)],
                           stops[case.name], step, count)
        folder = FOLDER / f"{count}-segments-{step * 1e12:g}ps" / f"point{point.number}" / case.name.replace(" ", "-")
        start = time.perf_counter()
        values = spice.run(folder, deck, ["figure"])
        elapsed += time.perf_counter() - start
        figures[case.name] = values["figure"] - (0.0 if case.switching else case.rail)
    return figures, elapsed


@dataclass(frozen=True)
class Row:
    point: int
    case: str
    kind: str
    solver: float
    spice: float

    @property
    def difference(self):
        return self.solver - self.spice

    @property
    def share(self):
        return self.difference / self.spice


def rows_of(point, solved, simulated):
    """Rows of a point in ps for delays and push-out and in mV for glitches."""
    rows = []
    for case in CASES:
        kind, scale = ("delay", 1e12) if case.switching else ("glitch", 1e3)
        rows.append(Row(point, case.name, kind, solved[case.name] * scale, simulated[case.name] * scale))
        if case.name == "opposite":
            rows.append(Row(point, "push-out", "push-out", (solved["opposite"] - solved["quiet"]) * 1e12,
                            (simulated["opposite"] - simulated["quiet"]) * 1e12))
    return rows


UNITS = {"delay": "ps", "push-out": "ps", "glitch": "mV"}


def row_text(row):
    unit = UNITS[row.kind]
    text = f"{row.point:>5}  {row.case:<9}  {row.kind:<8}  {row.solver:>10.3f}  {row.spice:>10.3f}  " \
           f"{row.difference:>+8.3f} {unit}"
    return text + (f"  {100 * row.share:+.3f}%" if row.kind == "delay" else "")


def largest(rows, kind, key):
    found = [row for row in rows if row.kind == kind]
    return max(found, key=key) if found else None


def summary(rows):
    lines = []
    if row := largest(rows, "delay", lambda row: abs(row.difference)):
        lines.append(f"largest delay difference: {row.difference:+.3f} ps ({100 * row.share:+.3f}%) at point "
                     f"{row.point}, {row.case}")
    if row := largest(rows, "delay", lambda row: abs(row.share)):
        lines.append(f"largest relative delay difference: {100 * row.share:+.3f}% ({row.difference:+.3f} ps) at "
                     f"point {row.point}, {row.case}")
    if row := largest(rows, "push-out", lambda row: abs(row.difference)):
        lines.append(f"largest push-out difference: {row.difference:+.3f} ps at point {row.point} (solver "
                     f"{row.solver:.3f} ps, ngspice {row.spice:.3f} ps)")
    if row := largest(rows, "glitch", lambda row: abs(row.difference)):
        lines.append(f"largest glitch difference: {row.difference:+.3f} mV at point {row.point}, {row.case}")
    return lines


def main(argv=None):
    numbers = [point.number for point in workloads.CI_SAMPLE]
    parser = argparse.ArgumentParser(prog="python3 -m opxtalk.benches.benchmark",
                                     description="Times the solver against ngspice on the same linear network of "
                                                 "each CI point and prints the differences in their figures.")
    parser.add_argument("--points", type=int, nargs="+", choices=numbers, default=numbers, metavar="N",
                        help="CI points to run (default: all eight)")
    parser.add_argument("--segments", type=int, default=ladder.SEGMENTS,
                        help=f"ladder segments a line (default: {ladder.SEGMENTS})")
    parser.add_argument("--step", type=float, default=STEP * 1e12,
                        help=f"ngspice's largest time step in ps (default: {STEP * 1e12:g})")
    args = parser.parse_args(argv)
    if args.segments < 1 or not args.step > 0:
        parser.error("a ladder needs a segment at least and ngspice a step above zero")
    step = args.step * 1e-12

    print(" ".join(["python3 -m opxtalk.benches.benchmark", *map(shlex.quote, sys.argv[1:] if argv is None else argv)]))
    print(f"{args.segments} segments a line, largest ngspice step {args.step:g} ps, solver time the median of "
          f"{REPEATS} passes")
    print(f"{'point':>5}  {'case':<9}  {'figure':<8}  {'solver':>10}  {'ngspice':>10}  {'difference':>11}")

    table = workloads.read()
    rows, failed = [], []
    for point in workloads.CI_SAMPLE:
        if point.number not in args.points:
            continue
        line = point.line(table)
        try:
            solved, solver_time = solve_point(point, line)
            stops = {name: stop for name, (_, stop) in solved.items()}
            simulated, spice_time = spice_point(point, line, stops, args.segments, step)
        except (SolverError, spice.RunError, kit.KitError) as error:
            print(f"{point.number:>5}  failed: {error}")
            failed.append(point.number)
            continue
        found = rows_of(point.number, {name: figure for name, (figure, _) in solved.items()}, simulated)
        rows += found
        for row in found:
            print(row_text(row))
        print(f"point {point.number}: solver {solver_time * 1e3:.3f} ms, ngspice {spice_time:.3f} s for the five "
              f"cases, ngspice/solver {spice_time / solver_time:.0f}")

    for text in summary(rows):
        print(text)
    if failed:
        print(f"benchmark: point {', '.join(map(str, failed))} failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
