"""The line pair as a ladder of uniform segments for ngspice, with linear drivers and receivers."""

from .. import spice
from .solver import Line, Receiver, Source

SEGMENTS = 64
LINES = {"aggressor": "a", "victim": "v"}


def node(line, index):
    return f"{LINES[line]}{index}"


def segments(line, k, w, count=SEGMENTS):
    """Netlist lines of the pair: series R and L a segment, and ground and coupling capacitance and mutual
    conductance split over the segment ends, between facing nodes a0..aN and v0..vN."""
    if count < 1:
        raise ValueError(f"a ladder of {count} segments")
    dx = line.length / count
    lines = []
    for name in LINES:
        for i in range(count):
            ahead = node(name, i + 1)
            if line.l > 0:
                lines.append(f"r{node(name, i)} {node(name, i)} {node(name, i)}m {line.r * dx:.9g}")
                lines.append(f"l{node(name, i)} {node(name, i)}m {ahead} {line.l * dx:.9g}")
            else:
                lines.append(f"r{node(name, i)} {node(name, i)} {ahead} {line.r * dx:.9g}")
    for i in range(count + 1):
        share = 0.5 if i in (0, count) else 1.0
        for name in LINES:
            if line.c_s > 0:
                lines.append(f"cs{node(name, i)} {node(name, i)} 0 {share * line.c_s * dx:.9g}")
        if k * line.c_c > 0:
            lines.append(f"cc{i} {node('aggressor', i)} {node('victim', i)} {share * k * line.c_c * dx:.9g}")
        if w * line.g_m > 0:
            lines.append(f"rm{i} {node('aggressor', i)} {node('victim', i)} {1 / (share * w * line.g_m * dx):.9g}")
    return "\n".join(lines)


def driver(line, source):
    """A Thevenin source on the line's near end: a saturated ramp behind its resistance.

    ngspice starts from the DC point of its sources at time zero, so a ramp must start at zero or later.
    """
    name, start = LINES[line], node(line, 0)
    if source.swing == 0:
        wave = f"dc {source.v0:.9g}"
    else:
        if source.t_a < 0:
            raise ValueError(f"the {line}'s ramp starts at {source.t_a:g} s, before ngspice's DC point at zero")
        end = source.t_a + (source.t_r if source.t_r > 0 else 1e-15)
        points = [(0.0, source.v0)] + ([(source.t_a, source.v0)] if source.t_a > 0 else []) + [(end, source.v1)]
        wave = "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"
    if source.r > 0:
        return f"vth{name} th{name} 0 {wave}\nrth{name} th{name} {start} {source.r:.9g}"
    return f"vth{name} {start} 0 {wave}"


def pi_lines(pin, model, suffix=""):
    """Netlist lines of a receiver's pi on pin: C_near at the pin and C_far behind R_in, or at the pin where R_in is
    zero. Element and inner node names end in suffix."""
    lines = [f"cnear{suffix} {pin} 0 {model.c_near:.9g}"] if model.c_near > 0 else []
    if model.c_far > 0:
        if model.r_in > 0:
            lines += [f"rin{suffix} {pin} inner{suffix} {model.r_in:.9g}",
                      f"cfar{suffix} inner{suffix} 0 {model.c_far:.9g}"]
        else:
            lines.append(f"cfar{suffix} {pin} 0 {model.c_far:.9g}")
    return lines


def receiver(line, pin, model):
    return "\n".join(pi_lines(pin, model, LINES[line]))


def deck(title, line, k, w, sources, model, measures, tstop, tmax, count=SEGMENTS):
    """A linear_pair deck: the ladder, a Thevenin source on each near end and the receiver on each far end."""
    return spice.render("linear_pair.sp", title=title, ladder=segments(line, k, w, count),
                        drivers="\n".join(driver(name, sources[name]) for name in LINES),
                        receivers="\n".join(receiver(name, node(name, count), model) for name in LINES),
                        control=spice.control(measures, tstop, tmax))
