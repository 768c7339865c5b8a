"""DC output characteristic of the driver pads, and the chords R_hold and R_switch read from it.

One DC sweep of the pad pin from 0 to iovdd per cell, state and corner gives the drive current against pad
voltage. The drive current counts positive toward the held rail, so that a pad held low and one held high read
alike. The committed curve is checked by a second simulation: the transistor pad holds its level against a bridge
resistor sized so that the chord predicts a given depth, and the depth of its operating point must agree.
"""

import bisect
import csv
import io
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

from .. import kit, liberty, spice
from . import capacitance

CELLS = tuple(name for name, cell in liberty.CELLS.items() if any(arc.name == "c2p_pad" for arc in cell.arcs))
STATES = ("low", "high")
MODELS = kit.ROOT / "models"
COLUMNS = ("cell", "state", "pad_v", "drive_ma")

# The sweep step is a fifth of the committed pitch, so every committed point is a simulated one and not an
# interpolation. Against a 2 mV sweep of every pad and corner, the chords of the 10 mV sweep differ by at most 0.07%.
# Those of the 50 mV committed curve differ by at most 0.85% inside the first 50 mV and 0.14% from 0.1 V on.
STEP = 0.01
PITCH = 0.05

# depth of the bridge check, the glitch depth of the hold chord test
BRIDGE_DEPTH = 0.4
BRIDGE_LIMIT = 0.02

# two voltages closer than this are one point of a curve
SNAP = 1e-9


class CharacteristicError(RuntimeError):
    pass


@dataclass(frozen=True)
class Curve:
    """Output characteristic of one pad held in one state at one corner.

    volts runs from the held rail to the other rail; amps is the drive current (A) at each, positive toward the
    held rail.
    """
    cell: str
    corner: str
    state: str
    iovdd: float
    volts: tuple
    amps: tuple

    def __post_init__(self):
        where = f"{self.cell} held {self.state} at {self.corner}"
        if self.cell not in CELLS:
            raise CharacteristicError(f"{self.cell!r} is not a driver pad; known pads: {', '.join(CELLS)}")
        if self.state not in STATES:
            raise CharacteristicError(f"{where}: the state must be one of {', '.join(STATES)}")
        if not (isinstance(self.iovdd, (int, float)) and math.isfinite(self.iovdd) and self.iovdd > 0):
            raise CharacteristicError(f"{where}: iovdd {self.iovdd!r} V is not positive")
        try:
            volts, amps = tuple(float(v) for v in self.volts), tuple(float(a) for a in self.amps)
        except (TypeError, ValueError) as error:
            raise CharacteristicError(f"{where}: {error}") from error
        object.__setattr__(self, "volts", volts)
        object.__setattr__(self, "amps", amps)
        if len(volts) != len(amps) or len(volts) < 2:
            raise CharacteristicError(f"{where}: {len(volts)} voltages and {len(amps)} currents")
        if bad := [value for value in volts + amps if not math.isfinite(value)]:
            raise CharacteristicError(f"{where}: {bad[0]!r} is not a number")
        depths = self.depths
        if abs(depths[0]) > SNAP:
            raise CharacteristicError(f"{where}: the curve starts at {volts[0]:g} V, not at the held rail "
                                      f"{self.rail:g} V")
        if abs(depths[-1] - self.iovdd) > SNAP:
            raise CharacteristicError(f"{where}: the curve ends at {volts[-1]:g} V, not at the other rail")
        if bad := [k for k in range(1, len(depths)) if not depths[k] > depths[k - 1]]:
            raise CharacteristicError(f"{where}: the pad voltage does not move away from the held rail from "
                                      f"{volts[bad[0] - 1]:g} V to {volts[bad[0]]:g} V")

    @property
    def rail(self):
        return 0.0 if self.state == "low" else self.iovdd

    @property
    def depths(self):
        """Distance (V) of each point from the held rail."""
        return tuple(abs(v - self.rail) for v in self.volts)

    @property
    def name(self):
        return f"{self.cell} held {self.state} at {self.corner}"


def _depth(curve, depth, zero=False):
    """depth as a float, which must lie above zero (or at it, with zero) and not beyond iovdd."""
    if isinstance(depth, bool) or not isinstance(depth, numbers.Real):
        raise CharacteristicError(f"{curve.name}: depth {depth!r} is not a number")
    depth = float(depth)
    low_ok = depth >= 0 if zero else depth > 0
    if not (math.isfinite(depth) and low_ok and depth <= curve.iovdd):
        raise CharacteristicError(f"{curve.name}: depth {depth!r} V is not within "
                                  f"{'[' if zero else '('}0, {curve.iovdd:g}] V")
    return depth


