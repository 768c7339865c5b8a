"""Crosstalk cases of a pad pair: each switching pad's Thevenin parameters at its effective capacitance, and each
quiet pad's R_hold at the depth of its own glitch.

The effective capacitance is the lumped load that takes the same charge from the Thevenin source as the real
network does from the start of the pad's own edge to its 50% crossing, found by repeating the solve until it moves
by less than 0.1%. A neighbour's earlier edge therefore does not count as load. The hold
chord starts at a depth of V_IL from the held rail and follows the held pad's own excursion until the far-end glitch
moves by less than 1 mV.
"""

import math
from dataclasses import dataclass, field
from typing import Callable

from ...pads import characteristic, driver
from . import newton, solve
from .abcd import SolverError
from .laplace import Source

LINES = ("aggressor", "victim")
EDGES = ("rise", "fall")
STATES = ("low", "high")

CEFF_TOLERANCE = 1e-3
CEFF_ITERATIONS = 20
DEPTH_TOLERANCE = 1e-3
DEPTH_ROUNDS = 10

# a current below this share of the source's swing over its resistance is what is left of rounding
RESIDUAL = 1e-9

# a pad that moves less than this share of iovdd from its edge's start to half has no C_eff worth reading
MOVED_FLOOR = 0.01

# a chord needs a depth above the rail; below 1 mV the chord is the pad's small-signal resistance
DEPTH_FLOOR = 1e-3


@dataclass(frozen=True)
class Pad:
    """A driver pad on one line: its Thevenin tables ({(cell, edge): driver.Table}), the c2p input slew in ns, and
    hold(state, depth in V), its R_hold in ohm."""
    tables: dict
    cell: str
    slew: float
    hold: Callable


@dataclass(frozen=True)
class Drive:
    """What a pad does: an edge ('rise' or 'fall') whose c2p crosses vdd/2 at time (s), or a held state."""
    action: str
    time: float = 0.0

    def __post_init__(self):
        if self.action not in EDGES + STATES:
            raise SolverError(f"a pad must {' or '.join(EDGES + STATES)}, not {self.action!r}")

    @property
    def switching(self):
        return self.action in EDGES


@dataclass
class Result:
    """A solved case with the parameters that the loops settled on."""
    solution: object
    drives: dict
    iovdd: float
    c_eff: dict = field(default_factory=dict)
    r_hold: dict = field(default_factory=dict)
    depth_rounds: int = 0
    stuck: set = field(default_factory=set)
    floored: dict = field(default_factory=dict)


def levels(edge, iovdd):
    """(v0, v1) of a Thevenin source driving an edge."""
    return (0.0, iovdd) if edge == "rise" else (iovdd, 0.0)


def rail(state, iovdd):
    return 0.0 if state == "low" else iovdd


def switching_source(pad, drive, iovdd, load):
    """The Thevenin source of a switching pad at a load (F), from its tables at the pad's input slew."""
    t0, tr, rsw = driver.parameters(pad.tables, pad.cell, drive.action, pad.slew, load * 1e12)
    v0, v1 = levels(drive.action, iovdd)
    return Source(v0, v1, drive.time + t0, tr, rsw)


def held_source(pad, drive, iovdd, depth):
    level = rail(drive.action, iovdd)
    return Source(level, level, 0.0, 0.0, pad.hold(drive.action, depth))


def total_capacitance(line, k, receiver):
    return (line.c_s + k * line.c_c) * line.length + receiver.c_l


class NoWindow(SolverError):
    """A switching pad whose own edge delivers no charge that a capacitance can be read from."""


@dataclass(frozen=True)
class Window:
    """The charge (C) that a pad's source delivers from the start of its own edge (s) to its pad's 50% crossing
    (s), and the voltage (V) that the pad moves in that time."""
    start: float
    half: float
    charge: float
    moved: float

    @property
    def capacitance(self):
        return self.charge / self.moved


