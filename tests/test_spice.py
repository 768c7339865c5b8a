"""ngspice runs that must fail, and fail loudly, with the folder that holds the evidence."""

import os
import re
import shutil
import subprocess
import sys

import pytest

from opxtalk import kit, spice

TYP = "typ_1p2V_3p3V_25C"


def rc_deck(control):
    return f"* RC step\nvin a 0 pwl(0 0 1n 0 1.01n 1)\nr1 a b 1k\nc1 b 0 1p\n{control}\n.end\n"


def op_deck(title, body, prints):
    return f"* {title}\n{body}\n.control\nop\n" + "".join(f"print {name}\n" for name in prints) + "quit\n.endc\n.end\n"


# runs

def test_deck_error_names_the_run_folder(tmp_path):
    folder = tmp_path / "unknown"
    deck = op_deck("unknown subcircuit", "v1 a 0 1\nx1 a 0 nosuchcell", ["v(a)"])
    with pytest.raises(spice.RunError, match=re.escape(str(folder))):
        spice.run(folder, deck, ["v(a)"])
    assert (folder / "ngspice.log").is_file()


def test_end_time_of_many_digits_is_reached(tmp_path):
    """The deck rounds the end time to six digits and ngspice prints seven, so a full run of such an end time
    passes, and the same run cut at 99.9% of it is refused."""
    tstop, tmax = 2.1376249e-07, 1e-10
    values = spice.run(tmp_path / "full", rc_deck(spice.control([], tstop, tmax)), ["tend"])
    assert values["tend"] < tstop
    with pytest.raises(spice.RunError, match="stopped at"):
        spice.check(tmp_path / "cut", f"tend = {0.999 * tstop:.6e}\n", 0, ["tend"], tstop)


def test_transient_short_of_its_step_budget_is_refused(tmp_path):
    """The run takes its end time from its own tran line, so no caller can leave the check out."""
    tstop, tmax = 10e-9, 1e-9
    measures = ["meas tran t50 when v(b)=0.5 rise=1"]
    values = spice.run(tmp_path / "full", rc_deck(spice.control(measures, tstop, tmax)), ["t50", "tend"])
    assert values["tend"] == pytest.approx(tstop, rel=1e-9, abs=0)
    assert 1e-9 < values["t50"] < tstop

    # the full run takes 35 time points, and 20 allow the 10 that the largest step needs
    folder = tmp_path / "short"
    with pytest.raises(spice.RunError, match=re.escape(str(folder)) + r": the transient stopped at .* of 1e-08 s, on "
                                                                      r"its step budget of 20 time points"):
        spice.run(folder, rc_deck(spice.control(measures, tstop, tmax, steps=20)), ["t50"])


@pytest.mark.parametrize("steps, runs", [(1000, True), (999, False)])
def test_transient_whose_largest_step_cannot_reach_its_end_is_refused_before_it_runs(tmp_path, monkeypatch, steps,
                                                                                      runs):
    """10 ns at a largest step of 10 ps needs 1,000 time points at least."""
    deck = rc_deck(spice.control([], 10e-9, 10e-12, steps=steps))
    if runs:
        with pytest.raises(spice.RunError, match="on its step budget of 1,000 time points"):
            spice.run(tmp_path / "runs", deck)
        return
    no_ngspice = tmp_path / "bin"
    no_ngspice.mkdir()
    monkeypatch.setenv("PATH", str(no_ngspice))
    folder = tmp_path / "refused"
    with pytest.raises(spice.RunError, match=re.escape(str(folder)) + ": a transient of 1e-08 s at a largest step of "
                                             "1e-11 s needs at least 1,000 time points, more than its step budget "
                                             "of 999"):
        spice.run(folder, deck)
    assert not folder.exists()


@pytest.mark.parametrize("line, words", [
    ("tran 1e-11", "cannot read the end time"), ("tran 1e-11 ten", "cannot read the end time"),
    ("tran 1e-11 1e-08 0 1x-11", "cannot read the end time"),
    ("tran 1e-11 1e-08 0 inf", "cannot read the end time"), ("tran 1e-11 -1e-08 0 1e-11", "above zero"),
    ("tran 1e-11 1e-08 0 1e-11\ntran 1e-11 2e-08 0 1e-11", "2 transients")])
def test_garbled_transient_line_is_refused(tmp_path, line, words):
    with pytest.raises(spice.RunError, match=re.escape(str(tmp_path / "garbled")) + ": .*" + words):
        spice.run(tmp_path / "garbled", rc_deck(f".control\nstop after 100\n{line}\nquit\n.endc"))
    assert not (tmp_path / "garbled").exists()


@pytest.mark.parametrize("word, value", [("1.5e-9", 1.5e-9), ("10n", 1e-8), ("10ns", 1e-8), ("2MEG", 2e6),
                                         ("-.5p", -5e-13), ("3", 3.0), ("1m", 1e-3)])
def test_spice_numbers_are_read_with_their_scale(word, value):
    assert spice.number(word) == pytest.approx(value, rel=1e-15)


