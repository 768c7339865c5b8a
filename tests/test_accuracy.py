"""The accuracy check of signoff's report: a row may stand open only while its bench is not built yet."""

import json
import os
import subprocess
import sys

import pytest

from opxtalk import kit
from opxtalk.benches import accuracy

CASES = kit.ROOT / "tests" / "cases"


def case(name):
    return CASES / f"report_{name}.json"


def config(name):
    return CASES / f"accuracy_{name}.toml"


# the report cases were written while kitref was the only bench, as it is in this configuration
KITREF = config("kitref")


def states(report, limits=kit.LIMITS, config=KITREF):
    return {row.name: row.state for row in accuracy.judge(report, limits, config)}


def opened(report, limits=kit.LIMITS, config=KITREF):
    return [row.name for row in accuracy.open_rows(report, limits, config)]


def rewrite(tmp_path, name, change):
    """A copy of case name with change(items) applied to its spec items."""
    data = json.loads(case(name).read_text())
    change(data["checks"]["spec"]["items"])
    path = tmp_path / f"report_{name}.json"
    path.write_text(json.dumps(data))
    return path


def limits_with(tmp_path, text="", drop=None):
    """The locked limits file with a row dropped or text added."""
    source = kit.LIMITS.read_text()
    if drop:
        start = source.index(f'[[spec]]\nname = "{drop}"')
        end = source.find("[[spec]]", start + 1)
        source = source[:start] + (source[end:] if end > 0 else "")
    path = tmp_path / "limits.toml"
    path.write_text(source + text)
    return path


# the locked limits file

def test_locked_limits_hold_the_accuracy_rows_and_their_benches():
    rows = accuracy.spec_rows()
    assert set(accuracy.ROWS) <= set(rows)
    assert {rows[name] for name in accuracy.ROWS} == {"kitref", "drivers", "xtalk", "paths"}


def test_limits_lacking_an_accuracy_row_fail(tmp_path):
    limits = limits_with(tmp_path, drop="xtalk_points")
    with pytest.raises(accuracy.ReportError, match="lacks the accuracy rows xtalk_points"):
        accuracy.judge(case("pass"), limits)


def test_unreadable_limits_fail(tmp_path):
    with pytest.raises(accuracy.ReportError, match="cannot read the limits file"):
        accuracy.judge(case("pass"), tmp_path / "none.toml")


# the report's rows

def test_bench_not_built_passes():
    assert opened(case("not_built")) == []
    found = states(case("not_built"))
    assert found.pop("kit_median") == accuracy.PASS
    assert set(found.values()) == {accuracy.WAITING}


def test_measured_figure_fails_though_pending_might_list_it():
    rows = accuracy.open_rows(case("measured"), config=KITREF)
    assert [row.name for row in rows] == ["kit_median"]
    assert rows[0].text.startswith("30 % (at most 25) at fast_1p32V_3p6V_m40C")


def test_every_row_passing_passes():
    assert set(states(case("pass")).values()) == {accuracy.PASS}
    assert opened(case("pass")) == []


def test_crashed_bench_fails():
    assert opened(case("crash")) == ["xtalk_delay", "xtalk_push_out", "xtalk_glitch", "xtalk_points"]


def test_not_built_text_naming_another_bench_fails():
    assert opened(case("wrong_bench")) == ["xtalk_glitch"]


@pytest.mark.parametrize("text", ["there is no [[bench]] named xtalk yet.", "there is no [[bench]] named xtalk",
                                  " there is no [[bench]] named xtalk yet", "no [[bench]] named xtalk yet",
                                  "there is no [[bench]] named XTALK yet", ""])
def test_not_built_only_by_the_exact_text(tmp_path, text):
    def change(items):
        items[5]["text"] = text
    assert opened(rewrite(tmp_path, "not_built", change)) == ["xtalk_glitch"]


def test_status_neither_pass_nor_fail_fails():
    rows = accuracy.open_rows(case("na"), config=KITREF)
    assert [row.name for row in rows] == ["kit_median"]
    assert "'n/a'" in rows[0].text


@pytest.mark.parametrize("status", ["n/a", "error", "skipped", "PASS", "open", ""])
def test_any_other_status_fails_even_with_the_not_built_text(tmp_path, status):
    def change(items):
        items[1]["status"] = status
    assert opened(rewrite(tmp_path, "not_built", change)) == ["driver_delay"]


