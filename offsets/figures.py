#!/usr/bin/env python3
"""Solver-integrity figures of the offsets run, from strobes.dat in the run folder."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import strobes  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    record = strobes.supply_up(strobes.read_record(os.path.join(folder, "strobes.dat")))
    found, rise_times = strobes.find_strobes(record)
    decisions, flipped = strobes.decide(record, found, rise_times)
    conversions = strobes.find_conversions(record, found)

    # one conversion at a constant input, so the gain fit of the conversion benches has nothing to fit
    print(f"flips = {int(np.count_nonzero(flipped))}")
    print(f"slips = {int(strobes.series_slips(record, found, conversions))}")
    print(f"undecided = {int(np.count_nonzero(decisions == 0))}")
    print(f"cm_start_mv = {strobes.common_mode_start_mv(record, found, conversions):.4f}")
    print(f"strobes_run = {len(conversions[0])}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as problem:
        print(f"offset figures: {problem}", file=sys.stderr)
        sys.exit(1)
