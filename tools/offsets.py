#!/usr/bin/env python3
"""Runs the offsets deck on the 10 mismatch samples with CHOP low and high and writes doc/offsets.rst."""
import argparse
import datetime
import glob
import os
import re
import subprocess
import sys

import runlog

CONFIG = "offsets/neptic.toml"
BENCH = "offset128"
SAMPLES = 10
VREF = 0.8
FULL_SCALE = 0.75
FOLDER = re.compile(r"chop_([0-9.]+)_sample_([0-9]+)$")


def run(out, chop, jobs):
    command = ["signoff", "sim", CONFIG, BENCH, "-j", str(jobs), "--out", out]
    if chop != "both":
        command += ["--at", f"chop={chop}"]
    done = subprocess.run(command, capture_output=True, text=True)
    return command, done.returncode, done.stdout + done.stderr


def collect(out):
    """Figures of each run in the folder, keyed by (chop, sample)."""
    results = {}
    for folder in glob.glob(os.path.join(out, "spec", BENCH, "*")):
        match = FOLDER.search(os.path.basename(folder))
        if not match:
            continue
        key = (int(float(match.group(1))), int(match.group(2)))
        results[key] = runlog.figures(folder)
    return results


def code_of(found):
    """The 16-bit code of a run, or None where the run printed none or a value that is no code."""
    value = found.get("offset_codes")
    if value is None or value != round(value) or not -32768 <= value <= 32767:
        return None
    return int(value)


def count_of(found, name):
    value = found.get(name)
    return None if value is None else int(value)


def text(value, form):
    return "failed" if value is None else format(value, form)


def millivolts(code):
    return None if code is None else 1e3 * code / 32768 * FULL_SCALE * VREF


def lsb12(code):
    return None if code is None else code / 16


def page(results, command, when, chops, circuit=""):
    body = []
    status = 0
    for sample in range(1, SAMPLES + 1):
        row = [sample]
        for chop in (0, 1):
            found = results.get((chop, sample))
            code = code_of(found) if found is not None else None
            if chop in chops and code is None:
                status = 1
            if chop not in chops:
                row += ["not run"] * 3
            else:
                row += [text(code, "d"), text(lsb12(code), ".1f"), text(millivolts(code), ".2f")]
        for name in ("flips", "slips"):
            counts = []
            for chop in chops:
                found = results.get((chop, sample)) or {}
                count = count_of(found, name)
                if count is None or count != 0:
                    status = 1
                counts.append(text(count, "d"))
            row.append(" / ".join(counts))
        body.append(row)

    header = ["sample", "CHOP low", "LSB12", "mV", "CHOP high", "LSB12", "mV", "flips", "slips"]
    lines = ["Offsets", "=======", "",
             "Each mismatch sample converted 0 V once at 128 cycles, from a supply ramp with the first START",
             "20 us after it, on the whole circuit with its logic and the extracted integrator core, at the",
             "typical corner. The samples are those of the 32-cycle mismatch rows (fixed seeds 1 to 10). The",
             "code is the 16-bit DOUT, and the input-referred figures scale it by 0.75 VREF / 32768 with",
             "VREF = 0.8 V (LSB12 is 16 codes, 18.3 uV a code).", "",
             f"Run of {when}: ``{' '.join(command)}``, written by ``make offsets``.", ""]
    if circuit:
        lines += [circuit, ""]
    lines += runlog.table(header, body)
    lines += ["",
              "Flips and slips are the solver-integrity counts of the conversion benches (a decision that",
              "changed after it was taken, a cycle in which the series switches did not hand over once),",
              "given as CHOP low / CHOP high where both ran. A code counts only where both are 0.", ""]
    return lines, status


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--chop", choices=["0", "1", "both"], default="both")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/offsets")
    parser.add_argument("--read", action="store_true", help="write the page from a finished run in --out")
    parser.add_argument("--circuit", default="", help="a sentence on the circuit that ran, put before the table")
    args = parser.parse_args()

    chops = (0, 1) if args.chop == "both" else (int(args.chop),)
    if args.read:
        command = ["signoff", "sim", CONFIG, BENCH, "-j", str(args.jobs), "--out", args.out]
        if args.chop != "both":
            command += ["--at", f"chop={args.chop}"]
        logs = glob.glob(os.path.join(args.out, "spec", BENCH, "*", "run.log"))
        if not logs:
            print(f"offsets: no run in {args.out}", file=sys.stderr)
            return 1
        stamp = max(os.path.getmtime(log) for log in logs)
        when = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).date().isoformat()
        code = 0
    else:
        when = datetime.date.today().isoformat()
        command, code, printed = run(args.out, args.chop, args.jobs)
        if code != 0:
            print(printed[-3000:], file=sys.stderr)

    lines, status = page(collect(args.out), command, when, chops, args.circuit)
    with open("doc/offsets.rst", "w", encoding="utf-8") as output:
        output.write("\n".join(lines).rstrip() + "\n")
    return 1 if code != 0 or status != 0 else 0


if __name__ == "__main__":
    sys.exit(main())
