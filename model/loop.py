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

An integrator offset vos enters as the input does, but at the integrator
alone: x[n+1] = x[n] + (u - v[n] + c[n] vos), with c[n] the chopper's sign
(+1 in every cycle when the integrator is not chopped).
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


def chopper_sequence(cycles, slip=0):
    """c[0..M-1] = (-1)^(number of ones in n), shifted by slip cycles.

    slip = 1 gives each cycle the sign of the cycle before (cycle 0 then
    keeps the reset cycle's +1), slip = -1 the sign of the cycle after.
    """
    _check_cycles(cycles)
    if slip not in (-1, 0, 1):
        raise ValueError(f"slip must be -1, 0 or 1, not {slip!r}")
    n = np.arange(cycles) - slip
    signs = np.array([1.0 if bin(k).count("1") % 2 == 0 else -1.0 for k in np.maximum(n, 0)])
    signs[n < 0] = 1.0
    return signs


def run(u, cycles, g=1.0, c=1.0, ab=1.0, v_start=0.0, noise=None, vos=0.0, chopper=None):
    """One conversion: returns bits v[-1..M-1], z[0..M-1] and x[0..M-1].

    v_start is v[-1], 0 for no held bit.

    noise, if given, is added to u in each cycle (input-referred, in VREF).
    vos is the integrator's offset, multiplied in cycle n by chopper[n]
    (+1 in every cycle if chopper is None).
    """
    _check_cycles(cycles)
    u = float(_check_input(u))
    if v_start not in (-1.0, 0.0, 1.0):
        raise ValueError("v_start must be +1 or -1, or 0 for no held bit")
    vos = float(_check_input(vos))
    signs = np.ones(cycles) if chopper is None else np.asarray(chopper, dtype=float)
    if signs.shape != (cycles,) or not np.all(np.abs(signs) == 1):
        raise ValueError("chopper must hold +1 or -1 for each cycle")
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
        x = x + un - v + signs[n] * vos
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


def accumulate_third(bits, cycles):
    """FILT's decimator: A3 += A2 after each update of A2, from zero."""
    bits = np.asarray(bits)
    if bits.shape != (cycles + 1,) or not np.all(np.abs(bits[1:]) == 1) or abs(bits[0]) > 1:
        raise ValueError("bits must be v[-1] (+1, -1 or 0) and cycles values of +1 or -1")
    a1 = 0
    a2 = int(bits[0])
    a3 = 0
    for v in bits[1:]:
        a1 += int(v)
        a2 += a1
        a3 += a2
    return a3


def third_weights(cycles):
    """Weights (M - k)(M - k + 1)/2 of v[0] .. v[M-1] in A3, and W3 = M(M+1)(M+2)/6."""
    _check_cycles(cycles)
    left = cycles - np.arange(cycles)
    return left * (left + 1) // 2, cycles * (cycles + 1) * (cycles + 2) // 6


def brute_force_third_weights(cycles):
    """The weight of each bit in A3, from the accumulators run on that bit alone."""
    _check_cycles(cycles)
    weights = np.zeros(cycles, dtype=np.int64)
    for k in range(cycles):
        a1 = a2 = a3 = 0
        for n in range(cycles):
            a1 += 1 if n == k else 0
            a2 += a1
            a3 += a2
        weights[k] = a3
    return weights


def scale(cycles, filt=False):
    """W or W3, the value of A2 or A3 at u = 1 in the ideal loop."""
    _check_cycles(cycles)
    return third_weights(cycles)[1] if filt else cycles * (cycles + 1) // 2


def convert(u, cycles, filt=False, **loop):
    """Unrounded estimate of u from one conversion, from A2, or from A3 with filt."""
    bits, _, _ = run(u, cycles, **loop)
    total = accumulate_third(bits, cycles) if filt else accumulate(bits, cycles)
    return total / scale(cycles, filt)


def residues(inputs, cycles, filt=False, **loop):
    """Estimate minus input, for each input."""
    inputs = _check_input(inputs)
    return np.array([convert(u, cycles, filt, **loop) - u for u in inputs])


def peaks(inputs, cycles, **loop):
    """Largest |b x|, |y| and |e| over the given inputs."""
    bx = y = e = 0.0
    for u in _check_input(inputs):
        bits, zs, xs = run(u, cycles, **loop)
        bx = max(bx, np.abs(xs).max())
        y = max(y, np.abs(zs).max())
        e = max(e, np.abs(bits[1:] - zs).max())
    return bx, y, e


def sqnr_db(cycles, conversions=1024, dbfs=-1.0, bin_index=11, filt=False, **loop):
    """SQNR of a sine sampled once a conversion, from the unrounded estimates."""
    amplitude = FULL_SCALE * 10 ** (dbfs / 20)
    n = np.arange(conversions)
    sine = amplitude * np.sin(2 * np.pi * bin_index * n / conversions)
    out = np.array([convert(u, cycles, filt, **loop) for u in sine])
    spectrum = np.abs(np.fft.rfft(out)) ** 2
    signal = spectrum[bin_index]
    rest = spectrum.sum() - signal - spectrum[0]
    return 10 * np.log10(signal / rest)


def gain_fit(inputs, cycles, filt=False, **loop):
    """Least-squares gain error of the estimates, and the residues about that line."""
    inputs = _check_input(inputs)
    estimates = np.array([convert(u, cycles, filt, **loop) for u in inputs])
    slope, intercept = np.polyfit(inputs, estimates, 1)
    return slope - 1.0, estimates - (slope * inputs + intercept)


def offset_weights(cycles, filt=False):
    """Weights of the integrator's input in cycles 0 .. M-1 in A2 or A3.

    x[n] sums the integrator's input up to cycle n-1, and the adder sums x,
    so an input in cycle k reaches z[M-1] with weight M-1-k, and A3 with the
    sum of that over every shorter conversion, (M-1-k)(M-k)/2.
    """
    _check_cycles(cycles)
    left = cycles - 1 - np.arange(cycles)
    return left * (left + 1) // 2 if filt else left


def offset_left(cycles, filt=False, slip=0):
    """Share of a constant vos that the chopped weights leave in the estimate."""
    signs = chopper_sequence(cycles, slip)
    return float(np.dot(offset_weights(cycles, filt), signs) / scale(cycles, filt))