def depth_volts(curve, depth):
    """The pad voltage at depth (V) below or above the held rail."""
    depth = _depth(curve, depth, zero=True)
    return depth if curve.state == "low" else curve.iovdd - depth


def drive_at(curve, depth):
    """Drive current (A) at depth, interpolated linearly between the curve's points.

    The current must be positive at every point off the rail and increasing with depth over the points used.
    """
    depth = _depth(curve, depth)
    depths, amps = curve.depths, curve.amps
    upper = max(1, bisect.bisect_left(depths, depth - SNAP))
    exact = abs(depths[upper] - depth) <= SNAP
    used = amps[:upper + 1]
    if bad := [k for k in range(1, upper + 1) if not amps[k] > 0]:
        raise CharacteristicError(f"{curve.name}: drive current {amps[bad[0]]:.4g} A at "
                                  f"{curve.volts[bad[0]]:g} V is not positive")
    if bad := [k for k in range(1, len(used)) if not used[k] > used[k - 1]]:
        raise CharacteristicError(f"{curve.name}: drive current does not increase with depth from "
                                  f"{curve.volts[bad[0] - 1]:g} V to {curve.volts[bad[0]]:g} V "
                                  f"({used[bad[0] - 1]:.6g} to {used[bad[0]]:.6g} A)")
    if exact:
        return amps[upper]
    share = (depth - depths[upper - 1]) / (depths[upper] - depths[upper - 1])
    amps = amps[upper - 1] + share * (amps[upper] - amps[upper - 1])

    # only a depth between the rail and the first point can get here, where the rail's leakage may be negative
    if not amps > 0:
        raise CharacteristicError(f"{curve.name}: drive current {amps:.4g} A at a depth of {depth:g} V "
                                  "is not positive")
    return amps


def r_hold(curve, depth):
    """Chord (ohm) of the characteristic from the held rail to depth: depth over the drive current there."""
    depth = _depth(curve, depth)
    return depth / drive_at(curve, depth)


def r_switch(curve, v_il):
    """R_sw of the switching device: the chord from its rail to a depth of V_IL of the receiving pads (V)."""
    return r_hold(curve, v_il)


def thin(curve, pitch=PITCH):
    """The curve at its points on the pitch from the held rail, both rails included."""
    count = round(curve.iovdd / pitch)
    if abs(count * pitch - curve.iovdd) > SNAP:
        raise CharacteristicError(f"{curve.name}: iovdd {curve.iovdd:g} V is not a whole number of {pitch:g} V")
    depths, picked = curve.depths, []
    for k in range(count + 1):
        at = bisect.bisect_left(depths, k * pitch - SNAP)
        if at == len(depths) or abs(depths[at] - k * pitch) > SNAP:
            raise CharacteristicError(f"{curve.name}: no point at {k * pitch:g} V from the held rail")
        picked.append(at)
    return Curve(curve.cell, curve.corner, curve.state, curve.iovdd, [curve.volts[k] for k in picked],
                 [curve.amps[k] for k in picked])


# DC sweep of the pad pin

def sources(cell, corner, state):
    """DC sources of the pins that set the driver: c2p at the state, and c2p_en high on an in/out pad."""
    level = liberty.swing(corner, liberty.PIN_SUPPLY["c2p"]) if state == "high" else 0.0
    return capacitance.held_sources(cell.arc("c2p_pad"), corner) + [f"vc2p c2p 0 {level:.6g}"]


def _driver(cell_name):
    if cell_name not in CELLS:
        raise CharacteristicError(f"{cell_name!r} is not a driver pad; known pads: {', '.join(CELLS)}")
    return liberty.cell_of(cell_name)


def _state(state):
    if state not in STATES:
        raise CharacteristicError(f"state {state!r} is not one of {', '.join(STATES)}")
    return state


def _render(deck, cell_name, corner, state, header, title, **values):
    cell = _driver(cell_name)
    return spice.render(deck, title=f"{cell.name} held {_state(state)}, {title}, {corner.name}",
                        header=spice.header(corner) if header is None else header, vdd=f"{corner.vdd:g}",
                        iovdd=f"{corner.iovdd:g}", sources="\n".join(sources(cell, corner, state)), ports=cell.ports,
                        cell=cell.name, **values)


def sweep_deck(cell_name, corner, state, header=None, step=STEP):
    title = f"output characteristic in {step * 1e3:g} mV steps"
    return _render("output_dc.sp", cell_name, corner, state, header, title, step=f"{step:g}", table="sweep.txt")


