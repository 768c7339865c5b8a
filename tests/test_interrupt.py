"""A real characterisation stopped by SIGINT or SIGTERM ends within seconds, leaves no ngspice behind and keeps the
points that finished for the next start. A bench ends the same way, and a run whose main process is killed takes its
pool workers and their ngspice with it."""

import contextlib
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from opxtalk import kit, liberty, spice

TYP = "typ_1p2V_3p3V_25C"
CELL = "sg13g2_IOPadIn"

# polls of the run folders, 0.1 s apart, before the test gives up on the run finishing a point
POLLS = 1200
# polls, 0.02 s apart, within which a run stopped by SIGTERM to its group and all that it started must be gone
QUICK_POLLS = 50
# polls, 0.1 s apart, within which a run stopped by SIGINT, or killed, and all that it started must be gone
ENDING_POLLS = 50


def finished(root):
    return sorted(root.rglob(liberty.RESULTS))


def ngspice_in(root):
    """Process ids of the ngspice processes that run in a folder under root."""
    found = []
    for entry in Path("/proc").iterdir():
        try:
            if (entry / "comm").read_text().strip() == "ngspice" and Path(os.readlink(entry / "cwd")).is_relative_to(root):
                found.append(int(entry.name))
        except (OSError, ValueError):
            continue
    return found


def processes():
    """{process id: (parent's process id, state)} of every process."""
    found = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            status = (entry / "stat").read_text()
        except OSError:
            continue
        state, parent = status[status.rindex(")") + 2:].split()[:2]
        found[int(entry.name)] = (int(parent), state)
    return found


def started_by(pid):
    """Process ids of the processes below pid: its pool workers and their ngspice."""
    table, found, parents = processes(), set(), [pid]
    while parents:
        parent = parents.pop()
        for child, (above, _) in table.items():
            if above == parent and child not in found:
                found.add(child)
                parents.append(child)
    return found


def living(pids):
    """The processes of pids that have not ended; a zombie has ended."""
    table = processes()
    return sorted(pid for pid in pids if pid in table and table[pid][1] != "Z")


def ignore_interrupts():
    signal.signal(signal.SIGINT, signal.SIG_IGN)


def project(tmp_path):
    """A copy of the project without build/, so that the xtalk bench finds no cached playback and runs ngspice."""
    copy = tmp_path / "project"
    shutil.copytree(kit.ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "tests", "__pycache__",
                                                                   "*.egg-info", ".pytest_cache"))
    return copy


def launch(kind, tmp_path, points=("1",)):
    """(process, folder of its runs) of a real run in a session of its own: a characterisation, or the xtalk bench
    on a copy of the project."""
    env = dict(os.environ, OPXTALK_WORKERS="2", PDK="ihp-sg13g2")
    if kind == "characterise":
        root = tmp_path
        command = [sys.executable, "-m", "opxtalk.cli", "characterise", "--cell", CELL, "--corner", TYP, "--levels",
                   "0", "--out", str(tmp_path)]
    else:
        root = project(tmp_path)
        env["PYTHONPATH"] = str(root)
        command = [sys.executable, "-m", "opxtalk.benches.xtalk", "--corner", TYP, "--points", *points]
    child = subprocess.Popen(command, env=env, cwd=tmp_path, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                             text=True, start_new_session=True)
    return child, root


def running(child, root, count=2):
    """Waits until count ngspice processes run under root; false where the run ended first or never got there."""
    for _ in range(POLLS):
        if child.poll() is not None:
            return False
        if len(ngspice_in(root)) >= count:
            return True
        time.sleep(0.1)
    return False


def end(child, family, root):
    """Kills what is left of a run and returns its stderr; the processes are the run's own, named by their ids."""
    if child.poll() is None:
        os.killpg(child.pid, signal.SIGKILL)
    for pid in living(family) + ngspice_in(root):
        with contextlib.suppress(ProcessLookupError):
            os.kill(pid, signal.SIGKILL)
    _, error = child.communicate(timeout=60)
    return error


@pytest.mark.parametrize("number, group, background", [
    (signal.SIGINT, False, False), (signal.SIGTERM, False, False), (signal.SIGINT, True, False),
    (signal.SIGINT, False, True)], ids=["SIGINT", "SIGTERM", "Ctrl-C twice to the group", "SIGINT in the background"])
