"""The kit comparison: interpolation, the median and its refusals."""

import os
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from opxtalk import kit, reader
from opxtalk.benches import arguments, kitref
from spoiled import spoiled

CASES = kit.ROOT / "tests" / "cases"
KIT_CASE = CASES / "kitref_kit.lib"
CELL = "sg13g2_IOPadOut16mA"
SCALES = {"cell_rise": 1.0, "cell_fall": 0.9, "rise_transition": 0.6, "fall_transition": 0.5}


def plane(slew, load):
    """The bilinear surface behind the kit case, in ns."""
    return 0.5 + 0.8 * slew + 0.2 * load + 0.1 * slew * load


def ours_text(factor=1.0, slews=(0.1, 0.2, 0.4), loads=(1.0, 2.0, 5.0), cell=CELL, overrides=None):
    """Our side of a comparison in ns and pF: the kit case's surface times factor on a grid of our own."""
    overrides = overrides or {}
    lines = ["library (ourcase) {", '  time_unit : "1ns";', "  capacitive_load_unit (1, pf);",
             "  lu_table_template (slew_by_load) {", "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;", "  }",
             f"  cell ({cell}) {{", "    pin (pad) {", "      direction : output;", "      timing () {",
             '        related_pin : "c2p";', "        timing_type : combinational;"]
    for kind, scale in SCALES.items():
        rows = overrides.get(kind) or [", ".join(f"{factor * scale * plane(s, l):.9g}" for l in loads) for s in slews]
        lines += [f"        {kind} (slew_by_load) {{", f'          index_1 ("{", ".join(map(str, slews))}");',
                  f'          index_2 ("{", ".join(map(str, loads))}");', "          values ( \\",
                  ",  \\\n".join(f'            "{row}"' for row in rows) + " \\", "          );", "        }"]
    lines += ["      }", "    }", "  }", "}"]
    return "\n".join(lines) + "\n"


def compared(text, cells=(CELL,)):
    return kitref.compare(reader.parse(text), reader.read(KIT_CASE), list(cells))


def corners_differ():
    """A 3 by 3 table over unequal intervals whose four corners all differ."""
    values = np.array([[1.0, 2.0, 7.0], [3.0, 5.0, 11.0], [4.0, 13.0, 17.0]])
    return kitref.Table((0.1, 0.2, 0.4), (1.0, 2.0, 5.0), values)


# interpolation

def test_interpolation_on_the_grid_returns_the_entry():
    table = corners_differ()
    for i, slew in enumerate(table.slews):
        for j, load in enumerate(table.loads):
            assert kitref.interpolate(table, slew, load) == pytest.approx(table.values[i, j])


def test_interpolation_off_the_grid_in_both_axes():
    table = corners_differ()
    # first interval, a quarter along the slew and half along the load: by hand
    # 0.75 * 0.5 * 1 + 0.25 * 0.5 * 3 + 0.75 * 0.5 * 2 + 0.25 * 0.5 * 5 = 2.125
    assert kitref.interpolate(table, 0.125, 1.5) == pytest.approx(2.125)
    # with the shares swapped, 0.5 * 0.75 * 1 + 0.5 * 0.75 * 3 + 0.5 * 0.25 * 2 + 0.5 * 0.25 * 5 = 2.375
    assert kitref.interpolate(table, 0.15, 1.25) == pytest.approx(2.375)


def test_interpolation_in_the_last_interval():
    table = corners_differ()
    # slew 0.35 is 0.75 along 0.2 to 0.4, load 3 is a third along 2 to 5:
    # 0.25 * 2/3 * 5 + 0.75 * 2/3 * 13 + 0.25 * 1/3 * 11 + 0.75 * 1/3 * 17 = 12.5
    assert kitref.interpolate(table, 0.35, 3.0) == pytest.approx(12.5)
    assert kitref.interpolate(table, 0.4, 5.0) == pytest.approx(17.0)
    assert kitref.interpolate(table, 0.4, 3.5) == pytest.approx(15.0)


