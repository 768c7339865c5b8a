"""Yosys maps tests/cases/padring.v onto the pads of the written Liberty with iopadmap."""

import json
import re
import shutil
import subprocess

import pytest

from opxtalk import kit

SCRIPT = kit.ROOT / "yosys" / "padring.ys"
DESIGN = kit.ROOT / "tests" / "cases" / "padring.v"
RUNS = kit.ROOT / "build" / "padring"
TYP = "typ_1p2V_3p3V_25C"

OUTPAD = " -outpad sg13g2_IOPadOut16mA c2p:pad"
INOUTPAD = " -tinoutpad sg13g2_IOPadInOut16mA c2p_en:p2c:c2p:pad"
TRIBUF = "\ntribuf\n"
DRIVER = "bufif1 driver (data_inout, data_in, enable);"

TOP = "padring"
IN_PAD, OUT_PAD, INOUT_PAD = "sg13g2_IOPadIn", "sg13g2_IOPadOut16mA", "sg13g2_IOPadInOut16mA"

# The supplies are pg_pin groups, which read_liberty does not import, so the pads carry only their signal pins.
# vdd, vss, iovdd and iovss reach the pads through the ring's supply rails in layout, not here.
PINS = {IN_PAD: {"pad": "input", "p2c": "output"},
        OUT_PAD: {"c2p": "input", "pad": "output"},
        INOUT_PAD: {"c2p": "input", "c2p_en": "input", "p2c": "output", "pad": "inout"}}

# each port of the design, its direction and the pad on it
PORTS = {"data_in": ("input", IN_PAD), "enable": ("input", IN_PAD), "data_inout": ("inout", INOUT_PAD),
         "data_out": ("output", OUT_PAD)}

# Yosys puts the source location before the warnings of a frontend, as in "padring.v:8: Warning: ...".
WARNING = re.compile(r"(\S+: )?Warning:")


def liberty(corner):
    return kit.ROOT / "lib" / f"opxtalk_{corner}.lib"


def run_yosys(folder, library, script=None, design=None):
    """Run the pad-ring script in its own folder; (exit code, log text, netlist or None)."""
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH, so the pad-ring check cannot run"
    assert library.is_file(), f"no Liberty at {library}; run `opxtalk all` first"

    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copyfile(library, folder / "pads.lib")
    (folder / "padring.v").write_text(DESIGN.read_text() if design is None else design)
    if script is None:
        script = SCRIPT
    else:
        (folder / "padring.ys").write_text(script)
        script = folder / "padring.ys"

    done = subprocess.run([yosys, "-s", str(script)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "yosys.log").write_text(log)
    netlist = folder / "padring.json"
    return done.returncode, log, json.loads(netlist.read_text()) if netlist.exists() else None


def problems(code, log, netlist):
    """What is wrong with a pad-ring run, as readable lines; empty when the mapping is right."""
    if code != 0:
        errors = [line for line in log.splitlines() if line.startswith("ERROR")]
        return [f"yosys exited with {code}: {errors[-1] if errors else 'no ERROR line'}"]

    # any yosys warning, those on the Liberty and the design included
    found = [line for line in log.splitlines() if WARNING.match(line)]
    if netlist is None:
        return found + ["yosys wrote no padring.json"]
    module = netlist["modules"].get(TOP)
    if module is None:
        return found + [f"no module {TOP} in the netlist"]

    # ports
    ports = module["ports"]
    if sorted(ports) != sorted(PORTS):
        return found + [f"top ports are {sorted(ports)}, not {sorted(PORTS)}"]
    for name, (direction, _) in PORTS.items():
        if ports[name]["direction"] != direction:
            found.append(f"port {name} is {ports[name]['direction']}, not {direction}")

    # pads as the Liberty declares them
    for kind, pins in PINS.items():
        box = netlist["modules"].get(kind, {"ports": {}})
        declared = {pin: port["direction"] for pin, port in sorted(box["ports"].items())}
        if declared != pins:
            found.append(f"the Liberty gives {kind} the pins {declared}, not {pins}")

    # pads by kind
    cells = list(module["cells"].values())
    for kind in PINS:
        count = sum(cell["type"] == kind for cell in cells)
        wanted = sum(pad == kind for _, pad in PORTS.values())
        if count != wanted:
            found.append(f"{count} cells of {kind}, not {wanted}")

    # one pad on each port, every pin connected
    pads = {}
    for name, (_, kind) in PORTS.items():
        net = ports[name]["bits"]
        matches = [cell for cell in cells if cell["type"] == kind and cell["connections"].get("pad") == net]
        if len(matches) != 1:
            found.append(f"{len(matches)} cells of {kind} have their pad on port {name} {net}, not one")
        elif sorted(matches[0]["connections"]) != sorted(PINS[kind]):
            found.append(f"{kind} on port {name} connects {sorted(matches[0]['connections'])}, "
                         f"not {sorted(PINS[kind])}")
        else:
            pads[name] = matches[0]["connections"]
    if len(pads) != len(PORTS):
        return found

    # three-state driver of the in/out pad
    for pin, source in (("c2p", "data_in"), ("c2p_en", "enable")):
        if pads["data_inout"][pin] != pads[source]["p2c"]:
            found.append(f"{INOUT_PAD} {pin} is net {pads['data_inout'][pin]}, "
                         f"not p2c {pads[source]['p2c']} of the pad on port {source}")

    # logic between the pads
    inside = pads["data_inout"]["p2c"]
    core = pads["data_out"]["c2p"]
    logic = [cell for cell in cells if cell["type"] not in PINS]
    if [cell["type"] for cell in logic] != ["$_NOT_"]:
        found.append(f"the logic is {[cell['type'] for cell in logic]}, not one $_NOT_")
    elif logic[0]["connections"]["A"] != inside or logic[0]["connections"]["Y"] != core:
        found.append(f"the inverter runs from {logic[0]['connections']['A']} to {logic[0]['connections']['Y']}, "
                     f"not from {INOUT_PAD} p2c {inside} to {OUT_PAD} c2p {core}")

    # ports touch nothing but their pads
    for name, (_, kind) in PORTS.items():
        net = ports[name]["bits"]
        users = [(cell["type"], pin) for cell in cells for pin, bits in cell["connections"].items()
                 if set(bits) & set(net)]
        if users != [(kind, "pad")]:
            found.append(f"port {name} reaches {users}, not the pad of {kind} alone")
    return found


@pytest.mark.parametrize("corner", [corner.name for corner in kit.corners()])
def test_pads_on_ports(corner):
    code, log, netlist = run_yosys(RUNS / corner, liberty(corner))
    assert problems(code, log, netlist) == []


# runs that must fail

def garbled(folder, cell, old, new):
    """The typical Liberty with the first `old` line of `cell`'s pad pin replaced by `new`."""
    text = liberty(TYP).read_text()
    start = text.index(f"cell ({cell})")
    pin = text.index("pin (pad) {", start)
    bad = text[:pin] + text[pin:].replace(old, new, 1)
    assert bad != text
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "garbled.lib").write_text(bad)
    return folder / "garbled.lib"


