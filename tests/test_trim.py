"""Known-answer tests of the trim search's arithmetic."""
import pytest

from etavel import trim

STEP = 0.001  # 1 mV a code: bit weights 1, 2, 4, 8, 16 mV


def ideal(step=STEP):
    return [step * (1 << k) for k in range(5)]


def test_weights_and_step_from_one_stepped_frame():
    out0 = -0.0155
    staircase = [out0 + sum(ideal()[:k]) for k in range(6)]  # codes 0, 1, 3, 7, 15, 31
    got0, weights = trim.weights(staircase)
    assert got0 == pytest.approx(out0)
    assert weights == pytest.approx(ideal())
    assert trim.step(weights) == pytest.approx(STEP)
    assert trim.step([2 * w for w in weights]) == pytest.approx(2 * STEP)
    # a falling staircase gives negative weights and a negative step, not their magnitudes
    _, falling = trim.weights([-v for v in staircase])
    assert falling == pytest.approx([-w for w in ideal()])
    assert trim.step(falling) == pytest.approx(-STEP)


def test_step_is_the_span_over_31_codes_not_the_mean_of_the_bits():
    # bit 4 two percent heavy, the others exact: the span from 0 to 31 grows by 0.32 mV over 31 steps
    weights = ideal()
    weights[4] *= 1.02
    assert trim.step(weights) == pytest.approx((31 + 0.32) * STEP / 31)


def test_offset_before_trim_is_the_balanced_point():
    # arrays balanced at code 15.5: out0 = offset - 15.5 steps
    assert trim.offset_before_trim(0.003 - 0.0155, ideal()) == pytest.approx(0.003)
    assert trim.offset_before_trim(-0.003 - 0.0155, ideal()) == pytest.approx(-0.003)


def test_sar_finds_largest_code_not_too_high():
    for target in (0, 1, 7, 16, 30, 31):
        assert trim.sar(lambda code: code > target) == target


def test_ideal_comparator_both_searches_agree_on_best():
    # offset +3.2 mV before trim: out(code) = 3.2 mV + (code - 15.5) mV, zero near code 12.3
    out0 = 0.0032 - 0.0155
    result = trim.searches(out0, ideal(), 0.0, 0.0)
    assert result["a"] == 12 and result["b"] == 12
    assert result["kept"] == 12 == trim.best(out0, ideal())
    assert not result["flag"]


def test_comparator_offset_cancels_in_the_mean_both_signs():
    out0 = 0.0032 - 0.0155   # best code 12
    for vcmp in (0.004, -0.004):
        result = trim.searches(out0, ideal(), vcmp, -vcmp)
        assert abs(result["a"] - result["b"]) >= 7
        assert abs(result["kept"] - trim.best(out0, ideal())) <= 1
    # swapped roles of A and B give the same kept code
    one = trim.searches(out0, ideal(), 0.004, -0.004)
    two = trim.searches(out0, ideal(), -0.004, 0.004)
    assert (one["a"], one["b"]) == (two["b"], two["a"])
    assert one["kept"] == two["kept"]


def test_mean_rounds_half_up():
    out0 = -0.0155
    # A lands on 16 (out > +0.6 mV from 17 on), B on 15
    result = trim.searches(out0, ideal(), 0.0012, -0.0003)
    assert (result["a"], result["b"]) == (16, 15)
    # the mean 15.5 rounds up to 16, not down to 15
    assert result["kept"] == 16


def test_flag_at_range_ends():
    out0 = 0.020 - 0.0155   # +20 mV offset: beyond the -15.5 mV reach
    result = trim.searches(out0, ideal(), 0.0, 0.0)
    assert result["a"] == 0 and result["flag"]
    out0 = -0.020 - 0.0155
    assert trim.searches(out0, ideal(), 0.0, 0.0)["flag"]


def test_trip_point_rising_and_falling():
    levels = [k * 0.0005 - 0.005 for k in range(21)]
    rising = [int(v > 0.0012) for v in levels]
    assert trim.trip_point(levels, rising, rising=True) == pytest.approx(0.00125)
    falling = [int(v < -0.0021) for v in levels]
    assert trim.trip_point(levels, falling, rising=False) == pytest.approx(-0.00225)


@pytest.mark.parametrize("levels, decisions, rising", [
    ([0.0, 0.001, 0.002], [0, 0, 0], True),       # never flips
    ([0.0, 0.001, 0.002], [0, 1, 0], True),       # flips twice
    ([0.0, 0.001, 0.002], [1, 1, 0], True),       # flips the wrong way
    ([0.0, 0.002, 0.001], [0, 1, 1], True),       # levels not rising
    ([0.0, 0.001], [0, 2], True),                 # not a decision
    ([0.0, 0.001, 0.002], [0, 1], True),          # unequal lengths
])
def test_garbled_comparator_record_fails(levels, decisions, rising):
    with pytest.raises(trim.TrimError):
        trim.trip_point(levels, decisions, rising)


def test_garbled_frames_fail():
    with pytest.raises(trim.TrimError):
        trim.weights([0.0, 0.001, 0.003, 0.007, 0.015])
    with pytest.raises(trim.TrimError):
        trim.weights([0.0, 0.001, 0.003, float("nan"), 0.015, 0.031])
    with pytest.raises(trim.TrimError):
        trim.held(32, 0.0, ideal())


