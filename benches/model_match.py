import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from characterise import BENCHES, CharacterisationError, characterise, deck_body, environment, need, report, simulate  # noqa: E402
from convert import STROBES, ConversionError, convert  # noqa: E402
from residues import ResidueError, largest_difference, same_trials, slope, strobe_residues, trip_bracket  # noqa: E402

# INPUTS IN LSB
# The code centres, then a quarter LSB either side of the three major carries, where a weight error of under half an
# LSB shows in the residues before it moves a code.
CENTRES = [16.5, 50.5, 85.5, 127.5, 128.5, 171.5, 205.5, 240.5]
CARRIES = [63.75, 64.25, 127.75, 128.25, 191.75, 192.25]
LEVELS = CENTRES + CARRIES

# Residues are compared where the transistors' own top - ref lies within this many top-plate LSB of ref. A weight,
# charge or droop error shows there in full, while the pair's input capacitance, which the model holds constant,
# scales the large early residues by up to 0.6 % and can change no decision.
NEAR_LSB = 8
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class DeckError(RuntimeError):
    pass


def seconds(token):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([fpnumk]?)s?", token.strip().lower())
    if not match:
        raise DeckError(f"cannot read the time {token}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


# TRANSISTOR DECK
def conversion_deck(text, levels):
    """adc_dc's deck with its input staircase carried on over levels (in LSB), read by its own code loop.

    Sources, clock, reset, loads, options and time step stay adc_dc's own. Only the input, the run's length and
    the end of the .control block change, and the block ends by writing top - ref and strobe for the residues."""
    source = re.findall(r"^vinsrc\b.*(?:\n\+.*)*", text, re.M | re.I)
    if len(source) != 1:
        raise DeckError("adc_dc has no single vinsrc source")
    points = re.search(r"pwl\s*\((.*)\)", source[0].replace("\n+", " "), re.I | re.S)
    tokens = re.findall(r"\{[^}]*\}|[^\s{}]+", points[1]) if points else []
    if len(tokens) < 8 or len(tokens) % 2:
        raise DeckError("adc_dc's vinsrc is no pwl staircase")
    times = [seconds(token) for token in tokens[0::2]]
    first, edge, period = times[1], times[2] - times[1], times[3] - times[1]
    if times[0] != 0 or edge <= 0 or period <= edge:
        raise DeckError("adc_dc's vinsrc steps are not evenly spaced")
    held = (len(times) + 1) // 2

    element = re.match(r"(.*?)pwl\s*\(", source[0], re.I | re.S)[1]
    lines = [f"{element}pwl(0 {{{levels[0]}*vref/256}}"]
    for index in range(1, len(levels)):
        start = first + (index - 1) * period
        lines.append(f"+ {start:.9g} {{{levels[index - 1]}*vref/256}} {start + edge:.9g} {{{levels[index]}*vref/256}}")
    text = text.replace(source[0], "\n".join(lines) + ")")

    head, control = re.split(r"^\.control\s*$", text, maxsplit=1, flags=re.M | re.I)
    kept = []
    for line in control.split("\n"):
        run = re.match(r"\s*tran\s+(\S+)\s+(\S+)(.*)$", line, re.I)
        if run:
            stop = seconds(run[2]) + (len(levels) - held) * period
            kept.append("save v(vdd) v(xdut.strobe) v(xdut.xana.top) v(xdut.xana.ref)")
            line = f"tran {run[1]} {stop:.9g}{run[3]}"
        if re.match(r"\s*let\s+expected\b", line, re.I):
            continue
        if re.match(r"\s*\.include\s+codes\.inc\s*$", line, re.I):
            kept.append(f"let expected = vector({len(levels)})")
            kept.extend(f"let expected[{index}] = {int(level)}" for index, level in enumerate(levels))
            kept.append(line)
            break
        kept.append(line)
    else:
        raise DeckError("adc_dc's .control reads no codes through codes.inc")
    if not any(re.match(r"\s*tran\s", line, re.I) for line in kept):
        raise DeckError("adc_dc's .control runs no tran before its codes")

    tail = ["let readycount = mean(readyok) * length(readyok)",
            "print readycount",
            "let residue_diff = v(xdut.xana.top) - v(xdut.xana.ref)",
            "let residue_strobe = v(xdut.strobe)",
            "let residue_vdd = v(vdd)",
            "set wr_singlescale",
            "set wr_vecnames",
            "wrdata residues_wave.txt residue_diff residue_strobe residue_vdd",
            ".endc", "", ".end", ""]
    return head + ".control" + "\n".join(kept) + "\n" + "\n".join(tail)


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vref = float(environment("SIGNOFF_VREF"))
    parameters, summary = characterise(folder / "characterisation")
    inputs = [vref / 256 * level for level in LEVELS]

    # MODEL
    # Codes as the model converts, then its residues with noise and kT/C off.
    model = convert(parameters, inputs, vref, folder / "model")
    quiet, model_residues = convert(parameters, inputs, vref, folder / "model_noiseless", residues=True)

    # TRANSISTORS
    path = BENCHES / "adc_dc.sp"
    deck = deck_body(path, folder / "transistors", text=conversion_deck(path.read_text(), LEVELS))
    figures = simulate("conversions", deck, folder / "transistors")
    (ready,) = need(figures, "conversions", "readycount")
    if ready != len(LEVELS):
        raise DeckError(f"ready came {ready:g} times in {len(LEVELS)} conversions")
    transistors = [round(value) for value in need(figures, "conversions", *(f"code_{i}" for i in range(len(LEVELS))))]
    transistor_residues = strobe_residues(folder / "transistors/residues_wave.txt")
    if len(transistor_residues) != STROBES * len(LEVELS):
        raise ResidueError(f"{len(transistor_residues)} strobes in {len(LEVELS)} conversions")

    # COMPARISON
    # The first trial's residue falls by top_ratio for every volt of input. The transistors' own slope sets the
    # top-plate LSB, so a slip in the model's scale cannot hide by rescaling its own unit.
    ratio = -slope(inputs, transistor_residues[0::STROBES])
    lsb = ratio * vref / 256
    # The model then replays the transistors' decisions, so both sides try the same pattern at every strobe. A
    # decision that falls the other way within a few microvolts of the trip point would otherwise part the two by
    # whole LSB on every later strobe of that conversion, which the code comparison already judges.
    _, replayed_residues = convert(parameters, inputs, vref, folder / "model_replayed", residues=True,
                                   decisions=transistors)
    everywhere, _ = largest_difference(transistor_residues, replayed_residues, lsb)
    difference, worst = largest_difference(transistor_residues, replayed_residues, lsb, within=NEAR_LSB)
    conversion, strobe = divmod(worst, STROBES)

    # On its own decisions the model parts from the transistors at the first decision that differs. The strobes
    # before that show the array and charge alone, apart from the comparator's trip point.
    shared = same_trials(transistors, quiet)
    same, _ = largest_difference(transistor_residues, model_residues, lsb, within=NEAR_LSB, only=shared)

    report(summary)
    for level, from_model, from_quiet, from_transistors in zip(LEVELS, model, quiet, transistors):
        print(f"input {level} LSB: model {from_model} (noiseless {from_quiet}), transistors {from_transistors}")
    print(f"largest residue difference within {NEAR_LSB} LSB at input {LEVELS[conversion]} LSB, strobe {strobe + 1}: "
          f"transistors {transistor_residues[worst] * 1e3:.4f} mV, model {replayed_residues[worst] * 1e3:.4f} mV")
    try:
        low, high = trip_bracket(transistor_residues, transistors)
        print(f"trip point from the transistors' own decisions: above {low * 1e3:.4f} mV, at or below {high * 1e3:.4f} mV")
    except ResidueError as error:
        print(f"trip point from the transistors' own decisions: {error}")
    print(f"transistor_top_ratio = {ratio:.6g}")
    print(f"residue_diff_all_lsb = {everywhere:.6g}")
    print(f"residue_diff_lsb = {difference:.6g}")
    print(f"residue_diff_same_trials_lsb = {same:.6g}")
    differences = [abs(a - b) for a, b in zip(model, transistors)]
    print(f"code_diff_carries_lsb = {max(differences[len(CENTRES):])}")
    print(f"code_diff_lsb = {max(differences[:len(CENTRES)])}")

if __name__ == "__main__":
    try:
        main()
    except (CharacterisationError, ConversionError, DeckError, ResidueError) as error:
        sys.exit(f"model_match: {error}")
