"""The XSIM solver: series, poles, the DC start, the receiver's pi, Newton-Raphson and the two loops."""

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from opxtalk import kit, spice
from opxtalk.pads import characteristic, driver
from opxtalk.xtalk import ladder, sweep, workloads
from opxtalk.xtalk.solver import Receiver, Source, SolverError, abcd, cases, laplace, lumped, newton, solve

from solver_cases import IOVDD, LOCAL, LONG, MM, PI, UM, V_IL, line, pad, table


# Series of the line

def test_series_sums_cosh_and_sinh_over_theta():
    even, odd = abcd.series([0.3, 0.2, 0, 0, 0])
    assert even[0] == pytest.approx(math.cosh(math.sqrt(0.3)), rel=1e-15, abs=0)
    assert odd[0] == pytest.approx(math.sinh(math.sqrt(0.3)) / math.sqrt(0.3), rel=1e-15, abs=0)

    # d/ds cosh(sqrt(p0 + p1 s)) at s = 0 is p1 sinh(x) / (2 x)
    x = math.sqrt(0.3)
    assert even[1] == pytest.approx(0.2 * math.sinh(x) / (2 * x), rel=1e-14, abs=0)


def test_series_that_does_not_converge_is_an_error():
    with pytest.raises(SolverError, match="did not converge"):
        abcd.series([1e6, 0, 0, 0, 0])


# Poles

def test_pole_in_the_right_half_plane_is_refused():
    with pytest.raises(SolverError, match="real part of zero or above"):
        laplace.poles([2.0, -3.0, 1.0], [2.0, 3.0, 1.0])


def test_pole_on_the_axis_is_refused():
    with pytest.raises(SolverError, match="real part of zero or above"):
        laplace.poles([0.0, 1.0, 1.0], [0.0, 1.0, 1.0])


def test_nearly_repeated_poles_are_refused():
    with pytest.raises(SolverError, match="nearly repeated"):
        laplace.poles([1.0, 2.0, 1.0], [1.0, 2.0, 1.0])
    assert len(laplace.poles([1.0, 2.0 + 1e-3, 1.0], [1.0, 2.0, 1.0])) == 2


def test_lost_leading_coefficient_is_refused():
    with pytest.raises(SolverError, match="vanishes"):
        laplace.poles([1.0, 3.0, 1e-14], [1.0, 3.0, 1.0])


def test_absent_orders_are_dropped():
    assert sorted(laplace.poles([2.0, 3.0, 1.0, 0.0], [2.0, 3.0, 1.0, 0.0]).real) == pytest.approx([-2, -1])


def test_single_line_without_coupling_has_double_poles():
    quiet = Source(0, 0, 0, 0, 80.0)
    with pytest.raises(SolverError, match="nearly repeated"):
        solve(line(LOCAL, MM), 0, 0, quiet, Source(0, IOVDD, 0, 0.4e-9, 80.0), PI)


# The DC start

def ladder_delay(folder, pair_line, sources, receiver, tstop, segments=128):
    deck = ladder.deck("DC start reference", pair_line, 1, 0, sources, receiver,
                       [f"meas tran cross when v(v{segments})={IOVDD / 2} cross=LAST"], tstop, 2e-12, segments)
    return spice.run(folder, deck, ["cross"])["cross"]


def test_falling_aggressor_on_10_mm_against_a_ladder_started_at_dc(tmp_path):
    pair_line = line(LONG, 10 * MM)
    sources = {"aggressor": Source(IOVDD, 0, 0.6e-9, 0.4e-9, 80.0), "victim": Source(0, IOVDD, 0.6e-9, 0.4e-9, 80.0)}
    solution = solve(pair_line, 1, 0, sources["aggressor"], sources["victim"], PI)
    solved = newton.last_crossing(solution.far["victim"], IOVDD / 2)
    reference = ladder_delay(tmp_path / "ladder", pair_line, sources, PI, 20e-9)

    # starting the aggressor's line uncharged put this delay 20% short
    assert solved == pytest.approx(reference, rel=0.01, abs=0)


