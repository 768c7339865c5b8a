"""Liberty characterisation of the pads, one ngspice run a grid point and arc.

Each run drives the arc's input through both of the arc's output edges and measures them, the supply charge of
each event and the input's charge. The grid starts at the architecture's indexes; wherever linear interpolation
misses the arc bound at the middle of a table interval, that interval is split, up to two levels.
"""

import csv
import hashlib
import io
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import kit, spice

TIME_STEP = 5e-12
START = 1e-9
ARC_PCT, ARC_PS = 5.0, 2.0
LEVELS = 2

C2P_SLEWS = (0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 2.5)
PAD_LOADS = (0.1, 0.2, 0.5, 1, 2, 5, 10, 20)
PAD_SLEWS = (0.1, 0.2, 0.5, 1, 2, 4, 8)
P2C_LOADS = (0.001, 0.005, 0.01, 0.02, 0.05, 0.1, 0.25)

# The 30 mA pads reach 30 pF, where the kit's tables of the output pad end.
STRONG_LOADS = PAD_LOADS + (30,)

# Three-state disable: the pad is terminated by PULL_OHMS to iovdd/2, and the delay runs from c2p_en crossing 50%
# to the pad moving by RELEASE_SHARE of the swing from its level at the start of the edge. The transition is the
# 10 to 90% time of a ramp with the pad's slope at that point, since a released pad never crosses 90%.
PULL_OHMS = 5e3
RELEASE_SHARE = 0.1

# a ramp between events that are not measured, such as c2p changing while the driver is off
QUICK_RAMP = 50e-12

PIN_SUPPLY = {"c2p": "vdd", "c2p_en": "vdd", "p2c": "vdd", "pad": "iovdd"}
GROUNDS = {"vdd": "vss", "iovdd": "iovss"}
SUPPLIES = ("vdd", "iovdd")
EDGES = ("rise", "fall")
COMBINATIONAL, ENABLE, DISABLE = "combinational", "three_state_enable", "three_state_disable"
TIMED = tuple(f"{kind}_{edge}" for kind in ("delay", "transition") for edge in EDGES)

# the Liberty table of each timed figure, in the order the tables are written
TABLES = {"delay_rise": "cell_rise", "transition_rise": "rise_transition", "delay_fall": "cell_fall",
          "transition_fall": "fall_transition"}


@dataclass(frozen=True)
class Arc:
    name: str
    input: str
    output: str
    timing_type: str
    slews: tuple
    loads: tuple
    # A rough output resistance that only sizes the settle window. A window that proves too short fails the run.
    drive_ohms: float
    held: tuple = ()

    @property
    def input_supply(self):
        return PIN_SUPPLY[self.input]

    @property
    def output_supply(self):
        return PIN_SUPPLY[self.output]

    def window(self, slew_ns, load_pf):
        """Time (s) given to each edge to settle: the ramp, the pad's inner delay and ten RC constants."""
        return 6e-9 + 2 * slew_ns * 1.25e-9 + 10 * self.drive_ohms * load_pf * 1e-12

    def release_window(self, slew_ns, load_pf):
        """Time (s) given to a released pad to move: the driver's turn-off and most of one pull RC constant."""
        return 4e-9 + 2 * slew_ns * 1.25e-9 + 0.7 * PULL_OHMS * load_pf * 1e-12


@dataclass(frozen=True)
class Cell:
    name: str
    ports: str
    arcs: tuple
    # leakage states, each a tuple of (pin, level)
    states: tuple
    area: float = 14400.0

    def arc(self, name):
        for arc in self.arcs:
            if arc.name == name:
                return arc
        raise CharacterisationError(f"{self.name} has no arc {name}")

    @property
    def inputs(self):
        """The pins that the cell only receives, in the order their arcs are given."""
        outputs = {arc.output for arc in self.arcs}
        return list(dict.fromkeys(arc.input for arc in self.arcs if arc.input not in outputs))


def _out(drive, drive_ohms, loads=PAD_LOADS):
    return Cell(f"sg13g2_IOPadOut{drive}mA", "vss vdd iovss iovdd c2p pad",
                (Arc("c2p_pad", "c2p", "pad", COMBINATIONAL, C2P_SLEWS, loads, drive_ohms),),
                ((("c2p", 0),), (("c2p", 1),)))


def _inout(drive, drive_ohms, loads=PAD_LOADS):
    arcs = (Arc("c2p_pad", "c2p", "pad", COMBINATIONAL, C2P_SLEWS, loads, drive_ohms, (("c2p_en", 1),)),
            Arc("enable", "c2p_en", "pad", ENABLE, C2P_SLEWS, loads, drive_ohms),
            Arc("disable", "c2p_en", "pad", DISABLE, C2P_SLEWS, loads, drive_ohms),
            Arc("pad_p2c", "pad", "p2c", COMBINATIONAL, PAD_SLEWS, P2C_LOADS, 2000.0, (("c2p_en", 0), ("c2p", 0))))
    states = tuple((("c2p_en", 1), ("c2p", c2p)) for c2p in (0, 1))
    states += tuple((("c2p_en", 0), ("c2p", c2p), ("pad", pad)) for c2p in (0, 1) for pad in (0, 1))
    return Cell(f"sg13g2_IOPadInOut{drive}mA", "vss vdd iovss iovdd p2c c2p c2p_en pad", arcs, states)


