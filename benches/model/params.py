#!/usr/bin/env python3
import json
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
BOLTZMANN = 1.380649e-23
LSB12 = 1.5 / 4096
VREF = float(os.environ.get("SIGNOFF_VREF", "0.8"))
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# integrator sequence: input u and bit v of cycles 1 to 10, so that x swings over about +-0.6 VREF
# and no column of the fit follows another
SEQUENCE = [(0.5, -1), (0.0, 1), (0.0, -1), (-0.5, 1), (-0.5, 1),
            (0.0, -1), (0.0, 1), (0.5, -1), (0.25, 1), (0.25, -1)]
CYCLE = 1e-6
READ_AT = 0.53e-6

# comparator ramps: coarse over +-30 mV, then fine around the coarse threshold
STROBE_START = 200e-9
STROBE_PERIOD = 50e-9


class SimulationError(RuntimeError):
    pass


def parse_figures(text, names):
    """Figures printed as `name = number`; each must appear exactly once and be finite."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(" + NUMBER + r")\s*", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise SimulationError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("missing figures: " + ", ".join(missing))
    for name, value in found.items():
        if not math.isfinite(value):
            raise SimulationError(f"{name} is not finite")
    return found


def read_table(path, columns):
    """A wrdata file: x,y pairs, one pair a vector; returns the x column and each y column."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * columns:
            raise SimulationError(f"{path.name}: unparsed line {line!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SimulationError(f"{path.name}: unparsed line {line!r}") from None
    if len(rows) < 2:
        raise SimulationError(f"{path.name} holds fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds a value that is not finite")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def integrate_noise(frequency, density):
    """Variance in V^2 from an output noise density in V/sqrt(Hz), trapezoidal in frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise SimulationError("noise spectrum too short or ragged")
    if np.any(np.diff(frequency) <= 0):
        raise SimulationError("noise frequencies do not rise")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise SimulationError("noise density negative or not finite")
    power = density ** 2
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency)))


def fit_integrator(x, u, v, p=None):
    """Least-squares fit of x[n+1] = p x[n] + a u[n] - (a d) v[n], with p free or given."""
    x = np.asarray(x, dtype=float)
    u = np.asarray(u, dtype=float)
    v = np.asarray(v, dtype=float)
    if x.size != u.size + 1 or u.size != v.size or u.size < 4:
        raise SimulationError("integrator sequence has the wrong length")
    if p is None:
        design = np.column_stack([x[:-1], u, -v])
        target = x[1:]
    else:
        design = np.column_stack([u, -v])
        target = x[1:] - p * x[:-1]
    solution, *_ = np.linalg.lstsq(design, target, rcond=None)
    residual = target - design @ solution
    if p is None:
        p, a, ad = (float(value) for value in solution)
    else:
        a, ad = (float(value) for value in solution)
    return {"p": float(p), "a": a, "d": ad / a, "fit_rms": float(np.sqrt(np.mean(residual ** 2)))}


def threshold(levels, bits):
    """Input level at which the decisions change from -1 to +1 over a rising ramp."""
    levels = np.asarray(levels, dtype=float)
    bits = np.asarray(bits)
    if levels.size < 2 or levels.size != bits.size or np.any(np.diff(levels) <= 0):
        raise SimulationError("comparator ramp must rise over at least two strobes")
    if not np.all((bits == 1) | (bits == -1)):
        raise SimulationError("comparator decisions must be +1 or -1")
    changes = np.flatnonzero(np.diff(bits) != 0)
    if changes.size != 1 or bits[0] != -1:
        raise SimulationError(f"comparator changed {changes.size} times over the ramp, not once from -1")
    index = changes[0]
    return float((levels[index] + levels[index + 1]) / 2)


def decimated_noise(params, sigma_u, sigma_x, sigma_z, cycles=128):
    """Rms error of the estimate A2/W in u units from white per-cycle noise at nu, nx and nz.

    The quantizer is taken as v = z plus an error that the noise does not move, so each source's
    effect on A2 is linear and follows from its impulse responses through the model's equations.
    """
    k, c, g, p, a, d = (params[name] for name in ("k", "c", "g", "p", "a", "d"))
    weight = cycles * (cycles + 1) / 2

    def response(source, start):
        x, z_last, v_last, total = 0.0, 0.0, 0.0, 0.0
        for n in range(cycles):
            unit = 1.0 if n == start else 0.0
            z = k * x + (unit if source in ("u", "z") else 0.0) - c * v_last + g * z_last
            v = z
            total += (cycles - n) * v
            x = p * x + a * ((unit if source == "x" else 0.0) - d * v)
            z_last, v_last = z, v
        return total / weight

    variance = 0.0
    for source, sigma in (("u", sigma_u), ("x", sigma_x), ("z", sigma_z)):
        gains = np.array([response(source, start) for start in range(cycles)])
        variance += sigma ** 2 * float(np.sum(gains ** 2))
    return math.sqrt(variance)


def pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def integrator_sources(vdd, sequence):
    """PWL text of the inputs and dac phases for cycle 0 (reset) and the cycles of sequence."""
    edge = 2e-9
    inp, inn = [(0.0, 0.4 + sequence[0][0] * VREF / 2)], [(0.0, 0.4 - sequence[0][0] * VREF / 2)]
    for cycle, (level, _) in enumerate(sequence[1:], start=2):
        change = (cycle - 1) * CYCLE + 0.8e-6
        for wave, sign in ((inp, 1), (inn, -1)):
            wave += [(change, wave[-1][1]), (change + edge, 0.4 + sign * level * VREF / 2)]
    dp, dn = [(0.0, 0.0)], [(0.0, 0.0)]
    bits = [-1] + [bit for _, bit in sequence]
    for cycle, bit in enumerate(bits):
        wave = dp if bit > 0 else dn
        rise, fall = cycle * CYCLE + 555e-9, cycle * CYCLE + 1008e-9
        wave += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    inverted = [[(time, vdd - value) for time, value in wave] for wave in (dp, dn)]
    return {"INP": pwl(inp), "INN": pwl(inn), "DP": pwl(dp), "DN": pwl(dn),
            "DPB": pwl(inverted[0]), "DNB": pwl(inverted[1])}


class Runner:
    def __init__(self, directory, header, netlist):
        self.directory = pathlib.Path(directory)
        self.header = header
        self.netlist = netlist
        self.cpu = 0.0
        (self.directory / ".spiceinit").write_text(
            "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")

    def run(self, name, template, substitutions):
        title, body = template.split("\n", 1)
        for key, value in substitutions.items():
            body = body.replace(f"@{key}@", str(value))
        if re.search(r"@[A-Z0-9_]+@", body):
            raise SimulationError(f"{name}: a placeholder is left in the deck")
        deck = self.directory / f"{name}.sp"
        deck.write_text(f"{title}\n.include {self.header}\n.include {self.netlist}\n{body}")
        log = self.directory / f"{name}.log"
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.directory,
                                    stdout=output, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        text = log.read_text(errors="replace")
        if result.returncode != 0:
            raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
        for pattern in ("simulation(s) aborted", "Error:", "singular matrix", "Timestep too small"):
            if pattern in text:
                raise SimulationError(f"{name}: {pattern} in {log.name}")
        return text


def measure_adder(runner, reltol="1e-4"):
    text = runner.run("adder", (HERE / "adder.sp").read_text(), {"RELTOL": reltol})
    adder = parse_figures(text, ["g_a", "g_b", "weight_x", "weight_v", "attenuation", "phases_ok"])
    if adder["phases_ok"] != 1:
        raise SimulationError("adder: the phases or decisions did not follow the logic")
    return {"k": adder["weight_x"], "c": adder["weight_v"], "g_a": adder["g_a"], "g_b": adder["g_b"],
            "attenuation": adder["attenuation"]}


def measure_integrator(runner, vdd, ota_gain_db, reltol="1e-4"):
    sources = integrator_sources(vdd, SEQUENCE)
    stop = (len(SEQUENCE) + 1) * CYCLE + 0.6e-6
    runner.run("integrator", (HERE / "integrator.sp").read_text(),
               dict(sources, TSTOP=f"{stop:.6g}", OUT="integrator.txt", RELTOL=reltol))
    time, (x_volts,) = read_table(runner.directory / "integrator.txt", 1)
    reads = [(cycle + 1) * CYCLE + READ_AT for cycle in range(len(SEQUENCE) + 1)]
    if time[-1] < reads[-1]:
        raise SimulationError("integrator: transient ended early")
    x = np.interp(reads, time, x_volts) / VREF
    inputs = [level for level, _ in SEQUENCE]
    bits = [bit for _, bit in SEQUENCE]

    # the ten steps carry errors of about 1e-4 VREF that a free fit puts into p (1.0001 at tt on
    # the extracted core, 0.99992 on the schematic), so p comes from the ota's gain instead:
    # p = 1/(1 + a/A0), because finite gain leaves x/A0 on the summing node, which cs takes
    # away at every reset of its top plate
    free = fit_integrator(x, inputs, bits)
    p = 1 / (1 + free["a"] / 10 ** (ota_gain_db / 20))
    fit = fit_integrator(x, inputs, bits, p=p)
    return {"p": p, "a": fit["a"], "d": fit["d"], "integrator_fit_rms": fit["fit_rms"],
            "p_free_fit": free["p"], "integrator_free_fit_rms": free["fit_rms"],
            "x_after_reset": float(x[0])}


def measure_integrator_noise(runner, vdd, temperature):
    text = runner.run("noise_int", (HERE / "noise_int.sp").read_text(), {"OUT": "noise_int", "VDD": vdd})
    ota = parse_figures(text, ["op_check_mv", "ota_gain_db"])
    if ota["op_check_mv"] > 5:
        raise SimulationError(f"noise_int: operating point {ota['op_check_mv']:.2f} mV off the transient")
    variance = {}
    for probe in ("ci", "cs"):
        frequency, (density,) = read_table(runner.directory / f"noise_int_{probe}", 1)
        variance[probe] = integrate_noise(frequency, density)

    # cs holds about 0.4 pF: far less than its kT/C means that the switches made no noise
    if variance["cs"] < BOLTZMANN * (temperature + 273.15) / 10e-12:
        raise SimulationError("noise_int: the sampling switches make almost no noise")
    return {"ota_gain_db": ota["ota_gain_db"], "variance_ci": variance["ci"], "variance_cs": variance["cs"],
            "cs_noise_equivalent_ff": 2 * BOLTZMANN * (temperature + 273.15) / variance["cs"] * 1e15}


def measure_gate_noise(runner, attenuation):
    text = runner.run("gate_noise", (HERE / "gate_noise.sp").read_text(), {"OUT": "gate_noise"})
    gains = parse_figures(text, ["node_gain", "gate_gain", "gate_op_mv"])
    if gains["gate_op_mv"] > 20:
        raise SimulationError(f"gate_noise: gates {gains['gate_op_mv']:.1f} mV off vcmo in the operating point")
    variance = {}
    for probe in ("gate", "node", "buf"):
        frequency, (density,) = read_table(runner.directory / f"gate_noise_{probe}", 1)
        variance[probe] = integrate_noise(frequency, density)

    # the adder node is sampled twice a cycle with the same capacitance, once as p2 opens and
    # once, tracking, at the strobe; the gate adds its own switch noise on top of the node's
    coupling = gains["gate_gain"] / gains["node_gain"]
    gate_own = variance["gate"] - coupling ** 2 * variance["node"]
    if gate_own <= 0:
        raise SimulationError("gate_noise: the gates hold less noise than the adder node gives them")
    return {"noise_u": math.sqrt(2 * variance["node"]) / (gains["node_gain"] * VREF),
            "noise_z": math.sqrt(variance["buf"] + gate_own) / (attenuation * VREF),
            "noise_z_buffer": math.sqrt(variance["buf"]) / (attenuation * VREF),
            "noise_z_gate": math.sqrt(gate_own) / (attenuation * VREF),
            "attenuation_ac": gains["gate_gain"]}


def measure_offset(runner, vdd, attenuation):
    template = (HERE / "comp_offset.sp").read_text()
    centre, span, strobes = 0.0, 30e-3, 31
    for name in ("comp_coarse", "comp_fine"):
        times = STROBE_START + STROBE_PERIOD * np.arange(strobes)
        end = times[-1] + STROBE_PERIOD
        runner.run(name, template, {"LO": f"{centre - span:.6g}", "HI": f"{centre + span:.6g}",
                                    "T0": f"{STROBE_START:.6g}", "T1": f"{end:.6g}",
                                    "PERIOD": f"{STROBE_PERIOD:.6g}", "TSTOP": f"{end:.6g}",
                                    "OUT": f"{name}.txt"})
        time, (difference, q) = read_table(runner.directory / f"{name}.txt", 2)
        levels = np.interp(times - 1e-9, time, difference)
        bits = np.where(np.interp(times + 40e-9, time, q) > vdd / 2, 1, -1)
        centre = threshold(levels, bits)
        span, strobes = 1.5e-3, 31
    return {"offset": centre / (attenuation * VREF), "comp_threshold_mv": centre * 1e3}


def measure(runner, vdd, temperature):
    results = measure_adder(runner)
    results.update(measure_integrator_noise(runner, vdd, temperature))
    results.update(measure_integrator(runner, vdd, results["ota_gain_db"]))
    results["ab"] = results["a"] * results["k"]

    # ngspice has no periodic noise analysis, so each noise figure is an estimate: the stationary
    # .noise of one phase's network, integrated up to 10 GHz and taken as one frozen sample a
    # cycle. the integrator holds ci's sample at the end of the integrating phase (ota, dac
    # switches) and cs's at the end of the sampling phase (input and top-plate switches)
    noise_integrating = math.sqrt(results.pop("variance_ci")) / (results["a"] * VREF)
    noise_sampling = math.sqrt(results.pop("variance_cs")) / VREF
    results.update(noise_x=math.hypot(noise_integrating, noise_sampling),
                   noise_x_integrating=noise_integrating, noise_x_sampling=noise_sampling)

    results.update(measure_gate_noise(runner, results["attenuation"]))
    results.update(measure_offset(runner, vdd, results["attenuation"]))
    loop = dict(results, g=(results["g_a"] + results["g_b"]) / 2)
    results["noise_lsb12"] = decimated_noise(
        loop, results["noise_u"], results["noise_x"], results["noise_z"]) / LSB12
    results["noise_lsb12_u"] = decimated_noise(loop, results["noise_u"], 0, 0) / LSB12
    results["noise_lsb12_x"] = decimated_noise(loop, 0, results["noise_x"], 0) / LSB12
    results["noise_lsb12_z"] = decimated_noise(loop, 0, 0, results["noise_z"]) / LSB12
    return results


def main():
    directory = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    runner = Runner(directory, header, netlist)
    try:
        results = measure(runner, vdd, temperature)
    except (SimulationError, OSError) as error:
        print(f"params: {error}", file=sys.stderr)
        return 1
    results["cpu_s"] = runner.cpu
    keys = ["a", "k", "c", "d", "g_a", "g_b", "p", "offset", "noise_u", "noise_x", "noise_z"]
    output = {"corner": corner}
    output.update({key: results[key] for key in keys})
    output.update({key: value for key, value in results.items() if key not in keys})
    (pathlib.Path(directory) / "params.json").write_text(json.dumps(output, indent=2) + "\n")
    for key, value in output.items():
        if key != "corner":
            print(f"{key} = {value:.6g}")
    print("noise_lsb12 is an estimate from .noise of each phase (no periodic noise analysis in ngspice), "
          "after 128-cycle decimation, at the corner's temperature")
    return 0


if __name__ == "__main__":
    sys.exit(main())
