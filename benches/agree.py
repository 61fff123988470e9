#!/usr/bin/env python3
"""Agreement of the behavioural model with the transistors at one corner.

The whole circuit converts the inputs of tests/cases/agree_inputs.txt in
their order at 32 cycles with CHOP and FILT high, and the model converts the
same inputs in the same modes with the block parameters simulated at the same
corner. Prints both sets of codes and code_diff, the largest difference of
the 8-bit codes (DOUT[15:8]).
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
import params  # noqa: E402
import strobes  # noqa: E402

FULL_SCALE = 0.75
CASES = ROOT / "tests" / "cases" / "agree_inputs.txt"
REQUIRED = {-0.9 * FULL_SCALE, 0.9 * FULL_SCALE, 0.0}
MODEL_LINE = re.compile(r"^u = (\S+) dout = (-?\d+) ovr = ([01])$")
CODE_LINE = re.compile(r"^\s*dout_(\w+)\s*=\s*(\S+)")
FIRST_START = 30.2e-6
SPACING = 38e-6
EDGE = 2e-9


class AgreeError(Exception):
    pass


def code8(dout):
    if not -32768 <= dout <= 32767:
        raise AgreeError(f"{dout} is not a 16-bit code")
    return dout >> 8


def read_inputs(text):
    """Names and inputs in their order; -90 %, +90 % and 0 must be among them."""
    inputs = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2 or not re.fullmatch(r"[a-z][a-z0-9]*", fields[0]):
            raise AgreeError(f"line {number} of the inputs is not a name and a number: {line!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise AgreeError(f"line {number} of the inputs is not a name and a number: {line!r}") from None
        if not abs(value) <= FULL_SCALE or fields[0] in inputs:
            raise AgreeError(f"line {number}: {fields[0]} = {fields[1]} is repeated or outside full scale")
        inputs[fields[0]] = value
    if not REQUIRED <= set(inputs.values()):
        raise AgreeError("the inputs must hold -90 %, +90 % and 0 of full scale")
    return inputs


def largest_difference(inputs, transistor, model):
    if set(transistor) != set(inputs) or set(model) != set(inputs):
        raise AgreeError(f"both sets need the codes of {', '.join(inputs)}")
    return max(abs(code8(transistor[name]) - code8(model[name])) for name in inputs)


def read_model_codes(inputs, text):
    codes = {}
    for line in text.splitlines():
        match = MODEL_LINE.match(line.strip())
        if not match:
            continue
        u = float(match.group(1))
        name = next((name for name, value in inputs.items() if abs(value - u) < 1e-12), None)
        if name is None:
            raise AgreeError(f"the model converted an input that was not asked for: {u}")
        codes[name] = int(match.group(2))
    if set(codes) != set(inputs):
        raise AgreeError(f"the model gave codes for {sorted(codes)} only")
    return codes


def read_transistor_codes(inputs, text):
    codes = {}
    for line in text.splitlines():
        match = CODE_LINE.match(line)
        if not match or match.group(1) not in inputs:
            continue
        try:
            number = float(match.group(2))
        except ValueError:
            raise AgreeError(f"dout_{match.group(1)} is not a number: {match.group(2)!r}") from None
        if number != round(number):
            raise AgreeError(f"dout_{match.group(1)} = {number} is not a whole code")
        codes[match.group(1)] = int(number)
    if set(codes) != set(inputs):
        raise AgreeError(f"the transistor run gave codes for {sorted(codes)} only")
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


def microseconds(seconds):
    return f"{seconds * 1e6:.4f}u"


def stimulus(inputs):
    """PWL points of INP, INN and START and the stop time: each input 1 us before its start."""
    inp, inn, start = ["0 {cm}"], ["0 {cm}"], ["0 0"]
    before = 0.0
    measures = []
    for index, (name, value) in enumerate(inputs.items()):
        begin = FIRST_START + index * SPACING
        change = begin - 1e-6
        for points, sign in ((inp, 1), (inn, -1)):
            points.append(f"{microseconds(change)} {{cm{sign * before / 2:+.6f}*vref}}")
            points.append(f"{microseconds(change + EDGE)} {{cm{sign * value / 2:+.6f}*vref}}")
        before = value
        for at, level in ((begin, "0"), (begin + EDGE, "{vdd}"), (begin + 1e-6, "{vdd}"), (begin + 1e-6 + EDGE, "0")):
            start.append(f"{microseconds(at)} {level}")
        measures += [f"meas tran ready_{name} when v(drdy)=$&half rise={index + 1}",
                     f"let at_{name} = ready_{name} + 0.5u",
                     f"meas tran dout_{name} find code at=$&at_{name}"]
    stop = FIRST_START + (len(inputs) - 1) * SPACING + 36.8e-6
    return {"INP": " ".join(inp), "INN": " ".join(inn), "START": " ".join(start),
            "TEND": microseconds(stop), "MEASURES": "\n".join(measures)}


def transistor_codes(inputs, folder):
    # run as the block simulations run theirs: with the corner's models and cells
    folder.mkdir(parents=True, exist_ok=True)
    runner = params.Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    deck = (ROOT / "benches/agree.sp").read_text().replace("$ROOT", str(ROOT))
    try:
        text = runner.run("agree", deck, stimulus(inputs))
    except params.SimulationError as problem:
        raise AgreeError(str(problem)) from None
    figures = strobes.figures(str(folder / "strobes.dat"))
    return read_transistor_codes(inputs, text), figures


def model_codes(inputs, parameters, folder):
    # the transient has no device noise, so the model converts without its noise as well
    folder.mkdir(parents=True, exist_ok=True)
    values = [repr(value) for value in inputs.values()]
    text = run([sys.executable, str(ROOT / "model/run_model.py"), str(parameters), "points",
                "--cycles", "32", "--filt", "--chop", "--no-noise", "--out", str(folder),
                "--inputs", *values], folder, "model.log")
    return read_model_codes(inputs, text)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/agree"))
    inputs = read_inputs(CASES.read_text())
    parameters = block_parameters(folder / "params")
    model = model_codes(inputs, parameters, folder / "model")
    transistor, figures = transistor_codes(inputs, folder / "transistor")

    # a decision that changed inside the solver voids the transistor codes
    if figures["flips"] != 0 or figures["slips"] != 0:
        raise AgreeError(f"transistor run has {figures['flips']} flips and {figures['slips']} slips")

    for name in inputs:
        print(f"transistor_{name} = {transistor[name]}")
        print(f"model_{name} = {model[name]}")
    print(f"flips = {figures['flips']}")
    print(f"slips = {figures['slips']}")
    print(f"code_diff = {largest_difference(inputs, transistor, model)}")
    print("model parameters: " + json.dumps(json.loads(parameters.read_text()), sort_keys=True))


if __name__ == "__main__":
    try:
        main()
    except (AgreeError, OSError, ValueError, KeyError) as problem:
        print(f"agree: {problem}", file=sys.stderr)
        sys.exit(1)
