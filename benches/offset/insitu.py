#!/usr/bin/env python3
"""Offsets of the loop read from a zero32 run's node record, in units of VREF.

The integrator's offset ox follows from its drift over the conversion, x[n+1] - x[n] =
a (u + ox - d v[n]). The OTA's part of it is the differential voltage of the summing nodes at the
end of the integrating phase. The adder's offset is the constant of a fit of the gate voltage
to the loop equation, and the comparator's threshold is bracketed by the gate voltages of the
strobes that decided -1 and +1.
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import strobes  # noqa: E402

VREF = 0.8
STEP = 0.3959
DAC = 1.0
WEIGHT_X = 2.513
ATTENUATION = 0.0838
CODES_PER_U = 32768 / 0.75


def before_falls(record, name, lead):
    """Values of every column lead seconds before each fall of name through vdd/2."""
    _, (falls, times) = strobes.crossings(record, name)
    at = times - lead
    return {key: np.interp(at, record["time"], values) for key, values in record.items()}, at


def figures(folder, step=STEP, attenuation=None):
    record = strobes.supply_up(strobes.read_record(os.path.join(folder, "strobes.dat")))
    found, rise_times = strobes.find_strobes(record)
    decisions, _ = strobes.decide(record, found, rise_times)
    members = strobes.find_conversions(record, found)[0]
    x = (strobes.at_rises(record, found, "outp") - strobes.at_rises(record, found, "outn"))[members] / VREF
    u = (strobes.at_rises(record, found, "inp") - strobes.at_rises(record, found, "inn"))[members] / VREF
    gate = (strobes.at_rises(record, found, "gp") - strobes.at_rises(record, found, "gn"))[members]
    bits = decisions[members]
    if np.any(bits == 0):
        raise ValueError("an undecided strobe in the conversion")

    # integrator drift over the conversion
    count = len(members) - 1
    ox = (x[-1] - x[0]) / (step * count) + DAC * np.mean(bits[:-1]) - np.mean(u[:-1])

    # summing nodes at the end of each integrating phase of the conversion
    start, end = rise_times[members[0]], rise_times[members[-1]]
    values, at = before_falls(record, "p2", 3e-9)
    inside = (at > start) & (at < end)
    summing = values["sump"][inside] - values["sumn"][inside]

    # gate fit, z[n] = alpha x - gamma v[n-1] + g z[n-1] + delta, first cycle with nothing held
    previous_bits = np.concatenate(([0], bits[:-1]))
    previous_gate = np.concatenate(([0.0], gate[:-1]))
    rows = np.column_stack([x, -previous_bits, previous_gate, np.ones_like(x)])
    solution, *_ = np.linalg.lstsq(rows, gate, rcond=None)
    residual = gate - rows @ solution

    low = gate[bits < 0].max() if np.any(bits < 0) else np.nan
    high = gate[bits > 0].min() if np.any(bits > 0) else np.nan
    result = {
        "ox": ox,
        "ox_mv": ox * VREF * 1e3,
        "summing_mv": 1e3 * float(np.mean(summing)),
        "summing_spread_mv": 1e3 * float(np.std(summing)),
        "x0": x[0],
        "gate_offset_mv": 1e3 * solution[3],
        "gate_g": solution[2],
        "gate_fit_rms_mv": 1e3 * float(np.sqrt(np.mean(residual ** 2))),
        "threshold_low_mv": 1e3 * low,
        "threshold_high_mv": 1e3 * high,
        "cycles": len(members),
    }
    text = open(os.path.join(folder, "run.log"), encoding="utf-8", errors="replace").read()
    match = re.search(r"offset_codes\s*=\s*([-+0-9.eE]+)", text)
    result["offset_codes"] = float(match.group(1)) if match else np.nan
    return result


def codes(values, shares):
    """Code shift of each term through the loop's shares at 32 cycles."""
    ox_ota = -values["summing_mv"] / (1e3 * VREF)
    ou = values["gate_offset_mv"] / (1e3 * ATTENUATION * VREF)
    threshold = np.nanmean([values["threshold_low_mv"], values["threshold_high_mv"]])
    oz = threshold / (1e3 * ATTENUATION * VREF)
    x0 = WEIGHT_X * values["x0"]
    terms = {
        "integrator": shares["ox"] * values["ox"],
        "integrator_ota": shares["ox"] * ox_ota,
        "integrator_rest": shares["ox"] * (values["ox"] - ox_ota),
        "adder_node": shares["ou"] * ou,
        "comparator": shares["oz"] * oz,
        "reset_state": shares["x0"] * x0,
    }
    result = {f"code_{key}": CODES_PER_U * value for key, value in terms.items()}
    result["code_sum"] = CODES_PER_U * (terms["integrator"] + terms["adder_node"] + terms["comparator"]
                                        + terms["reset_state"])
    return result


def main(argv):
    import loop_share
    inputs = np.linspace(-8, 8, 4001) * loop_share.LSB12
    shares = {name: loop_share.shift(32, name, size, inputs)
              for name, size in (("ox", 0.01), ("ou", 0.01), ("oz", 0.02), ("x0", 0.01))}
    for folder in argv[1:]:
        values = figures(folder)
        values.update(codes(values, shares))
        print(os.path.basename(folder.rstrip("/")) + ": " +
              ", ".join(f"{key}={value:.5g}" for key, value in values.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
