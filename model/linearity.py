"""INL from a ramp's code histogram, and SNDR of a coherent sine."""
import numpy as np


def _integer_codes(codes):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("codes must be a non-empty list of integers")
    if codes.dtype.kind not in "iu":
        if codes.dtype.kind != "f" or not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise ValueError("codes must be integers")
        codes = codes.astype(np.int64)
    return codes


def code_histogram(codes):
    """Codes strictly inside the two end codes reached, and the hits of each."""
    codes = _integer_codes(codes)
    low, high = codes.min(), codes.max()
    if high - low < 3:
        raise ValueError(f"the ramp reached only codes {low} to {high}")
    inner = np.arange(low + 1, high)
    hits = np.bincount(codes - low, minlength=high - low + 1)[1:-1]
    return inner, hits


def histogram_inl(codes):
    """INL in LSB at the lower transition of each inner code, endpoint corrected.

    The ramp must be uniform in its input. The transitions are placed by the
    cumulative hits, with the mean hit count of the inner codes as one LSB, so
    the lowest and highest transitions are exactly on the line. A positive INL
    is a transition reached at a higher input than the line puts it.
    """
    inner, hits = code_histogram(codes)
    if hits.sum() == 0:
        raise ValueError("no conversion fell inside the end codes")
    widths = hits / hits.mean()
    transitions = np.concatenate(([0.0], np.cumsum(widths)[:-1]))
    return inner, transitions - np.arange(inner.size)


def largest_inl(codes):
    _, inl = histogram_inl(codes)
    return float(np.abs(inl).max())


def hits_per_code(codes):
    _, hits = code_histogram(codes)
    return float(hits.mean())


def coherent_spectrum(samples):
    """One-sided power of each rfft bin, rectangular window.

    A sine of amplitude A in bin k gives A**2 / 2 in bin k.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 16:
        raise ValueError("samples must be a list of at least 16 values")
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples hold a value that is not a finite number")
    power = np.abs(np.fft.rfft(samples) / samples.size) ** 2
    power[1:(samples.size + 1) // 2] *= 2
    return power


def sndr_db(samples, signal_bin):
    """SNDR of a coherently sampled sine, rectangular window.

    Everything but DC and the signal bin counts as noise and distortion.
    The signal bin must hold the largest power, or the record is not the
    coherent sine it claims to be.
    """
    power = coherent_spectrum(samples)
    if isinstance(signal_bin, bool) or not isinstance(signal_bin, (int, np.integer)):
        raise ValueError(f"signal bin must be an integer, not {signal_bin!r}")
    if not 0 < signal_bin < power.size - 1:
        raise ValueError(f"signal bin {signal_bin} is outside 1 to {power.size - 2}")
    if int(np.argmax(power[1:])) + 1 != signal_bin:
        raise ValueError(f"the largest tone is not in bin {signal_bin}")
    rest = power[1:].sum() - power[signal_bin]
    if rest <= 0.0:
        raise ValueError("no noise at all: the record is not a converter's output")
    return float(10 * np.log10(power[signal_bin] / rest))
