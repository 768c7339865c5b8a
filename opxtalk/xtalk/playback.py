"""Transistor playback of a crosstalk point, the reference that the xtalk bench judges the solver against.

The solver's line pair is a ladder of uniform segments, with the driver pads of the characterisation netlist at its
near ends and the receiving pads at its far ends, and the pads' c2p inputs are the solver's. The victim's far end is
written out and measured here. The same deck with the solver's Thevenin sources or the receivers' pis in place of
the pads splits the solver's error between the driver model, the receiver model and the solver itself.
"""

from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from .. import kit, liberty, spice
from ..pads import driver
from . import ladder, sweep
from .solver import Source, cases

SEGMENTS = 64

# Largest time step of a playback run by workload: the largest at which the sample's figures stay within a tenth of
# their bounds of a run at half the step (tests/test_playback_step.py). Note that the local runs at 64 ps and 32 ps
# agree only because neither step binds through the edge, where ngspice's error control sets the time points. At the
# slow corner both are up to 0.9 ps off in push-out against a run at 8 ps.
STEPS = {"local": 8e-12, "long": 100e-12}

# The window ends this many Elmore constants of the line after the later pad's edge.
SETTLE = 8

# A pad's last tenth of swing settles through about twice its chord to V_IL, as sg13g2_IOPadOut4mA on the 0.5 mm
# line at the fast corner showed, so the driver's resistance counts twice in the window.
TAIL = 2

# the far end may move at most this much over the window's last tenth
SETTLED_VOLTS = 5e-3

# a far end still moving is run again with its window doubled, at most this many times
DOUBLINGS = 2

FAR = "far.txt"
RUNS = spice.RUNS / "playback"

TRANSISTOR, DRIVER_MODELS, RECEIVER_PIS = "transistor", "driver-models", "receiver-pis"
KINDS = (TRANSISTOR, DRIVER_MODELS, RECEIVER_PIS)
ENDS = {TRANSISTOR: "the transistor pads", DRIVER_MODELS: "the solver's driver models and the transistor receiving pads",
        RECEIVER_PIS: "the transistor driver pads and the receivers' pis"}


class PlaybackError(RuntimeError):
    pass


class Unsettled(PlaybackError):
    """A far end still moving at the window's end, with the figures that it reached there."""

    def __init__(self, text, reached):
        super().__init__(text)
        self.reached = reached


@dataclass(frozen=True)
class Point:
    """A crosstalk point: the pad of both lines, its workload and line, the defect factors, the c2p input slew
    (ns), the aggressor's skew in units of the victim's t_r, and the models of its corner."""
    pad: str
    workload: str
    line: object
    k: float
    w: float
    slew: float
    skew: float
    models: sweep.Models

    @property
    def corner(self):
        return self.models.corner

    @property
    def pi(self):
        return self.models.receivers[sweep.receiving_pad(self.pad)].pi()


@dataclass(frozen=True)
class Case:
    """One case of a point: what each pad does (cases.Drive, times from the victim's c2p crossing), and for the
    driver models the solver's settled Thevenin sources."""
    name: str
    drives: dict
    sources: dict = None


@dataclass(frozen=True)
class Played:
    """One case as ngspice played it, times from the victim's c2p crossing (s) and levels in V.

    A switching victim has its delay (None for "no transition"); a held victim its far-end excursion from the
    rail, the excursion's time (None where it only settles), its half-height crossings (None on a side that has
    none) and the static offset.
    """
    name: str
    delay: float = None
    excursion: float = None
    time: float = None
    half: tuple = None
    offset: float = None

    @property
    def height(self):
        return abs(self.excursion)


# The deck

def c2p_source(name, node, drive, at, corner, slew):
    """A pad's c2p input: a ramp whose vdd/2 crossing lies at at (s), or the held level."""
    if not drive.switching:
        return f"v{name} {node} 0 {0.0 if drive.action == 'low' else corner.vdd:.6g}"
    full = slew * 1e-9 / 0.8
    low, high = (0.0, corner.vdd) if drive.action == "rise" else (corner.vdd, 0.0)
    start = at - full / 2
    if start <= 0:
        raise PlaybackError(f"the c2p ramp of {name} starts at {start:g} s, before ngspice's DC point")
    return f"v{name} {node} 0 pwl({liberty.pwl([(0, low), (start, low), (start + full, high)])})"


def ports(cell, nodes):
    return " ".join(nodes.get(port, port) for port in cell.ports.split())


def held_pins(arc, corner, prefix):
    """({pin: node}, source lines) of the pins that an arc holds."""
    nodes = {pin: f"{prefix}_{pin}" for pin, _ in arc.held}
    lines = [f"v{nodes[pin]} {nodes[pin]} 0 {level * liberty.swing(corner, liberty.PIN_SUPPLY[pin]):.6g}"
             for pin, level in arc.held]
    return nodes, lines


