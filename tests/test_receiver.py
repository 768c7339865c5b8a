"""The receiver model: thresholds of synthetic transfers, its checks, its file, and the input pad in ngspice."""

import dataclasses
import math
import re

import pytest

from opxtalk import kit, liberty, reader, spice
from opxtalk.pads import capacitance, receiver
from opxtalk.benches import kitref
from spoiled import spoiled

TYP = "typ_1p2V_3p3V_25C"
CELL = "sg13g2_IOPadIn"
VDD, IOVDD = 1.2, 3.3
STEP = 1e-4
CENTRE = 0.6


# synthetic transfers

def tent(centre=CENTRE, peak=21.0, slopes=(2000.0, 1000.0), floors=(0.5, 0.5), bumps=()):
    """The scaled gain at pad voltage x: a tent on centre over a floor on each side, plus (place, height) bumps.

    With the default slopes the tent crosses one at centre - 10 mV and centre + 20 mV.
    """
    def gain(x):
        side = 0 if x < centre else 1
        found = max(floors[side], peak - slopes[side] * abs(x - centre))
        for place, height in bumps:
            found = max(found, height - 2000.0 * abs(x - place))
        return found
    return gain


def curve(gain, centre=CENTRE, span=0.05, step=STEP, vdd=VDD, iovdd=IOVDD):
    """(pad, p2c) whose interval gains, scaled by iovdd/vdd, follow gain at the midpoints; p2c is vdd/2 at centre."""
    count = round(span / step)
    pad = [centre + (k - count) * step for k in range(2 * count + 1)]
    p2c = [0.0]
    for a, b in zip(pad, pad[1:]):
        p2c.append(p2c[-1] + gain((a + b) / 2) * vdd / iovdd * (b - a))
    shift = p2c[count] - vdd / 2
    return pad, [value - shift for value in p2c]


def test_thresholds_of_an_uneven_tent():
    found = receiver.thresholds(*curve(tent()), VDD, IOVDD)
    assert found.v_m == pytest.approx(CENTRE, abs=1e-9)
    assert found.v_il == pytest.approx(CENTRE - 10e-3, abs=1e-9)
    assert found.v_ih == pytest.approx(CENTRE + 20e-3, abs=1e-9)


def test_gain_is_scaled_by_the_two_swings():
    """At the fast corner's supplies the same scaled gains give the same thresholds."""
    found = receiver.thresholds(*curve(tent(), vdd=1.32, iovdd=3.6), 1.32, 3.6)
    assert (found.v_il, found.v_ih) == pytest.approx((CENTRE - 10e-3, CENTRE + 20e-3), abs=1e-9)

    # read as if iovdd were 3.3 V, every gain is 3.3 / 3.6 of its own and the unity-gain points move towards V_M
    shifted = receiver.thresholds(*curve(tent(), vdd=1.32, iovdd=3.6), 1.32, 3.3)
    assert shifted.v_m == pytest.approx(CENTRE, abs=1e-9)
    assert shifted.v_il > found.v_il + 10e-6 and shifted.v_ih < found.v_ih - 10e-6


def test_unity_gain_points_nearest_to_v_m_are_taken():
    """Bumps of gain 5 at 30 mV below and 35 mV above V_M lie outside the tent's unity-gain points."""
    found = receiver.thresholds(*curve(tent(bumps=((CENTRE - 30e-3, 5.0), (CENTRE + 35e-3, 5.0)))), VDD, IOVDD)
    assert (found.v_il, found.v_ih) == pytest.approx((CENTRE - 10e-3, CENTRE + 20e-3), abs=1e-9)


@pytest.mark.parametrize("side", [0, 1])
def test_gain_just_below_one_ends_the_high_gain_region(side):
    floors = [0.5, 0.5]
    floors[side] = 0.99
    found = receiver.thresholds(*curve(tent(floors=tuple(floors))), VDD, IOVDD)
    # the floor meets the tent within a step of its unity-gain point
    assert found.v_il == pytest.approx(CENTRE - 10e-3, abs=STEP)
    assert found.v_ih == pytest.approx(CENTRE + 20e-3, abs=STEP)


