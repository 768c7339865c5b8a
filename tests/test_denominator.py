"""The pair's denominator against exact rational arithmetic, and the stability of its poles."""

import dataclasses
import itertools
import math
import re
import time
from fractions import Fraction

import numpy as np
import pytest

from opxtalk.xtalk import solver, workloads
from opxtalk.xtalk.solver import Receiver, SolverError, Source, abcd, laplace, newton

IOVDD = 3.3
T_A, T_R = 0.6e-9, 0.4e-9
FAULT = 1000

# own test parameters (R_sw, R_hold) per drive strength in mA, not measured figures
DRIVERS = {4: (300.0, 260.0), 16: (80.0, 65.0), 30: (45.0, 38.0)}
RECEIVER = Receiver(30e-15, 1.5e3, 81.5e-15)

ORDER = 4
SERIES_LIMIT = Fraction(1, 10 ** 60)
RELATIVE = 1e-12

WORKLOADS = workloads.read()
POINTS = {point.number: point for point in workloads.CI_SAMPLE}


def drive(point):
    """(R_sw, R_hold) of the point's pad strength."""
    return DRIVERS[int(re.search(r"(\d+)mA$", point.pad).group(1))]


def faulty(line):
    return dataclasses.replace(line, c_c=line.c_c * FAULT)


def point_line(point, factor):
    line = point.line(WORKLOADS)
    return faulty(line) if factor == FAULT else line


def cut(polynomial):
    kept = list(polynomial)[:ORDER + 1]
    return kept + [Fraction(0)] * (ORDER + 1 - len(kept))


def product(a, b):
    out = [Fraction(0)] * (len(a) + len(b) - 1)
    for i, x in enumerate(a):
        for j, y in enumerate(b):
            out[i + j] += x * y
    return out


def add(a, b):
    return [x + y for x, y in zip(a, b)]


def scaled(factor, a):
    return [factor * x for x in a]


def hyperbolic(theta2):
    """(cosh theta, sinh theta / theta) of a polynomial theta^2 in exact rationals, each to s^ORDER."""
    even_term, odd_term = cut([Fraction(1)]), cut([Fraction(1)])
    even, odd = list(even_term), list(odd_term)
    n = 0
    while True:
        n += 1
        even_term = scaled(Fraction(1, (2 * n - 1) * (2 * n)), cut(product(even_term, theta2)))
        odd_term = scaled(Fraction(1, (2 * n) * (2 * n + 1)), cut(product(odd_term, theta2)))
        even, odd = add(even, even_term), add(odd, odd_term)
        if all(abs(term) <= SERIES_LIMIT * abs(total)
               for term, total in zip(even_term + odd_term, even + odd)):
            return even, odd


def exact_det(line, k, w, r_aggressor, r_victim, receiver, tau):
    """T1 T4 - T2 T3 of the truncated q M in scaled s, every float input taken exactly."""
    r, l, g, c_s, c_c, g_m, length = (Fraction(getattr(line, name))
                                      for name in ("r", "l", "g", "c_s", "c_c", "g_m", "length"))
    k, w, tau = Fraction(k), Fraction(w), Fraction(tau)
    r_aggressor, r_victim = Fraction(r_aggressor), Fraction(r_victim)
    c_near, r_in, c_far = Fraction(receiver.c_near), Fraction(receiver.r_in), Fraction(receiver.c_far)

    # cleared receiver pole
    q = cut([Fraction(1), r_in * c_far / tau])
    admittance = cut([Fraction(0), (c_near + c_far) / tau, r_in * c_near * c_far / tau ** 2])

    # modal entries of q M
    z = [r, l / tau]
    x, y = [], []
    for coupling in (0, 2):
        shunt = [g + coupling * w * g_m, (c_s + coupling * k * c_c) / tau]
        a, odd = hyperbolic(cut(scaled(length ** 2, product(z, shunt))))
        b = cut(scaled(length, product(z, odd)))
        c = cut(scaled(length, product(shunt, odd)))
        x.append(cut(add(product(a, q), product(b, admittance))))
        y.append(cut(add(product(c, q), product(a, admittance))))

    # phase domain
    (x_even, x_odd), (y_even, y_odd), half = x, y, Fraction(1, 2)
    same_x, across_x = scaled(half, add(x_even, x_odd)), scaled(half, add(x_even, scaled(-1, x_odd)))
    same_y, across_y = scaled(half, add(y_even, y_odd)), scaled(half, add(y_even, scaled(-1, y_odd)))
    t1 = add(same_x, scaled(r_aggressor, same_y))
    t2 = add(across_x, scaled(r_aggressor, across_y))
    t3 = add(across_x, scaled(r_victim, across_y))
    t4 = add(same_x, scaled(r_victim, same_y))
    return add(product(t1, t4), scaled(-1, product(t2, t3)))


