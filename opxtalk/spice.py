"""ngspice runs: deck templates, run folders, result parsing and a process pool.

Every run has a folder of its own holding one deck, the kit's .spiceinit and the log. A run that fails, stops
short of its end time, loses a device library or leaves a result unparsed raises RunError naming that folder;
nothing is ever replaced by a default. A result cache answers a deck that has run before, keyed by the deck, every
file that ngspice reads for it and the ngspice version, and each entry carries the digest of its figures.
"""

import contextlib
import ctypes
import fcntl
import functools
import hashlib
import json
import math
import multiprocessing
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, BrokenExecutor, ProcessPoolExecutor, wait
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
# ngspice only warns of a deck line that it cannot read, and runs the deck without it
IGNORED = re.compile(r"(?i)\bignor(?:ed|ing)\b")
CIRCUIT = re.compile(r"^Circuit: (.*)$", re.M)

# ngspice takes any keyword that begins with .inc as an include; a .lib line includes only with a section name
PATH_WORD = r"""("[^"]*"|'[^']*'|[^\s"']+)"""
INCLUDE = re.compile(r"(?i)^\s*\.inc\w*\s+" + PATH_WORD)
LIBRARY = re.compile(r"(?i)^\s*\.lib\s+" + PATH_WORD + r"\s+\S")
LINE_COMMENT = re.compile(r"\s(?:\$|;|//).*$")
SOURCEPATH = re.compile(r"(?i)^\s*set(?:cs)?\s+sourcepath\s*=\s*\((.*)\)")
OSDI = re.compile(r"(?i)^\s*osdi\s+" + PATH_WORD)
VARIABLE = re.compile(r"\$\{?(\w+)\}?")
VERSION = re.compile(r"\bngspice-\d")
TRAN = re.compile(r"(?im)^[ \t]*\.?tran[ \t]+(.*)$")
BUDGET = re.compile(r"(?im)^[ \t]*stop[ \t]+after[ \t]+(\S+)")

# A file written this recently may be written again within one tick of the file system clock, keeping its size
# and mtime, so its digest is not kept.
SETTLE_NS = 2_000_000_000
_FILES = {}


class RunError(RuntimeError):
    """A failed ngspice run; the message names its folder."""


class Interrupted(BaseException):
    """SIGINT or SIGTERM reached the command; finished points are kept."""

    def __init__(self, number):
        super().__init__(f"stopped by {signal.Signals(number).name}")
        self.number = number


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


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"(?i)^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")


