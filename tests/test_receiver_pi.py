"""The receiver's pi: the fit on synthetic admittances, the AC result file, and the AC run on known cells."""

import dataclasses
import math

import numpy as np
import pytest

from opxtalk import kit, liberty, spice
from opxtalk.pads import capacitance, receiver
from test_capacitance import capacitor_cell

TYP = "typ_1p2V_3p3V_25C"
CELL = "sg13g2_IOPadIn"
INOUT = "sg13g2_IOPadInOut16mA"

# unequal halves, most of the pin behind R_in as in the input pad
NEAR, R_IN, FAR = 20e-15, 1200.0, 90e-15


def band():
    return receiver.frequencies_of()


def fitted(pi, c_l=None):
    frequencies = band()
    return receiver.fit_pi(frequencies, receiver.pi_admittance(pi, frequencies), c_l or pi.c_l)


# Farads pass abs=0 throughout, because pytest.approx's default absolute tolerance of 1e-12 would take any two
# capacitances of the pad as equal.

# the fit on synthetic admittances

def test_band_runs_from_ten_megahertz_to_ten_gigahertz():
    frequencies = band()
    assert len(frequencies) == 3 * receiver.PER_DECADE + 1
    assert frequencies[0] == 10e6 and frequencies[-1] == pytest.approx(10e9, rel=1e-12)
    assert np.all(np.diff(np.log10(frequencies)) == pytest.approx(1 / receiver.PER_DECADE, rel=1e-9))
    with pytest.raises(receiver.ReceiverError, match="do not end on"):
        receiver.frequencies_of(2.5)


def test_fit_recovers_a_pi_of_unequal_halves():
    pi = fitted(receiver.Pi(NEAR, R_IN, FAR))
    assert pi.c_near == pytest.approx(NEAR, rel=1e-6, abs=0)
    assert pi.r_in == pytest.approx(R_IN, rel=1e-6)
    assert pi.c_far == pytest.approx(FAR, rel=1e-6, abs=0)
    assert pi.c_l == pytest.approx(NEAR + FAR, rel=1e-12, abs=0)


def test_fit_recovers_the_swapped_pi_as_such():
    """C_near and C_far exchanged give another admittance, and the fit must not return the original pi."""
    pi = fitted(receiver.Pi(FAR, R_IN, NEAR))
    assert pi.c_near == pytest.approx(FAR, rel=1e-6, abs=0)
    assert pi.r_in == pytest.approx(R_IN, rel=1e-6)
    assert pi.c_far == pytest.approx(NEAR, rel=1e-6, abs=0)


@pytest.mark.parametrize("r_in", [50.0, 1e3, 20e3])
def test_fit_follows_the_pole_across_the_band(r_in):
    """Poles at 35 GHz, 1.8 GHz and 88 MHz, above, inside and below the middle of the band."""
    pi = fitted(receiver.Pi(NEAR, r_in, FAR))
    assert (pi.c_near, pi.r_in, pi.c_far) == pytest.approx((NEAR, r_in, FAR), rel=1e-5, abs=0)


def test_pure_capacitor_has_no_resistance():
    frequencies = band()
    pi = receiver.fit_pi(frequencies, 2j * math.pi * frequencies * 110e-15, 110e-15)
    assert pi.r_in == 0.0 and pi.c_far == 0.0 and pi.c_near == 110e-15


def test_all_of_c_l_behind_r_in():
    pi = fitted(receiver.Pi(0.0, R_IN, NEAR + FAR))
    assert pi.c_near == pytest.approx(0.0, abs=1e-21)
    assert (pi.r_in, pi.c_far) == pytest.approx((R_IN, NEAR + FAR), rel=1e-6, abs=0)


def test_capacitance_short_of_c_l_at_every_frequency_is_refused():
    """A 100 fF capacitor against C_L of 110 fF asks for a pole below the band, which the run cannot place."""
    frequencies = band()
    with pytest.raises(receiver.ReceiverError, match="outside the reach"):
        receiver.fit_pi(frequencies, 2j * math.pi * frequencies * 100e-15, 110e-15)


