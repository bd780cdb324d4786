"""The trim logic's bench arithmetic (plan: Trim logic; finding R7): what the search rule gives for a row, the counts
of the self-checking bench's output, and the long search record's summary.

A row of the logic bench is one channel model with an offset (the held output with the arrays balanced, code 15.5)
and a comparator offset VCMP: the held output at a code is offset + step.(code - 15.5) in the normal mode and a
quarter step lower in the test frame (etavel/trim.py, QUARTER), where search A trips at +VCMP and search B at -VCMP
(etavel/trim.py, searches). The long record adds the test frame's frozen noise (one draw a frame, in the test frame
only) and the comparator's noise (one draw a decision) to that.
"""
import math
import re
import statistics

from etavel import trim


class LogicError(ValueError):
    """A bench output with no count line, counts that disagree, a garbled line, or an empty record."""


def decisions(out0_test, weights, vcmp, noise=None):
    """The ten decisions of the two searches on a test frame whose held output at code 0 is out0_test, with the
    comparator's offset vcmp and, with noise, one extra offset a decision (ten values, V): search A's CMPOUT is 1 where
    the held output exceeds vcmp + noise, search B's (inputs crossed) where it lies below -(vcmp + noise)."""
    noise = [0.0] * (2 * trim.BITS) if noise is None else list(noise)
    if len(noise) != 2 * trim.BITS:
        raise LogicError(f"{len(noise)} noise values, not {2 * trim.BITS}")
    found = []
    for search in (0, 1):
        code = 0
        for bit in reversed(range(trim.BITS)):
            trial = code | 1 << bit
            held = trim.held(trial, out0_test, weights)
            threshold = vcmp + noise[len(found)]
            found.append(int(held > threshold) if search == 0 else int(-held > threshold))
            if found[-1] == search:
                code = trial
    return found


def expect(offset, vcmp, step, margin, frozen=0.0, noise=None):
    """{'a', 'b', 'kept', 'flag', 'best_lo', 'best_hi'} for one row by the rule of etavel/trim.py: the searches on the
    test frame (a quarter step low, plus the frame's frozen noise), the best codes on the normal frame. A search's end
    (or the kept code, or the flag) that an error of +/-margin in the held output would move is -1: not judged.
    best_lo and best_hi span the best codes over that error. noise: the comparator's extra offset at each of the ten
    decisions (V)."""
    for value in (offset, vcmp, step, margin, frozen, *(noise or [])):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LogicError(f"not a finite number: {value!r}")
    if step <= 0 or margin < 0:
        raise LogicError(f"step {step!r} must be positive and margin {margin!r} not negative")
    weights = [step * (1 << k) for k in range(trim.BITS)]
    out0 = offset - 15.5 * step
    out0_test = trim.test_frame(out0, weights) + frozen
    ends = [trim.trials(decisions(out0_test + d, weights, vcmp, noise))[2] for d in (-margin, 0.0, margin)]
    found = {}
    for key in ("a", "b", "kept", "flag"):
        values = {int(e[key]) for e in ends}
        found[key] = values.pop() if len(values) == 1 else -1
    bests = [trim.best(out0 + d, weights) for d in (-margin, 0.0, margin)]
    found["best_lo"], found["best_hi"] = min(bests), max(bests)
    return found


_RESULT = re.compile(r"^RESULT rows (\d+) failed_checks (\d+) unknown_bits (\d+)$", re.M)
_XFAIL = re.compile(r"^FAIL reset \d+ row \d+: (\d+) output bits unknown")


def counts(text):
    """(rows, failed checks, unknown output bits) from the logic bench's output. Each count is taken twice, from the
    PASS/FAIL lines and from the bench's own RESULT line, and the two must agree; a bench with no RESULT line, no
    check line or no reset line, or a reset FAIL line with no count, raises."""
    lines = text.splitlines()
    found = _RESULT.findall(text)
    if len(found) != 1:
        raise LogicError(f"{len(found)} RESULT lines, not one")
    rows, nfail, nx = (int(g) for g in found[0])
    fails = sum(1 for line in lines if line.startswith("FAIL row "))
    checks = fails + sum(1 for line in lines if line.startswith("PASS row "))
    resets = [line for line in lines if line.startswith(("PASS reset ", "FAIL reset "))]
    xbits = 0
    for line in resets:
        if line.startswith("FAIL"):
            match = _XFAIL.match(line)
            if not match:
                raise LogicError(f"unread reset line: {line!r}")
            xbits += int(match.group(1))
    if checks == 0 or not resets:
        raise LogicError("the bench printed no check line or no reset line")
    if fails != nfail or xbits != nx:
        raise LogicError(f"counts disagree: {fails} FAIL lines against {nfail}, {xbits} unknown bits against {nx}")
    return rows, nfail, nx


_ROW = re.compile(r"^INFO row (\d+) run 1: .* kept (\d+) flag ([01]) best (\d+)\.\.(\d+) residual_mv (\S+)$")


def results(text):
    """[(kept, flag, best_lo, best_hi, residual in mV)] of every row's first run, in row order."""
    rows = {}
    for line in text.splitlines():
        match = _ROW.match(line)
        if match:
            row = int(match.group(1))
            if row in rows:
                raise LogicError(f"row {row} reported twice")
            kept, flag, lo, hi = (int(g) for g in match.groups()[1:5])
            residual = float(match.group(6))
            if not math.isfinite(residual):
                raise LogicError(f"row {row}: residual {match.group(6)}")
            rows[row] = (kept, flag, lo, hi, residual)
    if sorted(rows) != list(range(len(rows))):
        raise LogicError("rows missing from the record")
    return [rows[k] for k in range(len(rows))]


def summary(rows):
    """{'rows', 'within_pct', 'best_pct', 'below_pct', 'above_pct', 'flagged', 'residual_mean', 'residual_sigma',
    'residual_min', 'residual_max', 'residual_worst'}: the share of kept codes within one code of a best code, at a
    best code, below and above the best codes, the flagged rows, and the residual's mean, population sigma, extremes
    and largest magnitude (the unit of the residuals given)."""
    if not rows:
        raise LogicError("no row in the record")
    n = len(rows)
    within = sum(1 for kept, _, lo, hi, _ in rows if lo - 1 <= kept <= hi + 1)
    at_best = sum(1 for kept, _, lo, hi, _ in rows if lo <= kept <= hi)
    below = sum(1 for kept, _, lo, _, _ in rows if kept < lo)
    above = sum(1 for kept, _, _, hi, _ in rows if kept > hi)
    residual = [r[4] for r in rows]
    return {"rows": n, "within_pct": 100.0 * within / n, "best_pct": 100.0 * at_best / n,
            "below_pct": 100.0 * below / n, "above_pct": 100.0 * above / n, "flagged": sum(r[1] for r in rows),
            "residual_mean": statistics.fmean(residual), "residual_sigma": statistics.pstdev(residual),
            "residual_min": min(residual), "residual_max": max(residual),
            "residual_worst": max(abs(r) for r in residual)}
