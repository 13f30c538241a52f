#!/usr/bin/env python3
"""Types out a box symbol for each schematic named, with its ports in the schematic's order."""
import pathlib
import re
import sys


def symbol(schematic):
    ports = re.findall(r"^C \{(ipin|opin|iopin)\.sym\} .*lab=(\w+)\}", schematic.read_text(), re.M)
    if not ports:
        raise SystemExit(f"{schematic}: no ports")
    height = 20 * len(ports) + 20
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"B 4 -60 -10 60 {height - 10} {{}}",
             f"T {{@symname}} -50 {height - 5} 0 0 0.3 0.3 {{}}",
             "T {@name} 50 -30 0 0 0.2 0.2 {}"]
    for index, (kind, net) in enumerate(ports):
        y = 20 * index + 10
        direction = {"ipin": "in", "opin": "out", "iopin": "inout"}[kind]
        lines.append(f"L 7 -80 {y} -60 {y} {{}}")
        lines.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={net} dir={direction}}}")
        lines.append(f"T {{{net}}} -55 {y - 6} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    for name in sys.argv[1:]:
        path = pathlib.Path(name)
        path.with_suffix(".sym").write_text(symbol(path))
