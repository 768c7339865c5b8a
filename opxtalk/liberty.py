"""Liberty characterisation of the pads, one ngspice run a grid point.

Each run switches the arc's input up and then down and measures both output edges, the supply charge of each edge
and the input's charge. The grid starts at the architecture's indexes; wherever linear interpolation misses the
arc bound at the middle of a table interval, that interval is split, up to two levels.
"""

import csv
import json
from dataclasses import dataclass
from pathlib import Path

from . import kit, spice

TIME_STEP = 5e-12
START = 1e-9
ARC_PCT, ARC_PS = 5.0, 2.0
LEVELS = 2

C2P_SLEWS = (0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 2.5)
PAD_LOADS = (0.1, 0.2, 0.5, 1, 2, 5, 10, 20)
PAD_SLEWS = (0.1, 0.2, 0.5, 1, 2, 4, 8)
P2C_LOADS = (0.001, 0.005, 0.01, 0.02, 0.05, 0.1, 0.25)


@dataclass(frozen=True)
class Arc:
    cell: str
    ports: str
    input: str
    output: str
    input_supply: str
    output_supply: str
    slews: tuple
    loads: tuple
    # A rough output resistance that only sizes the settle window. A window that proves too short fails the run.
    drive_ohms: float
    area: float = 14400.0

    def swing(self, corner, supply):
        return corner.iovdd if supply == "iovdd" else corner.vdd

    def window(self, slew_ns, load_pf):
        """Time (s) given to each edge to settle: the ramp, the pad's inner delay and ten RC constants."""
        return 4e-9 + 2 * slew_ns * 1.25e-9 + 10 * self.drive_ohms * load_pf * 1e-12


ARCS = {
    "sg13g2_IOPadOut16mA": Arc("sg13g2_IOPadOut16mA", "vss vdd iovss iovdd c2p pad", "c2p", "pad", "vdd", "iovdd",
                               C2P_SLEWS, PAD_LOADS, drive_ohms=160.0),
    "sg13g2_IOPadIn": Arc("sg13g2_IOPadIn", "vss vdd iovss iovdd p2c pad", "pad", "p2c", "iovdd", "vdd",
                          PAD_SLEWS, P2C_LOADS, drive_ohms=2000.0),
}
SUPPLIES = ("vdd", "iovdd")
EDGES = ("rise", "fall")


class CharacterisationError(RuntimeError):
    pass


def arc_of(cell):
    if cell not in ARCS:
        raise CharacterisationError(f"opxtalk does not characterise {cell} yet; known cells: {', '.join(ARCS)}")
    return ARCS[cell]


# Transient of one grid point

def point_deck(arc, corner, slew_ns, load_pf):
    vin = arc.swing(corner, arc.input_supply)
    vout = arc.swing(corner, arc.output_supply)
    ramp = slew_ns * 1e-9 / 0.8
    window = arc.window(slew_ns, load_pf)
    rise_at, fall_at = START, START + window
    tstop = START + 2 * window
    pwl = f"0 0 {rise_at:.6g} 0 {rise_at + ramp:.6g} {vin:.6g} {fall_at:.6g} {vin:.6g} {fall_at + ramp:.6g} 0"
    measures = []
    for edge, begin, end in (("rise", rise_at, fall_at), ("fall", fall_at, tstop)):
        cross = "rise" if edge == "rise" else "fall"
        measures.append(f"meas tran in50_{edge} when v({arc.input})={vin / 2:.6g} {cross}=1")
        for share in (10, 50, 90):
            measures.append(f"meas tran out{share}_{edge} when v({arc.output})={vout * share / 100:.6g} {cross}=1")
        measures.append(f"meas tran out50last_{edge} when v({arc.output})={vout / 2:.6g} {cross}=last")
        settle = end - 1e-12
        measures.append(f"meas tran level_{edge} find v({arc.output}) at={settle:.6g}")
        for source in ("vvdd", "viovdd", "vin"):
            measures.append(f"meas tran q_{source}_{edge} integ i({source}) from={begin:.6g} to={settle:.6g}")
            measures.append(f"meas tran i_{source}_{edge} find i({source}) at={settle:.6g}")
    title = f"{arc.input} to {arc.output} of {arc.cell}, slew {slew_ns:g} ns, load {load_pf:g} pF, {corner.name}"
    deck = spice.render("edge_pair.sp", title=title, header=spice.header(corner), vdd=f"{corner.vdd:g}",
                        iovdd=f"{corner.iovdd:g}", input=arc.input, output=arc.output, pwl=pwl, ports=arc.ports,
                        cell=arc.cell, load=f"{load_pf:g}p",
                        control=spice.control(measures, tstop, TIME_STEP))
    names = [line.split()[2] for line in measures]
    return deck, names, tstop, (rise_at, fall_at, window)


