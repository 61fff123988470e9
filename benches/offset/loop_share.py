#!/usr/bin/env python3
"""Code shift per unit of each offset of the loop, from the ideal difference equations.

Offsets are in VREF, each where it enters: the integrator input (ox, as u does), the direct branch
of the adder (ou, in u only), the comparator threshold (oz, in the adder's terms), and a state
left on ci after the reset (x0, as the adder reads ab x). Each is averaged over inputs spread
across a few LSB12 around 0, since a single input reads the loop's quantization as well.
"""
import sys

import numpy as np

LSB12 = 1.5 / 4096


def convert(u, cycles, ox=0.0, ou=0.0, oz=0.0, x0=0.0):
    x, z, last, a1, a2 = x0, 0.0, 0.0, 0, 0
    for _ in range(cycles):
        z = x + u + ou - last + z
        v = 1.0 if z >= oz else -1.0
        x = x + u + ox - v
        last = v
        a1 += v
        a2 += a1
    return a2 / (cycles * (cycles + 1) / 2)


def shift(cycles, name, size, inputs):
    base = np.array([convert(u, cycles) for u in inputs])
    moved = np.array([convert(u, cycles, **{name: size}) for u in inputs])
    return float(np.mean(moved - base)) / size


def main():
    inputs = np.linspace(-8, 8, 4001) * LSB12
    for cycles in (128, 32):
        for name, size in (("ox", 0.01), ("ou", 0.01), ("oz", 0.02), ("x0", 0.01)):
            print(f"share_{name}_{cycles} = {shift(cycles, name, size, inputs):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
