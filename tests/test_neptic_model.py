import json
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from model import loop

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import run_model  # noqa: E402

IDEAL = {"corner": "tt", "a": 0.4, "k": 2.5, "c": 1.0, "d": 1.0, "g_a": 1.0, "g_b": 1.0, "p": 1.0,
         "offset": 0.0, "noise_u": 0.0, "noise_x": 0.0, "noise_z": 0.0}
SCALE = {128: 5419, 32: 84733}
INPUTS = [-0.7, -0.675, -0.31, 0.0, 0.0123, 0.3, 0.675, 0.74]


@pytest.fixture(scope="module")
def built():
    # a missing verilator must fail here, never skip
    assert shutil.which("verilator"), "verilator is not on PATH"
    run_model.build()


def ctrl_dout(a2, cycles):
    # neptic_ctrl: (A2 * SCALE + 512) >>> 10, saturated to 16 bits
    return int(np.clip((a2 * SCALE[cycles] + 512) // 1024, -32768, 32767))


def reference(u, cycles, g_first, g_second):
    x = z = v_prev = 0.0
    a1 = a2 = 0
    for n in range(cycles):
        g = g_first if n % 2 == 0 else g_second
        z = x + u - v_prev + g * z
        v = 1.0 if z > 0.0 else -1.0
        x = x + u - v
        v_prev = v
        a1 += int(v)
        a2 += a1
    return ctrl_dout(a2, cycles)


def simulate(parameters, inputs, cycles, folder, seed=1):
    dout, ovr, _ = run_model.simulate(parameters, inputs, cycles, folder, "test", seed)
    return dout, ovr


@pytest.mark.parametrize("cycles", [32, 128])
def test_ideal_model_matches_numpy_loop(built, tmp_path, cycles):
    dout, ovr = simulate(IDEAL, INPUTS, cycles, tmp_path)
    for u, code in zip(INPUTS, dout):
        bits, _, _ = loop.run(u, cycles)
        assert abs(code - ctrl_dout(loop.accumulate(bits, cycles), cycles)) <= 1, u
    assert not ovr.any()
    assert dout[INPUTS.index(0.675)] == -dout[INPUTS.index(-0.675)]


def test_over_range_clips(built, tmp_path):
    dout, ovr = simulate(IDEAL, [0.8, -0.8, 0.5], 32, tmp_path)
    assert list(dout[:2]) == [32767, -32768]
    assert list(ovr) == [True, True, False]


def test_each_capacitor_gets_its_own_gain(built, tmp_path):
    parameters = IDEAL | {"g_a": 1.04, "g_b": 0.93}
    dout, _ = simulate(parameters, INPUTS, 128, tmp_path)
    swapped, _ = simulate(IDEAL | {"g_a": 0.93, "g_b": 1.04}, INPUTS, 128, tmp_path)
    a_first = [reference(u, 128, 1.04, 0.93) for u in INPUTS]
    b_first = [reference(u, 128, 0.93, 1.04) for u in INPUTS]
    assert a_first != b_first
    assert list(dout) in (a_first, b_first)
    assert list(swapped) == (b_first if list(dout) == a_first else a_first)


def test_integrator_noise_has_its_rms_and_seed(built, tmp_path):
    sigma = 0.01
    parameters = IDEAL | {"noise_x": sigma}
    inputs = [0.1234] * 400
    first, _ = simulate(parameters, inputs, 128, tmp_path, seed=3)
    again, _ = simulate(parameters, inputs, 128, tmp_path, seed=3)
    other, _ = simulate(parameters, inputs, 128, tmp_path, seed=4)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)

    # the integrator input is weighted by M - k, as the signal is
    weights = np.arange(128, 0, -1)
    expected = sigma * np.sqrt(np.sum(weights ** 2)) / weights.sum() * 32768 / 0.75
    assert np.std(first) == pytest.approx(expected, rel=0.12)


def test_missing_parameter_fails(tmp_path):
    partial = dict(IDEAL)
    del partial["g_b"]
    path = tmp_path / "partial.json"
    path.write_text(json.dumps(partial))
    result = subprocess.run([sys.executable, str(ROOT / "model" / "run_model.py"), str(path), "ramp",
                             "--out", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "g_b" in result.stderr


@pytest.mark.parametrize("text", ['{"a": 1}', "[1, 2]", "not json",
                                  json.dumps(IDEAL | {"k": "2.5"}), json.dumps(IDEAL | {"noise_x": -1e-4})])
def test_garbled_parameters_fail(tmp_path, text):
    path = tmp_path / "garbled.json"
    path.write_text(text)
    with pytest.raises(run_model.ModelError):
        run_model.load_parameters(path)


def test_extra_keys_are_ignored(tmp_path):
    path = tmp_path / "extra.json"
    path.write_text(json.dumps(IDEAL | {"source": "adder_g"}))
    assert "source" not in run_model.load_parameters(path)


@pytest.mark.parametrize("output", ["0.5 100 0\n", "0.5 100 0\nconversions = 2\n", "garbage\nconversions = 1\n",
                                    "0.25 100 0\nconversions = 1\n", ""])
def test_unparsed_model_output_fails(tmp_path, monkeypatch, output):
    fake = tmp_path / "fake"
    fake.write_text(f"#!/bin/sh\nprintf '{output}'\n")
    fake.chmod(0o755)
    monkeypatch.setattr(run_model, "BINARY", fake)
    with pytest.raises(run_model.ModelError):
        run_model.simulate(IDEAL, [0.5], 128, tmp_path, "fake", 1)


def test_failing_model_fails(tmp_path, monkeypatch):
    fake = tmp_path / "fake"
    fake.write_text("#!/bin/sh\necho '0.5 100 0'\necho 'conversions = 1'\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setattr(run_model, "BINARY", fake)
    with pytest.raises(run_model.ModelError):
        run_model.simulate(IDEAL, [0.5], 128, tmp_path, "fake", 1)


def test_sparse_ramp_fails(built, tmp_path, monkeypatch):
    monkeypatch.setattr(run_model, "RAMP_PER_CODE", 8)
    with pytest.raises(run_model.ModelError, match="conversions a code"):
        run_model.run_ramp(IDEAL, tmp_path, 1)


def test_ramp_short_of_full_scale_fails(built, tmp_path, monkeypatch):
    monkeypatch.setattr(run_model, "RAMP_PER_CODE", 8)
    monkeypatch.setattr(run_model, "RAMP_END", 0.7)
    with pytest.raises(run_model.ModelError, match="ends of full scale"):
        run_model.run_ramp(IDEAL, tmp_path, 1)
