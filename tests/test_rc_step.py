"""The solver's RC step response against each row of the second paper's Table 2."""

import math

import numpy as np
import pytest
from scipy.special import erf

from opxtalk.xtalk.solver import Source, lumped, newton, solve

import listed
from solver_cases import LOCAL, MM, line

BOUND = 0.002
FROM = 0.2
HALF = 0.3788


def exact(x, terms=200):
    """The open RC line's step response at the far end, the series over its modes."""
    return 1 - 4 / math.pi * sum((-1) ** n / (2 * n + 1) * np.exp(-(2 * n + 1) ** 2 * math.pi ** 2 * x / 4)
                                 for n in range(terms))


ROWS = {
    "series": exact,
    "sakurai": lambda x: 1 - 1.273 * np.exp(-2.467 * x) + 0.424 * np.exp(-22.206 * x),
    "lumped": lambda x: 1 - np.exp(-x),
    "two_port": lambda x: 1 - 1.172 * np.exp(-2.467 * x) + 0.195 * np.exp(-22.206 * x) - 0.023 * np.exp(-61.685 * x),
    "diffusion": lambda x: 1 - erf(np.sqrt(1 / (4 * x))),
}

# rows that the fourth-order line cannot follow, each with its reason in signoff/pending
LISTED = ("lumped", "two_port", "diffusion")


def step_response():
    """(RC in s, the victim's far end) of one line solved as the even mode: both lines stepped alike at k = 1,
    without driver resistance, load or inductance."""
    pair_line = line(LOCAL, MM, l=0.0)
    step = Source(0, 1.0, 0, 0, 0.0)
    solution = solve(pair_line, 1, 0, step, step, lumped(0.0))
    return pair_line.r * pair_line.c_s * pair_line.length ** 2, solution.far["victim"]


def worst_difference(name):
    """(worst |difference| in V_0 from FROM RC on, its t/RC) against a row of Table 2, at t/RC 0.05 to 3."""
    rc, wave = step_response()
    x = np.linspace(0.05, 3.0, 296)
    difference = np.abs(wave(x * rc) - ROWS[name](x))
    late = x >= FROM - 1e-12
    at = int(np.argmax(np.where(late, difference, -1)))
    return difference[at], x[at]


@pytest.mark.parametrize("name", [name for name in ROWS if name not in LISTED])
def test_step_response_follows_the_series_solution(name):
    worst, at = worst_difference(name)
    assert worst <= BOUND, f"{name}: {worst:.4f} V_0 at t = {at:.2f} RC"


@pytest.mark.parametrize("name", LISTED)
def test_other_rows_of_the_table(name):
    worst, at = worst_difference(name)
    listed.judge(f"opxtalk-spec:solver:rc_step:{name}", worst <= BOUND,
                 f"{name}: {worst:.4f} V_0 off at t = {at:.2f} RC")


def test_half_point_of_the_step():
    rc, wave = step_response()
    assert newton.last_crossing(wave, 0.5) / rc == pytest.approx(HALF, rel=1e-3, abs=0)


def test_truncation_is_worst_before_the_bound_starts():
    # 0.0035 V_0 at 0.135 RC, which is why the bound starts at 0.2 RC
    rc, wave = step_response()
    x = np.linspace(0.05, FROM, 151)
    assert np.max(np.abs(wave(x * rc) - exact(x))) > BOUND
