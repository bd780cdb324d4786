"""Reading a loop gain T(f), complex, sampled over frequency: its unity-gain crossing and phase margin.

The crossing is the first frequency where |T| falls through 1, interpolated linearly in log f against dB. The phase
is unwrapped from the lowest frequency (so that a loop whose phase starts near 0 and falls reads below 0) and
interpolated at the crossing; the phase margin is 180 degrees plus that phase. A loop gain that never falls
through 1, or starts below 1, has no margin to read and raises.
"""
import cmath
import math

from . import spice


class LoopError(ValueError):
    """Garbled input, or a loop gain with no unity crossing."""


def crossing(freqs, gains):
    """(frequency of the first fall through |T| = 1, phase margin in degrees)."""
    if len(freqs) != len(gains) or len(freqs) < 2:
        raise LoopError("frequencies and gains must pair up, two or more")
    if any(b <= a for a, b in zip(freqs, freqs[1:])) or freqs[0] <= 0:
        raise LoopError("frequencies must be positive and rise strictly")
    for g in gains:
        if not (math.isfinite(g.real) and math.isfinite(g.imag)) or g == 0:
            raise LoopError(f"not a usable loop gain: {g!r}")
    db = [20 * math.log10(abs(g)) for g in gains]
    if db[0] <= 0:
        raise LoopError("the loop gain starts at or below unity: no crossing to read")
    phase = [math.degrees(cmath.phase(gains[0]))]
    for g in gains[1:]:
        step = math.degrees(cmath.phase(g)) - phase[-1]
        step -= 360 * round(step / 360)
        phase.append(phase[-1] + step)
    for k in range(1, len(freqs)):
        if db[k - 1] > 0 >= db[k]:
            x0, x1 = math.log(freqs[k - 1]), math.log(freqs[k])
            a = db[k - 1] / (db[k - 1] - db[k])
            f = math.exp(x0 + a * (x1 - x0))
            ph = phase[k - 1] + a * (phase[k] - phase[k - 1])
            return f, 180 + ph
    raise LoopError("the loop gain never falls through unity in the range")


def read(path):
    """(freqs, gains) from a wrdata file of 'f re f im' rows (ngspice writes the scale beside each vector)."""
    try:
        rows = spice.table(path, 4)
    except spice.SpiceError as error:
        raise LoopError(str(error)) from None
    for number, row in enumerate(rows, 1):
        if row[0] != row[2]:
            raise LoopError(f"{path}: row {number}: the two frequency columns differ")
    return [row[0] for row in rows], [complex(row[1], row[3]) for row in rows]
