"""ngspice runs: deck templates, run folders, result parsing and a process pool.

Every run has a folder of its own holding one deck, the kit's .spiceinit and the log. A run that fails, stops
short of its end time, loses a device library or leaves a result unparsed raises RunError naming that folder;
nothing is ever replaced by a default.
"""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path
from string import Template

from . import kit

DECKS = kit.ROOT / "decks"
RUNS = kit.ROOT / "build" / "runs"
STEP_BUDGET = 200_000

# the transient options that signoff's own runs use; without chgtol=1e-16 the pad decks end on "timestep too small"
OPTIONS = ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

RESULT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+(?:from|targ|trig|at|with)=.*)?\s*$")
FAILED_MEASURE = re.compile(r"^\s*meas\s+\w+\s+(\w+)\b.*\bfailed!", re.I)
OSDI_FAILURE = re.compile(r"(?i)error opening osdi lib|library .*osdi.* couldn't be loaded|unknown model type psp103")
FAILURES = re.compile(r"(?i)timestep too small|simulation\(s\) aborted|singular matrix|no such file|"
                      r"could not find|unknown subckt|error on line|gmin stepping failed|source stepping failed|"
                      r"^\s*error\b|fatal")


class RunError(RuntimeError):
    """A failed ngspice run; the message names its folder."""


def template(name):
    path = DECKS / name
    if not path.is_file():
        raise RunError(f"no deck template {path}")
    return Template(path.read_text())


def render(name, **values):
    """The deck template filled in; a placeholder without a value is an error."""
    try:
        return template(name).substitute(values)
    except (KeyError, ValueError) as error:
        raise RunError(f"deck {name}: placeholder {error} has no value") from error


def header(corner, netlist=kit.NETLIST):
    """Models of the corner, temperature, options and the characterisation netlist."""
    return "\n".join([corner.model_lines(), f".include {netlist}", f".temp {corner.temp:g}", OPTIONS])


def environment():
    """ngspice's environment: the kit set here, never inherited."""
    env = {key: value for key, value in os.environ.items() if not key.startswith("SPICE")}
    env["PDK"] = kit.PDK
    env["PDK_ROOT"] = str(kit.pdk_root())
    env.setdefault("HOME", "/tmp")
    return env


def control(measures, tstop, tmax, steps=STEP_BUDGET, tstep=None):
    """The .control block of a transient: step budget, run, measures and the end time reached."""
    # The deck has no .tran card, because ngspice -b runs such a card once more besides any analysis started here.
    lines = [".control", "set num_threads=1", f"stop after {int(steps)}",
             f"tran {tstep or tmax:.6g} {tstop:.6g} 0 {tmax:.6g}"]
    lines += list(measures)
    lines += ["let tend = time[length(time)-1]", "print tend", "quit", ".endc"]
    return "\n".join(lines)


def parse(text):
    """{name: value} of the 'name = number' lines, and {name: line} of failed or unreadable results."""
    values, failed = {}, {}
    for line in text.splitlines():
        if match := FAILED_MEASURE.match(line):
            failed[match[1].lower()] = line.strip()
        elif match := RESULT.match(line):
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                failed[match[1].lower()] = line.strip()
    return values, failed


def run(folder, deck, expect=(), tstop=None):
    """Runs one deck in its own folder and returns {name: value} of the expected results."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    shutil.copy(kit.kit_path("libs.tech", "ngspice", ".spiceinit"), folder / ".spiceinit")
    if not shutil.which("ngspice"):
        raise RunError(f"{folder}: ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment(), stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    (folder / "ngspice.log").write_text(done.stdout)
    return check(folder, done.stdout, done.returncode, expect, tstop)


def check(folder, text, code, expect=(), tstop=None):
    """The expected results of a finished run, or RunError."""
    if OSDI_FAILURE.search(text):
        raise RunError(f"{folder}: ngspice could not load the kit's OSDI device libraries")
    if code != 0:
        raise RunError(f"{folder}: ngspice exited with {code}")
    if found := [line.strip() for line in text.splitlines() if FAILURES.search(line)]:
        raise RunError(f"{folder}: {found[0][:200]}")
    values, failed = parse(text)
    if tstop is not None:
        if "tend" not in values:
            raise RunError(f"{folder}: the run printed no end time")
        # The deck gives the end time to six digits and ngspice prints it to seven, so a run that reached the
        # end lies within 1e-6 of the deck's figure.
        if values["tend"] < float(f"{tstop:.6g}") * (1 - 1e-6):
            raise RunError(f"{folder}: the transient stopped at {values['tend']:.4g} s of {tstop:.4g} s (step budget)")
    wanted = {name.lower() for name in expect}
    if bad := sorted(name for name in failed if name in wanted or "meas" in failed[name]):
        raise RunError(f"{folder}: measure {bad[0]} failed: {failed[bad[0]][:120]}")
    if missing := sorted(wanted - values.keys()):
        raise RunError(f"{folder}: no result for {missing[0]}")
    if bad := sorted(name for name in wanted if not math.isfinite(values[name])):
        raise RunError(f"{folder}: {bad[0]} is not a number")
    return {name: values[name] for name in wanted}


def workers():
    """One worker a core that this process may run on, so that taskset limits the pool too."""
    count = os.environ.get("OPXTALK_WORKERS")
    return max(1, int(count)) if count else max(1, len(os.sched_getaffinity(0)))


def each(function, jobs, what="runs"):
    """function(job) for every job on a process pool, in order, with a progress line on stderr."""
    jobs = list(jobs)
    if not jobs:
        return []
    count, start, results = len(jobs), time.monotonic(), [None] * len(jobs)
    with ProcessPoolExecutor(max_workers=min(workers(), count)) as pool:
        futures = {pool.submit(function, job): at for at, job in enumerate(jobs)}
        done = 0
        for future in as_completed(futures):
            results[futures[future]] = future.result()
            done += 1
            if done == count or done % max(1, count // 20) == 0:
                print(f"{what}: {done}/{count} done, {time.monotonic() - start:.0f} s", file=sys.stderr, flush=True)
    return results

