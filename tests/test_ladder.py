"""The ladder netlist of the line pair."""

import re

import pytest

from opxtalk.xtalk import ladder
from opxtalk.xtalk.solver import Receiver, Source

from solver_cases import LONG, MM, PI, line


def values(netlist, prefix):
    return [float(words[3]) for words in (text.split() for text in netlist.splitlines()) if words[0].startswith(prefix)]


def test_ladder_keeps_the_totals_and_splits_the_ends():
    pair_line = line(LONG, 10 * MM)
    netlist = ladder.segments(pair_line, 2.0, 3.0, 8)
    assert sum(values(netlist, "ra")) == pytest.approx(2444.44, rel=1e-9)
    assert sum(values(netlist, "la")) == pytest.approx(21.668e-9, rel=1e-9)
    assert sum(values(netlist, "csa")) == pytest.approx(326.356e-15, rel=1e-9)
    assert sum(values(netlist, "cc")) == pytest.approx(2 * 682.49e-15, rel=1e-9)
    conductance = [1 / value for value in values(netlist, "rm")]
    assert sum(conductance) == pytest.approx(3 * 1e-3 * 10 * MM, rel=1e-9)

    # end nodes carry half a segment
    coupling = values(netlist, "cc")
    assert coupling[0] == pytest.approx(coupling[1] / 2, rel=1e-12)
    assert coupling[-1] == pytest.approx(coupling[1] / 2, rel=1e-12)


def test_ladder_without_inductance_or_bridge():
    netlist = ladder.segments(line(LONG, 10 * MM, l=0.0), 1.0, 0.0, 4)
    assert not re.search(r"^l", netlist, re.M)
    assert not re.search(r"^rm", netlist, re.M)


def test_deck_drives_the_near_ends_and_loads_the_far_ends():
    sources = {"aggressor": Source(3.3, 0, 0.6e-9, 0.4e-9, 80.0), "victim": Source(0, 0, 0, 0, 65.0)}
    deck = ladder.deck("pair", line(LONG, 10 * MM), 1, 0, sources, PI, [], 20e-9, 5e-12, 4)
    assert "vtha tha 0 pwl(0 3.3 6e-10 3.3 1e-09 0)" in deck
    assert "rtha tha a0 80" in deck
    assert "vthv thv 0 dc 0" in deck
    assert "cnearv v4 0 3e-14" in deck and "rinv v4 innerv 1500" in deck


def test_ramp_before_the_dc_point_is_refused():
    with pytest.raises(ValueError, match="before ngspice's DC point"):
        ladder.driver("victim", Source(0, 3.3, -1e-12, 0.4e-9, 80.0))
    assert ladder.driver("victim", Source(0, 3.3, 0.0, 0.0, 0.0)) == "vthv v0 0 pwl(0 0 1e-15 3.3)"


def test_lumped_receiver_has_no_inner_node():
    assert ladder.receiver("victim", "v4", Receiver(111e-15, 0.0, 0.0)) == "cnearv v4 0 1.11e-13"
