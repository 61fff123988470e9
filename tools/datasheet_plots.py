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


def model_plot(spec, run, record, columns, labels, output, scale=None, limit=None):
    data = read_csv(spec / "model" / "tt" / record, columns)
    plot, axes = figure(f"behavioural model, tt block parameters, {run}")
    x = data[columns[0]][1:] / scale(data[columns[0]]) if scale else data[columns[0]]
    y = data[columns[1]][1:] if scale else data[columns[1]]
    axes.plot(x, y, linewidth=0.6)
    if limit:
        axes.axhline(limit, color="r", linewidth=0.6)
        axes.axhline(-limit, color="r", linewidth=0.6)
    axes.set_xlabel(labels[0])
    axes.set_ylabel(labels[1])
    axes.set_title(labels[2])
    plot.tight_layout(rect=(0, 0.04, 1, 1))
    plot.savefig(DOC / output)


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
    model_plot(spec, argv[2], "ramp_inl.csv", ("code", "inl_lsb"),
               ("12-bit code", "INL (LSB12)", "INL after endpoint correction, 128 cycles, ramp histogram"),
               "model_inl.png", limit=2)
    # the spectrum leaves out DC, with frequency as a share of the conversion rate
    model_plot(spec, argv[2], "sine_spectrum.csv", ("bin", "power_dbfs"),
               ("frequency / conversion rate", "power (dBFS)", "-1 dBFS sine, 128 cycles, thermal noise on"),
               "model_spectrum.png", scale=lambda bins: 2 * bins[-1])
    settle_plot(spec, argv[2])


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError) as problem:
        print(f"datasheet_plots: {problem}", file=sys.stderr)
        sys.exit(1)