CELLS = {cell.name: cell for cell in (
    _out(4, 620.0), _out(16, 160.0), _out(30, 90.0, STRONG_LOADS),
    _inout(4, 620.0), _inout(16, 160.0), _inout(30, 90.0, STRONG_LOADS),
    Cell("sg13g2_IOPadIn", "vss vdd iovss iovdd p2c pad",
         (Arc("pad_p2c", "pad", "p2c", COMBINATIONAL, PAD_SLEWS, P2C_LOADS, 2000.0),),
         ((("pad", 0),), (("pad", 1),))),
)}


class CharacterisationError(RuntimeError):
    pass


def cell_of(name):
    if name not in CELLS:
        raise CharacterisationError(f"opxtalk does not characterise {name}; known cells: {', '.join(CELLS)}")
    return CELLS[name]


def swing(corner, supply):
    return corner.iovdd if supply == "iovdd" else corner.vdd


# Transient of one grid point

@dataclass(frozen=True)
class Event:
    """One interval of a run: an output edge to measure, a release of the pad, or energy alone."""
    name: str
    kind: str
    begin: float
    end: float
    input_cross: str = ""
    input_count: int = 1
    output_cross: str = ""
    # the output's level at the start of the event, which the run must show
    start: float = 0.0


def pwl(points):
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


def schedule(arc, corner, slew_ns, load_pf):
    """[(run, sources, fixture, events, tstop)] of one grid point; most arcs need one run, the enable arc two."""
    vin, vout = swing(corner, arc.input_supply), swing(corner, arc.output_supply)
    full = slew_ns * 1e-9 / 0.8
    held = [f"v{pin} {pin} 0 {level * swing(corner, PIN_SUPPLY[pin]):.6g}" for pin, level in arc.held]
    window = arc.window(slew_ns, load_pf)
    data = swing(corner, PIN_SUPPLY["c2p"])
    t1 = START

    if arc.timing_type == COMBINATIONAL:
        t2 = t1 + window
        tstop = t2 + window
        sources = held + [f"vin {arc.input} 0 pwl({pwl([(0, 0), (t1, 0), (t1 + full, vin), (t2, vin), (t2 + full, 0)])})"]
        events = [Event("rise", "switch", t1, t2, "rise", 1, "rise", 0.0),
                  Event("fall", "switch", t2, tstop, "fall", 1, "fall", vout)]
        return [("", sources, [], events, tstop)]

    if arc.timing_type == ENABLE:
        # Each enable starts from the other rail, set by .ic, and the pad is released afterwards for the energy of
        # the release. A pad left floating between two enables of one run was kicked 85 mV past iovdd at 1 pF by
        # the release, so each level gets its own run.
        t2 = t1 + window
        tstop = t2 + arc.release_window(slew_ns, 0.0)
        enable = [(0, 0), (t1, 0), (t1 + full, vin), (t2, vin), (t2 + full, 0)]
        runs = []
        for level, (edge, release, start) in enumerate((("fall", "release_low", vout), ("rise", "release_high", 0.0))):
            sources = [f"vin {arc.input} 0 pwl({pwl(enable)})", f"vc2p c2p 0 {level * data:.6g}"]
            events = [Event(edge, "switch", t1, t2, "rise", 1, edge, start),
                      Event(release, "energy", t2, tstop, "fall", 1)]
            runs.append((edge, sources, [f".ic v({arc.output})={start:.6g}"], events, tstop))
        return runs

    if arc.timing_type == DISABLE:
        # The pad starts driven high against the termination. c2p_en releases it (1 to Z), enables it low after c2p
        # has fallen, and releases it again (0 to Z).
        release = arc.release_window(slew_ns, load_pf)
        t2 = t1 + release
        t3 = t2 + 0.5e-9
        t4 = t3 + window
        tstop = t4 + release
        enable = [(0, vin), (t1, vin), (t1 + full, 0), (t3, 0), (t3 + full, vin), (t4, vin), (t4 + full, 0)]
        sources = [f"vin {arc.input} 0 pwl({pwl(enable)})",
                   f"vc2p c2p 0 pwl({pwl([(0, data), (t2, data), (t2 + QUICK_RAMP, 0)])})"]
        fixture = [f"rpull {arc.output} mid {PULL_OHMS:g}", f"vmid mid 0 {vout / 2:.6g}"]
        events = [Event("fall", "release", t1, t2, "fall", 1, "fall", vout),
                  Event("rise", "release", t4, tstop, "fall", 2, "rise", 0.0)]
        return [("", sources, fixture, events, tstop)]

    raise CharacterisationError(f"no schedule for timing type {arc.timing_type}")


