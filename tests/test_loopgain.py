"""Known-answer tests of the loop-gain reader."""
import math

import pytest

from etavel import loopgain


def two_pole(a0=1e4, p1=1e3, p2=50e6, f_lo=1e2, f_hi=1e10, n=400):
    freqs = [f_lo * (f_hi / f_lo) ** (k / n) for k in range(n + 1)]
    return freqs, [a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2)) for f in freqs]


def exact(a0=1e4, p1=1e3, p2=50e6):
    # solve |T| = 1 by bisection in log f, then the exact phase there
    lo, hi = 1e3, 1e10
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        t = a0 / abs((1 + 1j * mid / p1) * (1 + 1j * mid / p2))
        lo, hi = (mid, hi) if t > 1 else (lo, mid)
    f = math.sqrt(lo * hi)
    return f, 180 - math.degrees(math.atan(f / p1)) - math.degrees(math.atan(f / p2))


def test_two_pole_loop_known_crossing_and_margin():
    f, pm = loopgain.crossing(*two_pole())
    fe, pme = exact()
    assert f == pytest.approx(fe, rel=0.01)
    assert pm == pytest.approx(pme, abs=0.3)
    assert 75 < pm < 82  # crossing near 10 MHz against a 50 MHz second pole


def test_second_pole_nearer_lowers_the_margin_and_a_factor_two_moves_the_crossing():
    f1, pm1 = loopgain.crossing(*two_pole(p2=50e6))
    f2, pm2 = loopgain.crossing(*two_pole(p2=10e6))
    assert pm2 < pm1 - 10
    f3, _ = loopgain.crossing(*two_pole(a0=2e4))
    assert f3 == pytest.approx(2 * f1, rel=0.1)


def test_a_sign_inverted_loop_reads_180_degrees_off():
    freqs, gains = two_pole()
    _, pm = loopgain.crossing(freqs, gains)
    _, pm_neg = loopgain.crossing(freqs, [-g for g in gains])
    assert abs(abs(pm_neg - pm) - 180) < 0.5


@pytest.mark.parametrize("freqs, gains", [
    ([1e3], [10 + 0j]),
    ([1e3, 1e2], [10 + 0j, 1 + 0j]),
    ([1e3, 1e4], [10 + 0j, float("nan") + 0j]),
    ([1e3, 1e4], [0.5 + 0j, 0.1 + 0j]),          # starts below unity
    ([1e3, 1e4], [10 + 0j, 5 + 0j]),             # never crosses
])
def test_garbled_or_uncrossed_loops_fail(freqs, gains):
    with pytest.raises(loopgain.LoopError):
        loopgain.crossing(freqs, gains)


def test_read_checks_its_table(tmp_path):
    good = tmp_path / "t.txt"
    good.write_text(" 1e3 10 1e3 -1\n 1e4 1 1e4 -2\n")
    freqs, gains = loopgain.read(good)
    assert freqs == [1e3, 1e4] and gains == [10 - 1j, 1 - 2j]
    bad = tmp_path / "b.txt"
    bad.write_text(" 1e3 10 2e3 -1\n")
    with pytest.raises(loopgain.LoopError):
        loopgain.read(bad)


def test_read_fails_on_a_missing_or_ragged_table(tmp_path):
    with pytest.raises(loopgain.LoopError):
        loopgain.read(tmp_path / "missing.txt")
    ragged = tmp_path / "r.txt"
    ragged.write_text(" 1e3 10 1e3\n")
    with pytest.raises(loopgain.LoopError):
        loopgain.read(ragged)
