"""The solver on the CI sample with the committed driver, characteristic and receiver models of every corner.

The receiver is the model's pi. Each case must solve, and the two kinds of case that the committed models cannot
serve yet stand in signoff/pending with their figures.
"""

import pytest

from opxtalk import kit
from opxtalk.xtalk import sweep, workloads

import listed

SLEWS = (0.2, 2.5)

# pads that the driver model leaves out, each standing in signoff/pending by name; none at present
LEFT_OUT = set()


def kind_of(error, pad, corner):
    if "outside the table's" in error:
        return "below"
    if "effective capacitance did not settle" in error:
        return "unsettled"
    if any(f"has no {edge} edge of {pad}" in error for cell, edge, at in LEFT_OUT if (cell, at) == (pad, corner)):
        return "left out"
    return "other"


def solve_sample(corner):
    """{kind: [text]} of the cases that failed, by the kind of failure."""
    found = sweep.models(kit.corner(corner))
    lines = workloads.read()
    failed = {"below": [], "unsettled": [], "left out": [], "other": []}
    for point in workloads.CI_SAMPLE:
        for slew in SLEWS:
            for figure in sweep.point(found, point.pad, point.line(lines), point.k, point.w, slew):
                if figure.error:
                    failed[kind_of(figure.error, point.pad, corner)].append(
                        f"point {point.number} {figure.name} at {slew:g} ns: {figure.error}")
    return failed


@pytest.mark.parametrize("corner", list(kit.IOVDD))
def test_ci_sample_solves_on_the_committed_models(corner):
    failed = solve_sample(corner)
    assert not failed["other"], failed["other"][0]
    listed.judge(f"opxtalk-spec:solver:c_eff_below_table/{corner}", not failed["below"],
                 f"{len(failed['below'])} cases, first {failed['below'][:1]}")
    listed.judge(f"opxtalk-spec:solver:c_eff_unsettled/{corner}", not failed["unsettled"],
                 f"{len(failed['unsettled'])} cases, first {failed['unsettled'][:1]}")
