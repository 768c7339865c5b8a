"""The xtalk bench's judgement of the solver against the playback, on hand-made figures."""

import re

import pytest

from opxtalk import kit
from opxtalk.benches import xtalk
from opxtalk.xtalk import playback, sweep
from opxtalk.xtalk.solver import cases

CORNER = kit.corner("typ_1p2V_3p3V_25C")
PAD = "sg13g2_IOPadOut16mA"
PS, NS = 1e-12, 1e-9
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")
FIGURES = ["delay_error_of_bound_pct", "push_out_error_of_bound_pct", "glitch_error_mv", "points"]

# delays (s) of the three switching cases and excursions (V) of the two held ones
BASE = {"quiet": 500 * PS, "same": 400 * PS, "opposite": 620 * PS, "held low": 0.3, "held high": -0.25}


def solved(values, refused=()):
    """[sweep.Figure] of the five cases."""
    found = []
    for name, _, victim in sweep.CASES:
        if name in refused:
            found.append(sweep.Figure(name, error="the load is outside the table"))
        elif victim in cases.EDGES:
            found.append(sweep.Figure(name, delay=values[name]))
        else:
            found.append(sweep.Figure(name, glitch=cases.Glitch(values[name], None, 0.0)))
    return found


def played(values):
    """[playback.Played] of the five cases."""
    return [playback.Played(name, delay=values[name]) if victim in cases.EDGES else
            playback.Played(name, excursion=values[name], half=(None, None), offset=0.0)
            for name, _, victim in sweep.CASES]


def judged(mine=None, theirs=None, number=1, pad=PAD, workload="local", refused=()):
    return xtalk.judge(number, pad, workload, solved(BASE | (mine or {}), refused), played(BASE | (theirs or {})))


def figures(lines):
    return {match[1]: float(match[2]) for line in lines if (match := FIGURE.match(line))}


# Bounds

@pytest.mark.parametrize("delay, error, passes", [
    (1 * NS, 49.9 * PS, True), (1 * NS, -49.9 * PS, True), (1 * NS, 50.1 * PS, False), (1 * NS, -50.1 * PS, False),
    (20 * PS, 1.99 * PS, True), (20 * PS, -1.99 * PS, True), (20 * PS, 2.01 * PS, False), (20 * PS, -2.01 * PS, False)])
def test_delay_bound_is_5_pct_or_2_ps_of_the_playback(delay, error, passes):
    """At 1 ns the bound is 50 ps, and at 20 ps the floor of 2 ps stands."""
    one = judged({"same": delay + error}, {"same": delay})
    assert one.delays["same"] == pytest.approx(abs(error) / max(0.05 * delay, 2 * PS), rel=1e-9)
    assert one.met == passes, one.summary()


@pytest.mark.parametrize("opposite, error, passes", [
    (620 * PS, 5.99 * PS, True), (620 * PS, -5.99 * PS, True), (620 * PS, 6.01 * PS, False),
    (520 * PS, 1.99 * PS, True), (520 * PS, -1.99 * PS, True), (520 * PS, 2.01 * PS, False)])
def test_push_out_bound_is_5_pct_or_2_ps_of_the_playback(opposite, error, passes):
    """A push-out of 120 ps has a bound of 6 ps, and one of 20 ps the floor of 2 ps. The opposite delay's own
    error stays under a fifth of its bound."""
    one = judged({"opposite": opposite + error}, {"opposite": opposite})
    assert one.push_out == pytest.approx(abs(error) / max(0.05 * (opposite - BASE["quiet"]), 2 * PS), rel=1e-9)
    assert one.delay_share < 0.2
    assert one.met == passes, one.summary()


@pytest.mark.parametrize("case", ["held low", "held high"])
@pytest.mark.parametrize("error, passes", [(0.0999, True), (-0.0999, True), (0.1001, False), (-0.1001, False)])
def test_glitch_bound_is_100_mv(case, error, passes):
    one = judged({case: BASE[case] + error})
    assert one.glitches[case] == pytest.approx(abs(error), rel=1e-9)
    assert one.met == passes
    assert f"glitch {abs(error) * 1e3:.1f} mV" in one.summary()


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_case_of_a_point_in_either_order(reverse):
    """same is 40% and opposite 70% of its bound, or the other way round; the glitches likewise."""
    shares = (0.4, 0.7)[::-1] if reverse else (0.4, 0.7)
    heights = (0.03, 0.08)[::-1] if reverse else (0.03, 0.08)
    mine = {name: BASE[name] + share * 0.05 * BASE[name] for name, share in zip(("same", "opposite"), shares)}
    mine |= {name: BASE[name] + height for name, height in zip(("held low", "held high"), heights)}
    one = judged(mine)
    assert one.delay_share == pytest.approx(0.7, rel=1e-9)
    assert one.glitch_error == pytest.approx(0.08, rel=1e-9)


