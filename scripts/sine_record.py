#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from spectrum import RecordError, figures, sinad

FIGURE = re.compile(r"^\s*(?:\w+\.)?(part|samples|cycles)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"^sample_(\d+)\s*=\s*(-?\d+)\s*$")


# RUN FOLDERS
def read_part(log):
    """The part's settings and its codes by sample index, from one run's log."""
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise RecordError(f"{log}: cannot read ({error})") from None

    settings, codes = {}, {}
    for line in text.splitlines():
        figure = FIGURE.match(line)
        if figure:
            settings[figure[1]] = float(figure[2])
            continue
        sample = SAMPLE.match(line)
        if sample:
            index = int(sample[1])
            if index in codes:
                raise RecordError(f"{log}: sample {index} printed twice")
            codes[index] = int(sample[2])
    missing = [name for name in ("part", "samples", "cycles") if name not in settings]
    if missing:
        raise RecordError(f"{log}: no {', '.join(missing)} printed")
    return settings, codes


def gather(folder):
    """The whole record in sampling order, with its cycles. Every part must print its own codes and no others."""
    logs = sorted(Path(folder).glob("*/run.log"))
    if not logs:
        raise RecordError(f"{folder}: no run.log in any run folder")

    record, shape, problems = {}, None, []
    for log in logs:
        settings, codes = read_part(log)
        these = (int(settings["samples"]), int(settings["cycles"]))
        if shape is None:
            shape = these
        elif these != shape:
            raise RecordError(f"{log}: {these[0]} samples and {these[1]} cycles, against {shape[0]} and {shape[1]}")
        if not codes:
            problems.append(f"{log.parent.name} printed no codes")
        for index, code in codes.items():
            if index in record:
                raise RecordError(f"{log}: sample {index} printed by another part too")
            record[index] = code

    samples, cycles = shape
    absent = [index for index in range(samples) if index not in record]
    if absent:
        problems.append(f"{len(absent)} of {samples} samples missing, the first is {absent[0]}")
    extra = [index for index in record if not 0 <= index < samples]
    if extra:
        problems.append(f"sample {extra[0]} lies outside the record of {samples}")
    if problems:
        raise RecordError("; ".join(problems))
    return np.array([record[index] for index in range(samples)], dtype=np.int64), cycles


def main(argv=None):
    parser = argparse.ArgumentParser(description="ENOB of a sine record converted in parts, one run folder a part.")
    parser.add_argument("folder", help="the bench's folder of runs, each holding run.log")
    args = parser.parse_args(argv)

    try:
        codes, cycles = gather(args.folder)
        result = sinad(codes, cycles, samples=codes.size)
    except RecordError as error:
        print(f"sine_record: {error}", file=sys.stderr)
        return 1

    for start in range(0, codes.size, 16):
        print(f"codes {start:3d} to {start + 15:3d}: {' '.join(f'{code:3d}' for code in codes[start:start + 16])}")
    print(f"samples = {codes.size}")
    print(f"cycles = {cycles}")
    print(figures(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
