"""The opxtalk command on narrowed runs and bad choices: what it writes, what it keeps and how it fails."""

import math
import shutil

import pytest

from opxtalk import cli, kit, liberty, spice
from opxtalk.pads import characteristic, driver, receiver
from test_liberty import fake_result

TYP = "typ_1p2V_3p3V_25C"
OUT4 = "sg13g2_IOPadOut4mA"
MODELS = kit.ROOT / "models"
LIB = kit.ROOT / "lib"


@pytest.fixture
def characterised(monkeypatch):
    """liberty.characterise answered with a made-up result, so that the command runs no ngspice."""
    asked = []

    def characterise(name, corner, root, levels, only):
        asked.append((name, corner.name))
        return fake_result(name)

    monkeypatch.setattr(kit, "write_netlist", lambda: None)
    monkeypatch.setattr(liberty, "characterise", characterise)
    return asked


def refuse(*args, **kwargs):
    raise AssertionError("the command went on past a failed input")


def test_narrowed_all_writes_only_the_files_of_its_cells(tmp_path, characterised, monkeypatch, capsys):
    """A run of one cell once replaced the seven-cell library with a one-cell library and then failed copying the
    CI sample, which it had not run."""
    lib, models = tmp_path / "lib", tmp_path / "models"
    shutil.copytree(LIB, lib)
    shutil.copytree(MODELS, models)
    before = {path: path.read_bytes() for path in [*lib.rglob("*"), *models.rglob("*")] if path.is_file()}
    for step in ("receivers", "drivers", "merge"):
        monkeypatch.setattr(cli, step, refuse)

    assert cli.main(["all", "--cell", OUT4, "--corner", TYP, "--out", str(tmp_path / "build"), "--lib", str(lib),
                     "--models", str(models)]) == 0
    assert characterised == [(OUT4, TYP)]
    assert sorted(path.name for path in (tmp_path / "build" / "lib" / TYP).iterdir()) == [
        f"{OUT4}.crossings.csv", f"{OUT4}.json", f"{OUT4}.lib"]
    assert {path: path.read_bytes() for path in before} == before
    assert "are kept" in capsys.readouterr().out


def test_narrowed_merge_keeps_the_merged_library(tmp_path, characterised, capsys):
    lib = tmp_path / "lib"
    shutil.copytree(LIB, lib)
    merged = lib / f"opxtalk_{TYP}.lib"
    text = merged.read_text()
    assert cli.main(["characterise", "--cell", OUT4, "--corner", TYP, "--out", str(tmp_path / "build")]) == 0
    assert cli.main(["merge", "--cell", OUT4, "--corner", TYP, "--source", str(tmp_path / "build" / "lib"),
                     "--to", str(lib)]) == 1
    assert "sg13g2_IOPadIn besides the cells chosen" in capsys.readouterr().err
    assert merged.read_text() == text

    # into a folder of its own the one cell merges
    assert cli.main(["merge", "--cell", OUT4, "--corner", TYP, "--source", str(tmp_path / "build" / "lib"),
                     "--to", str(tmp_path / "alone")]) == 0
    assert liberty.merged_cells(tmp_path / "alone" / f"opxtalk_{TYP}.lib") == [OUT4]


