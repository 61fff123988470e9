#!/usr/bin/env python3
"""Ramp, sine and single conversions of the real-number loop model in Verilator."""
import argparse
import fcntl
import json
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import linearity  # noqa: E402

KEYS = ("a", "k", "c", "d", "g_a", "g_b", "p", "offset", "noise_u", "noise_x", "noise_z")
NOISE_KEYS = ("noise_u", "noise_x", "noise_z")
OPTIONAL = {"vos": 0.0}

BUILD = ROOT / "build" / "model"
BINARY = BUILD / "neptic_model"

FULL_SCALE = 0.75
CODE_WIDTH = FULL_SCALE / 2048
RAMP_END = 0.76
RAMP_PER_CODE = 68
MIN_PER_CODE = 64
SINE_CONVERSIONS = 4096
SINE_PERIODS = 67
SINE_DBFS = -1.0
DEFAULT_SEED = 1

LINE = re.compile(r"^(\S+) (-?\d+) ([01])$")
COUNT = re.compile(r"^conversions = (\d+)$")


class ModelError(Exception):
    pass


def load_parameters(path):
    try:
        with open(path) as file:
            parameters = json.load(file)
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"cannot read parameters from {path}: {error}")
    if not isinstance(parameters, dict):
        raise ModelError(f"{path} holds no object of parameters")
    missing = [key for key in KEYS + ("corner",) if key not in parameters]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    parameters = OPTIONAL | parameters
    for key in KEYS + tuple(OPTIONAL):
        value = parameters[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{key} = {value!r} in {path} is not a finite number")
    for key in NOISE_KEYS:
        if parameters[key] < 0:
            raise ModelError(f"{key} = {parameters[key]} in {path} is negative")
    return {key: float(parameters[key]) for key in KEYS + tuple(OPTIONAL)} | {"corner": parameters["corner"]}


def build():
    # benches of several corners can start together, so one build at a time; the Makefile's rule
    # knows when the binary is stale
    BUILD.mkdir(parents=True, exist_ok=True)
    with open(BUILD / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = subprocess.run(["make", "-C", str(ROOT), "model"], capture_output=True, text=True)
        if result.returncode != 0 or not BINARY.exists():
            sys.stderr.write(result.stdout[-4000:] + result.stderr[-4000:])
            raise ModelError("verilator build failed")


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def mode_tag(filt, chop):
    """Suffix of the figures and files of a mode: "", "_filt", "_chop" or "_filt_chop"."""
    return "_filt" * bool(filt) + "_chop" * bool(chop)


def simulate(parameters, inputs, cycles, folder, name, seed, noise=True, filt=False, chop=False):
    """DOUT and OVR of one conversion for each input, and the CPU seconds taken."""
    if cycles not in (32, 128):
        raise ModelError(f"cycles must be 32 or 128, not {cycles}")
    if not all(isinstance(pin, bool) for pin in (filt, chop)):
        raise ModelError(f"filt and chop must be True or False, not {filt!r} and {chop!r}")
    inputs = np.asarray(inputs, dtype=float)
    stimulus = folder / f"{name}.inputs"
    np.savetxt(stimulus, inputs, fmt="%.17g")

    plusargs = [f"+{key}={parameters[key]!r}" for key in KEYS if key not in NOISE_KEYS]
    plusargs += [f"+{key}={parameters[key] if noise else 0.0!r}" for key in NOISE_KEYS]
    plusargs += [f"+{key}={parameters.get(key, default)!r}" for key, default in OPTIONAL.items()]
    command = [str(BINARY), f"+inputs={stimulus}", f"+fast={int(cycles == 32)}", f"+filt={int(filt)}",
               f"+chop={int(chop)}", f"+seed={seed}", *plusargs]

    before = child_cpu_seconds()
    result = subprocess.run(command, capture_output=True, text=True)
    seconds = child_cpu_seconds() - before
    (folder / f"{name}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"{name}: model exited with {result.returncode}: {result.stderr.strip()[-500:]}")

    lines = result.stdout.splitlines()
    if not lines or not COUNT.match(lines[-1]) or int(COUNT.match(lines[-1]).group(1)) != inputs.size:
        raise ModelError(f"{name}: the model did not report {inputs.size} conversions")
    if len(lines) != inputs.size + 1:
        raise ModelError(f"{name}: {len(lines) - 1} result lines for {inputs.size} inputs")
    dout = np.empty(inputs.size, dtype=np.int64)
    ovr = np.empty(inputs.size, dtype=bool)
    for index, line in enumerate(lines[:-1]):
        match = LINE.match(line)
        if not match or float(match.group(1)) != inputs[index]:
            raise ModelError(f"{name}: unparsed line {index + 1}: {line!r}")
        dout[index] = int(match.group(2))
        ovr[index] = match.group(3) == "1"
    if np.any(dout < -32768) or np.any(dout > 32767):
        raise ModelError(f"{name}: DOUT outside 16 bits")
    return dout, ovr, seconds


def run_ramp(parameters, folder, seed, filt=False, chop=False):
    tag = mode_tag(filt, chop)
    count = math.ceil(RAMP_PER_CODE * 2 * RAMP_END / CODE_WIDTH)
    inputs = np.linspace(-RAMP_END, RAMP_END, count)
    dout, _, seconds = simulate(parameters, inputs, 128, folder, f"ramp{tag}", seed, filt=filt, chop=chop)

    codes = dout // 16
    if codes.min() != -2048 or codes.max() != 2047:
        raise ModelError(f"ramp reached codes {codes.min()} to {codes.max()}, not both ends of full scale")
    per_code = linearity.hits_per_code(codes)
    if per_code < MIN_PER_CODE:
        raise ModelError(f"ramp gave {per_code:.1f} conversions a code, fewer than {MIN_PER_CODE}")
    inner, inl = linearity.histogram_inl(codes)
    _, hits = linearity.code_histogram(codes)

    with open(folder / f"ramp{tag}_inl.csv", "w") as file:
        file.write("code,hits,inl_lsb\n")
        for code, hit, value in zip(inner, hits, inl):
            file.write(f"{code},{hit},{value:.5f}\n")
    print(f"ramp{tag}_conversions_per_code = {per_code:.2f}")
    print(f"ramp{tag}_cpu_s = {seconds:.2f}")
    print(f"inl{tag}_lsb = {np.abs(inl).max():.4f}")


def run_sine(parameters, folder, seed, filt=False, chop=False):
    tag = mode_tag(filt, chop)
    amplitude = FULL_SCALE * 10 ** (SINE_DBFS / 20)
    phase = 2 * np.pi * SINE_PERIODS * np.arange(SINE_CONVERSIONS) / SINE_CONVERSIONS
    inputs = amplitude * np.sin(phase)
    dout, ovr, seconds = simulate(parameters, inputs, 128, folder, f"sine{tag}", seed, filt=filt, chop=chop)
    # a clipped conversion only lowers the figure, so a loop that overloads still gets its sndr
    print(f"sine{tag}_clipped = {int(ovr.sum())}")

    sndr = linearity.sndr_db(dout.astype(float), SINE_PERIODS)
    power = linearity.coherent_spectrum(dout.astype(float))
    full_scale_power = 32768.0 ** 2 / 2
    with open(folder / f"sine{tag}_spectrum.csv", "w") as file:
        file.write("bin,power_dbfs\n")
        for index, value in enumerate(power):
            file.write(f"{index},{10 * np.log10(max(value, 1e-30) / full_scale_power):.3f}\n")
    print(f"sine{tag}_cpu_s = {seconds:.2f}")
    print(f"sndr{tag}_db = {sndr:.3f}")


def run_points(parameters, folder, seed, inputs, cycles, noise, filt=False, chop=False):
    if not inputs:
        raise ModelError("points needs --inputs")
    name = f"points{cycles}{mode_tag(filt, chop)}"
    dout, ovr, _ = simulate(parameters, inputs, cycles, folder, name, seed, noise, filt, chop)
    for u, code, clipped in zip(inputs, dout, ovr):
        print(f"u = {u!r} dout = {code} ovr = {int(clipped)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters")
    parser.add_argument("modes", nargs="+", choices=("build", "ramp", "sine", "points"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(BUILD / "runs")))
    parser.add_argument("--seed", type=int, default=DEFAULT_SEED)
    parser.add_argument("--inputs", type=float, nargs="+", default=[])
    parser.add_argument("--cycles", type=int, choices=(32, 128), default=128)
    parser.add_argument("--no-noise", action="store_true")
    parser.add_argument("--filt", action="store_true", help="DOUT from the third accumulator")
    parser.add_argument("--chop", action="store_true", help="chop the integrator")
    options = parser.parse_args(argv)
    if options.seed < 0:
        parser.error("the seed must not be negative")

    try:
        parameters = load_parameters(options.parameters)
        build()
        folder = pathlib.Path(options.out)
        folder.mkdir(parents=True, exist_ok=True)
        for mode in options.modes:
            if mode == "ramp":
                run_ramp(parameters, folder, options.seed, options.filt, options.chop)
            elif mode == "sine":
                run_sine(parameters, folder, options.seed, options.filt, options.chop)
            elif mode == "points":
                run_points(parameters, folder, options.seed, options.inputs, options.cycles, not options.no_noise,
                           options.filt, options.chop)
    except (ModelError, ValueError, OSError) as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