def transistor_driver(line, pad, drive, at, corner, slew):
    """(source lines, driver lines) of a driver pad on a line's near end, its c2p crossing at at (s)."""
    cell = liberty.cell_of(pad)
    tag = ladder.LINES[line]
    nodes, sources = held_pins(cell.arc("c2p_pad"), corner, f"drive{tag}")
    sources.append(c2p_source(f"c2p{tag}", f"c2p{tag}", drive, at, corner, slew))
    nodes |= {"c2p": f"c2p{tag}", "pad": ladder.node(line, 0), "p2c": f"near_p2c{tag}"}
    return sources, [f"xdrive{tag} {ports(cell, nodes)} {cell.name}"]


def model_driver(line, source, start):
    """Lines of the solver's Thevenin source on a line's near end, its times counted from start (s)."""
    if source.swing:
        source = Source(source.v0, source.v1, source.t_a + start, source.t_r, source.r)
    return ladder.driver(line, source).splitlines()


def receiving_pad(line, pad, corner, segments):
    """Lines of the transistor receiving pad on a line's far end, held and loaded as in its pad to p2c arc."""
    cell = liberty.cell_of(sweep.receiving_pad(pad))
    arc = cell.arc("pad_p2c")
    tag = ladder.LINES[line]
    nodes, lines = held_pins(arc, corner, f"receive{tag}")
    nodes |= {"pad": ladder.node(line, segments), "p2c": f"p2c{tag}"}
    return lines + [f"xreceive{tag} {ports(cell, nodes)} {cell.name}", f"cp2c{tag} p2c{tag} 0 {arc.loads[0]:g}p"]


def start_of(drives, slew):
    """The time (s) at which the victim's c2p crosses vdd/2, late enough for the earlier pad's ramp."""
    return liberty.START + slew * 1e-9 / 0.8 + max(0.0, -min(drive.time for drive in drives.values()))


def slowest_resistance(point, drives):
    """The largest driver resistance (ohm) of a case: R_sw of a switching pad at the line's total load, R_hold of a
    held one at a depth of V_IL."""
    total = cases.total_capacitance(point.line, point.k, point.pi) * 1e12
    listening = point.models.receivers[sweep.receiving_pad(point.pad)]
    found = []
    for drive in drives.values():
        if drive.switching:
            found.append(driver.r_sw(point.models.tables, point.pad, drive.action, point.slew, total))
        else:
            hold = cases.hold_from({state: point.models.curves[point.pad, state] for state in cases.STATES})
            found.append(hold(drive.action, listening.v_il_v))
    return max(found)


def own_capacitance(point):
    """The driver pad's own pin capacitance (F), which the driver model leaves in t_0 and t_r: that of the in/out
    pad of the same strength with its driver off."""
    return point.models.receivers[point.pad.replace("IOPadOut", "IOPadInOut")].pi().c_l


def window(point, drives):
    """The end time (s) of a run: the whole c2p ramp, the later pad's edge at the line's total load and once more
    its ramp, for the pad's slow approach to the rail, then SETTLE Elmore constants of the line on its odd mode from
    the slowest driver, through its own pin capacitance, into the receiver."""
    line, pi = point.line, point.pi
    total = cases.total_capacitance(line, point.k, pi) * 1e12
    ends = []
    for drive in drives.values():
        if drive.switching:
            t0, tr, _ = driver.parameters(point.models.tables, point.pad, drive.action, point.slew, total)
            ends.append(drive.time + t0 + 2 * tr)
    if not ends:
        raise PlaybackError("neither pad switches")
    c_line = (line.c_s + 2 * point.k * line.c_c) * line.length
    c_all = own_capacitance(point) + c_line + pi.c_l
    elmore = TAIL * slowest_resistance(point, drives) * c_all + line.r * line.length * (c_line / 2 + pi.c_l)

    # At a c2p slew of 2.5 ns the quiet victim of sg13g2_IOPadOut30mA on the local line came within 1 mV of its
    # rail 1.8 ns after t_0 + 2 t_r, so the whole c2p ramp counts and not only its half after the crossing.
    return start_of(drives, point.slew) + point.slew * 1e-9 / 0.8 + max(ends) + SETTLE * elmore


