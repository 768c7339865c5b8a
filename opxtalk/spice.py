"""ngspice runs: deck templates, run folders, result parsing and a process pool.

Every run has a folder of its own holding one deck, the kit's .spiceinit and the log. A run that fails, stops
short of its end time, loses a device library or leaves a result unparsed raises RunError naming that folder;
nothing is ever replaced by a default. A result cache answers a deck that has run before, keyed by the deck, every
file that ngspice reads for it and the ngspice version.
"""

import functools
import hashlib
import json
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
CACHE = kit.ROOT / "build" / "cache"
STEP_BUDGET = 200_000

# the transient options that signoff's own runs use; without chgtol=1e-16 the pad decks end on "timestep too small"
OPTIONS = ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

RESULT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+(?:from|targ|trig|at|with)=.*)?\s*$")
FAILED_MEASURE = re.compile(r"^\s*meas\s+\w+\s+(\w+)\b.*\bfailed!", re.I)
OSDI_FAILURE = re.compile(r"(?i)error opening osdi lib|library .*osdi.* couldn't be loaded|unknown model type psp103")
FAILURES = re.compile(r"(?i)timestep too small|simulation\(s\) aborted|singular matrix|no such file|"
                      r"could not find|unknown subckt|error on line|gmin stepping failed|source stepping failed|"
                      r"^\s*error\b|fatal")

# ngspice takes any keyword that begins with .inc as an include; a .lib line includes only with a section name
PATH_WORD = r"""("[^"]*"|'[^']*'|[^\s"']+)"""
INCLUDE = re.compile(r"(?i)^\s*\.inc\w*\s+" + PATH_WORD)
LIBRARY = re.compile(r"(?i)^\s*\.lib\s+" + PATH_WORD + r"\s+\S")
LINE_COMMENT = re.compile(r"\s(?:\$|;|//).*$")
SOURCEPATH = re.compile(r"(?i)^\s*set(?:cs)?\s+sourcepath\s*=\s*\((.*)\)")
OSDI = re.compile(r"(?i)^\s*osdi\s+" + PATH_WORD)
VARIABLE = re.compile(r"\$\{?(\w+)\}?")
VERSION = re.compile(r"\bngspice-\d")

# A file written this recently may be written again within one tick of the file system clock, keeping its size
# and mtime, so its digest is not kept.
SETTLE_NS = 2_000_000_000
_FILES = {}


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


# Result cache

def spiceinit():
    return kit.kit_path("libs.tech", "ngspice", ".spiceinit")


def _init_lines():
    try:
        return spiceinit().read_text().splitlines()
    except OSError as error:
        raise RunError(f"cannot read the kit's .spiceinit: {error}") from error


def _expand(text):
    """text with $PDK_ROOT and $PDK of the kit put in, as ngspice does with the .spiceinit's variables."""
    known = {"PDK_ROOT": str(kit.pdk_root()), "PDK": kit.PDK}
    if unknown := [name for name in VARIABLE.findall(text) if name not in known]:
        raise RunError(f"{spiceinit()}: variable ${unknown[0]} in {text} is not the kit's")
    return VARIABLE.sub(lambda match: known[match[1]], text)


def sourcepath():
    """The folders that the kit's .spiceinit adds to ngspice's sourcepath, in order."""
    folders = []
    for line in _init_lines():
        if match := SOURCEPATH.match(line):
            folders += [Path(_expand(word)) for word in match[1].split() if word.lower() != "$sourcepath"]
    return list(dict.fromkeys(folders))


def osdi_libraries():
    """The OSDI device libraries that the kit's .spiceinit loads, in order."""
    return [Path(_expand(match[1].strip("\"'"))) for line in _init_lines() if (match := OSDI.match(line))]


@functools.cache
def version():
    """The line of `ngspice -v` that names the version, read once a process."""
    if not shutil.which("ngspice"):
        raise RunError("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-v"], env=environment(), stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors="replace", timeout=60)
    lines = [line.strip("* \t") for line in done.stdout.splitlines() if VERSION.search(line)]
    if done.returncode != 0 or not lines:
        raise RunError(f"ngspice -v exited with {done.returncode} and named no version")
    return lines[0]


def references(text):
    """The file names of the .include and .lib FILE SECTION lines of a deck or model file, in order."""
    names = []
    for line in text.splitlines():
        line = LINE_COMMENT.sub("", line)
        if match := INCLUDE.match(line) or LIBRARY.match(line):
            names.append(match[1].strip("\"'"))
    return names


