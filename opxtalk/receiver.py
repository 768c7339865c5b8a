"""Receiver model of the pads: the load that a receiving pad puts on the line and the pad voltages it switches at.

C_L is the pad pin's charge over swing with the driver off, read from the Liberty run of the pad to p2c arc at its
first grid point, so it is the Liberty's own figure. V_IL, V_M and V_IH come from a DC sweep of the pad pin upwards
with p2c loaded as in that arc, and a sweep downwards must agree with it. V_M is checked against a slow transient
ramp of the pad in both directions.
"""

import argparse
import csv
import math
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from . import capacitance, kit, liberty, spice

RECEIVERS = ("sg13g2_IOPadIn", "sg13g2_IOPadInOut4mA", "sg13g2_IOPadInOut16mA", "sg13g2_IOPadInOut30mA")
ARC = "pad_p2c"

# The transfer rises from V_IL to V_IH within 9 to 12 mV and its gain peaks near 3000. At a 10 mV step the gain of
# one interval averages over most of that rise, which put V_IL and V_IH up to 10 mV off, depending on where the
# steps fell, and a 1 mV step still moved them by 0.3 mV. At 0.1 mV every figure lies within 3 uV of a sweep at
# 10 uV. The fine sweep spans 0.1 V each side of the crossing of a coarse sweep, which lies within one coarse step
# of V_M.
COARSE_STEP = 10e-3
FINE_STEP = 0.1e-3
WINDOW = 0.1

# The model has no sweep direction of its own, so the downward sweep must match the upward one within a step.
HYSTERESIS = FINE_STEP

# p2c lags a slow pad, which raises V_M on a rising ramp and lowers it on a falling one. At the typical corner the
# shift is 23 mV each way at 1 V/us and 1.1 mV at 10 kV/s, and at 100 V/s it is at most 33 uV at any corner. The
# largest step lets the pad move 1 mV, so a run takes 6,400 to 7,600 steps; steps of a tenth of that moved neither
# figure by 1 uV.
RAMP_SLOPE = 100.0
RAMP_STEP = 1e-3 / RAMP_SLOPE
RAMP_HOLD = 1e-3
RAMP_LIMIT = 10e-3

UP, DOWN = "up.txt", "down.txt"
FIGURES = ("v_il", "v_m", "v_ih")
COLUMNS = ("cell", "corner", "c_l_rise_ff", "c_l_fall_ff", "c_l_ff", "v_il_v", "v_m_v", "v_ih_v")


class ReceiverError(RuntimeError):
    pass


@dataclass(frozen=True)
class Thresholds:
    """Pad voltages of a transfer, in V."""
    v_il: float
    v_m: float
    v_ih: float


@dataclass(frozen=True)
class Receiver:
    """One row of models/receivers_CORNER.csv."""
    cell: str
    corner: str
    c_l_rise_ff: float
    c_l_fall_ff: float
    v_il_v: float
    v_m_v: float
    v_ih_v: float

    @property
    def c_l_ff(self):
        return (self.c_l_rise_ff + self.c_l_fall_ff) / 2


@dataclass(frozen=True)
class Measurement:
    receiver: Receiver
    # V_M of the transient ramp, rising and falling, in V
    ramp: tuple
    # the figure that moves most from the upward to the downward sweep, and by how much in V
    hysteresis: tuple


# Thresholds of a transfer

