"""The real-number model's parameters from block figures, and the figures that compare model and transistors.

The rectifier is a soft maximum: RECT - REP = NUT.ln(exp(x/NUT) + exp(-x/NUT)) - NUT.ln 2 (architecture: Budgets,
Transfer; finding K3), where x is the gain stage's output, G.(V(INP) - V(INN)) compressed as tanh(csat.G.v)/csat.
Under a sine of amplitude A the mean tends to 2.G.A/pi - NUT.ln 2 for a large A and no compression: the line's zero
crossing, 38 mV at tt, is the max pair's NUT.ln 2 referred to the input. fit_rect finds G, csat and NUT from the
means at several amplitudes.
"""
import math


class ModelFitError(ValueError):
    """Input that gives no parameter: too few points, unequal lengths, a non-finite or non-positive value, a fit that
    does not converge, or two frames that do not tell a gain."""


def _finite(*values):
    for value in values:
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ModelFitError(f"not a finite number: {value!r}")


def ln_cosh(z):
    """ln cosh z without overflow."""
    z = abs(z)
    return z + math.log1p(math.exp(-2 * z)) - math.log(2)


def stage(gain, csat, v):
    """The gain stage's output for an input v: tanh(csat.gain.v)/csat, which compresses towards 1/csat (V) and is
    gain.v for csat = 0 (no compression)."""
    u = gain * v
    return u if csat == 0 else math.tanh(csat * u) / csat


def rect_mean(gain, nut, amp, csat=0.0, points=256):
    """Mean of the soft maximum's output RECT - REP over one period of a sine of peak amplitude amp at the input,
    behind a gain stage of small-signal gain gain that compresses towards 1/csat."""
    _finite(gain, nut, amp, csat)
    if nut <= 0 or csat < 0:
        raise ModelFitError(f"n.UT must be positive and csat not negative: {nut!r}, {csat!r}")
    # midpoint rule over half a period (the output is even in the input)
    return nut * sum(ln_cosh(stage(gain, csat, amp * math.sin(math.pi * (k + 0.5) / points)) / nut)
                     for k in range(points)) / points


def _solve(a, b):
    """x with a.x = b (Gaussian elimination with partial pivoting); None when a is singular."""
    n = len(b)
    m = [list(row) + [v] for row, v in zip(a, b)]
    for i in range(n):
        p = max(range(i, n), key=lambda r: abs(m[r][i]))
        if abs(m[p][i]) < 1e-300:
            return None
        m[i], m[p] = m[p], m[i]
        for r in range(i + 1, n):
            f = m[r][i] / m[i][i]
            for c in range(i, n + 1):
                m[r][c] -= f * m[i][c]
    x = [0.0] * n
    for i in reversed(range(n)):
        x[i] = (m[i][n] - sum(m[i][c] * x[c] for c in range(i + 1, n))) / m[i][i]
    return x


def fit_rect(amps, means, iterations=200):
    """{'gain', 'nut', 'csat', 'rms'}: the gain stage's small-signal gain G (V/V, as RECT - REP per V of |INP - INN|),
    its compression csat (1/V: the stage tends to 1/csat), the max pair's NUT (V), and the fit's rms error (V), from
    the means of RECT - REP (rest value taken off) at five or more sine amplitudes at the input (least squares,
    Levenberg-Marquardt)."""
    if len(amps) != len(means):
        raise ModelFitError(f"{len(amps)} amplitudes against {len(means)} means")
    if len(amps) < 5:
        raise ModelFitError(f"{len(amps)} points fix no three parameters with a check; at least 5 are needed")
    _finite(*amps, *means)
    if any(a <= 0 for a in amps) or any(b <= a for a, b in zip(amps, amps[1:])):
        raise ModelFitError("amplitudes must be positive and rise strictly")
    # start from the straight part: mean = 2.G.A/pi - NUT.ln 2
    n = len(amps)
    ma, mm = sum(amps) / n, sum(means) / n
    slope = sum((a - ma) * (m - mm) for a, m in zip(amps, means)) / sum((a - ma) ** 2 for a in amps)
    if slope <= 0:
        raise ModelFitError("the means do not rise with the amplitude: no rectifier to fit")
    p = [slope * math.pi / 2, max((slope * ma - mm) / math.log(2), 0.005), 0.1]

    def residuals(q):
        return [rect_mean(q[0], q[1], a, q[2]) - m for a, m in zip(amps, means)]

    def cost(r):
        return sum(x * x for x in r)

    res, lam = residuals(p), 1e-3
    for _ in range(iterations):
        steps = [1e-6 * p[0], 1e-6 * p[1], 1e-4]
        jac = []
        for i, d in enumerate(steps):
            q = list(p)
            q[i] += d
            jac.append([(x - y) / d for x, y in zip(residuals(q), res)])
        jtj = [[sum(x * y for x, y in zip(jac[i], jac[j])) for j in range(3)] for i in range(3)]
        jtr = [sum(x * r for x, r in zip(jac[i], res)) for i in range(3)]
        while True:
            a = [[jtj[i][j] * (1 + lam if i == j else 1) for j in range(3)] for i in range(3)]
            dx = _solve(a, [-v for v in jtr])
            if dx is None:
                raise ModelFitError("the amplitudes do not separate gain, compression and n.UT")
            q = [p[0] + dx[0], p[1] + dx[1], max(p[2] + dx[2], 0.0)]
            if q[0] > 0 and q[1] > 0:
                trial = residuals(q)
                if cost(trial) <= cost(res):
                    break
            lam *= 10
            if lam > 1e12:
                break
        if lam > 1e12:
            break
        done = all(abs(q[i] - p[i]) <= 1e-9 * max(abs(p[i]), 1e-3) for i in range(3))
        p, res, lam = q, trial, max(lam / 10, 1e-9)
        if done:
            break
    else:
        raise ModelFitError("the rectifier fit did not converge")
    if p[0] <= 0 or p[1] <= 0:
        raise ModelFitError(f"fit ended at G = {p[0]:g}, NUT = {p[1]:g}")
    return {"gain": p[0], "nut": p[1], "csat": p[2], "rms": math.sqrt(cost(res) / n)}