def test_glitch_on_10_mm_against_the_ladder(tmp_path):
    # the height and time of a held-low victim's peak, a second simulation of both figures
    pair_line = line(LONG, 10 * MM)
    sources = {"aggressor": Source(0, IOVDD, 0.6e-9, 0.4e-9, 80.0), "victim": Source(0, 0, 0, 0, 65.0)}
    solution = solve(pair_line, 2, 0, sources["aggressor"], sources["victim"], PI)
    time, peak = newton.extreme(solution.far["victim"], +1)
    deck = ladder.deck("glitch reference", pair_line, 2, 0, sources, PI,
                       ["meas tran peak max v(v128)", "meas tran peak_time max_at v(v128)"], 20e-9, 2e-12, 128)
    reference = spice.run(tmp_path / "ladder", deck, ["peak", "peak_time"])
    assert peak == pytest.approx(reference["peak"], abs=10e-3)
    assert time == pytest.approx(reference["peak_time"], rel=0.01, abs=0)


def test_held_high_victim_with_a_quiet_aggressor_stays_at_iovdd():
    pair_line = line(LONG, 10 * MM)
    for aggressor_level in (0.0, IOVDD):
        solution = solve(pair_line, 2, 0, Source(aggressor_level, aggressor_level, 0, 0, 65.0),
                         Source(IOVDD, IOVDD, 0, 0, 75.0), PI)
        wave = solution.far["victim"]
        times = np.linspace(-1e-9, 50e-9, 2001)
        assert np.max(np.abs(wave(times) - IOVDD)) < 1e-12
        assert wave.initial == pytest.approx(IOVDD, abs=1e-12)


# The receiver's pi

def two_pole_half_time(r_driver, receiver):
    """The pin's 50% time of an ideal 1 V step through r_driver into the pi, from the closed form."""
    c_near, r_in, c_far = receiver.c_near, receiver.r_in, receiver.c_far
    a2, a1 = r_driver * r_in * c_near * c_far, r_driver * (c_near + c_far) + r_in * c_far
    p = np.roots([a2, a1, 1.0])

    def pin(t):
        return 1.0 + sum(((1 + pk * r_in * c_far) / (a2 * pk * (pk - other)) * np.exp(pk * t)).real
                         for pk, other in ((p[0], p[1]), (p[1], p[0])))
    return brentq(lambda t: pin(t) - 0.5, 1e-16, 1e-9, xtol=1e-20, rtol=1e-14)


def pi_half_time(r_driver, receiver):
    step = Source(0, 1.0, 0, 0, r_driver)
    solution = solve(line(LOCAL, UM), 1, 0, step, step, receiver)
    return newton.last_crossing(solution.far["victim"], 0.5)


def test_pi_behind_a_1_um_line_against_its_two_pole_closed_form():
    # the line's 0.49 ohm and 0.025 fF move the 50% time by 0.15%, so the closed form lumps them in
    series, ground = LOCAL["r"] * UM, LOCAL["c_s"] * UM
    lumped_in = Receiver(PI.c_near + ground, PI.r_in, PI.c_far)
    expected = two_pole_half_time(1000.0 + series, lumped_in)
    assert pi_half_time(1000.0, PI) == pytest.approx(expected, rel=1e-4, abs=0)

    # the comparison must tell a factor of two in R_in and a swap of C_near and C_far
    for wrong in (Receiver(lumped_in.c_near, 2 * PI.r_in, PI.c_far), Receiver(PI.c_far + ground, PI.r_in, PI.c_near)):
        assert abs(two_pole_half_time(1000.0 + series, wrong) / expected - 1) > 1e-2


def test_lumped_receiver_is_the_pi_without_r_in():
    assert pi_half_time(1000.0, Receiver(PI.c_near, 0.0, PI.c_far)) == \
        pytest.approx(pi_half_time(1000.0, lumped(PI.c_l)), rel=1e-9, abs=0)


# Newton-Raphson

class Ringing:
    """1 - exp(-t/tau) (cos w t + sin w t / (w tau)) and its derivatives, a waveform with several crossings."""
    tau, w = 2e-9, 2 * math.pi / 1.5e-9
    initial, final, start, settled = 0.0, 1.0, 0.0, 0.0

    def __call__(self, t, order=0):
        t = np.asarray(t, dtype=float)
        tau, w = self.tau, self.w
        decay = np.exp(-t / tau)
        if order == 0:
            return 1 - decay * (np.cos(w * t) + np.sin(w * t) / (w * tau))
        if order == 1:
            return decay * (w + 1 / (w * tau ** 2)) * np.sin(w * t)
        return decay * (w + 1 / (w * tau ** 2)) * (w * np.cos(w * t) - np.sin(w * t) / tau)

    def end(self, share):
        return self.tau * math.log(2 / share)


