"""Difference-equation model of the Neptic loop and its decimation.

The adder output is carried as z, the voltage at the comparator inputs
divided by the adder's attenuation:

    z[n]   = ab x[n] + u - c v[n-1] + g z[n-1]
    v[n]   = sgn(z[n])
    x[n+1] = x[n] + (u - v[n])            (x scaled by b, so a b = ab)

g is the noise-coupling gain (buffer gain times the series-capacitor
loss), c the weight of the adder's DAC branch against its input branch.
With g = c = ab = 1 the error e[n] = v[n] - z[n] is shaped by (1 - z^-1)^2.
No bit is held into a conversion as the design is built: v[-1] = 0 and
e[-1] = 0, and the loop is odd-symmetric in u. A held bit of +1 or -1 can
still be given as v[-1] to model a bit held through the reset.
"""
import numpy as np

FULL_SCALE = 0.75


def _check_cycles(cycles):
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 2:
        raise ValueError(f"cycles must be an integer of at least 2, not {cycles!r}")


def _check_input(u):
    u = np.asarray(u, dtype=float)
    if not np.all(np.isfinite(u)):
        raise ValueError("input holds a value that is not a finite number")
    return u


def adder_coefficients(cycles, g=1.0, c=1.0, ab=1.0):
    """Linear form of z[cycles-1] in u, v[-1], v[0] .. v[cycles-1].

    Each state is a vector of coefficients over [u, v[-1], v[0], ...],
    stepped through the same equations as the loop with every v kept as
    a symbol. Returns (coefficient of u, coefficients of v[-1..cycles-2]).
    """
    _check_cycles(cycles)
    size = cycles + 2
    x = np.zeros(size)
    z = np.zeros(size)
    unit_u = np.zeros(size)
    unit_u[0] = 1.0
    for n in range(cycles):
        v_prev = np.zeros(size)
        v_prev[n + 1] = 1.0
        z = ab * x + unit_u - c * v_prev + g * z
        v_now = np.zeros(size)
        v_now[n + 2] = 1.0
        x = x + unit_u - v_now
    return z[0], -z[1:cycles + 1]


def decimation_weights(cycles, g=1.0, c=1.0, ab=1.0):
    """Weights of v[-1], v[0] .. v[cycles-1] and the scale W.

    z[M-1] = W u - sum(w[k] v[k]) and z[M-1] = v[M-1] - e[M-1], so
    sum(w[k] v[k]) + v[M-1] = W u + e[M-1]: the last bit gets weight 1.
    """
    scale, weights = adder_coefficients(cycles, g, c, ab)
    return np.append(weights, 1.0), scale


def brute_force_weights(cycles):
    """The same weights for g = c = ab = 1, summed term by term."""
    _check_cycles(cycles)
    weights = np.zeros(cycles + 1)
    weights[0] = 1.0
    for k in range(cycles):
        for m in range(k, cycles):
            weights[k + 1] += 1.0
    return weights, cycles * (cycles + 1) / 2


def run(u, cycles, g=1.0, c=1.0, ab=1.0, v_start=0.0, noise=None):
    """One conversion: returns bits v[-1..M-1], z[0..M-1] and x[0..M-1].

    v_start is v[-1], 0 for no held bit.

    noise, if given, is added to u in each cycle (input-referred, in VREF).
    """
    _check_cycles(cycles)
    u = float(_check_input(u))
    if v_start not in (-1.0, 0.0, 1.0):
        raise ValueError("v_start must be +1 or -1, or 0 for no held bit")
    bits = np.empty(cycles + 1)
    bits[0] = v_start
    zs = np.empty(cycles)
    xs = np.empty(cycles)
    x = 0.0
    z = 0.0
    for n in range(cycles):
        un = u if noise is None else u + noise[n]
        z = ab * x + un - c * bits[n] + g * z
        v = 1.0 if z >= 0.0 else -1.0
        zs[n] = z
        xs[n] = ab * x
        x = x + un - v
        bits[n + 1] = v
    return bits, zs, xs


def accumulate(bits, cycles):
    """The decimator: A1 += v, A2 += A1, with A2 preset to v[-1].

    With no held bit v[-1] = 0, so A2 starts at 0 as the decimator is built.
    """
    bits = np.asarray(bits)
    if bits.shape != (cycles + 1,) or not np.all(np.abs(bits[1:]) == 1) or abs(bits[0]) > 1:
        raise ValueError("bits must be v[-1] (+1, -1 or 0) and cycles values of +1 or -1")
    a1 = 0
    a2 = int(bits[0])
    for v in bits[1:]:
        a1 += int(v)
        a2 += a1
    return a2


def convert(u, cycles, **loop):
    """Unrounded estimate of u from one conversion."""
    bits, _, _ = run(u, cycles, **loop)
    return accumulate(bits, cycles) / (cycles * (cycles + 1) / 2)


def residues(inputs, cycles, **loop):
    """Estimate minus input, for each input."""
    inputs = _check_input(inputs)
    return np.array([convert(u, cycles, **loop) - u for u in inputs])


def peaks(inputs, cycles, **loop):
    """Largest |b x|, |y| and |e| over the given inputs."""
    bx = y = e = 0.0
    for u in _check_input(inputs):
        bits, zs, xs = run(u, cycles, **loop)
        bx = max(bx, np.abs(xs).max())
        y = max(y, np.abs(zs).max())
        e = max(e, np.abs(bits[1:] - zs).max())
    return bx, y, e


def sqnr_db(cycles, conversions=1024, dbfs=-1.0, bin_index=11, **loop):
    """SQNR of a sine sampled once a conversion, from the unrounded estimates."""
    amplitude = FULL_SCALE * 10 ** (dbfs / 20)
    n = np.arange(conversions)
    sine = amplitude * np.sin(2 * np.pi * bin_index * n / conversions)
    out = np.array([convert(u, cycles, **loop) for u in sine])
    spectrum = np.abs(np.fft.rfft(out)) ** 2
    signal = spectrum[bin_index]
    rest = spectrum.sum() - signal - spectrum[0]
    return 10 * np.log10(signal / rest)
