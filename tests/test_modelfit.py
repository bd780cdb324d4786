"""Known-answer tests of the model bench's arithmetic: the rectifier's soft maximum and its fit, the pole, the slope,
the conversion gain and intercept of two frames, the gain error, the CMFB's refresh share and the comparator's
window."""
import math

import pytest

from etavel import modelfit

AMPS = [0.04 + 0.36 * k / 7 for k in range(8)]


def test_rect_mean_tends_to_the_line_of_the_soft_maximum():
    # a large amplitude: mean = 2.G.A/pi - NUT.ln 2 (the intercept of finding K3), less a term of order NUT^2/(G.A)
    gain, nut, amp = 1.0, 0.04, 4.0
    assert modelfit.rect_mean(gain, nut, amp) == pytest.approx(2 * gain * amp / math.pi - nut * math.log(2), abs=2e-4)
    # a small amplitude: ln cosh z ~ z^2/2, so the mean is G^2.A^2/(4.NUT)
    assert modelfit.rect_mean(gain, nut, 1e-4) == pytest.approx(gain ** 2 * 1e-8 / (4 * nut), rel=1e-3)
    # twice the gain doubles the straight part, not the intercept
    big = 2.0
    assert modelfit.rect_mean(2 * gain, nut, big) - modelfit.rect_mean(gain, nut, big) == pytest.approx(
        2 * gain * big / math.pi, rel=1e-4)


def test_rect_mean_compression_limits_the_stage():
    # csat = 2/V: the stage tends to 0.5 V, so a huge sine gives a mean near 0.5 V - NUT.ln 2
    assert modelfit.rect_mean(1.0, 0.01, 100.0, csat=2.0) == pytest.approx(0.5 - 0.01 * math.log(2), abs=2e-3)
    assert modelfit.stage(1.0, 0.0, 0.3) == pytest.approx(0.3)
    assert modelfit.stage(1.0, 1.0, 0.3) == pytest.approx(math.tanh(0.3))
    assert modelfit.stage(1.0, 1.0, -0.3) == pytest.approx(-math.tanh(0.3))


def test_fit_rect_recovers_known_parameters():
    for gain, nut, csat in [(1.0, 0.0445, 1.06), (0.8, 0.030, 0.5), (1.6, 0.060, 0.0)]:
        means = [modelfit.rect_mean(gain, nut, a, csat) for a in AMPS]
        got = modelfit.fit_rect(AMPS, means)
        assert got["gain"] == pytest.approx(gain, rel=1e-4)
        assert got["nut"] == pytest.approx(nut, rel=1e-3)
        assert got["csat"] == pytest.approx(csat, abs=2e-3)
        assert got["rms"] < 1e-7


def test_fit_rect_halved_means_halve_the_gain():
    means = [modelfit.rect_mean(1.0, 0.04, a, 0.5) for a in AMPS]
    got = modelfit.fit_rect(AMPS, [m / 2 for m in means])
    # half of a soft maximum is a soft maximum of half the gain, half n.UT and twice the compression
    assert got["gain"] == pytest.approx(0.5, rel=1e-3)
    assert got["nut"] == pytest.approx(0.02, rel=1e-3)
    assert got["csat"] == pytest.approx(1.0, rel=1e-2)


@pytest.mark.parametrize("amps, means", [
    (AMPS[:4], [0.01, 0.03, 0.06, 0.09]),                      # too few for three parameters
    (AMPS, [0.01] * 7),                                         # unequal lengths
    (AMPS, [0.01, 0.03, float("nan"), 0.09, 0.12, 0.15, 0.18, 0.21]),
    (list(reversed(AMPS)), [0.01 * k for k in range(8)]),       # amplitudes not rising
    (AMPS, [0.2 - 0.02 * k for k in range(8)]),                 # means falling: no rectifier
    ([-0.1] + AMPS[1:], [0.01 * k for k in range(8)]),
])
def test_fit_rect_refuses_garbled_input(amps, means):
    with pytest.raises(modelfit.ModelFitError):
        modelfit.fit_rect(amps, means)


def test_below_pole():
    # at the pole the magnitude is 1/sqrt(2)
    assert modelfit.below_pole(1.0 / math.sqrt(2), 80e6, 80e6) == pytest.approx(1.0)
    assert modelfit.below_pole(0.99, 14e6, 80e6) == pytest.approx(0.99 * math.sqrt(1 + (14 / 80) ** 2))
    with pytest.raises(modelfit.ModelFitError):
        modelfit.below_pole(1.0, 14e6, 0.0)
    with pytest.raises(modelfit.ModelFitError):
        modelfit.below_pole(float("inf"), 14e6, 80e6)


