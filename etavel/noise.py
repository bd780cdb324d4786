"""Noise of the held output, an estimate from .noise densities and kT/C (plan: Noise budget; finding R4).

ngspice has no periodic noise analysis, so the gated integration is applied here to the densities that .noise
gives at the operating point. A voltage noise v(t) of one-sided density S(f) that drives the input resistor R into
the integrator (Cf) through K gates of length T starting at t_k with signs w_k leaves on the output

    sigma^2 = (1 / (R Cf))^2 * integral of S(f)^2 |G(f)|^2 df,  G(f) = T sinc(f T) sum_k w_k exp(-j 2 pi f (t_k + T/2))

which for a white S is S^2 K T / 2 / (R Cf)^2. Every figure here is such an estimate, and says so.
"""
import cmath
import math

K_BOLTZMANN = 1.380649e-23


class NoiseError(ValueError):
    """Garbled input: unequal or unsorted frequencies, a negative density, or a non-physical value."""


def _positive(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise NoiseError(f"{name} must be a positive number, not {value!r}")


def gate_gain(f, t_gate, starts, signs):
    """|G(f)|^2 of the gated, signed sum (s^2)."""
    x = math.pi * f * t_gate
    sinc = 1.0 if x == 0 else math.sin(x) / x
    phasor = sum(w * cmath.exp(-2j * math.pi * f * (t + t_gate / 2)) for t, w in zip(starts, signs))
    return (t_gate * sinc) ** 2 * abs(phasor) ** 2


def gated(freqs, density, t_gate, starts, signs, r, cf, points=20000):
    """rms output (V) of a density (V/rtHz at freqs, Hz) integrated by the gates onto Cf through R.
    The density is interpolated log-log between the given points and held flat beyond them; the integral runs
    over the given frequency range on a fine linear grid, since |G|^2 has lobes every 1/T and ripples every
    1/(gate spacing)."""
    if len(freqs) != len(density) or len(freqs) < 2:
        raise NoiseError("frequencies and densities must pair up, two or more")
    if any(b <= a for a, b in zip(freqs, freqs[1:])) or freqs[0] <= 0:
        raise NoiseError("frequencies must be positive and rise strictly")
    if any(not math.isfinite(d) or d < 0 for d in density):
        raise NoiseError("densities must be finite and not negative")
    if len(starts) != len(signs) or not starts:
        raise NoiseError("each gate needs its start and sign")
    _positive(t_gate=t_gate, r=r, cf=cf)
    logf = [math.log(f) for f in freqs]

    def s_at(f):
        if f <= freqs[0]:
            return density[0]
        if f >= freqs[-1]:
            return density[-1]
        x = math.log(f)
        k = max(i for i in range(len(freqs) - 1) if logf[i] <= x)
        a, b = density[k], density[k + 1]
        if a <= 0 or b <= 0:
            return a + (b - a) * (x - logf[k]) / (logf[k + 1] - logf[k])
        return math.exp(math.log(a) + (math.log(b) - math.log(a)) * (x - logf[k]) / (logf[k + 1] - logf[k]))

    df = (freqs[-1] - freqs[0]) / points
    total = 0.0
    for i in range(points + 1):
        f = freqs[0] + i * df
        weight = 0.5 if i in (0, points) else 1.0
        total += weight * s_at(f) ** 2 * gate_gain(f, t_gate, starts, signs)
    return math.sqrt(total * df) / (r * cf)


def white_gated(s, t_gate, gates, r, cf):
    """rms output of a white density s (V/rtHz) over independent gates: s sqrt(gates T / 2) / (R Cf)."""
    _positive(s=s, t_gate=t_gate, gates=gates, r=r, cf=cf)
    return s * math.sqrt(gates * t_gate / 2) / (r * cf)


def resistors(temp_c, r, t_gate, gates, cf, count=2):
    """rms differential output of the thermal noise of count input resistors, each onto its own Cf."""
    _positive(r=r, t_gate=t_gate, gates=gates, cf=cf, count=count)
    kt = K_BOLTZMANN * (temp_c + 273.15)
    if kt <= 0:
        raise NoiseError(f"temperature {temp_c} C is below absolute zero")
    return math.sqrt(count) * white_gated(math.sqrt(4 * kt * r), t_gate, gates, r, cf)


def ktc(temp_c, c, sides=2):
    """rms differential kT/C noise sampled on a capacitor c on each of sides sides."""
    _positive(c=c, sides=sides)
    kt = K_BOLTZMANN * (temp_c + 273.15)
    if kt <= 0:
        raise NoiseError(f"temperature {temp_c} C is below absolute zero")
    return math.sqrt(sides * kt / c)


def integrated(freqs, density):
    """rms of a density (V/rtHz) integrated over its frequency range by the trapezoid rule on S^2."""
    if len(freqs) != len(density) or len(freqs) < 2:
        raise NoiseError("frequencies and densities must pair up, two or more")
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise NoiseError("frequencies must rise strictly")
    if any(not math.isfinite(d) or d < 0 for d in density):
        raise NoiseError("densities must be finite and not negative")
    return math.sqrt(sum((b - a) * (sa ** 2 + sb ** 2) / 2 for a, b, sa, sb in zip(freqs, freqs[1:], density, density[1:])))


def sine_dwell(levels, peak):
    """Share of a carrier cycle that a sine of amplitude peak spends nearest each of levels (V, each in [0, peak],
    rising): the levels at which .noise was taken through the cycle. |v| = peak |sin(theta)| with theta uniform in
    time, so the share between two levels a < b is (asin(b / peak) - asin(a / peak)) / (pi / 2); each level takes the
    span from the midpoint with its lower neighbour (or 0) to the midpoint with its upper neighbour (or the peak).
    The shares add to 1."""
    _positive(peak=peak)
    if not levels:
        raise NoiseError("no levels to weight")
    for level in levels:
        if not isinstance(level, (int, float)) or not math.isfinite(level) or level < 0 or level > peak:
            raise NoiseError(f"level {level!r} is not between 0 and the peak {peak}")
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise NoiseError("levels must rise strictly")
    edges = [0.0] + [(a + b) / 2 for a, b in zip(levels, levels[1:])] + [peak]
    return [(math.asin(min(1.0, hi / peak)) - math.asin(min(1.0, lo / peak))) / (math.pi / 2)
            for lo, hi in zip(edges, edges[1:])]


def weighted(spectra, weights):
    """The time-weighted density (V/rtHz) of densities taken at operating points through a cycle: at each frequency
    sqrt(sum_k w_k S_k(f)^2), the power that a noise whose density moves slowly against the gate (a 14 MHz cycle in a
    71.4 ns gate) leaves on average. spectra: lists of densities on one frequency grid; weights: not negative, adding
    to 1."""
    if not spectra or len(spectra) != len(weights):
        raise NoiseError("each spectrum needs its weight, one or more")
    size = len(spectra[0])
    if size < 2 or any(len(s) != size for s in spectra):
        raise NoiseError("spectra must share one frequency grid of two or more points")
    for w in weights:
        if not isinstance(w, (int, float)) or not math.isfinite(w) or w < 0:
            raise NoiseError(f"weight {w!r} is not a share of the cycle")
    if abs(sum(weights) - 1) > 1e-9:
        raise NoiseError(f"weights add to {sum(weights)}, not 1")
    for s in spectra:
        if any(not isinstance(d, (int, float)) or not math.isfinite(d) or d < 0 for d in s):
            raise NoiseError("densities must be finite and not negative")
    return [math.sqrt(sum(w * s[i] ** 2 for w, s in zip(weights, spectra))) for i in range(size)]


def total(terms):
    """Root-sum-square of independent terms (V)."""
    if not terms:
        raise NoiseError("no terms to add")
    for name, value in terms.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise NoiseError(f"term {name} is not a noise figure: {value!r}")
    return math.sqrt(sum(v ** 2 for v in terms.values()))


def check_steering(measured, wanted, peak, tol=0.02):
    """The gates' differential voltage at a steered operating point (measured, V) against the one the burst puts there
    at that phase (wanted, V): within tol of the peak, or NoiseError (a clamped or mis-scaled steering gives densities
    at the wrong operating point). Returns measured."""
    _positive(peak=peak, tol=tol)
    for name, value in (("measured", measured), ("wanted", wanted)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NoiseError(f"{name} must be a number, not {value!r}")
    if abs(measured - wanted) > tol * peak:
        raise NoiseError(f"steering missed: {measured:.4f} V at the gates for {wanted:.4f} V")
    return measured
