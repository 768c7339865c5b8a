"""Playback runs that must fail loudly, and points that once failed and must play: a run cut short, a changed cache
entry, a short window and two runs at once."""

import json
import re
from pathlib import Path

import pytest

from opxtalk import kit, spice
from opxtalk.xtalk import playback, sweep, workloads
from opxtalk.xtalk.solver import cases

TYP = "typ_1p2V_3p3V_25C"
OUT16, OUT30 = "sg13g2_IOPadOut16mA", "sg13g2_IOPadOut30mA"
CODE = Path(playback.__file__).read_text()
QUIET = playback.Case("quiet", {"aggressor": cases.Drive("low"), "victim": cases.Drive("rise")})
HELD = playback.Case("held low", {"aggressor": cases.Drive("rise"), "victim": cases.Drive("low")})


@pytest.fixture(scope="module")
def models():
    kit.write_netlist()
    return sweep.models(kit.corner(TYP))


def point_of(models, pad, slew):
    return playback.Point(pad, "local", workloads.read()["local"].line(1.0), 1, 0, slew, 0, models)


def job_of(point, case, folder, step=None):
    return point, case, playback.TRANSISTOR, step, playback.SEGMENTS, folder / "runs", folder / "cache"


def entries(folder):
    return sorted((folder / "cache").rglob("*.json"))


# Runs cut short

def test_run_cut_short_by_its_step_budget_fails_and_is_not_cached(models, tmp_path, monkeypatch):
    """A budget above the points that the largest step needs, but below those that ngspice takes through the edges,
    stops the run part of the way. It once measured "no transition" there and cached it."""
    point = point_of(models, OUT16, 0.1)
    _, _, end = playback.deck(point, QUIET)
    budget = spice.least_points(end, playback.STEPS["local"]) + 10
    control = spice.control
    monkeypatch.setattr(spice, "control", lambda measures, tstop, tmax: control(measures, tstop, tmax, steps=budget))

    with pytest.raises(spice.RunError, match=rf"the transient stopped at .* s of .* s, on its step budget of "
                                             rf"{budget:,} time points"):
        playback.play(job_of(point, QUIET, tmp_path))
    assert entries(tmp_path) == []


def test_step_that_cannot_reach_the_window_is_refused_before_a_run(models, tmp_path):
    """opxtalk playback --step 0.008 once ran five runs for five minutes each up to the step budget."""
    with pytest.raises(spice.RunError, match="needs at least .* time points, more than its step budget of 200,000"):
        playback.play(job_of(point_of(models, OUT16, 0.1), QUIET, tmp_path, step=8e-15))
    assert not (tmp_path / "runs").exists()
    assert entries(tmp_path) == []


# Changed cache entries

QUIET_FIGURES = {"initial": 0.0, "final": 3.3, "delay": 1.1e-9}


def plant(models, tmp_path, record):
    """Writes record as the cache entry of the quiet case's deck and gives the job and the entry's path."""
    point = point_of(models, OUT16, 0.1)
    name = spice.key(playback.deck(point, QUIET)[0], CODE)
    entry = tmp_path / "cache" / name[:2] / f"{name}.json"
    entry.parent.mkdir(parents=True)
    entry.write_text(json.dumps({"key": name, "folder": str(tmp_path / "runs"), **record}))
    return job_of(point, QUIET, tmp_path), entry


def signed(values):
    return {"values": values, "digest": spice.digest(values)}


@pytest.mark.parametrize("record, words", [
    (signed({"initial": 0.0, "final": 3.3}), "has no result for delay"),
    ({"values": {"initial": 0.0, "final": 3.3}, "digest": spice.digest(QUIET_FIGURES)}, "do not match their digest"),
    ({"values": QUIET_FIGURES | {"delay": 2.2e-9}, "digest": spice.digest(QUIET_FIGURES)},
     "do not match their digest"),
    ({"values": QUIET_FIGURES}, "do not match their digest"),
    (signed(QUIET_FIGURES | {"excursion": 0.1}), "a result excursion that its reader does not expect"),
    (signed(QUIET_FIGURES | {"delay": "1.1e-9"}), "delay is not a number"),
    (signed(QUIET_FIGURES | {"final": None}), "final is not a number")],
    ids=["delay removed", "delay removed under the old digest", "delay doubled", "no digest", "a figure added",
         "delay as text", "final null"])
def test_changed_cache_entry_is_refused(models, tmp_path, monkeypatch, record, words):
    """A cut entry once read as "no transition", and a doubled one was printed as 999.5% of the bound."""
    job, entry = plant(models, tmp_path, record)
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: pytest.fail("the deck was run again"))
    with pytest.raises(spice.RunError, match=re.escape(str(entry)) + ".*" + re.escape(words)):
        playback.play(job)


