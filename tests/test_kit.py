"""The corner table, the sections our decks load and the repaired characterisation netlist."""

import re
import tomllib

import pytest

from opxtalk import cli, kit, liberty, spice
from opxtalk.pads import capacitance, characteristic, receiver

import listed

TYP = "typ_1p2V_3p3V_25C"
MODELS = ("darea", "dperim", "dcorner", "dparea", "dpperim", "dpcorner")
PARAMETER = re.compile(r"(\w+)\s*=\s*([^\s)]+)")


def master(words):
    plain = [word for word in words if "=" not in word]
    return plain[-1]


def instances(text):
    """(line index, words, ports of the enclosing subcircuit) of every X line."""
    ports = []
    for index, line in enumerate(text.split("\n")):
        words = line.split()
        if words[:1] == [".subckt"]:
            ports = words[2:]
        elif words and words[0][0] in "Xx":
            yield index, words, ports


def intended(text):
    """{line index: expected words} of the lines the repair must change."""
    expected = {}
    for index, words, _ in instances(text):
        name = master(words)
        if name == "rppd" and "sub!" in words:
            expected[index] = ["iovss" if word == "sub!" else word for word in words]
        elif name in ("dantenna", "dpantenna"):
            expected[index] = [name + "_tt0" if word == name else word for word in words]
        elif name == "sg13g2_RCClampResistor":
            expected[index] = words[:-1] + ["iovss", name]
    for index, line in enumerate(text.split("\n")):
        if line.split()[:2] == [".subckt", "sg13g2_RCClampResistor"]:
            expected[index] = line.split() + ["iovss"]
    return expected


def model_cards(text):
    return {match[1].lower(): match[0] for match in re.finditer(r"(?im)^\.model\s+(\w+)\s+D\s*\(.*\)\s*$", text)}


def subcircuit(text, name):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\s+{name}\b", text)
    assert found, f"no subcircuit {name}"
    return found[0]


# netlist repair

def test_repair_changes_exactly_the_intended_lines():
    source = kit.kit_netlist().read_text()
    repaired, changed = kit.repair(source)
    old, new = source.split("\n"), repaired.split("\n")
    assert len(new) == len(old)

    expected = intended(source)
    rppd = [i for i, words, _ in instances(source) if master(words) == "rppd" and "sub!" in words]
    antennas = [i for i, words, _ in instances(source) if master(words) in ("dantenna", "dpantenna")]
    clamps = [i for i, words, _ in instances(source) if master(words) == "sg13g2_RCClampResistor"]
    assert rppd and antennas and len(clamps) == 2

    for index, (before, after) in enumerate(zip(old, new)):
        if index in expected:
            assert after.split() == expected[index], f"line {index + 1}: {after!r}"
        else:
            assert after == before, f"line {index + 1} changed: {before!r} -> {after!r}"
    assert [number for number, _, _ in changed] == [index + 1 for index in sorted(expected)]
    assert all(old[number - 1] == before and new[number - 1] == after for number, before, after in changed)

    # every tied body and every passed iovss is a port of the enclosing subcircuit
    assert "sub!" not in repaired
    for index, words, ports in instances(repaired):
        if index in rppd or index in clamps:
            assert "iovss" in ports, f"line {index + 1}: iovss is not a port of its subcircuit"


def test_repair_of_a_clean_text_changes_nothing():
    repaired, _ = kit.repair(kit.kit_netlist().read_text())
    assert kit.repair(repaired) == (repaired, [])

    plain = "* plain\n.subckt plain a b iovss\nXR a b iovss rppd l=2u w=1u\nXD a b dantenna_tt0 l=1u w=1u\n.ends plain\n"
    assert kit.repair(plain) == (plain, [])