@pytest.mark.parametrize("change, match", [
    (lambda f, y: (f[:2], y[:2]), "cannot place it"),
    (lambda f, y: (f, y[:-1]), "frequencies but"),
    (lambda f, y: (f[::-1], y[::-1]), "not positive and increasing"),
    (lambda f, y: (np.concatenate((f[:5], f[4:])), np.concatenate((y[:5], y[4:]))), "not positive and increasing"),
    (lambda f, y: (f, np.where(np.arange(len(y)) == 7, np.nan, y)), "not a number"),
    (lambda f, y: (np.where(np.arange(len(f)) == 7, np.inf, f), y), "not a number"),
])
def test_fit_refuses_a_band_it_cannot_use(change, match):
    frequencies = band()
    bad = change(frequencies, receiver.pi_admittance(receiver.Pi(NEAR, R_IN, FAR), frequencies))
    with pytest.raises(receiver.ReceiverError, match=match):
        receiver.fit_pi(*bad, NEAR + FAR)
    with pytest.raises(receiver.ReceiverError, match=match):
        receiver.pi_error(*bad, receiver.Pi(NEAR, R_IN, FAR))


@pytest.mark.parametrize("c_l", [0.0, -110e-15, math.nan])
def test_fit_refuses_a_c_l_that_is_no_capacitance(c_l):
    frequencies = band()
    with pytest.raises(receiver.ReceiverError, match="no capacitance"):
        receiver.fit_pi(frequencies, 2j * math.pi * frequencies * 110e-15, c_l)


# the fit's error figure

def test_error_of_a_lumped_model_against_a_pi_by_hand():
    """The pi's capacitance is C_near + C_far / (1 + (omega tau)^2), lowest at the last frequency up to 3 GHz."""
    frequencies = band()
    measured = receiver.pi_admittance(receiver.Pi(NEAR, R_IN, FAR), frequencies)
    last = frequencies[frequencies <= 3e9][-1]
    assert last == pytest.approx(2.985e9, rel=1e-3)
    omega_tau = 2 * math.pi * last * R_IN * FAR
    own = NEAR + FAR / (1 + omega_tau ** 2)
    lumped = receiver.Pi(NEAR + FAR, 0.0, 0.0)
    assert receiver.pi_error(frequencies, measured, lumped) == pytest.approx(100 * ((NEAR + FAR) / own - 1),
                                                                            rel=1e-9)


def test_error_of_the_fitted_pi_on_its_own_data_is_nil():
    frequencies = band()
    measured = receiver.pi_admittance(receiver.Pi(NEAR, R_IN, FAR), frequencies)
    pi = receiver.fit_pi(frequencies, measured, NEAR + FAR)
    assert receiver.pi_error(frequencies, measured, pi) < 1e-4


def test_error_ignores_frequencies_above_three_gigahertz():
    frequencies = band()
    measured = 2j * math.pi * frequencies * np.where(frequencies <= 3e9, 100e-15, 50e-15)
    assert receiver.pi_error(frequencies, measured, receiver.Pi(110e-15, 0.0, 0.0)) == pytest.approx(10.0)
    assert receiver.pi_error(frequencies, measured, receiver.Pi(110e-15, 0.0, 0.0), top=4e9) == \
        pytest.approx(120.0)
    with pytest.raises(receiver.ReceiverError, match="no frequency"):
        receiver.pi_error(frequencies, measured, receiver.Pi(110e-15, 0.0, 0.0), top=1e6)


def test_error_refuses_an_ac_run_without_capacitance():
    frequencies = band()
    measured = -2j * math.pi * frequencies * 100e-15
    with pytest.raises(receiver.ReceiverError, match="no capacitance"):
        receiver.pi_error(frequencies, measured, receiver.Pi(110e-15, 0.0, 0.0))


# averaging over the swing

def test_constant_admittance_is_its_own_average():
    table = np.tile([1e-6 + 2e-5j, 3e-4 + 1e-3j], (4, 1))
    assert receiver.average_admittance([0, 0.4, 1.1, 3.3], table) == pytest.approx(table[0], rel=1e-12, abs=0)


