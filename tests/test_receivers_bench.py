"""The receiver's pi against the pad pin: tolerances, the worst case, refusals and real runs of the two decks."""

import dataclasses
import math
import re

import pytest

import listed
from opxtalk import kit, liberty, spice
from opxtalk.pads import receiver
from opxtalk.xtalk import workloads
from opxtalk.benches import receivers

CORNER = kit.corner("typ_1p2V_3p3V_25C")
CELL = "sg13g2_IOPadIn"
INOUT = "sg13g2_IOPadInOut16mA"
PS, FF = 1e-12, 1e-15
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")


def figures(lines):
    """{name: value} of the 'name = number' lines, as signoff reads them."""
    return {match[1]: float(match[2]) for line in lines if (match := FIGURE.match(line))}


def check_of(cell, capacitance_error, shares, delay=1e-9):
    """A Check with a 100 fF pad pin and the given delay error shares of the rise and fall edges."""
    edges = tuple(receivers.Edge(edge, delay + share * receivers.tolerance(delay), delay)
                  for edge, share in zip(liberty.EDGES, shares))
    return receivers.Check(cell, receivers.driver_of(cell), receiver.Pi(30 * FF, 1500.0, 70 * FF),
                                100 * FF * (1 + capacitance_error), 100 * FF, edges)


# Delay tolerance

def test_tolerance_is_2_ps_on_a_short_delay():
    """At 300 ps a tenth of the bound is 0.2 ps, so 2 ps stands."""
    pad = 300 * PS
    assert receivers.tolerance(pad) == pytest.approx(2 * PS, rel=1e-12)
    for error, passes in ((1.99, True), (2.01, False), (-1.99, True), (-2.01, False)):
        edge = receivers.Edge("rise", pad + error * PS, pad)
        assert (edge.share <= 1) == passes, f"{error:+g} ps gives {100 * edge.share:.1f}%"


def test_tolerance_is_a_tenth_of_the_bound_on_a_long_delay():
    """At 2 ns the bound is 100 ps, so 10 ps may be taken, and 2 ps is no longer the limit."""
    pad = 2e-9
    assert receivers.tolerance(pad) == pytest.approx(10 * PS, rel=1e-12)
    for error, passes in ((2.01, True), (9.99, True), (10.01, False), (-10.01, False)):
        edge = receivers.Edge("fall", pad + error * PS, pad)
        assert (edge.share <= 1) == passes, f"{error:+g} ps gives {100 * edge.share:.1f}%"


def test_capacitance_error_is_a_share_of_the_pad():
    assert check_of(CELL, -0.149, (0, 0)).capacitance_error == pytest.approx(0.149)
    assert check_of(CELL, 0.151, (0, 0)).capacitance_error == pytest.approx(0.151)


# The worst receiver

@pytest.mark.parametrize("reverse", [False, True])
def test_report_takes_the_worst_of_each_figure_in_either_order(reverse):
    """One receiver has the worse capacitance and the other the worse delay, each on a different edge."""
    first = check_of(CELL, 0.12, (0.3, -0.9))
    second = check_of(INOUT, -0.04, (1.4, 0.2))
    checks = [second, first] if reverse else [first, second]
    lines = receivers.report(checks, CORNER.name)
    assert figures(lines) == pytest.approx({"capacitance_error_pct": 12, "delay_error_of_tolerance_pct": 140,
                                            "points": 2})
    assert lines[3] == f"worst capacitance {CELL}, worst delay {INOUT}, {CORNER.name}"
    assert [line.split(":")[0] for line in lines[4:]] == [one.cell for one in checks]


@pytest.mark.parametrize("shares", [(0.3, 0.8), (0.8, 0.3), (-0.8, 0.3)])
def test_delay_share_is_the_worse_edge(shares):
    assert check_of(CELL, 0, shares).delay_share == pytest.approx(0.8)


def test_empty_report_is_an_error():
    with pytest.raises(receivers.CheckError):
        receivers.report([], CORNER.name)


# Netlists

def test_pi_puts_c_far_behind_r_in():
    assert receivers.pi_lines("far", receiver.Pi(30 * FF, 1500.0, 70 * FF)) == [
        "cnear far 0 3e-14", "rin far inner 1500", "cfar inner 0 7e-14"]


def test_pure_capacitor_has_no_resistor():
    assert receivers.pi_lines("far", receiver.Pi(111 * FF, 0.0, 0.0)) == ["cnear far 0 1.11e-13"]
    assert receivers.pi_lines("far", receiver.Pi(30 * FF, 0.0, 70 * FF)) == ["cnear far 0 3e-14",
                                                                               "cfar far 0 7e-14"]
    with pytest.raises(receivers.CheckError):
        receivers.pi_lines("far", receiver.Pi(0.0, 0.0, 0.0))