def measure_point(job):
    """One grid point: {figure: value} in seconds, farads and joules."""
    arc, corner, slew_ns, load_pf, folder = job
    deck, names, tstop, (rise_at, fall_at, window) = point_deck(arc, corner, slew_ns, load_pf)
    folder = Path(folder)
    saved = folder / "results.json"
    if saved.exists() and (folder / "deck.sp").exists() and (folder / "deck.sp").read_text() == deck:
        return json.loads(saved.read_text())
    values = spice.run(folder, deck, names, tstop)
    figures = figures_of(arc, corner, load_pf, values, window, folder)
    saved.write_text(json.dumps(figures, indent=1, sort_keys=True))
    return figures


def figures_of(arc, corner, load_pf, values, window, folder):
    vin = arc.swing(corner, arc.input_supply)
    vout = arc.swing(corner, arc.output_supply)
    figures = {}
    for edge in EDGES:
        level, rail = values[f"level_{edge}"], vout if edge == "rise" else 0.0
        if abs(level - rail) > 0.01 * vout:
            raise spice.RunError(f"{folder}: {arc.output} settled at {level:.4g} V after the {edge}, not at {rail:g} V")
        first, last = values[f"out50_{edge}"], values[f"out50last_{edge}"]
        if abs(last - first) > 1e-12:
            raise spice.RunError(f"{folder}: {arc.output} crosses 50% more than once on the {edge} "
                                 f"({first * 1e9:.4f} and {last * 1e9:.4f} ns)")
        start = values[f"in50_{edge}"]
        low, high = (values[f"out10_{edge}"], values[f"out90_{edge}"])
        figures[f"delay_{edge}"] = first - start
        figures[f"transition_{edge}"] = abs(high - low)
        for share in (10, 50, 90):
            figures[f"cross{share}_{edge}"] = values[f"out{share}_{edge}"] - start
        # supply energy of the edge beyond the standing current; the rising output's load takes C V^2
        for supply, source in (("vdd", "vvdd"), ("iovdd", "viovdd")):
            volts = corner.iovdd if supply == "iovdd" else corner.vdd
            charge = -(values[f"q_{source}_{edge}"] - values[f"i_{source}_{edge}"] * (window - 1e-12))
            energy = volts * charge
            if supply == arc.output_supply and edge == "rise":
                energy -= load_pf * 1e-12 * vout ** 2
            figures[f"energy_{supply}_{edge}"] = energy
        charge = values[f"q_vin_{edge}"] - values[f"i_vin_{edge}"] * (window - 1e-12)
        figures[f"input_charge_{edge}"] = abs(charge)
        figures[f"input_capacitance_{edge}"] = abs(charge) / vin
    return figures


# Leakage of each input state

def leakage(arc, corner, root):
    """{input level: {supply: watts}}, from DC operating points; the input's own power is counted with its supply."""
    found = {}
    for level in (0, 1):
        volts = arc.swing(corner, arc.input_supply) * level
        prints = []
        for supply, source, value in (("vdd", "vvdd", corner.vdd), ("iovdd", "viovdd", corner.iovdd), ("in", "vin", volts)):
            prints += [f"let p_{supply} = -({value:.6g}) * i({source})", f"print p_{supply}"]
        deck = spice.render("leakage.sp", title=f"leakage of {arc.cell}, {arc.input}={level}, {corner.name}",
                            header=spice.header(corner), vdd=f"{corner.vdd:g}", iovdd=f"{corner.iovdd:g}",
                            input=arc.input, level=f"{volts:.6g}", ports=arc.ports, cell=arc.cell, prints="\n".join(prints))
        values = spice.run(Path(root) / f"leakage_{arc.input}{level}", deck, ["p_vdd", "p_iovdd", "p_in"])
        watts = {"vdd": values["p_vdd"], "iovdd": values["p_iovdd"]}
        watts[arc.input_supply] += values["p_in"]
        found[level] = watts
    return found