@pytest.mark.parametrize("word", ["", "n", "1.2.3", "inf", "nan", "1 n", "e5"])
def test_words_that_are_no_spice_number_are_refused(word):
    with pytest.raises(ValueError):
        spice.number(word)


def test_transient_without_a_budget_or_largest_step_is_read():
    assert spice.transient(rc_deck(".control\ntran 1e-11 1e-08\nquit\n.endc")) == (1e-8, 1e-11, None)
    # ngspice's largest step is the smaller of the print step and a fiftieth of the end time
    assert spice.transient(rc_deck(".tran 1n 10n")) == (1e-8, 2e-10, None)
    assert spice.transient(rc_deck(".control\nop\nquit\n.endc")) is None


def test_missing_osdi_libraries_are_refused(tmp_path, monkeypatch):
    real = kit.kit_path()
    root = tmp_path / "pdk"
    (root / kit.PDK / "libs.tech" / "ngspice").mkdir(parents=True)
    (root / kit.PDK / "libs.ref").symlink_to(real / "libs.ref")
    (root / kit.PDK / "libs.tech" / "ngspice" / "models").symlink_to(real / "libs.tech" / "ngspice" / "models")
    shutil.copy(real / "libs.tech" / "ngspice" / ".spiceinit", root / kit.PDK / "libs.tech" / "ngspice" / ".spiceinit")
    monkeypatch.setenv("PDK_ROOT", str(root))
    assert not (kit.kit_path("libs.tech", "ngspice", "osdi")).exists()

    body = "\n".join([kit.corner(TYP).model_lines(), "vd d 0 1.2", "vg g 0 1.2",
                      "xm d g 0 0 sg13_lv_nmos w=1u l=0.13u"])
    folder = tmp_path / "osdi"
    with pytest.raises(spice.RunError, match=re.escape(str(folder)) + ".*OSDI"):
        spice.run(folder, op_deck("nmos without its OSDI library", body, ["i(vd)"]), ["i(vd)"])


