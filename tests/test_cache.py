"""The ngspice result cache: what its key covers, and entries that must never answer."""

import json
import multiprocessing
import os
import re
import shutil

import pytest

from opxtalk import kit, spice

TYP = "typ_1p2V_3p3V_25C"


def divider_deck(body="v1 a 0 1\nr1 a b 1k\nr2 b 0 1k"):
    return f"* divider\n{body}\n.control\nop\nlet vb = v(b)\nprint vb\nquit\n.endc\n.end\n"


def no_ngspice(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert shutil.which("ngspice") is None


# answers

def test_second_run_is_answered_without_ngspice(tmp_path, monkeypatch):
    cache, deck = tmp_path / "cache", divider_deck()
    first = spice.cached_run(tmp_path / "first", deck, ["vb"], cache=cache)
    assert first == {"vb": pytest.approx(0.5)}
    entry = spice.cached(deck, cache)
    assert entry == cache / spice.key(deck)[:2] / f"{spice.key(deck)}.json"
    assert json.loads(entry.read_text())["folder"] == str(tmp_path / "first" / spice.key(deck)[:16])

    no_ngspice(tmp_path, monkeypatch)
    assert spice.cached_run(tmp_path / "second", deck, ["vb"], cache=cache) == first
    assert not (tmp_path / "second").exists()


def test_failed_run_leaves_no_entry(tmp_path):
    cache, deck = tmp_path / "cache", divider_deck("v1 a 0 1\nx1 a b nosuchcell\nr2 b 0 1k")
    folder = tmp_path / "unknown"
    with pytest.raises(spice.RunError, match=re.escape(str(folder))):
        spice.cached_run(folder, deck, ["vb"], cache=cache)
    assert spice.cached(deck, cache) is None
    assert not list(cache.rglob("*.json"))


@pytest.mark.parametrize("garbled", ["cut short", "a list", "without vb"])
def test_garbled_entry_is_refused(tmp_path, monkeypatch, garbled):
    cache, deck = tmp_path / "cache", divider_deck()
    name = spice.key(deck)
    entry = cache / name[:2] / f"{name}.json"
    entry.parent.mkdir(parents=True)
    values = {"va": 1.0}
    record = json.dumps({"key": name, "folder": str(tmp_path), "values": values, "digest": spice.digest(values)})
    entry.write_text({"cut short": record[:-5], "a list": "[]", "without vb": record}[garbled])

    no_ngspice(tmp_path, monkeypatch)
    with pytest.raises(spice.RunError, match=re.escape(str(entry))):
        spice.cached_run(tmp_path / "run", deck, ["vb"], cache=cache)
    assert not (tmp_path / "run").exists()


def test_changed_figure_is_refused_by_its_digest(tmp_path, monkeypatch):
    cache, deck = tmp_path / "cache", divider_deck()
    spice.cached_run(tmp_path / "first", deck, ["vb"], cache=cache)
    entry = spice.cached(deck, cache)
    record = json.loads(entry.read_text())
    record["values"]["vb"] *= 2
    entry.write_text(json.dumps(record))

    no_ngspice(tmp_path, monkeypatch)
    with pytest.raises(spice.RunError, match=re.escape(str(entry)) + ": its figures do not match their digest"):
        spice.cached_run(tmp_path / "second", deck, ["vb"], cache=cache)


def measured(values):
    return lambda folder: dict(values)


def test_measured_nulls_are_kept_and_read_back(tmp_path, monkeypatch):
    cache, deck = tmp_path / "cache", divider_deck()
    figures = {"vb": 0.5, "peak": None}
    first = spice.cached_run(tmp_path / "first", deck, ["vb", "peak"], cache=cache, measure=measured(figures),
                             nullable=["peak"])
    assert first == figures

    no_ngspice(tmp_path, monkeypatch)
    assert spice.cached_run(tmp_path / "second", deck, ["vb", "peak"], cache=cache, measure=measured({}),
                            nullable=["peak"]) == figures


@pytest.mark.parametrize("figures, words", [
    ({"vb": 0.5}, "has no result for peak"), ({"vb": 0.5, "peak": 1.0, "time": 2.0}, "a result time that"),
    ({"vb": None, "peak": 1.0}, "vb is not a number"), ({"vb": float("nan"), "peak": 1.0}, "vb is not a number")],
    ids=["missing", "unexpected", "null where a number is needed", "nan"])
def test_measured_figures_that_miss_their_names_are_not_cached(tmp_path, figures, words):
    cache, deck = tmp_path / "cache", divider_deck()
    with pytest.raises(spice.RunError, match=re.escape(str(tmp_path / "run")) + ".*" + words):
        spice.cached_run(tmp_path / "run", deck, ["vb", "peak"], cache=cache, measure=measured(figures),
                         nullable=["peak"])
    assert spice.cached(deck, cache) is None


def run_divider(folder, cache):
    spice.cached_run(folder, divider_deck(), ["vb"], cache=cache)


def test_same_deck_asked_twice_at_once_runs_once(tmp_path):
    """The second asker waits for the first run and reads its entry, so that no two runs share a folder."""
    cache = tmp_path / "cache"
    askers = [multiprocessing.get_context("fork").Process(target=run_divider, args=(tmp_path / name, cache))
              for name in ("one", "two")]
    for asker in askers:
        asker.start()
    for asker in askers:
        asker.join(120)
    assert [asker.exitcode for asker in askers] == [0, 0]
    assert len([name for name in ("one", "two") if (tmp_path / name).exists()]) == 1


# key

def test_key_follows_the_deck_text():
    assert spice.key(divider_deck()) != spice.key(divider_deck("v1 a 0 1\nr1 a b 2k\nr2 b 0 1k"))


def test_key_follows_included_files_down(tmp_path):
    outer, inner = tmp_path / "outer.inc", tmp_path / "models" / "inner.lib"
    inner.parent.mkdir()
    outer.write_text("r1 a b 1k\n.LIB 'models/inner.lib' typ\n")
    inner.write_text(".lib typ\nr2 b 0 1k\n.endl typ\n")
    deck = divider_deck(f"v1 a 0 1\n.Include \"{outer}\"")
    assert spice.included(deck)[:2] == [outer, inner]

    keys = [spice.key(deck)]
    outer.write_text(outer.read_text().replace("1k", "2k"))
    keys.append(spice.key(deck))
    inner.write_text(inner.read_text().replace("1k", "2k"))
    keys.append(spice.key(deck))
    assert len(set(keys)) == 3


def test_key_follows_the_osdi_libraries(tmp_path, monkeypatch):
    library = tmp_path / "device.osdi"
    library.write_bytes(b"\x7fELF one")
    monkeypatch.setattr(spice, "osdi_libraries", lambda: [library])
    before = spice.key(divider_deck())
    assert library in spice.included(divider_deck())
    library.write_bytes(b"\x7fELF two")
    assert spice.key(divider_deck()) != before


def test_key_follows_the_ngspice_version(monkeypatch):
    monkeypatch.setattr(spice, "version", lambda: "ngspice-45 : Circuit level simulation program")
    before = spice.key(divider_deck())
    monkeypatch.setattr(spice, "version", lambda: "ngspice-46 : Circuit level simulation program")
    assert spice.key(divider_deck()) != before


def test_key_follows_the_code_that_reads_the_run():
    assert spice.key(divider_deck(), "measure v1") != spice.key(divider_deck(), "measure v2")


def test_copy_of_the_project_finds_the_runs_of_the_original(tmp_path, monkeypatch):
    """signoff plants a fault in a copy of the project, whose decks name the copy's own netlist."""
    keys = []
    for root in (tmp_path / "original", tmp_path / "copy"):
        (root / "build").mkdir(parents=True)
        (root / "build" / "load.inc").write_text("r2 b 0 1k\n")
        monkeypatch.setattr(kit, "ROOT", root)
        keys.append(spice.key(divider_deck(f"v1 a 0 1\nr1 a b 1k\n.include {root / 'build' / 'load.inc'}")))
    assert keys[0] == keys[1]


def test_same_content_at_another_path_gives_another_key(tmp_path):
    """The key hashes each included file's path with its content, so a copy elsewhere is another deck."""
    one, other = tmp_path / "one" / "load.inc", tmp_path / "other" / "load.inc"
    for path in (one, other):
        path.parent.mkdir()
        path.write_text("r2 b 0 1k\n")
    keys = {spice.key(divider_deck(f"v1 a 0 1\nr1 a b 1k\n.include {path}")) for path in (one, other)}
    assert len(keys) == 2


def test_missing_include_is_refused(tmp_path):
    outer = tmp_path / "outer.inc"
    outer.write_text(".include nowhere.inc\n")
    deck = divider_deck(f"v1 a 0 1\n.include {outer}")
    with pytest.raises(spice.RunError, match=re.escape(str(outer)) + ".*nowhere.inc"):
        spice.key(deck)
    with pytest.raises(spice.RunError, match="nowhere.inc"):
        spice.cached_run(tmp_path / "run", deck, ["vb"], cache=tmp_path / "cache")
    assert not (tmp_path / "run").exists()


def test_relative_include_of_the_deck_is_found_on_the_kit_sourcepath():
    assert spice.included(divider_deck(".lib cornerRES.lib res_typ"))[0] == kit.models_folder() / "cornerRES.lib"


def test_key_of_the_kit_header_covers_models_and_osdi():
    kit.write_netlist()
    corner = kit.corner(TYP)
    deck = spice.header(corner) + "\n" + divider_deck()
    paths = spice.included(deck)
    assert len(paths) == len(set(paths))
    for library, _ in corner.sections:
        assert kit.models_folder() / library in paths
    assert kit.models_folder() / "sg13g2_moslv_mod.lib" in paths
    assert kit.NETLIST in paths
    assert kit.kit_path("libs.tech", "ngspice", "osdi", "psp103.osdi") in paths
    assert kit.kit_path("libs.tech", "ngspice", ".spiceinit") in paths
    assert re.fullmatch(r"[0-9a-f]{64}", spice.key(deck))


# digests kept for the process

def test_file_unchanged_in_size_and_mtime_is_not_hashed_again(tmp_path):
    load, old = tmp_path / "load.inc", 1_000_000_000_000_000_000
    load.write_text("r2 b 0 1k\n")
    os.utime(load, ns=(old, old))
    deck = divider_deck(f"v1 a 0 1\nr1 a b 1k\n.include {load}")
    before = spice.key(deck)
    load.write_text("r2 b 0 2k\n")
    os.utime(load, ns=(old, old))
    assert spice.key(deck) == before


def test_file_rewritten_within_one_clock_tick_is_hashed_again(tmp_path):
    load = tmp_path / "load.inc"
    load.write_text("r2 b 0 1k\n")
    deck = divider_deck(f"v1 a 0 1\nr1 a b 1k\n.include {load}")
    before, stamp = spice.key(deck), load.stat().st_mtime_ns
    load.write_text("r2 b 0 2k\n")
    os.utime(load, ns=(stamp, stamp))
    assert spice.key(deck) != before