@pytest.mark.parametrize("side, where", [(0, "below"), (1, "above")])
def test_gain_just_above_one_leaves_no_unity_gain_point(side, where):
    floors = [0.5, 0.5]
    floors[side] = 1.01
    with pytest.raises(receiver.ReceiverError, match=f"no unity-gain point {where} V_M"):
        receiver.thresholds(*curve(tent(floors=tuple(floors))), VDD, IOVDD)


def test_four_points_suffice():
    """Gains of 0.5, 200 and 0.5 on 10 mV intervals: V_IL lies 0.5 / 199.5 of a step above the first midpoint."""
    pad = [0.57, 0.58, 0.59, 0.60]
    p2c = [0.3]
    for gain in (0.5, 200, 0.5):
        p2c.append(p2c[-1] + gain * VDD / IOVDD * 0.01)
    found = receiver.thresholds(pad, p2c, VDD, IOVDD)
    assert found.v_il == pytest.approx(0.575 + 0.01 * 0.5 / 199.5, abs=1e-12)
    assert found.v_ih == pytest.approx(0.595 - 0.01 * 0.5 / 199.5, abs=1e-12)
    assert found.v_il < found.v_m < found.v_ih


def test_gain_at_v_m_not_above_one_is_refused():
    pad = [0.5 + 0.01 * k for k in range(21)]
    p2c = [VDD / 2 + 0.9 * VDD / IOVDD * (v - 0.6) for v in pad]
    with pytest.raises(receiver.ReceiverError, match="gain at V_M"):
        receiver.thresholds(pad, p2c, VDD, IOVDD)


def refused(pad, p2c, match, vdd=VDD, iovdd=IOVDD):
    with pytest.raises(receiver.ReceiverError, match=match):
        receiver.thresholds(pad, p2c, vdd, iovdd)


def test_short_or_unmatched_transfers_are_refused():
    pad, p2c = curve(tent())
    refused(pad[:3], p2c[:3], "too short")
    refused([], [], "too short")
    refused(pad, p2c[:-1], "pad voltages but")


def test_pad_voltages_must_increase():
    pad, p2c = curve(tent())
    refused(pad[::-1], p2c[::-1], "not increasing")
    repeated = list(pad)
    repeated[10] = repeated[9]
    refused(repeated, p2c, "not increasing")


def test_transfer_without_a_single_rising_crossing_is_refused():
    pad, p2c = curve(tent())
    refused(pad, [min(value, VDD / 2 - 1e-3) for value in p2c], "never crosses")
    refused(pad, [VDD - value for value in p2c], "falls through")
    twice = [value if v < CENTRE + 10e-3 else VDD / 2 - 0.1 for v, value in zip(pad, p2c)]
    refused(pad, twice, "crosses vdd/2 2 times")


@pytest.mark.parametrize("where, bad", [("p2c", math.nan), ("pad", math.inf), ("p2c", -math.inf)])
def test_non_finite_values_are_refused(where, bad):
    pad, p2c = curve(tent())
    (pad if where == "pad" else p2c)[5] = bad
    refused(pad, p2c, "not a number")


@pytest.mark.parametrize("vdd, iovdd", [(0, 3.3), (1.2, math.nan), (-1.2, 3.3)])
def test_supplies_must_be_positive(vdd, iovdd):
    refused(*curve(tent()), "no supply", vdd, iovdd)


# the checks of the sweep's direction and of the ramp

UP = receiver.Thresholds(0.5842, 0.5887, 0.5934)


def moved(**moves):
    return dataclasses.replace(UP, **{name: getattr(UP, name) + move for name, move in moves.items()})


