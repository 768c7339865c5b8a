"""Our check of the arcs that signoff does not simulate: the point, the bound and the refusals."""

import numpy as np
import pytest

from opxtalk import kit, liberty, reader, spice
from opxtalk.benches import inout, kitref

CASES = kit.ROOT / "tests" / "cases"
INOUT = "sg13g2_IOPadInOut16mA"
SLEWS, LOADS = (0.1, 0.2, 0.5, 1.0), (1.0, 2.0, 5.0, 10.0, 20.0)


def surface(slew, load, scale):
    """A table surface in ns whose four corners differ in every interval."""
    return scale * (0.5 + 0.8 * slew + 0.2 * load + 0.1 * slew * load)


def tables_of(arc, scale=1.0):
    values = {kind: [[surface(s, l, scale * (1 + 0.1 * k)) for l in LOADS] for s in SLEWS]
              for k, kind in enumerate(liberty.TABLES.values())}
    return {(inout.arc_label(arc), kind): kitref.Table(SLEWS, LOADS, np.array(rows))
            for kind, rows in values.items()}


def figures_at(arc, point, factors=None):
    """Run figures in seconds that equal the interpolated tables times a factor per figure."""
    factors = factors or {}
    tables = tables_of(arc)
    return {figure: kitref.interpolate(tables[(inout.arc_label(arc), kind)], *point) * 1e-9 * factors.get(figure, 1.0)
            for figure, kind in liberty.TABLES.items()}


def test_unsimulated_arcs_are_those_of_the_in_out_pads():
    names = {name: [arc.name for arc in inout.unsimulated(liberty.cell_of(name))] for name in liberty.CELLS}
    for name, found in names.items():
        expected = ["enable", "disable", "pad_p2c"] if "InOut" in name else []
        assert found == expected, name


def test_point_lies_between_grid_points_in_both_axes():
    table = kitref.Table(SLEWS, LOADS, None)
    slew, load = inout.point_of(table)
    # the middle intervals are 0.2 to 0.5 ns and 5 to 10 pF
    assert slew == pytest.approx(0.2 + 0.4 * 0.3) and load == pytest.approx(5 + 0.6 * 5)
    assert slew not in SLEWS and load not in LOADS


def test_point_of_a_two_point_index_is_in_its_only_interval():
    slew, load = inout.point_of(kitref.Table((0.1, 0.3), (1.0, 2.0), None))
    assert 0.1 < slew < 0.3 and 1.0 < load < 2.0
    with pytest.raises(inout.ArcCheckError):
        inout.point_of(kitref.Table((0.1,), (1.0, 2.0), None))


@pytest.mark.parametrize("arc_name", ["enable", "disable", "pad_p2c"])
def test_table_just_inside_and_just_past_the_bound(arc_name):
    arc = liberty.cell_of(INOUT).arc(arc_name)
    point = (0.35, 7.0)
    tables = tables_of(arc)
    for factor, passes in ((1 / 1.0499, True), (1 / 1.0501, False), (1 / 0.9501, True), (1 / 0.9499, False)):
        figures = figures_at(arc, point, {"delay_fall": factor})
        found = inout.compare(INOUT, arc, tables, figures, point)
        assert [one.table for one in found] == [liberty.TABLES[figure] for figure in liberty.TIMED]
        worst = max(found, key=lambda one: one.share)
        assert (worst.share <= 1) == passes, (factor, worst)


def test_two_ps_floor_holds_near_zero():
    arc = liberty.cell_of(INOUT).arc("pad_p2c")
    comparison = inout.Comparison(INOUT, arc.name, "cell_rise", 1, 1, written=11.9e-12, simulated=10e-12)
    assert comparison.share == pytest.approx(0.95)
    assert inout.Comparison(INOUT, arc.name, "cell_rise", 1, 1, 12.1e-12, 10e-12).share > 1


def test_report_names_the_worst_in_either_order():
    one = inout.Comparison(INOUT, "enable", "cell_rise", 0.35, 7.0, 1.02e-9, 1.0e-9)
    two = inout.Comparison(INOUT, "disable", "cell_fall", 0.35, 7.0, 3.09e-9, 3.0e-9)
    for comparisons in ([one, two], [two, one]):
        lines = inout.report(comparisons, "typ_1p2V_3p3V_25C")
        assert lines[0] == "error_of_bound_pct = 60"
        assert "worst sg13g2_IOPadInOut16mA disable cell_fall" in lines[1]


def test_missing_table_is_an_error():
    arc = liberty.cell_of(INOUT).arc("disable")
    tables = tables_of(arc)
    del tables[(inout.arc_label(arc), "cell_fall")]
    with pytest.raises(inout.ArcCheckError, match="no cell_fall table of c2p_en to pad three_state_disable"):
        inout.compare(INOUT, arc, tables, figures_at(arc, (0.35, 7.0)), (0.35, 7.0))


