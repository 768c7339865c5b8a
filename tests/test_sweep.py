"""The five cases of one point, and the solve command."""

import shutil
import subprocess
import sys

import numpy as np
import pytest

from opxtalk import cli, kit, spice
from opxtalk.pads import characteristic, receiver
from opxtalk.xtalk import playback, sweep, workloads
from opxtalk.xtalk.solver import SolverError, cases, newton

from solver_cases import IOVDD, table

CORNER = kit.corner("typ_1p2V_3p3V_25C")
PAD = "sg13g2_IOPadOut16mA"


def curve(state, saturation=20e-3, knee=0.5):
    volts = np.linspace(0.0, IOVDD, 67)
    volts = volts if state == "low" else volts[::-1]
    depths = np.abs(volts - (0.0 if state == "low" else IOVDD))
    return characteristic.Curve(PAD, CORNER.name, state, IOVDD, tuple(volts), tuple(saturation * np.tanh(depths / knee)))


def own_models(loads=(0.05, 0.5, 5.0, 50.0)):
    tables = {(PAD, edge): table(PAD, edge, 0.6e-9, 0.4e-9, 80.0, loads) for edge in ("rise", "fall")}
    curves = {(PAD, state): curve(state) for state in ("low", "high")}
    listening = receiver.Receiver("sg13g2_IOPadIn", CORNER.name, 111.5, 111.5, 0.584, 0.589, 0.593, 111.5, 0.0, 0.0,
                                  0.0)
    return sweep.Models(CORNER, tables, curves, {"sg13g2_IOPadIn": listening})


def test_point_solves_the_five_cases():
    figures = sweep.point(own_models(), PAD, workloads.read()["long"].line(), 2, 0, 0.2)
    assert [figure.name for figure in figures] == [name for name, _, _ in sweep.CASES]
    assert not [figure.error for figure in figures if figure.error]
    delays = {figure.name: figure.delay for figure in figures if figure.glitch is None}
    assert delays["same"] < delays["quiet"] < delays["opposite"]
    assert figures[3].glitch.excursion > 0 > figures[4].glitch.excursion


def test_push_out_is_opposite_less_quiet():
    for quiet, opposite in ((1.0e-9, 1.3e-9), (1.3e-9, 1.0e-9)):
        figures = [sweep.Figure("quiet", delay=quiet), sweep.Figure("opposite", delay=opposite)]
        assert sweep.push_out(figures) == pytest.approx(opposite - quiet, abs=1e-18)
    assert sweep.push_out([sweep.Figure("quiet", delay=1e-9), sweep.Figure("opposite", delay=None)]) is None
    assert sweep.push_out([sweep.Figure("quiet", error="refused"), sweep.Figure("opposite", delay=1e-9)]) is None


def test_skew_lags_the_aggressor_by_the_victims_ramp(monkeypatch):
    seen, run = [], cases.run

    def recording(*args, **kwargs):
        result = run(*args, **kwargs)
        seen.append((args[7]["aggressor"].action, args[7]["victim"].action, args[7]["aggressor"].time,
                     result.solution.sources["victim"].t_r))
        return result
    monkeypatch.setattr(cases, "run", recording)
    figures = sweep.point(own_models(), PAD, workloads.read()["long"].line(), 1, 0, 0.2, skew=0.5)
    ramp = seen[0][3]
    assert [(aggressor, victim, lag) for aggressor, victim, lag, _ in seen] == \
        [("low", "rise", 0.0), ("rise", "rise", 0.5 * ramp), ("fall", "rise", 0.5 * ramp), ("rise", "low", 0.0),
         ("fall", "high", 0.0)]

    # The lagging line of two switching alike is pulled towards 50% by its neighbour before its own edge starts.
    # Counted from time zero its C_eff fell off the table and the case was refused (design review row 50).
    same = figures[1]
    assert same.error is None
    assert same.c_eff["aggressor"] > 0.05e-12 or list(same.floored) == ["aggressor"]