def _read(path):
    """(SHA-256, included names) of one file, kept for the process while its size and mtime hold."""
    try:
        with open(path, "rb") as handle:
            status = os.fstat(handle.fileno())
            memo = (str(path), status.st_size, status.st_mtime_ns)
            if memo in _FILES:
                return _FILES[memo]
            data = handle.read()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from error
    record = (hashlib.sha256(data).hexdigest(), references(data.decode(errors="replace")))
    if time.time_ns() - status.st_mtime_ns > SETTLE_NS:
        _FILES[memo] = record
    return record


def _resolve(name, including, places):
    """The path of an included name: as written if absolute, else beside the including file or on the sourcepath."""
    path = Path(name).expanduser()
    if path.is_absolute():
        candidates = [path]
    else:
        beside = [including.parent / path] if isinstance(including, Path) else []
        candidates = beside + [place / path for place in places]
    for candidate in candidates:
        if candidate.is_file():
            return candidate
    raise RunError(f"{including}: included file {name} is not found")


def _files(deck):
    """{path: SHA-256} of every file that ngspice reads for deck: its includes followed down, the kit's .spiceinit
    and its OSDI libraries."""
    places, found = sourcepath(), {}

    def follow(names, including):
        for name in names:
            path = _resolve(name, including, places)
            if str(path) not in found:
                found[str(path)], inner = _read(path)
                follow(inner, path)

    follow(references(deck), "the deck")
    for path in [spiceinit(), *osdi_libraries()]:
        if str(path) not in found:
            found[str(path)] = _read(path)[0]
    return found


def included(deck):
    """The resolved paths of the files that the key of deck covers, in the order they are hashed."""
    return [Path(path) for path in _files(deck)]


def _portable(text):
    """text with the project's root as $ROOT."""
    return text.replace(str(kit.ROOT), "$ROOT")


def key(deck, reader=""):
    """Hex SHA-256 of the deck text, every file that ngspice reads for it, the ngspice version and the text of the
    code that reads the run's files."""
    # A file counts with its resolved path, so the same content at another path gives another key. Paths in the
    # project count from its root, so that a copy of the project, as signoff's fault runs make, finds its runs.
    parts = [_portable(deck), *(f"{_portable(path)}\0{digest}" for path, digest in _files(deck).items()), version(),
             reader]
    digest = hashlib.sha256()
    for part in parts:
        data = part.encode()
        digest.update(len(data).to_bytes(8, "big") + data)
    return digest.hexdigest()


def _entry(name, cache):
    return Path(cache) / name[:2] / f"{name}.json"


def cached(deck, cache=CACHE, reader=""):
    """The path of the cache entry of deck, or None where it has none."""
    path = _entry(key(deck, reader), cache)
    return path if path.exists() else None


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _load(path, name, expect):
    """The results held by one cache entry, or RunError naming the entry."""
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise RunError(f"cache entry {path} cannot be read: {error}") from error
    values = record.get("values") if isinstance(record, dict) else None
    if not isinstance(values, dict) or record.get("key") != name:
        raise RunError(f"cache entry {path} holds no results of key {name}")
    wanted = {expected.lower() for expected in expect}
    if missing := sorted(wanted - values.keys()):
        raise RunError(f"cache entry {path} has no result for {missing[0]}; remove it to run the deck again")
    if bad := sorted(found for found, value in values.items() if not _number(value)):
        raise RunError(f"cache entry {path}: {bad[0]} is not a number")
    return {found: float(value) for found, value in values.items()}


def _store(path, record):
    """Writes one cache entry under a temporary name and renames it, so that no reader meets half a file."""
    spare = path.with_name(f".{path.name}.{os.getpid()}")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        with open(spare, "w") as handle:
            json.dump(record, handle, indent=1, allow_nan=False)
            handle.flush()
            os.fsync(handle.fileno())
        os.replace(spare, path)
    except OSError as error:
        spare.unlink(missing_ok=True)
        raise RunError(f"cannot write cache entry {path}: {error}") from error


def cached_run(folder, deck, expect=(), tstop=None, cache=CACHE, measure=None, reader=""):
    """run() answered from the cache where the deck's key has an entry; a new successful run is stored.

    measure(folder), where given, reads the figures from the files that the run wrote, and its {name: value} is
    what the entry keeps and what is returned. reader is the text of the code that measure runs, which the key
    covers, so that a change of the measurement never returns figures of the old one.
    """
    name = key(deck, reader)
    path = _entry(name, cache)
    if path.exists():
        return _load(path, name, expect)
    values = run(folder, deck, () if measure else expect, tstop)
    if measure:
        values = measure(Path(folder))
        if missing := sorted({expected.lower() for expected in expect} - values.keys()):
            raise RunError(f"{folder}: no result for {missing[0]}")
        if bad := sorted(found for found, value in values.items() if not _number(value)):
            raise RunError(f"{folder}: {bad[0]} is not a number")
    _store(path, {"key": name, "folder": str(Path(folder).absolute()), "values": values})
    return values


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