@pytest.mark.parametrize("name", receiver.FIGURES)
@pytest.mark.parametrize("sign", [1, -1])
def test_hysteresis_just_inside_and_just_past_a_step(name, sign):
    assert receiver.check_hysteresis(UP, moved(**{name: sign * 0.09e-3})) == (name, pytest.approx(sign * 0.09e-3))
    with pytest.raises(receiver.ReceiverError, match=f"{name.upper()} is"):
        receiver.check_hysteresis(UP, moved(**{name: sign * 0.11e-3}))


def test_hysteresis_names_the_largest_move_in_either_order():
    assert receiver.check_hysteresis(UP, moved(v_il=0.05e-3, v_ih=-0.08e-3))[0] == "v_ih"
    assert receiver.check_hysteresis(UP, moved(v_il=-0.08e-3, v_ih=0.05e-3))[0] == "v_il"


@pytest.mark.parametrize("sign", [1, -1])
def test_ramp_just_inside_and_just_past_ten_millivolts(sign):
    v_m = UP.v_m
    assert receiver.check_ramp(v_m, (v_m + sign * 9e-3, v_m - 3e-3)) == ("rise", pytest.approx(sign * 9e-3))
    assert receiver.check_ramp(v_m, (v_m + 3e-3, v_m + sign * 9e-3)) == ("fall", pytest.approx(sign * 9e-3))
    with pytest.raises(receiver.ReceiverError, match="rise ramp"):
        receiver.check_ramp(v_m, (v_m + sign * 11e-3, v_m))
    with pytest.raises(receiver.ReceiverError, match="fall ramp"):
        receiver.check_ramp(v_m, (v_m, v_m + sign * 11e-3))


def test_ramp_names_the_farther_edge_in_either_order():
    v_m = UP.v_m
    assert receiver.check_ramp(v_m, (v_m + 2e-3, v_m - 5e-3))[0] == "fall"
    assert receiver.check_ramp(v_m, (v_m + 5e-3, v_m - 2e-3))[0] == "rise"
    with pytest.raises(receiver.ReceiverError, match="fall ramp"):
        receiver.check_ramp(v_m, (v_m + 10.5e-3, v_m - 11e-3))


# the decks and the sweep files

@pytest.mark.parametrize("name", receiver.RECEIVERS)
def test_decks_hold_the_pins_of_the_pad_to_p2c_arc(name):
    corner = kit.corner(TYP)
    cell = liberty.cell_of(name)
    held = {f"v{pin} {pin} 0 0" for pin, _ in cell.arc("pad_p2c").held}
    assert held == ({"vc2p c2p 0 0", "vc2p_en c2p_en 0 0"} if "InOut" in name else set())
    for text in (receiver.sweep_deck(cell, corner), receiver.ramp_deck(cell, corner)[0]):
        lines = set(text.splitlines())
        assert held <= lines and f"xdut {cell.ports} {name}" in lines and "cload p2c 0 0.001p" in lines
        assert sorted(line.split()[1] for line in lines if line.startswith("v")) == sorted(
            ["vdd", "vss", "iovdd", "iovss", "pad"] + [pin for pin, _ in cell.arc("pad_p2c").held])


def test_ramp_fits_the_step_budget():
    deck, names, tstop = receiver.ramp_deck(liberty.cell_of(CELL), kit.corner("fast_1p32V_3p6V_m40C"))
    assert tstop / receiver.RAMP_STEP < spice.STEP_BUDGET / 10
    assert f"stop after {spice.STEP_BUDGET}" in deck
    assert names == ["v_m_rise_first", "v_m_rise_last", "v_m_fall_first", "v_m_fall_last"]


def test_sweep_file_is_read_strictly(tmp_path):
    path = tmp_path / "up.txt"
    path.write_text(" v-sweep   v(p2c)\n 5.0e-01  1.0e-08\n 5.001e-01  2.0e-08\n")
    assert receiver.transfer(path) == ([0.5, 0.5001], [1e-8, 2e-8])
    for text, match in ((" v-sweep v(pad)\n 0.5 0.1\n", "columns"), (" v-sweep v(p2c)\n 0.5 0.1 0.2\n", "line 2"),
                        (" v-sweep v(p2c)\n 0.5 0.1\n 0.6 n/a\n", "line 3"), ("", "columns")):
        path.write_text(text)
        with pytest.raises(receiver.ReceiverError, match=match):
            receiver.transfer(path)
    with pytest.raises(receiver.ReceiverError, match="cannot read"):
        receiver.transfer(tmp_path / "none.txt")


