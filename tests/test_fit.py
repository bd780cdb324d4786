"""Known-answer tests of the nonlinearity fit."""
import pytest

from etavel import fit


def test_amplitudes_are_the_plans_eight_points():
    points = fit.amplitudes()
    assert len(points) == 8
    assert points[0] == pytest.approx(0.040) and points[-1] == pytest.approx(0.400)
    assert points[1] - points[0] == pytest.approx(0.36 / 7)


def test_straight_line_has_no_nonlinearity_and_its_slope():
    x = fit.amplitudes()
    result = fit.nonlinearity(x, [1.05 * a - 0.003 for a in x])
    assert result["gain"] == pytest.approx(1.05, rel=1e-9)
    assert result["offset"] == pytest.approx(-0.003, abs=1e-12)
    assert result["nl_pct"] == pytest.approx(0, abs=1e-9)


def test_one_bent_point_known_error():
    # a line 1.0*x with one point raised by 4 mV: the fit moves towards it; the worst error is there and
    # equals 4 mV less the fit's own shift, computed by hand for 8 points
    x = fit.amplitudes()
    y = list(x)
    y[3] += 0.004
    result = fit.nonlinearity(x, y)
    # the least-squares residual at the bent point is 0.004 * (1 - 1/8 - (x3 - mean)^2 / sxx)
    mean = sum(x) / 8
    sxx = sum((a - mean) ** 2 for a in x)
    expected = 0.004 * (1 - 1 / 8 - (x[3] - mean) ** 2 / sxx)
    assert result["worst"] == pytest.approx(x[3])
    assert result["nl_pct"] == pytest.approx(100 * expected / y[-1], rel=1e-9)


def test_factor_of_two_in_output_keeps_percent_but_doubles_gain():
    x = fit.amplitudes()
    y = [a + 0.5 * a * a for a in x]
    one, two = fit.nonlinearity(x, y), fit.nonlinearity(x, [2 * v for v in y])
    assert two["gain"] == pytest.approx(2 * one["gain"])
    assert two["nl_pct"] == pytest.approx(one["nl_pct"])
    assert one["nl_pct"] > 0.05


def test_inverted_sign_gives_negative_gain_same_percent():
    x = fit.amplitudes()
    y = [a + 0.2 * a * a for a in x]
    pos, neg = fit.nonlinearity(x, y), fit.nonlinearity(x, [-v for v in y])
    assert neg["gain"] == pytest.approx(-pos["gain"])
    assert neg["nl_pct"] == pytest.approx(pos["nl_pct"])


@pytest.mark.parametrize("x, y", [
    ([0.04, 0.1], [0.1, 0.2]),                       # too few points
    ([0.04, 0.1, 0.2], [0.1, 0.2]),                  # unequal lengths
    ([0.04, 0.1, 0.2], [0.1, float("nan"), 0.3]),    # a failed measure
    ([0.2, 0.1, 0.04], [0.3, 0.2, 0.1]),             # amplitudes not rising
    ([0.04, 0.1, 0.2], [0.1, 0.2, 0.0]),             # no full scale
    ([0.04, 0.1, 0.2], [0.1, "0.2", 0.3]),           # garbled text
])
def test_garbled_input_fails(x, y):
    with pytest.raises(fit.FitError):
        fit.nonlinearity(x, y)


def test_worst_point_is_picked_in_both_orders():
    # two bent points of unequal size; the larger one is the worst, whichever comes first
    x = fit.amplitudes()
    for big, small in ((2, 5), (5, 2)):
        y = list(x)
        y[big] += 0.006
        y[small] -= 0.002
        assert fit.nonlinearity(x, y)["worst"] == pytest.approx(x[big])


def test_intercept_is_where_the_line_crosses_zero_input_referred():
    # 1.14 V/V through zero at 38 mV of input: the review's figures (finding K3)
    amps = fit.amplitudes()
    out = [1.14 * (a - 0.038) for a in amps]
    result = fit.nonlinearity(amps, out)
    assert result["intercept"] == pytest.approx(0.038, rel=1e-9)
    assert result["offset"] == pytest.approx(-1.14 * 0.038, rel=1e-9)
    # an output that crosses zero below the input's zero gives a negative intercept
    result = fit.nonlinearity(amps, [1.14 * (a + 0.010) for a in amps])
    assert result["intercept"] == pytest.approx(-0.010, rel=1e-9)


def test_a_flat_output_fails_rather_than_dividing_by_zero():
    with pytest.raises(fit.FitError):
        fit.nonlinearity(fit.amplitudes(), [0.1] * 8)
