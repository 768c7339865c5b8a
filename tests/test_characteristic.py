"""The pads' DC output characteristic, its chords and committed file, and the bridge check against ngspice."""

import math
import re

import pytest

from opxtalk.pads import characteristic as ch
from opxtalk import kit
from spoiled import spoiled

TYP = "typ_1p2V_3p3V_25C"
FAST = "fast_1p32V_3p6V_m40C"
OUT = "sg13g2_IOPadOut4mA"
INOUT = "sg13g2_IOPadInOut4mA"
IOVDD = 3.3


def pulled(depth):
    """A known pull-down: 1/200 S and 1 mA/V^2, so its chord at d is 1 / (1/200 + d/1000) ohm."""
    return depth / 200 + depth ** 2 / 1000


def chord_of_pulled(depth):
    return 1 / (1 / 200 + depth / 1000)


def synthetic(state="low", current=pulled, step=0.05, iovdd=IOVDD, cell=OUT, corner=TYP, changes=None):
    """A curve of current(depth) on an even grid; changes maps a point's index to the current it gets instead."""
    count = round(iovdd / step)
    depths = [iovdd * k / count for k in range(count + 1)]
    amps = [current(d) for d in depths]
    for at, value in (changes or {}).items():
        amps[at] = value
    volts = depths if state == "low" else [iovdd - d for d in depths]
    return ch.Curve(cell, corner, state, iovdd, volts, amps)


# chords of synthetic curves

@pytest.mark.parametrize("state", ch.STATES)
def test_chord_of_a_resistor_is_its_resistance_at_every_depth(state):
    curve = synthetic(state, lambda d: d / 100)
    for depth in (0.001, 0.05, 0.4, 0.42, 0.58, 1.65, 3.3):
        assert ch.r_hold(curve, depth) == pytest.approx(100, rel=1e-12)


@pytest.mark.parametrize("state", ch.STATES)
def test_chord_at_a_point_and_between_points(state):
    curve = synthetic(state)
    assert ch.r_hold(curve, 0.4) == pytest.approx(chord_of_pulled(0.4), rel=1e-12)

    # 0.42 V lies 40% of the way from the point at 0.40 V to the one at 0.45 V
    current = pulled(0.4) + 0.4 * (pulled(0.45) - pulled(0.4))
    assert ch.r_hold(curve, 0.42) == pytest.approx(0.42 / current, rel=1e-12)
    assert ch.r_hold(curve, 0.42) != pytest.approx(chord_of_pulled(0.42), rel=1e-6)


def test_held_low_and_held_high_read_alike():
    low, high = synthetic("low"), synthetic("high")
    assert low.volts[0] == 0 and high.volts[0] == IOVDD and high.volts[-1] == pytest.approx(0, abs=1e-12)
    for depth in (0.2, 0.4, 0.58, 2.7):
        assert ch.r_hold(high, depth) == pytest.approx(ch.r_hold(low, depth), rel=1e-12)


def test_chord_is_depth_over_current_and_not_the_slope():
    """Slope and chord of the pulled curve differ by 9.4% at 0.58 V; the chord must come out."""
    slope = 1 / (1 / 200 + 2 * 0.58 / 1000)
    assert ch.r_hold(synthetic(step=0.01), 0.58) == pytest.approx(chord_of_pulled(0.58), rel=1e-12)
    assert abs(slope / chord_of_pulled(0.58) - 1) > 0.09


def test_r_switch_is_the_chord_to_v_il():
    for state in ch.STATES:
        assert ch.r_switch(synthetic(state), 0.6) == pytest.approx(chord_of_pulled(0.6), rel=1e-12)
    assert ch.r_switch(synthetic(iovdd=3.6, corner=FAST), 0.65) == pytest.approx(chord_of_pulled(0.65), rel=1e-12)