def test_interpolation_outside_the_grid_is_refused():
    table = corners_differ()
    for slew, load in ((0.41, 2.0), (0.09, 2.0), (0.2, 5.01), (0.2, 0.99)):
        with pytest.raises(kitref.KitrefError, match="outside our grid"):
            kitref.interpolate(table, slew, load)


# the figure

def test_equal_tables_give_zero_and_read_units_and_axes():
    entries = compared(ours_text())
    assert len(entries) == 16
    assert kitref.median(entries) == pytest.approx(0, abs=1e-6)
    rise = [entry for entry in entries if entry.kind == "cell_rise"]
    assert {(entry.slew, entry.load) for entry in rise} == {(0.15, 1.5), (0.3, 1.5), (0.15, 4.0), (0.3, 4.0)}
    assert [entry.kit for entry in rise if (entry.slew, entry.load) == (0.3, 1.5)] == [pytest.approx(1.085)]


def test_median_just_past_and_just_inside_the_locked_bound():
    limits = tomllib.loads((kit.ROOT / "signoff" / "opxtalk.limits.toml").read_text())
    bound = [row["max"] for row in limits["spec"] if row["name"] == "kit_median"][0]
    past = kitref.median(compared(ours_text(1 + (bound + 0.05) / 100)))
    inside = kitref.median(compared(ours_text(1 + (bound - 0.05) / 100)))
    assert past == pytest.approx(bound + 0.05, abs=1e-4) and past > bound
    assert inside == pytest.approx(bound - 0.05, abs=1e-4) and inside < bound


def test_ours_below_the_kit_counts_as_much_as_above():
    below = compared(ours_text(0.8))
    above = compared(ours_text(1.2))
    assert kitref.median(below) == pytest.approx(20) and kitref.median(above) == pytest.approx(20)
    assert all(entry.signed_pct < 0 for entry in below) and all(entry.signed_pct > 0 for entry in above)


def test_worst_entry_is_found_in_either_order():
    slews, loads = (0.15, 0.3), (1.5, 4.0)
    for first, second in ((1.4, 1.3), (1.3, 1.4)):
        rows = [", ".join(f"{plane(s, l):.9g}" for l in loads) for s in slews]
        rows[0] = f"{first * plane(0.15, 1.5):.9g}, {plane(0.15, 4.0):.9g}"
        rows[1] = f"{plane(0.3, 1.5):.9g}, {second * plane(0.3, 4.0):.9g}"
        entries = compared(ours_text(slews=slews, loads=loads, overrides={"cell_rise": rows}))
        worst = kitref.worst(entries)
        assert worst.kind == "cell_rise" and worst.error_pct == pytest.approx(40)
        assert (worst.slew, worst.load) == ((0.15, 1.5) if first > second else (0.3, 4.0))


def test_median_against_a_hand_count():
    # 4 of the 16 entries 10% off, 12 exact: the median of the sorted errors is the mean of two zeros
    slews, loads = (0.15, 0.3), (1.5, 4.0)
    rows = [", ".join(f"{1.1 * plane(s, l):.9g}" for l in loads) for s in slews]
    assert kitref.median(compared(ours_text(slews=slews, loads=loads, overrides={"cell_rise": rows}))) == 0
    # 9 of 16 entries 10% off: the two middle errors are both 10%
    rows_fall = [", ".join(f"{1.1 * 0.9 * plane(s, l):.9g}" for l in loads) for s in slews]
    rows_slew = [f"{1.1 * 0.6 * plane(0.15, 1.5):.9g}, {0.6 * plane(0.15, 4.0):.9g}",
                 ", ".join(f"{0.6 * plane(0.3, l):.9g}" for l in loads)]
    entries = compared(ours_text(slews=slews, loads=loads, overrides={"cell_rise": rows, "cell_fall": rows_fall,
                                                                      "rise_transition": rows_slew}))
    assert sorted(round(entry.error_pct, 6) for entry in entries).count(10.0) == 9
    assert kitref.median(entries) == pytest.approx(10)


# refusals

def test_cell_missing_from_our_library_is_refused():
    with pytest.raises(kitref.KitrefError, match="0 cells named"):
        compared(ours_text(cell="sg13g2_IOPadOut30mA"))