def relative_errors(found, exact):
    return [abs(float((Fraction(value) - reference) / reference)) for value, reference in zip(found, exact)]


def both_orders(r_switching, r_held):
    return ((r_switching, r_held), (r_held, r_switching))


# denominator against rational arithmetic

@pytest.mark.parametrize("factor", (1, FAULT), ids=("c_c", "c_c_x1000"))
@pytest.mark.parametrize("number", sorted(POINTS), ids=lambda number: f"point{number}")
def test_denominator_matches_exact_rationals(number, factor):
    point = POINTS[number]
    line = point_line(point, factor)
    for r_aggressor, r_victim in both_orders(*drive(point)):
        tau = abcd.elmore(line, point.k, r_victim, RECEIVER)
        closed = abcd.pair(line, point.k, point.w, r_aggressor, r_victim, RECEIVER, tau)
        exact = exact_det(line, point.k, point.w, r_aggressor, r_victim, RECEIVER, tau)
        assert len(closed.det) == len(exact) == 2 * ORDER + 1
        errors = relative_errors(closed.det, exact)
        print(f"point {number}, c_c x {factor}, R_a {r_aggressor:g}, R_v {r_victim:g} ohm: "
              f"worst relative error {max(errors):.2e} at s^{int(np.argmax(errors))}")
        assert max(errors) <= RELATIVE, (
            f"point {number}, c_c x {factor}, R_a {r_aggressor:g}, R_v {r_victim:g} ohm: det {closed.det} against "
            f"{[float(value) for value in exact]}, relative errors {errors}")


# design review row 15

@pytest.mark.parametrize("swapped", (False, True), ids=("aggressor_switching", "victim_switching"))
def test_phase_domain_product_loses_s8_at_point_6_with_coupling_x1000(swapped):
    point = POINTS[6]
    line = point_line(point, FAULT)
    r_aggressor, r_victim = both_orders(*drive(point))[swapped]
    tau = abcd.elmore(line, point.k, r_victim, RECEIVER)
    closed = abcd.pair(line, point.k, point.w, r_aggressor, r_victim, RECEIVER, tau)
    exact = exact_det(line, point.k, point.w, r_aggressor, r_victim, RECEIVER, tau)

    t1, t2, t3, t4 = closed.t()
    phase = np.convolve(t1, t4) - np.convolve(t2, t3)
    bound = np.convolve(np.abs(t1), np.abs(t4)) + np.convolve(np.abs(t2), np.abs(t3))
    lost = relative_errors(phase, exact)[2 * ORDER]
    print(f"s^8: phase domain {phase[-1]:.4g}, exact {float(exact[-1]):.4g}, per mode {closed.det[-1]:.4g} "
          f"against terms of {bound[-1]:.4g}")
    assert lost > 0.1, f"the phase-domain s^8 coefficient {phase[-1]:.4g} is within 10% of {float(exact[-1]):.4g}"
    with pytest.raises(SolverError, match="leading coefficient"):
        laplace.poles(phase, bound)

    assert max(relative_errors(closed.det, exact)) <= RELATIVE
    roots = laplace.poles(closed.det, closed.bound)
    assert len(roots) == 2 * ORDER and np.all(roots.real < 0)


