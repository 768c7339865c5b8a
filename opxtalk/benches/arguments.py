"""The arguments that every bench of ours takes: its corner and signoff's configuration."""

import argparse
import os
import tomllib
from pathlib import Path

from .. import kit

CONFIG = kit.ROOT / "signoff" / "opxtalk.toml"


class BenchError(RuntimeError):
    pass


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