def edge_start(solution, name):
    """The start (s) of a switching pad's own edge: its source's t_a, or the first later moment at which the
    source's current flows in the edge's direction."""
    source, current = solution.sources[name], solution.current[name]
    sense = math.copysign(1.0, source.swing)
    residual = RESIDUAL * abs(source.swing) / source.r if source.r > 0 else 0.0
    if sense * float(current(source.t_a)) >= -residual:
        return source.t_a
    later = [t for t in newton.crossings(current, 0.0) if t > source.t_a]
    if not later:
        raise NoWindow(f"the {name} pad's source never drives current in the direction of its edge")
    return later[0]


def edge_window(solution, name, iovdd):
    """The Window of a switching pad, or None where the pad settles short of 50%."""
    near, level = solution.near(name), iovdd / 2
    if (near.initial - level) * (near.final - level) >= 0:
        return None
    start = edge_start(solution, name)
    moved = level - float(near(start))
    if moved * solution.sources[name].swing <= 0:
        raise NoWindow(f"the {name} pad stands at {float(near(start)):.4g} V, past half of iovdd, when its own "
                       f"edge starts at {start * 1e12:.2f} ps")
    if abs(moved) < MOVED_FLOOR * iovdd:
        raise NoWindow(f"the {name} pad moves only {abs(moved) * 1e3:.3g} mV from the start of its own edge to "
                       f"half of iovdd")
    found = [t for t in newton.crossings(near, level) if t >= start]
    if not found:
        raise SolverError(f"the {name} pad passes half of iovdd, but no crossing after its edge's start lies on "
                          f"its grid")
    current = solution.current[name]
    charge = float(current(found[0], -1)) - float(current(start, -1))
    return Window(start, found[0], charge, moved)


def charge_capacitance(solution, name, iovdd):
    """The lumped capacitance (F) that takes the charge of the pad's own edge up to its 50%, or None where the
    pad settles short of 50%; it may lie below the tables or at zero and below."""
    window = edge_window(solution, name, iovdd)
    return None if window is None else window.capacitance


def least_load(pad, edge):
    """The least load (F) of a pad's driver table."""
    return min(driver.table_of(pad.tables, pad.cell, edge).loads) * 1e-12


def settle_capacitance(line, k, w, receiver, pads, drives, iovdd, holds, tau=None):
    """(Solution, {line: C_eff}, stuck, floored) with each switching pad's parameters at its effective capacitance.

    A pad that settles short of its 50% has no effective capacitance, so its parameters stay at the line's total
    capacitance, and it is listed in stuck. A C_eff below the driver table's least load is held there, and
    floored gives the reason for each such pad.
    """
    moving = [name for name in LINES if drives[name].switching]
    floor = {name: least_load(pads[name], drives[name].action) for name in moving}
    load = {name: max(total_capacitance(line, k, receiver), floor[name]) for name in moving}
    previous = {}
    for _ in range(CEFF_ITERATIONS):
        sources = dict(holds)
        sources.update({name: switching_source(pads[name], drives[name], iovdd, load[name]) for name in moving})
        solution = solve(line, k, w, sources["aggressor"], sources["victim"], receiver, tau)
        following, floored = {}, {}
        for name in moving:
            try:
                following[name] = charge_capacitance(solution, name, iovdd)
            except NoWindow as error:
                following[name], floored[name] = floor[name], str(error)
                continue
            if following[name] is not None and following[name] < floor[name]:
                floored[name] = f"the {name} pad's own edge takes {following[name] * 1e12:.4g} pF, below the " \
                                f"driver table's least load"
                following[name] = floor[name]
        stuck = {name for name in moving if following[name] is None}
        if all(name in stuck or abs(following[name] - load[name]) <= CEFF_TOLERANCE * load[name]
               for name in moving):
            return solution, load, stuck, floored

        # Parameters that fall steeply with load make the plain iteration swing between two loads, so each line
        # steps by the secant through its last two loads once it has them, kept within a factor of two.
        for name in set(moving) - stuck:
            miss = following[name] - load[name]
            step = miss
            if name in previous and miss != previous[name][1]:
                before, missed = previous[name]
                step = -miss * (load[name] - before) / (miss - missed)
            previous[name] = (load[name], miss)
            load[name] = max(min(max(load[name] + step, load[name] / 2), 2 * load[name]), floor[name])
    raise SolverError(f"the effective capacitance did not settle to {CEFF_TOLERANCE:.1%} in {CEFF_ITERATIONS} "
                      f"iterations: {', '.join(f'{name} {value * 1e12:.6g} pF' for name, value in load.items())}")