@pytest.mark.parametrize("depth", [0, 0.0, -1e-9, -0.4, IOVDD + 1e-9, 4.0, math.nan, math.inf, -math.inf])
def test_depth_outside_the_swing_is_refused(depth):
    curve = synthetic()
    with pytest.raises(ch.CharacteristicError, match="depth"):
        ch.r_hold(curve, depth)


@pytest.mark.parametrize("depth", ["0.4", None, True, [0.4]])
def test_depth_that_is_no_number_is_refused(depth):
    with pytest.raises(ch.CharacteristicError, match="not a number"):
        ch.r_hold(synthetic(), depth)


def test_depths_just_inside_the_swing_are_read():
    curve = synthetic()
    assert ch.r_hold(curve, 1e-9) == pytest.approx(0.05 / pulled(0.05), rel=1e-6)
    assert ch.r_hold(curve, IOVDD) == pytest.approx(chord_of_pulled(IOVDD), rel=1e-12)


def test_curve_that_falls_is_refused_from_the_point_that_falls():
    """The current at 1.00 V (index 20) drops below the one at 0.95 V."""
    curve = synthetic(changes={20: pulled(0.95) * 0.999})
    assert ch.r_hold(curve, 0.95) == pytest.approx(chord_of_pulled(0.95), rel=1e-12)
    for depth in (0.95 + 1e-6, 1.0, 2.0, IOVDD):
        with pytest.raises(ch.CharacteristicError, match="does not increase"):
            ch.r_hold(curve, depth)
    with pytest.raises(ch.CharacteristicError, match="does not increase"):
        ch.r_switch(curve, 1.65)


def test_flat_curve_is_refused():
    curve = synthetic(changes={9: pulled(0.4)})
    assert ch.r_hold(curve, 0.4) > 0
    with pytest.raises(ch.CharacteristicError, match="does not increase"):
        ch.r_hold(curve, 0.45)


def test_curve_that_falls_beyond_v_il_still_gives_r_switch():
    curve = synthetic(changes={13: pulled(0.65) * 0.9})
    assert ch.r_switch(curve, 0.6) == pytest.approx(chord_of_pulled(0.6), rel=1e-12)


@pytest.mark.parametrize("value", [0.0, -1e-6, -1e-3])
def test_current_that_is_not_positive_off_the_rail_is_refused(value):
    curve = synthetic(changes={1: value})
    with pytest.raises(ch.CharacteristicError, match="not positive"):
        ch.r_hold(curve, 0.05)
    with pytest.raises(ch.CharacteristicError, match="not positive"):
        ch.r_hold(curve, 1.0)


def test_least_positive_current_off_the_rail_is_read():
    assert ch.r_hold(synthetic(changes={1: 1e-15}), 0.05) == pytest.approx(5e13, rel=1e-12)


def test_negative_leakage_at_the_rail_is_allowed_until_the_interpolation_goes_negative():
    """-1 mA at the rail and 1 mA at 50 mV: the interpolated current crosses zero at 25 mV.

    25 mV itself lies a rounding error past the zero on the synthetic grid, so the refused depths stop short of it.
    """
    curve = synthetic(current=lambda d: d / 25, changes={0: -1e-3, 1: 1e-3})
    assert ch.r_hold(curve, 0.05) == pytest.approx(50, rel=1e-12)
    assert ch.r_hold(curve, 0.0251) == pytest.approx(0.0251 / (-1e-3 + 0.0251 / 0.05 * 2e-3), rel=1e-9)
    for depth in (0.0249, 0.01):
        with pytest.raises(ch.CharacteristicError, match="not positive"):
            ch.r_hold(curve, depth)


def test_depth_volts_counts_from_the_held_rail():
    low, high = synthetic("low"), synthetic("high")
    assert ch.depth_volts(low, 0.4) == 0.4 and ch.depth_volts(high, 0.4) == pytest.approx(2.9, abs=1e-12)
    assert ch.depth_volts(low, 0) == 0 and ch.depth_volts(high, 0) == IOVDD
    assert ch.depth_volts(low, IOVDD) == IOVDD and ch.depth_volts(high, IOVDD) == 0
    for depth in (-1e-9, IOVDD + 1e-9, math.nan, "0.4"):
        with pytest.raises(ch.CharacteristicError):
            ch.depth_volts(high, depth)