def thresholds(pad, p2c, vdd, iovdd):
    """Thresholds of a transfer from pad to p2c, sampled at increasing pad voltages.

    The gain of each interval belongs to its midpoint. V_IL and V_IH are the unity-gain points nearest to V_M on
    either side, interpolated linearly between midpoints.
    """
    pad, p2c = [float(v) for v in pad], [float(v) for v in p2c]
    if len(pad) != len(p2c):
        raise ReceiverError(f"{len(pad)} pad voltages but {len(p2c)} p2c voltages")
    if len(pad) < 4:
        raise ReceiverError(f"a transfer of {len(pad)} points is too short for V_IL, V_M and V_IH; it needs four")
    for name, volts in (("vdd", vdd), ("iovdd", iovdd)):
        if not (math.isfinite(volts) and volts > 0):
            raise ReceiverError(f"{name} = {volts!r} V is no supply")
    if bad := [v for v in pad + p2c if not math.isfinite(v)]:
        raise ReceiverError(f"the transfer holds {bad[0]!r}, which is not a number")
    if bad := [(a, b) for a, b in zip(pad, pad[1:]) if not b > a]:
        raise ReceiverError(f"pad voltages are not increasing: {bad[0][1]:.6g} V follows {bad[0][0]:.6g} V")

    # V_M
    half = vdd / 2
    crossings = [k for k in range(len(p2c) - 1) if (p2c[k] >= half) != (p2c[k + 1] >= half)]
    if not crossings:
        raise ReceiverError(f"p2c stays between {min(p2c):.4g} and {max(p2c):.4g} V and never crosses vdd/2 = "
                            f"{half:.4g} V")
    if len(crossings) > 1:
        raise ReceiverError(f"p2c crosses vdd/2 {len(crossings)} times, near pad voltages "
                            f"{', '.join(f'{pad[k]:.4g}' for k in crossings[:4])} V")
    c = crossings[0]
    if p2c[c + 1] < p2c[c]:
        raise ReceiverError(f"p2c falls through vdd/2 near a pad voltage of {pad[c]:.4g} V, but the receiver does not "
                            "invert")
    v_m = pad[c] + (half - p2c[c]) * (pad[c + 1] - pad[c]) / (p2c[c + 1] - p2c[c])

    # gain of each interval, scaled to the two swings
    middle = [(a + b) / 2 for a, b in zip(pad, pad[1:])]
    gain = [(y1 - y0) / (x1 - x0) * iovdd / vdd for x0, x1, y0, y1 in zip(pad, pad[1:], p2c, p2c[1:])]
    if gain[c] <= 1:
        raise ReceiverError(f"the gain at V_M = {v_m:.6g} V is only {gain[c]:.4g}, so no unity-gain points bound it")

    below = [k for k in range(c) if gain[k] <= 1]
    if not below:
        raise ReceiverError(f"the gain stays above one from {pad[0]:.6g} V up to V_M = {v_m:.6g} V, so the transfer "
                            "has no unity-gain point below V_M")
    k = below[-1]
    v_il = middle[k] + (1 - gain[k]) * (middle[k + 1] - middle[k]) / (gain[k + 1] - gain[k])

    above = [k for k in range(c + 1, len(gain)) if gain[k] <= 1]
    if not above:
        raise ReceiverError(f"the gain stays above one from V_M = {v_m:.6g} V up to {pad[-1]:.6g} V, so the transfer "
                            "has no unity-gain point above V_M")
    k = above[0]
    v_ih = middle[k - 1] + (gain[k - 1] - 1) * (middle[k] - middle[k - 1]) / (gain[k - 1] - gain[k])
    return Thresholds(v_il, v_m, v_ih)


def check_hysteresis(up, down, limit=HYSTERESIS):
    """(figure, downward less upward in V) of the figure that moves most between the two sweeps, within limit."""
    moves = [(name, getattr(down, name) - getattr(up, name)) for name in FIGURES]
    name, move = max(moves, key=lambda pair: abs(pair[1]))
    if abs(move) > limit:
        raise ReceiverError(f"the transfer has hysteresis: {name.upper()} is {getattr(up, name):.6g} V sweeping up and "
                            f"{getattr(down, name):.6g} V sweeping down, {abs(move) * 1e3:.3g} mV apart against "
                            f"{limit * 1e3:.3g} mV allowed, and the model has no sweep direction")
    return name, move


def check_ramp(v_m, ramp, limit=RAMP_LIMIT):
    """(edge, ramp less DC in V) of the ramp figure farthest from the DC V_M, within limit."""
    differences = [(edge, volts - v_m) for edge, volts in zip(liberty.EDGES, ramp)]
    edge, difference = max(differences, key=lambda pair: abs(pair[1]))
    if abs(difference) > limit:
        raise ReceiverError(f"V_M of the DC sweep is {v_m:.6g} V but the {edge} ramp crosses at "
                            f"{v_m + difference:.6g} V, {abs(difference) * 1e3:.3g} mV off against "
                            f"{limit * 1e3:.3g} mV allowed")
    return edge, difference


# ngspice runs

def cell_of(cell):
    return cell if isinstance(cell, liberty.Cell) else liberty.cell_of(cell)


