"""The xtalk bench: the solver's five cases of each point of the CI sample against the transistor playback.

Each point is solved on the committed models and played back with the transistor pads on the same line. The bench
prints the worst victim delay error and push-out error as shares of their bounds, the worst glitch error in mV and
the number of points compared, for the locked rows xtalk_delay, xtalk_push_out, xtalk_glitch and xtalk_points. A
point that misses a bound drops its pad pair's table on that workload at that corner, which signoff/pending must
name, and it is left out of the figures.
"""

import argparse
import sys
from dataclasses import dataclass, field

from .. import kit, liberty, spice
from ..pads import characteristic, driver, receiver
from ..xtalk import playback, sweep, workloads
from ..xtalk.solver import SolverError
from . import arguments

SLEW_NS = 0.1
GLITCH_BOUND = 0.1
PUSH_OUT_PCT, PUSH_OUT_PS = 5.0, 2.0

# A glitch's half-height crossings and, on the long lines, its peak time are reported against this share of the
# playback's width at half height. They drop no table while the source is a single ramp, which cannot place the
# glitch in time on a short line.
TIMING_SHARE = 0.1
PEAK_POINTS = (5, 6)

DELAY_CASES = ("quiet", "same", "opposite")
GLITCH_CASES = ("held low", "held high")


class XtalkError(RuntimeError):
    pass


# the bounds in the words of the report
DELAY_BOUND = f"max({liberty.ARC_PCT:g}% of the playback's delay, {liberty.ARC_PS:g} ps)"
PUSH_OUT_BOUND = f"max({PUSH_OUT_PCT:g}% of the playback's push-out, {PUSH_OUT_PS:g} ps)"


def push_out_bound(value):
    return max(PUSH_OUT_PCT / 100 * abs(value), PUSH_OUT_PS * 1e-12)


def pending_key(pad, workload, corner_name):
    return f"opxtalk-spec:xtalk:{pad}/{workload}/{corner_name}"


@dataclass(frozen=True)
class Timing:
    """One timing figure of a glitch (s): the solver's, the playback's and the allowed difference."""
    what: str
    solver: float
    playback: float
    allowed: float

    @property
    def share(self):
        return abs(self.solver - self.playback) / self.allowed


def glitch_timing(solved, played, peak):
    """([Timing], [miss text]) of a glitch: its leading and trailing half-height crossings, and where peak is true
    its peak time, each within TIMING_SHARE of the playback's width at half height."""
    lead, trail = played.half
    if lead is None or trail is None:
        return [], [f"{played.name}: the playback's glitch has no width at half height"]
    allowed = TIMING_SHARE * (trail - lead)
    found, misses = [], []
    pairs = [("leading half", solved.half[0], lead), ("trailing half", solved.half[1], trail)]
    if peak:
        pairs.append(("peak", solved.time, played.time))
    for what, mine, theirs in pairs:
        if mine is None:
            misses.append(f"{played.name}: the solver's glitch has no {what} crossing")
            continue
        found.append(Timing(f"{played.name} {what}", mine, theirs, allowed))
    return found, misses


@dataclass
class Judged:
    """A sample point's errors: delays and push-out as shares of their bounds, glitches in V, and what could not be
    compared."""
    number: int
    pad: str
    workload: str
    delays: dict = field(default_factory=dict)
    push_out: float = None
    glitches: dict = field(default_factory=dict)
    timing: list = field(default_factory=list)
    misses: list = field(default_factory=list)
    blocked: dict = field(default_factory=dict)
    lines: list = field(default_factory=list)

    def miss(self, case, text):
        """Records a case that could not be compared, and under each figure that it leaves without a value, the
        first such case."""
        self.misses.append(f"{case}: {text}")
        kinds = ("glitch",) if case in GLITCH_CASES else ("delay", "push-out") if case in ("quiet", "opposite") \
            else ("delay",)
        for kind in kinds:
            self.blocked.setdefault(kind, self.misses[-1])

    @property
    def delay_share(self):
        return max(self.delays.values(), default=0.0)

    @property
    def glitch_error(self):
        return max(self.glitches.values(), default=0.0)

    @property
    def met(self):
        return not self.misses and self.delay_share <= 1 and (self.push_out or 0.0) <= 1 and \
            self.glitch_error <= GLITCH_BOUND

    def summary(self):
        words = [f"delay {100 * self.delay_share:.1f}%"]
        if self.push_out is not None:
            words.append(f"push-out {100 * self.push_out:.1f}%")
        words.append(f"glitch {1e3 * self.glitch_error:.1f} mV")
        return ", ".join(words + self.misses)


