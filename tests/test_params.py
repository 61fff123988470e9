import importlib.util
import math
import os
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("params", ROOT / "benches" / "model" / "params.py")
params = importlib.util.module_from_spec(spec)
spec.loader.exec_module(params)

IDEAL = {"k": 2.5, "c": 1.0, "g": 1.0, "p": 1.0, "a": 0.4, "d": 1.0}


# figures printed by ngspice

def test_figures_parsed():
    text = "Circuit: adder\ng_b = 1.01333\n  g_a = -2.5e-3  \nweight = x\n"
    assert params.parse_figures(text, ["g_a", "g_b"]) == {"g_a": -2.5e-3, "g_b": 1.01333}


def test_missing_figure_fails():
    with pytest.raises(params.SimulationError, match="g_a"):
        params.parse_figures("g_b = 1.0\n", ["g_a", "g_b"])


def test_garbled_figure_fails():
    with pytest.raises(params.SimulationError):
        params.parse_figures("g_a = 1.0x\ng_b = 1.0\n", ["g_a", "g_b"])


def test_repeated_or_infinite_figure_fails():
    with pytest.raises(params.SimulationError, match="twice"):
        params.parse_figures("g_a = 1\ng_a = 2\n", ["g_a"])
    with pytest.raises(params.SimulationError):
        params.parse_figures("g_a = 1e999\n", ["g_a"])


# wrdata tables

def test_table_read(tmp_path):
    path = tmp_path / "wave"
    path.write_text(" 0 1 0 3\n 1e-9 2 1e-9 4\n")
    time, (first, second) = params.read_table(path, 2)
    assert time.tolist() == [0, 1e-9]
    assert first.tolist() == [1, 2] and second.tolist() == [3, 4]


def test_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(params.SimulationError, match="not written"):
        params.read_table(tmp_path / "absent", 1)
    path = tmp_path / "wave"
    path.write_text(" 0 1\n 1e-9 nan\n")
    with pytest.raises(params.SimulationError):
        params.read_table(path, 1)
    path.write_text(" 0 1\n 1e-9\n")
    with pytest.raises(params.SimulationError, match="unparsed"):
        params.read_table(path, 1)
    path.write_text(" 0 1\n")
    with pytest.raises(params.SimulationError):
        params.read_table(path, 1)


# noise integration

def test_single_pole_integrates_to_kt_over_c():
    resistance, capacitance, kelvin = 10e3, 1e-12, 300.0
    frequency = np.logspace(0, 12, 4001)
    pole = 1 / (2 * math.pi * resistance * capacitance)
    density = np.sqrt(4 * params.BOLTZMANN * kelvin * resistance / (1 + (frequency / pole) ** 2))
    variance = params.integrate_noise(frequency, density)
    assert variance == pytest.approx(params.BOLTZMANN * kelvin / capacitance, rel=1e-3)


def test_flat_density_integrates_as_power():
    variance = params.integrate_noise([1e3, 2e3, 3e3], [2e-9, 2e-9, 2e-9])
    assert variance == pytest.approx(4e-18 * 2e3)


def test_bad_spectrum_fails():
    with pytest.raises(params.SimulationError):
        params.integrate_noise([1e3, 2e3], [1e-9, -1e-9])
    with pytest.raises(params.SimulationError):
        params.integrate_noise([2e3, 1e3], [1e-9, 1e-9])
    with pytest.raises(params.SimulationError):
        params.integrate_noise([1e3], [1e-9])


# integrator fit

def integrate(p, a, d, inputs, bits, start=0.0):
    x = [start]
    for level, bit in zip(inputs, bits):
        x.append(p * x[-1] + a * (level - d * bit))
    return np.array(x)


def test_integrator_fit_known_answer():
    inputs = [level for level, _ in params.SEQUENCE]
    bits = [bit for _, bit in params.SEQUENCE]
    x = integrate(0.9995, 0.41, 0.98, inputs, bits, start=0.01)
    fit = params.fit_integrator(x, inputs, bits)
    assert fit["p"] == pytest.approx(0.9995, abs=1e-9)
    assert fit["a"] == pytest.approx(0.41, rel=1e-9)
    assert fit["d"] == pytest.approx(0.98, rel=1e-9)
    assert fit["fit_rms"] < 1e-12


def test_integrator_fit_with_given_leak():
    inputs = [level for level, _ in params.SEQUENCE]
    bits = [bit for _, bit in params.SEQUENCE]
    x = integrate(0.999, 0.39, 1.02, inputs, bits)
    fit = params.fit_integrator(x, inputs, bits, p=0.999)
    assert fit["a"] == pytest.approx(0.39, rel=1e-9)
    assert fit["d"] == pytest.approx(1.02, rel=1e-9)
    assert fit["p"] == 0.999


def test_integrator_sign_of_dac():
    inputs, bits = [0.5, 0.0, 0.0, -0.5, 0.25], [-1, 1, -1, 1, 1]
    x = integrate(1.0, 0.4, 1.0, inputs, bits)
    assert x[2] == pytest.approx(0.6 - 0.4)
    assert params.fit_integrator(x, inputs, bits, p=1.0)["d"] == pytest.approx(1.0)
    assert params.fit_integrator(x, inputs, [-bit for bit in bits], p=1.0)["d"] == pytest.approx(-1.0)


def test_integrator_wrong_length_fails():
    with pytest.raises(params.SimulationError):
        params.fit_integrator([0, 1, 2], [0, 0, 0], [1, 1, 1])


