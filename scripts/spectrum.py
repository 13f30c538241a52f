#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from linearity import RecordError, check_codes, read_record

BITS = 8
MIN_SAMPLES = 64
LEAKAGE_RATIO = 100.0


@dataclass
class Spectrum:
    sinad_db: float
    enob: float
    signal_dbfs: float  # against a sine from code 0 to code 2**bits
    spur_bin: int  # largest bin besides DC and the tone
    spur_dbc: float


# RECORD CHECKS
def check_record(codes, cycles, samples, bits):
    codes = check_codes(codes, bits)
    if samples is not None and codes.size != samples:
        raise RecordError(f"record holds {codes.size} codes, not the {samples} expected")
    if codes.size < MIN_SAMPLES:
        raise RecordError(f"record holds {codes.size} codes, fewer than the {MIN_SAMPLES} needed")
    if not 0 < cycles < codes.size / 2 or math.gcd(cycles, codes.size) != 1:
        raise RecordError(f"{cycles} cycles in {codes.size} samples is not coherent, the two must be coprime")
    return codes.astype(np.float64)


# SINAD AND ENOB
def sinad(codes, cycles, samples=None, bits=BITS):
    """SINAD and ENOB of a coherent sine record, with every bin but DC and the tone counted as noise and distortion."""
    record = check_record(codes, cycles, samples, bits)
    count = record.size

    # One-sided power, so the tone is one bin and the bins sum to the record's variance.
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2 / count**2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2

    tone = power[cycles]
    others = power.copy()
    others[[0, cycles]] = 0
    noise = others.sum()
    if tone == 0:
        raise RecordError(f"record holds nothing in bin {cycles}")
    if noise == 0:
        raise RecordError("record holds no noise at all, so it cannot be a quantised sine")

    # A tone off its bin spreads into the bins beside it, well above the floor elsewhere.
    beside = others[[cycles - 1, cycles + 1]].mean()
    rest = np.delete(others, [0, cycles - 1, cycles, cycles + 1])
    floor = np.median(rest) or rest.mean()
    if beside > 0 and (floor == 0 or beside > LEAKAGE_RATIO * floor):
        raise RecordError(f"the bins beside the tone hold {beside / max(floor, 1e-300):.3g} times the median floor, "
                          "so the record is not coherent")

    sinad_db = 10 * math.log10(tone / noise)
    spur_bin = int(np.argmax(others))
    return Spectrum(
        sinad_db=sinad_db,
        enob=(sinad_db - 1.76) / 6.02,
        signal_dbfs=10 * math.log10(tone / (2**bits) ** 2 * 8),
        spur_bin=spur_bin,
        spur_dbc=10 * math.log10(others[spur_bin] / tone) if others[spur_bin] > 0 else -math.inf,
    )


def sine_levels(samples, cycles, centre, amplitude):
    """The coherent sine at the record's sampling instants."""
    return centre + amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)


# OUTPUT
def figures(result):
    """The record's figures as name = value lines."""
    return "\n".join([f"sinad_db = {result.sinad_db:.3f}", f"enob = {result.enob:.3f}",
                      f"signal_dbfs = {result.signal_dbfs:.3f}", f"spur_bin = {result.spur_bin}",
                      f"spur_dbc = {result.spur_dbc:.2f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="SINAD and ENOB of an 8-bit ADC from a coherent sine record.")
    parser.add_argument("record", help="output codes in sampling order, one integer a line")
    parser.add_argument("--cycles", type=int, required=True, help="whole cycles of the sine in the record")
    parser.add_argument("--samples", type=int, required=True, help="codes the record must hold")
    args = parser.parse_args(argv)

    try:
        result = sinad(read_record(args.record), args.cycles, args.samples)
    except RecordError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    print(figures(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