def test_kit_point_outside_our_grid_is_refused():
    with pytest.raises(kitref.KitrefError, match="outside our grid"):
        compared(ours_text(slews=(0.2, 0.4)))
    with pytest.raises(kitref.KitrefError, match="outside our grid"):
        compared(ours_text(loads=(1.0, 3.0)))


def with_timing(text, timing_type, factor):
    """text with a c2p_en timing group of the given type on pad, whose tables are the c2p group's times factor."""
    start = text.index("      timing () {")
    end = text.index("\n      }\n", start) + len("\n      }\n")
    group = text[start:end].replace('related_pin : "c2p";', 'related_pin : "c2p_en";')
    group = group.replace("timing_type : combinational;", f"timing_type : {timing_type};")
    # value rows stand on lines of their own, index lists after "index_N ("
    group = re.sub(r'^(\s+)"([0-9., ]+)"', lambda m: m[1] + '"' + ", ".join(f"{factor * float(x):.9g}"
                                                                         for x in m[2].split(",")) + '"',
                   group, flags=re.M)
    return text[:end] + group + text[end:]


def test_disable_tables_are_left_out_and_enable_tables_compared(tmp_path):
    kit_text = with_timing(with_timing(KIT_CASE.read_text(), "three_state_enable", 1), "three_state_disable", 1)
    ours = with_timing(with_timing(ours_text(), "three_state_enable", 1), "three_state_disable", 3.0)
    disable = ("c2p_en to pad three_state_disable", "cell_rise")
    ours_tables, kit_tables = kitref.tables(reader.parse(ours), CELL), kitref.tables(reader.parse(kit_text), CELL)
    assert kitref.interpolate(ours_tables[disable], 0.15, 1.5) == pytest.approx(
        3 * kitref.interpolate(kit_tables[disable], 0.15, 1.5), rel=1e-6)
    entries = kitref.compare(reader.parse(ours), reader.parse(kit_text), [CELL])
    assert {entry.arc for entry in entries} == {"c2p to pad", "c2p_en to pad three_state_enable"}
    assert kitref.median(entries) == pytest.approx(0, abs=1e-6)

    # an enable table off by a factor of three moves the figure, so the filter is not wider than the disable arc
    ours = with_timing(with_timing(ours_text(), "three_state_enable", 3.0), "three_state_disable", 1)
    entries = kitref.compare(reader.parse(ours), reader.parse(kit_text), [CELL])
    assert max(entry.error_pct for entry in entries) == pytest.approx(200, rel=1e-6)


def test_missing_and_extra_tables_are_refused():
    text = ours_text()
    start = text.index("        fall_transition")
    with pytest.raises(kitref.KitrefError, match="no fall_transition"):
        compared(text[:start] + text[text.index("        }\n", start) + 10:])
    with pytest.raises(kitref.KitrefError, match="given twice"):
        compared(text.replace("        cell_fall", "        cell_rise"))


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace('"0.1, 0.2, 0.4"', '"0.1, 0.2x, 0.4"', 1), "not a list of numbers"),
    (lambda text: text.replace('"0.1, 0.2, 0.4"', '"0.1, 0.4, 0.2"', 1), "strictly increasing"),
    (lambda text: text.replace('", ', '"; ', 1), "cannot read|inside an argument|expected"),
    (lambda text: text.replace("timing_type : combinational;", "timing_type : combinational"), "does not end"),
    (lambda text: text.rstrip().removesuffix("}"), "not closed"),
    (lambda text: text.replace("variable_2 : total_output_net_capacitance;",
                               "variable_2 : related_out_total_output_net_capacitance;"), "not input slew and load"),
    (lambda text: text.replace('time_unit : "1ns";', 'time_unit : "1 parsec";'), "time_unit"),
])
def test_garbled_table_is_refused(damage, message):
    assert compared(ours_text())
    with pytest.raises((kitref.KitrefError, reader.LibertyError), match=message):
        compared(damage(ours_text()))


def test_ragged_values_are_refused():
    text = ours_text()
    start = text.index('            "', text.index("cell_rise"))
    end = text.index('"', start + 14)
    row = text[start + 13:end]
    with pytest.raises(kitref.KitrefError, match="rows of"):
        compared(text[:start + 13] + row.rsplit(",", 1)[0] + text[end:])