@pytest.mark.parametrize("change, message", [
    (dict(volts=[0.01, 1.0, 3.3]), "not at the held rail"),
    (dict(state="high", volts=[0.0, 1.0, 3.3]), "not at the held rail"),
    (dict(volts=[0.0, 1.0, 3.2]), "not at the other rail"),
    (dict(volts=[0.0, 1.0, 1.0, 3.3], amps=[0, 1, 2, 3]), "does not move away"),
    (dict(volts=[0.0, 2.0, 1.0, 3.3], amps=[0, 1, 2, 3]), "does not move away"),
    (dict(amps=[0, 1]), "3 voltages and 2 currents"),
    (dict(amps=[0, math.nan, 2]), "not a number"),
    (dict(cell="sg13g2_IOPadIn"), "not a driver pad"),
    (dict(state="mid"), "state"),
    (dict(iovdd=0.0), "iovdd"),
])
def test_malformed_curve_is_refused(change, message):
    fields = dict(cell=OUT, corner=TYP, state="low", iovdd=IOVDD, volts=[0.0, 1.0, 3.3], amps=[0.0, 1e-3, 2e-3])
    with pytest.raises(ch.CharacteristicError, match=message):
        ch.Curve(**(fields | change))


def test_thinning_keeps_the_simulated_points_and_both_rails():
    fine = synthetic("high", step=0.01)
    coarse = ch.thin(fine)
    assert len(fine.volts) == 331 and len(coarse.volts) == 67
    assert coarse.volts[0] == IOVDD and coarse.volts[-1] == pytest.approx(0, abs=1e-12)
    assert set(coarse.amps) <= set(fine.amps) and coarse.amps[8] == fine.amps[40]
    with pytest.raises(ch.CharacteristicError, match="no point at 0.05 V"):
        ch.thin(synthetic(step=0.02))
    with pytest.raises(ch.CharacteristicError, match="whole number"):
        ch.thin(synthetic(iovdd=3.33, step=0.01))


# committed file

def round_trip_curves(corner=TYP, iovdd=IOVDD):
    return [synthetic(state, step=0.01, iovdd=iovdd, cell=cell, corner=corner) for cell in (OUT, INOUT)
            for state in ch.STATES]


def written(tmp_path):
    path = ch.write(round_trip_curves(), ch.path_of(TYP, tmp_path), "opxtalk drivers")
    return path, path.read_text().splitlines()


def test_file_round_trip_at_the_committed_pitch(tmp_path):
    path, lines = written(tmp_path)
    assert path.name == f"characteristics_{TYP}.csv"
    assert lines[0].startswith("# written by `opxtalk drivers`") and lines[1] == "cell,state,pad_v,drive_ma"
    assert len(lines) == 2 + 4 * 67
    found = ch.read(path, TYP)
    assert sorted(found) == sorted((cell, state) for cell in (OUT, INOUT) for state in ch.STATES)
    for curve in round_trip_curves():
        back, coarse = found[curve.cell, curve.state], ch.thin(curve)
        assert back.corner == TYP and back.iovdd == IOVDD and len(back.volts) == 67
        assert back.volts == pytest.approx(coarse.volts, abs=1e-12)
        assert back.amps == pytest.approx(coarse.amps, rel=1e-6, abs=1e-12)
        assert ch.r_hold(back, 0.4) == pytest.approx(chord_of_pulled(0.4), rel=1e-6)