def test_interrupted_run_stops_and_keeps_its_finished_points(tmp_path, monkeypatch, number, group, background):
    env = dict(os.environ, OPXTALK_WORKERS="2", PDK="ihp-sg13g2")
    command = [sys.executable, "-m", "opxtalk.cli", "characterise", "--cell", CELL, "--corner", TYP, "--levels", "0",
               "--out", str(tmp_path)]
    # a shell starts a background job with SIGINT ignored, and Python then installs no handler of its own
    child = subprocess.Popen(command, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                             start_new_session=True, preexec_fn=ignore_interrupts if background else None)
    try:
        for _ in range(POLLS):
            if len(finished(tmp_path)) >= 2 and ngspice_in(tmp_path) or child.poll() is not None:
                break
            time.sleep(0.1)
        kept = {path: path.read_bytes() for path in finished(tmp_path)}
        assert kept and child.poll() is None, "the run finished no point, or finished every point, before the signal"

        start = time.monotonic()
        if group:
            os.killpg(child.pid, number)
            os.killpg(child.pid, number)
        else:
            os.kill(child.pid, number)
        _, error = child.communicate(timeout=60)
        took = time.monotonic() - start
    finally:
        if child.poll() is None:
            os.killpg(child.pid, signal.SIGKILL)

    assert child.returncode == 128 + number, error
    assert took < 10
    assert f"stopped by {signal.Signals(number).name}" in error and "Traceback" not in error
    assert ngspice_in(tmp_path) == []

    # the finished points stay and answer the next start without a run
    assert {path: path.read_bytes() for path in kept} == kept
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: pytest.fail("a finished point was run again"))
    cell = liberty.cell_of(CELL)
    for path in kept:
        slew, load = (float(part[1:]) for part in path.parent.name.split("_"))
        figures = liberty.measure_point((cell, cell.arc("pad_p2c"), kit.corner(TYP), slew, load, path.parent))
        assert figures["delay_rise"] > 0


@pytest.mark.parametrize("kind", ["characterise", "xtalk bench"])
def test_sigterm_to_the_group_ends_the_run_within_a_second(tmp_path, kind):
    child, root = launch(kind, tmp_path)
    family = set()
    try:
        assert running(child, root), "the run ended, or started no two ngspice, before the signal"
        family = started_by(child.pid)
        begun = time.monotonic()
        os.killpg(child.pid, signal.SIGTERM)
        for _ in range(QUICK_POLLS):
            if child.poll() is not None and not living(family) and not ngspice_in(root):
                break
            time.sleep(0.02)
        took = time.monotonic() - begun
        left = living(family) + ngspice_in(root)
        code = child.poll()
    finally:
        error = end(child, family, root)

    main = "had ended" if code is not None else "still ran"
    assert code is not None and took < 1 and not left, f"{took:.2f} s after the signal the main process {main}, " \
        f"and of the workers and ngspice {left} still ran"
    assert code == 128 + signal.SIGTERM, error
    assert "stopped by SIGTERM" in error and "Traceback" not in error


def test_killed_run_takes_its_workers_and_their_ngspice_with_it(tmp_path):
    child, root = launch("characterise", tmp_path)
    family = set()
    try:
        assert running(child, root), "the run ended, or started no two ngspice, before the signal"
        family = started_by(child.pid)
        os.kill(child.pid, signal.SIGKILL)
        for _ in range(ENDING_POLLS):
            if not living(family) and not ngspice_in(root):
                break
            time.sleep(0.1)
        left = living(family) + ngspice_in(root)
    finally:
        end(child, family, root)

    assert len(family) >= 4 and not left, f"of the workers and ngspice {sorted(family)}, {left} outlived the run"


@pytest.mark.parametrize("phase", ["playback", "solve"])
def test_sigint_ends_a_bench_with_one_line(tmp_path, phase):
    """The xtalk bench stopped while ngspice runs, and while the solver works on the sample before any run."""
    child, root = launch("xtalk bench", tmp_path, points=("1",) if phase == "playback" else ("1", "2", "3"))
    family = set()
    try:
        if phase == "playback":
            assert running(child, root, 1), "the bench ended, or started no ngspice, before the signal"
        else:
            # the bench writes the netlist just before it solves the sample, which takes seconds
            netlist = root / kit.NETLIST.relative_to(kit.ROOT)
            for _ in range(POLLS):
                if netlist.exists() or child.poll() is not None:
                    break
                time.sleep(0.1)
            assert netlist.exists() and child.poll() is None, "the bench ended, or wrote no netlist, before the signal"
        family = started_by(child.pid)
        os.kill(child.pid, signal.SIGINT)
        for _ in range(ENDING_POLLS):
            if child.poll() is not None and not living(family) and not ngspice_in(root):
                break
            time.sleep(0.1)
        left = living(family) + ngspice_in(root)
        code = child.poll()
    finally:
        error = end(child, family, root)

    assert code == 128 + signal.SIGINT, error
    assert error.splitlines() == ["xtalk: stopped by SIGINT"]
    assert not left
    if phase == "solve":
        assert not (root / spice.RUNS.relative_to(kit.ROOT)).exists(), "the signal reached the bench after its " \
            "playback began"