def test_written_netlist_ends_with_the_antenna_copies(tmp_path):
    written = kit.write_netlist(tmp_path / "x.spi").read_text()
    repaired, _ = kit.repair(kit.kit_netlist().read_text())
    body = repaired.rstrip("\n")
    assert written.count(body) == 1
    head, tail = written.split(body)
    assert all(line.startswith("*") or not line.strip() for line in head.splitlines())

    # the six models: renamed, tt = 0, every other parameter as in the kit
    library = (kit.models_folder() / "diodes.lib").read_text()
    kit_cards, cards = model_cards(library), model_cards(tail)
    assert sorted(cards) == sorted(model + "_tt0" for model in MODELS)
    times = []
    for model in MODELS:
        ours = dict((key.lower(), value) for key, value in PARAMETER.findall(cards[model + "_tt0"]))
        theirs = dict((key.lower(), value) for key, value in PARAMETER.findall(kit_cards[model]))
        times += [value for key, value in ours.items() if key == "tt"]
        assert {key: value for key, value in ours.items() if key != "tt"} == \
               {key: value for key, value in theirs.items() if key != "tt"}, model
        assert ("tt" in ours) == ("tt" in theirs), model
    assert times and set(times) == {"0"}

    # the two subcircuits: renamed and pointing at the renamed models
    for antenna in ("dantenna", "dpantenna"):
        copy = subcircuit(tail, antenna + "_tt0")
        original = subcircuit(library, antenna)
        renamed = re.sub(rf"\b({'|'.join(MODELS + (antenna,))})\b", r"\1_tt0", original)
        assert copy == renamed

    # nothing else after the repaired netlist
    rest = tail
    for piece in list(cards.values()) + [subcircuit(tail, name + "_tt0") for name in ("dantenna", "dpantenna")]:
        rest = rest.replace(piece, "")
    assert all(line.startswith("*") or not line.strip() for line in rest.splitlines()), rest
    assert written.rstrip().endswith(".ends dpantenna_tt0")
    assert not re.search(r"(?im)^\s*\.(lib|include)\b", written)


def test_write_netlist_refuses_a_file_that_is_not_the_kit_netlist(tmp_path, monkeypatch):
    other = tmp_path / "other.spi"
    other.write_text("* other\n.subckt other a b\nR1 a b 1k\n.ends other\n")
    monkeypatch.setattr(kit, "kit_netlist", lambda: other)
    with pytest.raises(kit.KitError, match="nothing to repair"):
        kit.write_netlist(tmp_path / "x.spi")
    assert not (tmp_path / "x.spi").exists()


# kit netlist against ours

COMPARE_CELL = "sg13g2_IOPadOut4mA"
EDGE_AT = 1e-9
EDGE_RAMP = 100e-12
# The kit netlist aborts on "timestep too small" about 1.5 ns after the c2p edge, when ngate settles at iovss
# and the nclamp's gate diode sits at zero bias, so the runs stop 25 ps before that.
COMPARE_STOP = 2.5e-9


def edges(folder, load_pf, shares):
    """{netlist: {crossing: seconds}} of the pad's rising edge on the kit netlist and on ours."""
    corner = kit.corner(TYP)
    ours = kit.write_netlist(folder / "sg13g2_io.spi")
    pwl = f"0 0 {EDGE_AT:.6g} 0 {EDGE_AT + EDGE_RAMP:.6g} {corner.vdd:g}"
    measures = [f"meas tran pad{share} when v(pad)={corner.iovdd * share / 100:.6g} rise=1" for share in shares]
    names = [f"pad{share}" for share in shares]
    found = {}
    for name, netlist in (("kit", kit.kit_netlist()), ("ours", ours)):
        deck = spice.render("netlist_compare.sp", title=f"{COMPARE_CELL} on the {name} netlist, {corner.name}",
                            header=spice.header(corner, netlist=netlist), vdd=f"{corner.vdd:g}",
                            iovdd=f"{corner.iovdd:g}", pwl=pwl, cell=COMPARE_CELL, load=f"{load_pf:g}p",
                            control=spice.control(measures, COMPARE_STOP, liberty.TIME_STEP))
        found[name] = spice.run(folder / f"{name}_{load_pf:g}pF", deck, names)
    return found


