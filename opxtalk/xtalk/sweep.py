"""Crosstalk figures of one point: the five cases of a pad pair on a line, solved on the committed pad models."""

from dataclasses import dataclass

from .. import kit
from ..pads import characteristic, driver, receiver
from .solver import Receiver, SolverError, cases, newton

MODELS = kit.ROOT / "models"

# (name, aggressor, victim)
CASES = (("quiet", "low", "rise"), ("same", "rise", "rise"), ("opposite", "fall", "rise"),
         ("held low", "rise", "low"), ("held high", "fall", "high"))
VICTIM = {name: victim for name, _, victim in CASES}
EDGE_WORDS = {"rise": "rising", "fall": "falling"}


@dataclass(frozen=True)
class Models:
    """The driver tables, output characteristics and receivers of one corner."""
    corner: kit.Corner
    tables: dict
    curves: dict
    receivers: dict


def models(corner, folder=MODELS):
    return Models(corner, driver.read(folder / f"drivers_{corner.name}.csv", corner.name),
                  characteristic.read(folder / f"characteristics_{corner.name}.csv", corner.name),
                  {one.cell: one for one in receiver.read(folder / f"receivers_{corner.name}.csv")})


def receiving_pad(pad):
    """An output pad's line ends in the input pad, and an in/out pad's in the same pad with c2p_en low."""
    return pad if "InOut" in pad else "sg13g2_IOPadIn"


@dataclass(frozen=True)
class Figure:
    """One case: the victim's delay (s, None for "no transition") or its Glitch, and the loops' settled values
    with the Thevenin sources they gave. floored gives the reason of each line whose C_eff is held at the driver
    table's least load, and short is true where the case was refused because the line is too short for the
    solver's time grid."""
    name: str
    delay: float = None
    glitch: cases.Glitch = None
    c_eff: dict = None
    r_hold: dict = None
    error: str = None
    floored: dict = None
    sources: dict = None
    short: bool = False


def point(found, pad, line, k, w, slew, skew=0.0):
    """[Figure] of the five cases; skew is the aggressor's c2p lead or lag in units of the victim's t_r.

    The receiver is the model's pi. A case that the solver refuses keeps its error.
    """
    listening = found.receivers[receiving_pad(pad)]
    pi = listening.pi()
    far_end = Receiver(pi.c_near, pi.r_in, pi.c_far)
    hold = cases.hold_from({state: found.curves[pad, state] for state in characteristic.STATES})
    model = cases.Pad(found.tables, pad, slew, hold)
    figures, ramp = [], None
    for name, aggressor, victim in CASES:
        both = aggressor in cases.EDGES and victim in cases.EDGES
        if both and skew and ramp is None:
            figures.append(Figure(name, error="the quiet case failed, so the skew has no victim ramp to scale"))
            continue
        drives = {"aggressor": cases.Drive(aggressor, skew * ramp if both and skew else 0.0),
                  "victim": cases.Drive(victim)}
        try:
            result = cases.run(line, k, w, far_end, found.corner.iovdd, listening.v_il_v,
                               {"aggressor": model, "victim": model}, drives)
        except (SolverError, driver.DriverError, characteristic.CharacteristicError) as error:
            if too_short(error):
                figures.append(Figure(name, error=f"the {line.length * 1e3:g} mm line is too short for the solver's "
                                                  f"time grid, because {error}", short=True))
            else:
                figures.append(Figure(name, error=str(error)))
            continue
        if name == "quiet":
            ramp = result.solution.sources["victim"].t_r
        settled = dict(c_eff=result.c_eff, r_hold=result.r_hold, floored=result.floored,
                       sources=result.solution.sources)
        if drives["victim"].switching:
            figures.append(Figure(name, delay=cases.delay(result), **settled))
        else:
            figures.append(Figure(name, glitch=cases.glitch(result), **settled))
    return figures


def too_short(error):
    """True where the grid stepped over a turn of the waveform and the fastest pole, which a short line's own L and
    C set, is faster than one step."""
    return isinstance(error, newton.GridError) and error.fastest < error.step


def push_out(figures):
    """Opposite less quiet delay (s), or None where either has no transition or failed."""
    delays = {figure.name: figure.delay for figure in figures}
    if None in (delays.get("quiet"), delays.get("opposite")):
        return None
    return delays["opposite"] - delays["quiet"]


def span(times):
    return " to ".join("the window's edge" if time is None else f"{time * 1e12:.2f} ps" for time in times)


def lines(figures):
    """The report of one point, a line a case."""
    out = []
    for figure in figures:
        if figure.error:
            out.append(f"{figure.name:<10} refused: {figure.error}")
            continue
        loads = ", ".join(f"C_eff {name} {value * 1e12:.4f} pF" for name, value in figure.c_eff.items())
        holds = ", ".join(f"R_hold {name} {value:.1f} ohm" for name, value in figure.r_hold.items())
        if figure.glitch is None:
            edge = f"victim {EDGE_WORDS[VICTIM[figure.name]]}"
            text = f"{edge}, no transition" if figure.delay is None else \
                f"{edge}, delay {figure.delay * 1e12:.2f} ps"
        else:
            glitch = figure.glitch
            when = "settles" if glitch.time is None else \
                f"at {glitch.time * 1e12:.2f} ps, within 1% of it from {span(glitch.flat)}, above half from " \
                f"{span(glitch.half)}"
            text = f"glitch {glitch.excursion * 1e3:+.1f} mV {when}, offset {glitch.offset * 1e3:+.2f} mV"
        out.append(f"{figure.name:<10} {text}; {'; '.join(part for part in (loads, holds) if part)}")
        for name, reason in (figure.floored or {}).items():
            out.append(f"{'':<10} C_eff {name} held at the driver table's least load: {reason}")
    moved = push_out(figures)
    out.append("push-out   " + ("none, a delay is missing" if moved is None else f"{moved * 1e12:.2f} ps"))
    return out

