import numpy as np
import pytest

from model import linearity

CODES = 256
PER_CODE = 64


def ramp_codes(transitions):
    # a ramp from below the first transition to beyond the last, PER_CODE points a code
    inputs = np.arange(-2 * PER_CODE, (CODES + 2) * PER_CODE) / PER_CODE + 0.5 / PER_CODE
    return np.searchsorted(transitions, inputs, side="right") - 1


def bowed(bow):
    levels = np.arange(CODES + 1, dtype=float)
    return levels + bow * 4 * levels / CODES * (1 - levels / CODES)


def test_ideal_quantiser_has_no_inl():
    inner, inl = linearity.histogram_inl(ramp_codes(np.arange(CODES + 1)))
    assert inner[0] == 0 and inner[-1] == CODES - 1
    assert np.abs(inl).max() < 1e-9
    assert linearity.hits_per_code(ramp_codes(np.arange(CODES + 1))) == PER_CODE


@pytest.mark.parametrize("bow", [1.5, -0.7])
def test_quadratic_bow_gives_its_inl_with_its_sign(bow):
    inner, inl = linearity.histogram_inl(ramp_codes(bowed(bow)))
    expected = bowed(bow)[inner] - inner
    assert np.abs(inl - expected).max() < 2.0 / PER_CODE
    assert inl[CODES // 2] == pytest.approx(bow, abs=2.0 / PER_CODE)
    assert linearity.largest_inl(ramp_codes(bowed(bow))) == pytest.approx(abs(bow), abs=2.0 / PER_CODE)


def test_end_codes_are_left_out():
    codes = np.concatenate((np.full(500, -7), np.repeat(np.arange(-6, 6), 10), np.full(900, 6)))
    inner, hits = linearity.code_histogram(codes)
    assert inner[0] == -6 and inner[-1] == 5
    assert np.all(hits == 10)
    assert linearity.largest_inl(codes) == 0.0


def test_a_missing_code_is_kept_in_the_histogram():
    codes = np.concatenate((np.arange(10), np.arange(11, 20))).repeat(4)
    inner, hits = linearity.code_histogram(codes)
    assert hits[inner == 10] == 0
    _, inl = linearity.histogram_inl(codes)
    assert inl[inner == 11] == pytest.approx(9 * 18 / 17 - 10, abs=1e-9)


@pytest.mark.parametrize("codes", [[], [3, 3, 3], [1.5, 2, 3, 4, 5], [0, 1, np.nan, 3, 9], "0 1 2 3", [[0, 1], [2, 3]]])
def test_garbled_codes_raise(codes):
    with pytest.raises((ValueError, TypeError)):
        linearity.histogram_inl(codes)


def test_sndr_of_a_sine_with_white_noise():
    count = 4096
    amplitude = 1000.0
    sigma = 0.5
    sine = amplitude * np.sin(2 * np.pi * 67 * np.arange(count) / count)
    noise = np.random.default_rng(5).normal(0.0, sigma, count)
    expected = 10 * np.log10(amplitude ** 2 / 2 / sigma ** 2)
    assert linearity.sndr_db(sine + noise, 67) == pytest.approx(expected, abs=0.2)
    assert linearity.sndr_db(sine + 2 * noise, 67) == pytest.approx(expected - 6.02, abs=0.2)
    assert linearity.sndr_db(sine + noise + 300.0, 67) == pytest.approx(expected, abs=0.2)


def test_harmonic_counts_against_sndr():
    count = 4096
    phase = 2 * np.pi * 67 * np.arange(count) / count
    samples = np.sin(phase) + 0.01 * np.sin(3 * phase)
    assert linearity.sndr_db(samples, 67) == pytest.approx(40.0, abs=0.01)


def test_spectrum_puts_a_sines_power_in_its_bin():
    count = 1024
    power = linearity.coherent_spectrum(3.0 * np.cos(2 * np.pi * 11 * np.arange(count) / count))
    assert power[11] == pytest.approx(4.5)
    assert power.sum() == pytest.approx(4.5)


@pytest.mark.parametrize("samples, signal_bin", [
    (np.zeros(4096), 67),
    (np.sin(2 * np.pi * 67 * np.arange(4096) / 4096), 66),
    (np.sin(2 * np.pi * 67 * np.arange(4096) / 4096), 0),
    (np.sin(2 * np.pi * 67 * np.arange(4096) / 4096), 3000),
    (np.sin(2 * np.pi * 67 * np.arange(4096) / 4096), 67.0),
    (np.full(4096, np.nan), 67),
    (np.arange(8.0), 1),
])
def test_garbled_sine_raises(samples, signal_bin):
    with pytest.raises(ValueError):
        linearity.sndr_db(samples, signal_bin)
