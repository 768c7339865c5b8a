"""Yosys maps tests/cases/padring.v onto the pads of the written Liberty with iopadmap."""

import json
import shutil
import subprocess

import pytest

from opxtalk import kit

SCRIPT = kit.ROOT / "yosys" / "padring.ys"
DESIGN = kit.ROOT / "tests" / "cases" / "padring.v"
RUNS = kit.ROOT / "build" / "padring"
OUTPAD = " -outpad sg13g2_IOPadOut16mA c2p:pad"

TOP = "padring"
INPUT, OUTPUT = "data_in", "data_out"
IN_PAD, OUT_PAD = "sg13g2_IOPadIn", "sg13g2_IOPadOut16mA"


def liberty(corner):
    return kit.ROOT / "lib" / f"opxtalk_{corner}.lib"


def run_yosys(folder, library, script=None):
    """Run the pad-ring script in its own folder; (exit code, log text, netlist or None)."""
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH, so the pad-ring check cannot run"
    assert library.is_file(), f"no Liberty at {library}; run `opxtalk all` first"

    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copyfile(library, folder / "pads.lib")
    shutil.copyfile(DESIGN, folder / "padring.v")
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

    # any yosys warning, those on the Liberty included
    found = [line for line in log.splitlines() if line.startswith("Warning:")]
    if netlist is None:
        return found + ["yosys wrote no padring.json"]
    module = netlist["modules"].get(TOP)
    if module is None:
        return found + [f"no module {TOP} in the netlist"]

    # ports
    ports = module["ports"]
    if sorted(ports) != sorted([INPUT, OUTPUT]):
        return found + [f"top ports are {sorted(ports)}, not {INPUT} and {OUTPUT}"]
    if ports[INPUT]["direction"] != "input" or ports[OUTPUT]["direction"] != "output":
        found.append(f"port directions are {ports[INPUT]['direction']} and {ports[OUTPUT]['direction']}")
    input_net, output_net = ports[INPUT]["bits"], ports[OUTPUT]["bits"]

    # pads
    cells = module["cells"].values()
    pads = {}
    for kind, pins in ((IN_PAD, {"pad", "p2c"}), (OUT_PAD, {"pad", "c2p"})):
        matches = [cell for cell in cells if cell["type"] == kind]
        if len(matches) != 1:
            found.append(f"{len(matches)} cells of {kind}, not one")
            continue
        pads[kind] = matches[0]
        if set(matches[0]["connections"]) != pins:
            found.append(f"{kind} connects {sorted(matches[0]['connections'])}, not {sorted(pins)}")
    if len(pads) != 2:
        return found

    # The supplies are pg_pin groups, which read_liberty does not import, so the pads above carry only their
    # signal pins. vdd, vss, iovdd and iovss reach the pads through the ring's supply rails in layout, not here.
    inside = pads[IN_PAD]["connections"]["p2c"]
    core = pads[OUT_PAD]["connections"]["c2p"]
    if pads[IN_PAD]["connections"]["pad"] != input_net:
        found.append(f"{IN_PAD} pad is net {pads[IN_PAD]['connections']['pad']}, not port {INPUT} {input_net}")
    if pads[OUT_PAD]["connections"]["pad"] != output_net:
        found.append(f"{OUT_PAD} pad is net {pads[OUT_PAD]['connections']['pad']}, not port {OUTPUT} {output_net}")

    # logic between the pads
    logic = [cell for cell in cells if cell["type"] not in (IN_PAD, OUT_PAD)]
    if [cell["type"] for cell in logic] != ["$_NOT_"]:
        found.append(f"the logic is {[cell['type'] for cell in logic]}, not one $_NOT_")
    elif logic[0]["connections"]["A"] != inside or logic[0]["connections"]["Y"] != core:
        found.append(f"the inverter runs from {logic[0]['connections']['A']} to {logic[0]['connections']['Y']}, "
                     f"not from p2c {inside} to c2p {core}")

    # ports touch nothing but their pads
    for name, net, pad in ((INPUT, input_net, IN_PAD), (OUTPUT, output_net, OUT_PAD)):
        users = [(cell["type"], pin) for cell in cells for pin, bits in cell["connections"].items()
                 if set(bits) & set(net)]
        if users != [(pad, "pad")]:
            found.append(f"port {name} reaches {users}, not the pad of {pad} alone")
    return found


@pytest.mark.parametrize("corner", [corner.name for corner in kit.corners()])
def test_pads_on_ports(corner):
    code, log, netlist = run_yosys(RUNS / corner, liberty(corner))
    assert problems(code, log, netlist) == []


def garbled(folder):
    """The typical Liberty with the output pad's pad pin given a direction that Liberty does not have."""
    text = liberty("typ_1p2V_3p3V_25C").read_text()
    start = text.index(f"cell ({OUT_PAD})")
    pin = text.index("pin (pad) {", start)
    bad = text[:pin] + text[pin:].replace("direction : output;", "direction : outward;", 1)
    assert bad != text
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "garbled.lib").write_text(bad)
    return folder / "garbled.lib"


def test_check_can_fail():
    script = SCRIPT.read_text()
    assert OUTPAD in script
    code, log, netlist = run_yosys(RUNS / "no_outpad", liberty("typ_1p2V_3p3V_25C"), script.replace(OUTPAD, ""))
    found = problems(code, log, netlist)
    assert f"0 cells of {OUT_PAD}, not one" in found

    library = garbled(RUNS / "garbled_source")
    code, log, netlist = run_yosys(RUNS / "garbled", library)
    found = problems(code, log, netlist)
    assert len(found) == 1 and "Missing or invalid direction for pin pad" in found[0], found
