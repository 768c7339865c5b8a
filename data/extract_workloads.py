"""Writes data/workloads.toml from the text copy of the second paper's Table 1.

Run by hand with the reference copy's path; CI reads only the committed output.
"""

import argparse
import re
import sys
from pathlib import Path

SOURCE = ("Modeling and Analysis of Crosstalk for Distributed RLC Interconnects using Difference Model Approach, "
          "Table 1")
UNITS = {"R": ("r_ohm", "Ω"), "L": ("l_nh", "nH"), "Cs": ("c_s_ff", "fF"), "Cc": ("c_c_ff", "fF")}
HEADING = re.compile(r"^Long \((\d+(?:\.\d+)?) mm\) Local \((\d+(?:\.\d+)?) mm\)$")
ROW = re.compile(r"^(R|L|Cs|Cc)=([0-9.]+)(\w+) \1=([0-9.]+)(\w+)$")


def extract(text):
    """{workload: {length_mm, r_ohm, l_nh, c_s_ff, c_c_ff}} of the table, or SystemExit naming what is missing."""
    lines = [line.strip() for line in text.splitlines()]
    try:
        start = next(i for i, line in enumerate(lines) if line.startswith("Table 1:"))
    except StopIteration:
        sys.exit("no 'Table 1:' line in the reference copy")
    heading = next((HEADING.match(line) for line in lines[start + 1:start + 4] if HEADING.match(line)), None)
    if heading is None:
        sys.exit("Table 1 has no 'Long (N mm) Local (N mm)' heading")
    found = {"long": {"length_mm": float(heading[1])}, "local": {"length_mm": float(heading[2])}}
    for line in lines[start + 1:start + 14]:
        if match := ROW.match(line):
            key, expected = UNITS[match[1]]
            for workload, value, unit in (("long", match[2], match[3]), ("local", match[4], match[5])):
                if unit != expected:
                    sys.exit(f"Table 1 gives {match[1]} in {unit}, not {expected}")
                found[workload][key] = float(value)
    for workload, values in found.items():
        if missing := [key for key, _ in UNITS.values() if key not in values]:
            sys.exit(f"Table 1 has no {missing[0]} of the {workload} line")
    return found


def render(found, command):
    lines = [f"# written by `{command}` from the text copy of {SOURCE}",
             "# totals of each line at its length; the paper gives no conductance", ""]
    for workload in ("long", "local"):
        values = found[workload]
        lines += [f"[{workload}]", f"length_mm = {values['length_mm']:g}"]
        lines += [f"{key} = {values[key]:g}" for key, _ in UNITS.values()]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", type=Path, help="text copy of the second paper")
    parser.add_argument("--out", type=Path, default=Path(__file__).with_name("workloads.toml"))
    args = parser.parse_args(argv)
    found = extract(args.reference.read_text())
    args.out.write_text(render(found, "python3 data/extract_workloads.py"))
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
