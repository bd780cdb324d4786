"""Known-answer tests of etavel.hold: block means, droop from the hold start, kicks off the droop line."""
import math

import pytest

from etavel import hold


def wave(f, t0=0.0, t1=1e-6, step=0.1e-9):
    n = int(round((t1 - t0) / step))
    return [(t0 + k * step, f(t0 + k * step)) for k in range(n + 1)]


def test_block_means_of_a_ramp_are_its_centre_values():
    means = hold.block_means(wave(lambda t: 2.0 * t / 1e-6), 0, 1e-6, 5e-9)
    assert len(means) == 200
    for t, v in means:
        assert v == pytest.approx(2.0 * t / 1e-6, abs=1e-9)


def test_droop_of_a_ramp_is_its_fall_less_half_a_window():
    # 1 mV over 1 us, falling: the last 5 ns block's centre is 995 ns from the first block's centre
    means = hold.block_means(wave(lambda t: 0.3 - 1e-3 * t / 1e-6), 0, 1e-6, 5e-9)
    assert hold.droop(means) == pytest.approx(0.995e-3, rel=1e-3)
    # a ramp moves each 5 ns block by its slope times 5 ns: 5 uV, no kick
    assert hold.kick(means) == pytest.approx(5e-6, rel=1e-3)


def test_a_short_kick_counts_in_its_block_but_not_in_a_wide_mean():
    # a 2 mV pulse 4 ns long at 500 ns: a 5 ns block aligned on it holds 4/5 of it
    f = lambda t: 0.2 + (2e-3 if 500e-9 <= t < 504e-9 else 0.0)
    means = hold.block_means(wave(f), 0, 1e-6, 5e-9)
    assert hold.droop(means) == pytest.approx(1.6e-3, rel=0.02)
    assert hold.kick(means) == pytest.approx(1.6e-3, rel=0.02)
    wide = hold.block_means(wave(f), 0, 1e-6, 20e-9)
    assert hold.droop(wide) == pytest.approx(0.4e-3, rel=0.05)


def test_droop_takes_the_worst_sign_either_way():
    up = hold.block_means(wave(lambda t: 0.1 + (1e-3 if t > 300e-9 else 0) - (3e-3 if t > 600e-9 else 0)),
                          0, 1e-6, 5e-9)
    assert hold.droop(up) == pytest.approx(2e-3, rel=1e-3)
    down = hold.block_means(wave(lambda t: 0.1 - (1e-3 if t > 300e-9 else 0) + (3e-3 if t > 600e-9 else 0)),
                            0, 1e-6, 5e-9)
    assert hold.droop(down) == pytest.approx(2e-3, rel=1e-3)


def test_a_waveform_short_of_the_hold_or_an_empty_one_fails():
    with pytest.raises(ValueError):
        hold.block_means(wave(lambda t: 0.0, 0, 0.5e-6), 0, 1e-6, 5e-9)
    with pytest.raises(ValueError):
        hold.block_means([], 0, 1e-6, 5e-9)
    with pytest.raises(ValueError):
        hold.block_means(wave(lambda t: 0.0), 0, 6e-9, 5e-9)


def test_settled_after_an_exponential_is_its_log_time():
    # 0.2 V away, tau 1 us: within 1 mV after tau.ln(200) = 5.30 us, to within one 0.1 us block
    f = lambda t: 0.9 - 0.2 * math.exp(-t / 1e-6)
    means = hold.block_means(wave(f, 0, 20e-6, 2e-9), 0, 20e-6, 0.1e-6)
    t, final = hold.settled_after(means, 1e-3, 20)
    assert final == pytest.approx(0.9, abs=1e-6)
    assert 5.25e-6 <= t <= 5.45e-6


def test_settled_after_sees_an_approach_from_either_side():
    up = hold.block_means(wave(lambda t: 0.5 - 0.1 * math.exp(-t / 1e-6), 0, 20e-6, 2e-9), 0, 20e-6, 0.1e-6)
    down = hold.block_means(wave(lambda t: 0.5 + 0.3 * math.exp(-t / 2e-6), 0, 20e-6, 2e-9), 0, 20e-6, 0.1e-6)
    t_up, _ = hold.settled_after(up, 1e-3, 20)
    t_down, _ = hold.settled_after(down, 1e-3, 20)
    assert 4.5e-6 <= t_up <= 4.7e-6          # 1 us x ln(100) = 4.61 us
    assert 11.3e-6 <= t_down <= 11.5e-6      # 2 us x ln(300) = 11.41 us


def test_settled_after_refuses_a_run_that_has_not_settled():
    means = hold.block_means(wave(lambda t: 0.1 * t / 20e-6, 0, 20e-6, 2e-9), 0, 20e-6, 0.1e-6)
    with pytest.raises(ValueError):
        hold.settled_after(means, 1e-3, 20)


def test_a_step_counts_in_full_either_sign_and_wherever_it_falls():
    # a 0.2 mV step: a line fitted through the whole hold would show only half of it
    for t_step in (2.5e-6, 4.0e-6, 0.7e-6):
        for sign in (1, -1):
            f = lambda t, ts=t_step, s=sign: 0.3 + (s * 0.2e-3 if t >= ts else 0.0) - 0.05e-3 * t / 5e-6
            means = hold.block_means(wave(f, 0, 5e-6), 0, 5e-6, 5e-9)
            # the 0.1 ns sample that carries the edge is shared by two blocks: within 2 %
            assert hold.kick(means) == pytest.approx(0.2e-3, rel=0.02)