def liberty_folder(cell, corner, root=None):
    """The run folder of the arc's first grid point, the one that `opxtalk characterise` fills."""
    cell = cell_of(cell)
    arc = cell.arc(ARC)
    return liberty.run_folder(root, corner, cell.name, arc.name, arc.slews[0], arc.loads[0])


def load_capacitance(cell, corner, root=None):
    """(rise, fall) charge over swing at the pad pin in fF, from the Liberty run of the arc's first grid point."""
    cell = cell_of(cell)
    arc = cell.arc(ARC)
    folder = liberty_folder(cell, corner, root)
    figures = liberty.measure_point((cell, arc, corner, arc.slews[0], arc.loads[0], folder))
    found = tuple(figures[f"input_capacitance_{edge}"] * 1e15 for edge in liberty.EDGES)
    if not all(math.isfinite(value) and value > 0 for value in found):
        raise ReceiverError(f"{folder}: the pad pin takes {found[0]:.4g} fF rising and {found[1]:.4g} fF falling")
    return found


def title_of(what, cell, corner, detail):
    arc = cell.arc(ARC)
    held = "".join(f", {pin} {'high' if level else 'low'}" for pin, level in arc.held)
    return f"{what} of {cell.name}{held}, {arc.output} loaded with {arc.loads[0]:g} pF, {detail}, {corner.name}"


def sweep_deck(cell, corner, step=FINE_STEP, header=None):
    """The deck of the DC transfer: a coarse sweep, then a fine window around its crossing, up and down."""
    arc = cell.arc(ARC)
    top = liberty.swing(corner, arc.input_supply)
    half = liberty.swing(corner, arc.output_supply) / 2
    measures = ["set numdgt=12", "set wr_singlescale", "set wr_vecnames",
                f"dc vin 0 {top:.6g} {COARSE_STEP:.6g}",
                f"meas dc coarse when v({arc.output})={half:.6g}",
                f"let low = coarse - {WINDOW:.6g}", f"let high = coarse + {WINDOW:.6g}",
                # every dc starts a plot of its own, so the window is carried over in string variables
                'set low = "$&low"', 'set high = "$&high"',
                f"dc vin $low $high {step:.6g}", f"wrdata {UP} v({arc.output})",
                f"dc vin $high $low {-step:.6g}", f"wrdata {DOWN} v({arc.output})"]
    return spice.render("receiver_dc.sp", title=title_of("DC transfer", cell, corner, f"{step * 1e3:g} mV steps"),
                        header=spice.header(corner) if header is None else header, vdd=f"{corner.vdd:g}",
                        iovdd=f"{corner.iovdd:g}", input=arc.input, output=arc.output,
                        sources="\n".join(capacitance.held_sources(arc, corner)), ports=cell.ports, cell=cell.name,
                        load=f"{arc.loads[0]:g}p", measures="\n".join(measures))


def transfer(path, output="p2c"):
    """(pad, p2c) of a file that wrdata wrote, in the order swept."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ReceiverError(f"cannot read the sweep {path}: {error}") from error
    if not lines or lines[0].split() != ["v-sweep", f"v({output})"]:
        raise ReceiverError(f"{path} does not begin with the columns v-sweep and v({output})")
    pad, p2c = [], []
    for number, line in enumerate(lines[1:], start=2):
        try:
            x, y = (float(word) for word in line.split())
        except ValueError as error:
            raise ReceiverError(f"{path} line {number}: cannot read {line.strip()!r}") from error
        pad.append(x)
        p2c.append(y)
    return pad, p2c


def sweep(cell, corner, folder, step=FINE_STEP, header=None):
    """{'up': Thresholds, 'down': Thresholds} of the DC transfer of the receiver's pad to p2c."""
    cell = cell_of(cell)
    folder = Path(folder)
    spice.run(folder, sweep_deck(cell, corner, step, header), ["coarse"])
    found = {}
    for direction, name in (("up", UP), ("down", DOWN)):
        pad, p2c = transfer(folder / name, cell.arc(ARC).output)
        if direction == "down":
            pad, p2c = pad[::-1], p2c[::-1]
        try:
            found[direction] = thresholds(pad, p2c, corner.vdd, corner.iovdd)
        except ReceiverError as error:
            raise ReceiverError(f"{folder}, sweeping {direction}: {error}") from error
    return found


