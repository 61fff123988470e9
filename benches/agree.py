#!/usr/bin/env python3
"""Agreement of the behavioural model with the transistors at one corner.

The whole circuit converts -90 %, +90 % and 0 of full scale at 32 cycles, as
conv32 does, and the model converts the same three inputs with the block
parameters simulated at the same corner. Prints both sets of codes and
code_diff, the largest difference of the 8-bit codes (DOUT[15:8]).
"""
import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "model"))
import conversion_error  # noqa: E402
import params  # noqa: E402
import strobes  # noqa: E402

FULL_SCALE = 0.75
INPUTS = {"dout_neg": -0.9 * FULL_SCALE, "dout_pos": 0.9 * FULL_SCALE, "dout_mid": 0.0}
MODEL_LINE = re.compile(r"^u = (\S+) dout = (-?\d+) ovr = ([01])$")


class AgreeError(Exception):
    pass


def code8(dout):
    if not -32768 <= dout <= 32767:
        raise AgreeError(f"{dout} is not a 16-bit code")
    return dout >> 8


def largest_difference(transistor, model):
    if set(transistor) != set(INPUTS) or set(model) != set(INPUTS):
        raise AgreeError("both sets need the codes at -90 %, +90 % and 0")
    return max(abs(code8(transistor[name]) - code8(model[name])) for name in INPUTS)


def read_model_codes(text):
    codes = {}
    by_input = {value: name for name, value in INPUTS.items()}
    for line in text.splitlines():
        match = MODEL_LINE.match(line.strip())
        if not match:
            continue
        u = float(match.group(1))
        name = next((by_input[value] for value in by_input if abs(value - u) < 1e-12), None)
        if name is None:
            raise AgreeError(f"the model converted an input that was not asked for: {u}")
        codes[name] = int(match.group(2))
    if set(codes) != set(INPUTS):
        raise AgreeError(f"the model gave codes for {sorted(codes)} only")
    return codes


def run(command, folder, log, extra_env=None):
    env = dict(os.environ)
    env.update(extra_env or {})
    with open(folder / log, "w") as out:
        result = subprocess.run(command, cwd=folder, env=env, stdout=out, stderr=subprocess.STDOUT)
    text = (folder / log).read_text(errors="replace")
    if result.returncode != 0:
        raise AgreeError(f"{' '.join(map(str, command))} exited with {result.returncode}:\n{text[-2000:]}")
    return text


def block_parameters(folder):
    folder.mkdir(parents=True, exist_ok=True)
    run([sys.executable, str(ROOT / "benches/model/params.py")], folder, "params.log",
        {"SIGNOFF_DIR": str(folder)})
    path = folder / "params.json"
    if not path.exists():
        raise AgreeError("the block simulations wrote no params.json")
    return path


def transistor_codes(folder):
    # the conv32 deck, run as the block simulations run theirs: with the corner's models and cells
    folder.mkdir(parents=True, exist_ok=True)
    runner = params.Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    deck = (ROOT / "benches/conv32.sp").read_text().replace("$ROOT", str(ROOT))
    try:
        text = runner.run("conv32", deck, {})
    except params.SimulationError as problem:
        raise AgreeError(str(problem)) from None
    figures = strobes.figures(str(folder / "strobes.dat"))
    return conversion_error.read_codes(text), figures


def model_codes(parameters, folder):
    # the transient has no device noise, so the model converts without its noise as well
    folder.mkdir(parents=True, exist_ok=True)
    inputs = [repr(value) for value in INPUTS.values()]
    text = run([sys.executable, str(ROOT / "model/run_model.py"), str(parameters), "points",
                "--cycles", "32", "--no-noise", "--out", str(folder), "--inputs", *inputs],
               folder, "model.log")
    return read_model_codes(text)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/agree"))
    parameters = block_parameters(folder / "params")
    model = model_codes(parameters, folder / "model")
    transistor, figures = transistor_codes(folder / "transistor")

    # a decision that changed inside the solver voids the transistor codes
    if figures["flips"] != 0 or figures["slips"] != 0:
        raise AgreeError(f"transistor run has {figures['flips']} flips and {figures['slips']} slips")

    for name in INPUTS:
        print(f"transistor_{name} = {transistor[name]}")
        print(f"model_{name} = {model[name]}")
    print(f"flips = {figures['flips']}")
    print(f"slips = {figures['slips']}")
    print(f"code_diff = {largest_difference(transistor, model)}")
    print("model parameters: " + json.dumps(json.loads(parameters.read_text()), sort_keys=True))


if __name__ == "__main__":
    try:
        main()
    except (AgreeError, OSError, ValueError, KeyError) as problem:
        print(f"agree: {problem}", file=sys.stderr)
        sys.exit(1)