# What cannot be compared

def test_report_lines_name_each_bound_and_the_victims_edge():
    one = judged({"quiet": 512 * PS, "opposite": 655 * PS}, {"quiet": 500 * PS, "opposite": 610 * PS})
    # quiet 12 ps of max(25 ps, 2 ps); push-out 143 ps against 110 ps, so 33 ps of max(5.5 ps, 2 ps)
    assert one.lines[0] == "quiet delay, victim rising, solver 512.00 ps, playback 500.00 ps, 48.0% of max(5% of " \
                           "the playback's delay, 2 ps)"
    assert one.lines[-1] == "push-out solver 143.00 ps, playback 110.00 ps, 600.0% of max(5% of the playback's " \
                            "push-out, 2 ps)"


def test_refused_case_is_a_miss():
    one = judged(refused=("same",))
    assert "same" not in one.delays
    assert one.misses == ["same: the solver refused it: the load is outside the table"]
    assert not one.met


@pytest.mark.parametrize("mine, theirs, text", [
    (None, 400 * PS, "same: solver no transition, playback 400.00 ps"),
    (400 * PS, None, "same: solver 400.00 ps, playback no transition")])
def test_no_transition_on_one_side_is_a_miss(mine, theirs, text):
    one = judged({"same": mine}, {"same": theirs})
    assert one.misses == [text]
    assert not one.met


def test_no_transition_on_both_sides_is_met():
    one = judged({"same": None}, {"same": None})
    assert "same" not in one.delays and not one.misses
    assert one.met


def test_cases_that_differ_fail():
    mine = solved(BASE)
    with pytest.raises(xtalk.XtalkError, match="point 3"):
        xtalk.judge(3, PAD, "local", mine, played(BASE)[:-1])
    renamed = played(BASE)[:-1] + [playback.Played("held up", excursion=-0.25, half=(None, None), offset=0.0)]
    with pytest.raises(xtalk.XtalkError, match="point 3"):
        xtalk.judge(3, PAD, "local", mine, renamed)


@pytest.mark.parametrize("case, mine, theirs", [("held low", 0.3, -0.04), ("held high", 0.25, -0.31)])
def test_glitch_of_the_wrong_sign_costs_both_heights(case, mine, theirs):
    """With the aggressor's edges swapped the solver's glitch points away from the playback's."""
    one = judged({case: mine}, {case: theirs})
    assert one.glitches[case] == pytest.approx(abs(mine) + abs(theirs), rel=1e-9)
    assert not one.met


# Glitch timing

def glitch_pair(lead=1.9 * NS, trail=2.3 * NS, time=2.0 * NS, played_half=(1.9 * NS, 2.3 * NS)):
    """The solver's Glitch and the playback's Played of held low; the playback's width is 400 ps."""
    return (cases.Glitch(0.3, time, 0.0, (lead, trail)),
            playback.Played("held low", excursion=0.3, time=2.0 * NS, half=played_half, offset=0.0))


@pytest.mark.parametrize("shift, passes", [(39.9 * PS, True), (-39.9 * PS, True), (40.1 * PS, False),
                                           (-40.1 * PS, False)])
def test_leading_crossing_within_a_tenth_of_the_width(shift, passes):
    timing, misses = xtalk.glitch_timing(*glitch_pair(lead=1.9 * NS + shift), peak=False)
    assert not misses
    assert [one.what for one in timing] == ["held low leading half", "held low trailing half"]
    assert timing[0].allowed == pytest.approx(40 * PS, rel=1e-9)
    assert (timing[0].share <= 1) == passes
    assert timing[1].share == pytest.approx(0.0, abs=1e-9)


def test_peak_time_is_compared_only_when_asked():
    pair = glitch_pair(time=2.1 * NS)
    assert [one.what for one in xtalk.glitch_timing(*pair, peak=False)[0]] == \
        ["held low leading half", "held low trailing half"]
    timing, _ = xtalk.glitch_timing(*pair, peak=True)
    assert timing[-1].what == "held low peak"
    assert timing[-1].share == pytest.approx(2.5, rel=1e-9)


def test_playback_without_a_trailing_crossing_is_a_miss():
    timing, misses = xtalk.glitch_timing(*glitch_pair(played_half=(1.9 * NS, None)), peak=True)
    assert timing == []
    assert misses == ["held low: the playback's glitch has no width at half height"]


# The report