def test_kit_and_repaired_netlists_give_the_same_edge(tmp_path):
    # at 0.5 pF the kit run aborts before the pad reaches 90%, so the crossings before the stop are compared
    found = edges(tmp_path, 0.5, (10, 50))
    for name in found["kit"]:
        assert abs(found["kit"][name] - found["ours"][name]) <= 0.1e-12, \
            f"{name}: kit {found['kit'][name]:.6e} s, ours {found['ours'][name]:.6e} s"


def test_repair_moves_the_upper_crossing_by_at_most_a_tenth_of_a_ps(tmp_path):
    found = edges(tmp_path, 0.4, (10, 50, 90))
    moved = max(abs(found["kit"][name] - found["ours"][name]) for name in found["kit"])
    listed.judge("opxtalk-spec:netlist:kit_compare", moved <= 0.1e-12,
                 f"at 0.4 pF the repair moves a crossing of the pad by {moved * 1e12:.3f} ps")


# corner table

def write_limits(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_corners_come_from_the_limits_file():
    table = tomllib.loads(kit.LIMITS.read_text())
    found = kit.corners()
    assert [one.name for one in found] == [entry["name"] for entry in table["corner"]]
    assert [one.iovdd for one in found] == [3.3, 3.6, 3.0]
    for one, entry in zip(found, table["corner"]):
        assert (one.process, one.res, one.cap, one.vdd, one.temp) == \
               (entry["process"], entry["res"], entry["cap"], entry["vdd"], entry["temp"])


def test_limits_naming_another_kit_is_refused(tmp_path):
    text = kit.LIMITS.read_text()
    assert 'kit = "ihp-sg13g2"' in text
    path = write_limits(tmp_path, text.replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    with pytest.raises(kit.KitError, match="nokit"):
        kit.corners(path)


def test_garbled_limits_are_refused(tmp_path):
    path = write_limits(tmp_path, 'kit = "ihp-sg13g2"\n[[corner]\nname = "typ_1p2V_3p3V_25C"\n')
    with pytest.raises(kit.KitError, match="cannot read"):
        kit.corners(path)


def test_corner_without_vdd_is_refused(tmp_path):
    text = kit.LIMITS.read_text()
    assert "\nvdd = 1.2\n" in text
    path = write_limits(tmp_path, text.replace("\nvdd = 1.2\n", "\n"))
    with pytest.raises(kit.KitError, match="vdd"):
        kit.corners(path)


def test_decks_load_exactly_the_sections_of_their_corner():
    table = {entry["name"]: entry for entry in tomllib.loads(kit.LIMITS.read_text())["corner"]}
    assert len(table) == 3
    for corner in kit.corners():
        entry = table[corner.name]
        expected = sorted([("cornerMOSlv.lib", f"mos_{entry['process']}"), ("cornerMOShv.lib", f"mos_{entry['process']}"),
                           ("cornerRES.lib", f"res_{entry['res']}"), ("cornerCAP.lib", f"cap_{entry['cap']}"),
                           ("cornerDIO.lib", f"dio_{entry['process']}")])
        decks, runs = [], {}
        for cell in liberty.CELLS.values():
            for arc in cell.arcs:
                found = liberty.point_deck(cell, arc, corner, arc.slews[0], arc.loads[0])
                runs[(cell.name, arc.name)] = [run for run, *_ in found]
                decks += [(f"{cell.name} {arc.name} {run}", deck) for run, deck, *_ in found]
            if any(arc.name == "pad_p2c" for arc in cell.arcs):
                decks.append((f"{cell.name} capacitance", capacitance.deck(cell, corner, [0.0, 1.0])[0]))
                decks.append((f"{cell.name} transfer", receiver.sweep_deck(cell, corner)))
                decks.append((f"{cell.name} ramp", receiver.ramp_deck(cell, corner)[0]))
                decks.append((f"{cell.name} admittance", receiver.admittance_deck(cell, corner, [0.0, 1.0])))
            if cell.name in characteristic.CELLS:
                decks.append((f"{cell.name} characteristic", characteristic.sweep_deck(cell.name, corner, "low")))
                decks.append((f"{cell.name} bridge", characteristic.bridge_deck(cell.name, corner, "high", 1e3)))

        # three output pads with one arc, three in/out pads with four and the input pad
        assert len(runs) == 16
        assert [runs[(name, "enable")] for name in liberty.CELLS if "InOut" in name] == [["fall", "rise"]] * 3
        assert len(decks) == 16 + 3 + 4 + 2 * 4 + 4 + 2 * 6
        for name, deck in decks:
            loaded = [line.split() for line in deck.splitlines() if line.strip().lower().startswith(".lib")]
            assert all(len(words) == 3 for words in loaded), loaded
            assert {words[1].rsplit("/", 1)[0] for words in loaded} == {str(kit.models_folder())}
            assert sorted((words[1].rsplit("/", 1)[1], words[2]) for words in loaded) == expected, \
                f"{name} at {corner.name}"


def test_rppd_body_outside_a_subcircuit_is_refused():
    with pytest.raises(kit.KitError, match="outside any subcircuit"):
        kit.repair("XR a b sub! rppd l=1u w=1u\n")


def test_upper_case_subcircuit_cards_are_repaired():
    text, changed = kit.repair(".SUBCKT holder a b\nXR a b sub! rppd l=1u w=1u\n.ENDS holder\n")
    assert "iovss" in text.split("\n")[0] and "sub!" not in text
    assert [number for number, _, _ in changed] == [1, 2]


def test_netlist_is_left_alone_when_unchanged_and_replaced_whole_when_not(tmp_path):
    path = kit.write_netlist(tmp_path / "sg13g2_io.spi")
    first = path.stat().st_ino
    assert kit.write_netlist(path).stat().st_ino == first

    # a stale file is replaced by a new one, never written over, and no spare file is left behind
    path.write_text("* stale\n")
    stale = path.stat().st_ino
    kit.write_netlist(path)
    assert path.read_text().startswith("* written by opxtalk.kit.write_netlist")
    assert path.stat().st_ino != stale
    assert sorted(p.name for p in tmp_path.iterdir()) == ["sg13g2_io.spi"]


# a kit that is not whole

# every part of the kit that opxtalk reads or names in its decks, each an empty file or folder in the fake kits
KIT_FILES = ("libs.tech/ngspice/.spiceinit", "libs.tech/ngspice/models/cornerMOSlv.lib",
             "libs.tech/ngspice/models/cornerMOShv.lib", "libs.tech/ngspice/models/cornerRES.lib",
             "libs.tech/ngspice/models/cornerCAP.lib", "libs.tech/ngspice/models/cornerDIO.lib",
             "libs.tech/ngspice/models/diodes.lib", "libs.ref/sg13g2_io/spice/sg13g2_io.spi")
WHOLE_KIT = "which must hold the whole ihp-sg13g2 kit"


def fake_kit(tmp_path, monkeypatch, leave_out=None):
    """A PDK_ROOT of empty files in the kit's layout, without leave_out and what lies under it; PDK_ROOT is set."""
    root = tmp_path / "pdk"
    root.mkdir()
    for part in KIT_FILES:
        if leave_out and (part == leave_out or part.startswith(leave_out + "/")):
            continue
        path = root / kit.PDK / part
        path.parent.mkdir(parents=True, exist_ok=True)
        path.touch()
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root


def test_fake_kit_with_every_part_is_taken(tmp_path, monkeypatch):
    root = fake_kit(tmp_path, monkeypatch)
    assert kit.pdk_root() == root
    assert kit.models_folder() == root / kit.PDK / "libs.tech" / "ngspice" / "models"


@pytest.mark.parametrize("leave_out, named, kind", [
    ("libs.tech/ngspice/.spiceinit", "libs.tech/ngspice/.spiceinit", "file"),
    ("libs.tech/ngspice/models", "libs.tech/ngspice/models", "folder"),
    ("libs.tech/ngspice/models/cornerCAP.lib", "libs.tech/ngspice/models/cornerCAP.lib", "file"),
    ("libs.tech/ngspice/models/diodes.lib", "libs.tech/ngspice/models/diodes.lib", "file"),
    ("libs.ref/sg13g2_io/spice/sg13g2_io.spi", "libs.ref/sg13g2_io/spice/sg13g2_io.spi", "file"),
    ("libs.ref", "libs.ref/sg13g2_io/spice/sg13g2_io.spi", "file"),
    ("libs.tech", "libs.tech/ngspice/.spiceinit", "file"),
])
def test_kit_without_a_part_is_refused_naming_the_part(tmp_path, monkeypatch, leave_out, named, kind):
    root = fake_kit(tmp_path, monkeypatch, leave_out)
    for reach in (kit.pdk_root, kit.kit_netlist, kit.models_folder, lambda: kit.corner(TYP).model_lines()):
        with pytest.raises(kit.KitError) as caught:
            reach()
        assert str(caught.value) == f"no {kind} ihp-sg13g2/{named} under PDK_ROOT={root}, {WHOLE_KIT}"


def test_model_folder_that_is_a_file_is_refused(tmp_path, monkeypatch):
    root = fake_kit(tmp_path, monkeypatch, "libs.tech/ngspice/models")
    (root / kit.PDK / "libs.tech" / "ngspice" / "models").touch()
    with pytest.raises(kit.KitError, match=f"no folder ihp-sg13g2/libs.tech/ngspice/models under PDK_ROOT={root},"):
        kit.pdk_root()


@pytest.mark.parametrize("holds", [["nokit"], [], None])
def test_pdk_root_without_the_kit_folder_is_refused(tmp_path, monkeypatch, holds):
    root = tmp_path / "pdk"
    for name in holds or []:
        (root / name / "libs.tech").mkdir(parents=True)
    if holds is not None:
        root.mkdir(exist_ok=True)
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(kit.KitError) as caught:
        kit.pdk_root()
    assert str(caught.value) == f"no folder ihp-sg13g2 under PDK_ROOT={root}, {WHOLE_KIT}"


def test_kit_without_the_liberty_of_a_corner_is_refused(tmp_path, monkeypatch):
    root = fake_kit(tmp_path, monkeypatch)
    named = f"ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_{TYP}.lib"
    with pytest.raises(kit.KitError) as caught:
        kit.kit_liberty(TYP)
    assert str(caught.value) == f"no file {named} under PDK_ROOT={root}, {WHOLE_KIT}"
    (root / named).parent.mkdir(parents=True)
    (root / named).touch()
    assert kit.kit_liberty(TYP) == root / named


def test_run_on_a_kit_without_its_spiceinit_is_refused_before_ngspice(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, "libs.tech/ngspice/.spiceinit")
    monkeypatch.setenv("PATH", str(tmp_path / "nobin"))
    with pytest.raises(kit.KitError, match="no file ihp-sg13g2/libs.tech/ngspice/.spiceinit under PDK_ROOT="):
        spice.run(tmp_path / "run", "* no run\n.end\n")


@pytest.mark.parametrize("leave_out", ["libs.tech/ngspice/.spiceinit", "libs.tech/ngspice/models",
                                       "libs.ref/sg13g2_io/spice/sg13g2_io.spi", "libs.tech"])
def test_command_on_a_kit_that_is_not_whole_prints_one_line(tmp_path, monkeypatch, capsys, leave_out):
    root = fake_kit(tmp_path, monkeypatch, leave_out)
    before = kit.NETLIST.stat().st_mtime_ns if kit.NETLIST.exists() else None
    assert cli.main(["netlist"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "Traceback" not in err
    assert err.endswith("\n") and err.count("\n") == 1
    assert re.fullmatch(rf"opxtalk: no (file|folder) ihp-sg13g2/{re.escape(leave_out)}\S* under "
                        rf"PDK_ROOT={re.escape(str(root))}, {WHOLE_KIT}\n", err), err
    assert (kit.NETLIST.stat().st_mtime_ns if kit.NETLIST.exists() else None) == before


# kit files and our own files with bytes that are not UTF-8

REPAIRABLE = b"* sg13g2_io\n.subckt holder a b iovss\nXR a b sub! rppd l=1u w=1u\n.ends holder\n"


def spoiled(path, data, at):
    """Writes data to path with byte 0xe9 (a Latin-1 e acute) in place of data's byte at offset at."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(data[:at] + b"\xe9" + data[at + 1:])
    return path


def test_undecodable_kit_netlist_is_refused_naming_its_byte(tmp_path, monkeypatch):
    root = fake_kit(tmp_path, monkeypatch)
    source = spoiled(root / kit.PDK / "libs.ref/sg13g2_io/spice/sg13g2_io.spi", REPAIRABLE, 20)
    with pytest.raises(kit.KitError) as caught:
        kit.write_netlist(tmp_path / "x.spi")
    assert str(caught.value) == (f"cannot read the kit's sg13g2_io netlist {source}: byte 0xe9 at offset 20 (line 2) "
                                 "is not UTF-8")
    assert not (tmp_path / "x.spi").exists()


def test_command_on_an_undecodable_kit_netlist_prints_one_line(tmp_path, monkeypatch, capsys):
    root = fake_kit(tmp_path, monkeypatch)
    source = spoiled(root / kit.PDK / "libs.ref/sg13g2_io/spice/sg13g2_io.spi", REPAIRABLE, 20)
    assert cli.main(["netlist"]) == 1
    assert capsys.readouterr().err == (f"opxtalk: cannot read the kit's sg13g2_io netlist {source}: byte 0xe9 at "
                                       "offset 20 (line 2) is not UTF-8\n")


def test_undecodable_kit_diodes_are_refused_naming_their_byte(tmp_path, monkeypatch):
    root = fake_kit(tmp_path, monkeypatch)
    (root / kit.PDK / "libs.ref/sg13g2_io/spice/sg13g2_io.spi").write_bytes(REPAIRABLE)
    diodes = spoiled(root / kit.PDK / "libs.tech/ngspice/models/diodes.lib", b"* diodes\n.model darea D (tt=1n)\n", 19)
    with pytest.raises(kit.KitError, match=re.escape(f"{diodes}: byte 0xe9 at offset 19 (line 2) is not UTF-8")):
        kit.write_netlist(tmp_path / "x.spi")
    assert sorted(tmp_path.glob("*.spi")) == []


def test_undecodable_pending_list_names_the_byte_past_the_first_read(tmp_path):
    # past 8 kB, so that the offset counts from the start of the file and not of a buffer
    data = b"# pending\n" * 1000 + b"opxtalk-spec:x reason\n"
    path = spoiled(tmp_path / "pending", data, 10005)
    with pytest.raises(kit.KitError) as caught:
        kit.pending_row("opxtalk-spec:x", path)
    assert str(caught.value) == f"cannot read the pending list {path}: byte 0xe9 at offset 10005 (line 1001) is not UTF-8"


def test_undecodable_corner_table_is_refused(tmp_path):
    data = kit.LIMITS.read_bytes()
    path = spoiled(tmp_path / "limits.toml", data, 0)
    with pytest.raises(kit.KitError, match=re.escape(f"the corner table {path}: byte 0xe9 at offset 0 (line 1)")):
        kit.corners(path)


def test_undecodable_spiceinit_is_refused_naming_it(tmp_path, monkeypatch):
    root = fake_kit(tmp_path, monkeypatch)
    init = spoiled(root / kit.PDK / "libs.tech/ngspice/.spiceinit", b"* init\nsetcs sourcepath = ( $sourcepath )\n", 3)
    with pytest.raises(spice.RunError, match=re.escape(str(init))):
        spice.sourcepath()