def test_write_refuses_two_corners_a_repeated_curve_and_nothing(tmp_path):
    curves = round_trip_curves()
    with pytest.raises(ch.CharacteristicError, match="one corner"):
        ch.write(curves + [synthetic(iovdd=3.6, corner=FAST)], tmp_path / "mixed.csv", "test")
    with pytest.raises(ch.CharacteristicError, match="given twice"):
        ch.write(curves + curves[:1], tmp_path / "twice.csv", "test")
    with pytest.raises(ch.CharacteristicError, match="no curve"):
        ch.write([], tmp_path / "none.csv", "test")


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(ch.CharacteristicError, match="cannot read"):
        ch.read(ch.path_of(TYP, tmp_path))


@pytest.mark.parametrize("old, new, message", [
    ("cell,state,pad_v,drive_ma", "cell,state,pad_v", "columns"),
    ("cell,state,pad_v,drive_ma", "cell,state,drive_ma,pad_v", "columns"),
    ("0.4000,", "0.40x0,", "garbled number"),
    ("0.4000,", ",", "garbled number"),
    ("0.4000,", "nan,", "not a number"),
    ("0.4000,", "0.4000,1,", "fields"),
    ("sg13g2_IOPadOut4mA,high", "sg13g2_IOPadOut8mA,high", "not a driver pad"),
    ("sg13g2_IOPadOut4mA,high", "sg13g2_IOPadOut4mA,hi", "state 'hi'"),
    ("# written by", "# made by", "naming its command"),
])
def test_garbled_file_is_refused(tmp_path, old, new, message):
    path, lines = written(tmp_path)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ch.CharacteristicError, match=message):
        ch.read(path)


@pytest.mark.parametrize("tail", ["", "\n\n"])
def test_file_of_its_header_alone_names_the_line_where_rows_begin(tmp_path, tail):
    path, lines = written(tmp_path)
    path.write_text("\n".join(lines[:2]) + "\n" + tail)
    with pytest.raises(ch.CharacteristicError,
                       match=re.escape(f"{path} holds only its header, and its rows should begin at line 3")):
        ch.read(path)


@pytest.mark.parametrize("state, rail", [("low", "0.0000"), ("high", "3.3000")])
def test_curve_that_does_not_start_at_the_rail_is_refused(tmp_path, state, rail):
    path, lines = written(tmp_path)
    first = f"{OUT},{state},{rail},"
    kept = [line for line in lines if not line.startswith(first)]
    assert len(kept) == len(lines) - 1
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(ch.CharacteristicError, match="not at the held rail"):
        ch.read(path)


def test_truncated_file_is_refused(tmp_path):
    path, lines = written(tmp_path)
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ch.CharacteristicError, match="not at the other rail"):
        ch.read(path)


def test_file_of_another_corner_is_refused(tmp_path):
    path, lines = written(tmp_path)
    with pytest.raises(ch.CharacteristicError, match=f"not {FAST}"):
        ch.read(path, FAST)
    renamed = path.rename(ch.path_of(FAST, tmp_path))
    with pytest.raises(ch.CharacteristicError, match="which its name does not give"):
        ch.read(renamed)


def test_header_naming_a_corner_the_kit_lacks_is_refused(tmp_path):
    path, lines = written(tmp_path)
    other = tmp_path / "characteristics_nokit.csv"
    other.write_text(lines[0].replace(TYP, "nokit") + "\n" + "\n".join(lines[1:]) + "\n")
    with pytest.raises(ch.CharacteristicError, match="nokit"):
        ch.read(other)


@pytest.mark.parametrize("old", ["# written by", "drive_ma", "0.4000,"])
def test_undecodable_file_is_refused(tmp_path, old):
    path, lines = written(tmp_path)
    words = spoiled(path, old)
    with pytest.raises(ch.CharacteristicError, match=re.escape(f"cannot read the output characteristics {words}")):
        ch.read(path)


