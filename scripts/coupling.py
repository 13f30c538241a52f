import argparse
import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

CELL = "adc_analog"
DIGITAL = ["comp", "strobe", "track", "sample"] + [f"dac{bit}" for bit in range(7, -1, -1)]
BOTTOMS = {f"bot{bit}" for bit in range(9)}
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?[a-z]*", re.I)
PIECE = re.compile(r"^(.+?)__\d+$")

# MIM UNITS
# The typical corner's density, 2 fF/um2 with 0.15 um added to each side, which gives the 9.2 fF of a 2 x 2 um unit.
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]", re.I)
MIM_DENSITY = 2e-15
MIM_GROWTH_UM = 0.15


class CouplingError(RuntimeError):
    pass


def number(token):
    match = NUMBER.fullmatch(token.strip())
    if not match:
        raise CouplingError(f"cannot read the value {token}")
    value = float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise CouplingError(f"cannot read the value {token}")
    return value


def net(name):
    """One name for every piece of a net that rc extraction splits (NET__1, NET__2 ...)."""
    name = name.lower()
    piece = PIECE.match(name)
    return piece[1] if piece else name


def statements(text):
    lines = []
    for line in text.split("\n"):
        line = re.split(r"\s[$;]", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CouplingError(f"continuation with nothing before it: {line}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def cell_lines(text):
    """The statements of .subckt adc_analog, or all of them where the netlist holds no .subckt. Also its ports."""
    lines = statements(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        return lines, None
    body, ports, inside = [], None, False
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == CELL:
            if ports is not None:
                raise CouplingError(f"{CELL} is defined twice")
            ports, inside = [token.lower() for token in tokens[2:] if "=" not in token], True
        elif keyword == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if ports is None:
        raise CouplingError(f"the netlist defines no .subckt {CELL}")
    return body, ports


def read(text):
    """Capacitance between each pair of nets in F, the nets that any element touches, the MIM units on top, the ports."""
    lines, ports = cell_lines(text)
    couplings = defaultdict(float)
    nets = set()
    units = 0.0
    for line in lines:
        tokens = line.split()
        kind = tokens[0][0].lower()
        if kind == ".":
            continue
        if kind == "c":
            if len(tokens) != 4:
                raise CouplingError(f"cannot read the capacitor {line}")
            first, second = net(tokens[1]), net(tokens[2])
            value = number(tokens[3])
            nets.update((first, second))
            if first != second:
                couplings[frozenset((first, second))] += value
            continue

        # DEVICES
        # The nodes are the tokens before the model or value, which is the last one without an =.
        plain = [token for token in tokens[1:] if "=" not in token]
        if len(plain) < 2:
            raise CouplingError(f"cannot read the device {line}")
        nodes = [net(token) for token in plain[:-1]]
        nets.update(nodes)
        if MIM.fullmatch(plain[-1]) and len(nodes) == 2 and "top" in nodes and set(nodes) & BOTTOMS:
            sizes = {key.lower(): number(value) for key, value in
                     (token.split("=", 1) for token in tokens[1:] if "=" in token)}
            if "w" not in sizes or "l" not in sizes:
                raise CouplingError(f"a MIM unit without w and l: {line}")
            count = sizes.get("m", 1.0) * sizes.get("mult", 1.0)
            units += MIM_DENSITY * (sizes["w"] + MIM_GROWTH_UM) * (sizes["l"] + MIM_GROWTH_UM) * count
    return couplings, nets, units, ports


def between(couplings, first, second):
    return couplings.get(frozenset((first, second)), 0.0)


def on(couplings, name, leaving):
    """Capacitance from one net to every net outside leaving."""
    return sum(value for pair, value in couplings.items() if name in pair and not (pair - {name}) & leaving)


def figures(text, vdd, vref):
    couplings, nets, units, ports = read(text)
    missing = [name for name in ("top", "ref") if name not in nets]
    if missing:
        raise CouplingError(f"the netlist has no net {' or '.join(missing)}")
    if ports is not None:
        unlisted = [name for name in DIGITAL if name not in ports]
        if unlisted:
            raise CouplingError(f"the ports of {CELL} lack {', '.join(unlisted)}")
    absent = [name for name in DIGITAL if name not in nets]
    if absent:
        raise CouplingError(f"no element touches {', '.join(absent)}")

    # BOTTOM PLATES AND TOTALS
    # A step is carried by the MIM units and the wiring from top to bot0..bot8. Coupling to a net that swings vdd moves
    # top by dC * vdd / C_top and one top-plate LSB is vref / 256 * C_bits / C_top, so C_top cancels.
    bits = units + sum(between(couplings, "top", bottom) for bottom in BOTTOMS)
    if bits <= 0:
        raise CouplingError("no bottom-plate capacitance on top")
    result = {"vdd_v": vdd, "vref_v": vref, "c_bits_ff": bits * 1e15,
              "c_top_ff": on(couplings, "top", BOTTOMS) * 1e15,
              "c_ref_ff": on(couplings, "ref", {"vss"}) * 1e15,
              "c_top_vss_ff": between(couplings, "top", "vss") * 1e15,
              "c_ref_vss_ff": between(couplings, "ref", "vss") * 1e15,
              "c_top_ref_ff": between(couplings, "top", "ref") * 1e15}

    # DIGITAL NETS
    largest, worst = -1.0, None
    for name in DIGITAL:
        to_top, to_ref = between(couplings, name, "top"), between(couplings, name, "ref")
        result[f"c_{name}_top_ff"] = to_top * 1e15
        result[f"c_{name}_ref_ff"] = to_ref * 1e15
        result[f"c_{name}_diff_ff"] = (to_top - to_ref) * 1e15
        if abs(to_top - to_ref) > largest:
            largest, worst = abs(to_top - to_ref), name
    result["coupling_max_diff_ff"] = largest * 1e15
    result["coupling_max_lsb"] = largest * vdd * 256 / (vref * bits)
    return result, worst


def setting(name, default):
    value = os.environ.get(name)
    if not value:
        return default
    try:
        return float(value)
    except ValueError:
        raise CouplingError(f"{name} is {value}, not a number")


def main():
    parser = argparse.ArgumentParser(description=f"coupling of the digital nets to top and ref in an extracted {CELL}")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    arguments = parser.parse_args()
    if not arguments.netlist:
        raise CouplingError("give a netlist or set SIGNOFF_NETLIST")
    path = Path(arguments.netlist)
    if not path.is_file():
        raise CouplingError(f"no {path}")
    result, worst = figures(path.read_text(errors="replace"), setting("SIGNOFF_VDD", 1.2), setting("SIGNOFF_VREF", 0.25))
    print(f"coupling from {path}: wiring capacitance only, c_bits_ff with MIM units at the typical density")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"largest difference on {worst}")


if __name__ == "__main__":
    try:
        main()
    except CouplingError as error:
        sys.exit(f"coupling: {error}")
