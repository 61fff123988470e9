#!/usr/bin/env python3
"""Comparator strobes of a whole-circuit conversion bench.

Reads strobes.dat, written by ngspice's wrdata in the bench's run folder, and
prints the decisions that changed after they were first taken (flips), the
cycles in which the series switches did not hand over once (slips), the
strobes that never resolved, the output common mode at the start of each
conversion and the noise-coupling gain fitted to the comparator's input.
"""
import os
import sys
import warnings

import numpy as np

COLUMNS = ("pc", "oa", "ob", "v", "gp", "gn", "outp", "outn", "inp", "inn", "rst", "vcmo", "vdd", "sa", "sb")
LATCH_DELAY = 5e-9
STROBE_START = 0.1
MIN_CYCLES = 20


def column_name(name):
    # accept v(pc) as well as pc
    if name.lower().startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.lower()


def read_record(path):
    with open(path, encoding="utf-8", errors="replace") as record:
        names = [column_name(name) for name in record.readline().split()]
        if not names:
            raise ValueError(f"{path} is empty")
        if names[0] != "time":
            raise ValueError(f"first column of {path} is {names[0]!r}, not time")
        if len(set(names)) != len(names):
            raise ValueError(f"repeated column in {path}: {names}")
        missing = [name for name in COLUMNS if name not in names]
        if missing:
            raise ValueError(f"{path} has no column " + ", ".join(missing))
        try:
            # comments=None so that a stray '#' line fails instead of being skipped
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", UserWarning)
                data = np.loadtxt(record, dtype=float, comments=None, ndmin=2)
        except ValueError as problem:
            raise ValueError(f"{path}: {problem}") from None
    if data.shape[0] < 2:
        raise ValueError(f"{path} holds fewer than two time points")
    if data.shape[1] != len(names):
        raise ValueError(f"{path} has {data.shape[1]} values a line for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not a finite number")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"time runs backwards in {path}")
    return {name: data[:, index] for index, name in enumerate(names)}


def supply_up(record, share=0.9):
    """The record from the first point where vdd reaches share of its peak."""
    start = int(np.argmax(record["vdd"] >= share * record["vdd"].max()))
    if record["vdd"].max() <= 0:
        raise ValueError("vdd never rises in the record")
    trimmed = {name: values[start:] for name, values in record.items()}
    if len(trimmed["time"]) < 2:
        raise ValueError("the record ends as the supply comes up")
    return trimmed


def crossings(record, name):
    """Rises and falls of a node through vdd/2: index before, and time."""
    level = record[name] - record["vdd"] / 2
    high = level >= 0
    change = np.flatnonzero(high[1:] != high[:-1])
    rises = change[~high[change]]
    falls = change[high[change]]
    return (rises, crossing_times(record, level, rises)), (falls, crossing_times(record, level, falls))


def crossing_fraction(level, index):
    return -level[index] / (level[index + 1] - level[index])


def crossing_times(record, level, index):
    time = record["time"]
    return time[index] + crossing_fraction(level, index) * (time[index + 1] - time[index])


def values_at(record, signal, index, fraction):
    return signal[index] + fraction * (signal[index + 1] - signal[index])


def find_strobes(record):
    """Strobes as (first point inside, last point inside, rise time, rise index)."""
    (rises, rise_times), (falls, _) = crossings(record, "pc")
    strobes = []
    for rise, rise_time in zip(rises, rise_times):
        after = np.searchsorted(falls, rise)
        # a strobe still open at the record's end is not counted
        if after == len(falls):
            break
        strobes.append((rise + 1, falls[after], rise_time, rise))
    if not strobes:
        raise ValueError("no complete strobe in the record")
    return strobes, rise_times


def decide(record, strobes, rise_times):
    """Decision of each strobe (0 if undecided) and whether it flipped."""
    time = record["time"]
    half = record["vdd"] / 2
    difference = record["oa"] - record["ob"]
    resolved = np.abs(difference) > half
    latch = np.where(record["v"] >= half, 1, -1)
    decisions = np.zeros(len(strobes), dtype=int)
    flipped = np.zeros(len(strobes), dtype=bool)
    for number, (first, last, rise_time, _) in enumerate(strobes):
        inside = np.flatnonzero(resolved[first:last + 1]) + first
        if len(inside) == 0:
            continue
        decision = 1 if difference[inside[0]] < 0 else -1
        decisions[number] = decision
        signs = np.where(difference[inside] < 0, 1, -1)
        flipped[number] = np.any(signs != decision)

        start = np.searchsorted(time, time[inside[0]] + LATCH_DELAY, side="left")
        later = np.searchsorted(rise_times, rise_time, side="right")
        end_time = rise_times[later] if later < len(rise_times) else np.inf
        end = np.searchsorted(time, end_time, side="left")
        flipped[number] |= np.any(latch[start:end] != decision)
    return decisions, flipped