def test_undecodable_sweep_table_is_refused(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep v(pad) i(vpad)\n0 0 1e-9\n0.01 0.01 2e-9\n")
    words = spoiled(path, "2e-9")
    assert words.endswith("at offset 43 (line 3) is not UTF-8")
    with pytest.raises(ch.CharacteristicError, match=re.escape(f"cannot read the sweep table {words}")):
        ch.sweep_table(path, 2)


def test_write_leaves_the_old_file_whole_when_it_cannot_write(tmp_path, monkeypatch):
    path, lines = written(tmp_path)
    before = path.read_bytes()

    def refused(*args, **kwargs):
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(ch.spice.os, "fsync", refused)
    with pytest.raises(ch.spice.RunError, match=re.escape(f"cannot write {path}")):
        ch.write(round_trip_curves()[:2], path, "opxtalk drivers")
    assert path.read_bytes() == before
    assert sorted(tmp_path.iterdir()) == [path]


# bridge check

@pytest.mark.parametrize("share", [0.019, -0.019, 0.0])
def test_bridge_within_two_percent_passes(share):
    assert ch.check_bridge(0.4, 0.4 * (1 + share)) == pytest.approx(abs(share), abs=1e-12)


@pytest.mark.parametrize("share", [0.021, -0.021, 1.0, -2.0])
def test_bridge_past_two_percent_fails(share):
    with pytest.raises(ch.CharacteristicError, match="off the predicted"):
        ch.check_bridge(0.4, 0.4 * (1 + share))


@pytest.mark.parametrize("predicted, simulated", [(0.4, math.nan), (math.nan, 0.4), (0.0, 0.0), (-0.4, -0.4),
                                                  (0.4, math.inf)])
def test_bridge_without_figures_fails(predicted, simulated):
    with pytest.raises(ch.CharacteristicError):
        ch.check_bridge(predicted, simulated)


def test_worst_bridge_is_the_largest_error_in_either_order():
    small = ch.Bridge(OUT, TYP, "low", 0.4, 0.401)
    large = ch.Bridge(OUT, TYP, "high", 0.4, 0.396)
    assert ch.worst([small, large]) is large and ch.worst([large, small]) is large
    with pytest.raises(ch.CharacteristicError):
        ch.worst([])


# sweep decks and tables

def test_sweep_decks_set_the_driver_of_each_pad():
    corner = kit.corner(TYP)
    for cell in ch.CELLS:
        for state, level in (("low", "0"), ("high", "1.2")):
            text = ch.sweep_deck(cell, corner, state)
            sources = sorted(line for line in text.splitlines() if line.startswith("vc2p"))
            held = ["vc2p_en c2p_en 0 1.2"] if "InOut" in cell else []
            assert sources == sorted(held + [f"vc2p c2p 0 {level}"]), (cell, state)
            assert "dc vpad 0 3.3 0.01" in text and f" {cell}\n" in text
    assert "rbridge pad iovdd 1234.5" in ch.bridge_deck(OUT, corner, "low", 1234.5)
    assert "rbridge pad iovss 1234.5" in ch.bridge_deck(OUT, corner, "high", 1234.5)
    with pytest.raises(ch.CharacteristicError, match="not a driver pad"):
        ch.sweep_deck("sg13g2_IOPadIn", corner, "low")
    with pytest.raises(ch.CharacteristicError, match="state"):
        ch.sweep_deck(OUT, corner, "float")


@pytest.mark.parametrize("corner", kit.corners(), ids=lambda corner: corner.name)
def test_decks_load_exactly_the_sections_of_their_corner(corner):
    for text in (ch.sweep_deck(OUT, corner, "high"), ch.bridge_deck(INOUT, corner, "low", 1e3)):
        libraries = [line for line in text.splitlines() if line.startswith(".lib")]
        assert libraries == corner.model_lines().splitlines()
        assert f"viovdd iovdd 0 {corner.iovdd:g}" in text and f".temp {corner.temp:g}" in text


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("v-sweep v(pad)\n0 0 0\n", "columns"),
    (" v-sweep v(pad) i(vpad)\n0 0 1e-9\n0.01 0.01 x\n", "line 3"),
    (" v-sweep v(pad) i(vpad)\n0 0 1e-9\n0.01 0.01\n", "line 3"),
    (" v-sweep v(pad) i(vpad)\n0 0 1e-9\n0.01 0.01 nan\n", "line 3"),
    (" v-sweep v(pad) i(vpad)\n0 0 1e-9\n", "1 rows"),
])
def test_unreadable_sweep_table_is_refused(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ch.CharacteristicError, match=message):
        ch.sweep_table(path, 2)


