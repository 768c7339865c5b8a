"""DC chords of a quiet output pad, from the held rail to the receiver's thresholds and to a glitch's depth."""

import pytest

from opxtalk import kit
from opxtalk.pads import characteristic, receiver

CORNER = "typ_1p2V_3p3V_25C"
CELLS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA")
GLITCH = 0.4

# thresholds of the input pad from the committed receiver model
INPUT = next(one for one in receiver.read(receiver.path_of(CORNER, kit.ROOT / "models"))
             if one.cell == "sg13g2_IOPadIn")
V_IL, V_IH = INPUT.v_il_v, INPUT.v_ih_v


@pytest.fixture(scope="module")
def curves(tmp_path_factory):
    if not kit.NETLIST.is_file():
        kit.write_netlist()
    root, corner = tmp_path_factory.mktemp("hold_chord"), kit.corner(CORNER)
    return {cell: characteristic.sweep(cell, corner, root) for cell in CELLS}


@pytest.mark.parametrize("cell", CELLS)
def test_held_high_chord_to_v_ih_is_far_above_glitch_depth(cell, curves):
    curve = curves[cell]["high"]
    to_threshold = characteristic.r_hold(curve, curve.iovdd - V_IH)
    at_depth = characteristic.r_hold(curve, GLITCH)
    print(f"{cell} held high: {to_threshold:.1f} ohm to V_IH, {at_depth:.1f} ohm at {GLITCH} V depth, "
          f"ratio {to_threshold / at_depth:.2f}")
    assert to_threshold >= 1.5 * at_depth, (
        f"{cell} held high: chord to V_IH {to_threshold:.1f} ohm, at {GLITCH} V depth {at_depth:.1f} ohm, "
        f"ratio {to_threshold / at_depth:.2f} (at least 1.5 expected)")


@pytest.mark.parametrize("cell", CELLS)
def test_held_low_chord_to_v_il_matches_glitch_depth(cell, curves):
    curve = curves[cell]["low"]
    to_threshold = characteristic.r_hold(curve, V_IL)
    at_depth = characteristic.r_hold(curve, GLITCH)
    print(f"{cell} held low: {to_threshold:.1f} ohm to V_IL, {at_depth:.1f} ohm at {GLITCH} V depth, "
          f"ratio {to_threshold / at_depth:.2f}")
    assert abs(to_threshold - at_depth) <= 0.3 * min(to_threshold, at_depth), (
        f"{cell} held low: chord to V_IL {to_threshold:.1f} ohm, at {GLITCH} V depth {at_depth:.1f} ohm, "
        f"ratio {to_threshold / at_depth:.2f} (within 30% expected)")
