"""Second simulation of the receiver's pi, as a signoff bench.

The pi of each receiving pad, as the receiver model file writes it, is run in ngspice twice. Its capacitance
Im(Y)/omega at 1 GHz must lie within 15% of the pad pin's own AC run there, and a 1 mm line driven by a transistor
pad must reach half swing at its far end into the pi within 2 ps, or a tenth of the delay bound, of the same line
into the transistor receiving pad.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

from .. import kit, liberty, spice
from ..pads import capacitance, receiver
from ..xtalk import workloads
from ..xtalk.ladder import pi_lines as ladder_pi_lines
from ..xtalk.solver import SolverError
from . import arguments

FREQUENCY = 1e9
CAPACITANCE_BOUND = 0.15

# A delay error may take a tenth of the delay bound, max(5%, 2 ps), but never less than 2 ps.
DELAY_FLOOR = 2e-12
SHARE_OF_BOUND = 0.1

WORKLOAD, SCALE = "local", 1.0
SEGMENTS = 64
SLEW_NS = 0.1

# The input pad is driven by the 16 mA output pad, and each in/out pad by its own kind with c2p_en high.
INPUT_DRIVER = "sg13g2_IOPadOut16mA"

# An in/out pad's AC run takes 20 to 40 times as long a bias level as the input pad's, so its levels are 10 mV
# apart, as in the capacitance check's test. At 1 GHz that moved the average of sg13g2_IOPadInOut16mA at the typical
# corner by 0.2 aF of 139.8 fF against 2 mV levels, and made its run about four times faster.
INOUT_STEP = 10e-3

# A run at half this step moved no delay of the typical corner's eight runs by more than 0.095 ps, against the
# 0.2 ps that a tenth of the 2 ps floor allows.
TIME_STEP = 5e-12

SAVED = ("c2p", "far")


class CheckError(RuntimeError):
    pass


def driver_of(cell):
    return INPUT_DRIVER if cell == "sg13g2_IOPadIn" else cell


def tolerance(delay):
    """The allowed delay error for a delay into the transistor pad, in s."""
    return max(DELAY_FLOOR, SHARE_OF_BOUND * liberty.bound(delay))


@dataclass(frozen=True)
class Edge:
    """The far end's 50% delay of one edge, into the pi and into the transistor pad (s)."""
    edge: str
    pi: float
    pad: float

    @property
    def error(self):
        return self.pi - self.pad

    @property
    def tolerance(self):
        return tolerance(self.pad)

    @property
    def share(self):
        return abs(self.error) / self.tolerance


@dataclass(frozen=True)
class Check:
    """The two comparisons of one receiver; capacitances in F."""
    cell: str
    driver: str
    pi: receiver.Pi
    c_pi: float
    c_pad: float
    edges: tuple

    @property
    def capacitance_error(self):
        return abs(self.c_pi - self.c_pad) / self.c_pad

    @property
    def delay_share(self):
        return max(edge.share for edge in self.edges)


# The pi in ngspice

def pi_lines(pin, pi, suffix=""):
    """Netlist lines of a pi on pin, as the ladder writes them; a pi without capacitance is an error."""
    lines = ladder_pi_lines(pin, pi, suffix)
    if not lines:
        raise CheckError("a pi without capacitance")
    return lines


def pi_deck(pis, frequency=FREQUENCY):
    """(deck, result names) of one AC run of every pi of [(cell, pi)], each on a source of its own."""
    netlist, measures, names = [], [f"ac lin 1 {frequency:.6g} {frequency:.6g}"], []
    for k, (cell, pi) in enumerate(pis):
        netlist += [f"* {cell}", f"vpi_{k} pin_{k} 0 dc 0 ac 1"] + pi_lines(f"pin_{k}", pi, f"_{k}")
        measures += [f"let c_pi_{k} = -imag(i(vpi_{k})) / (2 * pi * real(frequency))", f"print c_pi_{k}"]
        names.append(f"c_pi_{k}")
    title = f"the receivers' pis at {frequency:g} Hz: {', '.join(cell for cell, _ in pis)}"
    return spice.render("receiver_pi.sp", title=title, pis="\n".join(netlist), measures="\n".join(measures)), names


def pi_capacitance(pis, folder, frequency=FREQUENCY):
    """[Im(Y)/omega in F] of each pi of [(cell, pi)] at frequency, from one ngspice run."""
    deck, names = pi_deck(pis, frequency)
    values = spice.run(folder, deck, names)
    found = [values[name] for name in names]
    if bad := [(cell, value) for (cell, _), value in zip(pis, found) if not value > 0]:
        raise CheckError(f"{folder}: the pi of {bad[0][0]} takes {bad[0][1]!r} F at {frequency:g} Hz")
    return found