def test_last_crossing_is_the_last_of_several():
    wave = Ringing()
    found = newton.crossings(wave, 0.9)
    assert len(found) >= 3
    last = brentq(lambda t: float(wave(t)) - 0.9, found[-1] - 1e-10, found[-1] + 1e-10, xtol=1e-20, rtol=1e-15)
    assert newton.last_crossing(wave, 0.9) == pytest.approx(last, abs=1e-16, rel=0)


def test_peak_is_where_the_slope_is_zero():
    wave = Ringing()
    time, value = newton.extreme(wave, +1)
    half_period = math.pi / wave.w
    assert time == pytest.approx(half_period, abs=1e-16, rel=0)
    assert value == pytest.approx(1 + math.exp(-half_period / wave.tau), abs=1e-12)


def test_settled_level_on_the_same_side_is_no_transition():
    class Weak(Ringing):
        final = 0.4
    assert newton.last_crossing(Weak(), 0.5) is None


def test_newton_that_does_not_converge_is_an_error():
    wave = Ringing()
    with pytest.raises(SolverError, match="did not converge"):
        newton.last_crossing(wave, 0.9, iterations=2)


def test_victim_that_settles_below_half_swing_has_no_transition():
    # a strong bridge to a held aggressor: the far end settles at 0.85 V
    bridged = line(LOCAL, MM, g_m=1.0)
    drives = {"aggressor": cases.Drive("low"), "victim": cases.Drive("rise")}
    pads = {"aggressor": pad(hold=45.0), "victim": pad(rise=3000.0)}
    result = cases.run(bridged, 1, 1, PI, IOVDD, V_IL, pads, drives)
    assert result.solution.far["victim"].final < IOVDD / 2
    assert result.stuck == {"victim"}
    assert cases.delay(result) is None


# Effective capacitance

def test_effective_capacitance_of_a_lumped_load_is_the_load():
    # both lines switch alike on a line without resistance, so the coupling carries no current
    lumped_line = line(LOCAL, MM, r=0.0, l=0.0)
    drives = {"aggressor": cases.Drive("rise"), "victim": cases.Drive("rise")}
    result = cases.run(lumped_line, 1, 0, lumped(PI.c_l), IOVDD, V_IL, {"aggressor": pad(), "victim": pad()}, drives)
    expected = LOCAL["c_s"] * MM + PI.c_l
    assert result.c_eff["victim"] == pytest.approx(expected, rel=1e-3, abs=0)


def test_effective_capacitance_of_the_pi_is_below_its_total():
    # C_far lies behind R_in, so the pad's edge charges only part of it by its 50%
    lumped_line = line(LOCAL, MM, r=0.0, l=0.0)
    drives = {"aggressor": cases.Drive("rise"), "victim": cases.Drive("rise")}
    result = cases.run(lumped_line, 1, 0, PI, IOVDD, V_IL, {"aggressor": pad(), "victim": pad()}, drives)
    ground = LOCAL["c_s"] * MM
    assert ground + PI.c_near < result.c_eff["victim"] < ground + PI.c_l


def test_effective_capacitance_of_a_long_line_is_below_its_total():
    drives = {"aggressor": cases.Drive("low"), "victim": cases.Drive("rise")}
    result = cases.run(line(LONG, 10 * MM), 1, 0, PI, IOVDD, V_IL, {"aggressor": pad(), "victim": pad()}, drives)
    total = (LONG["c_s"] + LONG["c_c"]) * 10 * MM + PI.c_l
    assert 0 < result.c_eff["victim"] < 0.5 * total


def steep_pad():
    # R_sw that falls steeply with load, as the crossing-fitted tables do at small loads
    cell, loads = "sg13g2_IOPadOut30mA", (0.05, 0.1, 0.2, 0.35, 0.5, 0.7, 1.0, 2.0, 50.0)
    tables = {(cell, "fall"): table(cell, "fall", 0.69e-9, 0.85e-9, lambda slew, load: 420 * (0.7 / load) ** 1.3,
                                    loads),
              (cell, "rise"): table(cell, "rise", 1.25e-9, 0.38e-9, 62.0, loads)}
    return cases.Pad(tables, cell, 0.2, lambda state, depth: 38.0)


