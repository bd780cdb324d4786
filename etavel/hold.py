"""The held output over a hold, from (t, v) samples in time order: block means, droop, kicks, settling time."""
import math


def block_means(samples, t0, t1, window):
    """[(block centre, mean of v over the block)] for blocks of `window` from t0 to t1 (trapezoidal means): with the
    row's 5 ns a clock kick of a few ns counts in full."""
    if t1 <= t0 or window <= 0:
        raise ValueError("empty hold or window")
    if not samples or samples[0][0] > t0 or samples[-1][0] < t1:
        raise ValueError(f"waveform does not cover {t0:g}..{t1:g} s")
    out = []
    n = int(math.floor((t1 - t0) / window + 1e-9))
    if n < 2:
        raise ValueError("hold shorter than two windows")
    i = 0
    for k in range(n):
        a, b = t0 + k * window, t0 + (k + 1) * window
        while samples[i + 1][0] <= a:
            i += 1
        area, j = 0.0, i
        while j + 1 < len(samples) and samples[j][0] < b:
            ta, va = samples[j]
            tb, vb = samples[j + 1]
            lo, hi = max(ta, a), min(tb, b)
            if hi > lo:
                slope = (vb - va) / (tb - ta)
                area += (va + slope * (lo - ta) + va + slope * (hi - ta)) / 2 * (hi - lo)
            j += 1
        out.append(((a + b) / 2, area / window))
    return out


def droop(means):
    """Largest magnitude of a block mean's change from the first block's mean (the value at the hold start)."""
    v0 = means[0][1]
    return max(abs(v - v0) for _, v in means)


def kick(means):
    """Largest magnitude of the change from one block mean to the next: a clock edge's step or a kick within one
    block counts in full, while smooth leakage droop adds only its slope times one block."""
    return max(abs(b - a) for (_, a), (_, b) in zip(means, means[1:]))


def settled_after(means, tol, tail):
    """Time after which every block mean stays within tol of the final value (the mean of the last `tail` blocks):
    the end of the last block outside it, or the first block's start when none is. Raises when the final blocks
    themselves spread over more than tol (not settled by the end of the run)."""
    if tail < 1 or tail >= len(means):
        raise ValueError("tail must leave blocks before it")
    last = [v for _, v in means[-tail:]]
    final = sum(last) / tail
    if max(last) - min(last) > tol:
        raise ValueError(f"not settled by the end: the last {tail} blocks spread {max(last) - min(last):g}")
    width = means[1][0] - means[0][0]
    outside = [t for t, v in means if abs(v - final) > tol]
    return (max(outside) + width / 2 if outside else means[0][0] - width / 2), final
