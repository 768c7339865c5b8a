"""The arguments that every bench of ours takes: its corner and signoff's configuration."""

import argparse
import functools
import math
import os
import sys
import tomllib
from pathlib import Path

from .. import kit, spice

CONFIG = kit.ROOT / "signoff" / "opxtalk.toml"


class BenchError(RuntimeError):
    pass


def interruptible(name):
    """A bench's main that SIGINT and SIGTERM end with one line on stderr and the exit status 128 + the signal's
    number, as they end the opxtalk command, wherever they reach it."""
    def wrap(main):
        @functools.wraps(main)
        def stoppable(argv=None):
            try:
                with spice.interruptible():
                    return main(argv)
            except spice.Interrupted as stop:
                print(f"{name}: {stop}", file=sys.stderr)
                return 128 + stop.number
        return stoppable
    return wrap


def finite(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite number")
    return value


def at_least_zero(text):
    value = finite(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"{text!r} is below zero")
    return value


def above_zero(text):
    value = finite(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not above zero")
    return value


def step_ps(text):
    """The largest ngspice step in ps, which must be finite and above zero in s too."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number of ps") from None
    if not (math.isfinite(value) and value * 1e-12 > 0):
        raise argparse.ArgumentTypeError(f"{text!r} ps is no step for ngspice, which needs a finite step above zero")
    return value


def count(least, what):
    """An argument type of whole numbers from least up, its error naming what they count."""
    def whole(text):
        try:
            value = int(text)
        except ValueError:
            value = least - 1
        if value < least:
            raise argparse.ArgumentTypeError(f"{text!r} is not a count of {what}, {least} or more")
        return value
    return whole


def parser(prog, description):
    found = argparse.ArgumentParser(prog=prog, description=description)
    found.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                       help="a corner of the specification (default: $SIGNOFF_CORNER)")
    found.add_argument("--config", default=str(CONFIG), help="signoff's configuration, for its [library] cells")
    return found


def corner(args):
    if not args.corner:
        raise BenchError("no corner given and SIGNOFF_CORNER is not set")
    return kit.corner(args.corner)


def configured_cells(path=CONFIG):
    """The cells of [library] in signoff's configuration, the ones we characterise."""
    try:
        cells = tomllib.loads(Path(path).read_text(encoding="utf-8"))["library"]["cells"]
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise BenchError(f"cannot read [library] cells from {path}: {kit.unreadable(error)}") from error
    if not cells or not all(isinstance(cell, str) for cell in cells):
        raise BenchError(f"{path}: [library] cells is not a list of cell names")
    return cells