def number(word):
    """The value of a SPICE number such as 1.5e-9, 10n or 2meg; ValueError where word is none."""
    match = NUMBER.match(word)
    if not match:
        raise ValueError(f"{word!r} is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def transient(deck):
    """(end time, largest step, step budget) of the deck's transient, or None where it runs none."""
    found = TRAN.findall(deck)
    if not found:
        return None
    if len(found) > 1:
        raise RunError(f"the deck runs {len(found)} transients, and a run is checked against one end time")
    words = found[0].split()
    budgets = BUDGET.findall(deck)
    try:
        step, end = number(words[0]), number(words[1])
        largest = number(words[3]) if len(words) > 3 else min(step, end / 50)
        budget = int(budgets[0]) if budgets else None
    except (IndexError, ValueError) as error:
        raise RunError(f"cannot read the end time and step of the deck's line 'tran {found[0]}'") from error
    if not (math.isfinite(end) and math.isfinite(largest) and end > 0 and largest > 0):
        raise RunError(f"the deck's line 'tran {found[0]}' needs an end time and a largest step above zero")
    return end, largest, budget


def least_points(end, largest):
    """The fewest time points in which a transient can reach end (s) at its largest step (s)."""
    # the share of 1e-9 keeps a quotient such as 1000.0000000000001 at 1000
    return math.ceil(end / largest * (1 - 1e-9))


def run(folder, deck, expect=()):
    """Runs one deck in its own folder and returns {name: value} of the expected results. A transient must reach
    the end time of its own tran line."""
    folder = Path(folder)
    try:
        timing = transient(deck)
    except RunError as error:
        raise RunError(f"{folder}: {error}") from error
    if timing and timing[2] is not None and (needed := least_points(*timing[:2])) > timing[2]:
        end, largest, budget = timing
        raise RunError(f"{folder}: a transient of {end:.4g} s at a largest step of {largest:.4g} s needs at least "
                       f"{needed:,} time points, more than its step budget of {budget:,}")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    shutil.copy(kit.kit_path("libs.tech", "ngspice", ".spiceinit"), folder / ".spiceinit")
    if not shutil.which("ngspice"):
        raise RunError(f"{folder}: ngspice is not on PATH")
    with subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment(), stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace") as child:
        try:
            text, _ = child.communicate()
        except BaseException:
            child.kill()
            raise
    (folder / "ngspice.log").write_text(text)
    end, _, budget = timing or (None, None, None)
    return check(folder, text, child.returncode, expect, end, title(deck), budget)


def title(deck):
    """The deck's title line, which ngspice prints in lower case after 'Circuit:'."""
    return deck.split("\n", 1)[0].strip()


def check(folder, text, code, expect=(), tstop=None, heading=None, budget=None):
    """The expected results of a finished run, or RunError. heading, where given, is the deck's title line, which
    the log must carry, and budget the transient's step budget, which a run cut short names."""
    if OSDI_FAILURE.search(text):
        raise RunError(f"{folder}: ngspice could not load the kit's OSDI device libraries")
    if code != 0:
        raise RunError(f"{folder}: ngspice exited with {code}")
    values, failed = parse(text)
    found = [line.strip() for line in text.splitlines() if FAILURES.search(line)]

    # The deck gives the end time to six digits and ngspice prints it to seven, so a run that reached the end lies
    # within 1e-6 of the deck's figure. A run cut short fails its measures too, so its end time is told first.
    if tstop is not None and "tend" in values and values["tend"] < float(f"{tstop:.6g}") * (1 - 1e-6):
        aborted = [line for line in found if not re.search(r"(?i)\bmeas(?:ure)?\b", line)]
        cause = f": {aborted[0][:200]}" if aborted else \
            f", on its step budget of {budget:,} time points" if budget else ", on its step budget"
        raise RunError(f"{folder}: the transient stopped at {values['tend']:.4g} s of {tstop:.4g} s{cause}")
    if found:
        raise RunError(f"{folder}: {found[0][:200]}")
    if found := [line.strip() for line in text.splitlines() if IGNORED.search(line)]:
        raise RunError(f"{folder}: ngspice ignored a line of the deck: {found[0][:200]}")
    if heading is not None:
        circuits = [name.strip() for name in CIRCUIT.findall(text)]
        if not circuits or any(name.lower() != heading.lower() for name in circuits):
            seen = circuits[0] if circuits else "no circuit"
            raise RunError(f"{folder}: the log names {seen[:120]!r}, not the deck's title {heading[:120]!r}")
    if tstop is not None and "tend" not in values:
        raise RunError(f"{folder}: the run printed no end time")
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
        return spiceinit().read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"cannot read the kit's .spiceinit {spiceinit()}: {kit.unreadable(error)}") from error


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
    hashed = hashlib.sha256()
    for part in parts:
        data = part.encode()
        hashed.update(len(data).to_bytes(8, "big") + data)
    return hashed.hexdigest()


def _entry(name, cache):
    return Path(cache) / name[:2] / f"{name}.json"


def cached(deck, cache=CACHE, reader=""):
    """The path of the cache entry of deck, or None where it has none."""
    path = _entry(key(deck, reader), cache)
    return path if path.exists() else None


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def digest(values):
    """Hex SHA-256 of a run's figures, as its cache entry holds them."""
    return hashlib.sha256(json.dumps(values, sort_keys=True, allow_nan=False).encode()).hexdigest()


def figures(values, expect, nullable, where):
    """values with exactly the expected names, each a number or, where nullable, None; else RunError naming
    where."""
    if not isinstance(values, dict):
        raise RunError(f"{where} holds no figures")
    if missing := sorted(expect - values.keys()):
        raise RunError(f"{where} has no result for {missing[0]}")
    if extra := sorted(values.keys() - expect):
        raise RunError(f"{where} has a result {extra[0]} that its reader does not expect")
    for name, value in values.items():
        if value is None and name in nullable:
            continue
        if not _number(value):
            raise RunError(f"{where}: {name} is not a number")
    return {name: None if value is None else float(value) for name, value in values.items()}


