#!/usr/bin/env python3
"""Each block's offset on one mismatch sample, from block benches that carry that block's draws.

The draws are read from the sample's zero32 run folder (draws.py), and every other device of the
block bench keeps its nominal value, so the shift from the nominal run is the block's own.
"""
import argparse
import json
import os
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "model"))
import params  # noqa: E402
import draws as draw_tools  # noqa: E402

# instance of each block in the whole circuit
WHOLE = {"ota": "xdut.xmod.xint.xota", "intcap": "xdut.xmod.xint.xnet", "adder": "xdut.xmod.xadd",
         "ncbuf": "xdut.xmod.xbuf", "comp": "xdut.xmod.xcmp", "clkgen": "xdut.xmod.xclk",
         "bias": "xdut.xmod.xbias"}

# instance of each block in the block benches
INTEGRATOR = {"ota": "xota", "intcap": "xcap", "bias": "xbias"}
ADDER = {"adder": "xadd", "ncbuf": "xbuf", "comp": "xcmp", "clkgen": "xclk", "bias": "xbias"}
COMPARATOR = {"comp": "xcmp", "bias": "xbias"}

SEQUENCE = [(0.0, 1), (0.0, -1)] * 5


def alter_text(values, blocks, places, only=None):
    lines = []
    for block in blocks:
        lines += draw_tools.alters(values, WHOLE[block], places[block])
    if only is not None:
        lines = [line for line in lines if line.split("[")[0].split(".")[2] in only]
    return "\n".join(lines)


def ota_groups(netlist):
    """Instances of the ota's netlist by role: gate net of each transistor, capacitors apart."""
    groups = {"pair": set(), "sinks": set(), "sources": set(), "cascodes": set(), "cmfb": set()}
    inside = False
    for line in pathlib.Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "ota"
            continue
        if words[0].lower() == ".ends":
            inside = False
        if not inside or not words[0].lower().startswith("x"):
            continue
        name = words[0].lower()
        if "cap_mim" in line:
            groups["cmfb"].add(name)
            continue
        gate = words[2].lower()
        if gate in ("inp", "inn"):
            groups["pair"].add(name)
        elif gate == "cmfb":
            groups["sinks"].add(name)
        elif gate == "ib":
            groups["sources"].add(name)
        elif gate in ("p1", "p1b", "p2", "p2b"):
            groups["cmfb"].add(name)
        else:
            groups["cascodes"].add(name)
    return groups


def with_alters(template):
    return template.replace("\ntran ", "\n@ALTER@\ntran ", 1)


def integrator(runner, vdd, name, alters):
    template = (params.HERE / "integrator.sp").read_text()
    template = template.replace("save v(outp) v(outn)", "save v(outp) v(outn) v(sump) v(sumn)")
    template = template.replace("wrdata @OUT@ x", "let s = v(sump) - v(sumn)\nwrdata @OUT@ x s")
    sources = params.integrator_sources(vdd, SEQUENCE)
    stop = (len(SEQUENCE) + 1) * params.CYCLE + 0.6e-6
    runner.run(name, with_alters(template), dict(sources, TSTOP=f"{stop:.6g}", OUT=f"{name}.txt",
                                                 RELTOL="1e-4", ALTER=alters))
    time, (x_volts, s_volts) = params.read_table(runner.directory / f"{name}.txt", 2)
    reads = [(cycle + 1) * params.CYCLE + params.READ_AT for cycle in range(len(SEQUENCE) + 1)]
    x = np.interp(reads, time, x_volts) / params.VREF
    steps = np.diff(x)
    bits = np.array([bit for _, bit in SEQUENCE], dtype=float)
    (intercept, slope), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(bits), bits]), steps, rcond=None)
    ends = [cycle * params.CYCLE + 0.995e-6 for cycle in range(1, len(SEQUENCE) + 1)]
    summing = np.interp(ends, time, s_volts)
    return {"ox_mv": 1e3 * params.VREF * intercept / -slope, "a": -slope,
            "summing_mv": 1e3 * float(np.mean(summing)), "x0_mv": 1e3 * params.VREF * x[0]}


