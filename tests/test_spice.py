"""ngspice runs that must fail, and fail loudly, with the folder that holds the evidence."""

import os
import re
import shutil
import subprocess
import sys

import pytest

from opxtalk import kit, spice

TYP = "typ_1p2V_3p3V_25C"


def rc_deck(control):
    return f"* RC step\nvin a 0 pwl(0 0 1n 0 1.01n 1)\nr1 a b 1k\nc1 b 0 1p\n{control}\n.end\n"


def op_deck(title, body, prints):
    return f"* {title}\n{body}\n.control\nop\n" + "".join(f"print {name}\n" for name in prints) + "quit\n.endc\n.end\n"


# runs

def test_deck_error_names_the_run_folder(tmp_path):
    folder = tmp_path / "unknown"
    deck = op_deck("unknown subcircuit", "v1 a 0 1\nx1 a 0 nosuchcell", ["v(a)"])
    with pytest.raises(spice.RunError, match=re.escape(str(folder))):
        spice.run(folder, deck, ["v(a)"])
    assert (folder / "ngspice.log").is_file()


def test_end_time_of_many_digits_is_reached(tmp_path):
    """The deck rounds the end time to six digits and ngspice prints seven, so a full run of such an end time
    passes, and the same run cut at 99.9% of it is refused."""
    tstop, tmax = 2.1376249e-07, 1e-10
    values = spice.run(tmp_path / "full", rc_deck(spice.control([], tstop, tmax)), ["tend"], tstop)
    assert values["tend"] < tstop
    with pytest.raises(spice.RunError, match="stopped at"):
        spice.check(tmp_path / "cut", f"tend = {0.999 * tstop:.6e}\n", 0, ["tend"], tstop)


def test_transient_short_of_its_step_budget_is_refused(tmp_path):
    tstop, tmax = 10e-9, 10e-12
    measures = ["meas tran t50 when v(b)=0.5 rise=1"]
    values = spice.run(tmp_path / "full", rc_deck(spice.control(measures, tstop, tmax)), ["t50", "tend"], tstop)
    assert values["tend"] == pytest.approx(tstop, rel=1e-9, abs=0)
    assert 1e-9 < values["t50"] < tstop

    folder = tmp_path / "short"
    with pytest.raises(spice.RunError, match=re.escape(str(folder)) + r".*stopped at .* of .*step budget"):
        spice.run(folder, rc_deck(spice.control([], tstop, tmax, steps=50)), [], tstop)


def test_missing_osdi_libraries_are_refused(tmp_path, monkeypatch):
    real = kit.kit_path()
    root = tmp_path / "pdk"
    (root / kit.PDK / "libs.tech" / "ngspice").mkdir(parents=True)
    (root / kit.PDK / "libs.ref").symlink_to(real / "libs.ref")
    (root / kit.PDK / "libs.tech" / "ngspice" / "models").symlink_to(real / "libs.tech" / "ngspice" / "models")
    shutil.copy(real / "libs.tech" / "ngspice" / ".spiceinit", root / kit.PDK / "libs.tech" / "ngspice" / ".spiceinit")
    monkeypatch.setenv("PDK_ROOT", str(root))
    assert not (kit.kit_path("libs.tech", "ngspice", "osdi")).exists()

    body = "\n".join([kit.corner(TYP).model_lines(), "vd d 0 1.2", "vg g 0 1.2",
                      "xm d g 0 0 sg13_lv_nmos w=1u l=0.13u"])
    folder = tmp_path / "osdi"
    with pytest.raises(spice.RunError, match=re.escape(str(folder)) + ".*OSDI"):
        spice.run(folder, op_deck("nmos without its OSDI library", body, ["i(vd)"]), ["i(vd)"])


def test_run_without_ngspice_on_path_is_refused(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    folder = tmp_path / "nopath"
    with pytest.raises(spice.RunError, match=re.escape(str(folder)) + ".*ngspice"):
        spice.run(folder, op_deck("divider", "v1 a 0 1\nr1 a b 1k\nr2 b 0 1k", ["v(b)"]), ["v(b)"])


# parsing

def test_garbled_measurement_is_refused(tmp_path):
    with pytest.raises(spice.RunError, match="tr50"):
        spice.check(tmp_path, "tr10 = 1.0e-9\ntr50 = 1.2e-9x\n", 0, ["tr10", "tr50"])


def test_failed_measure_is_refused(tmp_path):
    text = "tr10 = 1.0e-9\n meas tran tr50 when v(a)=1 rise=1 failed!\n"
    with pytest.raises(spice.RunError, match="measure tr50 failed"):
        spice.check(tmp_path, text, 0, ["tr10", "tr50"])
    with pytest.raises(spice.RunError, match="measure tr50 failed"):
        spice.check(tmp_path, text, 0, ["tr10"])


def test_extreme_and_its_time_are_read():
    # ngspice prints the time of a max measure after "at=" and the value of a max_at measure after "with="
    text = "pk                  =  3.288939e+00 at=  1.000000e-08\npkat                =  1.000000e-08 with=  3.2e+00\n"
    assert spice.parse(text) == ({"pk": 3.288939, "pkat": 1e-8}, {})


def test_missing_result_is_refused(tmp_path):
    assert spice.check(tmp_path, "a = 1\n", 0, ["a"]) == {"a": 1.0}
    with pytest.raises(spice.RunError, match="no result for b"):
        spice.check(tmp_path, "a = 1\n", 0, ["a", "b"])


def test_non_finite_result_is_refused(tmp_path):
    for value in ("nan", "inf", "-inf"):
        with pytest.raises(spice.RunError, match="a is not a number"):
            spice.check(tmp_path, f"a = {value}\n", 0, ["a"])


def test_template_placeholder_without_value_is_refused():
    with pytest.raises(spice.RunError, match="netlist_compare.sp"):
        spice.render("netlist_compare.sp", title="no values")


# process pool

def test_pool_takes_the_cores_that_the_process_may_run_on():
    env = {key: value for key, value in os.environ.items() if key != "OPXTALK_WORKERS"}
    done = subprocess.run(["taskset", "-c", "0,1", sys.executable, "-c", "from opxtalk import spice; print(spice.workers())"],
                          env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "2"


def test_pool_size_can_be_set(monkeypatch):
    monkeypatch.setenv("OPXTALK_WORKERS", "3")
    assert spice.workers() == 3
    monkeypatch.delenv("OPXTALK_WORKERS")
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {4, 5, 6})
    assert spice.workers() == 3