def test_script_without_output_pad_fails():
    script = SCRIPT.read_text()
    assert OUTPAD in script
    code, log, netlist = run_yosys(RUNS / "no_outpad", liberty(TYP), script.replace(OUTPAD, ""))
    assert f"0 cells of {OUT_PAD}, not 1" in problems(code, log, netlist)


def test_script_without_inout_pad_fails():
    script = SCRIPT.read_text()
    assert INOUTPAD in script
    code, log, netlist = run_yosys(RUNS / "no_inoutpad", liberty(TYP), script.replace(INOUTPAD, ""))
    found = problems(code, log, netlist)
    assert f"0 cells of {INOUT_PAD}, not 1" in found
    assert any(line.startswith(f"0 cells of {INOUT_PAD} have their pad on port data_inout") for line in found)


def test_swapped_enable_and_data_fail():
    """The order of -tinoutpad's pins is enable, receiver, data; enable and data swapped give two findings."""
    script = SCRIPT.read_text()
    assert INOUTPAD in script
    swapped = script.replace(INOUTPAD, INOUTPAD.replace("c2p_en:p2c:c2p:", "c2p:p2c:c2p_en:"))
    code, log, netlist = run_yosys(RUNS / "swapped", liberty(TYP), swapped)
    found = problems(code, log, netlist)
    assert len(found) == 2, found
    assert found[0].startswith(f"{INOUT_PAD} c2p is net") and found[0].endswith("of the pad on port data_in")
    assert found[1].startswith(f"{INOUT_PAD} c2p_en is net") and found[1].endswith("of the pad on port enable")


def test_script_without_tribuf_fails():
    script = SCRIPT.read_text()
    assert TRIBUF in script
    code, log, netlist = run_yosys(RUNS / "no_tribuf", liberty(TYP), script.replace(TRIBUF, "\n"))
    found = problems(code, log, netlist)
    assert found == [f"{INOUT_PAD} on port data_inout connects ['c2p', 'c2p_en', 'pad'], "
                     "not ['c2p', 'c2p_en', 'p2c', 'pad']"]


def test_design_warning_fails():
    """A z constant in place of the bufif1 primitive maps well, but read_verilog warns on it."""
    design = DESIGN.read_text()
    assert DRIVER in design
    constant = design.replace(DRIVER, "assign data_inout = enable ? data_in : 1'bz;")
    code, log, netlist = run_yosys(RUNS / "z_constant", liberty(TYP), design=constant)
    found = problems(code, log, netlist)
    assert len(found) == 1 and found[0].startswith("padring.v:"), found
    assert "Warning: Yosys has only limited support for tri-state logic" in found[0]


def test_garbled_output_pad_fails():
    library = garbled(RUNS / "garbled_source", OUT_PAD, "direction : output;", "direction : outward;")
    code, log, netlist = run_yosys(RUNS / "garbled", library)
    found = problems(code, log, netlist)
    assert len(found) == 1 and "Missing or invalid direction for pin pad" in found[0], found


def test_inout_pad_read_as_output_fails():
    library = garbled(RUNS / "inout_source", INOUT_PAD, "direction : inout;", "direction : output;")
    code, log, netlist = run_yosys(RUNS / "inout_as_output", library)
    found = problems(code, log, netlist)
    wrong = dict(PINS[INOUT_PAD], pad="output")
    assert found == [f"the Liberty gives {INOUT_PAD} the pins {wrong}, not {PINS[INOUT_PAD]}"]


def test_missing_library_fails():
    with pytest.raises(AssertionError, match="no Liberty at"):
        run_yosys(RUNS / "no_library", RUNS / "no_library.lib")


def test_missing_yosys_fails(monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(AssertionError, match="yosys is not on PATH"):
        run_yosys(RUNS / "no_yosys", liberty(TYP))
