"""Best-fit line and nonlinearity of the held output against burst amplitude (the nonlinearity row).

The conversion gain is the slope of the least-squares line through (amplitude, held output). The
nonlinearity is the largest distance of a point from that line, as a share of full scale, where full scale
is the held output at the largest amplitude (400 mV: three 400 mV echoes and no background).
"""
import math


class FitError(ValueError):
    """The points can't be fitted: too few, unequal lengths, not finite, not increasing, or no full scale."""


def _check(amplitudes, outputs):
    if len(amplitudes) != len(outputs):
        raise FitError(f"{len(amplitudes)} amplitudes against {len(outputs)} outputs")
    if len(amplitudes) < 3:
        raise FitError(f"a line through {len(amplitudes)} points says nothing of linearity; at least 3 are needed")
    for value in (*amplitudes, *outputs):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"not a finite number: {value!r}")
    if any(b <= a for a, b in zip(amplitudes, amplitudes[1:])):
        raise FitError("amplitudes must rise strictly")


def line(amplitudes, outputs):
    """(slope, intercept) of the least-squares line."""
    _check(amplitudes, outputs)
    n = len(amplitudes)
    mx, my = sum(amplitudes) / n, sum(outputs) / n
    sxx = sum((x - mx) ** 2 for x in amplitudes)
    sxy = sum((x - mx) * (y - my) for x, y in zip(amplitudes, outputs))
    slope = sxy / sxx
    return slope, my - slope * mx


def nonlinearity(amplitudes, outputs):
    """{'gain', 'offset', 'intercept', 'fs', 'nl_pct', 'worst'}: gain in V/V; offset the line's output at zero
    amplitude; intercept the amplitude at which the line crosses zero output (input-referred, finding K3); fs the
    output at the largest amplitude; nl_pct the largest error from the line in % of |fs|; worst its amplitude."""
    slope, intercept = line(amplitudes, outputs)
    if not abs(slope) * (amplitudes[-1] - amplitudes[0]) > 1e-9 * max(abs(y) for y in outputs):
        raise FitError("the output does not move with the amplitude: no conversion to judge")
    fs = outputs[-1]
    if fs == 0:
        raise FitError("the output at full scale is zero: no conversion to judge")
    errors = [y - (slope * x + intercept) for x, y in zip(amplitudes, outputs)]
    worst = max(range(len(errors)), key=lambda k: abs(errors[k]))
    return {"gain": slope, "offset": intercept, "intercept": -intercept / slope, "fs": fs, "nl_pct": 100 * abs(errors[worst]) / abs(fs),
            "worst": amplitudes[worst]}


def amplitudes(low=0.040, high=0.400, count=8):
    """The plan's amplitude points: count evenly spaced values from low to high (finding R14)."""
    if count < 2 or not high > low:
        raise FitError("need two or more points over a rising range")
    return [low + (high - low) * k / (count - 1) for k in range(count)]