def judge(number, pad, workload, figures, played, peak=False):
    """The Judged point of the solver's [sweep.Figure] against the playback's [playback.Played], case by case."""
    judged = Judged(number, pad, workload)
    solved = {figure.name: figure for figure in figures}
    found = {case.name: case for case in played}
    if set(solved) != set(found):
        raise XtalkError(f"point {number}: the solver has cases {sorted(solved)}, the playback {sorted(found)}")
    for name in DELAY_CASES + GLITCH_CASES:
        mine, theirs = solved[name], found[name]
        if mine.error:
            judged.miss(name, f"the solver refused it: {mine.error}")
            continue
        if name in DELAY_CASES:
            if (mine.delay is None) != (theirs.delay is None):
                words = [("no transition" if one is None else f"{one * 1e12:.2f} ps") for one in (mine.delay,
                                                                                                   theirs.delay)]
                judged.miss(name, f"solver {words[0]}, playback {words[1]}")
            elif mine.delay is not None:
                judged.delays[name] = abs(mine.delay - theirs.delay) / liberty.bound(theirs.delay)
                judged.lines.append(f"{name} delay, victim {sweep.EDGE_WORDS[sweep.VICTIM[name]]}, solver "
                                    f"{mine.delay * 1e12:.2f} ps, playback {theirs.delay * 1e12:.2f} ps, "
                                    f"{100 * judged.delays[name]:.1f}% of {DELAY_BOUND}")
            continue
        judged.glitches[name] = abs(mine.glitch.excursion - theirs.excursion)
        judged.lines.append(f"{name} glitch solver {mine.glitch.excursion * 1e3:+.1f} mV, playback "
                            f"{theirs.excursion * 1e3:+.1f} mV, error {judged.glitches[name] * 1e3:.1f} mV; offset "
                            f"solver {mine.glitch.offset * 1e3:+.1f} mV, playback {theirs.offset * 1e3:+.1f} mV")
        if mine.glitch.time is not None and theirs.time is not None:
            timing, misses = glitch_timing(mine.glitch, theirs, peak)
            judged.timing += timing
            judged.lines += [f"{one.what} solver {one.solver * 1e12:.1f} ps, playback {one.playback * 1e12:.1f} ps, "
                             f"{100 * one.share:.0f}% of a tenth of the width" for one in timing]
            judged.lines += [f"glitch timing not compared: {text}" for text in misses]

    mine, theirs = sweep.push_out(figures), opposite_less_quiet(found)
    if mine is not None and theirs is not None:
        judged.push_out = abs(mine - theirs) / push_out_bound(theirs)
        judged.lines.append(f"push-out solver {mine * 1e12:.2f} ps, playback {theirs * 1e12:.2f} ps, "
                            f"{100 * judged.push_out:.1f}% of {PUSH_OUT_BOUND}")
    return judged


def opposite_less_quiet(found):
    if None in (found["quiet"].delay, found["opposite"].delay):
        return None
    return found["opposite"].delay - found["quiet"].delay


# Arguments of the bench

def sample_point(text):
    numbers = [one.number for one in workloads.CI_SAMPLE]
    try:
        value = int(text)
    except ValueError:
        value = None
    if value not in numbers:
        raise argparse.ArgumentTypeError(f"{text!r} is not a point of the CI sample, {min(numbers)} to "
                                         f"{max(numbers)}")
    return value


# The sample at one corner

@dataclass(frozen=True)
class Sampled:
    """A point of the CI sample with its solved figures and the victim's t_r in the quiet case (s), which scales
    the skew; ramp is None where the solver refused the quiet case."""
    sample: workloads.Point
    point: playback.Point
    figures: list = None
    ramp: float = None


def solve_sample(models, table, numbers=None):
    """[Sampled] of the CI sample's points on the solver."""
    found = []
    for sample in workloads.CI_SAMPLE:
        if numbers and sample.number not in numbers:
            continue
        line = sample.line(table)
        point = playback.Point(sample.pad, sample.workload, line, sample.k, sample.w, SLEW_NS, sample.skew, models)
        figures = sweep.point(models, sample.pad, line, sample.k, sample.w, SLEW_NS, sample.skew)
        quiet = figures[0]
        ramp = quiet.sources["victim"].t_r if quiet.error is None else None
        found.append(Sampled(sample, point, figures, ramp))
    return found


def jobs_of(sampled, kind, step=None, segments=playback.SEGMENTS, root=playback.RUNS):
    jobs = []
    for one in sampled:
        if one.ramp is None and one.sample.skew:
            raise XtalkError(f"point {one.sample.number}: the solver refused the quiet case, so the skew has no "
                             f"victim ramp to scale: {one.figures[0].error}")
        sources = {figure.name: figure.sources for figure in one.figures}
        jobs.append(playback.point_jobs(one.point, one.ramp or 0.0, kind, step, segments, root, sources=sources))
    return jobs