def measures_of(arc, corner, events):
    """(.control lines, result names) of the measurements of every event."""
    vin, vout = swing(corner, arc.input_supply), swing(corner, arc.output_supply)
    lines, names = [], []

    def measure(line):
        lines.append(line)
        names.append(line.split()[2])

    for event in events:
        e, settle = event.name, event.end - 1e-12
        if event.kind in ("switch", "release"):
            measure(f"meas tran in50_{e} when v({arc.input})={vin / 2:.6g} {event.input_cross}={event.input_count}")
            measure(f"meas tran start_{e} find v({arc.output}) at={event.begin:.6g}")
        if event.kind == "switch":
            for share in (10, 50, 90):
                measure(f"meas tran out{share}_{e} when v({arc.output})={vout * share / 100:.6g} "
                        f"{event.output_cross}=1 td={event.begin:.6g}")
            measure(f"meas tran out50last_{e} when v({arc.output})={vout / 2:.6g} {event.output_cross}=last")
            measure(f"meas tran level_{e} find v({arc.output}) at={settle:.6g}")
        if event.kind == "release":
            sign = "-" if event.output_cross == "fall" else "+"
            lines.append(f"let threshold_{e} = start_{e} {sign} {RELEASE_SHARE * vout:.6g}")
            measure(f"meas tran moved_{e} when v({arc.output})=$&threshold_{e} {event.output_cross}=1 "
                    f"td={event.begin:.6g}")
            # ngspice 45 fails every deriv measure in a .control block, so the derivative is taken as a vector
            lines.append(f"let slope_of_{arc.output} = deriv(v({arc.output}))")
            measure(f"meas tran slope_{e} find slope_of_{arc.output} at=$&moved_{e}")
        for source in ("vvdd", "viovdd", "vin"):
            measure(f"meas tran q_{source}_{e} integ i({source}) from={event.begin:.6g} to={settle:.6g}")
            measure(f"meas tran i_{source}_{e} find i({source}) at={settle:.6g}")
    return lines, names


def point_deck(cell, arc, corner, slew_ns, load_pf, header=None, step=TIME_STEP):
    """[(run, deck, names, tstop, events)] of one grid point; header replaces spice.header(corner), and step is the
    largest time step."""
    header = spice.header(corner) if header is None else header
    decks = []
    for run, sources, fixture, events, tstop in schedule(arc, corner, slew_ns, load_pf):
        lines, names = measures_of(arc, corner, events)
        title = (f"{arc.input} to {arc.output} {arc.timing_type} {run} of {cell.name}, slew {slew_ns:g} ns, "
                 f"load {load_pf:g} pF, {corner.name}").replace("  ", " ")
        deck = spice.render("edge_pair.sp", title=title, header=header, vdd=f"{corner.vdd:g}",
                            iovdd=f"{corner.iovdd:g}", sources="\n".join(sources), ports=cell.ports, cell=cell.name,
                            output=arc.output, load=f"{load_pf:g}p", fixture="\n".join(fixture),
                            control=spice.control(lines, tstop, step))
        decks.append((run, deck, names, tstop, events))
    return decks


def measure_point(job, header=None, step=TIME_STEP):
    """One grid point: {figure: value} in seconds, farads and joules, reused from the folder's results.json
    where that holds the hash of the same decks."""
    cell, arc, corner, slew_ns, load_pf, folder = job
    decks = point_deck(cell, arc, corner, slew_ns, load_pf, header, step)
    folder = Path(folder)
    text = "".join(deck for _, deck, _, _, _ in decks)
    digest = hashlib.sha256(text.encode()).hexdigest()
    if (saved := stored_point(folder)) is not None and saved[0] == digest:
        return saved[1]
    figures = {}
    for run, deck, names, _, events in decks:
        where = folder / run if run else folder
        values = spice.run(where, deck, names)
        figures |= figures_of(arc, corner, load_pf, values, events, where)
    spice.write_together({folder / "decks.sp": text, folder / RESULTS: json.dumps(
        {"decks": digest, "figures": figures}, indent=1, sort_keys=True, allow_nan=False)})
    return figures


RESULTS = "results.json"


