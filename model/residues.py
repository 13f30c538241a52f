import math
from pathlib import Path

# top - ref is read this long before each strobe crosses half the supply, where the trial has settled and no kickback
# of the new decision has started
LEAD_S = 2e-6
COLUMNS = ("residue_diff", "residue_strobe", "residue_vdd")


class ResidueError(RuntimeError):
    pass


def read_wave(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise ResidueError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise ResidueError(f"{path} holds no waveform")
    names = lines[0]
    missing = [name for name in ("time", *COLUMNS) if name not in names]
    if missing:
        raise ResidueError(f"{path} lacks {', '.join(missing)}")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ResidueError(f"{path}:{number}: {len(fields)} fields for {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ResidueError(f"{path}:{number}: unreadable line") from None
        if not all(math.isfinite(value) for value in values):
            raise ResidueError(f"{path}:{number}: value not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise ResidueError(f"{path}: time does not rise")
    return columns


def interpolate(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise ResidueError(f"{at:.6g} s lies outside the waveform")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    share = (at - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def strobe_residues(path, lead=LEAD_S):
    """top - ref in volts, read lead seconds before every rising strobe, in order."""
    wave = read_wave(path)
    time, diff, strobe, vdd = (wave[name] for name in ("time", *COLUMNS))
    residues = []
    for index in range(1, len(time)):
        before = strobe[index - 1] - vdd[index - 1] / 2
        after = strobe[index] - vdd[index] / 2
        if before < 0 <= after:
            crossing = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
            residues.append(interpolate(time, diff, crossing - lead))
    if not residues:
        raise ResidueError(f"{path}: strobe never rises")
    return residues


def largest_difference(transistors, model, lsb, within=None, only=None):
    """Largest |transistors - model| in units of lsb, with the strobe where it falls.

    With within, only strobes where the transistors' own level lies within that many lsb of zero count, and with
    only, only the strobes it lists."""
    if len(transistors) != len(model) or not transistors:
        raise ResidueError(f"{len(transistors)} residues from the transistors against {len(model)} from the model")
    if not lsb > 0:
        raise ResidueError(f"top-plate LSB of {lsb} V")
    strobes = [index for index, level in enumerate(transistors) if within is None or abs(level) <= within * lsb]
    if only is not None:
        chosen = set(only)
        strobes = [index for index in strobes if index in chosen]
    if not strobes:
        raise ResidueError(f"no strobe within {within} LSB")
    worst = max(strobes, key=lambda index: abs(transistors[index] - model[index]))
    return abs(transistors[worst] - model[worst]) / lsb, worst


def same_trials(codes, others, strobes=8):
    """Strobes, counted over all conversions, whose trial pattern is the same in both lists of codes.

    The pattern at strobe k holds the k decisions before it, which are the top k bits of the code."""
    if len(codes) != len(others):
        raise ResidueError(f"{len(codes)} codes against {len(others)}")
    return [conversion * strobes + strobe for conversion, (code, other) in enumerate(zip(codes, others))
            for strobe in range(strobes) if code >> (strobes - strobe) == other >> (strobes - strobe)]


def slope(inputs, levels):
    """Least-squares slope of levels against inputs."""
    if len(inputs) != len(levels) or len(inputs) < 2:
        raise ResidueError(f"{len(levels)} levels for {len(inputs)} inputs")
    mean_in = sum(inputs) / len(inputs)
    mean_out = sum(levels) / len(levels)
    spread = sum((x - mean_in) ** 2 for x in inputs)
    if spread == 0:
        raise ResidueError("every input is the same")
    return sum((x - mean_in) * (y - mean_out) for x, y in zip(inputs, levels)) / spread


def trip_bracket(residues, codes, strobes=8):
    """Bounds on the comparator's trip point from the conversions' own decisions.

    Strobe k of a conversion decides bit 7 - k of its code. comp = 1 (bit kept) puts the trip point above that
    strobe's top - ref, and comp = 0 below or at it."""
    if len(residues) != strobes * len(codes) or not codes:
        raise ResidueError(f"{len(residues)} residues for {len(codes)} codes")
    above, below = [], []
    for conversion, code in enumerate(codes):
        if not 0 <= code < 1 << strobes:
            raise ResidueError(f"code {code} out of range")
        for strobe in range(strobes):
            level = residues[conversion * strobes + strobe]
            (above if code >> (strobes - 1 - strobe) & 1 else below).append(level)
    low = max(above) if above else -math.inf
    high = min(below) if below else math.inf
    if low > high:
        raise ResidueError(f"no single trip point: kept at {low:.6g} V, cleared at {high:.6g} V")
    return low, high
