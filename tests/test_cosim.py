"""Known-answer tests of reading the co-simulation's time reversals."""
import pytest

from etavel import cosim, spice

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Error: time reversal (1.580433e-06->1.580015832e-06) in Icarus Shim VPI!
Error: time reversal (1.866161e-06->1.865802437e-06) in Icarus Shim VPI!
tdone               =  2.286822e-05
"""


def test_reversals_are_read_and_the_longest_found():
    found = cosim.reversals(LOG)
    assert found == [(1.580433e-06, 1.580015832e-06), (1.866161e-06, 1.865802437e-06)]
    # 0.417 ns and 0.359 ns: the first is the longer, in either order
    assert cosim.longest(found, 1e-9) == pytest.approx(0.417168e-9, rel=1e-4)
    assert cosim.longest(list(reversed(found)), 1e-9) == pytest.approx(0.417168e-9, rel=1e-4)
    assert cosim.longest([], 1e-9) == 0.0


def test_a_long_reversal_fails():
    with pytest.raises(cosim.CosimError):
        cosim.longest([(2.0e-6, 1.997e-6)], 1e-9)


def test_garbled_or_forward_reversal_lines_fail():
    with pytest.raises(cosim.CosimError):
        cosim.reversals("Error: time reversal (1.5e-06 -> 1.4e-06) in Icarus Shim VPI!")
    with pytest.raises(cosim.CosimError):
        cosim.reversals("Error: time reversal (1.4e-06->1.5e-06) in Icarus Shim VPI!")


def test_only_reversal_lines_are_accounted_for(tmp_path):
    assert cosim.is_reversal(LOG.splitlines()[1])
    assert not cosim.is_reversal("Error: no such vector v(vop)")
    assert spice.errors(LOG) and all(cosim.is_reversal(line) for line in spice.errors(LOG))


NS = 1e-9


def test_a_whole_pulse_train_passes_and_gives_its_widths():
    rises = [k * 196.4 * NS for k in range(6)]
    falls = [r + 71.4 * NS for r in rises]
    widths = cosim.pulse_train(rises, falls, 71.4 * NS, 1 * NS, period=196.4 * NS)
    assert widths == pytest.approx([71.4 * NS] * 6)


@pytest.mark.parametrize("case", ["narrow", "wide", "late", "lost", "swapped"])
def test_a_broken_pulse_train_fails(case):
    rises = [k * 196.4 * NS for k in range(6)]
    falls = [r + 71.4 * NS for r in rises]
    if case == "narrow":
        falls[2] -= 35.7 * NS            # half a pulse
    elif case == "wide":
        falls[5] += 35.7 * NS
    elif case == "late":
        rises[3] += 17.9 * NS            # one clock late, width kept
        falls[3] += 17.9 * NS
    elif case == "lost":
        del falls[4]
    elif case == "swapped":
        rises[1], falls[1] = falls[1], rises[1]
    with pytest.raises(cosim.CosimError):
        cosim.pulse_train(rises, falls, 71.4 * NS, 1 * NS, period=196.4 * NS)


def test_a_real_error_beside_reversals_still_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* a deck whose run prints a reversal-like echo and a real error\nv1 a 0 1\nr1 a 0 1k\n"
                    ".control\necho Error: time reversal (1.5e-06->1.4e-06) in Icarus Shim VPI!\n"
                    "print v(nonesuch)\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, minutes=1, accounted=cosim.is_reversal)


BEHIND_LOG = """XSPICE time is behind vtime:
XSPICE 2.2e-05
Cosim  2.2000001e-05
tdone               =  2.286822e-05
XSPICE time is behind vtime:
XSPICE 2.3e-05
Cosim  2.3000002e-05
"""


def test_behind_lines_are_counted():
    assert cosim.behind(BEHIND_LOG) == 2
    assert cosim.behind(LOG) == 0
    assert cosim.behind(LOG + BEHIND_LOG) == 2
    # counted apart from the reversals of the same log
    assert len(cosim.reversals(LOG + BEHIND_LOG)) == 2


@pytest.mark.parametrize("line", [
    "Warning simulated event is in the past: 1.2e-06 < 1.3e-06",
    "WARNING: output scheduled with impossible delay (-1e-12) at 2.2e-05/2.2e-05.",
    "WARNING: client simulator requested output in the past: 2.2000000000000001e-05 < 2.2000000000000002e-05",
])
def test_each_dropped_event_warning_fails(line):
    text = LOG + line + "\n" + BEHIND_LOG
    assert cosim.dropped(text) == [line]
    with pytest.raises(cosim.CosimError):
        cosim.no_dropped_events(text)


def test_a_log_with_no_dropped_event_passes():
    assert cosim.dropped(LOG + BEHIND_LOG) == []
    assert cosim.no_dropped_events(LOG + BEHIND_LOG) is None
    # the warnings are not ngspice errors: the error scan alone would let them through
    assert spice.errors("Warning simulated event is in the past: 1 < 2") == []
