"""Receiver model of the pads: the load that a receiving pad puts on the line and the pad voltages it switches at.

C_L is the pad pin's charge over swing with the driver off, read from the Liberty run of the pad to p2c arc at its
first grid point, so it is the Liberty's own figure. Most of it lies behind a resistance inside the pad, so the
model splits it into a pi (C_near, R_in, C_far) fitted to the pin's AC admittance averaged over the swing. V_IL, V_M
and V_IH come from a DC sweep of the pad pin upwards with p2c loaded as in that arc, and a sweep downwards must agree
with it. V_M is checked against a slow transient ramp of the pad in both directions.
"""

import argparse
import csv
import io
import math
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

from .. import kit, liberty, spice
from . import capacitance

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
COLUMNS = ("cell", "corner", "c_l_rise_ff", "c_l_fall_ff", "c_l_ff", "v_il_v", "v_m_v", "v_ih_v", "c_near_ff",
           "r_in_ohm", "c_far_ff", "pi_error_pct")

# The pi is fitted to AC runs from 10 MHz to 10 GHz, and its error is judged up to 3 GHz.
BAND = (10e6, 10e9)
ERROR_TOP = 3e9

# The fit weights each frequency by its share of the band, so its figures hardly follow the density. At 40 points
# a decade the last point up to 3 GHz is 2.985 GHz, and the input pad's pi at the typical corner lies within
# 0.001 fF and 0.02 ohm of a sweep at 160 a decade, with the same error figure to 0.002%. At 20 a decade the pi
# held within 0.004 fF, but its error figure, taken at 2.82 GHz, read 5.70% against 6.12%.
PER_DECADE = 40

# The pole of C_far behind R_in is searched two decades beyond each end of the band, 24 points a decade, and a
# best point at either end of that range is refused because the band cannot place such a pole.
POLE_REACH = 100.0
POLE_GRID = 24

# The model file writes capacitance to 0.1 aF, so a C_far below that leaves no far part, and R_in is then zero
# rather than the arbitrary pole of a vanishing term.
FAR_RESOLUTION = 0.1e-18

ADMITTANCE = "admittance.txt"


class ReceiverError(RuntimeError):
    pass


@dataclass(frozen=True)
class Thresholds:
    """Pad voltages of a transfer, in V."""
    v_il: float
    v_m: float
    v_ih: float


@dataclass(frozen=True)
class Pi:
    """The pad pin as a pi: c_near at the pin and c_far behind r_in (F, ohm, F)."""
    c_near: float
    r_in: float
    c_far: float

    @property
    def c_l(self):
        return self.c_near + self.c_far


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
    c_near_ff: float
    r_in_ohm: float
    c_far_ff: float
    # worst error of the pi's capacitance up to 3 GHz, in percent of the AC run's
    pi_error_pct: float

    @property
    def c_l_ff(self):
        return (self.c_l_rise_ff + self.c_l_fall_ff) / 2

    def pi(self):
        return Pi(self.c_near_ff * 1e-15, self.r_in_ohm, self.c_far_ff * 1e-15)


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
        lines = path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ReceiverError(f"cannot read the sweep {path}: {kit.unreadable(error)}") from error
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
    deck, names, _ = ramp_deck(cell, corner, header)
    values = spice.run(folder, deck, names)
    found = []
    for edge in liberty.EDGES:
        first, last = values[f"v_m_{edge}_first"], values[f"v_m_{edge}_last"]
        # ngspice prints seven digits, so one crossing gives the same figure twice
        if abs(last - first) > 1e-6:
            raise ReceiverError(f"{folder}: p2c crosses vdd/2 more than once on the {edge} ramp, at {first:.6g} and "
                                f"{last:.6g} V of the pad")
        found.append(first)
    return tuple(found)


# The pi of the pad pin

def frequencies_of(per_decade=PER_DECADE, band=BAND):
    """The frequencies of ngspice's `ac dec` over band, in Hz."""
    decades = math.log10(band[1] / band[0])
    count = round(decades * per_decade)
    if abs(decades * per_decade - count) > 1e-9:
        raise ReceiverError(f"{per_decade} points a decade do not end on {band[1]:g} Hz")
    return band[0] * 10.0 ** (np.arange(count + 1) / per_decade)