def sweep_table(path, points):
    """[(pad voltage, current of vpad)] of a sweep's wrdata table, which must hold points rows."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CharacteristicError(f"cannot read the sweep table {path}: {kit.unreadable(error)}") from error
    if not lines or lines[0].split() != ["v-sweep", "v(pad)", "i(vpad)"]:
        raise CharacteristicError(f"{path}: the table does not begin with the columns v-sweep, v(pad), i(vpad)")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != 3 or not all(map(math.isfinite, values)):
            raise CharacteristicError(f"{path} line {number}: unreadable row {line.strip()[:80]!r}")
        rows.append((values[1], values[2]))
    if len(rows) != points:
        raise CharacteristicError(f"{path}: {len(rows)} rows, but the sweep reported {points:g} points")
    return rows


def sweep(cell_name, corner, root=None, header=None, step=STEP):
    """{"low": Curve, "high": Curve} of one pad at one corner, at the sweep's step.

    header replaces spice.header(corner), for a deck on a netlist other than the characterisation netlist.
    """
    cell = _driver(cell_name)
    root = Path(root or spice.RUNS / "characteristic")
    curves = {}
    for state in STATES:
        folder = root / corner.name / cell.name / state
        values = spice.run(folder, sweep_deck(cell.name, corner, state, header, step), ["points"])
        rows = sweep_table(folder / "sweep.txt", values["points"])

        # ngspice counts vpad's current from the pad pin into the source, the drive current of a pad held high
        sign = 1.0 if state == "high" else -1.0
        rows = rows[::-1] if state == "high" else rows
        try:
            curves[state] = Curve(cell.name, corner.name, state, corner.iovdd, [v for v, _ in rows],
                                  [sign * i for _, i in rows])
        except CharacteristicError as error:
            raise CharacteristicError(f"{folder}: {error}") from error
    return curves


# Committed file of one corner

def path_of(corner_name, folder=MODELS):
    return Path(folder) / f"characteristics_{corner_name}.csv"


def _first_line(command, corner_name):
    return f"# written by `{command}` (opxtalk.pads.characteristic.write); output characteristic of {corner_name}"


def write(curves, path, command):
    """The committed file of one corner, written whole or not at all: every curve at the committed pitch, pad
    voltage from the held rail."""
    curves = list(curves)
    if not curves:
        raise CharacteristicError(f"{path}: no curve to write")
    corners = sorted({curve.corner for curve in curves})
    if len(corners) != 1:
        raise CharacteristicError(f"{path}: one file holds one corner, not {', '.join(corners)}")
    seen = set()
    for curve in curves:
        if (curve.cell, curve.state) in seen:
            raise CharacteristicError(f"{path}: {curve.cell} held {curve.state} is given twice")
        seen.add((curve.cell, curve.state))
    text = io.StringIO()
    text.write(_first_line(command, corners[0]) + "\n")
    out = csv.writer(text, lineterminator="\n")
    out.writerow(COLUMNS)
    for curve in curves:
        coarse = thin(curve)
        for volts, amps in zip(coarse.volts, coarse.amps):
            out.writerow([curve.cell, curve.state, f"{volts:.4f}", f"{amps * 1e3:.6g}"])
    return spice.write_whole(path, text.getvalue())


def read(path, corner=None):
    """{(cell, state): Curve} of a committed file; corner (a name), when given, must be the file's."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CharacteristicError(f"cannot read the output characteristics {path}: {kit.unreadable(error)}") \
            from error
    head = lines[0] if lines else ""
    marker = "; output characteristic of "
    if not (head.startswith("# written by `") and marker in head):
        raise CharacteristicError(f"{path} does not begin with the line naming its command and corner")
    name = head.rsplit(marker, 1)[1].strip()
    if path.name != path_of(name).name:
        raise CharacteristicError(f"{path} holds the corner {name}, which its name does not give")
    if corner is not None and corner != name:
        raise CharacteristicError(f"{path} holds the corner {name}, not {corner}")
    try:
        iovdd = kit.corner(name).iovdd
    except kit.KitError as error:
        raise CharacteristicError(f"{path}: {error}") from error

    rows = csv.DictReader(lines[1:])
    if tuple(rows.fieldnames or ()) != COLUMNS:
        raise CharacteristicError(f"{path}: the columns are not {', '.join(COLUMNS)}")
    points = {}
    for number, row in enumerate(rows, 3):
        if None in row or None in row.values():
            raise CharacteristicError(f"{path} line {number}: {len(COLUMNS)} fields expected")
        if row["cell"] not in CELLS:
            raise CharacteristicError(f"{path} line {number}: {row['cell']!r} is not a driver pad")
        if row["state"] not in STATES:
            raise CharacteristicError(f"{path} line {number}: state {row['state']!r} is not one of "
                                      f"{', '.join(STATES)}")
        try:
            volts, milliamps = float(row["pad_v"]), float(row["drive_ma"])
        except ValueError as error:
            raise CharacteristicError(f"{path} line {number}: garbled number: {error}") from error
        if not (math.isfinite(volts) and math.isfinite(milliamps)):
            raise CharacteristicError(f"{path} line {number}: {row['pad_v']}, {row['drive_ma']} is not a number")
        points.setdefault((row["cell"], row["state"]), []).append((volts, milliamps * 1e-3))
    if not points:
        raise CharacteristicError(f"{path} holds only its header, and its rows should begin at line 3")

    curves = {}
    for (cell, state), found in points.items():
        try:
            curves[cell, state] = Curve(cell, name, state, iovdd, [v for v, _ in found], [a for _, a in found])
        except CharacteristicError as error:
            raise CharacteristicError(f"{path}: {error}") from error
    return curves