def stored_point(folder):
    """(hash of the decks, {figure: value}) of a point's results.json, None where there is none, or RunError
    naming the folder where it can't be read."""
    path = Path(folder) / RESULTS
    if not path.exists():
        return None
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise spice.RunError(f"{folder}: {RESULTS} cannot be read ({error}); remove it to run the point again") \
            from error
    figures = record.get("figures") if isinstance(record, dict) else None
    digest = record.get("decks") if isinstance(record, dict) else None
    if not isinstance(digest, str) or not isinstance(figures, dict) or not figures:
        raise spice.RunError(f"{folder}: {RESULTS} holds no figures under the hash of their decks; remove it to run "
                             "the point again")
    if bad := sorted(name for name, value in figures.items() if not finite(value)):
        raise spice.RunError(f"{folder}: {RESULTS} gives {bad[0]} as {figures[bad[0]]!r}, not a number")
    return digest, figures


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def figures_of(arc, corner, load_pf, values, events, folder):
    vin, vout = swing(corner, arc.input_supply), swing(corner, arc.output_supply)
    figures = {}
    for event in events:
        e = event.name
        if event.kind in ("switch", "release"):
            start = values[f"start_{e}"]
            # a released pad starts off its rail by the termination's pull on the driver
            tolerance = 0.05 if event.kind == "release" else 0.01
            if abs(start - event.start) > tolerance * vout:
                raise spice.RunError(f"{folder}: {arc.output} stood at {start:.4g} V when the {e} began, "
                                     f"not at {event.start:g} V")
        if event.kind == "switch":
            rail = vout - event.start
            level = values[f"level_{e}"]
            if abs(level - rail) > 0.01 * vout:
                raise spice.RunError(f"{folder}: {arc.output} settled at {level:.4g} V after the {e}, not at {rail:g} V")
            first, last = values[f"out50_{e}"], values[f"out50last_{e}"]
            if abs(last - first) > 1e-12:
                raise spice.RunError(f"{folder}: {arc.output} crosses 50% more than once on the {e} "
                                     f"({first * 1e9:.4f} and {last * 1e9:.4f} ns)")
            begin = values[f"in50_{e}"]
            figures[f"delay_{e}"] = first - begin
            figures[f"transition_{e}"] = abs(values[f"out90_{e}"] - values[f"out10_{e}"])
            for share in (10, 50, 90):
                figures[f"cross{share}_{e}"] = values[f"out{share}_{e}"] - begin
        if event.kind == "release":
            figures[f"delay_{e}"] = values[f"moved_{e}"] - values[f"in50_{e}"]
            slope = values[f"slope_{e}"]
            if slope == 0 or (slope > 0) != (event.output_cross == "rise"):
                raise spice.RunError(f"{folder}: the released {arc.output} moves at {slope:.4g} V/s on the {e}")
            figures[f"transition_{e}"] = 0.8 * vout / abs(slope)

        # the input's charge, by the input's first edge of each direction
        name = f"input_capacitance_{event.input_cross}"
        if name not in figures:
            charge = values[f"q_vin_{e}"] - values[f"i_vin_{e}"] * (event.end - event.begin - 1e-12)
            figures[f"input_charge_{event.input_cross}"] = abs(charge)
            figures[name] = abs(charge) / vin

        # supply energy of the event beyond the standing current; a rising output's load takes C V^2
        for supply, source in (("vdd", "vvdd"), ("iovdd", "viovdd")):
            charge = -(values[f"q_{source}_{e}"] - values[f"i_{source}_{e}"] * (event.end - event.begin - 1e-12))
            energy = swing(corner, supply) * charge
            if event.kind == "switch" and supply == arc.output_supply and event.start == 0.0:
                energy -= load_pf * 1e-12 * vout ** 2
            figures[f"energy_{supply}_{e}"] = energy
    return figures


# Leakage of each input state

def leakage(cell, corner, root):
    """[(state, {supply: watts})] from DC operating points; a driven pin's own power is counted with its supply."""
    found = []
    for state in cell.states:
        sources, prints = [], []
        for pin, level in state:
            volts = swing(corner, PIN_SUPPLY[pin]) * level
            sources.append(f"v{pin} {pin} 0 {volts:.6g}")
            prints += [f"let p_{pin} = -({volts:.6g}) * i(v{pin})", f"print p_{pin}"]
        for supply, source, volts in (("vdd", "vvdd", corner.vdd), ("iovdd", "viovdd", corner.iovdd)):
            prints += [f"let p_{supply} = -({volts:.6g}) * i({source})", f"print p_{supply}"]
        label = when_of(state)
        deck = spice.render("leakage.sp", title=f"leakage of {cell.name}, {label}, {corner.name}",
                            header=spice.header(corner), vdd=f"{corner.vdd:g}", iovdd=f"{corner.iovdd:g}",
                            sources="\n".join(sources), ports=cell.ports, cell=cell.name, prints="\n".join(prints))
        names = ["p_vdd", "p_iovdd"] + [f"p_{pin}" for pin, _ in state]
        values = spice.run(leakage_folder(root, corner, cell.name, state), deck, names)
        watts = {"vdd": values["p_vdd"], "iovdd": values["p_iovdd"]}
        for pin, _ in state:
            watts[PIN_SUPPLY[pin]] += values[f"p_{pin}"]
        found.append((state, watts))
    return found


def leakage_folder(root, corner, cell_name, state):
    """The run folder of one leakage state, kept apart by corner and cell."""
    name = "_".join(f"{pin}{level}" for pin, level in state)
    return Path(root or spice.RUNS) / corner.name / cell_name / "leakage" / name


def when_of(state):
    return "&".join(f"{'' if level else '!'}{pin}" for pin, level in state)


# Grid and its refinement

def bound(value):
    return max(ARC_PCT / 100 * abs(value), ARC_PS * 1e-12)