def test_effective_capacitance_settles_where_the_plain_iteration_swings():
    pads, drives = {"aggressor": steep_pad(), "victim": steep_pad()}, \
        {"aggressor": cases.Drive("fall"), "victim": cases.Drive("rise")}
    pair_line, receiver = line(LONG, 5 * MM), lumped(111.5e-15)

    # the plain iteration's steps turn back each time
    load = {name: cases.total_capacitance(pair_line, 1, receiver) for name in cases.LINES}
    steps = []
    for _ in range(4):
        sources = {name: cases.switching_source(pads[name], drives[name], IOVDD, load[name]) for name in load}
        solution = solve(pair_line, 1, 0, sources["aggressor"], sources["victim"], receiver)
        following = cases.charge_capacitance(solution, "aggressor", IOVDD)
        steps.append(following - load["aggressor"])
        load = {name: cases.charge_capacitance(solution, name, IOVDD) for name in load}
    assert all(a * b < 0 for a, b in zip(steps, steps[1:]))

    result = cases.run(pair_line, 1, 0, receiver, IOVDD, V_IL, pads, drives)
    for name, value in result.c_eff.items():
        assert cases.charge_capacitance(result.solution, name, IOVDD) == pytest.approx(value, rel=1e-3, abs=0)


def test_effective_capacitance_that_does_not_settle_is_an_error(monkeypatch):
    monkeypatch.setattr(cases, "CEFF_ITERATIONS", 1)
    drives = {"aggressor": cases.Drive("low"), "victim": cases.Drive("rise")}
    with pytest.raises(SolverError, match="effective capacitance did not settle"):
        cases.run(line(LONG, 10 * MM), 1, 0, PI, IOVDD, V_IL, {"aggressor": pad(), "victim": pad()}, drives)


# The charge window of the effective capacitance

def test_neighbours_earlier_edge_is_not_counted_as_load():
    # The aggressor's edge ends 4 ns before the victim's starts, and its 1 ohm driver then holds its line still,
    # so the victim's edge sees its ground, coupling and receiver capacitance and nothing else.
    lumped_line = line(LOCAL, MM, r=0.0, l=0.0)
    drives = {"aggressor": cases.Drive("rise"), "victim": cases.Drive("rise", 5e-9)}
    pads = {"aggressor": pad(rise=1.0, fall=1.0), "victim": pad()}
    result = cases.run(lumped_line, 1, 0, lumped(PI.c_l), IOVDD, V_IL, pads, drives)
    own = (LOCAL["c_s"] + LOCAL["c_c"]) * MM + PI.c_l
    assert result.c_eff["victim"] == pytest.approx(own, rel=2e-3, abs=0)
    assert not result.floored

    # from time zero the victim's source would have taken back the coupling charge of its neighbour's edge
    window = cases.edge_window(result.solution, "victim", IOVDD)
    from_zero = float(result.solution.current["victim"](window.half, -1)) / (IOVDD / 2)
    assert from_zero < own - LOCAL["c_c"] * MM


def test_committed_pads_on_10_mm_solve_at_a_skew_of_one_ramp_either_way():
    # design review row 50: counted from t_0 itself, the later pad's C_eff fell to 0.009 pF and the case was refused
    found = sweep.models(kit.corner("typ_1p2V_3p3V_25C"))
    for skew in (1.0, -1.0):
        same = sweep.point(found, "sg13g2_IOPadOut16mA", workloads.read()["long"].line(), 1, 0, 0.1, skew)[1]
        assert same.error is None, same.error
        least = 0.01e-12
        for name, value in same.c_eff.items():
            assert value > least or (value == pytest.approx(least, rel=1e-12) and name in same.floored), \
                (skew, name, value)


