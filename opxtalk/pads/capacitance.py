"""Small-signal capacitance of a pad pin, averaged over the pin's swing.

This is a second simulation of the Liberty's pin capacitance, which liberty.py takes as charge over swing from a
transient. One ngspice run steps the pin through DC bias levels and runs ac at a low frequency at each. In the
quasi-static limit the trapezoid mean of C(V) over the swing equals charge over swing.
"""

import math
from pathlib import Path

from .. import liberty, spice

# 1 kHz, because the input stage puts a pole near 1 MHz at its switching point, where the peak of C reads 5% low
# at 1 MHz. C(V) at 1 Hz, 1 kHz and 10 kHz agrees within 1e-5 at every bias.
FREQUENCY = 1e3

# The peak near the switching point is about 14 mV wide at half height, so 2 mV gives it about 8 levels. Half the
# step moves the average by 1e-6.
STEP = 2e-3


class CapacitanceError(RuntimeError):
    pass


def levels(swing, step=STEP):
    """Equally spaced bias levels from 0 to swing inclusive, no farther apart than step."""
    if not (math.isfinite(swing) and swing > 0 and math.isfinite(step) and step > 0):
        raise CapacitanceError(f"no bias levels for a swing of {swing!r} V at a step of {step!r} V")
    count = math.ceil(swing / step - 1e-9)
    return [swing * k / count for k in range(count + 1)]


def average(biases, capacitances):
    """The mean of C(V) over [first, last bias] by the trapezoid rule."""
    biases, capacitances = [float(v) for v in biases], [float(c) for c in capacitances]
    if len(biases) != len(capacitances):
        raise CapacitanceError(f"{len(biases)} bias levels but {len(capacitances)} capacitances")
    if len(biases) < 2:
        raise CapacitanceError(f"an average over the swing needs at least two bias levels, not {len(biases)}")
    if bad := [v for v in biases if not math.isfinite(v)]:
        raise CapacitanceError(f"bias level {bad[0]!r} is not a number")
    if bad := [(a, b) for a, b in zip(biases, biases[1:]) if not b > a]:
        raise CapacitanceError(f"bias levels are not strictly increasing: {bad[0][1]:g} V follows {bad[0][0]:g} V")
    if bad := [(v, c) for v, c in zip(biases, capacitances) if not (math.isfinite(c) and c >= 0)]:
        raise CapacitanceError(f"capacitance {bad[0][1]!r} F at {bad[0][0]:g} V is negative or not a number")
    area = sum((b - a) * (ca + cb) / 2 for a, b, ca, cb in zip(biases, biases[1:], capacitances, capacitances[1:]))
    return area / (biases[-1] - biases[0])


def held_sources(arc, corner):
    """DC sources of the pins that the arc holds, such as c2p_en low for an in/out pad's pad pin."""
    return [f"v{pin} {pin} 0 {level * liberty.swing(corner, liberty.PIN_SUPPLY[pin]):.6g}" for pin, level in arc.held]


def deck(cell, corner, biases, header=None, frequency=FREQUENCY):
    """(deck, result names) of one run over all bias levels of the pad pin of cell, a liberty.Cell."""
    arc = cell.arc("pad_p2c")

    # Each ac leaves a plot behind, and a run that keeps thousands of them slows quadratically, so each plot is
    # destroyed once its figure is kept in a variable (six digits). The figures are echoed only after the last
    # analysis: ngspice's stdout is block-buffered and its convergence notes on stderr would otherwise split a line.
    measures, prints = [], []
    for k, volts in enumerate(biases):
        # ngspice counts a source's current into its positive terminal, so a capacitor gives -j 2 pi f C per volt
        measures += [f"alter vin dc = {volts:.9g}", f"ac lin 1 {frequency:.6g} {frequency:.6g}",
                     "let c = -imag(i(vin)) / (2 * pi * real(frequency))", f'set c_{k} = "$&c"', "destroy all"]
        prints.append(f'echo "c_{k} = $c_{k}"')
    measures += prints

    held = "".join(f", {pin} {'high' if level else 'low'}" for pin, level in arc.held)
    title = (f"small-signal capacitance of {arc.input} of {cell.name}{held} at {len(biases)} bias levels, "
             f"{frequency:g} Hz, {corner.name}")
    text = spice.render("ac_capacitance.sp", title=title, header=spice.header(corner) if header is None else header,
                        sources="\n".join(held_sources(arc, corner)), vdd=f"{corner.vdd:g}",
                        iovdd=f"{corner.iovdd:g}", input=arc.input, output=arc.output, ports=cell.ports,
                        cell=cell.name, load=f"{arc.loads[0]:g}p", measures="\n".join(measures))
    return text, [f"c_{k}" for k in range(len(biases))]


def measure(cell, corner, folder=None, step=STEP, header=None, frequency=FREQUENCY):
    """{'levels', 'capacitances', 'average'} of the pad pin of cell (a name or a liberty.Cell), in V and F.

    The pins that the cell's pad to p2c arc holds are held at the same levels here, so an in/out pad is measured
    with its driver off. header replaces spice.header(corner), for a deck on a netlist other than the
    characterisation netlist.
    """
    cell = cell if isinstance(cell, liberty.Cell) else liberty.cell_of(cell)
    arc = cell.arc("pad_p2c")
    biases = levels(liberty.swing(corner, arc.input_supply), step)
    text, names = deck(cell, corner, biases, header, frequency)
    folder = Path(folder or spice.RUNS / "capacitance" / corner.name / cell.name)
    values = spice.run(folder, text, names)
    capacitances = [values[name] for name in names]
    try:
        mean = average(biases, capacitances)
    except CapacitanceError as error:
        raise CapacitanceError(f"{folder}: {error}") from error
    return {"levels": biases, "capacitances": capacitances, "average": mean}