def test_refused_case_keeps_its_error():
    # the driver table ends at 0.5 pF, below the 20 mm line's load
    figures = sweep.point(own_models(loads=(0.05, 0.5)), PAD, workloads.read()["long"].line(2.0), 4, 0, 0.2)
    assert all("outside the table" in figure.error for figure in figures)
    assert sweep.lines(figures)[0].startswith("quiet      refused: the load")
    assert sweep.lines(figures)[-1] == "push-out   none, a delay is missing"


def test_delay_lines_say_that_the_victim_rises():
    figures = [sweep.Figure("quiet", delay=1110.03e-12, c_eff={"victim": 0.0574e-12}, r_hold={"aggressor": 53.7}),
               sweep.Figure("same", delay=None, c_eff={"aggressor": 0.05e-12, "victim": 0.05e-12}, r_hold={})]
    assert sweep.lines(figures)[:2] == [
        "quiet      victim rising, delay 1110.03 ps; C_eff victim 0.0574 pF; R_hold aggressor 53.7 ohm",
        "same       victim rising, no transition; C_eff aggressor 0.0500 pF, C_eff victim 0.0500 pF"]


# A line too short for the solver's time grid

SHORT = 1e-3
TOO_SHORT = "the 0.001 mm line is too short for the solver's time grid, because the waveform turns within one"


def refuse(*args, **kwargs):
    raise AssertionError("the command went on past a refused case")


def test_line_too_short_for_the_time_grid_is_refused_as_such():
    """On the 1 um local line the held pad turns at the end of the other pad's ramp within one 60 fs step of the
    grid, because the line's own fastest pole has a time constant of about 1 fs. The grid then brackets no zero of
    the slope, and the case is refused with no figure."""
    figures = sweep.point(sweep.models(CORNER), PAD, workloads.read()["local"].line(SHORT), 1, 0, 0.1)
    refused = [figure for figure in figures if figure.error]
    assert [figure.name for figure in refused] == ["quiet", "held low"]
    for figure in refused:
        assert figure.short and figure.delay is None and figure.glitch is None, figure
        assert figure.error.startswith(TOO_SHORT)
    assert not any(figure.short for figure in figures if not figure.error)


@pytest.mark.parametrize("fastest, short", [(59e-15, True), (60e-15, False)])
def test_grid_error_is_the_lines_only_where_a_pole_is_faster_than_a_step(fastest, short):
    assert sweep.too_short(newton.GridError("turns", 60e-15, fastest)) == short
    assert not sweep.too_short(SolverError("no sign change"))


def test_solve_command_names_the_scale_of_a_line_too_short():
    with pytest.raises(SystemExit) as stop:
        cli.main(["solve", "--pad", PAD, "--workload", "local", "--slew", "0.1", "--scale", str(SHORT)])
    assert stop.value.code == "opxtalk solve: the solver refused quiet, held low; the 0.001 mm line of --scale " \
                              "0.001 is too short for the solver's time grid, so a larger --scale is needed"


def test_playback_command_names_the_scale_of_a_line_too_short_for_its_quiet_case(monkeypatch):
    monkeypatch.setattr(spice, "each", refuse)
    with pytest.raises(SystemExit) as stop:
        cli.main(["playback", "--pad", PAD, "--workload", "local", "--slew", "0.1", "--scale", str(SHORT)])
    assert stop.value.code.startswith(f"opxtalk playback: the solver refused the quiet case: {TOO_SHORT}")
    assert stop.value.code.endswith("; the 0.001 mm line of --scale 0.001 is too short for the solver's time grid, "
                                    "so a larger --scale is needed")


def test_playback_command_names_the_scale_of_a_line_too_short_for_a_later_case(monkeypatch, capsys):
    """At 5 um only held high is refused, so the playback runs, here on made-up figures."""
    def played(function, jobs, label):
        return [playback.Played(case.name, delay=1.1e-9) if case.drives["victim"].switching else
                playback.Played(case.name, excursion=0.0, half=(None, None), offset=0.0) for _, case, *_ in jobs]

    monkeypatch.setattr(kit, "write_netlist", lambda: None)
    monkeypatch.setattr(spice, "each", played)
    with pytest.raises(SystemExit) as stop:
        cli.main(["playback", "--pad", PAD, "--workload", "local", "--slew", "0.1", "--scale", "5e-3"])
    assert stop.value.code == "opxtalk playback: held high could not be compared"
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2].startswith("refused or not compared: held high: the solver refused it: the 0.005 mm line is "
                                "too short for the solver's time grid")
    assert lines[-1] == "the 0.005 mm line of --scale 0.005 is too short for the solver's time grid, so a larger " \
                        "--scale is needed"