def test_capacitance_comes_from_the_characterisers_own_run_folder(monkeypatch):
    """The first grid point of the pad to p2c arc, in the folder that `opxtalk characterise` gives it."""
    corner, cell = kit.corner(TYP), liberty.cell_of("sg13g2_IOPadInOut16mA")
    folders = []

    class Stop(Exception):
        pass

    def first_batch(function, jobs, what=""):
        folders.extend(job[-1] for job in jobs)
        raise Stop

    monkeypatch.setattr(spice, "each", first_batch)
    with pytest.raises(Stop):
        liberty.characterise(cell.name, corner, spice.RUNS)
    folder = receiver.liberty_folder(cell, corner)
    assert folder == spice.RUNS / TYP / cell.name / "pad_p2c" / "s0.1_l0.001" and folder in folders


def test_capacitance_is_the_runs_charge_over_swing_in_femtofarads(monkeypatch):
    corner = kit.corner(TYP)
    figures = {"input_capacitance_rise": 111.4e-15, "input_capacitance_fall": 111.5e-15}
    monkeypatch.setattr(liberty, "measure_point", lambda job: figures)
    assert receiver.load_capacitance(CELL, corner) == pytest.approx((111.4, 111.5), rel=1e-12)
    for bad in (0.0, math.nan):
        figures["input_capacitance_fall"] = bad
        with pytest.raises(receiver.ReceiverError, match="the pad pin takes"):
            receiver.load_capacitance(CELL, corner)


def test_only_receivers_are_measured(tmp_path):
    with pytest.raises(receiver.ReceiverError, match="not a receiver"):
        receiver.measure(("sg13g2_IOPadOut4mA", kit.corner(TYP), tmp_path))
    assert not any(tmp_path.iterdir())


# the model file

def rows(corner=TYP):
    """Receivers of made-up figures; the last has a lumped pin, with neither R_in nor C_far."""
    found = []
    for k, name in enumerate(receiver.RECEIVERS):
        rise, fall = 111.4434 + 40 * k, 111.4770 + 41 * k
        c_far, r_in = (0.0, 0.0) if k == 3 else (99.4588 + 30 * k, 1165.5 - 100 * k)
        found.append(receiver.Receiver(name, corner, rise, fall, 0.584229 + k * 1e-3, 0.588714 + k * 1e-3,
                                       0.593352 + k * 1e-3, (rise + fall) / 2 - c_far, r_in, c_far, 6.12 + k))
    return found


def test_model_file_round_trip(tmp_path):
    path = receiver.save(receiver.path_of(TYP, tmp_path), rows(), "opxtalk receivers --out models")
    assert path.name == f"receivers_{TYP}.csv"
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# written by `opxtalk receivers --out models`")
    assert lines[1] == ",".join(receiver.COLUMNS)
    assert lines[2] == ("sg13g2_IOPadIn,typ_1p2V_3p3V_25C,111.4434,111.4770,111.4602,0.584229,0.588714,0.593352,"
                        "12.0014,1165.5,99.4588,6.12")
    assert lines[5] == ("sg13g2_IOPadInOut30mA,typ_1p2V_3p3V_25C,231.4434,234.4770,232.9602,0.587229,0.591714,"
                        "0.596352,232.9602,0.0,0.0000,9.12")
    found = receiver.read(path)
    assert [one.cell for one in found] == list(receiver.RECEIVERS)
    for one, two in zip(found, rows()):
        assert one.corner == two.corner
        for field in ("c_l_rise_ff", "c_l_fall_ff", "c_l_ff", "v_il_v", "v_m_v", "v_ih_v", "c_near_ff", "r_in_ohm",
                      "c_far_ff", "pi_error_pct"):
            assert getattr(one, field) == pytest.approx(getattr(two, field), rel=1e-12, abs=1e-9), field
    assert found[3].r_in_ohm == 0 and found[3].c_far_ff == 0


