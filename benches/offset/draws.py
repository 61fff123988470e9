#!/usr/bin/env python3
"""Mismatch draws of one signoff run, and ngspice alter lines that put them on another deck.

ngspice draws each device's mismatch (AGAUSS) in the order in which it expands the netlist, so a
seed gives the same device the same draw only in decks that hold the same devices in the same
order. The whole-circuit benches and the block benches do not, so a block bench takes its draws
from the whole-circuit run by name instead: each device's threshold shift (delvto) and each
capacitor's value, read from ngspice's expanded listing. The bias resistor's mismatch sits in a model
of its own and is not carried.
"""
import argparse
import json
import pathlib
import re
import subprocess
import sys
import tempfile

# element name, then the value that the expanded listing gives each kind
PATTERNS = {
    "m": re.compile(r"\bdelvto\s*=\s*([-+0-9.eE]+)"),
    "c": re.compile(r"\bc=\s*([-+0-9.eE]+)"),
}


def strip_control(text):
    """The deck without its control block and its analysis lines."""
    lines, inside = [], False
    for line in text.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        if not inside and word != ".end" and not word.startswith((".tran ", ".ac ")) and word != ".op":
            lines.append(line)
        if word.startswith(".endc"):
            inside = False
    return lines


def spiceinit(folder):
    """The .spiceinit that signoff gave the run: the one in its output's spice folder."""
    for parent in folder.parents:
        candidate = parent / "spice" / ".spiceinit"
        if candidate.is_file():
            return candidate.read_text()
    raise RuntimeError(f"no spice/.spiceinit above {folder}")


def listing(folder):
    """ngspice's expanded listing of the run deck in folder, with no analysis run."""
    folder = pathlib.Path(folder).resolve()
    lines = strip_control((folder / "run.sp").read_text())
    with tempfile.TemporaryDirectory(dir=folder) as work:
        deck = pathlib.Path(work) / "listing.sp"
        deck.write_text("\n".join(lines + [".control", "listing expand", "quit", ".endc", ".end", ""]))
        (pathlib.Path(work) / "cells.spice").symlink_to(folder / "cells.spice")
        # the same ngspice settings as the run, since ngbehavior changes how the draws are taken
        (pathlib.Path(work) / ".spiceinit").write_text(spiceinit(folder))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    if "error" in done.stderr.lower() and "listing" not in done.stdout.lower():
        raise RuntimeError(done.stderr[-2000:])
    return done.stdout


def parse(text):
    draws = {}
    for line in text.splitlines():
        line = re.sub(r"^\s*\d+\s*:\s*", "", line).strip()
        if not line or line[0].lower() not in PATTERNS or "." not in line.split()[0]:
            continue
        name = line.split()[0].lower()
        match = PATTERNS[name[0]].search(line)
        if match:
            draws[name] = float(match.group(1))
    if not draws:
        raise RuntimeError("the listing holds no device with a value")
    return draws


def alters(draws, source, target):
    """alter lines for every device under the instance path source, renamed to target."""
    lines = []
    for name, value in sorted(draws.items()):
        kind, path = name[0], name[2:]
        if not path.startswith(source + "."):
            continue
        renamed = f"{kind}.{target}.{path[len(source) + 1:]}" if target else f"{kind}.{path[len(source) + 1:]}"
        parameter = {"m": "delvto", "c": "capacitance"}[kind]
        lines.append(f"alter @{renamed}[{parameter}] = {value:.9g}")
    if not lines:
        raise RuntimeError(f"no device under {source}")
    return lines


def main():
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="command", required=True)
    dump = sub.add_parser("dump")
    dump.add_argument("folder")
    dump.add_argument("out")
    show = sub.add_parser("alters")
    show.add_argument("draws")
    show.add_argument("source")
    show.add_argument("target")
    args = parser.parse_args()
    if args.command == "dump":
        draws = parse(listing(args.folder))
        pathlib.Path(args.out).write_text(json.dumps(draws, indent=0, sort_keys=True) + "\n")
        print(f"{len(draws)} values")
    else:
        print("\n".join(alters(json.loads(pathlib.Path(args.draws).read_text()), args.source, args.target)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