def bumped_victim(start):
    """A victim on a lumped line whose aggressor rises at 0 and lifts it past half through k = 10 while its own
    3 kohm source still stands at 0 V, and whose own rise starts at start (s)."""
    lumped_line = line(LOCAL, MM, r=0.0, l=0.0)
    pads = {"aggressor": pad(rise=1.0, fall=1.0), "victim": pad(rise=3000.0, t0=0.0)}
    drives = {"aggressor": cases.Drive("rise"), "victim": cases.Drive("rise", start)}
    return lumped_line, pads, drives


def bumped_solution(start):
    lumped_line, pads, drives = bumped_victim(start)
    sources = {name: cases.switching_source(pads[name], drives[name], IOVDD, 0.5e-12) for name in cases.LINES}
    return solve(lumped_line, 10, 0, sources["aggressor"], sources["victim"], lumped(PI.c_l))


def test_pad_moved_past_half_before_its_own_edge_is_held_at_the_floor():
    solution = bumped_solution(1.0e-9)
    assert float(solution.near("victim")(1.0e-9)) > 0.7 * IOVDD
    with pytest.raises(cases.NoWindow, match="past half of iovdd"):
        cases.edge_window(solution, "victim", IOVDD)

    lumped_line, pads, drives = bumped_victim(1.0e-9)
    result = cases.run(lumped_line, 10, 0, lumped(PI.c_l), IOVDD, V_IL, pads, drives)
    assert result.c_eff["victim"] == pytest.approx(cases.least_load(pads["victim"], "rise"), rel=1e-12)
    assert "past half of iovdd" in result.floored["victim"]


def moved_at(start):
    """The voltage that the bumped victim moves from its edge's start to half of iovdd."""
    solution = bumped_solution(start)
    return IOVDD / 2 - float(solution.near("victim")(cases.edge_start(solution, "victim")))


def test_moved_voltage_just_under_and_over_its_floor():
    # The victim's own edge starts while its neighbour's bump decays through half, and its source first takes
    # charge back, so the edge's start follows the moment its current turns.
    limit = cases.MOVED_FLOOR * IOVDD
    for share, fails in ((0.9, True), (1.1, False)):
        start = brentq(lambda t: moved_at(t) - share * limit, 1.0e-9, 20e-9, xtol=1e-16)
        solution = bumped_solution(start)
        assert cases.edge_start(solution, "victim") > solution.sources["victim"].t_a
        if fails:
            with pytest.raises(cases.NoWindow, match="moves only"):
                cases.edge_window(solution, "victim", IOVDD)
        else:
            window = cases.edge_window(solution, "victim", IOVDD)
            assert window.moved == pytest.approx(share * limit, rel=1e-6)
            assert 0 < window.capacitance < math.inf


# R_hold at the glitch's depth

def saturating_curve(state, saturation=8e-3, knee=0.4):
    volts = np.linspace(0.0, IOVDD, 67)
    if state == "high":
        volts = volts[::-1]
    depths = np.abs(volts - (0.0 if state == "low" else IOVDD))
    return characteristic.Curve("sg13g2_IOPadOut4mA", "typ_1p2V_3p3V_25C", state, IOVDD, tuple(volts),
                                tuple(saturation * np.tanh(depths / knee)))


def test_depth_loop_settles_on_a_saturating_pull_up():
    curves = {state: saturating_curve(state) for state in ("low", "high")}
    hold = cases.hold_from(curves)
    drives = {"aggressor": cases.Drive("fall"), "victim": cases.Drive("high")}
    result = cases.run(line(LONG, 10 * MM), 2, 0, PI, IOVDD, V_IL, {"aggressor": pad(), "victim": pad(hold=hold)},
                       drives)
    depth = abs(cases.excursion(result.solution, "victim", drives, IOVDD, "near")[1])
    assert 2 <= result.depth_rounds <= cases.DEPTH_ROUNDS

    # the chord in use is that of the pad's own solved depth, to within the last round's move
    assert result.r_hold["victim"] == pytest.approx(characteristic.r_hold(curves["high"], depth), rel=0.02)
    assert result.r_hold["victim"] > characteristic.r_hold(curves["high"], 0.05)
    assert depth < 0.5 * cases.glitch(result).height


