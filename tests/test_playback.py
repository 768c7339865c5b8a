"""The playback's far-end measurement on written waveforms, and its deck."""

import math
import re

import numpy as np
import pytest

from opxtalk import kit, liberty
from opxtalk.xtalk import playback, sweep, workloads
from opxtalk.xtalk.solver import Source, cases
from spoiled import spoiled

CORNER = kit.corner("typ_1p2V_3p3V_25C")
IOVDD = CORNER.iovdd
START = 1e-9
PS, NS = 1e-12, 1e-9
TIMES = np.arange(1001) * 10 * PS


def write_far(folder, volts, times=TIMES):
    """A far.txt as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    folder.mkdir(parents=True, exist_ok=True)
    rows = "".join(f" {time:.9e}  {volt:.9e}\n" for time, volt in zip(times, volts))
    (folder / playback.FAR).write_text(" time                v(v64)\n" + rows)
    return folder


def corners_of(points):
    """The waveform through (ns, V) corners, sampled every 10 ps over 10 ns."""
    times, volts = zip(*points)
    return np.interp(TIMES, np.array(times) * NS, volts)


def pulse(peak, height, width):
    return height * np.exp(-0.5 * ((TIMES - peak) / width) ** 2)


def measured(tmp_path, volts, victim, sense=1.0):
    return playback.measure(write_far(tmp_path / "run", volts), START, IOVDD, victim, sense)


# A switching victim

def test_rising_delay_is_the_last_of_three_crossings(tmp_path):
    # up at 1.365 ns, down at 1.45 ns and up again at 1.5 + 0.35 / 2.0 * 0.2 = 1.535 ns
    volts = corners_of([(0, 0), (1.2, 0), (1.4, 2.0), (1.5, 1.3), (1.7, IOVDD), (10, IOVDD)])
    assert playback.crossings(TIMES, volts, IOVDD / 2) == pytest.approx([1.365 * NS, 1.45 * NS, 1.535 * NS],
                                                                         abs=1e-3 * PS)
    found = measured(tmp_path, volts, "rise")
    assert found["delay"] == pytest.approx(535 * PS, abs=1e-3 * PS)
    assert found["final"] == pytest.approx(IOVDD)


def test_falling_delay_is_the_last_of_three_crossings(tmp_path):
    # the last crossing lies at 1.5 + 0.55 / 2.2 * 0.3 = 1.575 ns
    volts = corners_of([(0, IOVDD), (1.2, IOVDD), (1.4, 1.0), (1.5, 2.2), (1.8, 0), (10, 0)])
    assert len(playback.crossings(TIMES, volts, IOVDD / 2)) == 3
    assert measured(tmp_path, volts, "fall")["delay"] == pytest.approx(575 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("victim, points", [
    ("rise", [(0, 0), (1.2, 0), (1.4, 2.0), (1.7, 1.2), (10, 1.2)]),
    ("fall", [(0, IOVDD), (1.2, IOVDD), (1.4, 1.3), (1.7, 2.1), (10, 2.1)])])
def test_victim_that_settles_short_of_half_has_no_transition(tmp_path, victim, points):
    """The far end passes half of iovdd and comes back, so it crosses twice but does not switch."""
    volts = corners_of(points)
    assert len(playback.crossings(TIMES, volts, IOVDD / 2)) == 2
    found = measured(tmp_path, volts, victim)
    assert found["delay"] is None
    assert playback.played("quiet", victim, found).delay is None


# A held victim

@pytest.mark.parametrize("offset", [0.0, 0.02])
@pytest.mark.parametrize("victim, sense", [("low", 1.0), ("high", -1.0)])
def test_glitch_of_a_held_victim(tmp_path, victim, sense, offset):
    """A Gaussian pulse whose peak lies 3 ps past a sample, on top of an offset that settles before it."""
    peak, height, width = 2.013 * NS, 0.4, 100 * PS
    rail = cases.rail(victim, IOVDD)
    settling = corners_of([(0, 0), (1.0, 0), (1.5, offset), (10, offset)])
    found = measured(tmp_path, rail + sense * (settling + pulse(peak, height, width)), victim, sense)

    assert found["offset"] == pytest.approx(sense * offset, abs=1e-9)
    assert found["excursion"] == pytest.approx(sense * (height + offset), rel=1e-4)
    nearest = TIMES[np.argmin(np.abs(TIMES - peak))]
    assert abs(found["time"] + START - peak) < 0.1 * abs(nearest - peak)

    # the half-height level counts from the rail, so the pulse itself reaches (height - offset) / 2 there
    half = width * math.sqrt(2 * math.log(2 * height / (height - offset)))
    assert found["lead"] == pytest.approx(peak - half - START, abs=0.1 * PS)
    assert found["trail"] == pytest.approx(peak + half - START, abs=0.1 * PS)

    held = playback.played("held", victim, found)
    assert held.half == (found["lead"], found["trail"])
    assert held.height == pytest.approx(height + offset, rel=1e-4)


def test_glitch_that_settles_above_half_has_no_trailing_crossing(tmp_path):
    """The far end ramps to 0.3 V and a 0.1 V pulse rides on it, so it never comes back below half of its 0.4 V
    peak and its trailing crossing lies past the window."""
    # the ramp rises 1 V/ns from 1.5 ns, and it crosses half of the peak where the pulse is six widths away
    volts = corners_of([(0, 0), (1.5, 0), (1.8, 0.3), (10, 0.3)]) + pulse(2.003 * NS, 0.1, 50 * PS)
    found = measured(tmp_path, volts, "low")
    assert found["excursion"] == pytest.approx(0.4, rel=1e-4)
    assert found["lead"] == pytest.approx(1.5 * NS + found["excursion"] / 2 * NS - START, abs=1e-3 * PS)
    assert found["trail"] is None
    assert playback.played("held low", "low", found).half == (found["lead"], None)


@pytest.mark.parametrize("victim, sense", [("low", 1.0), ("high", -1.0)])
def test_far_end_that_only_settles_gives_its_offset(tmp_path, victim, sense):
    moved = np.where(TIMES > START, 0.03 * (1 - np.exp(-(TIMES - START) / (300 * PS))), 0.0)
    found = measured(tmp_path, cases.rail(victim, IOVDD) + sense * moved, victim, sense)
    assert found["excursion"] == found["offset"] == pytest.approx(sense * 0.03, rel=1e-9)
    assert found["time"] is found["lead"] is found["trail"] is None
    assert playback.played("held", victim, found).time is None


# Settling, reading and crossing

@pytest.mark.parametrize("share, passes", [(0.98, True), (1.02, False)])
def test_far_end_moving_over_the_last_tenth_fails(tmp_path, share, passes):
    moved = share * playback.SETTLED_VOLTS
    volts = corners_of([(0, 0), (9.5, 0), (10, moved)])
    folder = write_far(tmp_path / "moving", volts)
    if passes:
        assert playback.measure(folder, START, IOVDD, "low", 1.0)["final"] == pytest.approx(moved)
    else:
        with pytest.raises(playback.PlaybackError, match=re.escape(str(folder))):
            playback.measure(folder, START, IOVDD, "low", 1.0)


def test_read_far_gives_times_and_volts(tmp_path):
    volts = corners_of([(0, 0), (10, 1)])
    times, read = playback.read_far(write_far(tmp_path, volts))
    assert times == pytest.approx(TIMES, abs=1e-21)
    assert read == pytest.approx(volts, abs=1e-9)


@pytest.mark.parametrize("text", [
    None,
    "time\n" + "".join(f"{i}e-11\n" for i in range(20)),
    "time v(v64)\n" + "".join(f"{i}e-11 {'nan' if i == 7 else 0.1}\n" for i in range(20)),
    "time v(v64)\n" + "".join(f"{i if i != 12 else 11}e-11 0.1\n" for i in range(20)),
    ""], ids=["missing", "one column", "nan", "times repeat", "empty"])
def test_read_far_refuses_a_bad_file(tmp_path, text):
    if text is not None:
        (tmp_path / playback.FAR).write_text(text)
    with pytest.raises(playback.PlaybackError, match=re.escape(str(tmp_path))):
        playback.read_far(tmp_path)


def test_crossings_interpolate_both_ways():
    times = np.array([0.0, 1.0, 3.0]) * NS
    assert playback.crossings(times, np.array([0.0, 2.0, 0.0]), 0.5) == pytest.approx([0.25 * NS, 2.5 * NS])
    assert playback.crossings(times, np.array([2.0, 0.0, 2.0]), 1.5) == pytest.approx([0.25 * NS, 2.5 * NS])
    assert playback.crossings(times, np.array([0.0, 2.0, 3.0]), 4.0) == []


def test_crossing_on_a_sample_counts_once():
    """A sample that lies exactly on the level is a crossing where its neighbours lie on either side."""
    times = np.array([0.0, 1.0, 2.0]) * NS
    assert playback.crossings(times, np.array([0.0, 1.0, 2.0]), 1.0) == pytest.approx([1.0 * NS])


# The c2p ramp

def pwl_of(line):
    values = [float(word) for word in re.search(r"pwl\((.*)\)", line)[1].split()]
    return np.array(values[0::2]), np.array(values[1::2])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_c2p_ramp_crosses_half_at_the_given_time(edge):
    at, slew = 1.2 * NS, 0.1
    line = playback.c2p_source("c2pv", "c2pv", cases.Drive(edge), at, CORNER, slew)
    assert line.startswith("vc2pv c2pv 0 pwl(")
    times, volts = pwl_of(line)
    assert playback.crossings(times, volts, CORNER.vdd / 2) == pytest.approx([at], abs=1e-3 * PS)

    # the slew is the 10% to 90% time, as the driver tables were characterised
    tenth, ninth = (playback.crossings(times, volts, share * CORNER.vdd)[0] for share in (0.1, 0.9))
    assert abs(ninth - tenth) == pytest.approx(slew * NS, abs=1e-3 * PS)


def test_c2p_held_and_early_ramps():
    assert playback.c2p_source("c2pa", "c2pa", cases.Drive("low"), 1 * NS, CORNER, 0.1) == "vc2pa c2pa 0 0"
    assert playback.c2p_source("c2pa", "c2pa", cases.Drive("high"), 1 * NS, CORNER, 0.1) == "vc2pa c2pa 0 1.2"
    with pytest.raises(playback.PlaybackError, match="before ngspice's DC point"):
        playback.c2p_source("c2pv", "c2pv", cases.Drive("rise"), 50 * PS, CORNER, 0.1)


# The deck

@pytest.fixture(scope="module")
def models():
    return sweep.models(CORNER)


def point_of(models, pad):
    return playback.Point(pad, "local", workloads.read()["local"].line(1.0), 2, 0, 0.1, 0, models)


QUIET = {"aggressor": cases.Drive("low"), "victim": cases.Drive("rise")}
SOURCES = {"aggressor": Source(0.0, 0.0, 0.0, 0.0, 120.0), "victim": Source(0.0, IOVDD, 0.3 * NS, 0.2 * NS, 80.0)}


def instances(text, prefix):
    return [line.split() for line in text.splitlines() if line.startswith(prefix)]


def series_resistors(text, tag):
    return [line for line in text.splitlines() if re.match(rf"r{tag}\d+ ", line)]


@pytest.mark.parametrize("pad, receiving", [("sg13g2_IOPadOut16mA", "sg13g2_IOPadIn"),
                                            ("sg13g2_IOPadInOut16mA", "sg13g2_IOPadInOut16mA")])
def test_transistor_deck(models, pad, receiving):
    text, start, end = playback.deck(point_of(models, pad), playback.Case("quiet", QUIET))
    lines = text.splitlines()
    assert lines[0] == (f"* opxtalk: playback with transistor: {pad} pair on the 1 mm local line, k = 2, w = 0, "
                        f"slew 0.1 ns, quiet (aggressor low, victim rise), 64 segments, typ_1p2V_3p3V_25C")
    assert [words[-1] for words in instances(text, "xdrive")] == [pad, pad]
    assert [words[-1] for words in instances(text, "xreceive")] == [receiving, receiving]
    assert len(series_resistors(text, "a")) == len(series_resistors(text, "v")) == 64
    assert "wrdata far.txt v(v64)" in lines
    assert start < end

    # the victim's c2p crosses vdd/2 at start
    times, volts = pwl_of(next(line for line in lines if line.startswith("vc2pv ")))
    assert playback.crossings(times, volts, CORNER.vdd / 2) == pytest.approx([start], abs=1e-3 * PS)

    # an in/out receiving pad listens with its driver off
    ports = liberty.cell_of(receiving).ports.split()
    if "c2p_en" in ports:
        for words in instances(text, "xreceive"):
            enable = words[1:-1][ports.index("c2p_en")]
            assert f"v{enable} {enable} 0 0" in lines


def test_driver_models_deck(models):
    text, start, _ = playback.deck(point_of(models, "sg13g2_IOPadOut16mA"), playback.Case("quiet", QUIET, SOURCES),
                                   playback.DRIVER_MODELS)
    assert not instances(text, "xdrive")
    assert [words[0] for words in instances(text, "vth")] == ["vtha", "vthv"]
    assert len(instances(text, "rth")) == 2
    assert len(instances(text, "xreceive")) == 2

    # the solver's ramp counts from the victim's c2p crossing
    times, _ = pwl_of(next(line for line in text.splitlines() if line.startswith("vthv ")))
    assert times[1] == pytest.approx(start + 0.3 * NS, abs=1e-3 * PS)


def test_receiver_pis_deck(models):
    text, _, _ = playback.deck(point_of(models, "sg13g2_IOPadOut16mA"), playback.Case("quiet", QUIET),
                               playback.RECEIVER_PIS)
    assert not instances(text, "xreceive")
    assert len(instances(text, "xdrive")) == 2
    assert [words[0] for words in instances(text, "cnear")] == ["cneara", "cnearv"]


def test_unknown_deck_kind_fails(models):
    with pytest.raises(playback.PlaybackError, match="no playback of kind 'ideal'"):
        playback.deck(point_of(models, "sg13g2_IOPadOut16mA"), playback.Case("quiet", QUIET), "ideal")


def test_undecodable_far_end_is_refused(tmp_path):
    path = tmp_path / playback.FAR
    path.write_text(" time                v(v64)\n" + "".join(f" {k * 1e-11:.9e}  {k * 1e-3:.9e}\n" for k in range(20)))
    words = spoiled(path, "1.900000000e-02")
    assert "(line 21)" in words
    with pytest.raises(playback.PlaybackError, match=re.escape(words.replace(": byte", ": cannot read the far end: byte"))):
        playback.read_far(tmp_path)