def test_integrator_sources_follow_the_sequence():
    sources = params.integrator_sources(1.8, [(0.5, -1), (0.0, 1)])
    dp = [float(value) for value in sources["DP"].split()]
    dn = [float(value) for value in sources["DN"].split()]
    dp_high = [dp[index] for index in range(0, len(dp), 2) if dp[index + 1] > 0.9]
    dn_high = [dn[index] for index in range(0, len(dn), 2) if dn[index + 1] > 0.9]
    assert dp_high and all(2.5e-6 < time < 3.1e-6 for time in dp_high)
    assert any(1.5e-6 < time < 2.1e-6 for time in dn_high) and not any(2.5e-6 < time < 3.1e-6 for time in dn_high)
    inp = [float(value) for value in sources["INP"].split()]
    assert inp[1] == pytest.approx(0.4 + 0.5 * params.VREF / 2)
    assert inp[-1] == pytest.approx(0.4)


# comparator threshold

def test_threshold_between_the_changing_strobes():
    levels = np.linspace(-3e-3, 3e-3, 7)
    assert params.threshold(levels, [-1, -1, -1, -1, 1, 1, 1]) == pytest.approx(0.5e-3)
    assert params.threshold(levels, [-1, -1, 1, 1, 1, 1, 1]) == pytest.approx(-1.5e-3)


def test_threshold_needs_one_clean_change():
    levels = np.linspace(-3e-3, 3e-3, 5)
    for bits in ([-1, 1, -1, 1, 1], [1, 1, 1, 1, 1], [-1, -1, -1, -1, -1], [1, 1, -1, -1, -1]):
        with pytest.raises(params.SimulationError):
            params.threshold(levels, bits)
    with pytest.raises(params.SimulationError):
        params.threshold(levels[::-1], [-1, -1, 1, 1, 1])


# decimated noise

def test_integrator_noise_passes_like_the_input():
    # with ideal parameters nx[j] reaches v[j + 1] alone, so its weight in A2 is M - 1 - j
    cycles = 128
    weights = np.arange(cycles - 1, 0, -1) / (cycles * (cycles + 1) / 2)
    assert params.decimated_noise(IDEAL, 0.0, 1.0, 0.0, cycles) == pytest.approx(
        math.sqrt(np.sum(weights ** 2)), rel=1e-9)
    assert params.decimated_noise(IDEAL, 0.0, 2.0, 0.0, cycles) == pytest.approx(
        2 * math.sqrt(np.sum(weights ** 2)), rel=1e-9)


def test_adder_noise_is_shaped():
    # nu and nz reach v as (1 - z^-1) n, so every sample weighs exactly 1 in A2
    cycles = 128
    weight = cycles * (cycles + 1) / 2
    assert params.decimated_noise(IDEAL, 1.0, 0.0, 0.0, cycles) == pytest.approx(math.sqrt(cycles) / weight)
    assert params.decimated_noise(IDEAL, 0.0, 0.0, 1.0, cycles) == pytest.approx(math.sqrt(cycles) / weight)


def test_leak_and_gain_error_change_the_integrator_noise():
    base = params.decimated_noise(IDEAL, 0.0, 1.0, 0.0)
    assert params.decimated_noise(dict(IDEAL, a=0.44), 0.0, 1.0, 0.0) != pytest.approx(base, rel=1e-4)
    assert params.decimated_noise(dict(IDEAL, p=0.99), 0.0, 1.0, 0.0) != pytest.approx(base, rel=1e-4)


def test_sources_add_in_power():
    one = params.decimated_noise(IDEAL, 0.0, 3e-4, 0.0)
    two = params.decimated_noise(IDEAL, 0.0, 0.0, 4e-3)
    both = params.decimated_noise(IDEAL, 0.0, 3e-4, 4e-3)
    assert both == pytest.approx(math.hypot(one, two))


# ngspice runs

def fake_ngspice(tmp_path, monkeypatch, output, status=0):
    tools = tmp_path / "bin"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\nprintf '%s\\n' '{output}'\nexit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    return params.Runner(tmp_path, "header.spice", "cells.spice")


def test_run_writes_the_deck_and_returns_the_log(tmp_path, monkeypatch):
    runner = fake_ngspice(tmp_path, monkeypatch, "x = 1")
    assert "x = 1" in runner.run("deck", "title\nr1 a 0 @R@\n.end\n", {"R": "1k"})
    deck = (tmp_path / "deck.sp").read_text().splitlines()
    assert deck[:3] == ["title", ".include header.spice", ".include cells.spice"]
    assert "r1 a 0 1k" in deck
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_failed_run_raises(tmp_path, monkeypatch):
    runner = fake_ngspice(tmp_path, monkeypatch, "x = 1", status=1)
    with pytest.raises(params.SimulationError, match="exited"):
        runner.run("deck", "title\n.end\n", {})


def test_aborted_analysis_raises(tmp_path, monkeypatch):
    runner = fake_ngspice(tmp_path, monkeypatch, "tran simulation(s) aborted")
    with pytest.raises(params.SimulationError, match="aborted"):
        runner.run("deck", "title\n.end\n", {})


def test_left_placeholder_raises(tmp_path, monkeypatch):
    runner = fake_ngspice(tmp_path, monkeypatch, "x = 1")
    with pytest.raises(params.SimulationError, match="placeholder"):
        runner.run("deck", "title\nr1 a 0 @R@\n.end\n", {})