def test_run_without_ngspice_on_path_is_refused(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    folder = tmp_path / "nopath"
    with pytest.raises(spice.RunError, match=re.escape(str(folder)) + ".*ngspice"):
        spice.run(folder, op_deck("divider", "v1 a 0 1\nr1 a b 1k\nr2 b 0 1k", ["v(b)"]), ["v(b)"])


# parsing

def test_garbled_measurement_is_refused(tmp_path):
    with pytest.raises(spice.RunError, match="tr50"):
        spice.check(tmp_path, "tr10 = 1.0e-9\ntr50 = 1.2e-9x\n", 0, ["tr10", "tr50"])


def test_failed_measure_is_refused(tmp_path):
    text = "tr10 = 1.0e-9\n meas tran tr50 when v(a)=1 rise=1 failed!\n"
    with pytest.raises(spice.RunError, match="measure tr50 failed"):
        spice.check(tmp_path, text, 0, ["tr10", "tr50"])
    with pytest.raises(spice.RunError, match="measure tr50 failed"):
        spice.check(tmp_path, text, 0, ["tr10"])


def test_extreme_and_its_time_are_read():
    # ngspice prints the time of a max measure after "at=" and the value of a max_at measure after "with="
    text = "pk                  =  3.288939e+00 at=  1.000000e-08\npkat                =  1.000000e-08 with=  3.2e+00\n"
    assert spice.parse(text) == ({"pk": 3.288939, "pkat": 1e-8}, {})


def test_missing_result_is_refused(tmp_path):
    assert spice.check(tmp_path, "a = 1\n", 0, ["a"]) == {"a": 1.0}
    with pytest.raises(spice.RunError, match="no result for b"):
        spice.check(tmp_path, "a = 1\n", 0, ["a", "b"])


def test_non_finite_result_is_refused(tmp_path):
    for value in ("nan", "inf", "-inf"):
        with pytest.raises(spice.RunError, match="a is not a number"):
            spice.check(tmp_path, f"a = {value}\n", 0, ["a"])


def test_template_placeholder_without_value_is_refused():
    with pytest.raises(spice.RunError, match="netlist_compare.sp"):
        spice.render("netlist_compare.sp", title="no values")


# process pool

def test_pool_takes_the_cores_that_the_process_may_run_on():
    env = {key: value for key, value in os.environ.items() if key != "OPXTALK_WORKERS"}
    done = subprocess.run(["taskset", "-c", "0,1", sys.executable, "-c", "from opxtalk import spice; print(spice.workers())"],
                          env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "2"


def test_pool_size_can_be_set(monkeypatch):
    monkeypatch.setenv("OPXTALK_WORKERS", "3")
    assert spice.workers() == 3
    monkeypatch.delenv("OPXTALK_WORKERS")
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {4, 5, 6})
    assert spice.workers() == 3


def test_worker_count_that_is_no_number_is_refused(monkeypatch):
    for count in ("two", "0", "-1", "1.5", ""):
        monkeypatch.setenv("OPXTALK_WORKERS", count)
        with pytest.raises(spice.RunError, match="OPXTALK_WORKERS must be a whole number"):
            spice.workers()


def test_worker_count_reaches_the_command_as_one_line(monkeypatch, capsys):
    from opxtalk import cli

    monkeypatch.setenv("OPXTALK_WORKERS", "two")
    monkeypatch.setattr(kit, "write_netlist", lambda: None)
    assert cli.main(["characterise", "--cell", "sg13g2_IOPadIn", "--corner", TYP, "--levels", "0",
                     "--out", "/nonexistent/opxtalk"]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "OPXTALK_WORKERS" in error and "Traceback" not in error


# a deck line that ngspice ignores, and a log of another deck

def test_ignored_deck_line_fails_the_run(tmp_path):
    """A load line without its value is only a warning to ngspice, which then runs the deck unloaded."""
    deck = op_deck("divider with a bare capacitor", "v1 a 0 1\nr1 a b 1k\nr2 b 0 1k\ncload b 0", ["vb"])
    deck = deck.replace("op\n", "op\nlet vb = v(b)\n")
    folder = tmp_path / "bare"
    with pytest.raises(spice.RunError, match=re.escape(str(folder)) + ".*ignored a line.*cload b 0"):
        spice.run(folder, deck, ["vb"])
    assert spice.run(tmp_path / "whole", deck.replace("cload b 0", "cload b 0 1p"), ["vb"])["vb"] == 0.5


def test_log_of_another_deck_is_refused(tmp_path, monkeypatch):
    """A stand-in ngspice that prints the same log for every deck passes the deck whose title it names only."""
    log = tmp_path / "one.log"
    log.write_text("Circuit: * divider one\n\nvb = 5.000000e-01\nngspice-45 done\n")
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(f"#!/bin/sh\ncat {log}\n")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    body = "v1 a 0 1\nr1 a b 1k\nr2 b 0 1k"
    assert spice.run(tmp_path / "one", op_deck("divider one", body, ["vb"]), ["vb"]) == {"vb": 0.5}
    folder = tmp_path / "two"
    with pytest.raises(spice.RunError, match=re.escape(str(folder)) + ".*not the deck's title '\\* divider two'"):
        spice.run(folder, op_deck("divider two", body, ["vb"]), ["vb"])
    log.write_text("vb = 5.000000e-01\n")
    with pytest.raises(spice.RunError, match="no circuit"):
        spice.run(tmp_path / "three", op_deck("divider one", body, ["vb"]), ["vb"])


def test_title_is_compared_without_case():
    text = "Circuit: * opxtalk: leakage of sg13g2_iopadin, !pad\na = 1\n"
    assert spice.check("f", text, 0, ["a"], heading="* opxtalk: leakage of sg13g2_IOPadIn, !pad") == {"a": 1.0}
    with pytest.raises(spice.RunError, match="not the deck's title"):
        spice.check("f", text + "Circuit: * another\n", 0, ["a"], heading="* opxtalk: leakage of sg13g2_IOPadIn, !pad")


# files written whole

def test_files_written_together_or_not_at_all(tmp_path):
    first, second = tmp_path / "a.json", tmp_path / "b.lib"
    spice.write_together({first: "old a", second: "old b"})
    blocked = tmp_path / "blocked"
    blocked.write_text("a file where a folder must be")
    with pytest.raises(spice.RunError, match="cannot write"):
        spice.write_together({first: "new a", blocked / "c.csv": "new c"})
    assert first.read_text() == "old a" and second.read_text() == "old b"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["a.json", "b.lib", "blocked"]


# progress

class Stream:
    def __init__(self, tty):
        self.tty, self.text = tty, ""

    def isatty(self):
        return self.tty

    def write(self, text):
        self.text += text

    def flush(self):
        pass


def test_progress_is_one_line_a_phase():
    for tty in (False, True):
        stream = Stream(tty)
        progress = spice.Progress("grid", 3, stream)
        for _ in range(3):
            progress.step()
        lines = stream.text.replace("\r", "\n").strip("\n").split("\n")
        assert stream.text.count("\n") == 1 and stream.text.endswith("\n")
        assert len(lines) == (3 if tty else 1)
        assert re.fullmatch(r"grid: 3/3 runs, [\d.]+ runs/s, \d+ s, 0 s left; \d+ runs in all *", lines[-1])
    stream = Stream(True)
    progress = spice.Progress("grid", 2, stream)
    progress.width = 200
    progress.step()
    assert len(stream.text) == 201
    halfway = spice.Progress("midpoints", 4, Stream(False))
    halfway.start -= 10
    halfway.done = 1
    assert re.search(r"1/4 runs, 0\.10 runs/s, 10 s, 30 s left", halfway.line())


def test_a_stopped_phase_leaves_no_line_open_on_a_terminal():
    stream = Stream(True)
    progress = spice.Progress("grid", 3, stream)
    progress.step()
    progress.close()
    assert stream.text.count("\n") == 1 and stream.text.endswith("\n")

    # nothing to end before the first step, after the last one or off a terminal
    for tty, steps in ((True, 0), (True, 3), (False, 1)):
        stream = Stream(tty)
        progress = spice.Progress("grid", 3, stream)
        for _ in range(steps):
            progress.step()
        before = stream.text
        progress.close()
        assert stream.text == before