@pytest.mark.parametrize("missing", ["quiet", "held low"])
def test_playback_command_fails_where_a_case_is_not_compared(monkeypatch, capsys, missing):
    """A playback that gives no transition where the solver has a delay, or no excursion at all, still prints every
    other figure, and the command fails."""
    def played(function, jobs, label):
        found = []
        for _, case, *_ in jobs:
            if case.drives["victim"].switching:
                found.append(playback.Played(case.name, delay=None if case.name == missing else 1.1e-9))
            else:
                found.append(playback.Played(case.name, excursion=0.2, time=1.2e-9, half=(1.1e-9, 1.3e-9),
                                             offset=0.0))
        return found

    monkeypatch.setattr(kit, "write_netlist", lambda: None)
    monkeypatch.setattr(spice, "each", played)
    if missing == "held low":
        original = sweep.point
        monkeypatch.setattr(sweep, "point", lambda *args: [
            sweep.Figure(one.name, error="refused here") if one.name == missing else one for one in original(*args)])
    with pytest.raises(SystemExit) as stop:
        cli.main(["playback", "--pad", PAD, "--workload", "local", "--slew", "0.1"])
    assert stop.value.code == f"opxtalk playback: {missing} could not be compared"
    lines = capsys.readouterr().out.splitlines()
    assert any(line.startswith(f"refused or not compared: {missing}: ") for line in lines)
    assert any(line.startswith("held high glitch solver") for line in lines)


def solve_command(*extra):
    return subprocess.run([sys.executable, "-m", "opxtalk.cli", "solve", "--pad", PAD, "--workload", "long",
                           "--slew", "0.2", *extra], cwd=kit.ROOT, capture_output=True, text=True)


def test_solve_command_on_the_slow_corner():
    done = solve_command("--corner", "slow_1p08V_3p0V_125C", "--k", "2")
    assert done.returncode == 0, done.stderr
    assert [line.split()[0] for line in done.stdout.splitlines()[1:]] == \
        ["quiet", "same", "opposite", "held", "held", "push-out"]


def test_solve_command_on_a_damaged_model_fails(tmp_path):
    folder = tmp_path / "models"
    shutil.copytree(kit.ROOT / "models", folder)
    path = folder / f"drivers_{CORNER.name}.csv"
    path.write_text("\n".join(path.read_text().splitlines()[:2] + ["sg13g2_IOPadOut16mA,rise,0.02,garbled"]) + "\n")
    done = solve_command("--models", str(folder))
    assert done.returncode == 1
    assert "drivers_typ_1p2V_3p3V_25C.csv line 3" in done.stderr


def playback_command(*extra):
    return subprocess.run([sys.executable, "-m", "opxtalk.cli", "playback", "--pad", "sg13g2_IOPadOut4mA",
                           "--workload", "local", "--scale", "0.5", "--slew", "0.1", *extra], cwd=kit.ROOT,
                          capture_output=True, text=True)


def test_playback_command_prints_each_figure_beside_the_solvers():
    done = playback_command()
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[1] == "solver against ngspice with the transistor pads, 64 segments a line"
    figures = [line.split(" solver ")[0] for line in lines[2:] if " solver " in line]
    assert [name for name in figures if not name.endswith(("half", "peak"))] == \
        ["quiet delay, victim rising,", "same delay, victim rising,", "opposite delay, victim rising,",
         "held low glitch", "held high glitch", "push-out"]


def test_playback_command_on_a_damaged_model_fails(tmp_path):
    folder = tmp_path / "models"
    shutil.copytree(kit.ROOT / "models", folder)
    path = folder / f"receivers_{CORNER.name}.csv"
    path.write_text(path.read_text().replace("sg13g2_IOPadIn,", "sg13g2_IOPadIm,"))
    done = playback_command("--models", str(folder))
    assert done.returncode == 1
    assert "sg13g2_IOPadIn" in done.stderr
