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


def test_reversals_are_accepted_only_before_the_test_frame():
    found = cosim.reversals(LOG)
    assert cosim.all_before(found, 18.5e-6) == found
    # the later of the two (1.866 us) falls after a frame that would start at 1.7 us; either order
    with pytest.raises(cosim.CosimError):
        cosim.all_before(found, 1.7e-6)
    with pytest.raises(cosim.CosimError):
        cosim.all_before(list(reversed(found)), 1.7e-6)


def test_a_real_error_beside_reversals_still_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* a deck whose run prints a reversal-like echo and a real error\nv1 a 0 1\nr1 a 0 1k\n"
                    ".control\necho Error: time reversal (1.5e-06->1.4e-06) in Icarus Shim VPI!\n"
                    "print v(nonesuch)\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, minutes=1, accounted=cosim.is_reversal)
