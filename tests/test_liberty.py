import json
import math

import pytest

from opxtalk import kit, liberty, spice

TYP = "typ_1p2V_3p3V_25C"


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


# results on disk

def test_load_refuses_garbled_and_incomplete_results(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    with pytest.raises(liberty.CharacterisationError):
        liberty.load(garbled)

    holed = tmp_path / "holed.json"
    holed.write_text(json.dumps({"cell": "sg13g2_IOPadIn", "slews": [0.1, 0.2], "loads": [0.001],
                                 "grid": [[0.1, 0.001, {}]], "checked": [], "leakage": {}}))
    with pytest.raises(liberty.CharacterisationError, match="no run"):
        liberty.load(holed)


def test_decks_start_the_transient_once():
    corner = kit.corner(TYP)
    for arc in liberty.ARCS.values():
        deck, _, _, _ = liberty.point_deck(arc, corner, arc.slews[0], arc.loads[0])
        lines = [line.strip().lower() for line in deck.splitlines()]
        assert not [line for line in lines if line.startswith(".tran") or line == "run"]
        assert len([line for line in lines if line.startswith("tran ")]) == 1
        assert "set num_threads=1" in lines and any(line.startswith("stop after ") for line in lines)


def test_unknown_cell_is_refused():
    with pytest.raises(liberty.CharacterisationError):
        liberty.arc_of("sg13g2_IOPadOut4mA")


def fake_result(arc):
    figures = {}
    for edge in liberty.EDGES:
        figures |= {f"delay_{edge}": 1e-9, f"transition_{edge}": 0.5e-9, f"input_capacitance_{edge}": 40e-15,
                    f"cross10_{edge}": 0.8e-9, f"cross50_{edge}": 1e-9, f"cross90_{edge}": 1.3e-9}
        figures |= {f"energy_{supply}_{edge}": 1e-12 for supply in liberty.SUPPLIES}
    slews, loads = list(arc.slews[:3]), list(arc.loads[:2])
    grid = {(s, l): dict(figures, delay_rise=s * 1e-9 + l * 1e-10) for s in slews for l in loads}
    checked = {((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2): {"missed": [], "figures": figures}
               for i in range(len(slews) - 1) for j in range(len(loads) - 1)}
    return {"slews": slews, "loads": loads, "grid": grid, "checked": checked,
            "leakage": {0: {"vdd": 1e-10, "iovdd": 2e-10}, 1: {"vdd": 3e-10, "iovdd": 4e-10}}}


def test_worst_centre_is_picked_in_either_order():
    arc = liberty.arc_of("sg13g2_IOPadOut16mA")
    result = fake_result(arc)
    slews, loads, grid = result["slews"], result["loads"], result["grid"]
    centres = sorted(result["checked"])
    exact = {}
    for i, point in enumerate(centres):
        exact[point] = {name: sum(grid[(s, l)][name] for s in slews[i:i + 2] for l in loads) / 4 for name in liberty.TIMED}

    for first, second in ((1.01, 1.03), (1.03, 1.01)):
        for point, factor in zip(centres, (first, second)):
            result["checked"][point]["figures"] = dict(exact[point], delay_rise=exact[point]["delay_rise"] * factor)
        share, figure, slew, load = liberty.worst_centre(result)
        worst = centres[0] if first > second else centres[1]
        assert figure == "delay_rise" and (slew, load) == worst
        assert share == pytest.approx(0.03 / 1.03 * 100 / liberty.ARC_PCT, rel=1e-6)


def test_merge_leaves_out_a_cell_that_still_misses(tmp_path):
    corner = kit.corner(TYP)
    arc = liberty.arc_of("sg13g2_IOPadOut16mA")
    result = fake_result(arc)
    last = max(result["checked"])
    result["checked"][last]["missed"] = ["delay_fall"]
    liberty.save(arc.cell, corner, result, tmp_path)
    with pytest.raises(liberty.CharacterisationError, match="delay_fall"):
        liberty.merge(corner, [arc.cell], tmp_path, tmp_path / "lib", "opxtalk merge")

    del result["checked"][last]
    with pytest.raises(liberty.CharacterisationError, match="never simulated"):
        liberty.unresolved(result)


def test_written_library_reads_back(tmp_path):
    from liberty.parser import parse_liberty

    corner = kit.corner(TYP)
    arc = liberty.arc_of("sg13g2_IOPadOut16mA")
    result = fake_result(arc)
    liberty.save(arc.cell, corner, result, tmp_path)
    path = liberty.merge(corner, [arc.cell], tmp_path, tmp_path / "lib", "opxtalk merge")
    text = path.read_text()
    assert text.startswith("/* written by `opxtalk merge`")

    library = parse_liberty(text)
    assert float(library["nom_voltage"]) == corner.vdd
    maps = {str(name): float(volts) for name, volts in library.get_attributes("voltage_map")}
    assert maps == {"vdd": corner.vdd, "vss": 0, "iovdd": corner.iovdd, "iovss": 0}
    cell = library.get_groups("cell")[0]
    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    assert set(pins) == {"c2p", "pad"}
    assert pins["pad"]["related_power_pin"] == "iovdd"
    timing = pins["pad"].get_groups("timing")[0]
    rise = timing.get_groups("cell_rise")[0]
    values = rise.get_array("values")
    assert values.shape == (3, 2)
    assert values[2][1] == pytest.approx((result["slews"][2] + result["loads"][1] * 0.1))


def test_crossings_record_every_grid_point(tmp_path):
    corner = kit.corner(TYP)
    arc = liberty.arc_of("sg13g2_IOPadIn")
    result = fake_result(arc)
    path = liberty.write_crossings(arc.cell, corner, result, tmp_path / "x.csv")
    rows = path.read_text().strip().split("\n")
    assert len(rows) == 1 + 2 * len(result["grid"])
    assert rows[1].split(",")[5:] == ["0.800000", "1.000000", "1.300000"]


# one transistor run against hand figures

def test_rising_pad_draws_the_load_charge_from_iovdd(tmp_path):
    """At 20 pF the iovdd charge of a rising edge is C iovdd plus a little crowbar current."""
    corner = kit.corner(TYP)
    kit.write_netlist()
    arc = liberty.arc_of("sg13g2_IOPadOut16mA")
    load = 20.0
    figures = liberty.measure_point((arc, corner, 0.1, load, tmp_path / "point"))
    switched = load * 1e-12 * corner.iovdd ** 2
    drawn = figures["energy_iovdd_rise"] + switched
    assert 1.0 < drawn / switched < 1.3, f"iovdd gave {drawn * 1e12:.4g} pJ against C V^2 = {switched * 1e12:.4g} pJ"

    # delay against the slope of a 16 mA pad: 20 pF over half of 3.3 V at about 16 mA is near 2 ns
    assert 1e-9 < figures["delay_rise"] < 6e-9
    assert figures["cross10_rise"] < figures["cross50_rise"] < figures["cross90_rise"]
    assert figures["cross10_fall"] > figures["cross50_fall"] > figures["cross90_fall"]
    assert figures["transition_rise"] == pytest.approx(figures["cross90_rise"] - figures["cross10_rise"], rel=1e-9, abs=0)
    assert math.isclose(figures["input_capacitance_rise"], figures["input_capacitance_fall"], rel_tol=0.2)


def test_unsettled_output_is_a_failed_run(tmp_path):
    corner = kit.corner(TYP)
    kit.write_netlist()
    arc = liberty.arc_of("sg13g2_IOPadOut16mA")
    short = liberty.Arc(**{**arc.__dict__, "drive_ohms": 1.0})
    with pytest.raises(spice.RunError, match="settled"):
        liberty.measure_point((short, corner, 0.1, 20.0, tmp_path / "point"))
