"""The logic in ngspice's d_cosim (Icarus): reading the co-simulation's time reversals.

When ngspice rejects a time step after the Verilog side has run to its end, it steps back, and Icarus, which cannot,
reports 'Error: time reversal (T1->T2) in Icarus Shim VPI!'. An input event inside that interval then reaches the
logic late by at most T1 - T2. The trim bench accepts a reversal no longer than a set bound, far below the logic's
margins (CMPOUT is taken 35.7 ns after CMPCLK rises, and the comparator decides within 10 ns), and fails on a longer
one or on a line it can't read.
"""
import re

_REVERSAL = re.compile(r"^\s*Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!\s*$")


class CosimError(RuntimeError):
    """A time reversal too long for the logic's margins, or a reversal line that can't be read."""


def is_reversal(line):
    """True for any line that reports a time reversal of the Icarus shim (read or not)."""
    return "time reversal" in line and "Icarus Shim" in line


def reversals(text):
    """[(from, to) in seconds] of every time reversal in a log; a reversal line that does not parse, or that does not
    step back, raises."""
    found = []
    for line in text.splitlines():
        if not is_reversal(line):
            continue
        match = _REVERSAL.match(line)
        if not match:
            raise CosimError(f"unreadable time-reversal line: {line.strip()[:100]}")
        start, end = float(match[1]), float(match[2])
        if not end < start:
            raise CosimError(f"a time reversal that does not step back: {line.strip()}")
        found.append((start, end))
    return found


def all_before(found, when):
    """Raise if a reversal starts at or after when (seconds): the bench accepts them only before the logic's test
    frame, while the logic's inputs still rest; returns found."""
    late = [start for start, _ in found if start >= when]
    if late:
        raise CosimError(f"a time reversal at {late[0] * 1e6:.4f} us, inside the test frame or after it "
                         f"(from {when * 1e6:.4f} us)")
    return found


def longest(found, bound):
    """The longest step back of found reversals (0 for none); one longer than bound (seconds) raises."""
    worst = max((start - end for start, end in found), default=0.0)
    if worst > bound:
        raise CosimError(f"the logic was stepped back {worst * 1e9:.3f} ns, more than {bound * 1e9:.3f} ns")
    return worst
