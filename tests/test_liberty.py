import dataclasses
import json
import math
import re
import shutil

import pytest

from opxtalk import kit, liberty, spice

TYP = "typ_1p2V_3p3V_25C"
OUT = "sg13g2_IOPadOut16mA"
INOUT = "sg13g2_IOPadInOut16mA"
IN = "sg13g2_IOPadIn"
INOUT_PORTS = "vss vdd iovss iovdd p2c c2p c2p_en pad"

# Every comparison of seconds, farads or joules passes abs=0: pytest.approx's default absolute tolerance of 1e-12
# would take any two such values as equal.


def square(values):
    """A 2 by 2 grid of delays and transitions with four different corners."""
    slews, loads = (0.1, 0.2), (1.0, 2.0)
    grid = {}
    for (s, l), value in zip([(s, l) for s in slews for l in loads], values):
        grid[(s, l)] = {name: value for name in liberty.TIMED}
    return grid, slews, loads


def centre(value):
    return {name: value for name in liberty.TIMED}


# midpoint check

def test_bound_is_five_percent_or_two_ps():
    assert liberty.bound(1e-9) == pytest.approx(50e-12, rel=1e-9, abs=0)
    assert liberty.bound(10e-12) == pytest.approx(2e-12, rel=1e-9, abs=0)
    assert liberty.bound(-1e-9) == pytest.approx(50e-12, rel=1e-9, abs=0)


def test_centre_just_inside_and_just_past_the_bound():
    grid, slews, loads = square([1.0e-9, 1.2e-9, 1.4e-9, 1.6e-9])
    guess = 1.3e-9
    inside = guess / (1 + 0.0499)
    past = guess / (1 + 0.0501)
    assert liberty.misses(grid, centre(inside), slews, loads, 0, 0) == []
    assert [name for name, _, _ in liberty.misses(grid, centre(past), slews, loads, 0, 0)] == list(liberty.TIMED)


def test_centre_misses_on_either_side():
    grid, slews, loads = square([1.0e-9, 1.2e-9, 1.4e-9, 1.6e-9])
    low = liberty.misses(grid, centre(1.1e-9), slews, loads, 0, 0)
    high = liberty.misses(grid, centre(1.5e-9), slews, loads, 0, 0)
    assert low and high
    assert low[0][1] == pytest.approx(1.3e-9, rel=1e-9, abs=0) and high[0][1] == pytest.approx(1.3e-9, rel=1e-9, abs=0)


def test_centre_near_zero_uses_the_two_ps_floor():
    grid, slews, loads = square([4e-12, -2e-12, 6e-12, -4e-12])
    assert liberty.misses(grid, centre(2.9e-12), slews, loads, 0, 0) == []
    assert liberty.misses(grid, centre(3.1e-12), slews, loads, 0, 0)


def test_last_interval_is_checked():
    slews, loads = (0.1, 0.2, 0.4), (1.0, 2.0, 5.0)
    grid = {(s, l): centre(s * 1e-9 + l * 1e-10) for s in slews for l in loads}
    grid[(0.4, 5.0)] = centre(2e-9)
    exact = sum(grid[(s, l)]["delay_rise"] for s in (0.2, 0.4) for l in (2.0, 5.0)) / 4
    assert liberty.misses(grid, centre(exact), slews, loads, 1, 1) == []
    assert liberty.misses(grid, centre(exact * 1.2), slews, loads, 1, 1)


# cells, arcs and leakage states

def test_every_cell_of_the_architecture_is_characterised():
    drives = (4, 16, 30)
    expected = [f"sg13g2_IOPadOut{drive}mA" for drive in drives] + [f"sg13g2_IOPadInOut{drive}mA" for drive in drives]
    assert sorted(liberty.CELLS) == sorted(expected + [IN])
    for name in expected:
        assert [arc.name for arc in liberty.cell_of(name).arcs] == \
               (["c2p_pad", "enable", "disable", "pad_p2c"] if "InOut" in name else ["c2p_pad"])
    assert [arc.name for arc in liberty.cell_of(IN).arcs] == ["pad_p2c"]


def test_arcs_of_an_in_out_pad():
    cell = liberty.cell_of(INOUT)
    assert cell.ports == INOUT_PORTS
    found = {arc.name: (arc.input, arc.output, arc.timing_type, arc.held) for arc in cell.arcs}
    assert found == {
        "c2p_pad": ("c2p", "pad", liberty.COMBINATIONAL, (("c2p_en", 1),)),
        "enable": ("c2p_en", "pad", liberty.ENABLE, ()),
        "disable": ("c2p_en", "pad", liberty.DISABLE, ()),
        "pad_p2c": ("pad", "p2c", liberty.COMBINATIONAL, (("c2p_en", 0), ("c2p", 0)))}
    assert cell.arc("pad_p2c").slews == liberty.PAD_SLEWS and cell.arc("pad_p2c").loads == liberty.P2C_LOADS
    for name in ("c2p_pad", "enable", "disable"):
        assert cell.arc(name).slews == liberty.C2P_SLEWS and cell.arc(name).loads == liberty.PAD_LOADS


def test_only_the_30_ma_pads_reach_30_pf():
    for name, cell in liberty.CELLS.items():
        for arc in cell.arcs:
            if arc.output == "pad":
                assert arc.loads[-1] == (30 if name.endswith("30mA") else 20), (name, arc.name)


def test_unknown_cell_and_arc_are_refused():
    with pytest.raises(liberty.CharacterisationError, match="sg13g2_IOPadTriOut4mA"):
        liberty.cell_of("sg13g2_IOPadTriOut4mA")
    with pytest.raises(liberty.CharacterisationError, match="no arc enable"):
        liberty.cell_of(OUT).arc("enable")
    with pytest.raises(liberty.CharacterisationError, match="no arc c2p_pad"):
        liberty.cell_of(IN).arc("c2p_pad")


