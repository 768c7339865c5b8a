"""Hand calculations that the solver must meet tightly enough to catch a factor of two or a swapped sense."""

import math

import pytest

from opxtalk.pads import driver
from opxtalk.xtalk.solver import Source, cases, lumped, newton, solve

from solver_cases import IOVDD, LOCAL, LONG, MM, PI, UM, V_IL, line, pad, table


def test_glitch_reaches_the_charge_sharing_limit():
    # an aggressor stepped through 1 ohm against a victim held by 100 kohm: the victim's far end rises by the
    # capacitive divider before it leaks away
    c_l = 111.5e-15
    for k in (1.0, 4.0):
        pair_line = line(LOCAL, MM, r=0.0, l=0.0)
        solution = solve(pair_line, k, 0, Source(0, IOVDD, 1e-9, 0, 1.0), Source(0, 0, 0, 0, 1e5), lumped(c_l))
        _, peak = newton.extreme(solution.far["victim"], +1)
        coupling = k * LOCAL["c_c"] * MM
        share = coupling / (coupling + LOCAL["c_s"] * MM + c_l)
        assert peak / IOVDD == pytest.approx(share, rel=1e-3, abs=0)


def glitch_of(aggressor_edge, victim_state):
    drives = {"aggressor": cases.Drive(aggressor_edge), "victim": cases.Drive(victim_state)}
    result = cases.run(line(LONG, 10 * MM), 2, 0, PI, IOVDD, V_IL, {"aggressor": pad(), "victim": pad()}, drives)
    return cases.glitch(result)


def test_glitch_follows_the_aggressor_edge():
    # a rising aggressor pulls the victim up from either rail, and a falling one down
    for state in ("low", "high"):
        assert glitch_of("rise", state).excursion > 0.5
        assert glitch_of("fall", state).excursion < -0.5


def test_static_offset_of_a_mutual_conductance_divider():
    # without line resistance the bridge, the two drivers and the rails form one divider
    r_aggressor, r_victim, w = 45.0, 260.0, 3.0
    pair_line = line(LOCAL, MM, r=0.0, l=0.0, g_m=1.0)
    bridge = 1 / (w * pair_line.g_m * MM)
    solution = solve(pair_line, 1, w, Source(0, IOVDD, 1e-9, 0.4e-9, r_aggressor), Source(0, 0, 0, 0, r_victim), PI)
    current = IOVDD / (r_aggressor + bridge + r_victim)
    assert solution.far["victim"].final == pytest.approx(current * r_victim, rel=1e-9, abs=0)
    assert solution.far["aggressor"].final == pytest.approx(IOVDD - current * r_aggressor, rel=1e-9, abs=0)


def test_each_edge_is_driven_by_its_own_resistance():
    # R_rise and R_fall ten to one apart into 1 pF behind 1 um of line without resistance: each edge's delay is the ramp through its
    # own resistance, the driver model's closed form
    cell, t0, tr, c_l = "sg13g2_IOPadOut16mA", 0.6e-9, 0.4e-9, 1e-12
    resistance = {"rise": 1000.0, "fall": 100.0}
    tables = {(cell, edge): table(cell, edge, t0, tr, resistance[edge]) for edge in resistance}
    victim = cases.Pad(tables, cell, 0.2, lambda state, depth: 65.0)
    for edge, quiet in (("rise", "low"), ("fall", "high")):
        drives = {"aggressor": cases.Drive(quiet), "victim": cases.Drive(edge)}
        result = cases.run(line(LOCAL, UM, r=0.0, l=0.0), 1, 0, lumped(c_l), IOVDD, V_IL,
                           {"aggressor": pad(), "victim": victim},
                           drives)
        load = result.c_eff["victim"] * 1e12
        assert load == pytest.approx(c_l * 1e12, rel=1e-3)
        expected = driver.crossing_of(t0, tr, driver.r_sw(tables, cell, edge, 0.2, load), load)
        assert driver.r_sw(tables, cell, edge, 0.2, load) == resistance[edge]
        assert cases.delay(result) == pytest.approx(expected, rel=2e-3, abs=0)


def test_skew_moves_the_aggressor_alone():
    # a held victim is linear and time-invariant, so skewing the aggressor moves its glitch by the skew exactly
    found = []
    for skew in (0.0, 0.3e-9):
        drives = {"aggressor": cases.Drive("rise", skew), "victim": cases.Drive("low")}
        result = cases.run(line(LONG, 10 * MM), 2, 0, PI, IOVDD, V_IL, {"aggressor": pad(), "victim": pad()}, drives)
        assert result.solution.sources["aggressor"].t_a == pytest.approx(0.6e-9 + skew, abs=1e-18)
        assert result.solution.sources["victim"].t_a == 0.0
        found.append(cases.glitch(result))
    assert found[1].time - found[0].time == pytest.approx(0.3e-9, abs=1e-15)
    assert found[1].excursion == pytest.approx(found[0].excursion, abs=1e-9)


def test_glitch_half_height_and_flat_spans_of_a_decaying_step():
    # behind 100 kohm the charge-shared step decays with R C, so it falls to half and to 99% of its peak
    # R C ln 2 and R C ln(1/0.99) after the peak
    c_l, held = 111.5e-15, 1e5
    pair_line = line(LOCAL, MM, r=0.0, l=0.0)
    drives = {"aggressor": cases.Drive("rise"), "victim": cases.Drive("low")}
    aggressor = pad(t0=1e-9, tr=1e-12, rise=1.0)
    result = cases.run(pair_line, 1, 0, lumped(c_l), IOVDD, V_IL, {"aggressor": aggressor, "victim": pad(hold=held)},
                       drives)
    glitch = cases.glitch(result)
    decay = held * (LOCAL["c_s"] * MM + LOCAL["c_c"] * MM + c_l)
    assert glitch.half[1] - glitch.time == pytest.approx(decay * math.log(2), rel=2e-3)
    assert glitch.flat[1] - glitch.time == pytest.approx(decay * math.log(1 / 0.99), rel=2e-2)
    assert 1e-9 < glitch.half[0] < glitch.flat[0] < glitch.time < glitch.flat[1] < glitch.half[1]