def test_depth_loop_that_never_settles_is_an_error():
    # a chord that jumps between two values on either side of the pad excursion that it causes
    def hold(state, depth):
        return 20.0 if depth > 0.6 else 2000.0
    drives = {"aggressor": cases.Drive("rise"), "victim": cases.Drive("low")}
    with pytest.raises(SolverError, match="R_hold did not settle"):
        cases.run(line(LONG, 10 * MM), 2, 0, PI, IOVDD, V_IL, {"aggressor": pad(), "victim": pad(hold=hold)},
                  drives)


def test_neither_pad_switching_is_an_error():
    drives = {"aggressor": cases.Drive("low"), "victim": cases.Drive("high")}
    with pytest.raises(SolverError, match="neither pad switches"):
        cases.run(line(LOCAL, MM), 1, 0, PI, IOVDD, V_IL, {"aggressor": pad(), "victim": pad()}, drives)


def test_unknown_action_is_an_error():
    with pytest.raises(SolverError, match="must rise or fall or low or high"):
        cases.Drive("toggle")


def test_poles_just_inside_and_past_the_spacing():
    for share, refused in ((0.9e-6, True), (1.1e-6, False)):
        a, b = -1.0, -1.0 - share
        det = [a * b, -(a + b), 1.0]
        if refused:
            with pytest.raises(SolverError, match="nearly repeated"):
                laplace.poles(det, np.abs(det))
        else:
            assert len(laplace.poles(det, np.abs(det))) == 2


def test_leading_coefficient_just_inside_and_past_its_bound():
    for share, refused in ((0.9 * laplace.LOST, True), (1.1 * laplace.LOST, False)):
        det, bound = [1.0, 3.0, share], [1.0, 3.0, 1.0]
        if refused:
            with pytest.raises(SolverError, match="vanishes"):
                laplace.poles(det, bound)
        else:
            assert np.all(laplace.poles(det, bound).real < 0)


@pytest.mark.parametrize("build", [
    lambda: Source(0, math.nan, 0, 0.4e-9, 80.0),
    lambda: Source(0, IOVDD, 0, -1e-12, 80.0),
    lambda: Source(0, IOVDD, 0, 0.4e-9, -1.0),
    lambda: Receiver(30e-15, -1.0, 80e-15),
    lambda: Receiver(30e-15, 1500.0, math.inf),
    lambda: line(LOCAL, 0.0),
    lambda: line(LOCAL, MM, r=math.nan),
    lambda: line(LOCAL, MM, c_c=-1e-12),
])
def test_garbled_parameters_are_refused(build):
    with pytest.raises(SolverError):
        build()


def test_defect_factors_must_be_finite_and_not_negative():
    step = Source(0, IOVDD, 0, 0.4e-9, 80.0)
    for k, w in ((-1.0, 0.0), (1.0, math.nan)):
        with pytest.raises(SolverError, match="defect factors"):
            solve(line(LOCAL, MM), k, w, step, step, PI)


def test_delay_of_a_held_victim_and_glitch_of_a_switching_one_are_errors():
    drives = {"aggressor": cases.Drive("rise"), "victim": cases.Drive("low")}
    held = cases.run(line(LOCAL, MM), 1, 0, PI, IOVDD, V_IL, {"aggressor": pad(), "victim": pad()}, drives)
    with pytest.raises(SolverError, match="has no delay"):
        cases.delay(held)
    drives = {"aggressor": cases.Drive("low"), "victim": cases.Drive("rise")}
    switching = cases.run(line(LOCAL, MM), 1, 0, PI, IOVDD, V_IL, {"aggressor": pad(), "victim": pad()}, drives)
    with pytest.raises(SolverError, match="has no glitch"):
        cases.glitch(switching)


def test_parameters_outside_the_driver_table_are_an_error():
    # a 20 mm line at k = 4 loads the pad far past a table that ends at 0.5 pF
    cell = "sg13g2_IOPadOut16mA"
    tables = {(cell, edge): table(cell, edge, 0.6e-9, 0.4e-9, 80.0, loads=(0.05, 0.5)) for edge in ("rise", "fall")}
    small = cases.Pad(tables, cell, 0.2, lambda state, depth: 65.0)
    drives = {"aggressor": cases.Drive("low"), "victim": cases.Drive("rise")}
    with pytest.raises(driver.DriverError, match="outside the table"):
        cases.run(line(LONG, 20 * MM), 4, 0, PI, IOVDD, V_IL, {"aggressor": pad(), "victim": small}, drives)