def pad_capacitance(cell, corner, folder, frequency=FREQUENCY):
    """The pad pin's AC capacitance at frequency, averaged over its swing with the driver off, in F."""
    step = INOUT_STEP if "InOut" in cell else capacitance.STEP
    return capacitance.measure(cell, corner, folder, step=step, frequency=frequency)["average"]


# The 1 mm line between two pads

def ladder(line, count=SEGMENTS):
    """A single line from node near to node far: series R and L a segment, and its ground and coupling capacitance
    together to ground, split over the segment ends."""
    if count < 1:
        raise CheckError(f"a ladder of {count} segments")
    nodes = ["near"] + [f"line{i}" for i in range(1, count)] + ["far"]
    dx = line.length / count
    ground = (line.c_s + line.c_c) * dx
    lines = []
    for i in range(count):
        if line.l > 0:
            lines += [f"r{i} {nodes[i]} {nodes[i]}m {line.r * dx:.9g}",
                      f"l{i} {nodes[i]}m {nodes[i + 1]} {line.l * dx:.9g}"]
        else:
            lines.append(f"r{i} {nodes[i]} {nodes[i + 1]} {line.r * dx:.9g}")
    for i, node in enumerate(nodes):
        share = 0.5 if i in (0, count) else 1.0
        lines.append(f"c{i} {node} 0 {share * ground:.9g}")
    return "\n".join(lines)


def ports(cell, nodes):
    """The cell's ports with some renamed: {port: node}."""
    return " ".join(nodes.get(port, port) for port in cell.ports.split())


def receiving_pad(cell, corner):
    """Netlist lines of the transistor receiving pad on the far end, held and loaded as in its pad to p2c arc."""
    arc = cell.arc(receiver.ARC)
    held = {pin: f"receiver_{pin}" for pin, _ in arc.held}
    lines = [f"v{held[pin]} {held[pin]} 0 {level * liberty.swing(corner, liberty.PIN_SUPPLY[pin]):.6g}"
             for pin, level in arc.held]
    lines += [f"xreceiver {ports(cell, held | {'pad': 'far'})} {cell.name}", f"cp2c {arc.output} 0 {arc.loads[0]:g}p"]
    return lines


def line_deck(cell, corner, line, pi, into, header=None, step=TIME_STEP, count=SEGMENTS):
    """(deck, result names, end time, events) of the line driven by the receiver's driver pad, into the pi or into
    the transistor pad (into is "pi" or "pad"). c2p rises and falls at SLEW_NS."""
    receiving, driving = liberty.cell_of(cell), liberty.cell_of(driver_of(cell))
    arc = driving.arc("c2p_pad")

    # both decks of a receiver get the same window, sized from the pi's total
    load_pf = ((line.c_s + line.c_c) * line.length + pi.c_l) * 1e12
    [(_, sources, _, events, tstop)] = liberty.schedule(arc, corner, SLEW_NS, load_pf)

    if into == "pi":
        far = pi_lines("far", pi)
    elif into == "pad":
        far = receiving_pad(receiving, corner)
    else:
        raise CheckError(f"a line into {into!r}, neither the pi nor the pad")

    half_in, half_out = corner.vdd / 2, corner.iovdd / 2
    measures, names = [], []
    for event in events:
        e = event.name
        measures += [f"meas tran in50_{e} when v(c2p)={half_in:.6g} {event.input_cross}={event.input_count}",
                     f"meas tran far50_{e} when v(far)={half_out:.6g} cross=last from={event.begin:.6g} "
                     f"to={event.end:.6g}",
                     f"meas tran start_{e} find v(far) at={event.begin:.6g}",
                     f"meas tran level_{e} find v(far) at={event.end - 1e-12:.6g}"]
        names += [f"in50_{e}", f"far50_{e}", f"start_{e}", f"level_{e}"]

    title = (f"{line.length * 1e3:g} mm {WORKLOAD} line from {driving.name} into the "
             f"{'pi of ' if into == 'pi' else ''}{cell}, slew {SLEW_NS:g} ns, {corner.name}")
    deck = spice.render("receiver_line.sp", title=title, header=spice.header(corner) if header is None else header,
                        vdd=f"{corner.vdd:g}", iovdd=f"{corner.iovdd:g}", sources="\n".join(sources),
                        driver_ports=ports(driving, {"pad": "near", "p2c": "driver_p2c"}), driver=driving.name,
                        ladder=ladder(line, count), receiver="\n".join(far),
                        saved=" ".join(f"v({node})" for node in SAVED),
                        control=spice.control(measures, tstop, step))
    return deck, names, tstop, events


