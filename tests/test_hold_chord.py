"""DC chords of a quiet output pad, from the held rail to the receiver's thresholds and to a glitch's depth."""

import pytest

from opxtalk import kit, spice

CORNER = "typ_1p2V_3p3V_25C"
CELLS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA")
V_IL = 0.580
V_IH = 0.600
GLITCH = 0.4
STEP = 0.01


def sweep(cell, state, folder):
    """{point: (pad voltage, current into the pad pin)} of the pad held at one state."""
    corner = kit.corner(CORNER)
    level = corner.vdd if state == "high" else 0.0
    points = {"depth_low": GLITCH, "v_il": V_IL, "v_ih": V_IH, "depth_high": corner.iovdd - GLITCH}
    measures = [f"meas dc i_{name} find i(vpad) at={volts:.6g}" for name, volts in points.items()]

    # meas refuses the sweep's own end points, so the rails are read as vector elements
    measures += ["let last = length(v(pad)) - 1",
                 "let i_rail_low = vpad#branch[0]", "let v_rail_low = v(pad)[0]",
                 "let i_rail_high = vpad#branch[last]", "let v_rail_high = v(pad)[last]"]
    measures += [f"print {name}" for name in ("i_rail_low", "v_rail_low", "i_rail_high", "v_rail_high")]

    deck = spice.render("hold_dc.sp", title=f"DC hold of {cell}, c2p {state}, {corner.name}",
                        header=spice.header(corner), vdd=f"{corner.vdd:g}", iovdd=f"{corner.iovdd:g}",
                        level=f"{level:g}", cell=cell, step=f"{STEP:g}", measures="\n".join(measures))
    names = [f"i_{name}" for name in points] + ["i_rail_low", "v_rail_low", "i_rail_high", "v_rail_high"]
    values = spice.run(folder, deck, names)

    assert abs(values["v_rail_low"]) < 1e-6, f"{folder}: the sweep starts at {values['v_rail_low']} V"
    assert abs(values["v_rail_high"] - corner.iovdd) < 1e-6, f"{folder}: the sweep ends at {values['v_rail_high']} V"
    points |= {"rail_low": 0.0, "rail_high": corner.iovdd}

    # i(vpad) flows out of the pad pin into the forcing source
    return {name: (volts, -values[f"i_{name}"]) for name, volts in points.items()}


def chord(curve, start, end):
    """Voltage difference over current difference between two points of a curve, in ohm."""
    (v_start, i_start), (v_end, i_end) = curve[start], curve[end]
    return (v_end - v_start) / (i_end - i_start)


@pytest.fixture(scope="module")
def curves(tmp_path_factory):
    if not kit.NETLIST.is_file():
        kit.write_netlist()
    root, found = tmp_path_factory.mktemp("hold_dc"), {}

    def curve(cell, state):
        if (cell, state) not in found:
            found[cell, state] = sweep(cell, state, root / f"{cell}_{state}")
        return found[cell, state]

    return curve


@pytest.mark.parametrize("cell", CELLS)
def test_held_high_chord_to_v_ih_is_far_above_glitch_depth(cell, curves):
    curve = curves(cell, "high")
    to_threshold = chord(curve, "rail_high", "v_ih")
    at_depth = chord(curve, "rail_high", "depth_high")
    print(f"{cell} held high: {to_threshold:.1f} ohm to V_IH, {at_depth:.1f} ohm at {GLITCH} V depth, "
          f"ratio {to_threshold / at_depth:.2f}")
    assert to_threshold >= 1.5 * at_depth, (
        f"{cell} held high: chord to V_IH {to_threshold:.1f} ohm, at {GLITCH} V depth {at_depth:.1f} ohm, "
        f"ratio {to_threshold / at_depth:.2f} (at least 1.5 expected)")


@pytest.mark.parametrize("cell", CELLS)
def test_held_low_chord_to_v_il_matches_glitch_depth(cell, curves):
    curve = curves(cell, "low")
    to_threshold = chord(curve, "rail_low", "v_il")
    at_depth = chord(curve, "rail_low", "depth_low")
    print(f"{cell} held low: {to_threshold:.1f} ohm to V_IL, {at_depth:.1f} ohm at {GLITCH} V depth, "
          f"ratio {to_threshold / at_depth:.2f}")
    assert abs(to_threshold - at_depth) <= 0.3 * min(to_threshold, at_depth), (
        f"{cell} held low: chord to V_IL {to_threshold:.1f} ohm, at {GLITCH} V depth {at_depth:.1f} ohm, "
        f"ratio {to_threshold / at_depth:.2f} (within 30% expected)")