def test_linear_admittance_averages_to_its_midpoint_value():
    """Y = (1 + V) (1 + 2j) mS on uneven levels over 0 to 3.3 V: the hand mean is 2.65 (1 + 2j) mS."""
    biases = [0, 0.2, 0.25, 1.0, 2.7, 3.3]
    table = np.array([[(1 + v) * (1 + 2j) * 1e-3, (1 + v) * 1e-3] for v in biases])
    assert receiver.average_admittance(biases, table) == pytest.approx([2.65e-3 * (1 + 2j), 2.65e-3], rel=1e-12,
                                                                       abs=0)


@pytest.mark.parametrize("biases, rows", [([0, 2, 1, 3], 4), ([0, 1, 1, 2], 4), ([0, math.nan, 2, 3], 4),
                                          ([0, 1, 2], 4), ([0], 1)])
def test_average_refuses_levels_it_cannot_integrate(biases, rows):
    with pytest.raises(receiver.ReceiverError):
        receiver.average_admittance(biases, np.ones((rows, 3), dtype=complex))


# the AC result file

PER_DECADE = 1
FREQUENCIES = (1e7, 1e8, 1e9, 1e10)
HEADER = " frequency           i(vin)              i(vin)             "


def block(scale=1.0, frequencies=FREQUENCIES):
    """One level's sweep as wrdata writes it: the current into vin, which is minus the pin's."""
    lines = [HEADER]
    for f in frequencies:
        lines.append(f" {f:.12e} {-1e-9 * scale * f / 1e7:.12e} {-2 * math.pi * f * 100e-15 * scale:.12e} ")
    return lines


def written(tmp_path, lines):
    path = tmp_path / receiver.ADMITTANCE
    path.write_text("\n".join(lines) + "\n")
    return path


def test_result_file_is_read_level_by_level(tmp_path):
    path = written(tmp_path, block(1.0) + block(2.0))
    frequencies, table = receiver.read_admittance(path, 2, PER_DECADE)
    assert frequencies == pytest.approx(FREQUENCIES, rel=1e-12)
    assert table.shape == (2, 4)
    assert table[1, 2] == pytest.approx(2e-7 + 2j * math.pi * 1e9 * 200e-15, rel=1e-9, abs=0)
    assert np.imag(table[0]) / (2 * math.pi * frequencies) == pytest.approx([100e-15] * 4, rel=1e-9, abs=0)


def refused_file(tmp_path, lines, match, levels=2):
    with pytest.raises(receiver.ReceiverError, match=match):
        receiver.read_admittance(written(tmp_path, lines), levels, PER_DECADE)


def test_missing_result_file_is_refused(tmp_path):
    with pytest.raises(receiver.ReceiverError, match="cannot read the AC result"):
        receiver.read_admittance(tmp_path / receiver.ADMITTANCE, 2, PER_DECADE)


def test_garbled_result_file_is_refused(tmp_path):
    refused_file(tmp_path, block()[1:] + block(), "does not begin with the columns")
    refused_file(tmp_path, [], "holds 0 sweeps for 2 bias levels")
    garbled = block() + block()
    garbled[3] = garbled[3].replace("e-", "x-", 1)
    refused_file(tmp_path, garbled, "line 4: cannot read")
    extra = block() + block()
    extra[7] += " 1.0"
    refused_file(tmp_path, extra, "line 8: cannot read")


def test_short_result_file_is_refused(tmp_path):
    refused_file(tmp_path, block(), "holds 1 sweeps for 2 bias levels")
    refused_file(tmp_path, block() + block()[:-1], "bias level 1 has 3 frequencies, not the 4")
    refused_file(tmp_path, block() + block(frequencies=(1e7, 1e8, 1e9, 2e10)), "bias level 1 has 4 frequencies")


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_non_finite_result_is_refused(tmp_path, word):
    lines = block() + block()
    words = lines[7].split()
    words[2] = word
    lines[7] = " ".join(words)
    refused_file(tmp_path, lines, "line 8: .* is not a number")