def find_conversions(record, strobes):
    """Strobe numbers of each conversion, in order."""
    (_, rst_rises), (_, rst_falls) = crossings(record, "rst")
    if len(rst_falls) == 0:
        raise ValueError("rst never falls: the record holds no conversion")
    rise_times = np.array([strobe[2] for strobe in strobes])
    conversions = []
    for begin in rst_falls:
        later = rst_rises[rst_rises > begin]
        end = later[0] if len(later) else np.inf
        members = np.flatnonzero((rise_times > begin) & (rise_times < end))
        if len(members) == 0:
            raise ValueError(f"the conversion from {begin:.9g} s holds no strobe")
        conversions.append(members)
    return conversions


def series_slips(record, strobes, conversions):
    """Strobe intervals of a conversion in which SA and SB did not hand over exactly once.

    Between two strobes the series switch that held the gate opens once and the other closes
    once, so each interval holds one rise and one fall, and a different switch is closed at
    each strobe. A retiming latch that changes state inside the solver breaks this pattern.
    """
    level = {name: record[name] - record["vdd"] / 2 for name in ("sa", "sb")}
    edges = {name: crossings(record, name) for name in ("sa", "sb")}
    slips = 0
    for members in conversions:
        for this, following in zip(members[:-1], members[1:]):
            start, end = strobes[this][3], strobes[following][3]
            closed = []
            for point in (start, end):
                closed.append(tuple(level[name][point] >= 0 for name in ("sa", "sb")))
            rises = falls = 0
            for name in ("sa", "sb"):
                (rise_index, _), (fall_index, _) = edges[name]
                rises += np.count_nonzero((rise_index >= start) & (rise_index < end))
                falls += np.count_nonzero((fall_index >= start) & (fall_index < end))
            handed_over = sum(closed[0]) == 1 and sum(closed[1]) == 1 and closed[0] != closed[1]
            if rises != 1 or falls != 1 or not handed_over:
                slips += 1
    return slips


def at_rises(record, strobes, name):
    # the comparator kicks its inputs back as soon as its tail turns on, so the loop's values are
    # read where the strobe passes a tenth of the supply, before the kick
    level = record["pc"] - STROBE_START * record["vdd"]
    index = []
    for strobe in strobes:
        point = strobe[3]
        while point > 0 and level[point] >= 0:
            point -= 1
        index.append(point)
    index = np.array(index)
    return values_at(record, record[name], index, crossing_fraction(level, index))


def common_mode_start_mv(record, strobes, conversions):
    outp = at_rises(record, strobes, "outp")
    outn = at_rises(record, strobes, "outn")
    vcmo = at_rises(record, strobes, "vcmo")
    first = np.array([members[0] for members in conversions])
    return 1e3 * np.max(np.abs((outp[first] + outn[first]) / 2 - vcmo[first]))


def fit_gain(record, strobes, conversions, decisions):
    """Least-squares g of z[n] = alpha x + beta u - gamma v[n-1] + g z[n-1] + offset."""
    gate = at_rises(record, strobes, "gp") - at_rises(record, strobes, "gn")
    state = at_rises(record, strobes, "outp") - at_rises(record, strobes, "outn")
    signal = at_rises(record, strobes, "inp") - at_rises(record, strobes, "inn")
    rows = []
    targets = []
    for members in conversions:
        previous_bit = 0
        previous_gate = 0.0
        previous_known = True
        for number in members:
            known = decisions[number] != 0
            # an undecided strobe leaves its own bit unknown, so its cycle and the next are left out
            if known and previous_known:
                rows.append((state[number], signal[number], -previous_bit, previous_gate, 1.0))
                targets.append(gate[number])
            previous_bit = decisions[number]
            previous_gate = gate[number]
            previous_known = known
    if len(rows) < MIN_CYCLES:
        raise ValueError(f"only {len(rows)} cycles are left for the fit, at least {MIN_CYCLES} are needed")
    rows = np.array(rows)
    targets = np.array(targets)
    solution, _, rank, _ = np.linalg.lstsq(rows, targets, rcond=None)
    if rank < rows.shape[1]:
        raise ValueError("the fit's terms are not independent in this record")
    residual = targets - rows @ solution
    return solution[3], 1e3 * np.sqrt(np.mean(residual ** 2))


def figures(path):
    # nodes pass vdd/2 at random while the supply ramps, so that stretch is dropped
    record = supply_up(read_record(path))
    strobes, rise_times = find_strobes(record)
    decisions, flipped = decide(record, strobes, rise_times)
    conversions = find_conversions(record, strobes)
    gain, rms = fit_gain(record, strobes, conversions, decisions)
    return {
        "flips": int(np.count_nonzero(flipped)),
        "slips": int(series_slips(record, strobes, conversions)),
        "undecided": int(np.count_nonzero(decisions == 0)),
        "cm_start_mv": float(common_mode_start_mv(record, strobes, conversions)),
        "g_fit": float(gain),
        "fit_rms_mv": float(rms),
    }


def report(values):
    return (f"flips = {values['flips']}\n"
            f"slips = {values['slips']}\n"
            f"undecided = {values['undecided']}\n"
            f"cm_start_mv = {values['cm_start_mv']:.4f}\n"
            f"g_fit = {values['g_fit']:.5f}\n"
            f"fit_rms_mv = {values['fit_rms_mv']:.4f}")


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: strobes.py")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(report(figures(os.path.join(folder, "strobes.dat"))))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError) as problem:
        print(f"strobes: {problem}", file=sys.stderr)
        sys.exit(1)