def test_inputs_are_the_pins_that_only_receive():
    assert liberty.cell_of(OUT).inputs == ["c2p"]
    assert liberty.cell_of(IN).inputs == ["pad"]
    # the in/out pad's pad pin drives as well as receives, so it is no input
    assert liberty.cell_of(INOUT).inputs == ["c2p", "c2p_en"]


def test_inputs_keep_the_order_of_the_arcs():
    arc = liberty.cell_of(INOUT).arc("c2p_pad")
    first = dataclasses.replace(arc, name="b", input="b", output="y")
    second = dataclasses.replace(arc, name="a", input="a", output="y")
    through = dataclasses.replace(arc, name="y", input="y", output="z")
    for arcs, expected in (((first, second, through), ["b", "a"]), ((second, first, first), ["a", "b"])):
        assert liberty.Cell("test", "a b y z", arcs, ()).inputs == expected


def test_when_of_a_state():
    assert liberty.when_of((("c2p", 0),)) == "!c2p"
    assert liberty.when_of((("c2p", 1),)) == "c2p"
    assert liberty.when_of((("c2p_en", 0), ("c2p", 1), ("pad", 0))) == "!c2p_en&c2p&!pad"


def test_leakage_states_of_each_cell():
    assert [liberty.when_of(state) for state in liberty.cell_of(OUT).states] == ["!c2p", "c2p"]
    assert [liberty.when_of(state) for state in liberty.cell_of(IN).states] == ["!pad", "pad"]
    # a driven pad follows c2p, so only a released pad is set from outside
    assert [liberty.when_of(state) for state in liberty.cell_of(INOUT).states] == [
        "c2p_en&!c2p", "c2p_en&c2p", "!c2p_en&!c2p&!pad", "!c2p_en&!c2p&pad", "!c2p_en&c2p&!pad",
        "!c2p_en&c2p&pad"]
    for cell in liberty.CELLS.values():
        whens = [liberty.when_of(state) for state in cell.states]
        assert len(set(whens)) == len(whens), cell.name
        for state in cell.states:
            assert {pin for pin, _ in state} <= set(cell.ports.split()), cell.name
            assert {level for _, level in state} <= {0, 1}, cell.name


# schedules of a grid point

def sources_of(lines):
    """{node: [(time, volts)]} of the run's voltage sources to ground; a DC source is a single point."""
    found = {}
    for line in lines:
        name, node, ground, value = line.split(None, 3)
        assert name.lower().startswith("v") and ground == "0", line
        if value.startswith("pwl(") and value.endswith(")"):
            numbers = [float(word) for word in value[4:-1].split()]
            found[node] = list(zip(numbers[::2], numbers[1::2]))
        else:
            found[node] = [(0.0, float(value))]
    return found


def crossings(points, level, direction):
    """Times at which a piecewise linear wave crosses level in the given direction."""
    times = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (direction == "rise" and v0 < level <= v1) or (direction == "fall" and v0 > level >= v1):
            times.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return times


