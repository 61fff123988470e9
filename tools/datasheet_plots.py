#!/usr/bin/env python3
"""Plots of the datasheet, from the files that a sign-off run leaves.

usage: python3 tools/datasheet_plots.py SPEC_FOLDER "RUN NAME"

SPEC_FOLDER is the spec folder of a run of signoff/neptic.toml (for example
build/signoff/neptic/spec). Writes doc/model_inl.png, doc/model_spectrum.png
and doc/settle.png, each captioned with the run's name.
"""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

DOC = pathlib.Path(__file__).resolve().parents[1] / "doc"
SETTLE_START = 1556e-9
SETTLE_LIMIT_PCT = 0.025
SETTLE_WINDOW = 400e-9


def read_csv(path, columns):
    data = np.genfromtxt(path, delimiter=",", names=True)
    missing = [name for name in columns if name not in (data.dtype.names or ())]
    if missing or data.size == 0:
        raise ValueError(f"{path} lacks {', '.join(missing) or 'rows'}")
    return data


def figure(caption):
    plot, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    plot.text(0.99, 0.01, caption, ha="right", va="bottom", fontsize=7, color="0.35")
    return plot, axes


def inl_plot(spec, run):
    data = read_csv(spec / "model" / "tt" / "ramp_inl.csv", ("code", "inl_lsb"))
    plot, axes = figure(f"behavioural model, tt block parameters, {run}")
    axes.plot(data["code"], data["inl_lsb"], linewidth=0.6)
    axes.axhline(2, color="r", linewidth=0.6)
    axes.axhline(-2, color="r", linewidth=0.6)
    axes.set_xlabel("12-bit code")
    axes.set_ylabel("INL (LSB12)")
    axes.set_title("INL after endpoint correction, 128 cycles, ramp histogram")
    plot.tight_layout(rect=(0, 0.04, 1, 1))
    plot.savefig(DOC / "model_inl.png")


def spectrum_plot(spec, run):
    data = read_csv(spec / "model" / "tt" / "sine_spectrum.csv", ("bin", "power_dbfs"))
    plot, axes = figure(f"behavioural model, tt block parameters, {run}")
    bins = data["bin"]
    axes.plot(bins[1:] / (2 * bins[-1]), data["power_dbfs"][1:], linewidth=0.5)
    axes.set_xlabel("frequency / conversion rate")
    axes.set_ylabel("power (dBFS)")
    axes.set_title("-1 dBFS sine, 128 cycles, thermal noise on")
    plot.tight_layout(rect=(0, 0.04, 1, 1))
    plot.savefig(DOC / "model_spectrum.png")


def settle_plot(spec, run):
    plot, axes = figure(f"extracted ota and intcap, {run}")
    for corner in ("tt", "ss_cold", "ff_hot"):
        path = spec / "settle" / corner / "settle.dat"
        data = np.genfromtxt(path, names=True)
        if data.size == 0 or "x_err" not in (data.dtype.names or ()):
            raise ValueError(f"{path} holds no settling record")
        after = data["time"] >= SETTLE_START
        time = (data["time"][after] - SETTLE_START) * 1e9
        error = np.abs(data["x_err"][after]) * 100
        axes.semilogy(time, np.maximum(error, 1e-6), linewidth=0.7, label=corner)
    axes.axhline(SETTLE_LIMIT_PCT, color="r", linewidth=0.6)
    axes.axvline(SETTLE_WINDOW * 1e9, color="0.5", linewidth=0.6, linestyle="--")
    axes.set_xlim(0, 1000)
    axes.set_ylim(1e-5, 200)
    axes.set_xlabel("time after the integrating phase opens (ns)")
    axes.set_ylabel("|error| / step (%)")
    axes.set_title("integrator settling, worst full-scale packet")
    axes.legend(fontsize=8)
    plot.tight_layout(rect=(0, 0.04, 1, 1))
    plot.savefig(DOC / "settle.png")


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    spec = pathlib.Path(argv[1])
    inl_plot(spec, argv[2])
    spectrum_plot(spec, argv[2])
    settle_plot(spec, argv[2])


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError) as problem:
        print(f"datasheet_plots: {problem}", file=sys.stderr)
        sys.exit(1)
