"""The workloads of the second paper's Table 1, their extraction script and the CI sample."""

import importlib.util
import math

import pytest

from opxtalk import kit
from opxtalk.xtalk import workloads
from opxtalk.xtalk.solver import SolverError

CASES = kit.ROOT / "tests" / "cases"


def extraction():
    spec = importlib.util.spec_from_file_location("extract_workloads", kit.ROOT / "data" / "extract_workloads.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_script_reads_both_lines_of_the_table():
    found = extraction().extract((CASES / "table1.txt").read_text())
    assert found["long"] == {"length_mm": 8.0, "r_ohm": 1000.5, "l_nh": 10.5, "c_s_ff": 200.125, "c_c_ff": 400.75}
    assert found["local"] == {"length_mm": 0.5, "r_ohm": 100.25, "l_nh": 0.75, "c_s_ff": 12.5, "c_c_ff": 30.125}


@pytest.mark.parametrize("name, message", [("table1_no_cc.txt", "no c_c_ff"), ("table1_wrong_unit.txt", "in pH")])
def test_script_refuses_a_damaged_table(name, message):
    with pytest.raises(SystemExit, match=message):
        extraction().extract((CASES / name).read_text())


def test_script_round_trips_through_the_reader(tmp_path):
    module = extraction()
    path = tmp_path / "workloads.toml"
    path.write_text(module.render(module.extract((CASES / "table1.txt").read_text()), "python3 extract"))
    local = workloads.read(path)["local"]
    assert (local.length, local.r, local.l, local.c_s, local.c_c) == \
        pytest.approx((0.5e-3, 100.25, 0.75e-9, 12.5e-15, 30.125e-15), rel=1e-12)


def test_committed_workloads_name_their_source():
    first = workloads.PATH.read_text().splitlines()[0]
    assert first.startswith("# written by `python3 data/extract_workloads.py`")
    assert first.endswith("Modeling and Analysis of Crosstalk for Distributed RLC Interconnects using Difference "
                          "Model Approach, Table 1")


def test_line_per_unit_length_keeps_the_totals():
    long = workloads.read()["long"]
    line = long.line(2.0)
    assert line.length == pytest.approx(20e-3, rel=1e-15)
    assert line.r * long.length == pytest.approx(2444.44, rel=1e-12)
    assert line.c_c * long.length == pytest.approx(682.49e-15, rel=1e-12)
    assert line.g == 0 and line.g_m == pytest.approx(1e-3, rel=1e-15)


@pytest.mark.parametrize("text, message", [
    ("[long]\nlength_mm = 10\n", "does not begin with the line naming its command"),
    ("# written by x\n[long]\nlength_mm = 10\nr_ohm = 1\nl_nh = 1\nc_s_ff = 1\nc_c_ff = 1\n", "no \\[local\\]"),
    ("# written by x\n[long]\nlength_mm = 10\nr_ohm = -1\nl_nh = 1\nc_s_ff = 1\nc_c_ff = 1\n", "r_ohm = -1"),
    ("# written by x\n[long\n", "cannot read"),
])
def test_reader_refuses_a_damaged_file(tmp_path, text, message):
    path = tmp_path / "workloads.toml"
    path.write_text(text)
    with pytest.raises(SolverError, match=message):
        workloads.read(path)


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(SolverError, match="cannot read"):
        workloads.read(tmp_path / "none.toml")


def test_reader_refuses_a_byte_that_is_not_utf8(tmp_path):
    # the committed file with a Latin-1 mu in its second line
    data = workloads.PATH.read_bytes()
    at = data.index(b"\n") + 1
    path = tmp_path / "workloads.toml"
    path.write_bytes(data[:at] + b"\xb5" + data[at:])
    with pytest.raises(SolverError) as caught:
        workloads.read(path)
    assert str(caught.value) == f"cannot read the workloads {path}: byte 0xb5 at offset {at} (line 2) is not UTF-8"


def test_ci_sample_is_the_specification_s():
    sample = workloads.CI_SAMPLE
    assert [point.number for point in sample] == list(range(1, 9))
    assert {point.pad for point in sample} <= set(workloads.PADS)
    lengths = [point.line(workloads.read()).length for point in sample]
    assert lengths == pytest.approx([0.5e-3, 1e-3, 2e-3, 5e-3, 10e-3, 20e-3, 10e-3, 1e-3], rel=1e-12)
    assert [(point.k, point.w, point.skew) for point in sample] == \
        [(1, 0, 0), (4, 0, 0), (2, 3, 0), (1, 0, 0), (2, 0, 0), (4, 3, 0), (1, 0, 0.5), (1, 0, -0.5)]
    assert all(math.isfinite(point.scale) for point in sample)
