"""The playback's time step and segment count, held on points of the CI sample."""

import pytest

from opxtalk import kit, liberty, spice
from opxtalk.benches import xtalk
from opxtalk.xtalk import playback, sweep, workloads

# The local step binds at the slow corner only, where 32 and 16 ps moved point 1's push-out by more than a tenth of
# its bound, and point 7 at the fast corner had the least margin of the long points.
STEP_POINTS = {"local": (1, "slow_1p08V_3p0V_125C"), "long": (7, "fast_1p32V_3p6V_m40C")}
LONGEST_CORNER = "typ_1p2V_3p3V_25C"

# the reference run's step as a share of the workload's step
REFERENCE = 0.5
BOUND_SHARE = 0.1

LONGEST = 6
DELAY_SHARE = 0.002
GLITCH_VOLTS = 5e-3


def sampled(number, corner):
    """The CI sample's point with its solved figures at a corner."""
    kit.write_netlist()
    models = sweep.models(kit.corner(corner))
    one, = xtalk.solve_sample(models, workloads.read(), [number])
    if one.sample.skew:
        assert one.ramp is not None, f"point {number}: the solver refused the quiet case: {one.figures[0].error}"
    return one


def jobs_of(one, step, segments=playback.SEGMENTS):
    """The point's jobs on the project's cache, which the xtalk bench then reuses at the chosen step."""
    return playback.point_jobs(one.point, one.ramp or 0.0, step=step, segments=segments)


def key_of(job):
    point, case, kind, step, segments, _, _ = job
    return spice.key(playback.deck(point, case, kind, step, segments)[0])


def play_both(first, second):
    """([Played], [Played]) of two groups of jobs, run together on the shared pool."""
    # Equal keys would let the cache answer both groups with one run, and the comparison would hold by itself.
    for mine, theirs in zip(first, second, strict=True):
        assert key_of(mine) != key_of(theirs), f"{mine[1].name}: both runs have the same deck"
    found = spice.each(playback.play, first + second, "playback")
    return found[:len(first)], found[len(first):]


def figures(played):
    """{figure: value} of a point's five cases: delays and push-out in s, glitch heights in V."""
    found = {case.name: case for case in played}
    assert set(found) == set(xtalk.DELAY_CASES + xtalk.GLITCH_CASES), sorted(found)
    values = {}
    for name in xtalk.DELAY_CASES:
        assert found[name].delay is not None, f"{name}: the victim makes no transition"
        values[f"{name} delay"] = found[name].delay
    values["push-out"] = xtalk.opposite_less_quiet(found)
    for name in xtalk.GLITCH_CASES:
        values[f"{name} glitch"] = found[name].height
    return values


def bound(figure, value):
    if figure.endswith("delay"):
        return liberty.bound(value)
    if figure == "push-out":
        return xtalk.push_out_bound(value)
    return xtalk.GLITCH_BOUND


def text(figure, value):
    return f"{value * 1e3:.2f} mV" if figure.endswith("glitch") else f"{value * 1e12:.3f} ps"


@pytest.mark.parametrize("workload", sorted(STEP_POINTS))
def test_figures_hold_at_half_the_step(workload):
    step = playback.STEPS[workload]
    reference = REFERENCE * step
    assert reference < step
    one = sampled(*STEP_POINTS[workload])
    assert one.sample.workload == workload

    at_step, at_reference = play_both(jobs_of(one, step), jobs_of(one, reference))
    found, wanted = figures(at_step), figures(at_reference)
    misses = []
    for figure, value in wanted.items():
        allowed = BOUND_SHARE * bound(figure, value)
        if not abs(found[figure] - value) <= allowed:
            misses.append(f"{figure} {text(figure, found[figure])} at {step * 1e12:g} ps, {text(figure, value)} at "
                          f"{reference * 1e12:g} ps, allowed {text(figure, allowed)}")
    assert not misses, f"point {one.sample.number}: " + "; ".join(misses)


def test_segments_hold_on_the_longest_line():
    one = sampled(LONGEST, LONGEST_CORNER)
    assert one.point.line.length == pytest.approx(20e-3, rel=1e-9)
    step, segments, finer = playback.STEPS["long"], playback.SEGMENTS, 2 * playback.SEGMENTS

    coarse, fine = play_both(jobs_of(one, step, segments), jobs_of(one, step, finer))
    found, wanted = figures(coarse), figures(fine)
    misses = []
    for name in xtalk.DELAY_CASES:
        figure = f"{name} delay"
        if not abs(found[figure] - wanted[figure]) <= DELAY_SHARE * wanted[figure]:
            misses.append(f"{figure} {text(figure, found[figure])} on {segments} segments, "
                          f"{text(figure, wanted[figure])} on {finer}")
    for name in xtalk.GLITCH_CASES:
        figure = f"{name} glitch"
        if not abs(found[figure] - wanted[figure]) <= GLITCH_VOLTS:
            misses.append(f"{figure} {text(figure, found[figure])} on {segments} segments, "
                          f"{text(figure, wanted[figure])} on {finer}")
    assert not misses, "; ".join(misses)
