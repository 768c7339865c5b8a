"""The AC small-signal pin capacitance, averaged over the swing, against hand figures and against the Liberty."""

import dataclasses
import math

import pytest

from opxtalk import kit, liberty, spice
from opxtalk.pads import capacitance

TYP = "typ_1p2V_3p3V_25C"
CELL = "sg13g2_IOPadIn"
INOUT = "sg13g2_IOPadInOut16mA"


# Every comparison of farads passes abs=0: pytest.approx's default absolute tolerance of 1e-12 would take any two
# capacitances of a few hundred fF as equal.

# averaging on synthetic data

def test_constant_capacitance_is_its_own_average():
    assert capacitance.average([0, 0.4, 1.1, 3.3], [80e-15] * 4) == pytest.approx(80e-15, rel=1e-12, abs=0)


def test_linear_capacitance_averages_to_its_midpoint_value():
    """C = 100 fF + 10 fF/V over 0 to 3.3 V, on uneven levels: the hand mean is 100 + 10 * 1.65 = 116.5 fF."""
    biases = [0, 0.2, 0.25, 1.0, 2.7, 3.3]
    values = [100e-15 + 10e-15 * v for v in biases]
    assert capacitance.average(biases, values) == pytest.approx(116.5e-15, rel=1e-12, abs=0)