def ramps(points):
    """(start, end) of every sloped segment of a piecewise linear wave."""
    return [(t0, t1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


def level_at(points, time):
    """The piecewise linear wave's value at time."""
    if len(points) == 1 or time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


# the deck writes times to six digits, which is 0.05 ps at 100 ns
ROUNDING = 0.1e-12


def corner_points(arc):
    return [(s, l) for s in (arc.slews[0], arc.slews[-1]) for l in (arc.loads[0], arc.loads[-1])]


def all_arcs():
    return [(cell, arc) for cell in liberty.CELLS.values() for arc in cell.arcs]


@pytest.mark.parametrize("cell, arc", all_arcs(), ids=lambda item: getattr(item, "name", None))
def test_input_crosses_50_percent_inside_its_event(cell, arc):
    corner = kit.corner(TYP)
    vin = liberty.swing(corner, arc.input_supply)
    for slew, load in corner_points(arc):
        for run, sources, _, events, tstop in liberty.schedule(arc, corner, slew, load):
            wave = sources_of(sources)[arc.input]
            assert wave[0][0] == 0 and wave[-1][0] < tstop
            for event in events:
                times = crossings(wave, vin / 2, event.input_cross)
                assert len(times) >= event.input_count, (run, event)
                at = times[event.input_count - 1]
                assert event.begin <= at < event.end, (slew, load, run, event.name, at)
                # the whole ramp of that crossing lies inside the event too, to the six digits of the deck
                start, end = next((a, b) for a, b in ramps(wave) if a <= at <= b)
                assert event.begin - ROUNDING <= start and end < event.end, (slew, load, run, event.name)
                assert end - start == pytest.approx(slew * 1e-9 / 0.8, rel=1e-5, abs=0)
            for one, two in zip(events, events[1:]):
                assert one.end <= two.begin
            assert events[-1].end <= tstop


@pytest.mark.parametrize("name", [name for name in liberty.CELLS if "InOut" in name] + [OUT, IN])
def test_combinational_runs_hold_their_pins_and_release_nothing(name):
    corner = kit.corner(TYP)
    for arc in liberty.cell_of(name).arcs:
        if arc.timing_type != liberty.COMBINATIONAL:
            continue
        runs = liberty.schedule(arc, corner, arc.slews[0], arc.loads[0])
        assert len(runs) == 1
        _, sources, fixture, events, _ = runs[0]
        found = sources_of(sources)
        assert set(found) == {arc.input} | {pin for pin, _ in arc.held}
        for pin, level in arc.held:
            assert found[pin] == [(0.0, level * liberty.swing(corner, liberty.PIN_SUPPLY[pin]))], (name, arc.name, pin)
        assert fixture == []
        vout = liberty.swing(corner, arc.output_supply)
        assert [(event.name, event.kind, event.output_cross, event.start) for event in events] == \
               [("rise", "switch", "rise", 0.0), ("fall", "switch", "fall", vout)]


@pytest.mark.parametrize("name", [name for name in liberty.CELLS if "InOut" in name])
def test_each_enable_starts_at_the_other_rail(name):
    corner = kit.corner(TYP)
    arc = liberty.cell_of(name).arc("enable")
    vout = corner.iovdd
    for slew, load in corner_points(arc):
        runs = liberty.schedule(arc, corner, slew, load)
        assert [run for run, *_ in runs] == ["fall", "rise"]
        for run, sources, fixture, events, tstop in runs:
            found = sources_of(sources)
            assert set(found) == {"c2p_en", "c2p"}
            # c2p is steady for the whole run, and the enable drives the pad to its level
            assert len(found["c2p"]) == 1
            driven = vout * found["c2p"][0][1] / corner.vdd
            other = vout - driven
            assert driven == (vout if run == "rise" else 0.0)
            assert fixture == [f".ic v(pad)={other:.6g}"], (run, fixture)
            assert found["c2p_en"][0] == (0, 0) and found["c2p_en"][-1][1] == 0
            switch, release = events
            assert (switch.name, switch.kind, switch.input_cross, switch.output_cross, switch.start) == \
                   (run, "switch", "rise", run, other)
            assert (release.name, release.kind, release.input_cross) == \
                   ("release_low" if run == "fall" else "release_high", "energy", "fall")
            assert release.end == tstop


@pytest.mark.parametrize("name", [name for name in liberty.CELLS if "InOut" in name])
def test_disable_run_terminates_the_pad_at_half_swing(name):
    corner = kit.corner(TYP)
    arc = liberty.cell_of(name).arc("disable")
    for slew, load in corner_points(arc):
        runs = liberty.schedule(arc, corner, slew, load)
        assert len(runs) == 1
        _, sources, fixture, events, tstop = runs[0]

        # a resistor of PULL_OHMS from the pad to a node that a source holds at iovdd/2
        resistors = [line.split() for line in fixture if line.lower().startswith("r")]
        assert len(resistors) == 1
        _, first, second, ohms = resistors[0]
        assert arc.output in (first, second) and float(ohms) == liberty.PULL_OHMS
        middle = second if first == arc.output else first
        held = sources_of([line for line in fixture if line.lower().startswith("v")])
        assert held == {middle: [(0.0, pytest.approx(corner.iovdd / 2, rel=1e-6, abs=0))]}
        assert not [line for line in fixture if line.startswith(".ic")]

        # 1 to Z with c2p high is the fall, 0 to Z with c2p low the rise
        found = sources_of(sources)
        assert set(found) == {"c2p_en", "c2p"}
        fall, rise = events
        assert (fall.name, fall.kind, fall.input_cross, fall.input_count, fall.output_cross, fall.start) == \
               ("fall", "release", "fall", 1, "fall", corner.iovdd)
        assert (rise.name, rise.kind, rise.input_cross, rise.input_count, rise.output_cross, rise.start) == \
               ("rise", "release", "fall", 2, "rise", 0.0)
        data, enable = found["c2p"], found["c2p_en"]
        assert level_at(data, fall.begin) == corner.vdd and level_at(data, fall.end) == corner.vdd
        assert data[-1][1] == 0 and data[-1][0] < rise.begin
        # the pad is enabled low between the two releases, after c2p has fallen
        enabled = crossings(enable, corner.vdd / 2, "rise")
        assert len(enabled) == 1 and fall.end <= enabled[0] < rise.begin and data[-1][0] < enabled[0]
        assert enable[0] == (0, corner.vdd)
        assert rise.end == tstop


def test_decks_start_the_transient_once():
    corner = kit.corner(TYP)
    for cell, arc in all_arcs():
        decks = liberty.point_deck(cell, arc, corner, arc.slews[0], arc.loads[0])
        assert len(decks) == (2 if arc.timing_type == liberty.ENABLE else 1)
        for run, deck, _, _, _ in decks:
            lines = [line.strip().lower() for line in deck.splitlines()]
            assert not [line for line in lines if line.startswith(".tran") or line == "run"]
            assert len([line for line in lines if line.startswith("tran ")]) == 1, (cell.name, arc.name, run)
            assert "set num_threads=1" in lines and any(line.startswith("stop after ") for line in lines)
            assert f"xdut {cell.ports} {cell.name}".lower() in lines


def test_header_replaces_only_the_models_and_netlist():
    corner = kit.corner(TYP)
    cell = liberty.cell_of(INOUT)
    arc = cell.arc("disable")
    ours = liberty.point_deck(cell, arc, corner, 0.1, 1.0)[0][1]
    other = liberty.point_deck(cell, arc, corner, 0.1, 1.0, header="* no models")[0][1]
    assert spice.header(corner) in ours and spice.header(corner) not in other
    assert other == ours.replace(spice.header(corner), "* no models")


# fake results

def fake_figures(arc_index, slew, load):
    """Every figure a grid point can hold, each with a value of its own that also moves with slew and load."""
    names = [f"{kind}_{edge}" for kind in ("delay", "transition", "cross10", "cross50", "cross90") for edge in
             liberty.EDGES]
    figures = {name: (1 + k + 20 * arc_index) * 1e-10 + slew * 1e-9 + load * 1e-11 for k, name in enumerate(names)}
    for k, event in enumerate(("rise", "fall", "release_low", "release_high")):
        for j, supply in enumerate(liberty.SUPPLIES):
            figures[f"energy_{supply}_{event}"] = (1 + 2 * k + j + 10 * arc_index) * 1e-13 + load * 1e-14
    for k, edge in enumerate(liberty.EDGES):
        figures[f"input_capacitance_{edge}"] = (40 + 5 * k + 10 * arc_index) * 1e-15
        figures[f"input_charge_{edge}"] = figures[f"input_capacitance_{edge}"]
    return figures


def fake_table(arc, arc_index=0):
    slews, loads = list(arc.slews[:3]), list(arc.loads[:2])
    grid = {(s, l): fake_figures(arc_index, s, l) for s in slews for l in loads}
    checked = {}
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            point = ((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
            checked[point] = {"missed": [], "figures": fake_figures(arc_index, *point)}
    return {"slews": slews, "loads": loads, "grid": grid, "checked": checked}


def fake_result(name):
    cell = liberty.cell_of(name)
    leakage = [(state, {"vdd": (1 + 2 * k) * 1e-10, "iovdd": (2 + 2 * k) * 1e-10})
               for k, state in enumerate(cell.states)]
    return {"arcs": {arc.name: fake_table(arc, k) for k, arc in enumerate(cell.arcs)}, "leakage": leakage}


def test_worst_centre_is_picked_in_either_order():
    table = fake_table(liberty.cell_of(OUT).arc("c2p_pad"))
    slews, loads, grid = table["slews"], table["loads"], table["grid"]
    centres = sorted(table["checked"])
    exact = {}
    for i, point in enumerate(centres):
        exact[point] = {name: sum(grid[(s, l)][name] for s in slews[i:i + 2] for l in loads) / 4 for name in liberty.TIMED}

    for first, second in ((1.01, 1.03), (1.03, 1.01)):
        for point, factor in zip(centres, (first, second)):
            table["checked"][point]["figures"] = dict(exact[point], delay_rise=exact[point]["delay_rise"] * factor)
        share, figure, slew, load = liberty.worst_centre(table)
        worst = centres[0] if first > second else centres[1]
        assert figure == "delay_rise" and (slew, load) == worst
        assert share == pytest.approx(0.03 / 1.03 * 100 / liberty.ARC_PCT, rel=1e-6)


# results on disk

def saved(tmp_path, name, result=None):
    """The JSON that save() writes for the cell, as a dict, and its path."""
    corner = kit.corner(TYP)
    path = liberty.save(name, corner, result or fake_result(name), tmp_path)
    return json.loads(path.read_text()), path


def test_saved_result_loads_back_unchanged(tmp_path):
    for name in (INOUT, IN):
        result = fake_result(name)
        _, path = saved(tmp_path, name, result)
        assert liberty.load(path) == (name, result)


def test_load_refuses_garbled_and_incomplete_results(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    with pytest.raises(liberty.CharacterisationError, match="cannot read"):
        liberty.load(garbled)
    with pytest.raises(liberty.CharacterisationError, match="cannot read"):
        liberty.load(tmp_path / "absent.json")

    stored, path = saved(tmp_path, IN)
    del stored["arcs"]["pad_p2c"]["grid"][-1]
    path.write_text(json.dumps(stored))
    with pytest.raises(liberty.CharacterisationError, match="pad_p2c has no run"):
        liberty.load(path)

    stored, path = saved(tmp_path, IN)
    stored["cell"] = "sg13g2_IOPadTriOut4mA"
    path.write_text(json.dumps(stored))
    with pytest.raises(liberty.CharacterisationError, match="sg13g2_IOPadTriOut4mA"):
        liberty.load(path)


@pytest.mark.parametrize("change, message", [
    (lambda stored: stored["arcs"].pop("disable"), "holds no disable arc"),
    (lambda stored: stored["arcs"].__setitem__("spare", stored["arcs"]["enable"]), "has no arc spare"),
], ids=["missing arc", "extra arc"])
def test_load_refuses_arcs_that_are_not_the_cells(tmp_path, change, message):
    stored, path = saved(tmp_path, INOUT)
    change(stored)
    path.write_text(json.dumps(stored))
    with pytest.raises(liberty.CharacterisationError, match=message):
        liberty.load(path)


def test_load_refuses_a_result_of_another_cell(tmp_path):
    """An output pad's result stored under the in/out pad's name misses its three-state and receive arcs."""
    stored, path = saved(tmp_path, OUT)
    stored["cell"] = INOUT
    path.write_text(json.dumps(stored))
    with pytest.raises(liberty.CharacterisationError):
        liberty.load(path)


@pytest.mark.parametrize("change", [
    lambda states: states.pop(),
    lambda states: states.append(states[0]),
    lambda states: states.reverse(),
    lambda states: states[2][0].__setitem__(1, 1),
    lambda states: states[0].pop(),
], ids=["missing state", "repeated state", "reordered states", "wrong level", "missing pin"])
def test_load_refuses_leakage_states_that_are_not_the_cells(tmp_path, change):
    stored, path = saved(tmp_path, INOUT)
    states = [state for state, _ in stored["leakage"]]
    change(states)
    stored["leakage"] = [[state, {"vdd": 1e-10, "iovdd": 1e-10}] for state in states]
    path.write_text(json.dumps(stored))
    with pytest.raises(liberty.CharacterisationError, match="leakage states"):
        liberty.load(path)


def test_merge_names_the_arc_that_still_misses(tmp_path):
    corner = kit.corner(TYP)
    for arc_name, figure in (("disable", "delay_fall"), ("pad_p2c", "transition_rise")):
        result = fake_result(INOUT)
        last = max(result["arcs"][arc_name]["checked"])
        result["arcs"][arc_name]["checked"][last]["missed"] = [figure]
        liberty.save(INOUT, corner, result, tmp_path)
        with pytest.raises(liberty.CharacterisationError, match=f"{INOUT} {arc_name} at {corner.name}") as error:
            liberty.merge(corner, [INOUT], tmp_path, tmp_path / "lib", "opxtalk merge")
        assert figure in str(error.value) and f"slew {last[0]:g} ns, load {last[1]:g} pF" in str(error.value)
    assert not (tmp_path / "lib" / f"opxtalk_{corner.name}.lib").exists()

    del result["arcs"]["pad_p2c"]["checked"][last]
    with pytest.raises(liberty.CharacterisationError, match="never simulated"):
        liberty.unresolved(result["arcs"]["pad_p2c"])


def test_merge_refuses_a_figure_that_is_not_a_number(tmp_path):
    corner = kit.corner(TYP)
    for where, value in (("grid", math.nan), ("grid", math.inf), ("checked", -math.inf), ("leakage", math.nan)):
        stored, path = saved(tmp_path, IN)
        if where == "leakage":
            stored["leakage"][1][1]["iovdd"] = value
        elif where == "grid":
            stored["arcs"]["pad_p2c"]["grid"][-1][2]["delay_fall"] = value
        else:
            stored["arcs"]["pad_p2c"]["checked"][0][2]["figures"]["transition_rise"] = value
        path.write_text(json.dumps(stored))
        with pytest.raises(liberty.CharacterisationError, match="not a number"):
            liberty.merge(corner, [IN], tmp_path, tmp_path / "lib", "opxtalk merge")
    assert not (tmp_path / "lib").exists()

    result = fake_result(IN)
    result["leakage"][0][1]["vdd"] = math.nan
    with pytest.raises(liberty.CharacterisationError, match="not a number"):
        liberty.save(IN, corner, result, tmp_path / "fresh")
    assert not (tmp_path / "fresh").exists()


def test_merge_refuses_a_result_of_another_corner(tmp_path):
    stored, path = saved(tmp_path, IN)
    stored["corner"] = "slow_1p08V_3p0V_125C"
    path.write_text(json.dumps(stored))
    with pytest.raises(liberty.CharacterisationError, match=f"run at slow_1p08V_3p0V_125C, not at {TYP}"):
        liberty.merge(kit.corner(TYP), [IN], tmp_path, tmp_path / "lib", "opxtalk merge")
    assert liberty.load(path)[0] == IN


def test_narrowed_merge_keeps_a_library_of_more_cells(tmp_path):
    corner = kit.corner(TYP)
    for name in (IN, OUT):
        saved(tmp_path, name)
    both = liberty.merge(corner, [OUT, IN], tmp_path, tmp_path / "lib", "opxtalk merge")
    text = both.read_text()
    assert liberty.merged_cells(both) == [OUT, IN]
    with pytest.raises(liberty.CharacterisationError, match=f"holds {OUT} besides the cells chosen"):
        liberty.merge(corner, [IN], tmp_path, tmp_path / "lib", "opxtalk merge --cell " + IN, narrowed=True)
    assert both.read_text() == text

    # the same cells again, or every cell, may replace it
    liberty.merge(corner, [IN, OUT], tmp_path, tmp_path / "lib", "opxtalk merge --cell both", narrowed=True)
    assert liberty.merge(corner, [IN], tmp_path, tmp_path / "lib", "opxtalk merge") == both
    assert liberty.merged_cells(both) == [IN]
    with pytest.raises(liberty.CharacterisationError, match="no cell to merge"):
        liberty.merge(corner, [], tmp_path, tmp_path / "lib", "opxtalk merge")


def point_job(tmp_path):
    cell = liberty.cell_of(IN)
    return (cell, cell.arc("pad_p2c"), kit.corner(TYP), 0.5, 0.01, tmp_path / "point")


def refuse_runs(*args, **kwargs):
    raise AssertionError("a stored point was run again")


def test_stored_point_is_reused_beside_its_own_decks(tmp_path, monkeypatch):
    job = point_job(tmp_path)
    decks = "".join(deck for _, deck, _, _, _ in liberty.point_deck(*job[:5]))
    figures = {"delay_rise": 1e-10, "delay_fall": 2e-10}
    spice.write_whole(tmp_path / "point" / "results.json", json.dumps(
        {"decks": liberty.hashlib.sha256(decks.encode()).hexdigest(), "figures": figures}))
    monkeypatch.setattr(spice, "run", refuse_runs)
    assert liberty.measure_point(job) == figures

    # another deck, as after a change of the template, runs the point again
    with pytest.raises(AssertionError, match="run again"):
        liberty.measure_point(job, step=2 * liberty.TIME_STEP)


@pytest.mark.parametrize("text, message", [
    ('{"decks": "0a1b", "figures": {"delay_rise": 1e-10, "delay_fa', "cannot be read"),
    ("{}", "holds no figures"),
    ('{"delay_rise": 1e-10}', "holds no figures"),
    ('{"decks": "0a1b", "figures": {"delay_rise": NaN}}', "not a number"),
    ('{"decks": "0a1b", "figures": {"delay_rise": "1e-10"}}', "not a number"),
], ids=["cut short", "empty", "no hash", "not a number", "text"])
def test_stored_point_that_cannot_be_read_names_its_folder(tmp_path, monkeypatch, text, message):
    job = point_job(tmp_path)
    (tmp_path / "point").mkdir()
    (tmp_path / "point" / "results.json").write_text(text)
    monkeypatch.setattr(spice, "run", refuse_runs)
    with pytest.raises(spice.RunError, match=re.escape(str(tmp_path / "point")) + ".*" + message):
        liberty.measure_point(job)


def test_leakage_runs_apart_by_corner_and_cell(tmp_path, monkeypatch):
    folders = []

    def run(folder, deck, names):
        folders.append(folder)
        return {name: 1e-9 for name in names}

    monkeypatch.setattr(spice, "run", run)
    for corner in (TYP, "slow_1p08V_3p0V_125C"):
        for name in (IN, OUT):
            liberty.leakage(liberty.cell_of(name), kit.corner(corner), tmp_path)
    assert len(folders) == len(set(folders)) == 8
    assert folders[0] == tmp_path / TYP / IN / "leakage" / "pad0"


def test_crossings_record_every_grid_point(tmp_path):
    corner = kit.corner(TYP)
    result = fake_result(INOUT)
    path = liberty.write_crossings(INOUT, corner, result, tmp_path / "x.csv")
    rows = path.read_text().strip().split("\n")
    table = result["arcs"]["c2p_pad"]
    assert len(rows) == 1 + 2 * len(table["grid"])
    slew, load = table["slews"][0], table["loads"][0]
    figures = table["grid"][(slew, load)]
    for row, edge in zip(rows[1:3], liberty.EDGES):
        expected = [INOUT, corner.name, edge, f"{slew:g}", f"{load:g}"]
        expected += [f"{figures[f'cross{share}_{edge}'] * 1e9:.6f}" for share in (10, 50, 90)]
        assert row.split(",") == expected

    # a cell without c2p to pad arc has no crossings
    liberty.save(IN, corner, fake_result(IN), tmp_path)
    liberty.save(INOUT, corner, result, tmp_path)
    assert not (tmp_path / corner.name / f"{IN}.crossings.csv").exists()
    assert (tmp_path / corner.name / f"{INOUT}.crossings.csv").exists()


# Liberty text

def read_library(tmp_path, names):
    from liberty.parser import parse_liberty

    corner = kit.corner(TYP)
    results = {name: fake_result(name) for name in names}
    for name, result in results.items():
        liberty.save(name, corner, result, tmp_path)
    path = liberty.merge(corner, names, tmp_path, tmp_path / "lib", "opxtalk merge")
    text = path.read_text()
    assert text.startswith("/* written by `opxtalk merge`")
    return parse_liberty(text), results, corner


def plain(value):
    return str(value).strip('"')


def pins_of(library, name):
    cells = {plain(cell.args[0]): cell for cell in library.get_groups("cell")}
    return {plain(pin.args[0]): pin for pin in cells[name].get_groups("pin")}


def rows(table, figure, scale):
    return [[table["grid"][(s, l)][figure] * scale for l in table["loads"]] for s in table["slews"]]


def assert_values(group, expected):
    values = group.get_array("values")
    assert values.shape == (len(expected), len(expected[0]))
    for found, wanted in zip(values.flatten(), [value for row in expected for value in row]):
        assert found == pytest.approx(wanted, rel=1e-5, abs=0)


def test_written_library_reads_back(tmp_path):
    library, results, corner = read_library(tmp_path, [OUT])
    assert float(library["nom_voltage"]) == corner.vdd
    maps = {str(name): float(volts) for name, volts in library.get_attributes("voltage_map")}
    assert maps == {"vdd": corner.vdd, "vss": 0, "iovdd": corner.iovdd, "iovss": 0}
    pins = pins_of(library, OUT)
    assert set(pins) == {"c2p", "pad"}
    assert pins["pad"]["related_power_pin"] == "iovdd" and pins["c2p"]["related_power_pin"] == "vdd"
    assert plain(pins["pad"]["direction"]) == "output"
    timing = pins["pad"].get_groups("timing")[0]
    table = results[OUT]["arcs"]["c2p_pad"]
    assert_values(timing.get_groups("cell_rise")[0], rows(table, "delay_rise", 1e9))
    assert timing.get_groups("cell_rise")[0].get_array("values").shape == (3, 2)


def test_leakage_by_state_and_supply(tmp_path):
    library, results, _ = read_library(tmp_path, [INOUT])
    cell = library.get_groups("cell")[0]
    found = {(plain(group["when"]), plain(group["related_pg_pin"])): float(group["value"])
             for group in cell.get_groups("leakage_power")}
    expected = {}
    for state, watts in results[INOUT]["leakage"]:
        for supply in liberty.SUPPLIES:
            expected[(liberty.when_of(state), supply)] = watts[supply] * 1e12
    assert found.keys() == expected.keys() and len(cell.get_groups("leakage_power")) == len(expected)
    for key, value in expected.items():
        assert found[key] == pytest.approx(value, rel=1e-5, abs=0), key
    total = sum(sum(watts.values()) for _, watts in results[INOUT]["leakage"]) / len(results[INOUT]["leakage"])
    assert float(cell["cell_leakage_power"]) == pytest.approx(total * 1e12, rel=1e-5, abs=0)


def test_in_out_pad_in_the_library(tmp_path):
    library, results, _ = read_library(tmp_path, [INOUT])
    tables = results[INOUT]["arcs"]
    pins = pins_of(library, INOUT)
    assert set(pins) == {"c2p", "c2p_en", "pad", "p2c"}
    assert [plain(pins[pin]["direction"]) for pin in ("c2p", "c2p_en", "pad", "p2c")] == \
           ["input", "input", "inout", "output"]

    pad = pins["pad"]
    assert plain(pad["function"]) == "c2p" and plain(pad["three_state"]) == "!c2p_en"
    assert plain(pad["is_pad"]) == "true" and pad["related_power_pin"] == "iovdd"
    assert plain(pins["p2c"]["function"]) == "pad"
    # the pad pin's capacitance is that of the receiver, from the pad to p2c arc
    first = tables["pad_p2c"]["grid"][(tables["pad_p2c"]["slews"][0], tables["pad_p2c"]["loads"][0])]
    assert float(pad["rise_capacitance"]) == pytest.approx(first["input_capacitance_rise"] * 1e12, rel=1e-5, abs=0)
    assert float(pad["fall_capacitance"]) == pytest.approx(first["input_capacitance_fall"] * 1e12, rel=1e-5, abs=0)

    timings = {(plain(group["related_pin"]), plain(group["timing_type"])): group for group in pad.get_groups("timing")}
    assert set(timings) == {("c2p", "combinational"), ("c2p_en", "three_state_enable"),
                            ("c2p_en", "three_state_disable")}
    senses = {key: plain(group["timing_sense"]) for key, group in timings.items()}
    assert senses == {("c2p", "combinational"): "positive_unate", ("c2p_en", "three_state_enable"): "positive_unate",
                      ("c2p_en", "three_state_disable"): "negative_unate"}
    kinds = {"cell_rise": "delay_rise", "rise_transition": "transition_rise", "cell_fall": "delay_fall",
             "fall_transition": "transition_fall"}
    # every arc, the disable too, holds four tables
    for (_, timing_type), group in timings.items():
        arc = {"combinational": "c2p_pad", "three_state_enable": "enable", "three_state_disable": "disable"}[timing_type]
        for kind, figure in kinds.items():
            assert len(group.get_groups(kind)) == 1, (arc, kind)
            assert_values(group.get_groups(kind)[0], rows(tables[arc], figure, 1e9))

    # pad to p2c
    (receive,) = pins["p2c"].get_groups("timing")
    assert plain(receive["related_pin"]) == "pad" and plain(receive["timing_type"]) == "combinational"
    assert_values(receive.get_groups("cell_fall")[0], rows(tables["pad_p2c"], "delay_fall", 1e9))


def test_enable_power_is_the_mean_of_the_enable_and_the_release(tmp_path):
    library, results, _ = read_library(tmp_path, [INOUT])
    tables = results[INOUT]["arcs"]
    pad = pins_of(library, INOUT)["pad"]
    groups = {(plain(group["related_pin"]), plain(group["related_pg_pin"])): group
              for group in pad.get_groups("internal_power")}
    # the disable arc has no power of its own, so c2p_en has one group a supply
    assert len(pad.get_groups("internal_power")) == 4
    assert set(groups) == {(pin, supply) for pin in ("c2p", "c2p_en") for supply in ("vdd", "iovdd")}

    enable = tables["enable"]
    for supply in liberty.SUPPLIES:
        group = groups[("c2p_en", supply)]
        for kind, edge, release in (("rise_power", "rise", "release_low"), ("fall_power", "fall", "release_high")):
            mean = [[(a + b) / 2 for a, b in zip(one, two)] for one, two in
                    zip(rows(enable, f"energy_{supply}_{edge}", 1e12), rows(enable, f"energy_{supply}_{release}", 1e12))]
            assert_values(group.get_groups(kind)[0], mean)
        assert_values(groups[("c2p", supply)].get_groups("rise_power")[0],
                      rows(tables["c2p_pad"], f"energy_{supply}_rise", 1e12))


# the three-state disable against a hand calculation

PULL_UP_OHMS, PULL_DOWN_OHMS = 500.0, 10.0
# the enable switches open at a quarter of vdd, a quarter of the full ramp after c2p_en's 50% crossing
ENABLE_OFF = 0.3

TRI_STATE = f"""\
.subckt testtri {INOUT_PORTS}
rup iovdd up {PULL_UP_OHMS:g}
supdata up upper c2p vss data
supenable upper pad c2p_en vss enable
sdownenable pad lower c2p_en vss enable
sdowndata lower down vdd c2p data
rdown down iovss {PULL_DOWN_OHMS:g}
rp2c p2c vss 1k
.model enable sw vt={ENABLE_OFF:g} vh=0 ron=1m roff=1e12
.model data sw vt=0.6 vh=0 ron=1m roff=1e12
.ends testtri
"""


def released_delay(start, middle, swing, off, ohms, farads):
    """Switch turn-off plus the time the RC takes to move the pad by RELEASE_SHARE of the swing."""
    away = abs(start - middle)
    return off + ohms * farads * math.log(away / (away - liberty.RELEASE_SHARE * swing))


def released_transition(start, middle, swing, ohms, farads):
    """10 to 90% of the swing at the RC's slope where the pad has moved by RELEASE_SHARE of the swing."""
    left = abs(start - middle) - liberty.RELEASE_SHARE * swing
    return 0.8 * swing * ohms * farads / left


@pytest.mark.parametrize("slew, load", [(0.8, 1.0), (0.1, 5.0)])
def test_disable_delay_against_a_hand_calculation(tmp_path, slew, load):
    """An ideal three-state driver, 500 ohm up and 10 ohm down, released into the termination and the load.

    The pad starts from the divider of the driver and PULL_OHMS to iovdd/2. The two edges differ by 9 to 12%, so
    a swapped edge fails as well as a factor of two in R or C.
    """
    corner = kit.corner(TYP)
    assert corner.vdd == 1.2 and corner.iovdd == 3.3
    path = tmp_path / "testtri.spi"
    path.write_text(TRI_STATE)
    cell = dataclasses.replace(liberty.cell_of(INOUT), name="testtri")
    header = f".include {path}\n{spice.OPTIONS}"
    figures = liberty.measure_point((cell, cell.arc("disable"), corner, slew, load, tmp_path / "point"), header)

    middle, swing = corner.iovdd / 2, corner.iovdd
    high = corner.iovdd - middle * PULL_UP_OHMS / (PULL_UP_OHMS + liberty.PULL_OHMS)
    low = middle * PULL_DOWN_OHMS / (PULL_DOWN_OHMS + liberty.PULL_OHMS)
    off = (0.5 - ENABLE_OFF / corner.vdd) * slew * 1e-9 / 0.8
    falling = released_delay(high, middle, swing, off, liberty.PULL_OHMS, load * 1e-12)
    rising = released_delay(low, middle, swing, off, liberty.PULL_OHMS, load * 1e-12)
    assert falling / rising > 1.08

    # 1 to Z is a fall and 0 to Z a rise
    assert figures["delay_fall"] == pytest.approx(falling, rel=0.005, abs=0), \
        f"1 to Z: {figures['delay_fall'] * 1e12:.2f} ps, hand {falling * 1e12:.2f} ps"
    assert figures["delay_rise"] == pytest.approx(rising, rel=0.005, abs=0), \
        f"0 to Z: {figures['delay_rise'] * 1e12:.2f} ps, hand {rising * 1e12:.2f} ps"

    falling = released_transition(high, middle, swing, liberty.PULL_OHMS, load * 1e-12)
    rising = released_transition(low, middle, swing, liberty.PULL_OHMS, load * 1e-12)
    assert falling / rising > 1.1
    assert figures["transition_fall"] == pytest.approx(falling, rel=0.005, abs=0), \
        f"1 to Z: {figures['transition_fall'] * 1e12:.2f} ps, hand {falling * 1e12:.2f} ps"
    assert figures["transition_rise"] == pytest.approx(rising, rel=0.005, abs=0), \
        f"0 to Z: {figures['transition_rise'] * 1e12:.2f} ps, hand {rising * 1e12:.2f} ps"


def test_pad_that_is_never_released_is_a_failed_run(tmp_path):
    """With enable switches that c2p_en cannot open, the pad never moves and the measure fails."""
    corner = kit.corner(TYP)
    path = tmp_path / "testtri.spi"
    path.write_text(TRI_STATE.replace(f"vt={ENABLE_OFF:g}", "vt=-1"))
    cell = dataclasses.replace(liberty.cell_of(INOUT), name="testtri")
    header = f".include {path}\n{spice.OPTIONS}"
    with pytest.raises(spice.RunError):
        liberty.measure_point((cell, cell.arc("disable"), corner, 0.8, 1.0, tmp_path / "point"), header)


# one transistor run against hand figures

def loaded_run(folder, name, arc):
    """(figures, C V^2) of one run at 0.1 ns into 20 pF at the typical corner, whose rising pad must draw between
    1.0 and 1.3 times C V^2 from iovdd."""
    corner = kit.corner(TYP)
    kit.write_netlist()
    cell = liberty.cell_of(name)
    load = 20.0
    figures = liberty.measure_point((cell, cell.arc(arc), corner, 0.1, load, folder))
    switched = load * 1e-12 * corner.iovdd ** 2
    drawn = figures["energy_iovdd_rise"] + switched
    assert 1.0 < drawn / switched < 1.3, f"iovdd gave {drawn * 1e12:.4g} pJ against C V^2 = {switched * 1e12:.4g} pJ"
    return figures, switched


def test_rising_pad_draws_the_load_charge_from_iovdd(tmp_path):
    """At 20 pF the iovdd charge of a rising edge is C iovdd plus a little crowbar current."""
    figures, _ = loaded_run(tmp_path / "point", OUT, "c2p_pad")

    # delay against the slope of a 16 mA pad: 20 pF over half of 3.3 V at about 16 mA is near 2 ns
    assert 1e-9 < figures["delay_rise"] < 6e-9
    assert figures["cross10_rise"] < figures["cross50_rise"] < figures["cross90_rise"]
    assert figures["cross10_fall"] > figures["cross50_fall"] > figures["cross90_fall"]
    assert figures["transition_rise"] == pytest.approx(figures["cross90_rise"] - figures["cross10_rise"], rel=1e-9, abs=0)
    assert math.isclose(figures["input_capacitance_rise"], figures["input_capacitance_fall"], rel_tol=0.2)


def test_enabling_high_draws_the_load_charge_and_releasing_draws_little(tmp_path):
    """At 20 pF an enable to 1 takes C iovdd from iovdd like a rising edge, an enable to 0 takes little from it,
    and a release moves no load charge. A swapped enable edge or a missing C V^2 would miss by far more."""
    figures, switched = loaded_run(tmp_path / "point", INOUT, "enable")
    for event in ("fall", "release_high", "release_low"):
        assert abs(figures[f"energy_iovdd_{event}"]) < 0.1 * switched, event

    # an enable and a data edge reach the pad through the same output stage, so they agree within a quarter
    edge, _ = loaded_run(tmp_path / "edge", INOUT, "c2p_pad")
    for name in ("delay_rise", "delay_fall", "transition_rise", "transition_fall"):
        assert figures[name] == pytest.approx(edge[name], rel=0.25, abs=0), name


def test_unsettled_output_is_a_failed_run(tmp_path):
    corner = kit.corner(TYP)
    kit.write_netlist()
    cell = liberty.cell_of(OUT)
    short = dataclasses.replace(cell.arc("c2p_pad"), drive_ohms=1.0)
    with pytest.raises(spice.RunError, match="settled"):
        liberty.measure_point((cell, short, corner, 0.1, 20.0, tmp_path / "point"))


def test_point_whose_deck_drops_its_load_fails(tmp_path, monkeypatch):
    """Without its value the load line is only a warning to ngspice, and every point once ran unloaded."""
    decks = tmp_path / "decks"
    shutil.copytree(spice.DECKS, decks)
    template = decks / "edge_pair.sp"
    template.write_text(template.read_text().replace("cload $output 0 $load", "cload $output 0"))
    monkeypatch.setattr(spice, "DECKS", decks)
    kit.write_netlist()
    cell = liberty.cell_of(IN)
    job = (cell, cell.arc("pad_p2c"), kit.corner(TYP), 0.5, 0.01, tmp_path / "point")
    with pytest.raises(spice.RunError, match="ignored a line.*cload p2c 0"):
        liberty.measure_point(job)
    assert not (tmp_path / "point" / liberty.RESULTS).exists()
