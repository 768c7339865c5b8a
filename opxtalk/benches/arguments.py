"""The arguments that every bench of ours takes: its corner and signoff's configuration."""

import argparse
import functools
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
