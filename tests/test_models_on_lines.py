"""The solver on the CI sample with the committed driver, characteristic and receiver models of every corner.

The receiver is the model's lumped C_L until the pi is fitted. Each case must solve, and the two kinds of case that
the committed models cannot serve yet stand in signoff/pending with their figures.
"""

import pytest

from opxtalk import characteristic, driver, kit, receiver, workloads
from opxtalk.solver import SolverError, cases, lumped

import listed

CASES = (("low", "rise"), ("rise", "rise"), ("fall", "rise"), ("rise", "low"), ("fall", "high"))
SLEWS = (0.2, 2.5)

# pads that the driver model leaves out, each standing in signoff/pending by name
LEFT_OUT = {("sg13g2_IOPadOut30mA", "fall", "fast_1p32V_3p6V_m40C")}


def models(corner):
    folder = kit.ROOT / "models"
    tables = driver.read(folder / f"drivers_{corner}.csv", corner)
    curves = characteristic.read(folder / f"characteristics_{corner}.csv", corner)
    receivers = {one.cell: one for one in receiver.read(folder / f"receivers_{corner}.csv")}
    return tables, curves, receivers


def solve_sample(corner):
    """{kind: [text]} of the cases that failed, by the kind of failure."""
    tables, curves, receivers = models(corner)
    iovdd = kit.IOVDD[corner]
    lines = workloads.read()
    failed = {"below": [], "unsettled": [], "other": []}
    for point in workloads.CI_SAMPLE:
        listening = receivers[point.pad if "InOut" in point.pad else "sg13g2_IOPadIn"]
        hold = cases.hold_from({state: curves[point.pad, state] for state in ("low", "high")})
        for slew in SLEWS:
            pad = cases.Pad(tables, point.pad, slew, hold)
            for aggressor, victim in CASES:
                if {(point.pad, edge, corner) for edge in (aggressor, victim)} & LEFT_OUT:
                    continue
                where = f"point {point.number} {aggressor}/{victim} at {slew:g} ns"
                try:
                    cases.run(point.line(lines), point.k, point.w, lumped(listening.c_l_ff * 1e-15), iovdd,
                              listening.v_il_v, {"aggressor": pad, "victim": pad},
                              {"aggressor": cases.Drive(aggressor), "victim": cases.Drive(victim)})
                except driver.DriverError as error:
                    failed["below" if "outside the table's" in str(error) else "other"].append(f"{where}: {error}")
                except SolverError as error:
                    kind = "unsettled" if "effective capacitance did not settle" in str(error) else "other"
                    failed[kind].append(f"{where}: {error}")
    return failed


@pytest.mark.parametrize("corner", list(kit.IOVDD))
def test_ci_sample_solves_on_the_committed_models(corner):
    failed = solve_sample(corner)
    assert not failed["other"], failed["other"][0]
    listed.judge(f"opxtalk-spec:solver:c_eff_below_table/{corner}", not failed["below"],
                 f"{len(failed['below'])} cases, first {failed['below'][:1]}")
    listed.judge(f"opxtalk-spec:solver:c_eff_unsettled/{corner}", not failed["unsettled"],
                 f"{len(failed['unsettled'])} cases, first {failed['unsettled'][:1]}")