def adder(runner, name, alters):
    text = runner.run(name, with_alters((HERE / "adder_zero.sp").read_text()), {"ALTER": alters})
    found = params.parse_figures(text, ["z1", "z2", "z3", "z4", "bits_high"])
    if found["bits_high"] != 1:
        raise params.SimulationError(f"{name}: a decision was not +1")
    return {key: 1e3 * found[key] for key in ("z1", "z2", "z3", "z4")}


def comparator(runner, vdd, name, alters):
    template = with_alters((params.HERE / "comp_offset.sp").read_text())
    centre, span, strobes = 0.0, 30e-3, 31
    for stage in ("coarse", "fine"):
        times = params.STROBE_START + params.STROBE_PERIOD * np.arange(strobes)
        end = times[-1] + params.STROBE_PERIOD
        runner.run(f"{name}_{stage}", template, {
            "LO": f"{centre - span:.6g}", "HI": f"{centre + span:.6g}", "T0": f"{params.STROBE_START:.6g}",
            "T1": f"{end:.6g}", "PERIOD": f"{params.STROBE_PERIOD:.6g}", "TSTOP": f"{end:.6g}",
            "OUT": f"{name}_{stage}.txt", "ALTER": alters})
        time, (difference, q) = params.read_table(runner.directory / f"{name}_{stage}.txt", 2)
        levels = np.interp(times - 1e-9, time, difference)
        bits = np.where(np.interp(times + 40e-9, time, q) > vdd / 2, 1, -1)
        centre = params.threshold(levels, bits)
        span = 1.5e-3
    return {"threshold_mv": 1e3 * centre}


def nominal_header(folder, path):
    """The run's model header with mismatch off and no seed, for the block decks."""
    lines = []
    for line in (folder / "run.sp").read_text().splitlines():
        if line.strip().lower().startswith(".include cells.spice"):
            break
        if line.strip().lower().startswith(".option seed"):
            continue
        lines.append(line.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"))
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sample", help="run folder of one zero32 sample")
    parser.add_argument("out")
    parser.add_argument("--benches", default="integrator,ota_parts,comparator,adder")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args()
    sample = pathlib.Path(args.sample).resolve()
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    values = draw_tools.parse(draw_tools.listing(sample))
    (out / "draws.json").write_text(json.dumps(values, indent=0, sort_keys=True) + "\n")
    nominal_header(sample, out / "header.spice")
    netlist = sample / "cells.spice"
    runner = params.Runner(out, str(out / "header.spice"), str(netlist))
    results = {}
    benches = args.benches.split(",")
    if "integrator" in benches:
        for blocks in ([], ["ota"], ["intcap"], ["bias"], ["ota", "intcap", "bias"]):
            key = "integrator:" + ("+".join(blocks) or "none")
            results[key] = integrator(runner, args.vdd, key.replace(":", "_").replace("+", "_"),
                                      alter_text(values, blocks, INTEGRATOR))
            print(key, results[key], flush=True)
    if "ota_parts" in benches:
        for group, names in ota_groups(netlist).items():
            key = f"integrator:ota_{group}"
            results[key] = integrator(runner, args.vdd, key.replace(":", "_"),
                                      alter_text(values, ["ota"], INTEGRATOR, names))
            print(key, results[key], flush=True)
    if "comparator" in benches:
        for blocks in ([], ["comp"]):
            key = "comparator:" + ("+".join(blocks) or "none")
            results[key] = comparator(runner, args.vdd, key.replace(":", "_"), alter_text(values, blocks, COMPARATOR))
            print(key, results[key], flush=True)
    if "adder" in benches:
        for blocks in ([], ["adder"], ["ncbuf"], ["comp"], ["clkgen"], ["bias"],
                       ["adder", "ncbuf", "comp", "clkgen", "bias"]):
            key = "adder:" + ("+".join(blocks) or "none")
            results[key] = adder(runner, key.replace(":", "_").replace("+", "_"), alter_text(values, blocks, ADDER))
            print(key, results[key], flush=True)
    results = {key: {name: float(value) for name, value in figures.items()} for key, figures in results.items()}
    (out / "split.json").write_text(json.dumps(results, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