def test_pi_is_in_farads_and_ohms():
    first, lumped = rows()[0], rows()[3]
    pi = first.pi()
    assert isinstance(pi, receiver.Pi)
    assert (pi.c_near, pi.r_in, pi.c_far) == pytest.approx((12.0014e-15, 1165.5, 99.4588e-15), rel=1e-9, abs=0)
    assert pi.c_l == pytest.approx(first.c_l_ff * 1e-15, rel=1e-12, abs=0)
    assert lumped.pi() == receiver.Pi(lumped.c_l_ff * 1e-15, 0.0, 0.0)


def test_describe_gives_the_pi_and_its_error():
    text = receiver.describe(receiver.Measurement(rows()[0], (0.588734, 0.588694), ("v_m", 0.0)))
    assert "C_near 12.0014 fF, R_in 1165.5 ohm, C_far 99.4588 fF, 6.12% off the AC run up to 3 GHz" in text


def edited(tmp_path, change, name=None):
    """A model file with one edit of its text."""
    path = receiver.save(tmp_path / (name or f"receivers_{TYP}.csv"), rows(), "opxtalk receivers")
    path.write_text(change(path.read_text()))
    return path


@pytest.mark.parametrize("change, match", [
    (lambda text: text.replace(",v_ih_v", "").replace(",0.593352", ""), "no column v_ih_v"),
    (lambda text: text.replace("0.588714", "0.5887l4"), "v_m_v '0.5887l4' is not a number"),
    (lambda text: text.replace("111.4434", "nan"), "c_l_rise_ff 'nan' is not a number"),
    (lambda text: text.replace("111.4434", ""), "c_l_rise_ff '' is not a number"),
    (lambda text: text.replace("0.593352", "0.593352,1"), "fields of the header"),
    (lambda text: text.replace(",0.593352", ""), "fields of the header"),
    (lambda text: text.replace("sg13g2_IOPadIn,", "sg13g2_IOPadOut4mA,"), "'sg13g2_IOPadOut4mA' is not a receiver"),
    (lambda text: text.replace(f"sg13g2_IOPadIn,{TYP}", "sg13g2_IOPadIn,slow_1p08V_3p0V_125C"),
     "corner 'slow_1p08V_3p0V_125C' in the file of typ"),
    (lambda text: text.replace("111.4602", "111.4606"), "not the mean"),
    (lambda text: text.replace("0.584229", "0.589229"), "not in increasing order"),
    (lambda text: text.replace(",c_near_ff", "").replace(",12.0014", ""), "no column c_near_ff"),
    (lambda text: text.replace(",pi_error_pct", "").replace(",6.12\n", "\n"), "no column pi_error_pct"),
    (lambda text: text.replace(",1165.5,", ",1l65.5,"), "r_in_ohm '1l65.5' is not a number"),
    (lambda text: text.replace(",99.4588,", ",inf,"), "c_far_ff 'inf' is not a number"),
    (lambda text: text.replace(",12.0014,", ",,"), "c_near_ff '' is not a number"),
    (lambda text: text.replace(",6.12\n", ",nan\n"), "pi_error_pct 'nan' is not a number"),
    (lambda text: text.replace(",12.0014,1165.5,99.4588,", ",-1.0000,1165.5,112.4602,"), "negative figure"),
    (lambda text: text.replace(",1165.5,", ",-1165.5,"), "negative figure"),
    (lambda text: text.replace(",12.0014,1165.5,99.4588,", ",112.4602,1165.5,-1.0000,"), "negative figure"),
    (lambda text: text.replace(",6.12\n", ",-6.12\n"), "negative figure"),
    (lambda text: text.replace(",99.4588,", ",99.4590,"), "do not add up to c_l_ff 111.46"),
    (lambda text: text.replace(",12.0014,", ",12.0016,"), "do not add up to c_l_ff 111.46"),
    (lambda text: text.replace(",1165.5,", ",0.0,"), "either both are zero or neither is"),
    (lambda text: text.replace(",232.9602,0.0,0.0000,", ",232.9602,10.0,0.0000,"), "either both are zero"),
    (lambda text: text.replace("sg13g2_IOPadInOut4mA,", "sg13g2_IOPadIn,"), "a second row of sg13g2_IOPadIn"),
    (lambda text: "\n".join(line for line in text.splitlines() if "30mA" not in line), "no row of sg13g2_IOPadInOut30mA"),
    (lambda text: text.split("\n", 1)[1], "first line"),
    (lambda text: "", "first line"),
])
def test_model_file_edits_are_refused(tmp_path, change, match):
    with pytest.raises(receiver.ReceiverError, match=match):
        receiver.read(edited(tmp_path, change))