def test_entry_with_an_explicit_null_is_no_transition(models, tmp_path, monkeypatch):
    job, _ = plant(models, tmp_path, signed(QUIET_FIGURES | {"delay": None}))
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: pytest.fail("the deck was run again"))
    assert playback.play(job) == playback.Played("quiet", delay=None)


# Windows

def test_local_line_plays_back_at_large_input_slews(models):
    """The 16 mA and 30 mA pads at 1.1 ns and at the driver table's largest slew once failed as "window too short",
    because the window did not count the c2p ramp. Every case must now settle in its first window."""
    largest = max(models.tables[OUT16, "rise"].slews)
    jobs = []
    for pad in (OUT16, OUT30):
        for slew in (1.1, largest):
            figures = sweep.point(models, pad, workloads.read()["local"].line(1.0), 1, 0, slew)
            assert not [figure.error for figure in figures if figure.error]
            jobs += playback.point_jobs(point_of(models, pad, slew), figures[0].sources["victim"].t_r)

    for job, played in zip(jobs, spice.each(playback.play, jobs, "playback at large slews")):
        point, case = job[:2]
        where = f"{point.pad} at {point.slew:g} ns, {case.name}"
        if case.drives["victim"].switching:
            assert played.delay is not None, where
        else:
            assert played.height > 0.05 and None not in played.half, where
        assert spice.cached(playback.deck(*job[:5])[0], spice.CACHE, CODE), f"{where}: the first window did not settle"


def test_far_end_still_moving_is_run_again_with_its_window_doubled(models, tmp_path, monkeypatch):
    """At 0.6 of its window the quiet case ends in the victim's edge, and at 1.2 of it the far end has settled."""
    point, window = point_of(models, OUT16, 0.1), playback.window
    monkeypatch.setattr(playback, "window", lambda point, drives: 0.6 * window(point, drives))
    played = playback.play(job_of(point, QUIET, tmp_path))
    assert played.delay is not None

    # only the settled run is cached, and a second playback starts from it
    held = [spice.cached(playback.deck(point, QUIET, doublings=count)[0], tmp_path / "cache", CODE)
            for count in range(playback.DOUBLINGS + 1)]
    assert [bool(path) for path in held] == [False, True, False]
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: pytest.fail("a run was made again"))
    assert playback.play(job_of(point, QUIET, tmp_path)) == played


@pytest.mark.parametrize("case, words", [(QUIET, "a delay of 1234.50 ps"), (HELD, "an excursion of +40.0 mV with an "
                                                                                  "offset of +2.0 mV")])
def test_far_end_that_never_settles_fails_with_what_it_reached(models, tmp_path, monkeypatch, case, words):
    reached = {"initial": 0.0, "final": 3.3, "delay": 1234.5e-12} if case is QUIET else \
        {"initial": 0.0, "final": 0.002, "offset": 0.002, "excursion": 0.04, "time": 1e-9, "lead": None, "trail": None}
    ends = []

    def unsettled(folder, deck, expect, cache, measure, reader, nullable):
        ends.append(spice.transient(deck)[0])
        raise playback.Unsettled(f"{folder}: the far end still moves by 6.0 mV", reached)

    monkeypatch.setattr(spice, "cached_run", unsettled)
    with pytest.raises(spice.RunError, match=r"still moves by 6.0 mV, with the window doubled 2 times, and it "
                                             rf"reached {re.escape(words)} there"):
        playback.play(job_of(point_of(models, OUT16, 0.1), case, tmp_path))
    assert ends == pytest.approx([ends[0], 2 * ends[0], 4 * ends[0]], rel=1e-5)


def test_cached_longer_window_is_taken_first(models, tmp_path, monkeypatch):
    point, asked = point_of(models, OUT16, 0.1), []
    longer = playback.deck(point, QUIET, doublings=1)[0]
    monkeypatch.setattr(spice, "cached", lambda deck, cache, reader: Path("entry") if deck == longer else None)

    def answered(folder, deck, expect, cache, measure, reader, nullable):
        asked.append(deck)
        return QUIET_FIGURES | {"delay": 1e-9}

    monkeypatch.setattr(spice, "cached_run", answered)
    assert playback.play(job_of(point, QUIET, tmp_path)).delay == 1e-9
    assert asked == [longer]


# Runs at once

def test_two_playbacks_that_differ_only_in_slew_run_at_once(models, tmp_path, monkeypatch):
    """Their run folders once had the same name, and one run emptied the other's folder while it ran."""
    monkeypatch.setenv("OPXTALK_WORKERS", "2")
    jobs = [job_of(point_of(models, OUT16, slew), QUIET, tmp_path) for slew in (0.3, 0.4)]
    played = spice.each(playback.play, jobs, "two playbacks at once")
    assert None not in [one.delay for one in played]
    assert played[0].delay != played[1].delay

    folders = {json.loads(path.read_text())["folder"] for path in entries(tmp_path)}
    assert len(folders) == 2
    assert all((Path(folder) / playback.FAR).is_file() for folder in folders)