def test_unreadable_configuration_is_refused(tmp_path):
    (tmp_path / "bad.toml").write_text("[library\ncells = 1")
    (tmp_path / "empty.toml").write_text("[library]\ncells = []\n")
    for name in ("bad.toml", "empty.toml", "absent.toml"):
        with pytest.raises(arguments.BenchError):
            arguments.configured_cells(tmp_path / name)


def test_bench_without_a_corner_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert kitref.main([]) == 1
    assert "no corner" in capsys.readouterr().err


# the real libraries

@pytest.mark.parametrize("corner", [corner.name for corner in kit.corners()])
def test_every_kit_point_lies_in_our_grid(corner):
    entries = kitref.compare(reader.read(kit.ROOT / "lib" / f"opxtalk_{corner}.lib"),
                             reader.read(kit.kit_liberty(corner)), arguments.configured_cells())
    assert {entry.cell for entry in entries} == set(arguments.configured_cells())
    assert np.isfinite(kitref.median(entries))


def test_one_entry_against_a_second_reader():
    """Our cell_rise at a shared grid point and the kit's, read by liberty-parser, give the same error."""
    from liberty.parser import parse_liberty

    corner = "typ_1p2V_3p3V_25C"
    ours_path, kit_path = kit.ROOT / "lib" / f"opxtalk_{corner}.lib", kit.kit_liberty(corner)

    def value(path, slew, load):
        cell = [group for group in parse_liberty(path.read_text()).get_groups("cell")
                if str(group.args[0]).strip('"') == CELL][0]
        pad = [pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == "pad"][0]
        table = pad.get_groups("timing")[0].get_groups("cell_rise")[0]
        slews = [float(x) for x in str(table["index_1"][0]).strip('"').split(",")]
        loads = [float(x) for x in str(table["index_2"][0]).strip('"').split(",")]
        return float(table.get_array("values")[slews.index(slew)][loads.index(load)])

    kit_value, our_value = value(kit_path, 0.02, 1.0), value(ours_path, 0.02, 1.0)
    entries = kitref.compare(reader.read(ours_path), reader.read(kit_path), [CELL])
    entry = [e for e in entries if e.kind == "cell_rise" and (e.slew, e.load) == (0.02, 1.0)][0]
    assert entry.kit == pytest.approx(kit_value, rel=1e-9) and entry.ours == pytest.approx(our_value, rel=1e-9)
    assert entry.error_pct == pytest.approx(100 * abs(our_value - kit_value) / kit_value, rel=1e-9)


def test_bench_prints_its_figure_first(tmp_path):
    env = dict(os.environ, SIGNOFF_CORNER="typ_1p2V_3p3V_25C")
    done = subprocess.run([sys.executable, "-m", "opxtalk.benches.kitref"], cwd=kit.ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    first = done.stdout.splitlines()[0]
    assert first.startswith("median_error_pct = ") and float(first.split("=")[1]) >= 0
    assert [line for line in done.stdout.splitlines() if line.startswith("worst: ")]

    env["SIGNOFF_CORNER"] = "nokit_corner"
    done = subprocess.run([sys.executable, "-m", "opxtalk.benches.kitref"], cwd=kit.ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0 and "median_error_pct" not in done.stdout


# files with a byte that is not UTF-8

def test_undecodable_liberty_is_refused_naming_its_line(tmp_path):
    path = tmp_path / "x.lib"
    path.write_text('library (x) {\n  comment : "made by nobody";\n}\n')
    words = spoiled(path, "by nobody")
    with pytest.raises(reader.LibertyError) as caught:
        reader.read(path)
    assert str(caught.value) == f"cannot read {words}"


def test_undecodable_configuration_is_refused(tmp_path):
    path = tmp_path / "opxtalk.toml"
    path.write_text('[library]\ncells = ["sg13g2_IOPadIn"]\n')
    words = spoiled(path, "cells")
    with pytest.raises(arguments.BenchError, match=re.escape(words)):
        arguments.configured_cells(path)