def below_pole(gain_at, freq, pole):
    """The gain below a one-pole roll-off whose magnitude at freq is gain_at: gain_at.sqrt(1 + (freq/pole)^2)."""
    _finite(gain_at, freq, pole)
    if pole <= 0 or freq < 0:
        raise ModelFitError(f"pole {pole!r} Hz or frequency {freq!r} Hz is not usable")
    return gain_at * math.sqrt(1 + (freq / pole) ** 2)


def slope(xs, ys):
    """Least-squares slope and intercept of ys against xs (three points or more, xs rising)."""
    if len(xs) != len(ys):
        raise ModelFitError(f"{len(xs)} levels against {len(ys)} outputs")
    if len(xs) < 3:
        raise ModelFitError("a slope with a check needs at least 3 points")
    _finite(*xs, *ys)
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise ModelFitError("levels must rise strictly")
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    k = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)
    return k, my - k * mx


def two_frames(a1, v1, a2, v2):
    """{'gain', 'intercept'}: the conversion gain (held output per V of echo amplitude) between two frames with no
    background, and the input amplitude at which that line crosses zero output (input-referred intercept, V)."""
    _finite(a1, v1, a2, v2)
    if not a2 > a1:
        raise ModelFitError(f"the second amplitude {a2!r} must exceed the first {a1!r}")
    gain = (v2 - v1) / (a2 - a1)
    if not abs(gain) > 0:
        raise ModelFitError("the held output does not move with the amplitude: no gain")
    return {"gain": gain, "intercept": a1 - v1 / gain}


def gain_err_pct(gain_model, gain_tran):
    """100.|gain_model/gain_tran - 1|: the model's conversion gain against the transistors' (row model_gain)."""
    _finite(gain_model, gain_tran)
    if gain_tran == 0:
        raise ModelFitError("the transistors' gain is zero")
    return 100 * abs(gain_model / gain_tran - 1)


def refresh_share(errors):
    """KCMFB, the share of the common-mode error that one refresh of the switched-capacitor CMFB removes, from the
    error before the first refresh and after each of the following ones (e0, e1, ...): 1 - (e_n/e_0)^(1/n), the mean
    share over n refreshes. Each refresh must shrink the error without flipping its sign."""
    if len(errors) < 2:
        raise ModelFitError("a share needs the error before and after at least one refresh")
    _finite(*errors)
    if errors[0] == 0:
        raise ModelFitError("no common-mode error before the first refresh")
    ratios = [b / a if a else float("nan") for a, b in zip(errors, errors[1:])]
    if not all(0 <= r < 1 for r in ratios):
        raise ModelFitError(f"a refresh did not shrink the error toward zero: {errors!r}")
    return 1 - (errors[-1] / errors[0]) ** (1 / (len(errors) - 1))


def window(levels, right):
    """(lowest, highest) of the levels (rising) at which a block worked (right: True where it did): the comparator's
    input common-mode window. The levels that worked must be one unbroken run; none, or a gap, is an error."""
    if len(levels) != len(right) or len(levels) < 2:
        raise ModelFitError(f"{len(levels)} levels against {len(right)} results")
    _finite(*levels)
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise ModelFitError("levels must rise strictly")
    if any(not isinstance(r, bool) for r in right):
        raise ModelFitError(f"results must be True or False: {right!r}")
    inside = [k for k, r in enumerate(right) if r]
    if not inside:
        raise ModelFitError("the block worked at no level")
    if inside[-1] - inside[0] + 1 != len(inside):
        raise ModelFitError(f"the levels that worked are not one run: {right!r}")
    return levels[inside[0]], levels[inside[-1]]
