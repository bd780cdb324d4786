"""The logic in ngspice's d_cosim (Icarus): reading the co-simulation's time reversals.

When ngspice rejects a time step after the Verilog side has run to its end, it steps back, and Icarus, which cannot,
reports 'Error: time reversal (T1->T2) in Icarus Shim VPI!'. An input event inside that interval then reaches the
logic late by at most T1 - T2. The trim bench accepts a reversal no longer than a set bound, far below the logic's
margins (CMPOUT is taken 35.7 ns after CMPCLK rises, and the comparator decides within 10 ns), and fails on a longer
one or on a line it can't read; it also checks that the pulses the logic drives reached the channel's pins whole
(pulse_train), so that a lost or shifted output event fails too.

d_cosim itself warns where it drops an event: "simulated event is in the past", "output scheduled with impossible
delay" and "client simulator requested output in the past" (none starts with 'error', so ngspice's error scan passes
them). A bench that trusts the co-simulation fails on any of them (no_dropped_events). Where the analog time lags the
logic's, d_cosim prints "XSPICE time is behind vtime:"; those lines are counted (behind) and printed beside the
reversals.
"""
import re

_REVERSAL = re.compile(r"^\s*Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!\s*$")


class CosimError(RuntimeError):
    """A time reversal too long for the logic's margins, a reversal line that can't be read, or a dropped event."""


DROPPED = ("simulated event is in the past", "output scheduled with impossible delay",
           "client simulator requested output in the past")
BEHIND = "XSPICE time is behind vtime"


def dropped(text):
    """Every line of a log where d_cosim reports a dropped event (any case)."""
    return [line.strip() for line in text.splitlines() if any(d in line.lower() for d in DROPPED)]


def no_dropped_events(text):
    """Raise on any dropped-event line; return None for a log with none."""
    lines = dropped(text)
    if lines:
        raise CosimError(f"d_cosim dropped {len(lines)} event(s): {'; '.join(lines[:3])}")


def behind(text):
    """The number of lines where d_cosim reports that the analog time is behind the logic's."""
    return sum(1 for line in text.splitlines() if BEHIND.lower() in line.lower())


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


def pulse_train(rises, falls, width, tolerance, period=None):
    """Check that a pin carried the pulses the logic meant: as many falls as rises, each fall after its rise and before
    the next rise, each pulse width within tolerance of width (seconds) and, with period, each rise that far after the
    last within tolerance. Returns the widths; anything else raises (a lost, doubled or shifted edge)."""
    if not rises or len(rises) != len(falls):
        raise CosimError(f"{len(rises)} rising and {len(falls)} falling edges")
    widths = []
    for k, (up, down) in enumerate(zip(rises, falls)):
        if not up < down or (k + 1 < len(rises) and not down < rises[k + 1]):
            raise CosimError(f"pulse {k + 1}: edges out of order ({up:.6g} s, {down:.6g} s)")
        if abs(down - up - width) > tolerance:
            raise CosimError(f"pulse {k + 1} is {1e9 * (down - up):.3f} ns wide, not {1e9 * width:.3f} ns")
        if period is not None and k and abs(up - rises[k - 1] - period) > tolerance:
            raise CosimError(f"pulse {k + 1} starts {1e9 * (up - rises[k - 1]):.3f} ns after the last, not "
                             f"{1e9 * period:.3f} ns")
        widths.append(down - up)
    return widths


def longest(found, bound):
    """The longest step back of found reversals (0 for none); one longer than bound (seconds) raises."""
    worst = max((start - end for start, end in found), default=0.0)
    if worst > bound:
        raise CosimError(f"the logic was stepped back {worst * 1e9:.3f} ns, more than {bound * 1e9:.3f} ns")
    return worst