def excursion(solution, name, drives, iovdd, end="far"):
    """(time in s or None, signed excursion in V) of a quiet line's far end, or of its pad where end is "near", from
    its rail in the direction the other line moves."""
    other = drives["victim" if name == "aggressor" else "aggressor"]
    wave = solution.far[name] if end == "far" else solution.near(name)
    time, value = newton.extreme(wave, 1.0 if other.action == "rise" else -1.0)
    return time, value - rail(drives[name].action, iovdd)


def run(line, k, w, receiver, iovdd, v_il, pads, drives, tau=None):
    """A solved Result of one case: drives {'aggressor': Drive, 'victim': Drive} of pads {line: Pad}."""
    if not any(drives[name].switching for name in LINES):
        raise SolverError("neither pad switches")
    quiet = [name for name in LINES if not drives[name].switching]
    depth = {name: v_il for name in quiet}
    previous = None
    for round_number in range(1, DEPTH_ROUNDS + 1):
        holds = {name: held_source(pads[name], drives[name], iovdd, depth[name]) for name in quiet}
        solution, c_eff, stuck, floored = settle_capacitance(line, k, w, receiver, pads, drives, iovdd, holds, tau)
        glitch = {name: excursion(solution, name, drives, iovdd)[1] for name in quiet}
        result = Result(solution, drives, iovdd, c_eff, {name: holds[name].r for name in quiet}, round_number,
                        stuck, floored)
        if not quiet or previous is not None and all(abs(glitch[name] - previous[name]) < DEPTH_TOLERANCE
                                                     for name in quiet):
            return result
        previous = glitch

        # The holding device sees its own pad, which moves far less than the line's far end on a long line.
        depth = {name: max(abs(excursion(solution, name, drives, iovdd, "near")[1]), DEPTH_FLOOR) for name in quiet}
    raise SolverError(f"R_hold did not settle: the glitch still moved by more than {DEPTH_TOLERANCE * 1e3:g} mV after "
                      f"{DEPTH_ROUNDS} rounds")


# Figures of a solved case

# the share of the peak within which the tables call a glitch flat
FLAT = 0.99


@dataclass(frozen=True)
class Glitch:
    """A quiet victim's far-end excursion from its rail (V, signed) and its time (s), None where it only settles;
    offset is the settled level's distance from the rail. half and flat are the (before, after) times at which the
    excursion passes half of its peak and FLAT of it, None where the glitch only settles."""
    excursion: float
    time: float
    offset: float
    half: tuple = None
    flat: tuple = None

    @property
    def height(self):
        return abs(self.excursion)


def delay(result):
    """The victim's delay (s) from its c2p crossing to the last crossing of iovdd/2 at the far end, or None for
    "no transition"."""
    drive = result.drives["victim"]
    if not drive.switching:
        raise SolverError("the victim is held, so it has no delay")
    crossing = newton.last_crossing(result.solution.far["victim"], result.iovdd / 2)
    if crossing is None:
        return None
    if "victim" in result.stuck:
        raise SolverError("the victim's far end crosses half of iovdd although its pad does not, so its driver has no "
                          "effective capacitance")
    return crossing - drive.time


def glitch(result):
    """The Glitch of a held victim."""
    drives, iovdd = result.drives, result.iovdd
    if drives["victim"].switching:
        raise SolverError("the victim switches, so it has no glitch")
    time, value = excursion(result.solution, "victim", drives, iovdd)
    wave, level = result.solution.far["victim"], rail(drives["victim"].action, iovdd)
    if time is None:
        return Glitch(value, None, wave.final - level)
    return Glitch(value, time, wave.final - level, newton.span(wave, level + value / 2, time),
                  newton.span(wave, level + FLAT * value, time))


def hold_from(curves):
    """hold(state, depth) from {state: characteristic.Curve} of one pad."""
    def hold(state, depth):
        return characteristic.r_hold(curves[state], min(depth, curves[state].iovdd))
    return hold