def _load(path, name, expect, nullable):
    """The results held by one cache entry, or RunError naming the entry."""
    try:
        record = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise RunError(f"cache entry {path} cannot be read: {error}") from error
    values = record.get("values") if isinstance(record, dict) else None
    if not isinstance(values, dict) or record.get("key") != name:
        raise RunError(f"cache entry {path} holds no results of key {name}")
    try:
        matched = record.get("digest") == digest(values)
    except (TypeError, ValueError):
        matched = False
    if not matched:
        raise RunError(f"cache entry {path}: its figures do not match their digest; remove it to run the deck again")
    return figures(values, expect, nullable, f"cache entry {path}")


def write_whole(path, text):
    """Writes text under a temporary name beside path and renames it, so that no reader meets half a file."""
    path = Path(path)
    spare = path.with_name(f".{path.name}.{os.getpid()}")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        with open(spare, "w", newline="", encoding="utf-8") as handle:
            handle.write(text)
            handle.flush()
            os.fsync(handle.fileno())
        os.replace(spare, path)
    except OSError as error:
        with contextlib.suppress(OSError):
            spare.unlink(missing_ok=True)
        raise RunError(f"cannot write {path}: {error}") from error
    return path


def write_together(texts):
    """Writes {path: text} under temporary names and renames them with SIGINT and SIGTERM held, so that a stop
    leaves either all the new files or all the old ones."""
    spares = {}
    try:
        for path, text in texts.items():
            path = Path(path)
            spare = path.with_name(f".{path.name}.new")
            spares[spare] = path
            write_whole(spare, text)
        held = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT, signal.SIGTERM})
        try:
            for spare, path in spares.items():
                os.replace(spare, path)
        except OSError as error:
            raise RunError(f"cannot write {path}: {error}") from error
        finally:
            signal.pthread_sigmask(signal.SIG_SETMASK, held)
    finally:
        for spare in spares:
            with contextlib.suppress(OSError):
                spare.unlink(missing_ok=True)
    return list(spares.values())


def _store(path, record):
    write_whole(path, json.dumps(record, indent=1, allow_nan=False))