def test_report_lacking_a_row_fails():
    assert opened(case("lacks_row")) == ["path_count"]


def test_a_row_repeated_is_judged_by_its_worst_item(tmp_path):
    def change(items):
        items.append({"name": "kit_median", "status": "fail", "text": "30 % (at most 25)"})
    assert opened(rewrite(tmp_path, "pass", change)) == ["kit_median"]


def test_other_row_of_the_limits_is_judged_the_same(tmp_path):
    limits = limits_with(tmp_path, '\n[[spec]]\nname = "xtalk_skew"\nfigure = "skew.error_ps"\nmax = 2\n')
    assert opened(case("pass"), limits) == ["xtalk_skew"]

    def waiting(items):
        items.append({"name": "xtalk_skew", "status": "fail", "text": "there is no [[bench]] named skew yet"})
    assert opened(rewrite(tmp_path, "pass", waiting), limits) == []

    def missed(items):
        items.append({"name": "xtalk_skew", "status": "fail", "text": "3 ps (at most 2) at typ_1p2V_3p3V_25C"})
    assert opened(rewrite(tmp_path, "pass", missed), limits) == ["xtalk_skew"]


def test_items_of_no_limits_row_are_not_judged(tmp_path):
    def change(items):
        items.append({"name": "own_row", "status": "fail", "text": "9 (at most 1)"})
    assert opened(rewrite(tmp_path, "pass", change)) == []


# the benches of signoff's configuration

def test_repository_configuration_has_kitref_and_drivers():
    assert accuracy.CONFIG == kit.ROOT / "signoff" / "opxtalk.toml"
    assert {"kitref", "drivers"} <= accuracy.configured_benches()


def test_none_built_fails_on_the_configured_benches():
    rows = accuracy.open_rows(case("none_built"), config=config("kitref_drivers"))
    assert [row.name for row in rows] == ["kit_median", "driver_delay", "driver_points"]
    assert rows[0].text == ("there is no [[bench]] named kitref yet, "
                            "though the configuration has a [[bench]] named kitref")


def test_none_built_against_the_repository_configuration():
    configured = accuracy.configured_benches()
    found = states(case("none_built"), config=accuracy.CONFIG)
    assert {"kit_median", "driver_delay", "driver_points"} <= {name for name, state in found.items()
                                                              if state == accuracy.OPEN}
    assert found == {name: accuracy.OPEN if bench in configured else accuracy.WAITING
                     for name, bench in accuracy.spec_rows().items()}


def test_bench_not_in_the_configuration_still_waits():
    found = states(case("none_built"), config=config("kitref_drivers"))
    assert [name for name, state in found.items() if state == accuracy.WAITING] == [
        "xtalk_delay", "xtalk_push_out", "xtalk_glitch", "xtalk_points", "path_delay", "path_count"]


@pytest.mark.parametrize("name", ["kitref_drivers", "drivers_kitref"])
def test_two_benches_in_either_order(name):
    assert accuracy.configured_benches(config(name)) == {"kitref", "drivers"}
    assert opened(case("none_built"), config=config(name)) == ["kit_median", "driver_delay", "driver_points"]
    assert opened(case("not_built"), config=config(name)) == ["driver_delay", "driver_points"]


def test_bench_of_an_included_file_counts():
    assert accuracy.configured_benches(config("includes_drivers")) == {"kitref", "drivers"}
    assert opened(case("not_built"), config=config("includes_drivers")) == ["driver_delay", "driver_points"]


def test_bench_named_outside_a_bench_table_does_not_count():
    assert accuracy.configured_benches(config("drivers_elsewhere")) == {"kitref"}
    assert opened(case("not_built"), config=config("drivers_elsewhere")) == []


@pytest.mark.parametrize("first", ["pass", "not built"])
def test_configured_bench_repeated_is_judged_by_its_worst_item(tmp_path, first):
    def change(items):
        built = {"name": "kit_median", "status": "pass", "text": "6.7 % (at most 25)"}
        missing = {"name": "kit_median", "status": "fail", "text": "there is no [[bench]] named kitref yet"}
        items[0:1] = [built, missing] if first == "pass" else [missing, built]
    assert opened(rewrite(tmp_path, "pass", change)) == ["kit_median"]


def test_configured_bench_that_passes_passes():
    assert opened(case("pass"), config=accuracy.CONFIG) == []


# configurations that can't be read

