"""Poles and residues of the closed pair, and its response in closed form to sources that start at DC."""

import math
from dataclasses import dataclass

import numpy as np
from numpy.polynomial import polynomial

from .abcd import SolverError

# two poles closer than this share of their size are one repeated pole, which the partial fractions cannot take
POLE_SPACING = 1e-6

# a coefficient within this share of the sum of its terms' magnitudes carries no significant digit
LOST = 1e-12


@dataclass(frozen=True)
class Source:
    """A Thevenin source behind r (ohm): v0 until t_a, then a ramp to v1 over t_r (V, s).

    t_r = 0 is an ideal step and v0 = v1 a held level.
    """
    v0: float
    v1: float
    t_a: float
    t_r: float
    r: float

    def __post_init__(self):
        for name in ("v0", "v1", "t_a", "t_r", "r"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise SolverError(f"source parameter {name} = {value!r} is not a finite number")
        if self.t_r < 0 or self.r < 0:
            raise SolverError(f"a source with t_r = {self.t_r!r} s and r = {self.r!r} ohm")

    @property
    def swing(self):
        return self.v1 - self.v0


def poles(det, bound):
    """Roots of the determinant, lowest coefficient first, in scaled s.

    bound holds each coefficient's sum over the magnitudes of its terms. Orders whose bound is zero are absent
    from the network and dropped. Refused: a leading coefficient lost to rounding (within LOST of its bound), a
    pole with a real part of zero or above, and two poles within POLE_SPACING of each other relative to their size.
    """
    det, bound = np.asarray(det, dtype=float), np.asarray(bound, dtype=float)
    if not (np.all(np.isfinite(det)) and np.all(np.isfinite(bound))) or det.shape != bound.shape:
        raise SolverError(f"the determinant has a coefficient that is not a number: {det}")
    present = np.flatnonzero(bound)
    if len(present) == 0:
        raise SolverError("the determinant is zero")
    det, bound = det[:present[-1] + 1], bound[:present[-1] + 1]
    if abs(det[-1]) <= LOST * bound[-1]:
        raise SolverError(f"the determinant's leading coefficient of s^{len(det) - 1} vanishes: {det[-1]:.3g} "
                          f"against terms of {bound[-1]:.3g}")
    roots = np.roots(det[::-1])
    if np.any(roots.real >= 0):
        unstable = roots[roots.real >= 0]
        raise SolverError(f"the model has a pole at {unstable[0]:.6g} (scaled), with a real part of zero or above")
    for i in range(len(roots)):
        for j in range(i + 1, len(roots)):
            if abs(roots[i] - roots[j]) <= POLE_SPACING * max(abs(roots[i]), abs(roots[j])):
                raise SolverError(f"the poles {roots[i]:.6g} and {roots[j]:.6g} (scaled) are nearly repeated")
    return roots


@dataclass(frozen=True)
class Transfer:
    """A transfer N(s)/D(s) as the partial fractions of its unit-ramp response N / (D s^2).

    dc and slope are the coefficients of 1/s^2 and 1/s, H(0) and H'(0), and residues those of the poles.
    """
    dc: float
    slope: float
    poles: np.ndarray
    residues: np.ndarray

    def ramp(self, x, order=0):
        """The unit-ramp response at scaled times x, or its derivative of order 1 to 3, or its integral (-1).

        Every term is zero before x = 0.
        """
        # the terms are summed elementwise, because a matrix product would hand them to numpy's BLAS threads
        x = np.asarray(x, dtype=float)
        after = x >= 0
        xs = np.where(after, x, 0.0)
        exponential = np.exp(np.multiply.outer(xs, self.poles))
        if order == -1:
            value = self.dc * xs ** 2 / 2 + self.slope * xs + ((exponential - 1) * (self.residues / self.poles)).sum(-1)
        elif order == 0:
            value = self.dc * xs + self.slope + (exponential * self.residues).sum(-1)
        elif order in (1, 2, 3):
            value = (self.dc if order == 1 else 0.0) + (exponential * (self.residues * self.poles ** order)).sum(-1)
        else:
            raise SolverError(f"no response of order {order}")
        return np.where(after, value.real, 0.0)


def transfer(numerator, det, roots):
    """The Transfer of numerator / det, both lowest coefficient first, with det's roots."""
    numerator = np.trim_zeros(np.asarray(numerator, dtype=float), "b")
    det = np.trim_zeros(np.asarray(det, dtype=float), "b")
    if len(numerator) > len(det) + 1:
        raise SolverError(f"a numerator of order {len(numerator) - 1} over a determinant of order {len(det) - 1}")
    if len(numerator) == 0:
        return Transfer(0.0, 0.0, roots, np.zeros_like(roots))
    slope_det = polynomial.polyder(det)
    (d0, d1), (n0, n1) = (np.append(polynomial_of, 0.0)[:2] for polynomial_of in (det, numerator))
    residues = polynomial.polyval(roots, numerator) / (roots ** 2 * polynomial.polyval(roots, slope_det))
    return Transfer(n0 / d0, (n1 * d0 - n0 * d1) / d0 ** 2, roots, residues)


class Waveform:
    """The response of one node to several sources, in V and s, from the DC point of the sources' first levels."""

    def __init__(self, terms, tau):
        self.terms = tuple(terms)
        self.tau = tau

    @property
    def initial(self):
        return sum(part.dc * source.v0 for part, source in self.terms)

    @property
    def final(self):
        return sum(part.dc * source.v1 for part, source in self.terms)

    @property
    def start(self):
        """The first time (s) at which a source moves."""
        moving = [source.t_a for _, source in self.terms if source.swing != 0]
        return min(moving) if moving else 0.0

    @property
    def settled(self):
        """The time (s) at which every source has reached its final level."""
        moving = [source.t_a + source.t_r for _, source in self.terms if source.swing != 0]
        return max(moving) if moving else 0.0

    @property
    def fastest(self):
        """The shortest time constant (s) of the poles, which every term shares."""
        return self.tau / float(np.max(np.abs(self.terms[0][0].poles)))

    def __call__(self, t, order=0):
        """Value (order 0), derivative (1 to 2, per s^order) or integral of the change from DC (-1, V s) at t (s)."""
        t = np.asarray(t, dtype=float)
        total = np.zeros(t.shape)
        if order == 0:
            total += self.initial
        for part, source in self.terms:
            if source.swing == 0:
                continue
            x = (t - source.t_a) / self.tau
            if source.t_r == 0:
                total += source.swing * part.ramp(x, order + 1)
            else:
                width = source.t_r / self.tau
                total += source.swing / width * (part.ramp(x, order) - part.ramp(x - width, order))
        return total * self.tau ** -order

    def end(self, share):
        """The time (s) after which the poles' terms, summed, stay below share of the waveform's scale.

        A pole's term in the response to a source is at most |r p| times the swing once the source has settled.
        The scale is the larger of the waveform's own change and its largest such term.
        """
        moving = [(part, source) for part, source in self.terms if source.swing != 0]
        if not moving:
            return self.settled
        weight = sum(np.abs(part.residues * part.poles) * abs(source.swing) for part, source in moving)
        left = share * max(np.max(weight), abs(self.final - self.initial))
        if not left > 0:
            return self.settled
        count = len(weight)
        spans = [math.log(count * carried / left) / abs(p.real) for p, carried in zip(moving[0][0].poles, weight)
                 if carried * count > left]
        return self.settled + self.tau * max(spans, default=0.0)