def deck(point, case, kind=TRANSISTOR, step=None, segments=SEGMENTS, doublings=0):
    """(deck, start, end) of one case: the victim's c2p crosses vdd/2 at start (s) and the run ends at end (s), the
    window doubled the given number of times."""
    if kind not in KINDS:
        raise PlaybackError(f"no playback of kind {kind!r}")
    drives, corner = case.drives, point.corner
    start, end = start_of(drives, point.slew), window(point, drives) * 2 ** doublings
    sources, drivers, receivers = [], [], []
    for line in ladder.LINES:
        if kind == DRIVER_MODELS:
            if not case.sources:
                raise PlaybackError(f"{case.name}: the driver models need the solver's settled sources")
            drivers += model_driver(line, case.sources[line], start)
        else:
            found, placed = transistor_driver(line, point.pad, drives[line], start + drives[line].time, corner,
                                              point.slew)
            sources += found
            drivers += placed
        if kind == RECEIVER_PIS:
            receivers.append(ladder.receiver(line, ladder.node(line, segments), point.pi))
        else:
            receivers += receiving_pad(line, point.pad, corner, segments)

    far = f"v({ladder.node('victim', segments)})"
    measures = ["set wr_singlescale", "set wr_vecnames", "option numdgt=9", f"wrdata {FAR} {far}"]
    actions = ", ".join(f"{line} {drives[line].action}" + (f" at {drives[line].time * 1e12:+.2f} ps"
                                                              if drives[line].time else "")
                        for line in ladder.LINES)
    title = (f"playback with {kind}: {point.pad} pair on the {point.line.length * 1e3:g} mm {point.workload} line, "
             f"k = {point.k:g}, w = {point.w:g}, slew {point.slew:g} ns, {case.name} ({actions}), {segments} "
             f"segments, {corner.name}")
    text = spice.render("xtalk_playback.sp", title=title,
                        header=spice.header(corner),
                        vdd=f"{corner.vdd:g}", iovdd=f"{corner.iovdd:g}", sources="\n".join(sources),
                        drivers="\n".join(drivers),
                        ladder=ladder.segments(point.line, point.k, point.w, segments),
                        receivers="\n".join(receivers), saved=far,
                        control=spice.control(measures, end, step or STEPS[point.workload]))
    return text, start, end


# Measurement of the far end

def read_far(folder):
    """(times, volts) of the victim's far end as the run wrote it."""
    path = Path(folder) / FAR
    try:
        rows = path.read_text(encoding="utf-8").splitlines()[1:]
        table = np.loadtxt(rows, ndmin=2) if rows else np.zeros((0, 2))
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise PlaybackError(f"{path}: cannot read the far end: {kit.unreadable(error)}") from error
    if table.shape[1] != 2 or len(table) < 10 or not np.all(np.isfinite(table)):
        raise PlaybackError(f"{path}: the far end is not a column of times and one of volts")
    times, volts = table[:, 0], table[:, 1]
    if not np.all(np.diff(times) > 0):
        raise PlaybackError(f"{path}: the times do not increase")
    return times, volts


def crossings(times, volts, level):
    """Every time (s) at which the waveform crosses level, interpolated linearly between points."""
    above = volts - level

    # a sample on the level counts with those above it, so that a crossing through it counts once
    side = above >= 0
    found = []
    for i in np.flatnonzero(side[:-1] != side[1:]):
        found.append(times[i] - above[i] * (times[i + 1] - times[i]) / (above[i + 1] - above[i]))
    return found


def moving(times, volts):
    """How far (V) the far end moves over the window's last tenth."""
    return float(np.ptp(volts[times >= times[-1] - 0.1 * (times[-1] - times[0])]))


def peak_of(times, volts, i):
    """(time, value) of a peak at sample i, refined by the parabola through it and its neighbours."""
    if i == 0 or i == len(times) - 1:
        return float(times[i]), float(volts[i])
    t, v = times[i - 1:i + 2], volts[i - 1:i + 2]
    a, b, c = np.polyfit(t - t[1], v, 2)
    if a == 0:
        return float(times[i]), float(volts[i])
    shift = min(max(-b / (2 * a), t[0] - t[1]), t[2] - t[1])
    return float(t[1] + shift), float(c + b * shift + a * shift ** 2)


SWITCHING = ("initial", "final", "delay")
HELD = ("initial", "final", "offset", "excursion", "time", "lead", "trail")

# "no transition", "no peak" and a side without a half-height crossing are stored as None
NULLABLE = ("delay", "time", "lead", "trail")


def measure(folder, start, iovdd, victim, sense):
    """{name: value} of one run's far end: the last 50% crossing of a switching victim, or the excursion of a held
    one in sense (+1 up, -1 down) from its rail with its time, half-height crossings and settled offset.

    Times are counted from start (s). A figure that the far end does not have is None. A far end still moving over
    the window's last tenth raises Unsettled with the figures that it reached.
    """
    times, volts = read_far(folder)
    found = figures_of(times, volts, start, iovdd, victim, sense)
    if (moved := moving(times, volts)) > SETTLED_VOLTS:
        raise Unsettled(f"{folder}: the far end still moves by {moved * 1e3:.1f} mV over the last tenth of its "
                        f"{times[-1] * 1e9:.4g} ns window", found)
    return found


