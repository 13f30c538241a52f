#!/usr/bin/env python3
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BITS = 8
MIN_HITS = 64


class RecordError(Exception):
    pass


@dataclass
class Linearity:
    hits: np.ndarray  # hits of every code, 0 to 2**bits - 1
    dnl: np.ndarray  # LSB by code, NaN at the two end codes
    inl: np.ndarray  # LSB by transition k (from code k-1 into k), NaN at k = 0
    dnl_lsb: float
    dnl_code: int
    inl_lsb: float
    inl_code: int
    hits_min: int


# RECORD CHECKS
def check_codes(codes, bits=BITS):
    """The record as an array, if it is a non-empty list of integer codes within range."""
    codes = np.asarray(codes)
    top = 2**bits - 1
    if codes.ndim != 1:
        raise RecordError(f"record must be one code a conversion, not an array of shape {codes.shape}")
    if codes.size == 0:
        raise RecordError("record is empty")
    if codes.dtype.kind not in "iu":
        raise RecordError(f"codes must be integers, not {codes.dtype}")
    outside = codes[(codes < 0) | (codes > top)]
    if outside.size:
        raise RecordError(f"{outside.size} codes lie outside 0 to {top}, the first is {outside[0]}")
    return codes


def histogram(codes, bits=BITS, min_hits=MIN_HITS):
    codes = check_codes(codes, bits)
    top = 2**bits - 1

    hits = np.bincount(codes.astype(np.int64), minlength=top + 1)
    missing_ends = [str(code) for code in (0, top) if hits[code] == 0]
    if missing_ends:
        raise RecordError(
            f"record is truncated, the ramp never reaches code {' or '.join(missing_ends)}, "
            "so the outer code widths are unknown"
        )
    average = hits[1:top].mean()
    if average < min_hits:
        raise RecordError(f"{average:.1f} hits a code on average, fewer than the {min_hits} needed")
    return hits


# CODE DENSITY
def code_density(codes, bits=BITS, min_hits=MIN_HITS):
    """DNL and INL in LSB of a ramp that overranges both end codes, with the end-point line through the first and last transitions."""
    hits = histogram(codes, bits, min_hits)
    top = 2**bits - 1
    inner = hits[1:top]

    dnl = np.full(top + 1, np.nan)
    dnl[1:top] = inner / inner.mean() - 1

    # Transition 1 and transition top are the end points, so INL is zero at both.
    inl = np.full(top + 1, np.nan)
    inl[1] = 0.0
    inl[2:] = np.cumsum(dnl[1:top])

    dnl_code = 1 + int(np.argmax(np.abs(dnl[1:top])))
    inl_code = 1 + int(np.argmax(np.abs(inl[1:])))
    return Linearity(
        hits=hits,
        dnl=dnl,
        inl=inl,
        dnl_lsb=float(abs(dnl[dnl_code])),
        dnl_code=dnl_code,
        inl_lsb=float(abs(inl[inl_code])),
        inl_code=inl_code,
        hits_min=int(inner.min()),
    )


# STATIC ERRORS
def missing_codes(hits, bits=BITS):
    """Codes that the record never reached."""
    return int(np.count_nonzero(np.asarray(hits)[: 2**bits] == 0))


def end_errors(hits, start_lsb, step_lsb, bits=BITS):
    """Offset and full-scale error in LSB of a ramp from start_lsb in equal steps of step_lsb.

    Transition k lies after the record's inputs below it, sum(hits[:k]) of them, against its ideal place at k LSB."""
    if not step_lsb > 0:
        raise RecordError(f"ramp step of {step_lsb} LSB, it must be positive")
    top = 2**bits - 1
    below = np.cumsum(np.asarray(hits))
    first = start_lsb + step_lsb * below[0]
    last = start_lsb + step_lsb * below[top - 1]
    return float(first - 1), float(last - top)


def dnl_bound(hits, sigmas=4.5, bits=BITS):
    """Largest |DNL| an ideal quantizer reads from these hits: one hit of rounding plus `sigmas` of counting noise (0 for a noiseless ramp)."""
    top = 2**bits - 1
    average = np.asarray(hits)[1:top].mean()
    return float((1 + sigmas * np.sqrt(average)) / average)


# FILE INPUT
def read_record(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot read ({error})") from None

    codes = []
    for number, line in enumerate(text.splitlines(), start=1):
        word = line.strip()
        if not word:
            continue
        try:
            codes.append(int(word, 10))
        except ValueError:
            raise RecordError(f"{path}:{number}: {word[:40]!r} is not an integer code") from None
    return np.array(codes, dtype=np.int64)


def main(argv=None):
    parser = argparse.ArgumentParser(description="DNL and INL of an 8-bit ADC from a code-density ramp record.")
    parser.add_argument("record", help="output codes, one integer a line")
    parser.add_argument("--min-hits", type=int, default=MIN_HITS, help="least average hits a code (default %(default)s)")
    parser.add_argument("--ramp", type=float, nargs=2, metavar=("START", "STEP"),
                        help="the ramp's start and step in LSB, for the offset and full-scale errors")
    args = parser.parse_args(argv)

    try:
        result = code_density(read_record(args.record), min_hits=args.min_hits)
        if args.ramp:
            offset_error, full_scale_error = end_errors(result.hits, *args.ramp)
    except RecordError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    print(f"dnl_lsb = {result.dnl_lsb:.4f}")
    print(f"inl_lsb = {result.inl_lsb:.4f}")
    print(f"dnl_code = {result.dnl_code}")
    print(f"inl_code = {result.inl_code}")
    print(f"hits_min = {result.hits_min}")
    print(f"missing_codes = {missing_codes(result.hits)}")
    if args.ramp:
        print(f"offset_error_lsb = {offset_error:.4f}")
        print(f"full_scale_error_lsb = {full_scale_error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