def test_missing_configuration_fails():
    assert not config("missing").exists()
    with pytest.raises(accuracy.ReportError, match="cannot read the configuration"):
        accuracy.judge(case("not_built"), config=config("missing"))


@pytest.mark.parametrize("name, says", [("garbled", "cannot read the configuration"),
                                        ("latin1", "cannot read the configuration"),
                                        ("lost_include", "cannot read the configuration .*accuracy_none.toml"),
                                        ("nameless", "a \\[\\[bench\\]\\] without a name"),
                                        ("bench_table", "bench is not a list"),
                                        ("self", "includes itself")])
def test_unreadable_configuration_fails(name, says):
    with pytest.raises(accuracy.ReportError, match=says):
        accuracy.judge(case("not_built"), config=config(name))
    assert accuracy.main([str(case("not_built")), "--config", str(config(name))]) == 1


# reports that can't be judged

def test_garbled_report_fails():
    with pytest.raises(accuracy.ReportError, match="cannot read the report"):
        accuracy.judge(case("garbled"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(accuracy.ReportError, match="there is no report at"):
        accuracy.judge(tmp_path / "report.json")


def test_report_without_the_spec_check_fails():
    with pytest.raises(accuracy.ReportError, match="has no spec check"):
        accuracy.judge(case("no_spec"))


@pytest.mark.parametrize("data", [[], {"checks": {}}, {"not_run": [], "checks": []},
                                  {"not_run": [], "checks": {"spec": {"status": "fail"}}},
                                  {"not_run": [], "checks": {"spec": {"items": [{"name": "kit_median"}]}}},
                                  {"not_run": [], "checks": {"spec": {"items": ["kit_median"]}}},
                                  {"not_run": ["spec"], "checks": {"spec": {"items": []}}}])
def test_report_of_another_shape_fails(tmp_path, data):
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    with pytest.raises(accuracy.ReportError):
        accuracy.judge(path)


# main

@pytest.mark.parametrize("name, code", [("not_built", 0), ("pass", 0), ("measured", 1), ("crash", 1),
                                        ("wrong_bench", 1), ("na", 1), ("lacks_row", 1), ("garbled", 1),
                                        ("no_spec", 1), ("missing", 1)])
def test_main_exit_code(name, code, capsys):
    assert not case("missing").exists()
    assert accuracy.main([str(case(name)), "--config", str(KITREF)]) == code
    out = capsys.readouterr().out.splitlines()
    if name not in ("garbled", "no_spec", "missing"):
        assert [line.split()[0] for line in out] == list(accuracy.ROWS)


def test_main_in_a_subprocess_fails_on_an_open_row():
    done = subprocess.run([sys.executable, "-m", "opxtalk.benches.accuracy", str(case("measured")),
                           "--limits", str(kit.LIMITS), "--config", str(KITREF)],
                          capture_output=True, text=True, cwd=kit.ROOT)
    assert done.returncode == 1, done.stdout + done.stderr
    lines = dict(line.split(None, 1) for line in done.stdout.splitlines())
    assert list(lines) == list(accuracy.ROWS)
    assert lines["kit_median"].startswith("open: 30 % (at most 25)")
    assert lines["driver_delay"] == "not built yet, the drivers bench"
    assert "open for a reason other than a bench not built yet: kit_median" in done.stderr


@pytest.mark.parametrize("folder", ["root", "elsewhere"])
def test_ci_call_reads_the_repository_configuration(folder, tmp_path):
    done = subprocess.run([sys.executable, "-m", "opxtalk.benches.accuracy", str(case("none_built"))],
                          capture_output=True, text=True, cwd=kit.ROOT if folder == "root" else tmp_path,
                          env={**os.environ, "PYTHONPATH": str(kit.ROOT)})
    assert done.returncode == 1, done.stdout + done.stderr
    lines = dict(line.split(None, 1) for line in done.stdout.splitlines())
    assert lines["driver_delay"].startswith("open: there is no [[bench]] named drivers yet, though")
    assert lines["path_delay"] == "not built yet, the paths bench"
    assert "kit_median, driver_delay, driver_points" in done.stderr


def test_main_with_two_configured_benches_names_their_rows(capsys):
    assert accuracy.main([str(case("none_built")), "--config", str(config("kitref_drivers"))]) == 1
    assert capsys.readouterr().err.strip().endswith(
        "3 of 9 rows open for a reason other than a bench not built yet: kit_median, driver_delay, driver_points")
