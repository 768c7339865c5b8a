"""A real characterisation stopped by SIGINT or SIGTERM ends within seconds, leaves no ngspice behind and keeps the
points that finished for the next start."""

import os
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


def ignore_interrupts():
    signal.signal(signal.SIGINT, signal.SIG_IGN)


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
