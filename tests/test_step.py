"""Known-answer tests of the step-response overshoot and its phase-margin estimate."""
import math

import pytest

from etavel import step


def second_order(zeta, wn=2 * math.pi * 10e6, t_step=100e-9, size=0.01, base=0.4, n=4000, t_end=1.1e-6):
    times = [t_end * k / n for k in range(n + 1)]
    wd = wn * math.sqrt(1 - zeta ** 2)
    phi = math.acos(zeta)
    values = []
    for t in times:
        if t < t_step:
            values.append(base)
        else:
            x = t - t_step
            values.append(base + size * (1 - math.exp(-zeta * wn * x) * math.sin(wd * x + phi) / math.sqrt(1 - zeta ** 2)))
    return times, values, t_step, t_end


@pytest.mark.parametrize("zeta", [0.3, 0.6])
def test_overshoot_of_a_known_second_order_step(zeta):
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert step.overshoot(*second_order(zeta)) == pytest.approx(expected, rel=0.02)


def test_overshoot_is_the_same_for_a_falling_step_and_for_twice_the_size():
    rising = step.overshoot(*second_order(0.4))
    falling = step.overshoot(*second_order(0.4, size=-0.01))
    double = step.overshoot(*second_order(0.4, size=0.02))
    assert falling == pytest.approx(rising) and double == pytest.approx(rising)


def test_phase_margin_known_values():
    # zeta = 0.6: overshoot 9.48 %, PM 59.2 degrees; zeta = 0.3: 37.2 %, 33.3 degrees
    assert step.phase_margin(9.48) == pytest.approx(59.2, abs=0.3)
    assert step.phase_margin(37.2) == pytest.approx(33.3, abs=0.3)
    assert step.phase_margin(0) == pytest.approx(76.3, abs=0.1)
    assert step.phase_margin(5) > step.phase_margin(20)


@pytest.mark.parametrize("args", [
    ([0, 1e-9], [0.4, 0.5], 0.5e-9, 1e-9),                      # too few samples
    ([0, 2e-9, 1e-9, 3e-9], [0.4, 0.4, 0.5, 0.5], 1.5e-9, 3e-9),  # times not rising
    ([0, 1e-9, 2e-9, 3e-9], [0.4, 0.4, 0.4, 0.4], 1.5e-9, 3e-9),  # nothing moved
    ([0, 1e-9, 2e-9, 3e-9], [0.4, 0.4, 0.5, 0.5], 1.5e-9, 5e-9),  # window past the record
    ([0, 1e-9, 2e-9, 3e-9], [0.4, float("nan"), 0.5, 0.5], 1.5e-9, 3e-9),
])
def test_garbled_records_fail(args):
    with pytest.raises(step.StepError):
        step.overshoot(*args)


def test_phase_margin_rejects_an_unstable_overshoot():
    with pytest.raises(step.StepError):
        step.phase_margin(100)
    with pytest.raises(step.StepError):
        step.phase_margin(-1)


def test_overshoot_from_four_figures_both_directions():
    assert step.overshoot_from(0.40, 0.41, 0.412, 0.40) == pytest.approx(20.0)
    assert step.overshoot_from(0.41, 0.40, 0.41, 0.398) == pytest.approx(20.0)
    # a rising step whose undershoot lies below the start counts nothing beyond the final value upward
    assert step.overshoot_from(0.40, 0.41, 0.41, 0.39) == pytest.approx(0.0)
    with pytest.raises(step.StepError):
        step.overshoot_from(0.40, 0.40, 0.41, 0.39)
    with pytest.raises(step.StepError):
        step.overshoot_from(0.40, 0.42, 0.41, 0.39)
    with pytest.raises(step.StepError):
        step.overshoot_from(0.40, float("nan"), 0.41, 0.39)