def test_average_is_over_the_levels_span():
    """Between 1 and 2 V the same line has the mean 100 + 10 * 1.5 = 115 fF."""
    assert capacitance.average([1, 1.5, 2], [110e-15, 115e-15, 120e-15]) == pytest.approx(115e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("biases", [[0, 2, 1, 3], [0, 1, 1, 2], [3, 2, 1, 0], [0, math.nan, 2, 3]])
def test_levels_that_are_not_strictly_increasing_are_refused(biases):
    with pytest.raises(capacitance.CapacitanceError):
        capacitance.average(biases, [100e-15] * 4)


@pytest.mark.parametrize("bad", [-1e-18, -100e-15, math.nan, math.inf])
def test_negative_or_non_finite_capacitance_is_refused(bad):
    with pytest.raises(capacitance.CapacitanceError, match="negative or not a number"):
        capacitance.average([0, 1, 2], [100e-15, bad, 100e-15])


@pytest.mark.parametrize("biases, values", [([1.0], [100e-15]), ([], []), ([0, 1], [100e-15])])
def test_single_point_empty_or_unmatched_lists_are_refused(biases, values):
    with pytest.raises(capacitance.CapacitanceError):
        capacitance.average(biases, values)


def test_levels_cover_the_swing_at_no_more_than_the_step():
    found = capacitance.levels(3.3, 2e-3)
    assert found[0] == 0 and found[-1] == pytest.approx(3.3, abs=1e-15) and len(found) == 1651
    steps = [b - a for a, b in zip(found, found[1:])]
    assert min(steps) > 0 and max(steps) <= 2e-3 * (1 + 1e-9)
    assert len(capacitance.levels(3.6, 0.7)) == 7
    for swing, step in ((0, 1e-3), (3.3, 0), (3.3, -1e-3), (math.nan, 1e-3)):
        with pytest.raises(capacitance.CapacitanceError):
            capacitance.levels(swing, step)


# the ngspice measurement on known capacitors

def capacitor_cell(tmp_path, body, like=CELL):
    """A cell like the given pad on a test subcircuit, and a header that includes only that subcircuit.

    The resistor gives the output, loaded by the deck, a DC path.
    """
    cell = dataclasses.replace(liberty.cell_of(like), name="testcap")
    path = tmp_path / "testcap.spi"
    path.write_text(f".subckt testcap {cell.ports}\n{body}\nrout p2c vss 1k\n.ends testcap\n")
    return cell, f".include {path}"


def test_plain_capacitor_is_measured_within_half_a_percent(tmp_path):
    """60 fF to iovss and 40 fF to iovdd: 100 fF at every level, since every held supply is an AC ground.

    A missing 2 pi, a wrong sign (which is refused as negative) or a supply left to swing would miss by far more.
    """
    cell, header = capacitor_cell(tmp_path, "c1 pad iovss 60f\nc2 pad iovdd 40f")
    result = capacitance.measure(cell, kit.corner(TYP), tmp_path / "run", step=0.1, header=header)
    assert len(result["levels"]) == 34 and result["levels"][-1] == pytest.approx(3.3)
    for volts, farads in zip(result["levels"], result["capacitances"]):
        assert farads == pytest.approx(100e-15, rel=0.005, abs=0), f"{farads * 1e15:.4g} fF at {volts:g} V"
    assert result["average"] == pytest.approx(100e-15, rel=0.005, abs=0)


def test_negative_capacitance_from_ngspice_is_an_error(tmp_path):
    cell, header = capacitor_cell(tmp_path, "c1 pad iovss -100f")
    with pytest.raises(capacitance.CapacitanceError, match="negative"):
        capacitance.measure(cell, kit.corner(TYP), tmp_path / "run", step=0.5, header=header)


def test_missing_result_is_an_error(tmp_path, monkeypatch):
    """A deck that loses its last echo leaves a level without a result, which spice.run refuses."""
    cell, header = capacitor_cell(tmp_path, "c1 pad iovss 100f")
    whole = capacitance.deck

    def short(*args, **kwargs):
        text, names = whole(*args, **kwargs)
        last = f'echo "{names[-1]} = ${names[-1]}"'
        assert last in text
        return text.replace(last, ""), names

    monkeypatch.setattr(capacitance, "deck", short)
    with pytest.raises(spice.RunError, match="no result for c_7"):
        capacitance.measure(cell, kit.corner(TYP), tmp_path / "run", step=0.5, header=header)


def test_in_out_pad_holds_its_driver_off(tmp_path):
    """A cell with the in/out pads' ports whose pad sees 200 fF more with c2p_en high and 400 fF more with c2p high.

    Both pins are pulled up inside the cell, so a pin that the deck does not hold low adds its share.
    """
    body = "\n".join(["c1 pad iovss c='100f + (200f * v(c2p_en, vss) + 400f * v(c2p, vss)) / v(vdd, vss)'",
                      "renable c2p_en vdd 1meg", "rdata c2p vdd 1meg"])
    cell, header = capacitor_cell(tmp_path, body, like=INOUT)
    assert cell.ports == "vss vdd iovss iovdd p2c c2p c2p_en pad"
    result = capacitance.measure(cell, kit.corner(TYP), tmp_path / "run", step=0.5, header=header)
    for volts, farads in zip(result["levels"], result["capacitances"]):
        assert farads == pytest.approx(100e-15, rel=0.005, abs=0), f"{farads * 1e15:.4g} fF at {volts:g} V"


def test_decks_hold_the_pins_of_the_pad_to_p2c_arc(tmp_path):
    corner = kit.corner(TYP)
    for name in liberty.CELLS:
        cell = liberty.cell_of(name)
        if name == CELL or "InOut" in name:
            text, names = capacitance.deck(cell, corner, [0.0, 1.0, 2.0])
            sources = sorted(line for line in text.splitlines() if line.lower().startswith("v"))
            held = ["vc2p c2p 0 0", "vc2p_en c2p_en 0 0"] if "InOut" in name else []
            assert sources == sorted(held + ["vin pad 0 dc 0 ac 1", f"viovdd iovdd 0 {corner.iovdd:g}",
                                             "viovss iovss 0 0", f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]), name
            assert f"xdut {cell.ports} {name}" in text and names == ["c_0", "c_1", "c_2"]
        else:
            with pytest.raises(liberty.CharacterisationError, match="no arc pad_p2c"):
                capacitance.measure(name, corner, tmp_path / name)


# the real check: the Liberty's pad pin capacitance against the AC average, at every corner

PADS = [CELL] + [name for name in liberty.CELLS if "InOut" in name]

# The input stage's peak near its switching point stands 1.5 times over the input pad's average. An in/out pad adds
# its idle driver's junctions, which lowered the ratio to 1.91, 1.65 and 1.48 for 4, 16 and 30 mA at the typical
# corner.
PEAK_OVER_AVERAGE = {name: 1.5 if name == CELL else 1.25 for name in PADS}

# An in/out pad takes about 100 s a run at the 2 mV step, against 4 s for the input pad, so its levels are 10 mV
# apart. At the typical corner that moved the average of each in/out pad by at most 0.06% and left the peak ratios
# above as they were.
STEPS = {name: capacitance.STEP if name == CELL else 10e-3 for name in PADS}


def liberty_pin_capacitance(corner, name):
    """(capacitance, rise, fall) of pin pad of the named cell in lib/opxtalk_CORNER.lib, in farads."""
    from liberty.parser import parse_liberty

    library = parse_liberty((kit.ROOT / "lib" / f"opxtalk_{corner.name}.lib").read_text())
    assert [list(unit) for unit in library.get_attributes("capacitive_load_unit")] == [[1, "pf"]]
    cells = {str(cell.args[0]).strip('"'): cell for cell in library.get_groups("cell")}
    if name not in cells:
        pytest.fail(f"lib/opxtalk_{corner.name}.lib has no {name}")
    pins = {str(pin.args[0]).strip('"'): pin for pin in cells[name].get_groups("pin")}
    pad = pins["pad"]
    return tuple(float(pad[key]) * 1e-12 for key in ("capacitance", "rise_capacitance", "fall_capacitance"))


@pytest.mark.parametrize("name", [corner.name for corner in kit.corners()])
@pytest.mark.parametrize("cell", PADS)
def test_pad_pin_capacitance_matches_the_ac_average(tmp_path, cell, name):
    corner = kit.corner(name)
    # the Liberty is read first, so that a library without the cell fails before the run
    pin, rise, fall = liberty_pin_capacitance(corner, cell)
    assert pin == pytest.approx((rise + fall) / 2, rel=1e-5, abs=0)

    kit.write_netlist()
    result = capacitance.measure(cell, corner, tmp_path / "ac", step=STEPS[cell])

    # the bias levels reach the input stage: C peaks at its switching point, near 0.59 V at the typical corner
    levels, values = result["levels"], result["capacitances"]
    peak = max(range(len(values)), key=values.__getitem__)
    assert 0.5 < levels[peak] < 0.7 and values[peak] > PEAK_OVER_AVERAGE[cell] * result["average"], \
        f"peak {values[peak] * 1e15:.4g} fF at {levels[peak]:g} V, average {result['average'] * 1e15:.4g} fF"

    error = result["average"] / pin - 1
    assert abs(error) < 0.05, (f"{cell} pad at {name}: AC average {result['average'] * 1e15:.4g} fF, "
                               f"Liberty {pin * 1e15:.4g} fF, {error * 100:+.2f}%")
