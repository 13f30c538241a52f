import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CORNER_PARAMETERS = ("vdd", "vref")
ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                   r"undefined parameter|unable to open|is not a valid|too (few|many) parameters", re.I)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+\S+|\.?meas\w*\s+\w+\s+\S+.*failed!)", re.I)
VALUE = re.compile(r"^\s*(?:[a-z]+\d+\.)?([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class CharacterisationError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise CharacterisationError(f"{name} is not set: run this through a signoff command bench")
    return value


# DECKS
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)
LEAVES = ("capdac", "bpswitch", "tpswitch", "comparator", "bias")


def subcircuits(text):
    return {name.lower() for name in SUBCIRCUIT.findall(text)}


def included(target, supplied):
    """Whether a deck's include of target is read into a characterisation deck.

    supplied names the subcircuits of the netlist that the deck runs on. ngspice keeps the first definition of a
    subcircuit and only warns, and the deck comes first, so a file is left out where that netlist defines every
    subcircuit the file does. A file that would redefine only some of them stops the characterisation."""
    if not target.is_file():
        hint = ": run make netlists" if "build/xschem" in str(target) else ""
        raise CharacterisationError(f"a deck includes {target}, which is missing{hint}")
    defined = subcircuits(target.read_text())
    if defined and defined <= supplied:
        return False
    if defined & supplied:
        raise CharacterisationError(f"{target} defines {', '.join(sorted(defined & supplied))} as the netlist does, "
                                    f"and {', '.join(sorted(defined - supplied))} as well")
    return True


def deck_body(path, folder, top=True, text=None, netlist=None):
    """The deck with the project's files read in, less its title, .end and the subcircuits that the netlist holds.

    text stands in for the file's own text, with includes still found beside path. netlist is the run's own
    ($SIGNOFF_NETLIST) unless given."""
    netlist = Path(netlist or environment("SIGNOFF_NETLIST"))
    if not netlist.is_file():
        raise CharacterisationError(f"no netlist {netlist}")
    return inline(path, folder, subcircuits(netlist.read_text()), top, text)


def inline(path, folder, supplied, top=True, text=None):
    lines = (path.read_text() if text is None else text).split("\n")[1 if top else 0:]
    body = []
    for line in lines:
        include = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if include:
            target = (path.parent / include[1].strip("\"'")).resolve()
            if included(target, supplied):
                body.append(inline(target, folder, supplied, top=False))
            continue
        # The header sets vdd and vref for the corner. A parameter defined twice can lose its last value in ngspice,
        # so the deck's own defaults for them are dropped.
        if re.match(r"\s*\.param\s", line, re.I):
            for name in CORNER_PARAMETERS:
                line = re.sub(rf"\s{name}\s*=\s*\S+", "", line)
            if not line.split()[1:]:
                continue
        elif re.match(r"\s*\.end\s*$", line, re.I):
            continue
        body.append(cosim_links(line, folder))
    return "\n".join(body)


def cosim_links(line, folder):
    """ngspice lowers the case of a path in sim_args, so each logic image is linked into the run folder."""
    def link(match):
        target = ROOT / match[1]
        if not target.is_file():
            raise CharacterisationError(f"no {target}: run make logic")
        folder.mkdir(parents=True, exist_ok=True)
        place = folder / target.name.lower()
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f'"./{place.name}"'
    return re.sub(r'"\$ROOT/([^"]+)"', link, line)


def simulate(name, deck, folder, netlist=None):
    """Run one deck at the corner and return its printed figures. Any error stops the characterisation."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = netlist or environment("SIGNOFF_NETLIST")
    text = "\n".join([f"lastbit model characterisation: {name}", deck,
                      f".include {environment('SIGNOFF_HEADER')}", f".include {netlist}", ".end", ""])
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    printed = log.read_text(errors="replace")
    errors = [line.strip() for line in printed.split("\n") if ERROR.search(line) or FAILED_MEASURE.match(line)]
    if done.returncode != 0 or errors:
        raise CharacterisationError(f"{name}: ngspice failed ({errors[0] if errors else f'exit {done.returncode}'}), see {log}")
    figures = {}
    for line in printed.split("\n"):
        match = VALUE.match(line)
        if match:
            try:
                figures[match[1].lower()] = float(match[2])
            except ValueError:
                pass
    return figures


def need(figures, bench, *names):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise CharacterisationError(f"{bench} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


# BLOCKS
def weights(folder):
    """Bit weights in fF and the top plate's parasitic capacitance, through adc_analog."""
    figures = simulate("weights", deck_body(BENCHES / "weights.sp", folder), folder)
    units = need(figures, "weights", *(f"w{bit}" for bit in range(9)))
    c_bits, c_parasitic, ratio = need(figures, "weights", "c_bits_ff", "c_parasitic_ff", "top_ratio")
    return {**{f"weight_ff_{bit}": c_bits * unit / 256 for bit, unit in enumerate(units)},
            "c_parasitic_ff": c_parasitic}, ratio


