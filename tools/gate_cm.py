#!/usr/bin/env python3
"""Runs conv128 at ss_cold and ff_hot and writes the comparator-gate common mode to doc/gate_cm.rst."""
import argparse
import datetime
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import strobes  # noqa: E402
import runlog  # noqa: E402

CONFIG = "signoff/neptic.toml"
CORNERS = ["ss_cold", "ff_hot"]
CODES = ("dout_neg", "dout_pos", "dout_mid", "mid_err_lsb", "offset_codes", "gain_err_pct")
INPUTS = ("-90 %", "+90 %", "0")


def run(corner, out):
    command = ["signoff", "sim", CONFIG, "conv128", "--corner", corner, "--out", out]
    done = subprocess.run(command, capture_output=True, text=True)
    return command, done.returncode, done.stdout + done.stderr


def run_folder(out, corner):
    return os.path.join(out, "spec", "conv128", corner)


def gate_common_mode(folder):
    """Gate common mode less vcmo at each strobe, in mV, one array a conversion."""
    record = strobes.supply_up(strobes.read_record(os.path.join(folder, "strobes.dat")))
    found, _ = strobes.find_strobes(record)
    conversions = strobes.find_conversions(record, found)
    gp = strobes.at_rises(record, found, "gp")
    gn = strobes.at_rises(record, found, "gn")
    vcmo = strobes.at_rises(record, found, "vcmo")
    common = 1e3 * ((gp + gn) / 2 - vcmo)
    absolute = (gp + gn) / 2
    return [(common[members], absolute[members]) for members in conversions]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gate_cm")
    parser.add_argument("--read", action="store_true", help="write the page from finished runs in --out")
    parser.add_argument("--circuit", default="", help="a sentence on the circuit that ran, put before the tables")
    args = parser.parse_args()

    status = 0
    commands = []
    gate_rows = []
    code_rows = []
    other = {}
    when = datetime.date.today().isoformat()
    for corner in CORNERS:
        out = os.path.join(args.out, corner)
        if args.read:
            command = ["signoff", "sim", CONFIG, "conv128", "--corner", corner, "--out", out]
            log = os.path.join(run_folder(out, corner), "run.log")
            if os.path.exists(log):
                stamp = os.path.getmtime(log)
                when = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).date().isoformat()
        else:
            command, code, printed = run(corner, out)
            if code != 0:
                status = 1
                print(printed[-3000:], file=sys.stderr)
        commands.append(" ".join(command))
        folder = run_folder(out, corner)
        found = runlog.figures(folder)
        try:
            conversions = gate_common_mode(folder)
        except (OSError, ValueError) as problem:
            print(f"gate_cm: {corner}: {problem}", file=sys.stderr)
            status = 1
            conversions = []
        if len(conversions) != len(INPUTS):
            status = 1
            gate_rows.append([corner, "failed", "", "", "", "", ""])
        for label, (common, absolute) in zip(INPUTS, conversions):
            gate_rows.append([corner, label, len(common), f"{common[0]:.1f}", f"{common.min():.1f}",
                              f"{common.max():.1f}", f"{absolute.min():.3f} to {absolute.max():.3f}"])
        row = [corner]
        for name in CODES:
            value = found.get(name)
            if value is None:
                status = 1
            row.append("failed" if value is None else f"{value:g}")
        code_rows.append(row)
        other[corner] = {name: found.get(name) for name in ("flips", "slips", "undecided", "cm_start_mv", "g_fit")}
        other[corner].update({name: value for name, value in found.items() if "gate" in name})
        for name in ("flips", "slips", "undecided"):
            if other[corner][name] is None or other[corner][name] != 0:
                status = 1

    lines = ["Comparator-gate common mode", "===========================", "",
             "The gate common mode is read at every strobe of the 128-cycle conversion bench (three",
             "conversions at -90 %, +90 % and 0 of full scale, each after a channel switch) on the whole",
             "circuit with its logic and the extracted integrator core. It is (GP + GN)/2 less VCMO, where",
             "the strobe passes a tenth of the supply, before the comparator's kickback.", "",
             f"Runs of {when}, " + ("read from their folders by ``tools/gate_cm.py --read``:" if args.read
                                     else "by ``make gate-cm``:"), ""]
    lines += [f"- ``{command}``" for command in commands] + [""]
    if args.circuit:
        lines += [args.circuit, ""]
    drifts = [abs(float(row[4]) - float(row[3])) for row in gate_rows if row[1] != "failed"]
    drifts += [abs(float(row[5]) - float(row[3])) for row in gate_rows if row[1] != "failed"]
    if drifts and len(drifts) == 2 * len(CORNERS) * len(INPUTS):
        lines += [f"Over a conversion the common mode moves at most {max(drifts):.1f} mV from its value at the",
                  "first strobe.", ""]
    lines += runlog.table(["corner", "input", "strobes", "first, mV", "lowest, mV", "highest, mV", "gates, V"], gate_rows)
    lines += ["", "Codes (16-bit DOUT) and the figures of the conversion bench:", ""]
    lines += runlog.table(["corner"] + list(CODES), code_rows)
    names = sorted({name for values in other.values() for name in values})
    body = [[name] + ["failed" if other[corner].get(name) is None else f"{other[corner][name]:g}" for corner in CORNERS]
            for name in names]
    lines += [""] + runlog.table(["figure"] + CORNERS, body) + [""]
    with open("doc/gate_cm.rst", "w", encoding="utf-8") as page:
        page.write("\n".join(lines).rstrip() + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
