"""Chain matrices of the coupled pair as power series in s, truncated at fourth order.

The symmetric pair decouples into an even and an odd mode, and each mode's chain matrix is a matrix of hyperbolic
functions of theta^2 = z y L^2, which we sum as series over n and truncate at s^4. The drivers and the receivers
close each mode, and the determinant of the pair is formed from the two modes rather than from the phase-domain
entries, because those cancel below double precision when the odd mode dominates.
"""

import math
from dataclasses import dataclass

import numpy as np

ORDER = 4
SERIES_TERMS = 200
SERIES_TOLERANCE = 1e-16


class SolverError(RuntimeError):
    pass


@dataclass(frozen=True)
class Line:
    """Per-unit-length parasitics of each line of the pair (ohm/m, H/m, S/m, F/m) and its length (m).

    c_c and g_m are the coupling capacitance and mutual conductance between the two lines, before the defect
    factors k and w scale them.
    """
    r: float
    l: float
    g: float
    c_s: float
    c_c: float
    g_m: float
    length: float

    def __post_init__(self):
        for name in ("r", "l", "g", "c_s", "c_c", "g_m", "length"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise SolverError(f"line parameter {name} = {value!r} is not a finite value of at least zero")
        if self.length <= 0:
            raise SolverError(f"a line of length {self.length!r} m")


@dataclass(frozen=True)
class Receiver:
    """The receiving pad's pin as a pi: c_near at the pin, and c_far behind r_in (F, ohm, F)."""
    c_near: float
    r_in: float
    c_far: float

    def __post_init__(self):
        for name in ("c_near", "r_in", "c_far"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise SolverError(f"receiver parameter {name} = {value!r} is not a finite value of at least zero")

    @property
    def c_l(self):
        return self.c_near + self.c_far


def lumped(c_l):
    """A receiver that is its whole capacitance at the pin."""
    return Receiver(c_l, 0.0, 0.0)


def truncate(polynomial):
    """Coefficients of s^0 to s^ORDER, lowest first."""
    out = np.zeros(ORDER + 1)
    kept = np.asarray(polynomial, dtype=float)[:ORDER + 1]
    out[:len(kept)] = kept
    return out


def times(a, b):
    return truncate(np.convolve(a, b))


def series(theta2):
    """(sum theta^2n / (2n)!, sum theta^2n / (2n+1)!) of a polynomial theta^2, each to s^ORDER.

    Each coefficient is summed until the term falls below SERIES_TOLERANCE of the sum, with SERIES_TERMS terms at
    most.
    """
    theta2 = truncate(theta2)
    even_term, odd_term = truncate([1.0]), truncate([1.0])
    even, odd = even_term.copy(), odd_term.copy()
    for n in range(1, SERIES_TERMS):
        even_term = times(even_term, theta2) / ((2 * n - 1) * (2 * n))
        odd_term = times(odd_term, theta2) / ((2 * n) * (2 * n + 1))
        even += even_term
        odd += odd_term
        if np.all(np.abs(even_term) <= SERIES_TOLERANCE * np.abs(even)) and \
                np.all(np.abs(odd_term) <= SERIES_TOLERANCE * np.abs(odd)):
            return even, odd
    raise SolverError(f"the line's series did not converge in {SERIES_TERMS} terms (theta^2 = {theta2})")


@dataclass(frozen=True)
class Mode:
    """Chain matrix entries of one mode, polynomials in scaled s to s^ORDER (A = D)."""
    a: np.ndarray
    b: np.ndarray
    c: np.ndarray


def modes(line, k, w, tau):
    """(even, odd) Mode of the pair at defect factors k and w, with s scaled by tau (s)."""
    if not (math.isfinite(k) and k >= 0 and math.isfinite(w) and w >= 0):
        raise SolverError(f"defect factors k = {k!r} and w = {w!r} must be finite and at least zero")
    z = truncate([line.r, line.l / tau])
    found = []
    for coupling in (0.0, 2.0):
        y = truncate([line.g + coupling * w * line.g_m, (line.c_s + coupling * k * line.c_c) / tau])
        even, odd = series(times(z, y) * line.length ** 2)
        found.append(Mode(even, times(z, odd) * line.length, times(y, odd) * line.length))
    return tuple(found)


def termination(receiver, tau, cleared=True):
    """(q, W) of the receiver, with W = Y_rx q.

    With the pole cleared, q = 1 + s R_in C_far and W = s C_L + s^2 R_in C_near C_far are exact. Otherwise q = 1
    and W is the power series of Y_rx truncated at s^ORDER, which puts poles in the right half plane on short
    lines and is kept only to show that.
    """
    if cleared:
        q = truncate([1.0, receiver.r_in * receiver.c_far / tau])
        admittance = truncate([0.0, receiver.c_l / tau, receiver.r_in * receiver.c_near * receiver.c_far / tau ** 2])
        return q, admittance
    admittance = [0.0, receiver.c_l / tau]
    for power in range(2, ORDER + 1):
        admittance.append(receiver.c_far / tau * (-receiver.r_in * receiver.c_far / tau) ** (power - 1))
    return truncate([1.0]), truncate(admittance)


@dataclass(frozen=True)
class Pair:
    """The closed pair in scaled s: modal entries, the phase-domain T1 to T4, the determinant and q.

    Line 1 is the aggressor and line 2 the victim. x and y hold the modal X_m q and Y_m q (even, odd), each
    truncated at s^ORDER. det is of order 2 ORDER, and bound is the same sum taken over the terms' magnitudes, so a
    coefficient far below its bound was lost to rounding and one whose bound is zero is absent from the network.
    """
    x: tuple
    y: tuple
    r_aggressor: float
    r_victim: float
    q: np.ndarray
    det: np.ndarray
    bound: np.ndarray
    tau: float

    @property
    def r_mean(self):
        return (self.r_aggressor + self.r_victim) / 2

    @property
    def r_diff(self):
        return (self.r_aggressor - self.r_victim) / 2

    @property
    def p(self):
        """(P_e, P_o) with P_m = X_m q + R_mean Y_m q."""
        return tuple(x + self.r_mean * y for x, y in zip(self.x, self.y))

    def t(self):
        """(T1, T2, T3, T4), the phase-domain entries of q M."""
        (xe, xo), (ye, yo) = self.x, self.y
        return ((xe + xo) / 2 + self.r_aggressor * (ye + yo) / 2, (xe - xo) / 2 + self.r_aggressor * (ye - yo) / 2,
                (xe - xo) / 2 + self.r_victim * (ye - yo) / 2, (xe + xo) / 2 + self.r_victim * (ye + yo) / 2)

    def far_end(self):
        """Numerators of the far-end voltages: {(line, source): polynomial}, each over det.

        The victim's is q (T1 V_victim - T3 V_aggressor) and the aggressor's q (T4 V_aggressor - T2 V_victim),
        written in modal terms.
        """
        (pe, po), (ye, yo), d = self.p, self.y, self.r_diff
        same, across = (po + pe) / 2, (po - pe) / 2
        return {("victim", "victim"): np.convolve(self.q, same + d * (ye + yo) / 2),
                ("victim", "aggressor"): np.convolve(self.q, across + d * (ye - yo) / 2),
                ("aggressor", "aggressor"): np.convolve(self.q, same - d * (ye + yo) / 2),
                ("aggressor", "victim"): np.convolve(self.q, across + d * (yo - ye) / 2)}

    def near_current(self):
        """Numerators of the currents that the drivers send into the lines, {(line, source): polynomial} over det."""
        (pe, po), (ye, yo), d = self.p, self.y, self.r_diff
        cross = (np.convolve(ye, po) - np.convolve(yo, pe)) / 2
        mixed = (np.convolve(ye, po) + np.convolve(yo, pe)) / 2
        bridge = d * np.convolve(ye, yo)
        return {("victim", "victim"): mixed + bridge, ("victim", "aggressor"): cross,
                ("aggressor", "aggressor"): mixed - bridge, ("aggressor", "victim"): cross}


def pair(line, k, w, r_aggressor, r_victim, receiver, tau, cleared=True):
    """The closed Pair of a line with drivers of r_aggressor and r_victim (ohm) and a receiver on each far end."""
    for name, value in (("aggressor", r_aggressor), ("victim", r_victim)):
        if not (math.isfinite(value) and value >= 0):
            raise SolverError(f"the {name} driver resistance {value!r} ohm is not finite and at least zero")
    if not (math.isfinite(tau) and tau > 0):
        raise SolverError(f"the time scale {tau!r} s is not finite and positive")
    q, admittance = termination(receiver, tau, cleared)
    x, y = [], []
    for mode in modes(line, k, w, tau):
        x.append(truncate(times(mode.a, q) + times(mode.b, admittance)))
        y.append(truncate(times(mode.c, q) + times(mode.a, admittance)))

    # (X_e + R_mean Y_e)(X_o + R_mean Y_o) - R_diff^2 Y_e Y_o, with R_mean^2 - R_diff^2 taken exactly as R_a R_v,
    # so that an ideal source on one line (R = 0) lowers the order exactly
    r_mean = (r_aggressor + r_victim) / 2
    terms = [(1.0, x[0], x[1]), (r_mean, x[0], y[1]), (r_mean, y[0], x[1]), (r_aggressor * r_victim, y[0], y[1])]
    det = sum(scale * np.convolve(a, b) for scale, a, b in terms)
    bound = sum(scale * np.convolve(np.abs(a), np.abs(b)) for scale, a, b in terms)
    return Pair(tuple(x), tuple(y), r_aggressor, r_victim, q, det, bound, tau)


def elmore(line, k, r_victim, receiver):
    """Elmore time constant (s) of the victim's path: its driver and line into the receiver, coupling grounded."""
    c = (line.c_s + k * line.c_c) * line.length
    return r_victim * (c + receiver.c_l) + line.r * line.length * (c / 2 + receiver.c_l)