def admittance_deck(cell, corner, biases, header=None, per_decade=PER_DECADE):
    """The deck of one run over all bias levels of the pad pin: an AC sweep of the band at each level.

    Each level's sweep is appended to ADMITTANCE under a header line of its own, and the run ends by echoing the
    number of levels, so that a run cut short is seen.
    """
    arc = cell.arc(ARC)
    measures = ["set wr_singlescale", "set wr_vecnames", "set appendwrite", "set numdgt=12"]
    # ngspice solves the operating point afresh at every ac. Going to gmin stepping at once cut an in/out pad from
    # 95 to 59 Newton iterations a level, and the first 200 levels of sg13g2_IOPadInOut16mA at the typical corner
    # from 13 s to 8 or 9 s on one core, with no admittance moved by more than 3e-9 of itself. The input pad needs
    # 11 iterations a level by plain Newton and 37 by gmin stepping, so it keeps plain Newton.
    if "InOut" in cell.name:
        measures.append("option noopiter")
    for volts in biases:
        measures += [f"alter vin dc = {volts:.9g}", f"ac dec {per_decade} {BAND[0]:.6g} {BAND[1]:.6g}",
                     f"wrdata {ADMITTANCE} i(vin)", "destroy all"]
    measures.append(f'echo "levels = {len(biases)}"')

    held = "".join(f", {pin} {'high' if level else 'low'}" for pin, level in arc.held)
    title = (f"AC admittance of {arc.input} of {cell.name}{held} at {len(biases)} bias levels, {BAND[0]:g} to "
             f"{BAND[1]:g} Hz, {per_decade} points a decade, {corner.name}")
    return spice.render("ac_capacitance.sp", title=title, header=spice.header(corner) if header is None else header,
                        sources="\n".join(capacitance.held_sources(arc, corner)), vdd=f"{corner.vdd:g}",
                        iovdd=f"{corner.iovdd:g}", input=arc.input, output=arc.output, ports=cell.ports,
                        cell=cell.name, load=f"{arc.loads[0]:g}p", measures="\n".join(measures))


