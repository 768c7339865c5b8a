"""The two workloads of the second paper, the sweep's axes and the fixed CI sample of eight points."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from .solver import Line, SolverError

PATH = kit.ROOT / "data" / "workloads.toml"
NAMES = ("long", "local")
FIELDS = ("length_mm", "r_ohm", "l_nh", "c_s_ff", "c_c_ff")

# the mutual conductance that w scales, 1 uS/mm
G_M_REF = 1e-6 / 1e-3

SCALES = (0.5, 1.0, 2.0)
K_VALUES = (1.0, 2.0, 4.0)
W_VALUES = (0.0, 1.0, 3.0)
SKEWS = (-1.0, -0.5, 0.0, 0.5, 1.0)
PADS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadOut30mA", "sg13g2_IOPadInOut4mA",
        "sg13g2_IOPadInOut16mA", "sg13g2_IOPadInOut30mA")


@dataclass(frozen=True)
class Workload:
    """A line of the paper's Table 1: totals at its own length (m, ohm, H, F)."""
    name: str
    length: float
    r: float
    l: float
    c_s: float
    c_c: float

    def line(self, scale=1.0, g_m=G_M_REF):
        """The pair at scale times the workload's length, per unit length."""
        return Line(self.r / self.length, self.l / self.length, 0.0, self.c_s / self.length, self.c_c / self.length,
                    g_m, scale * self.length)


def read(path=PATH):
    """{name: Workload} of data/workloads.toml."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
        table = tomllib.loads(text)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SolverError(f"cannot read the workloads {path}: {kit.unreadable(error)}") from error
    if not text.startswith("# written by "):
        raise SolverError(f"{path} does not begin with the line naming its command")
    found = {}
    for name in NAMES:
        entry = table.get(name)
        if not isinstance(entry, dict):
            raise SolverError(f"{path} has no [{name}] workload")
        values = []
        for key in FIELDS:
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise SolverError(f"{path}: [{name}] {key} = {value!r} is not a positive number")
            values.append(float(value))
        length, r, l, c_s, c_c = values
        found[name] = Workload(name, length * 1e-3, r, l * 1e-9, c_s * 1e-15, c_c * 1e-15)
    return found


@dataclass(frozen=True)
class Point:
    """A point of the CI sample; skew is in units of the victim's Thevenin ramp t_r."""
    number: int
    workload: str
    scale: float
    pad: str
    k: float
    w: float
    skew: float

    def line(self, workloads):
        return workloads[self.workload].line(self.scale)


CI_SAMPLE = (
    Point(1, "local", 0.5, "sg13g2_IOPadOut4mA", 1, 0, 0),
    Point(2, "local", 1.0, "sg13g2_IOPadOut16mA", 4, 0, 0),
    Point(3, "local", 2.0, "sg13g2_IOPadInOut30mA", 2, 3, 0),
    Point(4, "long", 0.5, "sg13g2_IOPadOut30mA", 1, 0, 0),
    Point(5, "long", 1.0, "sg13g2_IOPadInOut4mA", 2, 0, 0),
    Point(6, "long", 2.0, "sg13g2_IOPadInOut16mA", 4, 3, 0),
    Point(7, "long", 1.0, "sg13g2_IOPadOut16mA", 1, 0, 0.5),
    Point(8, "local", 1.0, "sg13g2_IOPadInOut4mA", 1, 0, -0.5),
)