def test_selection_that_runs_nothing_is_an_error(characterised, capsys):
    assert cli.main(["characterise", "--cell", OUT4, "--arc", "pad_p2c"]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and OUT4 in error and "pad_p2c" in error and "nothing would run" in error
    assert characterised == []


@pytest.mark.parametrize("levels", ["-1", "two", "1.5"])
def test_level_count_below_zero_or_garbled_is_refused(levels, characterised, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["characterise", "--cell", OUT4, "--levels", levels])
    assert stop.value.code == 2
    assert f"{levels!r} is not a count of interval splits" in capsys.readouterr().err
    assert characterised == []


def test_corner_help_lists_the_corners(capsys):
    for command in ("characterise", "merge", "drivers", "receivers", "all"):
        with pytest.raises(SystemExit):
            cli.main([command, "--help"])
        text = " ".join(capsys.readouterr().out.split())
        assert all(name in text for name in kit.IOVDD), command
    with pytest.raises(SystemExit) as stop:
        cli.main(["characterise", "--corner", "typ"])
    assert stop.value.code == 2 and "invalid choice: 'typ'" in capsys.readouterr().err


def driver_inputs(tmp_path, cells):
    """An out folder with the crossings of the cells and a models folder with the committed model files."""
    models, out = tmp_path / "models", tmp_path / "build"
    shutil.copytree(MODELS, models)
    for cell in cells:
        liberty.save(cell, kit.corner(TYP), fake_result(cell), out / "lib")
    return out, models


def test_drivers_read_every_input_before_writing(tmp_path, monkeypatch, capsys):
    """Bad crossings once failed the fit after the new characteristics had been written beside the old drivers."""
    cells = list(characteristic.CELLS)
    out, models = driver_inputs(tmp_path, cells)
    before = {path.name: path.read_bytes() for path in models.iterdir() if path.is_file()}
    monkeypatch.setattr(kit, "write_netlist", refuse)
    monkeypatch.setattr(characteristic, "characterise", refuse)

    crossings = out / "lib" / TYP / f"{cells[-1]}.crossings.csv"
    crossings.write_text(crossings.read_text().replace("fall", "fell", 1))
    assert cli.main(["drivers", "--corner", TYP, "--out", str(out), "--models", str(models)]) == 1
    assert str(crossings) in capsys.readouterr().err

    crossings.unlink()
    assert cli.main(["drivers", "--corner", TYP, "--out", str(out), "--models", str(models)]) == 1
    assert str(crossings) in capsys.readouterr().err

    (models / f"receivers_{TYP}.csv").write_text("cell,corner\n")
    assert cli.main(["drivers", "--corner", TYP, "--cell", cells[0], "--out", str(out), "--models", str(models)]) == 1
    assert f"receivers_{TYP}.csv" in capsys.readouterr().err
    assert {path.name: path.read_bytes() for path in models.iterdir() if path.is_file()} == before | {
        f"receivers_{TYP}.csv": b"cell,corner\n"}


def test_drivers_of_some_pads_keep_model_files_of_every_pad(tmp_path, monkeypatch, capsys):
    out, models = driver_inputs(tmp_path, [OUT4])
    monkeypatch.setattr(kit, "write_netlist", refuse)
    monkeypatch.setattr(characteristic, "characterise", refuse)
    assert cli.main(["drivers", "--corner", TYP, "--cell", OUT4, "--out", str(out), "--models", str(models)]) == 1
    error = capsys.readouterr().err
    assert "sg13g2_IOPadOut16mA" in error and "so they are kept" in error

    # a models folder of the one pad takes its files
    alone = tmp_path / "alone"
    alone.mkdir()
    shutil.copy(models / f"receivers_{TYP}.csv", alone)
    cli.keep_others(kit.corner(TYP), [OUT4], alone)


def test_interrupt_reaches_the_command_as_its_exit_status(monkeypatch, capsys):
    def stopped(args):
        raise spice.Interrupted(15)

    monkeypatch.setattr(cli, "netlist", stopped)
    assert cli.main(["netlist"]) == 143
    assert "stopped by SIGTERM" in capsys.readouterr().err


# Arguments of a crosstalk point, refused where argparse reads them

POINT = ["--pad", "sg13g2_IOPadOut16mA", "--workload", "local", "--slew", "0.1"]
OFF_THE_TABLES = "ns lies outside the driver tables' slews of 0.02 to 2.5 ns"
NO_STEP = "ps is no step for ngspice, which needs a finite step above zero"
NO_COUNT = "is not a count of ladder segments, 1 or more"


@pytest.mark.parametrize("command, argument, edge, past, words", [
    ("solve", "--k", "0", "-5e-324", "is below zero"),
    ("solve", "--w", "0", "-5e-324", "is below zero"),
    ("solve", "--scale", "5e-324", "0", "is not above zero"),
    ("solve", "--slew", "0.02", repr(math.nextafter(0.02, 0)), OFF_THE_TABLES),
    ("solve", "--slew", "2.5", repr(math.nextafter(2.5, 3)), OFF_THE_TABLES),
    ("playback", "--step", "1e-311", "1e-312", NO_STEP),
    ("playback", "--step", "1e-311", "0", NO_STEP),
    ("playback", "--segments", "1", "0", NO_COUNT),
])
def test_point_argument_takes_its_limit_and_refuses_just_past_it(command, argument, edge, past, words, monkeypatch,
                                                                 capsys):
    taken = []
    monkeypatch.setattr(cli, "solve" if command == "solve" else "play", taken.append)
    assert cli.main([command, *POINT, f"{argument}={edge}"]) == 0
    assert getattr(taken[0], argument[2:]) == float(edge)

    with pytest.raises(SystemExit) as stop:
        cli.main([command, *POINT, f"{argument}={past}"])
    assert stop.value.code == 2
    assert f"argument {argument}: {past!r} {words}" in capsys.readouterr().err
    assert len(taken) == 1


@pytest.mark.parametrize("command", ["solve", "playback"])
@pytest.mark.parametrize("argument", ["--scale", "--k", "--w", "--slew", "--skew"])
@pytest.mark.parametrize("value, words", [("inf", "is not a finite number"), ("-inf", "is not a finite number"),
                                          ("nan", "is not a finite number"), ("one", "is not a number"),
                                          ("", "is not a number")])
def test_point_argument_that_is_no_finite_number_is_refused_by_name(command, argument, value, words, monkeypatch,
                                                                    capsys):
    """--k inf once reached the solver, which blamed the load."""
    monkeypatch.setattr(cli, "solve", refuse)
    monkeypatch.setattr(cli, "play", refuse)
    with pytest.raises(SystemExit) as stop:
        cli.main([command, *POINT, f"{argument}={value}"])
    assert stop.value.code == 2
    assert f"argument {argument}: {value!r} {words}" in capsys.readouterr().err


@pytest.mark.parametrize("argument, value, words", [
    ("--step", "inf", NO_STEP), ("--step", "nan", NO_STEP), ("--step", "one", "is not a number of ps"),
    ("--step", "", "is not a number of ps"), ("--segments", "inf", NO_COUNT), ("--segments", "1.5", NO_COUNT),
    ("--segments", "", NO_COUNT)])
def test_playback_argument_that_is_no_number_is_refused_by_name(argument, value, words, monkeypatch, capsys):
    """--step inf once reached ngspice, which answered that TSTEP is invalid."""
    monkeypatch.setattr(cli, "play", refuse)
    with pytest.raises(SystemExit) as stop:
        cli.main(["playback", *POINT, f"{argument}={value}"])
    assert stop.value.code == 2
    assert f"argument {argument}: {value!r} {words}" in capsys.readouterr().err