# finite glitch with the coupling fault

def glitch(line, point):
    r_switching, r_held = drive(point)
    aggressor = Source(0.0, IOVDD, T_A, T_R, r_switching)
    victim = Source(0.0, 0.0, T_A, T_R, r_held)
    solution = solver.solve(line, point.k, point.w, aggressor, victim, RECEIVER)
    return newton.extreme(solution.far["victim"], +1)


@pytest.mark.parametrize("number", sorted(POINTS), ids=lambda number: f"point{number}")
def test_coupling_x1000_gives_finite_glitch(number):
    point = POINTS[number]
    peak, height = glitch(point_line(point, FAULT), point)
    _, plain = glitch(point_line(point, 1), point)
    print(f"point {number}: glitch {height:.4f} V at {peak} s with c_c x {FAULT}, {plain:.4f} V without")
    assert peak is not None and math.isfinite(peak) and math.isfinite(height)
    assert 0 < height < IOVDD
    assert height > plain


# stability on the table grid and the CI sample

def stability_cases():
    for name in workloads.NAMES:
        for scale, k, w in itertools.product(workloads.SCALES, workloads.K_VALUES, workloads.W_VALUES):
            yield f"{name} x{scale:g} k {k:g} w {w:g}", WORKLOADS[name].line(scale), k, w
    for point in workloads.CI_SAMPLE:
        yield f"point {point.number}", point.line(WORKLOADS), point.k, point.w


def test_poles_are_stable_on_grid_and_ci_points():
    c_l = RECEIVER.c_l
    receivers = [Receiver(c_l - c_far, r_in, c_far)
                 for r_in in (0.0, 500.0, 1000.0, 2000.0) for c_far in (0.0, c_l / 2, c_l)]
    drivers = [pair for r_switching, r_held in DRIVERS.values()
               for pair in both_orders(r_switching, r_held) + ((r_switching, r_switching),)]

    start, count, refused = time.perf_counter(), 0, []
    for label, line, k, w in stability_cases():
        for (r_aggressor, r_victim), receiver in itertools.product(drivers, receivers):
            tau = abcd.elmore(line, k, r_victim, receiver)
            closed = abcd.pair(line, k, w, r_aggressor, r_victim, receiver, tau)
            count += 1
            try:
                roots = laplace.poles(closed.det, closed.bound)
            except SolverError as error:
                refused.append(f"{label}, R_a {r_aggressor:g}, R_v {r_victim:g}, {receiver}: {error}")
                continue
            assert np.all(roots.real < 0)
    print(f"{count} cases in {time.perf_counter() - start:.1f} s")
    assert not refused, f"{len(refused)} of {count} cases refused:\n" + "\n".join(refused[:20])


# design review row 35

def test_expanded_receiver_puts_pole_in_right_half_plane():
    line = WORKLOADS["local"].line(1.0)
    r_pad = DRIVERS[16][0]
    tau = abcd.elmore(line, 1, r_pad, RECEIVER)

    expanded = abcd.pair(line, 1, 0, r_pad, r_pad, RECEIVER, tau, cleared=False)
    with pytest.raises(SolverError, match="real part of zero or above"):
        laplace.poles(expanded.det, expanded.bound)

    cleared = abcd.pair(line, 1, 0, r_pad, r_pad, RECEIVER, tau)
    assert np.all(laplace.poles(cleared.det, cleared.bound).real < 0)

    q, admittance = abcd.termination(RECEIVER, tau, cleared=False)
    assert list(q) == [1.0, 0.0, 0.0, 0.0, 0.0]
    assert admittance[2] == pytest.approx(-RECEIVER.r_in * RECEIVER.c_far ** 2 / tau ** 2, rel=1e-14)