@pytest.mark.parametrize("tail", ["", "\n\n"])
def test_model_file_of_its_header_alone_names_the_line_where_rows_begin(tmp_path, tail):
    path = edited(tmp_path, lambda text: "\n".join(text.splitlines()[:2]) + "\n" + tail)
    with pytest.raises(receiver.ReceiverError,
                       match=re.escape(f"{path} holds only its header, and its rows should begin at line 3")):
        receiver.read(path)


def test_model_file_takes_the_pi_within_its_rounding(tmp_path):
    """C_near and C_far may miss c_l_ff by the three roundings of 0.05 aF each."""
    path = edited(tmp_path, lambda text: text.replace(",99.4588,", ",99.4589,"))
    assert receiver.read(path)[0].c_far_ff == 99.4589


def test_model_file_must_be_named_after_a_kit_corner(tmp_path):
    for name in ("receivers_nokit.csv", "receivers.csv", f"drivers_{TYP}.csv"):
        with pytest.raises(receiver.ReceiverError, match="not named"):
            receiver.read(edited(tmp_path, lambda text: text, name))
    with pytest.raises(receiver.ReceiverError, match="cannot read"):
        receiver.read(tmp_path / "receivers_fast_1p32V_3p6V_m40C.csv")


@pytest.mark.parametrize("old", ["do not edit", "v_ih_v", "sg13g2_IOPadInOut30mA,"])
def test_undecodable_model_file_is_refused(tmp_path, old):
    path = receiver.save(receiver.path_of(TYP, tmp_path), rows(), "opxtalk receivers")
    words = spoiled(path, old)
    with pytest.raises(receiver.ReceiverError, match=re.escape(f"cannot read the receiver model {words}")):
        receiver.read(path)


def test_undecodable_sweep_is_refused(tmp_path):
    path = tmp_path / "up.txt"
    path.write_text(" v-sweep   v(p2c)\n 5.0e-01  1.0e-08\n")
    words = spoiled(path, "1.0e-08")
    assert words.endswith("at offset 28 (line 2) is not UTF-8")
    with pytest.raises(receiver.ReceiverError, match=re.escape(f"cannot read the sweep {words}")):
        receiver.transfer(path)


def test_undecodable_ac_result_is_refused(tmp_path):
    path = tmp_path / receiver.ADMITTANCE
    path.write_text(" frequency i(vin) i(vin)\n 1.0e+06 1.0e-09 2.0e-09\n")
    words = spoiled(path, "frequency")
    with pytest.raises(receiver.ReceiverError, match=re.escape(f"cannot read the AC result {words}")):
        receiver.read_admittance(path, 1)


def test_save_leaves_the_old_file_whole_when_it_cannot_write(tmp_path, monkeypatch):
    path = receiver.save(receiver.path_of(TYP, tmp_path), rows(), "opxtalk receivers")
    before = path.read_bytes()

    def refused(*args, **kwargs):
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(spice.os, "fsync", refused)
    with pytest.raises(spice.RunError, match=re.escape(f"cannot write {path}")):
        receiver.save(path, rows()[:1], "opxtalk receivers")
    assert path.read_bytes() == before
    assert sorted(tmp_path.iterdir()) == [path]