# ngspice on known pads

# The two pulls of a known pad: the pull-down of pulled() and a pull-up of 1/250 S and 0.5 mA/V^2. The square term
# keeps its sign past the rails, because a plain square gives the bridge a second operating point beyond the far rail.
PULLS = """\
bon on 0 v = v(c2p, vss) / v(vdd, vss)
bdown pad iovss i = v(enabled) * (1 - v(on)) * (v(pad, iovss) / 200 + v(pad, iovss) * abs(v(pad, iovss)) / 1000)
bup iovdd pad i = v(enabled) * v(on) * (v(iovdd, pad) / 250 + v(iovdd, pad) * abs(v(iovdd, pad)) / 2000)
"""

KNOWN = f"""\
.subckt {OUT} vss vdd iovss iovdd c2p pad
venabled enabled 0 1
{PULLS}.ends {OUT}
.subckt {INOUT} vss vdd iovss iovdd p2c c2p c2p_en pad
benabled enabled 0 v = v(c2p_en, vss) / v(vdd, vss)
rp2c p2c vss 1k
{PULLS}.ends {INOUT}
"""


def known_pulls(state):
    """The chord of the known pads' pull-down (held low) or pull-up (held high) at a depth."""
    return chord_of_pulled if state == "low" else (lambda d: 1 / (1 / 250 + d / 2000))


@pytest.fixture(scope="module")
def known_header(tmp_path_factory):
    """A header that defines the two 4 mA pads as known pulls, in place of the kit's."""
    path = tmp_path_factory.mktemp("known") / "known.spi"
    path.write_text(KNOWN)

    # ngspice's DC Newton loop stops within reltol, whose default of 1e-3 moves these chords by 5e-5
    return f".include {path}\n.option reltol=1e-6"


@pytest.mark.parametrize("corner", [c.name for c in kit.corners()])
@pytest.mark.parametrize("cell", [OUT, INOUT])
def test_sweep_of_known_pads_gives_their_chords(tmp_path, known_header, cell, corner):
    corner = kit.corner(corner)
    curves = ch.sweep(cell, corner, tmp_path, known_header)
    for state, curve in curves.items():
        assert (curve.cell, curve.corner, curve.state, curve.iovdd) == (cell, corner.name, state, corner.iovdd)
        assert len(curve.volts) == round(corner.iovdd / ch.STEP) + 1
        assert curve.volts[0] == curve.rail and abs(curve.volts[-1] - curve.rail) == pytest.approx(corner.iovdd)
        for depth in (0.4, 0.58, corner.iovdd / 2):
            assert ch.r_hold(curve, depth) == pytest.approx(known_pulls(state)(depth), rel=1e-9), depth
        assert len(ch.thin(curve).volts) == round(corner.iovdd / ch.PITCH) + 1
        assert (tmp_path / corner.name / cell / state / "sweep.txt").is_file()


@pytest.mark.parametrize("state", ch.STATES)
def test_bridge_of_a_known_pad_lands_on_its_depth(tmp_path, known_header, state):
    corner = kit.corner(TYP)
    curve = ch.thin(ch.sweep(INOUT, corner, tmp_path, known_header)[state])
    predicted, simulated = ch.bridge(INOUT, corner, state, 0.4, curve, tmp_path / "bridge", known_header)
    assert predicted == 0.4 and simulated == pytest.approx(0.4, rel=1e-6)
    with pytest.raises(ch.CharacteristicError, match="does not belong"):
        ch.bridge(OUT, corner, state, 0.4, curve, tmp_path / "other", known_header)


