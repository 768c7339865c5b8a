"""Newton-Raphson on the closed-form waveform: the last crossing of a level, and the extreme of a glitch."""

import numpy as np

from .abcd import SolverError

GRID_POINTS = 4000
NEWTON_ITERATIONS = 30
TIME_TOLERANCE = 1e-16

# the window ends where what is left of the poles' terms is below this share of the waveform's scale
SETTLED = 1e-4


class GridError(SolverError):
    """A waveform that turns within one step of its grid, so that no step brackets the turn. step is the grid's
    step and fastest the shortest time constant of the waveform's poles, both in s."""

    def __init__(self, text, step, fastest):
        super().__init__(text)
        self.step, self.fastest = step, fastest


def window(wave):
    """(start, end) in s of the grid on which a waveform is searched."""
    start, end = wave.start, wave.end(SETTLED)
    if not end > start:
        raise SolverError("the waveform has no moving source, so it has no window to search")
    return start, end


def grid(wave):
    start, end = window(wave)
    times = np.linspace(start, end, GRID_POINTS)
    return times, wave(times)


def refine(function, slope, low, high, iterations=NEWTON_ITERATIONS, tolerance=TIME_TOLERANCE):
    """The root of function between low and high, where it changes sign, by Newton-Raphson with slope.

    A Newton step that leaves the bracket is replaced by a bisection, and the bracket shrinks at every step.
    """
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if np.sign(f_low) == np.sign(f_high):
        raise SolverError(f"no sign change between {low:.6g} and {high:.6g} s")
    t = (low + high) / 2
    for _ in range(iterations):
        value = function(t)
        if value == 0:
            return t
        if np.sign(value) == np.sign(f_low):
            low, f_low = t, value
        else:
            high = t
        derivative = slope(t)
        step = t - value / derivative if derivative != 0 else None
        following = step if step is not None and low < step < high else (low + high) / 2
        if abs(following - t) <= tolerance or high - low <= tolerance:
            return following
        t = following
    raise SolverError(f"Newton-Raphson did not converge to {tolerance:g} s within {iterations} iterations between "
                      f"{low:.9g} and {high:.9g} s")


def crossings(wave, level, iterations=NEWTON_ITERATIONS):
    """Every time (s) at which the waveform crosses level, in order, each refined to TIME_TOLERANCE."""
    times, values = grid(wave)
    above = values - level
    found = []
    for i in np.flatnonzero(np.sign(above[:-1]) * np.sign(above[1:]) <= 0):
        if above[i] == 0 and i > 0:
            continue
        found.append(refine(lambda t: float(wave(t)) - level, lambda t: float(wave(t, 1)), times[i], times[i + 1],
                            iterations))
    return found


def last_crossing(wave, level, iterations=NEWTON_ITERATIONS):
    """The last crossing (s) of level, or None where the waveform starts and settles on the same side of it."""
    if (wave.initial - level) * (wave.final - level) >= 0:
        return None
    found = crossings(wave, level, iterations)
    if not found:
        raise SolverError(f"the waveform passes from {wave.initial:.6g} to {wave.final:.6g} V but no crossing of "
                          f"{level:.6g} V lies on its grid")
    return found[-1]


def extreme(wave, sense, iterations=NEWTON_ITERATIONS):
    """(time in s, value in V) of the waveform's largest excursion in sense (+1 up, -1 down).

    The time is where the slope is zero, refined with the curvature. Where the waveform only approaches its
    settled level, the time is None and the value is the settled level, and where it never moves in sense, the
    time is None and the value is the initial level.
    """
    times, values = grid(wave)
    i = int(np.argmax(sense * values))
    if i == len(times) - 1 or sense * wave.final >= sense * values[i]:
        return None, wave.final
    if sense * (values[i] - wave.initial) <= 0:
        return None, wave.initial

    # an ideal step jumps at the window's start, where the excursion is largest
    if i == 0:
        return times[0], float(values[0])

    def slope(t):
        return sense * float(wave(t, 1))

    low, high = (times[i], times[i + 1]) if slope(times[i]) > 0 else (times[i - 1], times[i])

    # the slope is zero where the window starts, before the excursion
    if low == times[0] and slope(low) <= 0:
        low += (high - low) * 1e-6

    if np.sign(slope(low)) == np.sign(slope(high)) != 0:
        step = times[1] - times[0]
        raise GridError(f"the waveform turns within one {step * 1e15:.3g} fs step of its {GRID_POINTS:,}-point grid "
                        f"near {times[i] * 1e12:.2f} ps, where its fastest pole's time constant is "
                        f"{wave.fastest * 1e15:.3g} fs", step, wave.fastest)
    peak = refine(slope, lambda t: sense * float(wave(t, 2)), low, high, iterations)
    return peak, float(wave(peak))


def span(wave, level, time, iterations=NEWTON_ITERATIONS):
    """(before, after): the crossings of level nearest to time on either side, in s, or None on a side that has
    none in the window."""
    found = crossings(wave, level, iterations)
    before = [t for t in found if t <= time]
    after = [t for t in found if t > time]
    return (before[-1] if before else None), (after[0] if after else None)