def read_admittance(path, levels, per_decade=PER_DECADE):
    """(frequencies in Hz, admittance into the pin in S, one row a level) of the file that the deck wrote."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ReceiverError(f"cannot read the AC result {path}: {kit.unreadable(error)}") from error
    expected = frequencies_of(per_decade)
    blocks = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        if words == ["frequency", "i(vin)", "i(vin)"]:
            blocks.append([])
            continue
        if not blocks:
            raise ReceiverError(f"{path} does not begin with the columns frequency, i(vin) and i(vin)")
        try:
            frequency, real, imaginary = (float(word) for word in words)
        except ValueError as error:
            raise ReceiverError(f"{path} line {number}: cannot read {line.strip()!r}") from error
        if not all(math.isfinite(value) for value in (frequency, real, imaginary)):
            raise ReceiverError(f"{path} line {number}: {line.strip()!r} is not a number")
        if blocks[-1] and not frequency > blocks[-1][-1][0]:
            raise ReceiverError(f"{path} line {number}: {frequency:g} Hz follows {blocks[-1][-1][0]:g} Hz")
        blocks[-1].append((frequency, real, imaginary))
    if len(blocks) != levels:
        raise ReceiverError(f"{path} holds {len(blocks)} sweeps for {levels} bias levels")
    for level, block in enumerate(blocks):
        found = np.array([frequency for frequency, _, _ in block])
        if len(found) != len(expected) or not np.allclose(found, expected, rtol=1e-9, atol=0):
            raise ReceiverError(f"{path}: the sweep of bias level {level} has {len(found)} frequencies, not the "
                                f"{len(expected)} from {BAND[0]:g} to {BAND[1]:g} Hz at {per_decade} a decade")
    # ngspice counts a source's current into its positive terminal, so the pin takes the negative of it
    table = np.array(blocks)
    return expected, -(table[:, :, 1] + 1j * table[:, :, 2])


def average_admittance(biases, admittance):
    """The mean of Y(V) over [first, last bias] by the trapezoid rule, at each frequency."""
    biases = np.asarray(biases, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.ndim != 2 or len(biases) != admittance.shape[0]:
        raise ReceiverError(f"{len(biases)} bias levels but admittances of shape {admittance.shape}")
    if len(biases) < 2:
        raise ReceiverError(f"an average over the swing needs at least two bias levels, not {len(biases)}")
    if not (np.all(np.isfinite(biases)) and np.all(np.diff(biases) > 0)):
        raise ReceiverError("bias levels are not strictly increasing numbers")
    widths = np.diff(biases)[:, None]
    area = np.sum(widths * (admittance[1:] + admittance[:-1]) / 2, axis=0)
    return area / (biases[-1] - biases[0])


def ac_run(cell, corner, folder, step=capacitance.STEP, header=None, per_decade=PER_DECADE):
    """(frequencies in Hz, admittance into the pad pin in S, averaged over the swing) of one ngspice run.

    The pins that the pad to p2c arc holds are held as in the capacitance check, so an in/out pad has its driver
    off. header replaces spice.header(corner), for a deck on a netlist other than the characterisation netlist.
    """
    cell = cell_of(cell)
    folder = Path(folder)
    biases = capacitance.levels(liberty.swing(corner, cell.arc(ARC).input_supply), step)
    values = spice.run(folder, admittance_deck(cell, corner, biases, header, per_decade), ["levels"])
    if values["levels"] != len(biases):
        raise ReceiverError(f"{folder}: the run ended after {values['levels']:g} of {len(biases)} bias levels")
    try:
        frequencies, table = read_admittance(folder / ADMITTANCE, len(biases), per_decade)
        return frequencies, average_admittance(biases, table)
    except ReceiverError as error:
        raise ReceiverError(f"{folder}: {error}") from error


def checked_band(frequencies, admittance):
    """The frequencies and admittances as arrays, refused where they cannot be fitted."""
    frequencies = np.asarray(frequencies, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequencies.ndim != 1 or frequencies.shape != admittance.shape:
        raise ReceiverError(f"{frequencies.size} frequencies but {admittance.size} admittances")
    if len(frequencies) < 3:
        raise ReceiverError(f"a pi has three elements, so {len(frequencies)} frequencies cannot place it")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(admittance))):
        raise ReceiverError("the AC result holds a value that is not a number")
    if not (frequencies[0] > 0 and np.all(np.diff(frequencies) > 0)):
        raise ReceiverError("the frequencies are not positive and increasing")
    return frequencies, admittance


def pi_admittance(pi, frequencies):
    """Y(s) = s C_near + s C_far / (1 + s R_in C_far) of a Pi, at the frequencies in Hz."""
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)
    return s * pi.c_near + s * pi.c_far / (1 + s * pi.r_in * pi.c_far)


def fit_pi(frequencies, admittance, c_l):
    """The Pi whose admittance fits the given one best, with C_near + C_far held at c_l (F).

    For a pole time tau = R_in C_far the complex capacitance Y / (j omega) - C_L is -C_far j omega tau /
    (1 + j omega tau), linear in C_far. So C_far is solved by least squares, clipped to [0, C_L], and tau is searched
    alone, first on a log grid and then by bounded Brent between the best point's neighbours.
    """
    frequencies, admittance = checked_band(frequencies, admittance)
    if not (math.isfinite(c_l) and c_l > 0):
        raise ReceiverError(f"C_L = {c_l!r} F is no capacitance")
    omega = 2 * math.pi * frequencies
    rest = admittance / (1j * omega) - c_l

    # Each frequency is weighted by its share of the band in log f, the trapezoid rule, so that the sum stands for
    # an integral over the band and the fit does not follow the density of the sweep.
    spans = np.diff(np.log(frequencies))
    weights = np.concatenate(([0.0], spans)) / 2 + np.concatenate((spans, [0.0])) / 2

    def far(tau):
        shape = 1j * omega * tau / (1 + 1j * omega * tau)
        best = -np.real(np.vdot(weights * shape, rest)) / np.real(np.vdot(weights * shape, shape))
        return min(max(best, 0.0), c_l), shape

    def cost(log_tau):
        c_far, shape = far(math.exp(log_tau))
        return float(np.sum(weights * np.abs(rest + c_far * shape) ** 2))

    # pole grid
    low = math.log(1 / (2 * math.pi * frequencies[-1] * POLE_REACH))
    high = math.log(POLE_REACH / (2 * math.pi * frequencies[0]))
    count = round((high - low) / math.log(10) * POLE_GRID)
    grid = np.linspace(low, high, count + 1)
    costs = [cost(point) for point in grid]
    k = int(np.argmin(costs))

    # no far part
    if far(math.exp(grid[k]))[0] < FAR_RESOLUTION:
        return Pi(c_l, 0.0, 0.0)
    if k in (0, count):
        pole = 1 / (2 * math.pi * math.exp(grid[k]))
        raise ReceiverError(f"the pi's pole lies at {pole:.4g} Hz or beyond, outside the reach of an AC run from "
                            f"{frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz")

    # Brent's tolerance grows with the size of its variable, so it searches the offset from the best grid point
    centre, spacing = grid[k], grid[1] - grid[0]
    found = minimize_scalar(lambda offset: cost(centre + offset), bounds=(-spacing, spacing), method="bounded",
                            options={"xatol": 1e-12, "maxiter": 500})
    if not found.success:
        raise ReceiverError(f"the search of the pi's pole did not converge: {found.message}")
    tau = math.exp(centre + found.x)
    c_far = float(far(tau)[0])
    if c_far < FAR_RESOLUTION:
        return Pi(c_l, 0.0, 0.0)
    return Pi(c_l - c_far, tau / c_far, c_far)


def pi_error(frequencies, admittance, pi, top=ERROR_TOP):
    """The worst error of the pi's capacitance Im(Y) / omega up to top, in percent of the AC run's there."""
    frequencies, admittance = checked_band(frequencies, admittance)
    kept = frequencies <= top * (1 + 1e-9)
    if not np.any(kept):
        raise ReceiverError(f"no frequency of the AC run lies at or below {top:g} Hz")
    omega = 2 * math.pi * frequencies[kept]
    measured = np.imag(admittance[kept]) / omega
    if bad := [(f, c) for f, c in zip(frequencies[kept], measured) if not c > 0]:
        raise ReceiverError(f"the AC run gives {bad[0][1] * 1e15:.4g} fF at {bad[0][0]:.4g} Hz, no capacitance")
    modelled = np.imag(pi_admittance(pi, frequencies[kept])) / omega
    return float(np.max(np.abs(modelled / measured - 1))) * 100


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

    # the pi
    frequencies, measured = ac_run(cell, corner, folder / "ac")
    c_l = (rise + fall) / 2 * 1e-15
    try:
        pi = fit_pi(frequencies, measured, c_l)
        worst = pi_error(frequencies, measured, pi)
    except ReceiverError as error:
        raise ReceiverError(f"{folder / 'ac'}: {error}") from error
    one = Receiver(name, corner.name, rise, fall, up.v_il, up.v_m, up.v_ih, pi.c_near * 1e15, pi.r_in,
                   pi.c_far * 1e15, worst)
    return Measurement(one, figures, moved)


def characterise(corner, root=None):
    """[Measurement] of every receiver at one corner, on the process pool."""
    return spice.each(measure, [(name, corner, root) for name in RECEIVERS], f"receivers {corner.name}")


def describe(measurement):
    one, (rising, falling), (name, move) = measurement.receiver, measurement.ramp, measurement.hysteresis
    return (f"{one.cell} {one.corner}: C_L {one.c_l_ff:.4f} fF (rise {one.c_l_rise_ff:.4f}, fall "
            f"{one.c_l_fall_ff:.4f}), pi C_near {one.c_near_ff:.4f} fF, R_in {one.r_in_ohm:.1f} ohm, C_far "
            f"{one.c_far_ff:.4f} fF, {one.pi_error_pct:.2f}% off the AC run up to {ERROR_TOP / 1e9:g} GHz; "
            f"V_IL {one.v_il_v:.6f} V, V_M {one.v_m_v:.6f} V, V_IH {one.v_ih_v:.6f} V; "
            f"ramp V_M {rising:.6f} V rising, {falling:.6f} V falling; sweeping down moves {name.upper()} by "
            f"{move * 1e6:+.3f} uV")


# The model file

def path_of(corner_name, folder):
    return Path(folder) / f"receivers_{corner_name}.csv"


def save(path, receivers, command):
    """Writes the rows of one corner whole or not at all, under a first line that names the command."""
    text = io.StringIO()
    text.write(f"# written by `{command}` (opxtalk.pads.receiver.write); do not edit\n")
    out = csv.writer(text, lineterminator="\n")
    out.writerow(COLUMNS)
    for one in receivers:
        out.writerow([one.cell, one.corner, f"{one.c_l_rise_ff:.4f}", f"{one.c_l_fall_ff:.4f}",
                      f"{one.c_l_ff:.4f}", f"{one.v_il_v:.6f}", f"{one.v_m_v:.6f}", f"{one.v_ih_v:.6f}",
                      f"{one.c_near_ff:.4f}", f"{one.r_in_ohm:.1f}", f"{one.c_far_ff:.4f}",
                      f"{one.pi_error_pct:.2f}"])
    return spice.write_whole(path, text.getvalue())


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
        lines = path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ReceiverError(f"cannot read the receiver model {path}: {kit.unreadable(error)}") from error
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
        one = Receiver(row["cell"], corner, *(values[column] for column in COLUMNS[2:] if column != "c_l_ff"))
        if not (one.c_l_rise_ff > 0 and one.c_l_fall_ff > 0):
            raise ReceiverError(f"{where}: a pad pin of {one.c_l_rise_ff:g} fF rising and {one.c_l_fall_ff:g} fF "
                                "falling")
        # each of the three figures is rounded to 0.1 aF in the file
        if abs(values["c_l_ff"] - one.c_l_ff) > 1.5e-4:
            raise ReceiverError(f"{where}: c_l_ff {values['c_l_ff']:g} is not the mean of rise and fall, "
                                f"{one.c_l_ff:.4f}")
        if not (one.c_near_ff >= 0 and one.r_in_ohm >= 0 and one.c_far_ff >= 0 and one.pi_error_pct >= 0):
            raise ReceiverError(f"{where}: a pi of {one.c_near_ff:g} fF, {one.r_in_ohm:g} ohm and {one.c_far_ff:g} fF "
                                f"with an error of {one.pi_error_pct:g}% holds a negative figure")
        # C_L and the two halves of the pi are each rounded to 0.1 aF
        if abs(one.c_near_ff + one.c_far_ff - values["c_l_ff"]) > 1.5e-4:
            raise ReceiverError(f"{where}: C_near {one.c_near_ff:g} and C_far {one.c_far_ff:g} fF do not add up to "
                                f"c_l_ff {values['c_l_ff']:g}")
        if (one.c_far_ff == 0) != (one.r_in_ohm == 0):
            raise ReceiverError(f"{where}: a pi of R_in {one.r_in_ohm:g} ohm and C_far {one.c_far_ff:g} fF, where "
                                "either both are zero or neither is")
        if not one.v_il_v < one.v_m_v < one.v_ih_v:
            raise ReceiverError(f"{where}: V_IL {one.v_il_v:g}, V_M {one.v_m_v:g} and V_IH {one.v_ih_v:g} V are not "
                                "in increasing order")
        if one.cell in [other.cell for other in found]:
            raise ReceiverError(f"{where}: a second row of {one.cell}")
        found.append(one)
    if not found:
        raise ReceiverError(f"{path} holds only its header, and its rows should begin at line 3")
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