def test_characterise_writes_reads_back_and_bridges(tmp_path, known_header, monkeypatch):
    monkeypatch.setenv("OPXTALK_WORKERS", "1")
    corner = kit.corner(TYP)
    path = ch.path_of(TYP, tmp_path)
    curves, bridges = ch.characterise(corner, "test", path, tmp_path / "runs", known_header, cells=(OUT, INOUT))
    assert path.read_text().startswith("# written by `test`")
    assert sorted(curves) == sorted((cell, state) for cell in (OUT, INOUT) for state in ch.STATES)
    assert all(len(curve.volts) == 67 for curve in curves.values())
    assert len(bridges) == 4 and ch.worst(bridges).error < 1e-4


def test_characterise_fails_when_the_written_curve_is_not_the_pad(tmp_path, known_header, monkeypatch):
    """Curves read back 10% strong size the bridge 10% low, and the known pad settles about 8% deep past 0.4 V."""
    monkeypatch.setenv("OPXTALK_WORKERS", "1")
    real = ch.read

    def strong(*args, **kwargs):
        return {key: ch.Curve(c.cell, c.corner, c.state, c.iovdd, c.volts, [1.1 * a for a in c.amps])
                for key, c in real(*args, **kwargs).items()}

    monkeypatch.setattr(ch, "read", strong)
    with pytest.raises(ch.CharacteristicError, match=f"{OUT} held low at {TYP}: .*% off the predicted 0.4000 V"):
        ch.characterise(kit.corner(TYP), "test", ch.path_of(TYP, tmp_path), tmp_path / "runs", known_header,
                        cells=(OUT,))


# the kit's pads at the typical corner, through the committed file

DEPTHS = (ch.BRIDGE_DEPTH, 0.58)


@pytest.fixture(scope="module")
def committed():
    return ch.read(ch.path_of(TYP), TYP)


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    if not kit.NETLIST.is_file():
        kit.write_netlist()
    root = tmp_path_factory.mktemp("characteristic")
    return root, {cell: ch.sweep(cell, kit.corner(TYP), root) for cell in ch.CELLS}


def test_committed_file_holds_every_pad_and_state(committed):
    assert sorted(committed) == sorted((cell, state) for cell in ch.CELLS for state in ch.STATES)


@pytest.mark.parametrize("cell", ch.CELLS)
def test_committed_curves_match_a_fresh_sweep(cell, committed, fresh):
    for state, curve in fresh[1][cell].items():
        coarse, kept = ch.thin(curve), committed[cell, state]
        assert kept.volts == pytest.approx(coarse.volts, abs=1e-12)
        assert kept.amps == pytest.approx(coarse.amps, rel=1e-5, abs=1e-12), f"{cell} held {state}"


@pytest.mark.parametrize("cell", ch.CELLS)
def test_kit_curves_are_positive_and_rising_over_the_whole_swing(cell, fresh):
    for state, curve in fresh[1][cell].items():
        assert ch.r_hold(curve, curve.iovdd) > 0, f"{cell} held {state}"


@pytest.mark.parametrize("cell", ch.CELLS)
@pytest.mark.parametrize("state", ch.STATES)
def test_bridge_of_the_committed_curve_within_two_percent(cell, state, committed, fresh):
    corner, curve = kit.corner(TYP), committed[cell, state]
    for depth in DEPTHS:
        folder = fresh[0] / "bridge" / cell / f"{state}_{depth:g}"
        predicted, simulated = ch.bridge(cell, corner, state, depth, curve, folder)
        error = ch.check_bridge(predicted, simulated, where=f"{cell} held {state}")
        print(f"{cell} held {state}: R_hold({depth:g} V) = {ch.r_hold(curve, depth):.2f} ohm, "
              f"bridge depth {simulated:.5f} V, {error:.3%} off")