def test_ladder_holds_the_line_totals_with_the_coupling_grounded():
    line = workloads.read()["local"].line(1.0)
    elements = [text.split() for text in receivers.ladder(line).splitlines()]
    totals = {kind: sum(float(words[3]) for words in elements if words[0][0] == kind) for kind in "rlc"}
    assert sum(words[0][0] == "r" for words in elements) == receivers.SEGMENTS
    assert totals["r"] == pytest.approx(488.9, rel=1e-9)
    assert totals["l"] == pytest.approx(1.779e-9, rel=1e-9)
    assert totals["c"] == pytest.approx((24.71 + 68.32) * FF, rel=1e-9)
    nodes = [node for words in elements for node in words[1:3]]
    assert nodes.count("near") == 2 and nodes.count("far") == 2


@pytest.mark.parametrize("cell, driver", [(CELL, "sg13g2_IOPadOut16mA"), (INOUT, INOUT)])
def test_line_decks_differ_only_in_the_receiver(cell, driver):
    line = workloads.read()["local"].line(1.0)
    pi = receiver.Pi(40 * FF, 1800.0, 138 * FF)
    decks = {into: receivers.line_deck(cell, CORNER, line, pi, into)[0] for into in ("pi", "pad")}
    split = {into: deck.split("* the receiver on the far end")[1].split(".save")[0].strip().splitlines()
             for into, deck in decks.items()}
    rest = {into: deck.splitlines()[1:] for into, deck in decks.items()}
    assert [text for text in rest["pi"] if text not in split["pi"]] == \
           [text for text in rest["pad"] if text not in split["pad"]]

    assert split["pi"] == ["cnear far 0 4e-14", "rin far inner 1800", "cfar inner 0 1.38e-13"]
    pad = split["pad"]
    assert f"xreceiver {liberty.cell_of(cell).ports.replace('pad', 'far').replace('c2p', 'receiver_c2p')} {cell}" \
        in pad
    assert "cp2c p2c 0 0.001p" in pad
    if cell == INOUT:
        assert {"vreceiver_c2p_en receiver_c2p_en 0 0", "vreceiver_c2p receiver_c2p 0 0"} <= set(pad)
        assert "vc2p_en c2p_en 0 1.2" in decks["pad"]
    assert f"{driver}\n" in decks["pad"].split("xdriver ")[1].split("* the line")[0]
    assert "slew 0.1 ns" in decks["pi"].splitlines()[0]


def test_line_into_neither_is_an_error():
    with pytest.raises(receivers.CheckError):
        receivers.line_deck(CELL, CORNER, workloads.read()["local"].line(1.0), receiver.Pi(1e-13, 0, 0), "open")


# The bench's command

@dataclasses.dataclass(frozen=True)
class Row:
    cell: str
    model: receiver.Pi

    def pi(self):
        return self.model


ROWS = [Row(name, receiver.Pi(30 * FF, 1500.0, 70 * FF)) for name in receiver.RECEIVERS]