def centres(slews, loads):
    """[(i, j, (slew, load))] of the centre of every table interval."""
    return [(i, j, ((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2))
            for i in range(len(slews) - 1) for j in range(len(loads) - 1)]


def interpolated(grid, slews, loads, i, j, name):
    """Bilinear interpolation of a figure at the centre of an interval, the mean of its four corners."""
    return sum(grid[(slews[a], loads[b])][name] for a in (i, i + 1) for b in (j, j + 1)) / 4


def misses(grid, centre, slews, loads, i, j):
    """The figures at an interval's centre that bilinear interpolation misses by more than the arc bound."""
    found = []
    for name in TIMED:
        guess = interpolated(grid, slews, loads, i, j, name)
        if abs(guess - centre[name]) > bound(centre[name]):
            found.append((name, guess, centre[name]))
    return found


def checked_centres(table):
    """[(i, j, point, entry)] of the final grid's interval centres; each must have been simulated."""
    found = []
    for i, j, point in centres(table["slews"], table["loads"]):
        if point not in table["checked"]:
            raise CharacterisationError(f"the centre {point} of a table interval was never simulated")
        found.append((i, j, point, table["checked"][point]))
    return found


def worst_centre(table):
    """(share of the arc bound, figure, slew, load) of the worst centre interpolation of an arc's final grid."""
    slews, loads, grid = table["slews"], table["loads"], table["grid"]
    worst = None
    for i, j, point, entry in checked_centres(table):
        for name in TIMED:
            value = entry["figures"][name]
            share = abs(interpolated(grid, slews, loads, i, j, name) - value) / bound(value)
            if worst is None or share > worst[0]:
                worst = (share, name, *point)
    if worst is None:
        raise CharacterisationError("the grid has no interval")
    return worst


def unresolved(table):
    """[(slew, load, figures)] of final grid intervals whose centre interpolation still misses the arc bound."""
    return [(*point, entry["missed"]) for _, _, point, entry in checked_centres(table) if entry["missed"]]


def run_folder(root, corner, cell_name, arc_name, slew_ns, load_pf):
    """The run folder of one point of an arc under root (default spice.RUNS), where characterise keeps it, so that
    the driver fit, its bench and the receiver model reuse the Liberty's own runs."""
    return Path(root or spice.RUNS) / corner.name / cell_name / arc_name / f"s{slew_ns:g}_l{load_pf:g}"


def characterise(name, corner, root=None, levels=LEVELS, only=None):
    """{'arcs': {arc: {'slews', 'loads', 'grid', 'checked'}}, 'leakage'} of one cell at one corner.

    The arcs of a cell are run together, level by level, so that the pool stays full. With only, a list of arc
    names, just those arcs are run and the result has no leakage.
    """
    cell = cell_of(name)
    chosen = [cell.arc(arc) for arc in only] if only else list(cell.arcs)
    tables = {arc.name: {"slews": list(arc.slews), "loads": list(arc.loads), "grid": {}, "checked": {}}
              for arc in chosen}
    open_arcs = list(chosen)

    def job(arc, slew, load):
        return (cell, arc, corner, slew, load, run_folder(root, corner, cell.name, arc.name, slew, load))

    for level in range(levels + 1):
        wanted = [(arc, s, l) for arc in open_arcs for s in tables[arc.name]["slews"]
                  for l in tables[arc.name]["loads"] if (s, l) not in tables[arc.name]["grid"]]
        results = spice.each(measure_point, [job(*point) for point in wanted], f"{cell.name} {corner.name} grid")
        for (arc, s, l), figures in zip(wanted, results):
            tables[arc.name]["grid"][(s, l)] = figures

        fresh = [(arc, i, j, point) for arc in open_arcs
                 for i, j, point in centres(tables[arc.name]["slews"], tables[arc.name]["loads"])
                 if point not in tables[arc.name]["checked"]]
        results = spice.each(measure_point, [job(arc, *point) for arc, _, _, point in fresh],
                             f"{cell.name} {corner.name} midpoints")
        split = {arc.name: (set(), set()) for arc in open_arcs}
        for (arc, i, j, point), centre in zip(fresh, results):
            table = tables[arc.name]
            missed = misses(table["grid"], centre, table["slews"], table["loads"], i, j)
            table["checked"][point] = {"missed": [figure for figure, _, _ in missed], "figures": centre}
            if missed:
                split[arc.name][0].add(point[0])
                split[arc.name][1].add(point[1])

        open_arcs = [arc for arc in open_arcs if split[arc.name][0]]
        if not open_arcs or level == levels:
            break
        for arc in open_arcs:
            table = tables[arc.name]
            table["slews"] = sorted(set(table["slews"]) | {round(s, 6) for s in split[arc.name][0]})
            table["loads"] = sorted(set(table["loads"]) | {round(l, 6) for l in split[arc.name][1]})
    return {"arcs": tables, "leakage": None if only else leakage(cell, corner, root)}


def crossings_text(name, corner, result):
    """The pad's 10, 50 and 90% crossings at every grid point of the c2p to pad arc, for the driver fit."""
    table = result["arcs"]["c2p_pad"]
    handle = io.StringIO()
    out = csv.writer(handle)
    out.writerow(["cell", "corner", "edge", "input_slew_ns", "load_pf", "t10_ns", "t50_ns", "t90_ns"])
    for (slew, load), figures in sorted(table["grid"].items()):
        for edge in EDGES:
            out.writerow([name, corner.name, edge, f"{slew:g}", f"{load:g}",
                          *(f"{figures[f'cross{share}_{edge}'] * 1e9:.6f}" for share in (10, 50, 90))])
    return handle.getvalue()


def write_crossings(name, corner, result, path):
    return spice.write_whole(path, crossings_text(name, corner, result))


# Liberty text

HEADER = """\
library ({name}) {{
  comment : "sg13g2_io pads characterised by opxtalk on the repaired kit netlist";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : {temp:g};
  nom_voltage : {vdd:g};
  voltage_map (vdd, {vdd:g});
  voltage_map (vss, 0);
  voltage_map (iovdd, {iovdd:g});
  voltage_map (iovss, 0);
  operating_conditions ({corner}) {{
    process : 1;
    temperature : {temp:g};
    voltage : {vdd:g};
  }}
  default_operating_conditions : {corner};
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
"""

SENSES = {COMBINATIONAL: "positive_unate", ENABLE: "positive_unate", DISABLE: "negative_unate"}


def numbers(values, scale, digits=6):
    return ", ".join(f"{value * scale:.{digits}g}" for value in values)


def table_text(kind, template, slews, loads, rows, scale, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{",
             f'{pad}  index_1 ("{numbers(slews, 1)}");',
             f'{pad}  index_2 ("{numbers(loads, 1)}");',
             f"{pad}  values ( \\"]
    body = [f'{pad}    "{numbers(row, scale)}"' for row in rows]
    lines += [",  \\\n".join(body) + " \\", f"{pad}  );", f"{pad}}}"]
    return "\n".join(lines)


def template_name(cell, arc):
    return f"{cell.name.removeprefix('sg13g2_')}_{arc.name}"


def templates(name, result):
    cell = cell_of(name)
    text = ""
    for arc in cell.arcs:
        table = result["arcs"][arc.name]
        index = (f'    index_1 ("{numbers(table["slews"], 1)}");\n'
                 f'    index_2 ("{numbers(table["loads"], 1)}");\n')
        text += (f"  lu_table_template (delay_{template_name(cell, arc)}) {{\n    variable_1 : input_net_transition;\n"
                 f"    variable_2 : total_output_net_capacitance;\n{index}  }}\n")
        if arc.timing_type != DISABLE:
            text += (f"  power_lut_template (energy_{template_name(cell, arc)}) {{\n"
                     "    variable_1 : input_transition_time;\n"
                     f"    variable_2 : total_output_net_capacitance;\n{index}  }}\n")
    return text


def rows_of(table, figure):
    return [[table["grid"][(s, l)][figure] for l in table["loads"]] for s in table["slews"]]


def mean_rows(table, first, second):
    return [[(table["grid"][(s, l)][first] + table["grid"][(s, l)][second]) / 2 for l in table["loads"]]
            for s in table["slews"]]


def timing_text(cell, arc, table):
    name = template_name(cell, arc)
    lines = ["      timing () {", f'        related_pin : "{arc.input}";',
             f"        timing_sense : {SENSES[arc.timing_type]};", f"        timing_type : {arc.timing_type};"]
    for figure, kind in TABLES.items():
        lines.append(table_text(kind, f"delay_{name}", table["slews"], table["loads"], rows_of(table, figure), 1e9, 8))
    lines.append("      }")
    return lines


def power_text(cell, arc, table):
    """internal_power groups of an arc, one a supply.

    A three-state arc's rise_power is the mean of the Z to 1 and 0 to Z events and its fall_power that of Z to 0
    and 1 to Z, because a timer looks both up by the output's rise or fall.
    """
    name = template_name(cell, arc)
    lines = []
    for supply in ("iovdd", "vdd"):
        lines += ["      internal_power () {", f'        related_pin : "{arc.input}";',
                  f"        related_pg_pin : {supply};"]
        for kind, edge, release in (("rise_power", "rise", "release_low"), ("fall_power", "fall", "release_high")):
            if arc.timing_type == ENABLE:
                rows = mean_rows(table, f"energy_{supply}_{edge}", f"energy_{supply}_{release}")
            else:
                rows = rows_of(table, f"energy_{supply}_{edge}")
            lines.append(table_text(kind, f"energy_{name}", table["slews"], table["loads"], rows, 1e12, 8))
        lines.append("      }")
    return lines


def input_capacitance(table):
    """(rise, fall) in pF from the first grid point of an arc that the pin drives."""
    first = table["grid"][(table["slews"][0], table["loads"][0])]
    return first["input_capacitance_rise"] * 1e12, first["input_capacitance_fall"] * 1e12


def capacitance_lines(rise, fall):
    return [f"      capacitance : {(rise + fall) / 2:.6g};", f"      rise_capacitance : {rise:.6g};",
            f"      fall_capacitance : {fall:.6g};"]


def supply_lines(pin):
    supply = PIN_SUPPLY[pin]
    return [f"      related_power_pin : {supply};", f"      related_ground_pin : {GROUNDS[supply]};"]


def cell_text(name, corner, result):
    """The cell group of one characterised cell."""
    cell = cell_of(name)
    tables = result["arcs"]
    lines = [f"  cell ({cell.name}) {{", f"    area : {cell.area:g};", "    pad_cell : true;", "    dont_touch : true;",
             "    dont_use : true;"]
    for supply in ("vdd", "vss", "iovdd", "iovss"):
        kind = "primary_ground" if supply.endswith("ss") else "primary_power"
        lines += [f"    pg_pin ({supply}) {{", f"      pg_type : {kind};", f"      voltage_name : {supply};", "    }"]

    # leakage by state, split by supply
    total = 0.0
    for state, watts in result["leakage"]:
        for supply in SUPPLIES:
            lines += ["    leakage_power () {", f'      when : "{when_of(state)}";', f"      related_pg_pin : {supply};",
                      f"      value : {watts[supply] * 1e12:.6g};", "    }"]
            total += watts[supply] / len(result["leakage"])
    lines.append(f"    cell_leakage_power : {total * 1e12:.6g};")

    # pins that only receive
    for pin in cell.inputs:
        arcs = [arc for arc in cell.arcs if arc.input == pin]
        lines += [f"    pin ({pin}) {{", "      direction : input;"]
        if pin == "pad":
            lines.append("      is_pad : true;")
        lines += supply_lines(pin) + capacitance_lines(*input_capacitance(tables[arcs[0].name]))
        lines += [f"      max_transition : {max(tables[arc.name]['slews'][-1] for arc in arcs):g};", "    }"]

    # driven pins, with their arcs and energy
    for pin in dict.fromkeys(arc.output for arc in cell.arcs):
        arcs = [arc for arc in cell.arcs if arc.output == pin]
        receives = [arc for arc in cell.arcs if arc.input == pin]
        sources = sorted({arc.input for arc in arcs if arc.timing_type == COMBINATIONAL})
        lines += [f"    pin ({pin}) {{", f"      direction : {'inout' if receives else 'output'};"]
        if pin == "pad":
            lines.append("      is_pad : true;")
        lines.append(f'      function : "{sources[0]}";')
        if any(arc.timing_type == ENABLE for arc in arcs):
            enable = next(arc.input for arc in arcs if arc.timing_type == ENABLE)
            lines.append(f'      three_state : "!{enable}";')
        lines += supply_lines(pin)
        if receives:
            # an in/out pad pin is loaded by the receiver with the driver off
            lines += capacitance_lines(*input_capacitance(tables[receives[0].name]))
            lines.append(f"      max_transition : {tables[receives[0].name]['slews'][-1]:g};")
        lines.append(f"      max_capacitance : {max(tables[arc.name]['loads'][-1] for arc in arcs):g};")
        for arc in arcs:
            lines += timing_text(cell, arc, tables[arc.name])
        for arc in arcs:
            if arc.timing_type != DISABLE:
                lines += power_text(cell, arc, tables[arc.name])
        lines.append("    }")
    lines.append("  }")
    return "\n".join(lines) + "\n"


def library_text(corner, cells, command):
    """A whole library of the given {cell: result} at one corner."""
    head = f"/* written by `{command}` (opxtalk.liberty.library_text); do not edit */\n"
    text = head + HEADER.format(name=f"opxtalk_{corner.name}", corner=corner.name, temp=corner.temp, vdd=corner.vdd,
                                iovdd=corner.iovdd)
    text += "".join(templates(cell, result) for cell, result in cells.items())
    text += "".join(cell_text(cell, corner, result) for cell, result in cells.items())
    return text + "}\n"


# Results on disk

def save(name, corner, result, root):
    """build/lib/CORNER/CELL.json, .lib and, for a driver, .crossings.csv of one characterised cell, replaced
    together."""
    folder = Path(root) / corner.name
    arcs = {arc: {"slews": table["slews"], "loads": table["loads"],
                  "grid": [[s, l, figures] for (s, l), figures in sorted(table["grid"].items())],
                  "checked": [[s, l, entry] for (s, l), entry in sorted(table["checked"].items())]}
            for arc, table in result["arcs"].items()}
    stored = {"cell": name, "corner": corner.name, "arcs": arcs,
              "leakage": [[[list(pair) for pair in state], watts] for state, watts in result["leakage"]]}
    try:
        texts = {folder / f"{name}.json": json.dumps(stored, indent=1, sort_keys=True, allow_nan=False)}
    except ValueError as error:
        raise CharacterisationError(f"{name} at {corner.name}: a figure is not a number ({error})") from error
    texts[folder / f"{name}.lib"] = library_text(corner, {name: result}, "opxtalk characterise")
    if "c2p_pad" in result["arcs"]:
        texts[folder / f"{name}.crossings.csv"] = crossings_text(name, corner, result)
    spice.write_together(texts)
    return folder / f"{name}.json"


def load(path, corner=None):
    """(cell, result) saved by save(); corner, a name, where given must be the one the result was run at."""
    path = Path(path)
    try:
        stored = json.loads(path.read_text())
        cell = cell_of(stored["cell"])
        result = {"arcs": {}, "leakage": [(tuple((pin, int(level)) for pin, level in state), watts)
                                          for state, watts in stored["leakage"]]}
        if missing := [arc.name for arc in cell.arcs if arc.name not in stored["arcs"]]:
            raise CharacterisationError(f"{path}: the result holds no {missing[0]} arc of {cell.name}")
        for arc in cell.arcs:
            table = stored["arcs"][arc.name]
            result["arcs"][arc.name] = {
                "slews": [float(s) for s in table["slews"]], "loads": [float(l) for l in table["loads"]],
                "grid": {(float(s), float(l)): figures for s, l, figures in table["grid"]},
                "checked": {(float(s), float(l)): entry for s, l, entry in table["checked"]}}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CharacterisationError(f"cannot read the characterisation result {path}: {error}") from error
    if corner is not None and stored.get("corner") != corner:
        raise CharacterisationError(f"{path}: the result was run at {stored.get('corner')}, not at {corner}")
    if extra := sorted(set(stored["arcs"]) - {arc.name for arc in cell.arcs}):
        raise CharacterisationError(f"{path}: {cell.name} has no arc {extra[0]}")
    if [state for state, _ in result["leakage"]] != list(cell.states):
        raise CharacterisationError(f"{path}: the leakage states are not those of {cell.name}")
    for arc_name, table in result["arcs"].items():
        missing = [(s, l) for s in table["slews"] for l in table["loads"] if (s, l) not in table["grid"]]
        if missing:
            raise CharacterisationError(f"{path}: {arc_name} has no run at slew {missing[0][0]:g} ns, "
                                        f"load {missing[0][1]:g} pF")
    if bad := not_numbers(result):
        raise CharacterisationError(f"{path}: {bad[0]} is {bad[1]!r}, not a number")
    return cell.name, result


def not_numbers(result):
    """(where, value) of the first figure of a result that is not a finite number, or ()."""
    for arc_name, table in result["arcs"].items():
        for (slew, load_pf), figures in sorted(table["grid"].items()):
            for name, value in sorted(figures.items()):
                if not finite(value):
                    return f"{arc_name} {name} at slew {slew:g} ns, load {load_pf:g} pF", value
        for (slew, load_pf), entry in sorted(table["checked"].items()):
            for name, value in sorted(entry["figures"].items()):
                if not finite(value):
                    return f"{arc_name} {name} at the centre {slew:g} ns, {load_pf:g} pF", value
    for state, watts in result["leakage"]:
        for supply, value in sorted(watts.items()):
            if not finite(value):
                return f"the {supply} leakage of {when_of(state)}", value
    return ()


LIBRARY_CELL = re.compile(r"^  cell \((\S+)\) \{$", re.M)


def merged_cells(path):
    """The cells of a merged library that opxtalk wrote, or none where there is no file."""
    path = Path(path)
    try:
        return LIBRARY_CELL.findall(path.read_text()) if path.exists() else []
    except (OSError, UnicodeDecodeError) as error:
        raise CharacterisationError(f"cannot read the merged library {path}: {error}") from error


def merge(corner, cells, source, target, command, narrowed=False):
    """lib/opxtalk_CORNER.lib from the saved results of the given cells. A narrowed merge, of cells that the user
    chose, never replaces a library that holds other cells."""
    path = Path(target) / f"opxtalk_{corner.name}.lib"
    if narrowed and (others := [name for name in merged_cells(path) if name not in cells]):
        raise CharacterisationError(f"{path} holds {', '.join(others)} besides the cells chosen, so it is kept; "
                                    "merge every cell, or give --to another folder")
    results = {}
    for name in cells:
        found, result = load(Path(source) / corner.name / f"{name}.json", corner.name)
        if found != name:
            raise CharacterisationError(f"{source}/{corner.name}/{name}.json holds {found}")
        for arc_name, table in result["arcs"].items():
            if missed := unresolved(table):
                slew, load_pf, figures = missed[0]
                raise CharacterisationError(f"{name} {arc_name} at {corner.name}: interpolation still misses the arc "
                                            f"bound for {', '.join(figures)} at slew {slew:g} ns, load {load_pf:g} pF; "
                                            "leave the cell out of the library and list it in signoff/pending")
        results[name] = result
    if not results:
        raise CharacterisationError(f"no cell to merge into {path}")
    spice.write_whole(path, library_text(corner, results, command))
    return path
