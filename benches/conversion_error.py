#!/usr/bin/env python3
"""Three-point midscale error of a conversion bench, from the 16-bit DOUT codes.

Reads dout_neg, dout_pos and dout_mid (at -90 %, +90 % and 0 of full scale)
from the bench's run.log and prints mid_err_lsb: the distance of the midscale
code from the line through the other two, in LSBs of the given resolution
measured on that line. Offset and gain error before trim follow from the same
codes: offset_codes is the code at 0 V, and gain_err_pct compares the span
from -90 % to +90 % with the ideal 0.9 * 2 * 32768 codes.
"""
import os
import re
import sys

POINT = 0.9
NAMES = ("dout_neg", "dout_pos", "dout_mid")
LINE = re.compile(r"^\s*(dout_neg|dout_pos|dout_mid)\s*=\s*(\S+)")


def read_codes(text):
    codes = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{name} is not a number: {value!r}") from None
        if number != round(number) or not -32768 <= number <= 32767:
            raise ValueError(f"{name} = {value} is not a 16-bit two's complement code")
        codes[name] = int(round(number))
    missing = [name for name in NAMES if name not in codes]
    if missing:
        raise ValueError("missing codes: " + ", ".join(missing))
    return codes


def midscale_error(codes, bits):
    if bits not in (8, 12):
        raise ValueError(f"resolution must be 8 or 12 bits, not {bits}")
    span = codes["dout_pos"] - codes["dout_neg"]
    if span <= 0:
        raise ValueError(f"codes do not rise with the input: {codes}")
    lsb = span / (POINT * 2 ** bits)
    line = (codes["dout_neg"] + codes["dout_pos"]) / 2
    return abs(codes["dout_mid"] - line) / lsb


def offset_and_gain(codes):
    span = codes["dout_pos"] - codes["dout_neg"]
    if span <= 0:
        raise ValueError(f"codes do not rise with the input: {codes}")
    ideal = POINT * 2 * 32768
    return codes["dout_mid"], 100 * (span / ideal - 1)


def report(codes, bits):
    error = midscale_error(codes, bits)
    offset, gain = offset_and_gain(codes)
    return "\n".join((f"mid_err_lsb = {error:.4f}", f"offset_codes = {offset}", f"gain_err_pct = {gain:.4f}"))


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: conversion_error.py BITS")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "run.log"), encoding="utf-8", errors="replace") as log:
        codes = read_codes(log.read())
    print(report(codes, int(argv[1])))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError) as problem:
        print(f"conversion_error: {problem}", file=sys.stderr)
        sys.exit(1)