def test_frequencies_must_increase_within_a_sweep(tmp_path):
    lines = block() + block()
    lines[7], lines[8] = lines[8], lines[7]
    refused_file(tmp_path, lines, "line 9: 1e\\+08 Hz follows 1e\\+09 Hz")
    repeated = block() + block()
    repeated[8] = repeated[7]
    refused_file(tmp_path, repeated, "line 9: 1e\\+08 Hz follows 1e\\+08 Hz")


# the AC run on known cells

def test_known_pi_through_ngspice(tmp_path):
    """20 fF at the pin to iovss, and 90 fF behind 1.2 kohm split between iovss and iovdd, at every bias level.

    A missing 2 pi, the source's sign or a supply left to swing would move the pi by far more than the test allows.
    """
    cell, header = capacitor_cell(tmp_path, f"cnear pad iovss {NEAR:g}\nrin pad inner {R_IN:g}\n"
                                      "cfar1 inner iovss 60f\ncfar2 inner iovdd 30f")
    frequencies, mean = receiver.ac_run(cell, kit.corner(TYP), tmp_path / "run", step=0.5, header=header)
    pi = receiver.fit_pi(frequencies, mean, NEAR + FAR)
    assert (pi.c_near, pi.r_in, pi.c_far) == pytest.approx((NEAR, R_IN, FAR), rel=1e-5, abs=0)
    assert receiver.pi_error(frequencies, mean, pi) < 1e-3


def test_known_capacitor_through_ngspice_has_no_resistance(tmp_path):
    cell, header = capacitor_cell(tmp_path, "c1 pad iovss 70f\nc2 pad iovdd 40f")
    frequencies, mean = receiver.ac_run(cell, kit.corner(TYP), tmp_path / "run", step=0.5, header=header)
    pi = receiver.fit_pi(frequencies, mean, 110e-15)
    assert pi.r_in == 0.0 and pi.c_far == 0.0 and pi.c_near == 110e-15


def test_run_without_its_closing_count_is_an_error(tmp_path, monkeypatch):
    cell, header = capacitor_cell(tmp_path, "c1 pad iovss 110f")
    whole = receiver.admittance_deck

    def short(*args, **kwargs):
        text = whole(*args, **kwargs)
        closing = 'echo "levels = 8"'
        assert closing in text
        return text.replace(closing, "")

    monkeypatch.setattr(receiver, "admittance_deck", short)
    with pytest.raises(spice.RunError, match=f"{tmp_path / 'run'}: no result for levels"):
        receiver.ac_run(cell, kit.corner(TYP), tmp_path / "run", step=0.5, header=header)


def test_run_that_leaves_a_level_unwritten_is_an_error(tmp_path, monkeypatch):
    cell, header = capacitor_cell(tmp_path, "c1 pad iovss 110f")
    whole = receiver.admittance_deck

    def short(*args, **kwargs):
        text = whole(*args, **kwargs)
        lines = text.splitlines()
        lines.remove(next(line for line in reversed(lines) if line.startswith("wrdata")))
        return "\n".join(lines)

    monkeypatch.setattr(receiver, "admittance_deck", short)
    with pytest.raises(receiver.ReceiverError, match=f"{tmp_path / 'run'}: .* holds 7 sweeps for 8 bias levels"):
        receiver.ac_run(cell, kit.corner(TYP), tmp_path / "run", step=0.5, header=header)


@pytest.mark.parametrize("name", receiver.RECEIVERS)
def test_decks_hold_the_pins_of_the_capacitance_check(name):
    corner = kit.corner(TYP)
    cell = liberty.cell_of(name)
    biases = capacitance.levels(corner.iovdd)
    text = receiver.admittance_deck(cell, corner, biases)
    ours = {line for line in text.splitlines() if line.lower().startswith("v")}
    theirs = {line for line in capacitance.deck(cell, corner, biases)[0].splitlines() if line.lower().startswith("v")}
    assert ours == theirs and f"xdut {cell.ports} {name}" in text
    assert text.count("ac dec 40 1e+07 1e+10") == len(biases) == 1651
    assert ("option noopiter" in text.splitlines()) == ("InOut" in name)
