#!/usr/bin/env python3
"""Figures of a whole-circuit conversion bench: the midscale error from the
DOUT codes in run.log and the strobe figures from strobes.dat."""
import os
import sys

import conversion_error
import strobes


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: conversion_figures.py BITS")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "run.log"), encoding="utf-8", errors="replace") as log:
        codes = conversion_error.read_codes(log.read())
    figures = conversion_error.report(codes, int(argv[1]))
    values = strobes.figures(os.path.join(folder, "strobes.dat"))

    # nothing is printed until every figure is known
    print(figures)
    print(strobes.report(values))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError) as problem:
        print(f"conversion_figures: {problem}", file=sys.stderr)
        sys.exit(1)