def test_main_writes_one_file_a_corner_under_its_command(tmp_path, monkeypatch, capsys):
    def measured(corner, root=None):
        return [receiver.Measurement(one, (one.v_m_v + 2e-5, one.v_m_v - 2e-5), ("v_m", 0.0))
                for one in rows(corner.name)]

    monkeypatch.setattr(receiver, "characterise", measured)
    assert receiver.main(["--corner", TYP, "--out", str(tmp_path)]) == 0
    path = tmp_path / f"receivers_{TYP}.csv"
    assert path.read_text().splitlines()[0].startswith(f"# written by `opxtalk receivers --corner {TYP} --out ")
    assert [(one.cell, one.v_m_v) for one in receiver.read(path)] == [(one.cell, one.v_m_v) for one in rows()]
    assert str(path) in capsys.readouterr().out

    assert receiver.main(["--corner", "nokit", "--out", str(tmp_path)]) == 1
    assert "nokit" in capsys.readouterr().err


# ngspice on a receiver of known thresholds

WIDTH, LAG = 10e-3, 10e-6


def logistic_cell(tmp_path):
    """A cell like the input pad whose p2c is a logistic of the pad around 1 V, 10 mV wide, behind a 10 us RC."""
    cell = dataclasses.replace(liberty.cell_of(CELL), name="testreceiver")
    path = tmp_path / "testreceiver.spi"
    path.write_text(f".subckt testreceiver {cell.ports}\n"
                    f"bstage inner vss v = v(vdd, vss) / (1 + exp(-(v(pad, iovss) - 1.0) / {WIDTH:g}))\n"
                    f"rlag inner p2c 10k\nclag p2c vss {LAG / 10e3:g}\n.ends testreceiver\n")
    return cell, f".include {path}"


def test_sweep_and_ramp_of_a_known_receiver(tmp_path):
    """A gain of one lies where s (1 - s) = width / iovdd, s being p2c over vdd. The RC lags the ramp by
    100 V/s * 10 us = 1 mV, up on the rising ramp and down on the falling one."""
    corner = kit.corner(TYP)
    cell, header = logistic_cell(tmp_path)
    root = math.sqrt(1 - 4 * WIDTH / corner.iovdd)
    v_il, v_ih = (1.0 + WIDTH * math.log(s / (1 - s)) for s in ((1 - root) / 2, (1 + root) / 2))

    found = receiver.sweep(cell, corner, tmp_path / "dc", header=header)
    for direction in ("up", "down"):
        assert (found[direction].v_il, found[direction].v_m, found[direction].v_ih) == pytest.approx(
            (v_il, 1.0, v_ih), abs=5e-6), direction

    rising, falling = receiver.ramp(cell, corner, tmp_path / "ramp", header=header)
    shift = receiver.RAMP_SLOPE * LAG
    assert rising == pytest.approx(1.0 + shift, abs=0.05e-3) and falling == pytest.approx(1.0 - shift, abs=0.05e-3)


# ngspice on the input pad at the typical corner

def liberty_pad_capacitance(corner, name):
    """(capacitance, rise, fall) of pin pad of a cell in the committed lib/opxtalk_CORNER.lib, in fF."""
    library = reader.read(kit.ROOT / "lib" / f"opxtalk_{corner.name}.lib")
    scale = kitref.capacitance_scale(library) * 1e3
    cells = {cell.name: cell for cell in library.children("cell")}
    if name not in cells:
        pytest.fail(f"lib/opxtalk_{corner.name}.lib has no {name}")
    pins = {pin.name: pin for pin in cells[name].children("pin")}
    return tuple(float(pins["pad"].value(key)) * scale for key in ("capacitance", "rise_capacitance",
                                                                   "fall_capacitance"))


@pytest.fixture(scope="module")
def input_pad(tmp_path_factory):
    if not kit.NETLIST.is_file():
        kit.write_netlist()
    root = tmp_path_factory.mktemp("receiver")
    return receiver.measure((CELL, kit.corner(TYP), root)), root