def ramp_deck(cell, corner, header=None):
    """(deck, result names, end time) of the pad ramped slowly from 0 to its supply and back."""
    arc = cell.arc(ARC)
    top = liberty.swing(corner, arc.input_supply)
    half = liberty.swing(corner, arc.output_supply) / 2
    duration = top / RAMP_SLOPE
    rise = RAMP_HOLD + duration
    fall = rise + RAMP_HOLD + duration
    tstop = fall + RAMP_HOLD
    points = [(0, 0), (RAMP_HOLD, 0), (rise, top), (rise + RAMP_HOLD, top), (fall, 0)]
    measures, names = [], []
    for edge in liberty.EDGES:
        for count in ("1", "last"):
            name = f"v_m_{edge}_{'first' if count == '1' else 'last'}"
            measures.append(f"meas tran {name} find v({arc.input}) when v({arc.output})={half:.6g} {edge}={count}")
            names.append(name)
    deck = spice.render("receiver_ramp.sp", title=title_of("slow pad ramp", cell, corner, f"{RAMP_SLOPE:g} V/s"),
                        header=spice.header(corner) if header is None else header, vdd=f"{corner.vdd:g}",
                        iovdd=f"{corner.iovdd:g}", input=arc.input, output=arc.output, pwl=liberty.pwl(points),
                        sources="\n".join(capacitance.held_sources(arc, corner)), ports=cell.ports, cell=cell.name,
                        load=f"{arc.loads[0]:g}p", control=spice.control(measures, tstop, RAMP_STEP))
    return deck, names, tstop


def ramp(cell, corner, folder, header=None):
    """(rising, falling): the pad voltage at which p2c crosses vdd/2 on the slow rising and falling ramp."""
    cell = cell_of(cell)
    deck, names, tstop = ramp_deck(cell, corner, header)
    values = spice.run(folder, deck, names, tstop)
    found = []
    for edge in liberty.EDGES:
        first, last = values[f"v_m_{edge}_first"], values[f"v_m_{edge}_last"]
        # ngspice prints seven digits, so one crossing gives the same figure twice
        if abs(last - first) > 1e-6:
            raise ReceiverError(f"{folder}: p2c crosses vdd/2 more than once on the {edge} ramp, at {first:.6g} and "
                                f"{last:.6g} V of the pad")
        found.append(first)
    return tuple(found)


def measure(job):
    """Measurement of one receiver; job is (cell name, corner, root of the run folders or None)."""
    name, corner, root = job
    if name not in RECEIVERS:
        raise ReceiverError(f"{name} is not a receiver; the receivers are {', '.join(RECEIVERS)}")
    cell = liberty.cell_of(name)
    folder = Path(root or spice.RUNS) / "receiver" / corner.name / name
    rise, fall = load_capacitance(cell, corner, root)
    found = sweep(cell, corner, folder / "dc")
    moved = check_hysteresis(found["up"], found["down"])
    up = found["up"]
    figures = ramp(cell, corner, folder / "ramp")
    try:
        check_ramp(up.v_m, figures)
    except ReceiverError as error:
        raise ReceiverError(f"{name} at {corner.name}: {error}") from error
    return Measurement(Receiver(name, corner.name, rise, fall, up.v_il, up.v_m, up.v_ih), figures, moved)


def characterise(corner, root=None):
    """[Measurement] of every receiver at one corner, on the process pool."""
    return spice.each(measure, [(name, corner, root) for name in RECEIVERS], f"receivers {corner.name}")


def describe(measurement):
    one, (rising, falling), (name, move) = measurement.receiver, measurement.ramp, measurement.hysteresis
    return (f"{one.cell} {one.corner}: C_L {one.c_l_ff:.4f} fF (rise {one.c_l_rise_ff:.4f}, fall "
            f"{one.c_l_fall_ff:.4f}), V_IL {one.v_il_v:.6f} V, V_M {one.v_m_v:.6f} V, V_IH {one.v_ih_v:.6f} V; "
            f"ramp V_M {rising:.6f} V rising, {falling:.6f} V falling; sweeping down moves {name.upper()} by "
            f"{move * 1e6:+.3f} uV")


# The model file

def path_of(corner_name, folder):
    return Path(folder) / f"receivers_{corner_name}.csv"


