"""Overshoot of a step response, and the phase margin that a second-order loop with that overshoot has.

Used where a loop can't be broken from outside its block (the rectifier's flipped followers and common-mode loop,
the bias block's follower): a small step disturbs the loop and the response shows its damping. The phase margin is
an estimate from the second-order relation and says so:

    overshoot = exp(-pi zeta / sqrt(1 - zeta^2)),  PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2))

A response with no overshoot has zeta >= 1, and the estimate is then 76.3 degrees or more; it is reported as 76.3.
"""
import math


class StepError(ValueError):
    """Garbled input: unequal lengths, times not rising, no step, or a window outside the record."""


def overshoot(times, values, t_step, t_end):
    """Overshoot in % of the step: (extreme beyond the final value) / (final - initial). The initial value is the
    last sample before t_step, the final one the mean of the last 10% of the window [t_step, t_end]."""
    if len(times) != len(values) or len(times) < 3:
        raise StepError("times and values must pair up, three or more")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise StepError("times must rise strictly")
    for v in (*times, *values):
        if not math.isfinite(v):
            raise StepError(f"not a finite number: {v!r}")
    if not times[0] < t_step < t_end <= times[-1]:
        raise StepError("the step and its window must lie inside the record")
    before = [v for t, v in zip(times, values) if t < t_step]
    window = [(t, v) for t, v in zip(times, values) if t_step <= t <= t_end]
    tail = [v for t, v in window if t >= t_end - 0.1 * (t_end - t_step)]
    if not before or len(window) < 2 or not tail:
        raise StepError("too few samples before the step or in its window")
    initial, final = before[-1], sum(tail) / len(tail)
    size = final - initial
    if size == 0:
        raise StepError("the response did not move: no step to judge")
    beyond = max((v - final) / size for _, v in window)
    return 100 * max(beyond, 0.0)


def overshoot_from(initial, final, highest, lowest):
    """Overshoot in % from the four figures a deck can measure: the value before the step, the settled value, and
    the highest and lowest values in the window after the step."""
    for v in (initial, final, highest, lowest):
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise StepError(f"not a finite number: {v!r}")
    if not lowest <= final <= highest:
        raise StepError("the settled value lies outside the window's range: a garbled record")
    size = final - initial
    if size == 0:
        raise StepError("the response did not move: no step to judge")
    beyond = (highest - final) / size if size > 0 else (lowest - final) / size
    return 100 * max(beyond, 0.0)


def phase_margin(overshoot_pct):
    """Phase margin (degrees) of a second-order loop whose closed-loop step overshoots by overshoot_pct."""
    if not math.isfinite(overshoot_pct) or overshoot_pct < 0 or overshoot_pct >= 100:
        raise StepError(f"an overshoot of {overshoot_pct!r} % is not that of a stable second-order loop")
    if overshoot_pct == 0:
        zeta = 1.0
    else:
        ln = math.log(overshoot_pct / 100)
        zeta = -ln / math.sqrt(math.pi ** 2 + ln ** 2)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))
