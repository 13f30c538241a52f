#!/usr/bin/env python3
"""Types out xschem/capdac.sch: the binary array as vector instances of one unit, and its dummy ring."""
import pathlib

UNIT = 2       # um, square cap_mim_m3_1
SIDE = 16      # units on a side of the array
HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]


def cap(name, x, y, top, bottom, lines):
    lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={UNIT} L={UNIT} MF=1 spiceprefix=X}}")
    lines.append(f"C {{lab_pin.sym}} {x} {y - 30} 0 0 {{name=l{name.split('[')[0]}t lab={top}}}")
    lines.append(f"C {{lab_pin.sym}} {x} {y + 30} 0 0 {{name=l{name.split('[')[0]}b lab={bottom}}}")


def wire_load(name, x, y, net, value, lines):
    lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value} footprint=1206 device=\"wire load\"}}")
    lines.append(f"C {{lab_pin.sym}} {x} {y - 30} 0 0 {{name=l{name}t lab={net}}}")
    lines.append(f"C {{lab_pin.sym}} {x} {y + 30} 0 0 {{name=l{name}b lab=vss}}")


def schematic():
    lines = list(HEADER)
    lines.append("T {One unit of 2 x 2 um (9.2 fF): kT/C of 45 uV and 0.22 % sigma on 2.37 pF, and top-plate leakage kept to the switch} 0 -200 0 0 0.3 0.3 {}")
    lines.append("T {Every unit is its own instance, so each draws its own mismatch} 0 -170 0 0 0.3 0.3 {}")

    for bit in range(8, 0, -1):
        units = 2 ** (bit - 1)
        name = f"C{bit}[{units - 1}:0]" if units > 1 else f"C{bit}"
        cap(name, (8 - bit) * 120, 0, "top", f"bot{bit}", lines)
    cap("C0", 8 * 120, 0, "top", "bot0", lines)

    dummies = (SIDE + 2) ** 2 - SIDE ** 2
    cap(f"Cdummy[{dummies - 1}:0]", 0, 200, "vss", "vss", lines)
    lines.append(f"T {{Dummy ring: {dummies} units around the 16 x 16 array, tied to vss}} 40 190 0 0 0.2 0.2 {{}}")

    # WIRE LOADS
    lines.append("T {Wire loads estimated until the array is drawn: 40 fF on top, 2 fF a unit on each bottom-plate line} 0 330 0 0 0.2 0.2 {}")
    wire_load("Cwtop", 0, 400, "top", "40f", lines)
    for bit in range(9):
        units = 2 ** (bit - 1) if bit else 1
        wire_load(f"Cwbot{bit}", 120 + bit * 80, 400, f"bot{bit}", f"{2 * units + 4}f", lines)

    # PORTS
    ports = ["top"] + [f"bot{bit}" for bit in range(9)] + ["vss"]
    for index, net in enumerate(ports):
        lines.append(f"C {{iopin.sym}} -300 {index * 30} 0 0 {{name=p{index} lab={net}}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    pathlib.Path(__file__).with_name("capdac.sch").write_text(schematic())