def pending_of(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("# open items\n" + "".join(f"{xtalk.pending_key(pad, workload, CORNER.name)}  a miss of the "
                                               f"solver\n" for pad, workload in rows))
    return path


def test_listed_point_that_misses_is_dropped(tmp_path):
    listed = judged({"same": 460 * PS}, number=1)
    kept = judged({"same": 408 * PS}, number=2, pad="sg13g2_IOPadOut4mA")
    lines = xtalk.report([listed, kept], CORNER.name, pending_of(tmp_path, (PAD, "local")))
    assert [line.split(" = ")[0] for line in lines[:4]] == FIGURES
    # only point 2 remains: 8 ps of a 20 ps bound
    assert figures(lines) == pytest.approx({"delay_error_of_bound_pct": 40, "push_out_error_of_bound_pct": 0,
                                            "glitch_error_mv": 0, "points": 1})
    assert f"point 1 ({PAD}, local) dropped, listed in signoff/pending: delay 300.0%, push-out 0.0%, " \
           f"glitch 0.0 mV" in lines
    assert any(line.startswith("point 2 (sg13g2_IOPadOut4mA, local) compared: ") for line in lines)


def test_listed_point_that_meets_every_bound_fails(tmp_path):
    with pytest.raises(xtalk.XtalkError, match=f"point 1 .*{re.escape(xtalk.pending_key(PAD, 'local', CORNER.name))}"
                       " must leave signoff/pending"):
        xtalk.report([judged({"same": 408 * PS})], CORNER.name, pending_of(tmp_path, (PAD, "local")))


def test_unlisted_point_that_misses_stays_in_the_figures(tmp_path):
    lines = xtalk.report([judged({"same": 408 * PS}, number=1), judged({"same": 460 * PS}, number=2,
                                                                      pad="sg13g2_IOPadOut4mA")],
                         CORNER.name, pending_of(tmp_path, ("sg13g2_IOPadOut30mA", "long")))
    assert figures(lines)["delay_error_of_bound_pct"] == pytest.approx(300)
    assert figures(lines)["points"] == 2


@pytest.mark.parametrize("case, blocked", [("quiet", ["delay_error_of_bound_pct", "push_out_error_of_bound_pct"]),
                                           ("same", ["delay_error_of_bound_pct"]),
                                           ("held low", ["glitch_error_mv"])])
def test_unlisted_point_that_cannot_be_compared_leaves_its_figures_out(tmp_path, case, blocked):
    """The figures that the refused case would give are not printed, so their rows fail, and the others stand."""
    lines = xtalk.report([judged(number=1), judged(number=2, pad="sg13g2_IOPadOut4mA", refused=(case,))],
                         CORNER.name, pending_of(tmp_path))
    reason = f"point 2 (sg13g2_IOPadOut4mA, local) could not be compared, and no row of signoff/pending drops its " \
             f"table: {case}: the solver refused it"
    assert lines[:3] == [f"no {name}: {reason}: the load is outside the table" if name in blocked else f"{name} = 0"
                         for name in FIGURES[:3]]
    assert lines[3] == "points = 2"


def test_blocked_figure_gives_the_case_that_blocks_it(tmp_path):
    """A refused delay case comes first among the misses but leaves the glitch figure alone."""
    lines = xtalk.report([judged(refused=("same", "held high"))], CORNER.name, pending_of(tmp_path))
    assert lines[0].startswith("no delay_error_of_bound_pct: ") and "same: the solver refused it" in lines[0]
    assert lines[2].startswith("no glitch_error_mv: ") and "held high: the solver refused it" in lines[2]
    assert lines[1] == "push_out_error_of_bound_pct = 0"


def test_every_point_dropped_leaves_every_figure_out(tmp_path):
    lines = xtalk.report([judged({"same": 460 * PS}, number=1), judged(number=2, refused=("quiet",),
                                                                       pad="sg13g2_IOPadOut4mA")],
                         CORNER.name, pending_of(tmp_path, (PAD, "local"), ("sg13g2_IOPadOut4mA", "local")))
    assert lines[:4] == [f"no {name}: every point of the sample is dropped at {CORNER.name}" for name in FIGURES[:3]] \
        + ["points = 0"]
    assert figures(lines) == {"points": 0}


def test_report_without_dropping_keeps_listed_points(tmp_path):
    pending = pending_of(tmp_path, (PAD, "local"), ("sg13g2_IOPadOut4mA", "local"))
    lines = xtalk.report([judged({"same": 460 * PS}, number=1), judged(number=2, pad="sg13g2_IOPadOut4mA")],
                         CORNER.name, pending, drop=False)
    assert figures(lines) == pytest.approx({"delay_error_of_bound_pct": 300, "push_out_error_of_bound_pct": 0,
                                            "glitch_error_mv": 0, "points": 2})
    assert not [line for line in lines if "dropped" in line]


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(kit.KitError, match="cannot read the pending list"):
        xtalk.report([judged()], CORNER.name, tmp_path / "pending")


@pytest.mark.parametrize("reverse", [False, True])
def test_report_takes_the_worst_point_in_either_order(tmp_path, reverse):
    """Point 1 has the worse delay and point 2 the worse push-out and glitch."""
    first = judged({"same": 416 * PS, "held low": 0.33}, number=1)
    second = judged({"same": 404 * PS, "opposite": 623 * PS, "held high": -0.32}, number=2,
                    pad="sg13g2_IOPadOut4mA")
    points = [second, first] if reverse else [first, second]
    lines = xtalk.report(points, CORNER.name, pending_of(tmp_path))
    # same: 16 ps of 20 ps; push-out: 3 ps of 6 ps; held high: 70 mV
    assert figures(lines) == pytest.approx({"delay_error_of_bound_pct": 80, "push_out_error_of_bound_pct": 50,
                                            "glitch_error_mv": 70, "points": 2})
    assert [line.split(" (")[0] for line in lines if line.startswith("point ")] == \
        [f"point {one.number}" for one in points]


def test_hand_check_of_one_point(tmp_path):
    mine = {"quiet": 512 * PS, "same": 431 * PS, "opposite": 655 * PS, "held low": 0.310, "held high": -0.205}
    theirs = {"quiet": 500 * PS, "same": 425 * PS, "opposite": 610 * PS, "held low": 0.280, "held high": -0.260}
    lines = xtalk.report([judged(mine, theirs)], CORNER.name, pending_of(tmp_path))

    # quiet 12 ps of 25 ps, same 6 ps of 21.25 ps, opposite 45 ps of 30.5 ps = 147.54%
    delay = 45 / 30.5 * 100
    # push-out solver 655 - 512 = 143 ps, playback 610 - 500 = 110 ps, so 33 ps of max(5.5 ps, 2 ps) = 600%
    push_out = 33 / 5.5 * 100
    # held low |310 - 280| = 30 mV, held high |-205 + 260| = 55 mV
    glitch = 55
    assert [line.split(" = ")[0] for line in lines[:4]] == FIGURES
    assert figures(lines) == pytest.approx({"delay_error_of_bound_pct": delay, "push_out_error_of_bound_pct": push_out,
                                            "glitch_error_mv": glitch, "points": 1}, rel=1e-3)
    assert lines[4].startswith(f"point 1 ({PAD}, local) compared: delay 147.5%, push-out 600.0%, glitch 55.0 mV")


# Arguments

def stopped(*args, **kwargs):
    raise AssertionError("the bench went on past its arguments")


@pytest.mark.parametrize("argument, edge, past, words", [
    ("--step", ["1e-311"], "0", "ps is no step for ngspice, which needs a finite step above zero"),
    ("--step", ["1e-311"], "1e-312", "ps is no step for ngspice, which needs a finite step above zero"),
    ("--step", ["1e-311"], "-5e-324", "ps is no step for ngspice, which needs a finite step above zero"),
    ("--step", ["1e-311"], "inf", "ps is no step for ngspice, which needs a finite step above zero"),
    ("--step", ["1e-311"], "nan", "ps is no step for ngspice, which needs a finite step above zero"),
    ("--step", ["1e-311"], "one", "is not a number of ps"),
    ("--step", ["1e-311"], "", "is not a number of ps"),
    ("--points", ["1", "8"], "0", "is not a point of the CI sample, 1 to 8"),
    ("--points", ["1", "8"], "9", "is not a point of the CI sample, 1 to 8"),
    ("--points", ["1", "8"], "2.5", "is not a point of the CI sample, 1 to 8"),
    ("--points", ["1", "8"], "", "is not a point of the CI sample, 1 to 8")])
def test_bench_takes_its_limits_and_refuses_just_past_them(argument, edge, past, words, monkeypatch, capsys):
    """--points 9 once ran nothing and printed points = 0, and --step inf reached ngspice. A step of 1e-312 ps is
    zero in s."""
    taken = []

    def solve_sample(models, table, numbers=None):
        taken.append(numbers)
        return []

    def play_sample(sampled, kind, step):
        taken.append(step)
        raise xtalk.XtalkError("stopped after the arguments")

    monkeypatch.setattr(kit, "write_netlist", lambda: None)
    monkeypatch.setattr(xtalk, "solve_sample", solve_sample)
    monkeypatch.setattr(xtalk, "play_sample", play_sample)
    assert xtalk.main(["--corner", CORNER.name, argument, *edge]) == 1
    assert taken == ([[1, 8], None] if argument == "--points" else [None, 1e-311 * 1e-12])
    assert "stopped after the arguments" in capsys.readouterr().err

    monkeypatch.setattr(xtalk, "solve_sample", stopped)
    with pytest.raises(SystemExit) as stop:
        xtalk.main(["--corner", CORNER.name, f"{argument}={past}"])
    assert stop.value.code == 2
    assert f"argument {argument}: {past!r} {words}" in capsys.readouterr().err