@contextlib.contextmanager
def _held(path):
    """An exclusive lock on path while the block runs, so that one deck is never run twice at once."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def cached_run(folder, deck, expect=(), cache=CACHE, measure=None, reader="", nullable=()):
    """run() answered from the cache where the deck's key has an entry; a new successful run is stored.

    The run's folder is folder/KEY, KEY the first 16 digits of the key, so that two decks never share one. measure
    (folder), where given, reads the figures from the files that the run wrote, and its {name: value} is what the
    entry keeps and what is returned. Its names must be exactly those of expect, and only the nullable ones may be
    None. reader is the text of the code that measure runs, which the key covers, so that a change of the
    measurement never returns figures of the old one.
    """
    name = key(deck, reader)
    path = _entry(name, cache)
    expect, nullable = {one.lower() for one in expect}, {one.lower() for one in nullable}
    if path.exists():
        return _load(path, name, expect, nullable)
    with _held(path.with_suffix(".lock")):
        if path.exists():
            return _load(path, name, expect, nullable)
        folder = Path(folder) / name[:16]
        values = run(folder, deck, () if measure else expect)
        if measure:
            values = figures(measure(folder), expect, nullable, folder)
        _store(path, {"key": name, "folder": str(folder.absolute()), "values": values, "digest": digest(values)})
    return values


def workers():
    """One worker a core that this process may run on, so that taskset limits the pool too."""
    count = os.environ.get("OPXTALK_WORKERS")
    if count is None:
        return max(1, len(os.sched_getaffinity(0)))
    if not count.strip().isdigit() or int(count) < 1:
        raise RunError(f"OPXTALK_WORKERS must be a whole number of workers, at least 1, not {count!r}")
    return int(count)


# Interrupts

# prctl's option that sends the calling process a signal when its parent dies
PR_SET_PDEATHSIG = 1
# seconds that a pool worker is given to end itself before it and its process group are killed
GRACE_S = 5


def _stop(number, frame):
    raise Interrupted(number)


@contextlib.contextmanager
def interruptible():
    """SIGINT and SIGTERM raise Interrupted in the main thread while the block runs, even where the shell started
    the process with SIGINT ignored, as it does for a background job."""
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    before = {number: signal.signal(number, _stop) for number in (signal.SIGINT, signal.SIGTERM)}
    try:
        yield
    finally:
        for number, handler in before.items():
            signal.signal(number, handler)


def _end_group(number, frame):
    """A pool worker's SIGTERM: the worker and every process that it started, its ngspice among them, are killed
    together."""
    # The handler may interrupt Popen.wait while that holds its lock, and a handler that waited for the ngspice
    # again would wait for that lock for ever. One kill of the group takes no lock and waits for nothing.
    os.killpg(0, signal.SIGKILL)


def _worker(parent):
    """A pool worker's start: it leads a process group of its own, which its ngspice runs join, and ends that group
    on SIGTERM and when the main process dies."""
    # the main process alone decides what stops
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    os.setpgid(0, 0)
    signal.signal(signal.SIGTERM, _end_group)

    # parent's death, also by SIGKILL
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_PDEATHSIG, signal.SIGTERM, 0, 0, 0) != 0:
        error = ctypes.get_errno()
        raise OSError(error, f"prctl(PR_SET_PDEATHSIG): {os.strerror(error)}")
    # a parent that died before prctl sends nothing
    if os.getppid() != parent:
        _end_group(signal.SIGTERM, None)


def _kill(worker):
    """Kills a pool worker and then its process group, which holds the ngspice that it started."""
    worker.kill()
    with contextlib.suppress(ProcessLookupError):
        os.killpg(worker.pid, signal.SIGKILL)
    worker.join()


def _abandon(pool):
    """Cancels the queued jobs and ends every worker of the pool with its ngspice."""
    before = {number: signal.signal(number, signal.SIG_IGN) for number in (signal.SIGINT, signal.SIGTERM)}
    try:
        pool.shutdown(wait=False, cancel_futures=True)
        children = multiprocessing.active_children()
        for child in children:
            child.terminate()
        for child in children:
            child.join(GRACE_S)
            if child.is_alive():
                _kill(child)
    finally:
        for number, handler in before.items():
            signal.signal(number, handler)


class Progress:
    """One line a phase on stderr with the count, the rate and the time left, rewritten in place on a terminal and
    printed once at the phase's end elsewhere."""

    finished = 0

    def __init__(self, what, count, stream=None):
        self.what, self.count, self.done = what, count, 0
        self.stream = stream or sys.stderr
        self.start = time.monotonic()
        self.live = self.stream.isatty()
        self.width = 0

    def line(self):
        seconds = time.monotonic() - self.start
        rate = self.done / seconds if seconds > 0 else 0.0
        left = (self.count - self.done) / rate if rate > 0 else float("nan")
        ahead = f"{left:.0f} s left" if math.isfinite(left) else "time left not known yet"
        return (f"{self.what}: {self.done}/{self.count} runs, {rate:.2f} runs/s, {seconds:.0f} s, {ahead}; "
                f"{Progress.finished} runs in all")

    def step(self):
        self.done += 1
        Progress.finished += 1
        if self.live:
            # a shorter line must blank the rest of the one before it
            text = self.line()
            text, self.width = text.ljust(self.width), max(self.width, len(text))
            print("\r" + text, end="\n" if self.done == self.count else "", file=self.stream, flush=True)
        elif self.done == self.count:
            print(self.line(), file=self.stream, flush=True)

    def close(self):
        """Ends the line that a stopped phase leaves open on a terminal, so that the next message has a line of its
        own."""
        if self.live and 0 < self.done < self.count:
            print(file=self.stream, flush=True)


def each(function, jobs, what="runs"):
    """function(job) for every job on a process pool, in order. A failed job lets the others finish and then
    raises the error of the first one in order. An interrupt cancels the queued jobs, ends the running ones with
    their ngspice and raises Interrupted."""
    jobs = list(jobs)
    if not jobs:
        return []
    results, failed, progress = [None] * len(jobs), {}, Progress(what, len(jobs))
    count = min(workers(), len(jobs))
    with interruptible():
        # Forked workers have this process as their parent, whose death they watch.
        pool = ProcessPoolExecutor(max_workers=count, mp_context=multiprocessing.get_context("fork"),
                                   initializer=_worker, initargs=(os.getpid(),))
        try:
            futures = {pool.submit(function, job): at for at, job in enumerate(jobs)}
            waiting = set(futures)
            while waiting:
                done, waiting = wait(waiting, return_when=FIRST_COMPLETED)
                for future in done:
                    at = futures[future]
                    try:
                        results[at] = future.result()
                    except BrokenExecutor as error:
                        failed[at] = RunError(f"{what}: a pool worker ended without a result: {error}")
                    except Exception as error:
                        failed[at] = error
                    progress.step()
        except BaseException:
            _abandon(pool)
            progress.close()
            raise
        pool.shutdown()
    if failed:
        raise failed[min(failed)]
    return results
