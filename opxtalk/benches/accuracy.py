"""The accuracy rows of signoff's report: a row may stand open only because its bench is not built yet.

signoff accepts any failed row that signoff/pending lists. An accuracy row may stand there only while its bench is
missing, which signoff says as "there is no [[bench]] named BENCH yet", BENCH being the bench of the row's figure,
and while the project's signoff configuration, with the files that it includes, has no [[bench]] of that name.
A row open for any other reason (a figure past its bound, a bench that crashed, a status other than pass or fail)
must fail CI, and so must a report, a limits file or a configuration that can't be read, and a report that has no
spec check or lacks a row.
"""

import argparse
import json
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import kit

# the accuracy rows of the specification; every other [[spec]] row of the limits file is judged the same way
ROWS = ("kit_median", "driver_delay", "driver_points", "xtalk_delay", "xtalk_push_out", "xtalk_glitch",
        "xtalk_points", "path_delay", "path_count")
NOT_BUILT = "there is no [[bench]] named {bench} yet"
CONFIG = kit.ROOT / "signoff" / "opxtalk.toml"

PASS, WAITING, OPEN = "passes", "not built yet", "open"


class ReportError(RuntimeError):
    """The report, the limits file or the configuration can't be read, or lacks what the check needs."""


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    state: str  # PASS, WAITING or OPEN
    text: str  # signoff's text, with its status where that is neither pass nor fail


def spec_rows(limits=kit.LIMITS):
    """{row: bench} of every [[spec]] row of the locked limits file, which must hold every accuracy row."""
    path = Path(limits)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"cannot read the limits file {path}: {error}") from None
    specs = table.get("spec", [])
    if not isinstance(specs, list):
        raise ReportError(f"{path}: spec is not a list of [[spec]] rows")
    rows = {}
    for spec in specs:
        name = spec.get("name") if isinstance(spec, dict) else None
        figure = spec.get("figure") if isinstance(spec, dict) else None
        bench = figure.split(".", 1)[0] if isinstance(figure, str) and "." in figure else ""
        if not isinstance(name, str) or not name or not bench:
            raise ReportError(f"{path}: a [[spec]] row without a name and a BENCH.NAME figure: {spec!r}")
        if name in rows:
            raise ReportError(f"{path}: two [[spec]] rows are named {name}")
        rows[name] = bench
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise ReportError(f"{path} lacks the accuracy rows {', '.join(missing)}")
    return rows


def _configuration(path, parents, read):
    """The tables of a configuration file and of the files that it includes, each file once."""
    if path.resolve() in parents:
        raise ReportError(f"the configuration {path} includes itself")
    if path.resolve() in read:
        return []
    read.add(path.resolve())
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"cannot read the configuration {path}: {error}") from None
    included = table.get("include", [])
    if isinstance(included, str):
        included = [included]
    if not isinstance(included, list) or not all(isinstance(other, str) for other in included):
        raise ReportError(f"{path}: include is neither a path nor a list of paths")
    tables = [(path, table)]
    for other in included:
        # signoff runs from the repository root, so that is where an include's path starts
        tables += _configuration(kit.ROOT / other, parents | {path.resolve()}, read)
    return tables


def configured_benches(config=CONFIG):
    """The names of the [[bench]] tables of signoff's configuration and of the files that it includes."""
    names = set()
    for path, table in _configuration(Path(config), frozenset(), set()):
        benches = table.get("bench", [])
        if not isinstance(benches, list):
            raise ReportError(f"{path}: bench is not a list of [[bench]] tables")
        for bench in benches:
            name = bench.get("name") if isinstance(bench, dict) else None
            if not isinstance(name, str) or not name:
                raise ReportError(f"{path}: a [[bench]] without a name: {bench!r}")
            names.add(name)
    return names


def spec_items(report):
    """The items of the spec check of signoff's report.json."""
    path = Path(report)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ReportError(f"there is no report at {path}") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ReportError(f"cannot read the report {path}: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("checks"), dict) or not isinstance(
            data.get("not_run"), list):
        raise ReportError(f"{path} is not a signoff report: it lacks checks or not_run")
    spec = data["checks"].get("spec")
    if spec is None or "spec" in data["not_run"]:
        raise ReportError(f"{path} has no spec check, so no accuracy row was judged "
                          f"(not run: {', '.join(map(str, data['not_run'])) or 'nothing'})")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise ReportError(f"{path}: the spec check has no list of items")
    for item in spec["items"]:
        if not (isinstance(item, dict) and isinstance(item.get("name"), str) and isinstance(item.get("status"), str)
                and isinstance(item.get("text", ""), str)):
            raise ReportError(f"{path}: a spec item without a name, a status and a text: {item!r}")
    return spec["items"]


def _judge(name, bench, item, configured):
    status, text = item["status"], item.get("text", "")
    if status == "pass":
        return Row(name, bench, PASS, text)
    if status == "fail" and text == NOT_BUILT.format(bench=bench):
        # signoff did not see a bench that the configuration has, so the report is stale or from another configuration
        if bench in configured:
            return Row(name, bench, OPEN, f"{text}, though the configuration has a [[bench]] named {bench}")
        return Row(name, bench, WAITING, text)
    if status == "fail":
        return Row(name, bench, OPEN, text)
    # an accuracy row always has something to judge, so n/a, error or any other word is open
    return Row(name, bench, OPEN, f"status {status!r}: {text}")


def judge(report, limits=kit.LIMITS, config=CONFIG):
    """Each [[spec]] row of the limits file as a Row: it passes, its bench is not built yet, or it is open."""
    benches = spec_rows(limits)
    configured = configured_benches(config)
    items = spec_items(report)
    rows = []
    for name, bench in benches.items():
        found = [_judge(name, bench, item, configured) for item in items if item["name"] == name]
        if not found:
            rows.append(Row(name, bench, OPEN, "not in the report's spec check"))
            continue
        # an item repeated for the same row: the worst one stands
        rows.append(min(found, key=lambda row: (OPEN, WAITING, PASS).index(row.state)))
    return rows


def open_rows(report, limits=kit.LIMITS, config=CONFIG):
    """The rows open for a reason other than a bench not built yet; raises ReportError for a bad input."""
    return [row for row in judge(report, limits, config) if row.state == OPEN]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m opxtalk.benches.accuracy",
                                     description="Fails when an accuracy row of signoff's report is open for a "
                                                 "reason other than its bench not being built yet.")
    parser.add_argument("report", help="signoff's report.json, e.g. build/signoff/opxtalk/report.json")
    parser.add_argument("--limits", default=str(kit.LIMITS),
                        help="the locked limits file (default: signoff/opxtalk.limits.toml of the repository)")
    parser.add_argument("--config", default=str(CONFIG),
                        help="signoff's configuration, whose [[bench]] tables and includes are read "
                             "(default: signoff/opxtalk.toml of the repository)")
    args = parser.parse_args(argv)
    try:
        rows = judge(args.report, args.limits, args.config)
    except ReportError as error:
        print(f"accuracy: {error}", file=sys.stderr)
        return 1
    width = max(len(row.name) for row in rows)
    for row in rows:
        if row.state == PASS:
            print(f"{row.name:<{width}}  passes")
        elif row.state == WAITING:
            print(f"{row.name:<{width}}  not built yet, the {row.bench} bench")
        else:
            print(f"{row.name:<{width}}  open: {row.text}")
    opened = [row.name for row in rows if row.state == OPEN]
    if opened:
        print(f"accuracy: {len(opened)} of {len(rows)} rows open for a reason other than a bench not built yet: "
              f"{', '.join(opened)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