def figures_of(times, volts, start, iovdd, victim, sense):
    final = float(volts[-1])
    found = {"initial": float(volts[0]), "final": final}
    if victim in cases.EDGES:
        level = iovdd / 2
        crossed = (volts[0] - level) * (final - level) < 0
        return found | {"delay": crossings(times, volts, level)[-1] - start if crossed else None}

    rail = cases.rail(victim, iovdd)
    found |= {"offset": final - rail, "excursion": final - rail, "time": None, "lead": None, "trail": None}
    i = int(np.argmax(sense * volts))
    if i == len(times) - 1 or sense * final >= sense * volts[i] or sense * (volts[i] - rail) <= 0:
        return found
    time, value = peak_of(times, volts, i)
    found |= {"excursion": value - rail, "time": time - start}
    half = crossings(times, volts, rail + (value - rail) / 2)
    before, after = [t for t in half if t <= time], [t for t in half if t > time]
    if before:
        found["lead"] = before[-1] - start
    if after:
        found["trail"] = after[0] - start
    return found


def played(name, victim, values):
    """The Played case of a run's measured values."""
    if victim in cases.EDGES:
        return Played(name, delay=values["delay"])
    return Played(name, excursion=values["excursion"], time=values["time"], half=(values["lead"], values["trail"]),
                  offset=values["offset"])


def reached(victim, values):
    """Words for the figures of a far end that did not settle."""
    if victim in cases.EDGES:
        return "no transition" if values["delay"] is None else f"a delay of {values['delay'] * 1e12:.2f} ps"
    return f"an excursion of {values['excursion'] * 1e3:+.1f} mV with an offset of {values['offset'] * 1e3:+.1f} mV"


# Runs

def folder_of(root, point, case, kind, segments, step):
    return (Path(root) / point.corner.name / kind / f"{point.pad}_{point.workload}_{point.line.length * 1e3:g}mm"
            f"_k{point.k:g}_w{point.w:g}_skew{point.skew:g}" / f"{case.name.replace(' ', '-')}_{segments}"
            f"_{(step or STEPS[point.workload]) * 1e12:g}ps")


def play(job):
    """Played of one case: job is (point, case, kind, step, segments, root, cache). A far end that is still moving
    is run again with the window doubled, at most DOUBLINGS times."""
    point, case, kind, step, segments, root, cache = job
    victim = case.drives["victim"].action
    sense = 1.0 if case.drives["aggressor"].action == "rise" else -1.0
    folder = folder_of(root, point, case, kind, segments, step)
    names = SWITCHING if victim in cases.EDGES else HELD
    code = Path(__file__).read_text()
    try:
        decks = [deck(point, case, kind, step, segments, doublings) for doublings in range(DOUBLINGS + 1)]

        # a longer window that the cache holds means that the shorter ones did not settle
        first = next((at for at, (text, _, _) in enumerate(decks) if spice.cached(text, cache, code)), 0)
        for text, start, _ in decks[first:]:
            reader = partial(measure, start=start, iovdd=point.corner.iovdd, victim=victim, sense=sense)
            try:
                values = spice.cached_run(folder, text, names, cache=cache, measure=reader, reader=code,
                                          nullable=NULLABLE)
            except Unsettled as error:
                last = error
                continue
            return played(case.name, victim, values)
    except PlaybackError as error:
        raise spice.RunError(str(error)) from error
    raise spice.RunError(f"{last}, with the window doubled {DOUBLINGS} times, and it reached "
                         f"{reached(victim, last.reached)} there")


def cases_of(point, ramp):
    """[Case] of the five cases of a point; the aggressor's skew is in units of ramp, the victim's t_r (s)."""
    found = []
    for name, aggressor, victim in sweep.CASES:
        both = aggressor in cases.EDGES and victim in cases.EDGES
        lag = point.skew * ramp if both and point.skew else 0.0
        found.append(Case(name, {"aggressor": cases.Drive(aggressor, lag), "victim": cases.Drive(victim)}))
    return found


def point_jobs(point, ramp, kind=TRANSISTOR, step=None, segments=SEGMENTS, root=RUNS, cache=spice.CACHE,
               sources=None):
    """The jobs of a point's five cases; sources gives the solver's settled sources of each case for the driver
    models."""
    jobs = []
    for case in cases_of(point, ramp):
        if kind == DRIVER_MODELS:
            case = Case(case.name, case.drives, sources[case.name])
        jobs.append((point, case, kind, step, segments, root, cache))
    return jobs