def play_sample(sampled, kind=playback.TRANSISTOR, step=None, segments=playback.SEGMENTS, root=playback.RUNS):
    """[[playback.Played]] of each sampled point, on the shared process pool."""
    groups = jobs_of(sampled, kind, step, segments, root)
    flat = [job for group in groups for job in group]
    results = spice.each(playback.play, flat, f"playback {kind}")
    out, at = [], 0
    for group in groups:
        out.append(results[at:at + len(group)])
        at += len(group)
    return out


FIGURES = (("delay_error_of_bound_pct", "delay"), ("push_out_error_of_bound_pct", "push-out"),
           ("glitch_error_mv", "glitch"))


def worst(kept, kind):
    """The worst figure of a kind over the kept points, in the unit that the bench prints."""
    if kind == "delay":
        return 100 * max(one.delay_share for one in kept)
    if kind == "push-out":
        return 100 * max((one.push_out for one in kept if one.push_out is not None), default=0.0)
    return 1e3 * max(one.glitch_error for one in kept)


def report(judged, corner_name, pending=None, drop=True):
    """The bench's lines: the figures over the points that remain, then a block a point.

    A point that signoff/pending drops is left out, unless drop is false. A figure that a remaining point could not
    give is not printed, with the reason, so that its row fails for want of a value and the other rows are still
    judged.
    """
    kept, dropped, stale = [], [], []
    for one in judged:
        listed = kit.pending_row(pending_key(one.pad, one.workload, corner_name), pending or kit.PENDING) \
            if drop else None
        if listed is None:
            kept.append(one)
        elif one.met:
            stale.append(one)
        else:
            dropped.append(one)
    if stale:
        raise XtalkError(f"point {stale[0].number} meets every bound at {corner_name}, so its row "
                         f"{pending_key(stale[0].pad, stale[0].workload, corner_name)} must leave signoff/pending")
    lines = []
    for name, kind in FIGURES:
        blocked = [one for one in kept if kind in one.blocked]
        if not kept:
            lines.append(f"no {name}: every point of the sample is dropped at {corner_name}")
        elif blocked:
            one = blocked[0]
            lines.append(f"no {name}: point {one.number} ({one.pad}, {one.workload}) could not be compared, and no "
                         f"row of signoff/pending drops its table: {one.blocked[kind]}")
        else:
            lines.append(f"{name} = {worst(kept, kind):.4g}")
    lines.append(f"points = {len(kept)}")
    for one in judged:
        state = "dropped, listed in signoff/pending" if one in dropped else "compared"
        lines.append(f"point {one.number} ({one.pad}, {one.workload}) {state}: {one.summary()}")
        lines += [f"  {text}" for text in one.lines]
    return lines


@arguments.interruptible("xtalk")
def main(argv=None):
    parser = arguments.parser("python3 -m opxtalk.benches.xtalk",
                              "Solve the CI sample and play it back on the transistor pads.")
    parser.add_argument("--models", default=str(sweep.MODELS), help="the model files (default: models)")
    parser.add_argument("--kind", choices=playback.KINDS, default=playback.TRANSISTOR,
                        help="what ends the lines in ngspice (default: the transistor pads)")
    parser.add_argument("--points", type=sample_point, nargs="+", metavar="N",
                        help="sample points (default: all eight)")
    parser.add_argument("--step", type=arguments.step_ps, help="largest ngspice step in ps (default: the workload's)")
    args = parser.parse_args(argv)
    try:
        corner = arguments.corner(args)
        models = sweep.models(corner, kit.ROOT / args.models)
        kit.write_netlist()
        sampled = solve_sample(models, workloads.read(), args.points)
        played = play_sample(sampled, args.kind, args.step * 1e-12 if args.step else None)
        judged = [judge(one.sample.number, one.sample.pad, one.sample.workload, one.figures, cases,
                        one.sample.number in PEAK_POINTS) for one, cases in zip(sampled, played)]
        # the other ends split the error, so every point is reported whatever the pending list drops
        lines = report(judged, corner.name, drop=args.kind == playback.TRANSISTOR)
    except (XtalkError, playback.PlaybackError, SolverError, driver.DriverError, receiver.ReceiverError,
            characteristic.CharacteristicError, arguments.BenchError, kit.KitError, liberty.CharacterisationError,
            spice.RunError) as error:
        print(f"xtalk: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