# Second simulation: the transistor pad against a bridge resistor

@dataclass(frozen=True)
class Bridge:
    cell: str
    corner: str
    state: str
    predicted: float
    simulated: float

    @property
    def error(self):
        return abs(self.simulated - self.predicted) / self.predicted


def bridge_deck(cell_name, corner, state, ohms, header=None):
    far = "iovdd" if _state(state) == "low" else "iovss"
    return _render("output_op.sp", cell_name, corner, state, header, f"against {ohms:.6g} ohm to {far}", far=far,
                   ohms=f"{ohms:.9g}")


def bridge(cell_name, corner, state, depth, curve, folder, header=None):
    """(predicted, simulated) depth (V) of the pad held against a bridge to the other rail.

    The bridge is sized so that the chord of curve predicts depth exactly: R_bridge = R_hold (iovdd - d) / d.
    """
    if (curve.cell, curve.corner, curve.state) != (cell_name, corner.name, state):
        raise CharacteristicError(f"the curve of {curve.name} does not belong to {cell_name} held {state} at "
                                  f"{corner.name}")
    depth = _depth(curve, depth)
    if not depth < curve.iovdd:
        raise CharacteristicError(f"{curve.name}: a bridge to a depth of the whole swing has no resistance")
    ohms = r_hold(curve, depth) * (curve.iovdd - depth) / depth
    values = spice.run(folder, bridge_deck(cell_name, corner, state, ohms, header), ["pad_v"])
    simulated = values["pad_v"] if state == "low" else corner.iovdd - values["pad_v"]
    return depth, simulated


def check_bridge(predicted, simulated, limit=BRIDGE_LIMIT, where="bridge"):
    """The relative error of the simulated depth, or CharacteristicError past limit."""
    if not (math.isfinite(predicted) and predicted > 0 and math.isfinite(simulated)):
        raise CharacteristicError(f"{where}: depths {predicted!r} V predicted and {simulated!r} V simulated")
    error = abs(simulated - predicted) / predicted
    if error > limit:
        raise CharacteristicError(f"{where}: the operating point lies {simulated:.4f} V from the held rail, "
                                  f"{error:.2%} off the predicted {predicted:.4f} V (limit {limit:.0%})")
    return error


def worst(bridges):
    """The bridge of the largest error."""
    bridges = list(bridges)
    if not bridges:
        raise CharacteristicError("no bridge to pick the worst of")
    return max(bridges, key=lambda one: one.error)


# All pads of one corner

def _sweep_job(job):
    cell_name, corner, root, header = job
    return sweep(cell_name, corner, root, header)


def _bridge_job(job):
    curve, corner, depth, folder, header = job
    predicted, simulated = bridge(curve.cell, corner, curve.state, depth, curve, folder, header)
    return Bridge(curve.cell, corner.name, curve.state, predicted, simulated)


def characterise(corner, command, path=None, root=None, header=None, cells=CELLS, depth=BRIDGE_DEPTH):
    """(curves read back from the written file, bridges) of the given pads at one corner.

    Every pad is swept, the file is written at the committed pitch and read back, and each curve read back is
    checked by a bridge at depth. A bridge past its limit raises once all have run.
    """
    root = Path(root or spice.RUNS / "characteristic")
    path = path or path_of(corner.name)
    swept = spice.each(_sweep_job, [(cell, corner, root, header) for cell in cells], f"DC sweeps {corner.name}")
    write([found[state] for found in swept for state in STATES], path, command)
    curves = read(path, corner.name)

    jobs = [(curves[cell, state], corner, depth, root / corner.name / cell / f"bridge_{state}", header)
            for cell in cells for state in STATES]
    bridges = spice.each(_bridge_job, jobs, f"bridges {corner.name}")
    missed = []
    for one in bridges:
        try:
            check_bridge(one.predicted, one.simulated, where=f"{one.cell} held {one.state} at {one.corner}")
        except CharacteristicError as error:
            missed.append(str(error))
    if missed:
        raise CharacteristicError("; ".join(missed))
    return curves, bridges
