"""Crosstalk cases of a pad pair: each switching pad's Thevenin parameters at its effective capacitance, and each
quiet pad's R_hold at the depth of its own glitch.

The effective capacitance is the lumped load that takes the same charge from the Thevenin source as the real
network does up to the pad's 50% crossing, found by repeating the solve until it moves by less than 0.1%. The hold
chord starts at a depth of V_IL from the held rail and follows the held pad's own excursion until the far-end glitch
moves by less than 1 mV.
"""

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


def charge_capacitance(solution, name, iovdd):
    """The lumped capacitance that takes the charge which the line's driver delivers up to its pad's 50%, or
    None where the pad settles short of 50%."""
    near, level = solution.near(name), iovdd / 2
    if (near.initial - level) * (near.final - level) >= 0:
        return None
    found = newton.crossings(near, level)
    if not found:
        raise SolverError(f"the {name} pad passes half of iovdd, but no crossing lies on its grid")
    charge = float(solution.current[name](found[0], -1))
    return charge / (level - near.initial)


def settle_capacitance(line, k, w, receiver, pads, drives, iovdd, holds, tau=None):
    """(Solution, {line: C_eff}, stuck) with each switching pad's parameters at its effective capacitance.

    A pad that settles short of its 50% has no effective capacitance, so its parameters stay at the line's total
    capacitance, and it is listed in stuck.
    """
    moving = [name for name in LINES if drives[name].switching]
    load = {name: total_capacitance(line, k, receiver) for name in moving}
    previous = {}
    for _ in range(CEFF_ITERATIONS):
        sources = dict(holds)
        sources.update({name: switching_source(pads[name], drives[name], iovdd, load[name]) for name in moving})
        solution = solve(line, k, w, sources["aggressor"], sources["victim"], receiver, tau)
        following = {name: charge_capacitance(solution, name, iovdd) for name in moving}
        stuck = {name for name in moving if following[name] is None}
        if all(name in stuck or abs(following[name] - load[name]) <= CEFF_TOLERANCE * load[name]
               for name in moving):
            return solution, load, stuck

        # Parameters that fall steeply with load make the plain iteration swing between two loads, so each line
        # steps by the secant through its last two loads once it has them, kept within a factor of two.
        for name in set(moving) - stuck:
            miss = following[name] - load[name]
            step = miss
            if name in previous and miss != previous[name][1]:
                before, missed = previous[name]
                step = -miss * (load[name] - before) / (miss - missed)
            previous[name] = (load[name], miss)
            load[name] = min(max(load[name] + step, load[name] / 2), 2 * load[name])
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
        solution, c_eff, stuck = settle_capacitance(line, k, w, receiver, pads, drives, iovdd, holds, tau)
        glitch = {name: excursion(solution, name, drives, iovdd)[1] for name in quiet}
        result = Result(solution, drives, iovdd, c_eff, {name: holds[name].r for name in quiet}, round_number,
                        stuck)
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