def line_delays(cell, corner, line, pi, into, folder, header=None, step=TIME_STEP):
    """{edge: far-end 50% delay in s} of one run of the line."""
    deck, names, _, events = line_deck(cell, corner, line, pi, into, header, step)
    values = spice.run(folder, deck, names)
    found = {}
    for event in events:
        e = event.name
        for moment, volts, rail in (("start", values[f"start_{e}"], event.start),
                                    ("end", values[f"level_{e}"], corner.iovdd - event.start)):
            if abs(volts - rail) > 0.01 * corner.iovdd:
                raise spice.RunError(f"{folder}: the far end stood at {volts:.4g} V at the {moment} of the {e} edge, "
                                     f"not at {rail:g} V")
        found[e] = values[f"far50_{e}"] - values[f"in50_{e}"]
    return found


# The bench

def _call(job):
    function, *args = job
    return function(*args)


def check(corner, pis, root, line=None, header=None, step=TIME_STEP):
    """[Check] of every receiver of [(cell, pi)] at one corner; the runs share the process pool."""
    line = line or workloads.read()[WORKLOAD].line(SCALE)
    root = Path(root) / corner.name
    cells = [cell for cell, _ in pis]
    if len(set(cells)) != len(cells):
        raise CheckError(f"a receiver is given twice in {', '.join(cells)}")

    c_pi = pi_capacitance(pis, root / "pi_ac")

    # the pads' AC runs are the longest, so they go first
    jobs = [(pad_capacitance, cell, corner, root / cell / "pad_ac") for cell in cells]
    jobs += [(line_delays, cell, corner, line, pi, into, root / cell / f"line_{into}", header, step)
             for cell, pi in pis for into in ("pi", "pad")]
    results = spice.each(_call, jobs, f"receiver check {corner.name}")
    c_pad, delays = results[:len(cells)], results[len(cells):]

    found = []
    for k, (cell, pi) in enumerate(pis):
        into_pi, into_pad = delays[2 * k], delays[2 * k + 1]
        edges = tuple(Edge(edge, into_pi[edge], into_pad[edge]) for edge in liberty.EDGES)
        found.append(Check(cell, driver_of(cell), pi, c_pi[k], c_pad[k], edges))
    return found


def describe(one):
    pi = one.pi
    words = [f"{one.cell}: pi {pi.c_near * 1e15:.4g} fF, {pi.r_in:.5g} ohm, {pi.c_far * 1e15:.4g} fF; at "
             f"{FREQUENCY / 1e9:g} GHz pi {one.c_pi * 1e15:.4g} fF, pad {one.c_pad * 1e15:.4g} fF, "
             f"{100 * one.capacitance_error:.2f}%; 1 mm from {one.driver}"]
    for edge in one.edges:
        words.append(f"{edge.edge} pi {edge.pi * 1e9:.5f} ns, pad {edge.pad * 1e9:.5f} ns, "
                     f"{edge.error * 1e12:+.2f} ps of {edge.tolerance * 1e12:.3g} ps ({100 * edge.share:.0f}%)")
    return "; ".join(words)


def report(checks, corner):
    """The bench's lines: the figures first, then a line a receiver."""
    if not checks:
        raise CheckError(f"no receiver was compared at {corner}")
    capacitance_worst = max(checks, key=lambda one: one.capacitance_error)
    delay_worst = max(checks, key=lambda one: one.delay_share)
    lines = [f"capacitance_error_pct = {100 * capacitance_worst.capacitance_error:.4g}",
             f"delay_error_of_tolerance_pct = {100 * delay_worst.delay_share:.4g}",
             f"points = {len(checks)}",
             f"worst capacitance {capacitance_worst.cell}, worst delay {delay_worst.cell}, {corner}"]
    return lines + [describe(one) for one in checks]


@arguments.interruptible("receiver check")
def main(argv=None):
    parser = arguments.parser("python3 -m opxtalk.benches.receivers",
                              "Check the receivers' pis against the transistor pads, at 1 GHz and on a 1 mm line.")
    parser.add_argument("--models", default=str(kit.ROOT / "models"),
                        help="the folder of receivers_CORNER.csv (default: models)")
    parser.add_argument("--runs", default=str(spice.RUNS / "receiver_check"), help="the run folders")
    args = parser.parse_args(argv)
    try:
        corner = arguments.corner(args)
        rows = receiver.read(receiver.path_of(corner.name, args.models))
        pis = [(row.cell, row.pi()) for row in rows]
        kit.write_netlist()
        lines = report(check(corner, pis, args.runs), corner.name)
    except (CheckError, receiver.ReceiverError, capacitance.CapacitanceError, SolverError, arguments.BenchError,
            kit.KitError, liberty.CharacterisationError, spice.RunError) as error:
        print(f"receiver check: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
