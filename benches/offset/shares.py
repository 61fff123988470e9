#!/usr/bin/env python3
"""Code at 0 V from each block's offset on one sample: split.py's figures through the loop's shares."""
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_share  # noqa: E402

VREF = 0.8
WEIGHT_X = 2.513
ATTENUATION = 0.0838
CODES_PER_U = 32768 / 0.75


def shares(cycles):
    inputs = np.linspace(-8, 8, 4001) * loop_share.LSB12
    return {name: loop_share.shift(cycles, name, size, inputs)
            for name, size in (("ox", 0.01), ("ou", 0.01), ("oz", 0.02), ("x0", 0.01))}


def rows(results, share):
    """(block, offset where it enters in mV, where, code) for each block, against the nominal run."""
    nominal = results["integrator:none"]
    table = []
    for block, key in (("ota", "integrator:ota"), ("intcap", "integrator:intcap"), ("bias", "integrator:bias")):
        ox = (results[key]["ox_mv"] - nominal["ox_mv"]) / (1e3 * VREF)
        x0 = WEIGHT_X * (results[key]["x0_mv"] - nominal["x0_mv"]) / (1e3 * VREF)
        table.append((block, ox * VREF * 1e3, "integrator input",
                      CODES_PER_U * (share["ox"] * ox + share["x0"] * x0)))
    adder_nominal = results["adder:none"]
    for block in ("ncbuf", "adder", "comp", "clkgen"):
        value = results[f"adder:{block}"]
        gate = ((value["z4"] - adder_nominal["z4"]) - (value["z1"] - adder_nominal["z1"])) / 3
        table.append((f"{block} (adder node)", gate, "comparator gates, a cycle",
                      CODES_PER_U * share["ou"] * gate / (1e3 * ATTENUATION * VREF)))
    threshold = results["comparator:comp"]["threshold_mv"] - results["comparator:none"]["threshold_mv"]
    table.append(("comp (threshold)", threshold, "comparator gates",
                  CODES_PER_U * share["oz"] * threshold / (1e3 * ATTENUATION * VREF)))
    return table


def main(argv):
    for cycles in (32, 128):
        share = shares(cycles)
        for path in argv[1:]:
            results = {}
            for part in path.split(","):
                results.update(json.load(open(part)))
            table = rows(results, share)
            print(f"{cycles} cycles, {path}")
            for block, offset, where, code in table:
                print(f"  {block:22s} {offset:9.3f} mV  {where:28s} {code:8.1f} codes")
            print(f"  {'sum':22s} {'':9s}     {'':28s} {sum(row[3] for row in table):8.1f} codes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
