import numpy as np
import pytest

from model import loop

LSB12 = 1.5 / 4096
LSB8 = 1.5 / 256
INPUTS = np.linspace(-0.75, 0.75, 4001)


def test_no_held_bit_is_the_default_and_gives_zero_at_midscale():
    bits, _, _ = loop.run(0.0, 128)
    assert bits[0] == 0
    assert loop.accumulate(bits, 128) == 0


def three_point_error_lsb8(v_start):
    # unrounded estimates at -90 %, +90 % and 0, in LSB8 on the line through the ends
    negative, positive, middle = (loop.convert(u, 32, v_start=v_start) for u in (-0.675, 0.675, 0.0))
    lsb = (positive - negative) / (0.9 * 256)
    return abs(middle - (negative + positive) / 2) / lsb


def test_held_bit_breaks_the_three_point_error_at_32_cycles():
    assert three_point_error_lsb8(1.0) == pytest.approx(0.97, abs=0.01)
    assert three_point_error_lsb8(0.0) == 0.0
    negative, positive, middle = (loop.accumulate(loop.run(u, 32)[0], 32) for u in (-0.675, 0.675, 0.0))
    assert (negative, positive, middle) == (-positive, positive, 0)


@pytest.mark.parametrize("start", [1.0, -1.0, 0.0])
def test_accumulators_equal_the_adder_output_expression(start):
    # A2 = W u + e[M-1] exactly, whatever the input and the held bit
    for u in (-0.7, -0.31, 0.0, 0.123, 0.74):
        bits, zs, _ = loop.run(u, 128, v_start=start)
        error = bits[-1] - zs[-1]
        assert loop.accumulate(bits, 128) == pytest.approx(8256 * u + error, abs=1e-9)


@pytest.mark.parametrize("cycles", [32, 128])
def test_derived_weights_equal_brute_force_sum(cycles):
    weights, scale = loop.decimation_weights(cycles)
    brute, brute_scale = loop.brute_force_weights(cycles)
    assert scale == brute_scale == cycles * (cycles + 1) / 2
    assert np.array_equal(weights, brute)
    assert weights[1] == cycles and weights[-1] == 1 and weights[0] == 1


def test_weights_follow_the_loop_gain():
    weights, _ = loop.decimation_weights(32, g=0.9)
    plain, _ = loop.decimation_weights(32)
    assert not np.allclose(weights, plain)


def test_residue_table_at_128_cycles():
    residue = loop.residues(INPUTS, 128) / LSB12
    assert np.abs(residue).max() == pytest.approx(1.56, rel=0.1)
    assert np.sqrt(np.mean(residue ** 2)) == pytest.approx(0.28, rel=0.1)


def test_residue_table_at_32_cycles():
    residue = loop.residues(INPUTS, 32) / LSB8
    assert np.abs(residue).max() == pytest.approx(1.37, rel=0.1)
    assert np.sqrt(np.mean(residue ** 2)) == pytest.approx(0.27, rel=0.1)


def test_peaks_of_bx_y_and_e():
    # the plan's grid of 20,001 inputs: the peaks of y and e need the fine grid
    bx, y, e = loop.peaks(np.linspace(-0.75, 0.75, 20001), 128)
    assert bx == pytest.approx(1.84, rel=0.02)
    assert y == pytest.approx(7.0, rel=0.02)
    assert e == pytest.approx(6.0, rel=0.02)
    bx32, y32, _ = loop.peaks(INPUTS, 32)
    assert bx32 == pytest.approx(1.76, rel=0.02)
    assert y32 == pytest.approx(5.6, rel=0.02)


def test_sqnr_against_noise_coupling_gain():
    ideal = loop.sqnr_db(128)
    low = loop.sqnr_db(128, g=0.95)
    assert ideal == pytest.approx(74.0, abs=0.2)
    assert low < ideal - 1.5
    assert loop.sqnr_db(128, g=0.98) > 73.0


def test_plain_first_order_loop_is_far_worse():
    # g = 0 removes the noise coupling: the residue grows by an order of magnitude
    residue = loop.residues(INPUTS[::10], 128, g=0.0) / LSB12
    assert np.abs(residue).max() > 10


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "0.1x"])
def test_garbled_input_raises(bad):
    with pytest.raises(ValueError):
        loop.run(bad, 128)


@pytest.mark.parametrize("cycles", [0, 1, 12.5, True, "128"])
def test_garbled_cycle_count_raises(cycles):
    with pytest.raises(ValueError):
        loop.decimation_weights(cycles)


def test_garbled_bits_raise():
    with pytest.raises(ValueError):
        loop.accumulate(np.ones(10), 128)
    with pytest.raises(ValueError):
        loop.accumulate(np.array([1.0, 0.5, -1.0]), 2)