def test_run_without_a_figure_is_an_error():
    arc = liberty.cell_of(INOUT).arc("enable")
    figures = figures_at(arc, (0.35, 7.0))
    del figures["transition_fall"]
    with pytest.raises(inout.ArcCheckError, match="gave no transition_fall"):
        inout.compare(INOUT, arc, tables_of(arc), figures, (0.35, 7.0))


def test_point_outside_the_written_grid_is_refused():
    arc = liberty.cell_of(INOUT).arc("enable")
    with pytest.raises(kitref.KitrefError, match="outside our grid"):
        inout.compare(INOUT, arc, tables_of(arc), figures_at(arc, (0.35, 7.0)), (0.35, 25.0))


def test_missing_or_garbled_library_fails_the_command(tmp_path, capsys):
    config = tmp_path / "config.toml"
    config.write_text(f'[library]\ncells = ["{INOUT}"]\n')
    assert inout.main(["--corner", "typ_1p2V_3p3V_25C", "--lib", str(tmp_path / "none.lib"), "--config", str(config),
                      "--runs", str(tmp_path / "runs")]) == 1
    assert "inout:" in capsys.readouterr().err

    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) {\n  cell (a) {\n    pin (pad) {\n      direction : output\n")
    assert inout.main(["--corner", "typ_1p2V_3p3V_25C", "--lib", str(garbled), "--config", str(config),
                      "--runs", str(tmp_path / "runs")]) == 1


def test_library_without_the_cell_fails_the_command(tmp_path, capsys):
    config = tmp_path / "config.toml"
    config.write_text(f'[library]\ncells = ["{INOUT}"]\n')
    library = CASES / "kitref_kit.lib"
    assert reader.read(library)
    assert inout.main(["--corner", "typ_1p2V_3p3V_25C", "--lib", str(library), "--config", str(config),
                      "--runs", str(tmp_path / "runs")]) == 1
    assert INOUT in capsys.readouterr().err


def test_no_corner_fails_the_command(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert inout.main([]) == 1
    assert "no corner" in capsys.readouterr().err


# three-state logic at DC, on test subcircuits under the in/out pad's name

DRIVER = """\
.subckt sg13g2_IOPadInOut16mA vss vdd iovss iovdd p2c c2p c2p_en pad
bdata data iovss v = v(c2p) / v(vdd) * v(iovdd)
{driver}
.model gate sw vt=0.5 vh=0.01 ron=100 roff=1e12
bp2c p2c vss v = {receiver}
.ends
"""
SWITCHED = "sdrive data pad c2p_en vss gate"
FOLLOWS = "v(pad) / v(iovdd) * v(vdd)"


def header(tmp_path, driver=SWITCHED, receiver=FOLLOWS):
    path = tmp_path / "inout_case.spi"
    path.write_text(DRIVER.format(driver=driver, receiver=receiver))
    return f".include {path}"


def misses(tmp_path, **kwargs):
    states = inout.logic(INOUT, kit.corner("typ_1p2V_3p3V_25C"), tmp_path / "runs", header(tmp_path, **kwargs))
    assert len(states) == 8
    return sorted((state.enable, state.data, state.pull) for state in states if state.misses)


def test_three_state_pad_follows_its_function(tmp_path):
    assert misses(tmp_path) == []


def test_pad_that_never_floats_misses_when_released(tmp_path):
    # always driven through 100 ohm: against the weak pull it holds the data with c2p_en low too
    assert misses(tmp_path, driver="rdrive data pad 100") == [(0, 0, 1), (0, 1, 0)]


def test_inverted_receiver_misses_every_state(tmp_path):
    assert len(misses(tmp_path, receiver="v(vdd) - " + FOLLOWS)) == 8


def test_level_just_inside_and_just_past_a_tenth_of_the_swing():
    def state(pad, p2c):
        return inout.State(INOUT, 1, 1, 0, pad, p2c, 3.3, 1.2)

    assert not state(3.3 - 0.329, 1.2).misses and state(3.3 - 0.331, 1.2).misses
    assert not state(3.3, 1.2 - 0.119).misses and state(3.3, 1.2 - 0.121).misses
    released = inout.State(INOUT, 0, 1, 0, 0.329, 0.0, 3.3, 1.2)
    assert not released.misses and released.expected == 0
    assert inout.State(INOUT, 0, 1, 0, 0.331, 0.0, 3.3, 1.2).misses


def test_missing_result_is_an_error(tmp_path, monkeypatch):
    whole = inout.logic_deck

    def short(*args, **kwargs):
        deck, states = whole(*args, **kwargs)
        assert "print p2c_7" in deck
        return deck.replace("print p2c_7", ""), states

    monkeypatch.setattr(inout, "logic_deck", short)
    with pytest.raises(spice.RunError, match="no result for p2c_7"):
        misses(tmp_path)


def test_logic_refuses_a_pad_without_three_state():
    with pytest.raises(inout.ArcCheckError, match="not those of an in/out pad"):
        inout.logic_deck("sg13g2_IOPadOut16mA", kit.corner("typ_1p2V_3p3V_25C"))