def test_bench_prints_its_figures_first(monkeypatch, capsys):
    monkeypatch.setattr(receiver, "read", lambda path: ROWS)
    monkeypatch.setattr(receivers, "check", lambda corner, pis, root: [check_of(cell, 0.05, (0.5, 0.25))
                                                                           for cell, _ in pis])
    assert receivers.main(["--corner", CORNER.name]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert figures(lines[:3]) == pytest.approx({"capacitance_error_pct": 5, "delay_error_of_tolerance_pct": 50,
                                                "points": 4})
    assert len(figures(lines)) == 3


def test_bench_without_a_corner_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert receivers.main([]) == 1
    captured = capsys.readouterr()
    assert "no corner" in captured.err and not captured.out


def committed_copy(tmp_path, edit=None):
    """A copy of the committed model file of the typical corner, with one edit of its text."""
    name = f"receivers_{CORNER.name}.csv"
    text = (kit.ROOT / "models" / name).read_text()
    if edit:
        changed = edit(text)
        assert changed != text
        text = changed
    (tmp_path / name).write_text(text)
    return tmp_path


EDITS = {
    "no file": None,
    "garbled number": lambda text: re.sub(r"(\nsg13g2_IOPadIn,[^,]+,)[^,]+", r"\1abc", text),
    "no input pad row": lambda text: re.sub(r"\nsg13g2_IOPadIn,[^\n]*", "", text),
    "short row": lambda text: re.sub(r"(\nsg13g2_IOPadInOut4mA,[^\n]*),[^,\n]*\n", r"\1\n", text),
}


@pytest.mark.parametrize("case", EDITS)
def test_missing_or_garbled_model_file_fails_without_figures(tmp_path, capsys, case):
    folder = tmp_path if case == "no file" else committed_copy(tmp_path, EDITS[case])
    assert receivers.main(["--corner", CORNER.name, "--models", str(folder),
                                "--runs", str(tmp_path / "runs")]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "receiver check:" in captured.err


def test_failed_run_fails_without_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(receiver, "read", lambda path: ROWS)
    whole = receivers.pi_deck
    monkeypatch.setattr(receivers, "pi_deck",
                        lambda *args: (whole(*args)[0].replace("* sg13g2_IOPadIn\n", "xbroken a b nosuchcell\n"),
                                       whole(*args)[1]))
    assert receivers.main(["--corner", CORNER.name, "--runs", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and str(tmp_path) in captured.err


def test_unparsed_result_fails_without_figures(tmp_path, monkeypatch, capsys):
    """A deck that loses the print of its last pi leaves that result unread, which spice.run refuses."""
    monkeypatch.setattr(receiver, "read", lambda path: ROWS)
    whole = receivers.pi_deck

    def short(*args):
        deck, names = whole(*args)
        last = f"print {names[-1]}"
        assert last in deck
        return deck.replace(last, ""), names

    monkeypatch.setattr(receivers, "pi_deck", short)
    assert receivers.main(["--corner", CORNER.name, "--runs", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "no result for c_pi_3" in captured.err


# Real runs

def test_pi_deck_gives_the_hand_capacitance(tmp_path):
    """Im(Y)/omega of a pi is C_near + C_far / (1 + (omega R_in C_far)^2); a pure capacitor is its own value."""
    pis = [("pure", receiver.Pi(111 * FF, 0.0, 0.0)), ("split", receiver.Pi(30 * FF, 0.0, 70 * FF)),
           ("pi", receiver.Pi(27 * FF, 1770.0, 75 * FF)), ("far only", receiver.Pi(0.0, 900.0, 120 * FF))]
    found = receivers.pi_capacitance(pis, tmp_path / "pi")
    omega = 2 * math.pi * receivers.FREQUENCY
    for (name, pi), value in zip(pis, found):
        hand = pi.c_near + pi.c_far / (1 + (omega * pi.r_in * pi.c_far) ** 2)
        assert value == pytest.approx(hand, rel=1e-5, abs=0), name


# the changes of design review row 37, each of which the capacitance check at 1 GHz must fail
CHANGES = {"r_in_doubled": ("R_in doubled", lambda pi: dataclasses.replace(pi, r_in=2 * pi.r_in)),
           "r_in_halved": ("R_in halved", lambda pi: dataclasses.replace(pi, r_in=pi.r_in / 2)),
           "swapped": ("C_near and C_far swapped", lambda pi: receiver.Pi(pi.c_far, pi.r_in, pi.c_near))}


@pytest.mark.parametrize("cell", receiver.RECEIVERS)
def test_factor_two_in_r_in_and_a_swap_fail_the_capacitance_check(tmp_path, cell):
    """Design review row 37, on the typical corner's pi of each receiver and its pad pin at 1 GHz. A change that
    passes stands in signoff/pending with its figure."""
    rows = {row.cell: row for row in receiver.read(receiver.path_of(CORNER.name, kit.ROOT / "models"))}
    written = rows[cell].pi()
    assert written.r_in > 0 and written.c_far > 0
    pis = [("written", written)] + [(name, change(written)) for name, (_, change) in CHANGES.items()]
    kit.write_netlist()
    pad = receivers.pad_capacitance(cell, CORNER, tmp_path / "pad")
    errors = {name: abs(value - pad) / pad
              for (name, _), value in zip(pis, receivers.pi_capacitance(pis, tmp_path / "pi"))}
    assert errors.pop("written") <= receivers.CAPACITANCE_BOUND
    for name, error in errors.items():
        listed.judge(f"opxtalk-spec:receivers:row37/{cell}/{name}", error > receivers.CAPACITANCE_BOUND,
                     f"{cell} with {CHANGES[name][0]} is {100 * error:.1f}% off the pad pin at 1 GHz")


def test_lumped_receiver_is_caught_on_the_line(tmp_path):
    """The input pad's whole C_L at the pin (R_in = 0) runs, and reaches half swing later than the transistor pad
    by more than the tolerance on the rising edge (design review row 34)."""
    rows = {row.cell: row for row in receiver.read(receiver.path_of(CORNER.name, kit.ROOT / "models"))}
    lumped = receiver.Pi(rows[CELL].c_l_ff * FF, 0.0, 0.0)
    line = workloads.read()["local"].line(1.0)
    kit.write_netlist()
    jobs = [(receivers.line_delays, CELL, CORNER, line, lumped, into, tmp_path / into) for into in ("pi", "pad")]
    into_lumped, into_pad = spice.each(receivers._call, jobs)
    edge = receivers.Edge("rise", into_lumped["rise"], into_pad["rise"])
    assert 0.5e-9 < edge.pad < 3e-9
    assert edge.error > 0 and edge.share > 1, f"{edge.error / PS:.2f} ps against {edge.tolerance / PS:.2f} ps"