# Grid and its refinement

def bound(value):
    return max(ARC_PCT / 100 * abs(value), ARC_PS * 1e-12)


TIMED = tuple(f"{kind}_{edge}" for kind in ("delay", "transition") for edge in EDGES)


def centres(slews, loads):
    """[(i, j, (slew, load))] of the centre of every table interval."""
    return [(i, j, ((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2))
            for i in range(len(slews) - 1) for j in range(len(loads) - 1)]


def interpolated(grid, slews, loads, i, j, name):
    """Bilinear interpolation of a figure at the centre of an interval, the mean of its four corners."""
    return sum(grid[(slews[a], loads[b])][name] for a in (i, i + 1) for b in (j, j + 1)) / 4


def misses(grid, centre, slews, loads, i, j):
    """The figures at an interval's centre that bilinear interpolation misses by more than the arc bound."""
    found = []
    for name in TIMED:
        guess = interpolated(grid, slews, loads, i, j, name)
        if abs(guess - centre[name]) > bound(centre[name]):
            found.append((name, guess, centre[name]))
    return found


def checked_centres(result):
    """[(i, j, point, entry)] of the final grid's interval centres; each must have been simulated."""
    found = []
    for i, j, point in centres(result["slews"], result["loads"]):
        if point not in result["checked"]:
            raise CharacterisationError(f"the centre {point} of a table interval was never simulated")
        found.append((i, j, point, result["checked"][point]))
    return found


def worst_centre(result):
    """(share of the arc bound, figure, slew, load) of the worst centre interpolation of the final grid."""
    slews, loads, grid = result["slews"], result["loads"], result["grid"]
    worst = None
    for i, j, point, entry in checked_centres(result):
        for name in TIMED:
            value = entry["figures"][name]
            share = abs(interpolated(grid, slews, loads, i, j, name) - value) / bound(value)
            if worst is None or share > worst[0]:
                worst = (share, name, *point)
    if worst is None:
        raise CharacterisationError("the grid has no interval")
    return worst


def unresolved(result):
    """[(slew, load, figures)] of final grid intervals whose centre interpolation still misses the arc bound."""
    return [(*point, entry["missed"]) for _, _, point, entry in checked_centres(result) if entry["missed"]]


def characterise(cell, corner, root=None, levels=LEVELS):
    """{'slews', 'loads', 'grid', 'leakage', 'checked'} of one cell at one corner."""
    arc = arc_of(cell)
    root = Path(root or spice.RUNS / "liberty") / corner.name / cell
    slews, loads = list(arc.slews), list(arc.loads)
    grid, checked = {}, {}

    def folder(slew, load):
        return root / f"s{slew:g}_l{load:g}"

    for level in range(levels + 1):
        wanted = [(s, l) for s in slews for l in loads if (s, l) not in grid]
        results = spice.each(measure_point, [(arc, corner, s, l, folder(s, l)) for s, l in wanted],
                             f"{cell} {corner.name} grid")
        grid.update(zip(wanted, results))
        fresh = [(i, j, point) for i, j, point in centres(slews, loads) if point not in checked]
        results = spice.each(measure_point, [(arc, corner, s, l, folder(s, l)) for _, _, (s, l) in fresh],
                             f"{cell} {corner.name} midpoints")
        split_slews, split_loads = set(), set()
        for (i, j, point), centre in zip(fresh, results):
            missed = misses(grid, centre, slews, loads, i, j)
            checked[point] = {"missed": [name for name, _, _ in missed], "figures": centre}
            if missed:
                split_slews.add(point[0])
                split_loads.add(point[1])
        if not split_slews or level == levels:
            break
        slews = sorted(set(slews) | {round(s, 6) for s in split_slews})
        loads = sorted(set(loads) | {round(l, 6) for l in split_loads})
    return {"slews": slews, "loads": loads, "grid": grid, "checked": checked,
            "leakage": leakage(arc, corner, root)}


def write_crossings(cell, corner, result, path):
    """The output's 10, 50 and 90% crossings at every grid point, for the driver fit."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["cell", "corner", "edge", "input_slew_ns", "load_pf", "t10_ns", "t50_ns", "t90_ns"])
        for (slew, load), figures in sorted(result["grid"].items()):
            for edge in EDGES:
                out.writerow([cell, corner.name, edge, f"{slew:g}", f"{load:g}",
                              *(f"{figures[f'cross{share}_{edge}'] * 1e9:.6f}" for share in (10, 50, 90))])
    return path



# Liberty text

HEADER = """\
library ({name}) {{
  comment : "sg13g2_io pads characterised by opxtalk on the repaired kit netlist";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : {temp:g};
  nom_voltage : {vdd:g};
  voltage_map (vdd, {vdd:g});
  voltage_map (vss, 0);
  voltage_map (iovdd, {iovdd:g});
  voltage_map (iovss, 0);
  operating_conditions ({corner}) {{
    process : 1;
    temperature : {temp:g};
    voltage : {vdd:g};
  }}
  default_operating_conditions : {corner};
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
"""


def numbers(values, scale, digits=6):
    return ", ".join(f"{value * scale:.{digits}g}" for value in values)


def table_text(kind, template, slews, loads, rows, scale, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{",
             f'{pad}  index_1 ("{numbers(slews, 1)}");',
             f'{pad}  index_2 ("{numbers(loads, 1)}");',
             f"{pad}  values ( \\"]
    body = [f'{pad}    "{numbers(row, scale)}"' for row in rows]
    lines += [",  \\\n".join(body) + " \\", f"{pad}  );", f"{pad}}}"]
    return "\n".join(lines)


def templates(cell, result):
    arc = arc_of(cell)
    name = template_name(cell)
    index = (f'    index_1 ("{numbers(result["slews"], 1)}");\n'
             f'    index_2 ("{numbers(result["loads"], 1)}");\n')
    return (f"  lu_table_template (delay_{name}) {{\n    variable_1 : input_net_transition;\n"
            f"    variable_2 : total_output_net_capacitance;\n{index}  }}\n"
            f"  power_lut_template (energy_{name}) {{\n    variable_1 : input_transition_time;\n"
            f"    variable_2 : total_output_net_capacitance;\n{index}  }}\n")


def template_name(cell):
    arc = arc_of(cell)
    return f"{cell.removeprefix('sg13g2_')}_{arc.input}_{arc.output}"


def cell_text(cell, corner, result):
    """The cell group of one characterised cell."""
    arc = arc_of(cell)
    slews, loads, grid = result["slews"], result["loads"], result["grid"]
    name = template_name(cell)

    def rows(figure):
        return [[grid[(s, l)][figure] for l in loads] for s in slews]

    grounds = {"vdd": "vss", "iovdd": "iovss"}
    lines = [f"  cell ({cell}) {{", f"    area : {arc.area:g};", "    pad_cell : true;", "    dont_touch : true;",
             "    dont_use : true;"]
    for supply in ("vdd", "vss", "iovdd", "iovss"):
        kind = "primary_ground" if supply.endswith("ss") else "primary_power"
        lines += [f"    pg_pin ({supply}) {{", f"      pg_type : {kind};", f"      voltage_name : {supply};", "    }"]

    # leakage by state, split by supply
    total = 0.0
    for level, watts in sorted(result["leakage"].items()):
        when = f"{'' if level else '!'}{arc.input}"
        for supply in SUPPLIES:
            lines += ["    leakage_power () {", f'      when : "{when}";', f"      related_pg_pin : {supply};",
                      f"      value : {watts[supply] * 1e12:.6g};", "    }"]
            total += watts[supply] / 2
    lines.append(f"    cell_leakage_power : {total * 1e12:.6g};")

    # input pin
    first = grid[(slews[0], loads[0])]
    rise, fall = first["input_capacitance_rise"] * 1e12, first["input_capacitance_fall"] * 1e12
    lines += [f"    pin ({arc.input}) {{", "      direction : input;"]
    if arc.input == "pad":
        lines.append("      is_pad : true;")
    lines += [f"      related_power_pin : {arc.input_supply};", f"      related_ground_pin : {grounds[arc.input_supply]};",
              f"      capacitance : {(rise + fall) / 2:.6g};", f"      rise_capacitance : {rise:.6g};",
              f"      fall_capacitance : {fall:.6g};", f"      max_transition : {slews[-1]:g};", "    }"]

    # output pin, its arc and its energy
    lines += [f"    pin ({arc.output}) {{", "      direction : output;"]
    if arc.output == "pad":
        lines.append("      is_pad : true;")
    lines += [f'      function : "{arc.input}";', f"      related_power_pin : {arc.output_supply};",
              f"      related_ground_pin : {grounds[arc.output_supply]};", f"      max_capacitance : {loads[-1]:g};",
              "      timing () {", f'        related_pin : "{arc.input}";', "        timing_sense : positive_unate;",
              "        timing_type : combinational;"]
    for kind, figure in (("cell_rise", "delay_rise"), ("rise_transition", "transition_rise"),
                         ("cell_fall", "delay_fall"), ("fall_transition", "transition_fall")):
        lines.append(table_text(kind, f"delay_{name}", slews, loads, rows(figure), 1e9, 8))
    lines.append("      }")
    for supply in ("iovdd", "vdd"):
        lines += ["      internal_power () {", f'        related_pin : "{arc.input}";', f"        related_pg_pin : {supply};"]
        for kind, edge in (("rise_power", "rise"), ("fall_power", "fall")):
            lines.append(table_text(kind, f"energy_{name}", slews, loads, rows(f"energy_{supply}_{edge}"), 1e12, 8))
        lines.append("      }")
    lines += ["    }", "  }"]
    return "\n".join(lines) + "\n"


def library_text(corner, cells, command):
    """A whole library of the given {cell: result} at one corner."""
    head = f"/* written by `{command}` (opxtalk.liberty.library_text); do not edit */\n"
    text = head + HEADER.format(name=f"opxtalk_{corner.name}", corner=corner.name, temp=corner.temp, vdd=corner.vdd,
                                iovdd=corner.iovdd)
    text += "".join(templates(cell, result) for cell, result in cells.items())
    text += "".join(cell_text(cell, corner, result) for cell, result in cells.items())
    return text + "}\n"


# Results on disk

def save(cell, corner, result, root):
    """build/lib/CORNER/CELL.json, .lib and .crossings.csv of one characterised cell."""
    folder = Path(root) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    stored = {"cell": cell, "corner": corner.name, "slews": result["slews"], "loads": result["loads"],
              "grid": [[s, l, figures] for (s, l), figures in sorted(result["grid"].items())],
              "checked": [[s, l, entry] for (s, l), entry in sorted(result["checked"].items())],
              "leakage": {str(level): watts for level, watts in result["leakage"].items()}}
    (folder / f"{cell}.json").write_text(json.dumps(stored, indent=1, sort_keys=True))
    (folder / f"{cell}.lib").write_text(library_text(corner, {cell: result}, "opxtalk characterise"))
    write_crossings(cell, corner, result, folder / f"{cell}.crossings.csv")
    return folder / f"{cell}.json"


def load(path):
    """A result saved by save()."""
    path = Path(path)
    try:
        stored = json.loads(path.read_text())
        result = {"slews": [float(s) for s in stored["slews"]], "loads": [float(l) for l in stored["loads"]],
                  "grid": {(float(s), float(l)): figures for s, l, figures in stored["grid"]},
                  "checked": {(float(s), float(l)): entry for s, l, entry in stored["checked"]},
                  "leakage": {int(level): watts for level, watts in stored["leakage"].items()}}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CharacterisationError(f"cannot read the characterisation result {path}: {error}") from error
    missing = [(s, l) for s in result["slews"] for l in result["loads"] if (s, l) not in result["grid"]]
    if missing:
        raise CharacterisationError(f"{path}: no run at slew {missing[0][0]:g} ns, load {missing[0][1]:g} pF")
    return stored["cell"], result


def merge(corner, cells, source, target, command):
    """lib/opxtalk_CORNER.lib from the saved results of the given cells."""
    results = {}
    for cell in cells:
        name, result = load(Path(source) / corner.name / f"{cell}.json")
        if name != cell:
            raise CharacterisationError(f"{source}/{corner.name}/{cell}.json holds {name}")
        if missed := unresolved(result):
            slew, load_pf, figures = missed[0]
            raise CharacterisationError(f"{cell} at {corner.name}: interpolation still misses the arc bound for "
                                        f"{', '.join(figures)} at slew {slew:g} ns, load {load_pf:g} pF; "
                                        "leave the cell out of the library and list it in signoff/pending")
        results[cell] = result
    path = Path(target) / f"opxtalk_{corner.name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_text(corner, results, command))
    return path