def save(path, receivers, command):
    """Writes the rows of one corner, under a first line that names the command."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# written by `{command}` (opxtalk.receiver.write); do not edit\n")
        out = csv.writer(handle, lineterminator="\n")
        out.writerow(COLUMNS)
        for one in receivers:
            out.writerow([one.cell, one.corner, f"{one.c_l_rise_ff:.4f}", f"{one.c_l_fall_ff:.4f}",
                          f"{one.c_l_ff:.4f}", f"{one.v_il_v:.6f}", f"{one.v_m_v:.6f}", f"{one.v_ih_v:.6f}"])
    return path


def write(corner, folder, command, root=None):
    """models/receivers_CORNER.csv of every receiver at one corner; prints each receiver's figures."""
    measured = characterise(corner, root)
    for one in measured:
        print(describe(one))
    return save(path_of(corner.name, folder), [one.receiver for one in measured], command)


def read(path):
    """[Receiver] of a receivers_CORNER.csv, in the file's order."""
    path = Path(path)
    match = re.fullmatch(r"receivers_(.+)\.csv", path.name)
    if not match or match[1] not in kit.IOVDD:
        raise ReceiverError(f"{path} is not named receivers_CORNER.csv after a kit corner")
    corner = match[1]
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ReceiverError(f"cannot read the receiver model {path}: {error}") from error
    if not lines or not lines[0].startswith("# written by "):
        raise ReceiverError(f"{path}: the first line does not name the command that wrote the file")

    rows = csv.DictReader(lines[1:])
    if missing := [column for column in COLUMNS if column not in (rows.fieldnames or [])]:
        raise ReceiverError(f"{path}: no column {missing[0]}")
    found = []
    for number, row in enumerate(rows, start=3):
        where = f"{path} line {number}"
        if None in row or None in row.values():
            raise ReceiverError(f"{where}: the row does not have the {len(rows.fieldnames)} fields of the header")
        if row["cell"] not in RECEIVERS:
            raise ReceiverError(f"{where}: {row['cell']!r} is not a receiver; the receivers are {', '.join(RECEIVERS)}")
        if row["corner"] != corner:
            raise ReceiverError(f"{where}: corner {row['corner']!r} in the file of {corner}")
        values = {}
        for column in COLUMNS[2:]:
            try:
                values[column] = float(row[column])
            except ValueError:
                values[column] = math.nan
            if not math.isfinite(values[column]):
                raise ReceiverError(f"{where}: {column} {row[column]!r} is not a number")
        one = Receiver(row["cell"], corner, values["c_l_rise_ff"], values["c_l_fall_ff"], values["v_il_v"],
                       values["v_m_v"], values["v_ih_v"])
        if not (one.c_l_rise_ff > 0 and one.c_l_fall_ff > 0):
            raise ReceiverError(f"{where}: a pad pin of {one.c_l_rise_ff:g} fF rising and {one.c_l_fall_ff:g} fF "
                                "falling")
        # each of the three figures is rounded to 0.1 aF in the file
        if abs(values["c_l_ff"] - one.c_l_ff) > 1.5e-4:
            raise ReceiverError(f"{where}: c_l_ff {values['c_l_ff']:g} is not the mean of rise and fall, "
                                f"{one.c_l_ff:.4f}")
        if not one.v_il_v < one.v_m_v < one.v_ih_v:
            raise ReceiverError(f"{where}: V_IL {one.v_il_v:g}, V_M {one.v_m_v:g} and V_IH {one.v_ih_v:g} V are not "
                                "in increasing order")
        if one.cell in [other.cell for other in found]:
            raise ReceiverError(f"{where}: a second row of {one.cell}")
        found.append(one)
    if missing := [name for name in RECEIVERS if name not in [one.cell for one in found]]:
        raise ReceiverError(f"{path}: no row of {missing[0]}")
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="opxtalk receivers", description="Write the receiver model of the pads.")
    parser.add_argument("--corner", action="append", help="a corner of the specification (default: every corner)")
    parser.add_argument("--out", default="models", help="where receivers_CORNER.csv goes (default: models)")
    args = parser.parse_args(argv)
    command = " ".join(["opxtalk receivers"] + [shlex.quote(word) for word in argv])
    try:
        corners = [kit.corner(name) for name in args.corner] if args.corner else kit.corners()
        if not kit.NETLIST.is_file():
            kit.write_netlist()
        for corner in corners:
            print(write(corner, args.out, command))
    except (ReceiverError, kit.KitError, liberty.CharacterisationError, spice.RunError) as error:
        print(f"receivers: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
