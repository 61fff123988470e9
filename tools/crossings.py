#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossings and writes doc/crossings.rst."""
import csv
import datetime
import os
import re
import subprocess
import sys

import runlog

CONFIG = "crossings/neptic.toml"
CORNERS = ["ss_cold", "ss_cold_hv", "ff_hot_lv", "ss_rc_low", "ff_rc_high"]
BENCHES = ["tg", "bias_start", "clkgen", "comp", "ncbuf", "adder_g", "settle", "resid", "ota_pm", "cmfb_pm"]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")

CORNER_TEXT = {
    "ss_cold": "ss, 1.62 V, -40 C, resistors and capacitors high",
    "ss_cold_hv": "ss, 1.98 V, -40 C, resistors and capacitors high",
    "ff_hot_lv": "ff, 1.62 V, 125 C, resistors and capacitors low",
    "ss_rc_low": "ss, 1.62 V, -40 C, resistors and capacitors low",
    "ff_rc_high": "ff, 1.98 V, 125 C, resistors and capacitors high",
}


def run(bench, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), "--out", out]
    done = subprocess.run(command, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def figures(out, bench, corner):
    path = os.path.join(out, "spec", bench, corner, "run.log")
    if not os.path.exists(path):
        return None
    found = {}
    with open(path, encoding="utf-8", errors="replace") as log:
        for line in log:
            match = FIGURE.match(line.strip())
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def rows(out):
    path = os.path.join(out, "spec", "table.md")
    if not os.path.exists(path):
        return []
    lines = [line for line in open(path, encoding="utf-8") if line.startswith("|")]
    return [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines[2:]]


def number(value):
    return "failed" if value is None else f"{value:.4g}"


def main():
    build = "build/crossings"
    os.makedirs(build, exist_ok=True)
    today = datetime.date.today().isoformat()
    text = ["Crossings", "=========", "",
            f"Run of {today} by ``make crossings`` (tools/crossings.py, which writes this file), on the",
            "schematics of the leaf cells and the extracted integrator core, as signoff/neptic.toml lists",
            "them. Each block's shortest bench ran once at each of these corners:", ""]
    text += runlog.table(["corner", "process, supply, temperature, passives"], [[name, CORNER_TEXT[name]] for name in CORNERS])
    text += [""]
    status = 0
    for bench in BENCHES:
        out = os.path.join(build, bench)
        code, printed = run(bench, out)
        results = {corner: figures(out, bench, corner) for corner in CORNERS}
        names = sorted({name for found in results.values() if found for name in found})
        text += [bench, "-" * len(bench), ""]
        if code != 0 or any(found is None for found in results.values()):
            status = 1
            text += ["The bench did not complete at every corner; signoff printed:", "", "::", ""]
            text += ["   " + line for line in printed.strip().splitlines()[-12:]] + [""]
        if names:
            body = [[name] + [number(results[corner].get(name) if results[corner] else None) for corner in CORNERS]
                    for name in names]
            text += runlog.table(["figure"] + CORNERS, body) + [""]
        for row in rows(out):
            text += [f"Row: {row[0]}. Limit {row[1]} {row[3]}, worst {row[2]} at {row[4]}: {row[7]}.", ""]
    text += ["The Row lines quote the table of ``signoff sim``, which words the verdict of every",
             "simulation run as met on the schematic. Every bench that holds ota or intcap ran on their",
             "extracted netlists all the same, as in the sign-off run.", ""]
    with open("doc/crossings.rst", "w", encoding="utf-8") as page:
        page.write("\n".join(text).rstrip() + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
