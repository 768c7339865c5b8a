"""The XSIM crosstalk solver: the coupled pair as ABCD series, closed by Thevenin drivers and receiver pis."""

from dataclasses import dataclass

import numpy as np

from . import abcd, laplace, newton
from .abcd import Line, Receiver, SolverError, lumped
from .laplace import Source, Waveform

LINES = ("aggressor", "victim")


class NearEnd:
    """The voltage at a driver's pad: its Thevenin source less the drop across its resistance."""

    def __init__(self, source, current):
        self.source, self.current = source, current
        self.initial = source.v0 - source.r * current.initial
        self.final = source.v1 - source.r * current.final

    def thevenin(self, t, order=0):
        if order not in (0, 1, 2):
            raise SolverError(f"no pad voltage of order {order}")
        t = np.asarray(t, dtype=float)
        source = self.source
        if source.t_r == 0:
            if order == 0:
                return np.where(t >= source.t_a, source.v1, source.v0)
            return np.zeros(t.shape)
        share = np.clip((t - source.t_a) / source.t_r, 0.0, 1.0)
        if order == 0:
            return source.v0 + source.swing * share
        if order == 1:
            return np.where((share > 0) & (share < 1), source.swing / source.t_r, 0.0)
        return np.zeros(t.shape)

    def __call__(self, t, order=0):
        return self.thevenin(t, order) - self.source.r * self.current(t, order)

    @property
    def start(self):
        return self.current.start

    @property
    def settled(self):
        return self.current.settled

    @property
    def fastest(self):
        return self.current.fastest

    def end(self, share):
        return self.current.end(share)


@dataclass
class Solution:
    """Waveforms of one solved case: far-end voltages, driver currents and pad voltages of both lines."""
    pair: abcd.Pair
    poles: np.ndarray
    sources: dict
    far: dict
    current: dict

    def near(self, line):
        return NearEnd(self.sources[line], self.current[line])


def solve(line, k, w, aggressor, victim, receiver, tau=None, cleared=True):
    """Solution of the pair with Thevenin Sources on both near ends and a receiver on each far end.

    tau, the time scale, is the victim path's Elmore constant unless given.
    """
    sources = {"aggressor": aggressor, "victim": victim}
    if tau is None:
        tau = abcd.elmore(line, k, victim.r, receiver)
    closed = abcd.pair(line, k, w, aggressor.r, victim.r, receiver, tau, cleared)
    roots = laplace.poles(closed.det, closed.bound)
    waves = {}
    for kind, numerators in (("far", closed.far_end()), ("current", closed.near_current())):
        waves[kind] = {node: Waveform([(laplace.transfer(numerators[node, source], closed.det, roots),
                                        sources[source]) for source in LINES], tau) for node in LINES}
    return Solution(closed, roots, sources, waves["far"], waves["current"])


__all__ = ["Line", "Receiver", "Source", "SolverError", "Solution", "Waveform", "lumped", "newton", "solve"]