def offset(folder):
    """The comparator's trip point, top - ref, from its own binary search."""
    figures = simulate("comp_offset", deck_body(BENCHES / "comp_offset.sp", folder), folder)
    (offset_mv,) = need(figures, "comp_offset", "offset_mv")
    return offset_mv * 1e-3


def droop(folder, vref):
    """Rate of a droop in proportion to top - ref, fitted through zero to the two signed drifts."""
    figures = simulate("droop", deck_body(BENCHES / "droop.sp", folder), folder)
    drifts_lsb = need(figures, "droop", "drift_low_lsb", "drift_high_lsb")
    held_mv = need(figures, "droop", "held_low_mv", "held_high_mv")
    ratio, hold_us = need(figures, "droop", "top_ratio", "hold_us")
    if hold_us <= 0:
        raise CharacterisationError(f"droop printed a hold of {hold_us} us")
    lsb = ratio * vref / 256
    drifts = [drift * lsb for drift in drifts_lsb]
    held = [level * 1e-3 for level in held_mv]
    rate = -sum(d * h for d, h in zip(drifts, held)) / (sum(h * h for h in held) * hold_us * 1e-6)
    return rate, drifts_lsb


NOISE_SOURCE = "comp_noise is a .noise estimate on the schematic core (spice/adc_analog.spice, leaves from build/xschem)"


def schematic_core(folder):
    """spice/adc_analog.spice with the five schematic leaves, the netlist of the noise estimate.

    The noise terms name the pair's and tail's own devices and probe the comparator's inner nets, which neither an
    extracted comparator nor a flat extracted core keeps. Wiring adds no noise, so the estimate is taken on the
    schematic whatever signoff supplies."""
    parts = [ROOT / "spice" / "adc_analog.spice"] + [ROOT / "build" / "xschem" / f"{leaf}.spice" for leaf in LEAVES]
    missing = [str(part) for part in parts if not part.is_file()]
    if missing:
        raise CharacterisationError(f"no {', '.join(missing)} for the noise estimate: run make netlists")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "schematic_core.spice"
    path.write_text("\n".join(part.read_text() for part in parts))
    return path


def noise(folder):
    """The comparator's input noise over its integration time, a .noise estimate on the schematic core."""
    netlist = schematic_core(folder)
    deck = deck_body(BENCHES / "comp_noise.sp", folder, netlist=netlist)
    figures = simulate("comp_noise", deck, folder, netlist)
    (noise_uv,) = need(figures, "comp_noise", "noise_uv")
    return noise_uv * 1e-6


# ALL OF THEM
def characterise(folder):
    folder = Path(folder)
    vref = float(environment("SIGNOFF_VREF"))
    parameters, ratio = weights(folder / "weights")
    parameters["offset_v"] = offset(folder / "comp_offset")
    parameters["droop_rate"], drifts = droop(folder / "droop", vref)
    parameters["noise_v"] = noise(folder / "comp_noise")
    parameters["temp_c"] = float(environment("SIGNOFF_TEMP"))
    parameters["seed"] = int(os.environ.get("SIGNOFF_SEED") or 1)
    path = folder / "model.params"
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))
    summary = {"model_top_ratio": ratio, "model_offset_mv": parameters["offset_v"] * 1e3,
               "model_droop_rate": parameters["droop_rate"], "model_drift_low_lsb": drifts[0],
               "model_drift_high_lsb": drifts[1], "model_noise_estimate_uv": parameters["noise_v"] * 1e6}
    return path, summary


def report(summary):
    for name, value in summary.items():
        print(f"{name} = {value:.6g}")
    print(NOISE_SOURCE)


if __name__ == "__main__":
    try:
        path, summary = characterise(Path(environment("SIGNOFF_DIR")) / "characterisation")
    except CharacterisationError as error:
        sys.exit(f"characterisation: {error}")
    report(summary)
    print(f"parameters in {path}")
