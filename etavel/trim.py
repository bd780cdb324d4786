"""The trim search's arithmetic (plan: residual bench and trim logic; findings R1, R6, R7, R8).

The held output of a test frame is linear in the trim code: out(code) = out0 + sum of the weights of the bits
set. One test frame whose code steps 0, 1, 3, 7, 15, 31 in its hold gives out0 and the five bit weights; one
comparator run gives its trip points.
The search is the trim logic's own rule, written here once for the benches:

  * SAR, MSB first: try the bit; keep it unless the comparator says the output is too high.
  * Search A, SWAP = 0: CMPOUT = 1 when V(VOP) - V(VON) exceeds the trip point vt0: too high.
  * Search B, SWAP = 1: the inputs are crossed; CMPOUT = 1 when V(VOP) - V(VON) is below vt1: too low.
  * The kept code is the mean of A and B, rounded half up: (A + B + 1) // 2.
  * A search that ends at code 0 or at the top code is flagged: the offset may lie outside the range.

Each search ends on the highest code below its trip point, so the mean of the two leans a quarter code low of the
best code (the code whose held output is nearest zero). The test mode centres it (plan: Budgets, residual after
trim; findings L2, P2): with TM high a half unit on the SUMN array moves to VTH at TRIMEN, so the test frame's held
output sits a quarter step below the normal frame's at every code (QUARTER) and the searches end a quarter code
high. The searches run on the test frame; the kept code and the best code are judged on the normal frame (TM low).
"""
import math

BITS = 5
TOP = (1 << BITS) - 1
QUARTER = 0.25      # the test frame's held output less the normal frame's, in steps, negative: a quarter step low


class TrimError(ValueError):
    """Garbled input: wrong number of weights, a non-finite value, or a comparator record with no single flip."""


def _finite(*values):
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrimError(f"not a finite number: {value!r}")


def weights(staircase):
    """(out0, the five bit weights LSB first) from the held outputs at codes 0, 1, 3, 7, 15, 31: the code stepped in
    the hold by setting one more bit at a time, so that each step is that bit's weight."""
    if len(staircase) != BITS + 1:
        raise TrimError(f"{len(staircase)} held outputs, not {BITS + 1} (codes 0, 1, 3, 7, 15, 31)")
    _finite(*staircase)
    return staircase[0], [staircase[k + 1] - staircase[k] for k in range(BITS)]


def held(code, out0, bit_weights):
    """The held output at a code, by linearity."""
    if not 0 <= code <= TOP:
        raise TrimError(f"code {code} is outside 0..{TOP}")
    if len(bit_weights) != BITS:
        raise TrimError(f"{len(bit_weights)} weights, not {BITS}")
    return out0 + sum(w for k, w in enumerate(bit_weights) if code >> k & 1)


