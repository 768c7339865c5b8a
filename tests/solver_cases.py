"""Driver tables, pads and lines of the solver's own tests; none of these figures is a measured one."""

from opxtalk.pads import driver
from opxtalk.xtalk.solver import Line, Receiver, cases

MM = 1e-3
UM = 1e-6
IOVDD = 3.3
V_IL = 0.584

# the local and long lines of the second paper's Table 1, per metre
LOCAL = dict(r=488.9 / MM, l=1.779e-9 / MM, g=0.0, c_s=24.71e-15 / MM, c_c=68.32e-15 / MM, g_m=1e-6 / MM)
LONG = dict(r=2444.44 / (10 * MM), l=21.668e-9 / (10 * MM), g=0.0, c_s=326.356e-15 / (10 * MM),
            c_c=682.49e-15 / (10 * MM), g_m=1e-6 / MM)

PI = Receiver(30e-15, 1500.0, 81.5e-15)
SLEWS = (0.02, 0.2, 2.5)
LOADS = (0.05, 0.5, 5.0, 50.0)


def line(kind, length, **changes):
    return Line(**{**kind, **changes, "length": length})


def table(cell, edge, t0, tr, rsw, loads=LOADS):
    """A driver.Table over SLEWS and loads; each parameter a number or a function of (slew ns, load pF)."""
    points = [(slew, load) for slew in SLEWS for load in loads]

    def values(figure):
        return {point: figure(*point) if callable(figure) else figure for point in points}
    return driver.Table(cell, edge, list(SLEWS), list(loads), values(t0), values(tr), values(rsw),
                        {point: "chord" for point in points}, {point: 0.0 for point in points})


def pad(rise=80.0, fall=70.0, t0=0.6e-9, tr=0.4e-9, hold=65.0, cell="sg13g2_IOPadOut16mA"):
    """A Pad with constant tables; hold is a resistance or a function of (state, depth)."""
    tables = {(cell, "rise"): table(cell, "rise", t0, tr, rise), (cell, "fall"): table(cell, "fall", t0, tr, fall)}
    return cases.Pad(tables, cell, 0.2, hold if callable(hold) else lambda state, depth: hold)