def test_input_pad_capacitance_is_the_liberty_s(input_pad):
    one = input_pad[0].receiver
    pin, rise, fall = liberty_pad_capacitance(kit.corner(TYP), CELL)
    for ours, theirs in ((one.c_l_ff, pin), (one.c_l_rise_ff, rise), (one.c_l_fall_ff, fall)):
        assert ours == pytest.approx(theirs, rel=0.01), f"{ours:.4f} fF against the Liberty's {theirs:.4f} fF"


def test_input_pad_thresholds_near_the_probe(input_pad):
    """The probe read V_IL 0.580, V_M 0.588 and V_IH 0.600 V from a sweep at 10 mV steps.

    A unity-gain point may lie anywhere within a step of such a sweep, so V_IL and V_IH are held to one probe step
    of its figures, and V_M, read from a crossing, to 1 mV. The high-gain region lies inside the probe's.
    """
    one = input_pad[0].receiver
    assert one.v_m_v == pytest.approx(0.588, abs=1e-3)
    assert one.v_il_v == pytest.approx(0.580, abs=10e-3) and one.v_ih_v == pytest.approx(0.600, abs=10e-3)
    assert 0.580 < one.v_il_v < one.v_m_v < one.v_ih_v < 0.600


def test_input_pad_has_no_hysteresis_and_lags_the_ramp(input_pad):
    measured = input_pad[0]
    assert abs(measured.hysteresis[1]) < receiver.HYSTERESIS
    rising, falling = measured.ramp
    v_m = measured.receiver.v_m_v
    assert abs(rising - v_m) < receiver.RAMP_LIMIT and abs(falling - v_m) < receiver.RAMP_LIMIT
    # the lag adds well under 1 mV, and on each edge in its own direction
    assert 0 < rising - v_m < 0.2e-3 and 0 < v_m - falling < 0.2e-3


def test_input_pad_pi_against_its_ac_run(input_pad):
    """The pin takes about 110 fF at 10 MHz and 71 to 82 fF at 1 GHz in the plan's AC run, so most of C_L lies
    behind a resistance and the fit must find both halves of the pi."""
    measured, root = input_pad
    corner = kit.corner(TYP)
    biases = capacitance.levels(corner.iovdd)
    path = root / "receiver" / TYP / CELL / "ac" / receiver.ADMITTANCE
    frequencies, table = receiver.read_admittance(path, len(biases))
    mean = receiver.average_admittance(biases, table)
    farads = mean.imag / (2 * math.pi * frequencies)
    giga = list(frequencies).index(min(frequencies, key=lambda f: abs(f - 1e9)))
    assert frequencies[0] == pytest.approx(10e6, rel=1e-9) and frequencies[giga] == pytest.approx(1e9, rel=1e-9)
    assert 105e-15 < farads[0] < 115e-15, f"{farads[0] * 1e15:.4g} fF at 10 MHz"
    assert 65e-15 < farads[giga] < 90e-15, f"{farads[giga] * 1e15:.4g} fF at 1 GHz"

    one = measured.receiver
    assert one.r_in_ohm > 0 and one.c_far_ff > 0 and one.c_near_ff > 0
    assert one.c_near_ff + one.c_far_ff == pytest.approx(one.c_l_ff, abs=1e-9)
    assert one.pi_error_pct == pytest.approx(receiver.pi_error(frequencies, mean, one.pi()), rel=1e-9)


def test_input_pad_sweep_step_is_converged(input_pad, tmp_path):
    """Half the model's step moves no threshold by more than 10 uV."""
    measured, _ = input_pad
    half = receiver.sweep(CELL, kit.corner(TYP), tmp_path / "half", step=receiver.FINE_STEP / 2)["up"]
    one = measured.receiver
    assert (half.v_il, half.v_m, half.v_ih) == pytest.approx((one.v_il_v, one.v_m_v, one.v_ih_v), abs=10e-6)