def test_best_code_picks_the_nearer_zero_in_both_orders():
    # out0 puts zero between codes 12 and 13, nearer 12 (0.3 step away) or nearer 13
    for frac, expected in ((0.3, 12), (0.7, 13)):
        out0 = -(12 + frac) * STEP
        assert trim.best(out0, ideal()) == expected


def test_nearest_code_of_a_sweep():
    # an offset of +3.3 mV at code 15.5 and a 1 mV step, falling with the code: zero lies at code 18.8
    held = [0.0033 - STEP * (code - 15.5) for code in range(32)]
    assert trim.nearest(held) == 19
    # the same offset with the opposite sign: zero at 12.2
    assert trim.nearest([0.0033 + STEP * (code - 15.5) for code in range(32)]) == 12
    # unequal magnitudes either side of zero, in both orders: the smaller magnitude wins
    pair = [1.0] * 32
    pair[7], pair[8] = -0.0002, 0.0004
    assert trim.nearest(pair) == 7
    pair[7], pair[8] = -0.0004, 0.0002
    assert trim.nearest(pair) == 8


def test_nearest_rejects_a_short_or_garbled_sweep():
    with pytest.raises(trim.TrimError):
        trim.nearest([0.0] * 31)
    with pytest.raises(trim.TrimError):
        trim.nearest([0.0] * 31 + [float("nan")])


def test_logic_levels_and_code_from_pin_voltages():
    # code 19 = 10011: T0, T1 and T4 high; pins given T0 first
    pins = [1.79, 1.80, 0.01, 0.0, 1.78]
    assert trim.logic_code(pins, 1.8) == 19
    assert trim.logic_code(list(reversed(pins)), 1.8) == 25
    assert trim.logic_level(1.5, 1.8) == 1
    assert trim.logic_level(0.3, 1.8) == 0
    with pytest.raises(trim.TrimError):
        trim.logic_level(0.9, 1.8)
    with pytest.raises(trim.TrimError):
        trim.logic_code(pins[:4], 1.8)


def test_test_frame_sits_a_quarter_step_low():
    # 1 mV steps: the test frame's code-0 output is 0.25 mV below the normal frame's, and back
    assert trim.test_frame(-0.0155, ideal()) == pytest.approx(-0.01575)
    assert trim.normal_frame(-0.01575, ideal()) == pytest.approx(-0.0155)
    # twice the step, twice the shift; a zero shift changes nothing
    assert trim.test_frame(0.0, ideal(2 * STEP)) == pytest.approx(-0.0005)
    assert trim.test_frame(0.0, ideal(), shift=0.0) == 0.0
    with pytest.raises(trim.TrimError):
        trim.test_frame(float("nan"), ideal())


def _lean(shift):
    """Mean and extremes of kept minus best over offsets swept across two codes and comparator offsets of +/-3 steps,
    the searches on the test frame (shift) and the best code on the normal frame."""
    diffs = []
    for i in range(200):
        out0 = -0.0155 + (i / 100.0) * STEP + 0.00001
        for j in range(-30, 31):
            vcmp = j * 0.1 * STEP + 0.00003
            kept = trim.searches(trim.test_frame(out0, ideal(), shift), ideal(), vcmp, -vcmp)["kept"]
            diffs.append(kept - trim.best(out0, ideal()))
    return sum(diffs) / len(diffs), min(diffs), max(diffs)


def test_quarter_step_centres_the_mean_of_the_two_searches():
    mean, low, high = _lean(trim.QUARTER)
    assert abs(mean) < 0.03 and (low, high) == (-1, 1)
    # without the shift the kept code leans a quarter code low; a half step leans a quarter code high; the opposite
    # sign (the test frame a quarter step high) leans half a code low
    assert _lean(0.0)[0] == pytest.approx(-0.25, abs=0.03)
    assert _lean(0.5)[0] == pytest.approx(0.25, abs=0.03)
    assert _lean(-0.25)[0] == pytest.approx(-0.5, abs=0.03)


def test_trials_follow_the_sar_on_the_decisions():
    codes, swaps, end = trim.trials([0, 1, 0, 1, 0, 1, 0, 1, 0, 1])
    assert codes == [16, 24, 20, 22, 21, 16, 24, 20, 22, 21]
    assert swaps == [0] * 5 + [1] * 5
    assert (end["a"], end["b"], end["kept"], end["flag"]) == (21, 21, 21, False)
    # A keeps on 0 and B on 1: the same record read with the searches' roles swapped ends elsewhere
    codes, _, end = trim.trials([1, 0, 1, 0, 1, 0, 1, 0, 1, 0])
    assert codes == [16, 8, 12, 10, 11, 16, 8, 12, 10, 11]
    assert (end["a"], end["b"], end["kept"]) == (10, 10, 10)
    # unequal ends in both orders: the mean rounds half up either way; an end at the rails flags
    assert trim.trials([0, 0, 1, 1, 1, 1, 1, 1, 1, 1])[2]["kept"] == (24 + 31 + 1) // 2
    assert trim.trials([1, 1, 1, 1, 1, 0, 0, 1, 1, 1])[2] == {"a": 0, "b": 7, "kept": 4, "flag": True}
    assert trim.trials([0, 0, 1, 1, 0, 1, 1, 0, 0, 1])[2] == {"a": 25, "b": 25, "kept": 25, "flag": False}


@pytest.mark.parametrize("decisions", [[0] * 9, [0] * 11, [0] * 9 + [2], [0] * 9 + [None]])
def test_trials_reject_a_garbled_record(decisions):
    with pytest.raises(trim.TrimError):
        trim.trials(decisions)