def test_slope():
    xs = [-0.5 + 0.05 * k for k in range(21)]
    k, c = modelfit.slope(xs, [0.838 * x + 0.01 for x in xs])
    assert k == pytest.approx(0.838)
    assert c == pytest.approx(0.01)
    assert modelfit.slope(xs, [-2 * x for x in xs])[0] == pytest.approx(-2)
    with pytest.raises(modelfit.ModelFitError):
        modelfit.slope([0.0, 1.0], [0.0, 1.0])
    with pytest.raises(modelfit.ModelFitError):
        modelfit.slope([0.0, 1.0, 0.5], [0.0, 1.0, 2.0])
    with pytest.raises(modelfit.ModelFitError):
        modelfit.slope([0.0, 1.0, 2.0], [0.0, float("nan"), 2.0])


def test_two_frames_gain_and_intercept():
    # a line of slope 1.1 that crosses zero at 38 mV
    got = modelfit.two_frames(0.1, 1.1 * (0.1 - 0.038), 0.4, 1.1 * (0.4 - 0.038))
    assert got["gain"] == pytest.approx(1.1)
    assert got["intercept"] == pytest.approx(0.038)
    # a negative gain keeps its sign
    got = modelfit.two_frames(0.1, -0.07, 0.4, -0.40)
    assert got["gain"] == pytest.approx(-1.1)
    with pytest.raises(modelfit.ModelFitError):
        modelfit.two_frames(0.4, 0.4, 0.1, 0.07)                # amplitudes in the wrong order
    with pytest.raises(modelfit.ModelFitError):
        modelfit.two_frames(0.1, 0.07, 0.4, 0.07)               # no gain
    with pytest.raises(modelfit.ModelFitError):
        modelfit.two_frames(0.1, float("nan"), 0.4, 0.4)


def test_gain_err_pct_in_both_orders():
    assert modelfit.gain_err_pct(1.03, 1.0) == pytest.approx(3.0)
    assert modelfit.gain_err_pct(0.97, 1.0) == pytest.approx(3.0)
    assert modelfit.gain_err_pct(1.0, 1.03) == pytest.approx(100 * (1 / 1.03 - 1) * -1)
    # half the gain is a 50 % error, twice the gain 100 %
    assert modelfit.gain_err_pct(0.5, 1.0) == pytest.approx(50.0)
    assert modelfit.gain_err_pct(2.0, 1.0) == pytest.approx(100.0)
    with pytest.raises(modelfit.ModelFitError):
        modelfit.gain_err_pct(1.0, 0.0)
    with pytest.raises(modelfit.ModelFitError):
        modelfit.gain_err_pct(None, 1.0)


def test_refresh_share():
    # a quarter of the error removed at each refresh: -20, -15, -11.25 mV
    assert modelfit.refresh_share([-20e-3, -15e-3, -11.25e-3]) == pytest.approx(0.25, rel=1e-9)
    # unequal shares average geometrically: 0.5 then 0.1 gives 1 - sqrt(0.45)
    assert modelfit.refresh_share([8e-3, 4e-3, 3.6e-3]) == pytest.approx(1 - 0.45 ** 0.5, rel=1e-9)
    assert modelfit.refresh_share([8e-3, 7.2e-3, 3.6e-3]) == pytest.approx(1 - 0.45 ** 0.5, rel=1e-9)
    for bad in ([-20e-3], [0.0, 1e-3], [-20e-3, 5e-3], [-20e-3, -25e-3], [-20e-3, float("nan")]):
        with pytest.raises(modelfit.ModelFitError):
            modelfit.refresh_share(bad)


def test_window():
    levels = [0.2, 0.3, 0.4, 0.5, 0.6]
    assert modelfit.window(levels, [False, True, True, True, False]) == (0.3, 0.5)
    assert modelfit.window(levels, [True, True, False, False, False]) == (0.2, 0.3)
    assert modelfit.window(levels, [False, False, False, True, True]) == (0.5, 0.6)
    for bad in ([False] * 5, [True, False, True, True, False], [True, True, True, False, True]):
        with pytest.raises(modelfit.ModelFitError):
            modelfit.window(levels, bad)
    with pytest.raises(modelfit.ModelFitError):
        modelfit.window(levels, [True, True])
    with pytest.raises(modelfit.ModelFitError):
        modelfit.window([0.2, 0.2, 0.4, 0.5, 0.6], [True] * 5)
    with pytest.raises(modelfit.ModelFitError):
        modelfit.window(levels, [1, 1, 1, 0, 0])