def sar(too_high):
    """The code that a successive-approximation search ends on, MSB first."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if not too_high(trial):
            code = trial
    return code


def searches(out0, bit_weights, vt0, vt1):
    """{'a', 'b', 'kept', 'flag'}: both searches, the kept code and whether a search ended at 0 or the top."""
    _finite(out0, vt0, vt1, *bit_weights)
    a = sar(lambda code: held(code, out0, bit_weights) > vt0)
    b = sar(lambda code: not held(code, out0, bit_weights) < vt1)
    return {"a": a, "b": b, "kept": (a + b + 1) // 2, "flag": any(code in (0, TOP) for code in (a, b))}


def test_frame(out0, bit_weights, shift=QUARTER):
    """The test frame's held output at code 0 from the normal frame's (out0): a quarter step lower (shift in steps)."""
    _finite(out0, shift)
    return out0 - shift * step(bit_weights)


def normal_frame(out0_test, bit_weights, shift=QUARTER):
    """The normal frame's held output at code 0 from the test frame's: a quarter step higher (shift in steps)."""
    _finite(out0_test, shift)
    return out0_test + shift * step(bit_weights)


def trials(decisions):
    """The trial codes and SWAP levels that the trim logic drives for ten decisions (CMPOUT where each CMPCLK falls,
    search A's five then search B's five), and its result: ([trial code at each CMPCLK], [SWAP at each CMPCLK],
    {'a', 'b', 'kept', 'flag'}). Search A (SWAP low) keeps a bit on CMPOUT = 0, search B (SWAP high) on CMPOUT = 1.
    A record that is not ten decisions of 0 or 1 raises."""
    if len(decisions) != 2 * BITS or any(d not in (0, 1) for d in decisions):
        raise TrimError(f"{len(decisions)} decisions {decisions!r}: not ten of 0 or 1")
    codes, swaps, ends = [], [], []
    for search in (0, 1):
        code = 0
        for bit in reversed(range(BITS)):
            trial = code | 1 << bit
            codes.append(trial)
            swaps.append(search)
            if decisions[len(codes) - 1] == search:
                code = trial
        ends.append(code)
    a, b = ends
    return codes, swaps, {"a": a, "b": b, "kept": (a + b + 1) // 2, "flag": any(c in (0, TOP) for c in ends)}


def best(out0, bit_weights):
    """The code whose held output is nearest zero (the best code of a code sweep)."""
    return min(range(TOP + 1), key=lambda code: abs(held(code, out0, bit_weights)))


def step(bit_weights):
    """The trim step: the output's change from code 0 to the top code over the number of steps between them."""
    if len(bit_weights) != BITS:
        raise TrimError(f"{len(bit_weights)} weights, not {BITS}")
    _finite(*bit_weights)
    return sum(bit_weights) / TOP


def offset_before_trim(out0, bit_weights):
    """The channel's own offset: the held output with the two arrays balanced (code 15.5 of 0..31)."""
    return out0 + sum(bit_weights) / 2


def trip_point(levels, decisions, rising=True):
    """The level where the comparator's decision flips, from a staircase of levels (rising) and its decisions:
    midway between the last level that gave the old decision and the first that gave the new one. rising=True
    expects 0 then 1 (SWAP = 0), False expects 1 then 0 (SWAP = 1). More than one flip, or none, is an error."""
    if len(levels) != len(decisions) or len(levels) < 2:
        raise TrimError("a staircase needs two or more levels, each with its decision")
    _finite(*levels)
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise TrimError("staircase levels must rise strictly")
    if any(d not in (0, 1) for d in decisions):
        raise TrimError(f"decisions must be 0 or 1: {decisions!r}")
    want = (0, 1) if rising else (1, 0)
    flips = [k for k in range(1, len(decisions)) if decisions[k] != decisions[k - 1]]
    if len(flips) != 1 or (decisions[0], decisions[-1]) != want:
        raise TrimError(f"the comparator did not flip once from {want[0]} to {want[1]} over the staircase")
    k = flips[0]
    return (levels[k - 1] + levels[k]) / 2


def nearest(held_by_code):
    """The best code of a code sweep: the code whose measured held output is nearest zero (the first of equals)."""
    if len(held_by_code) != TOP + 1:
        raise TrimError(f"{len(held_by_code)} held outputs, not {TOP + 1} (codes 0 to {TOP})")
    _finite(*held_by_code)
    return min(range(TOP + 1), key=lambda code: abs(held_by_code[code]))


def logic_level(volts, vdd):
    """A pin's logic level from its voltage: 1 above 0.8 vdd, 0 below 0.2 vdd; anything between is an error."""
    _finite(volts, vdd)
    if volts > 0.8 * vdd:
        return 1
    if volts < 0.2 * vdd:
        return 0
    raise TrimError(f"{volts:.3f} V on a {vdd:.2f} V pin is neither 0 nor 1")


def logic_code(pin_volts, vdd):
    """The code on the pins T0..T4 (voltages, T0 first)."""
    if len(pin_volts) != BITS:
        raise TrimError(f"{len(pin_volts)} code pins, not {BITS}")
    return sum(logic_level(v, vdd) << k for k, v in enumerate(pin_volts))
