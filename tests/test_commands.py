"""The opxtalk command on narrowed runs and bad choices: what it writes, what it keeps and how it fails."""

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
