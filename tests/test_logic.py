"""Known-answer tests of the trim logic bench's arithmetic."""
import pytest

from etavel import logic, trim

MV = 1e-3


def test_expect_centred_offset_and_an_ideal_comparator():
    # offset +0.3 mV: held = 0.3 + (code - 15.5) mV, zero at code 15.2, the best code 15; the test frame a quarter step
    # lower, zero at 15.45: both searches end at 15
    got = logic.expect(0.3 * MV, 0.0, 1 * MV, 0.1 * MV)
    assert (got["a"], got["b"], got["kept"], got["flag"]) == (15, 15, 15, 0)
    assert (got["best_lo"], got["best_hi"]) == (15, 15)


def test_expect_follows_the_offset_sign():
    # +6 mV pulls the code down, -6 mV up, by six codes each (held zero at 9.5 and 21.5)
    assert logic.expect(6 * MV, 0.0, 1 * MV, 0.1 * MV)["kept"] == 9
    assert logic.expect(-6 * MV, 0.0, 1 * MV, 0.1 * MV)["kept"] == 21
    # twice the step halves the correction: held = 6 + 2.(code - 15.5) mV, zero at 12.5
    assert logic.expect(6 * MV, 0.0, 2 * MV, 0.1 * MV)["kept"] == 12


def test_expect_comparator_offset_of_either_sign():
    # offset 0.1 mV, test frame held = code - 15.65 mV. VCMP +1.8 mV: A ends at the largest code with held <= +1.8 (17),
    # B below -1.8 (13); -1.8 mV swaps them
    plus = logic.expect(0.1 * MV, 1.8 * MV, 1 * MV, 0.1 * MV)
    minus = logic.expect(0.1 * MV, -1.8 * MV, 1 * MV, 0.1 * MV)
    assert (plus["a"], plus["b"], plus["kept"]) == (17, 13, 15)
    assert (minus["a"], minus["b"], minus["kept"]) == (13, 17, 15)


def test_expect_mean_rounds_half_up():
    # test frame held = code - 15.35 mV, VCMP 1.5 mV: A ends at 16 (held 0.65 <= 1.5), B at 13 (held -2.35 < -1.5); the
    # odd sum 29 keeps (16 + 13 + 1) // 2 = 15, where rounding down would keep 14
    got = logic.expect(0.4 * MV, 1.5 * MV, 1 * MV, 0.1 * MV)
    assert (got["a"], got["b"], got["kept"]) == (16, 13, 15)


def test_expect_beyond_the_range_raises_the_flag():
    assert logic.expect(21 * MV, 0.0, 1 * MV, 0.1 * MV)["flag"] == 1
    assert logic.expect(-21 * MV, 0.0, 1 * MV, 0.1 * MV)["flag"] == 1
    assert logic.expect(10 * MV, 0.0, 1 * MV, 0.1 * MV)["flag"] == 0


def test_expect_near_a_trip_point_is_not_judged():
    # test frame held(15) = +0.05 mV, within 0.1 mV of search A's trip point at 0: A is 14 or 15, not judged
    got = logic.expect(0.8 * MV, 0.0, 1 * MV, 0.1 * MV)
    assert got["a"] == -1 and got["b"] == -1
    # the best code (normal frame) stays 15 over the margin: held(15) is 0.3 mV from zero, held(14) 0.7 mV
    assert (got["best_lo"], got["best_hi"]) == (15, 15)
    # a tie between two codes: held(15) = -0.5, held(16) = +0.5
    tie = logic.expect(0.0, 0.0, 1 * MV, 0.1 * MV)
    assert (tie["best_lo"], tie["best_hi"]) == (15, 16)


def test_expect_quarter_step_centres_the_kept_code():
    # offset -0.4 mV: normal held = code - 15.9 mV, best code 16 (0.1 mV). Without the quarter step both searches
    # would end at 15 (held(15) = -0.9 mV, the highest code at or below 0); with it the test frame's held is
    # code - 16.15 mV and both end at 16
    got = logic.expect(-0.4 * MV, 0.0, 1 * MV, 0.1 * MV)
    assert (got["a"], got["b"], got["kept"], got["best_lo"], got["best_hi"]) == (16, 16, 16, 16, 16)
    # the mirror: +0.3 mV, best 15 (held -0.2 mV): the test frame's zero at 15.45 keeps 15, not 16
    got = logic.expect(0.3 * MV, 0.0, 1 * MV, 0.1 * MV)
    assert (got["kept"], got["best_lo"]) == (15, 15)


def test_decisions_without_noise_follow_the_rule_of_trim():
    weights = [MV * (1 << k) for k in range(5)]
    for out0, vcmp in ((-15.3 * MV, 1.7 * MV), (-12.1 * MV, -2.3 * MV), (-18.6 * MV, 0.4 * MV)):
        end = trim.trials(logic.decisions(out0, weights, vcmp))[2]
        rule = trim.searches(out0, weights, vcmp, -vcmp)
        assert (end["a"], end["b"], end["kept"], end["flag"]) == (rule["a"], rule["b"], rule["kept"], rule["flag"])


def test_frozen_and_comparator_noise_move_the_searches():
    # offset 0.1 mV, test frame held = code - 15.65 mV: both searches end at 15
    base = logic.expect(0.1 * MV, 0.0, 1 * MV, 0.1 * MV)
    assert (base["a"], base["b"], base["kept"]) == (15, 15, 15)
    # a frozen +1 mV in the test frame moves both searches a code down; the best code (normal frame) stays
    up = logic.expect(0.1 * MV, 0.0, 1 * MV, 0.1 * MV, frozen=1.0 * MV)
    assert (up["a"], up["b"], up["kept"], up["best_lo"]) == (14, 14, 14, 15)
    down = logic.expect(0.1 * MV, 0.0, 1 * MV, 0.1 * MV, frozen=-1.0 * MV)
    assert (down["a"], down["b"], down["kept"]) == (16, 16, 16)
    # comparator noise of -1 mV at A's last decision (trial 15, held -0.65 mV) calls the output too high: A ends at
    # 14; +1 mV at B's last decision (trial 15: B keeps where -held = 0.65 mV exceeds the threshold) rejects it: B
    # ends at 14; the mean rounds half up to 15 either way
    noise = [0.0] * 4 + [-1.0 * MV] + [0.0] * 5
    got = logic.expect(0.1 * MV, 0.0, 1 * MV, 0.1 * MV, noise=noise)
    assert (got["a"], got["b"], got["kept"]) == (14, 15, 15)
    noise = [0.0] * 9 + [1.0 * MV]
    got = logic.expect(0.1 * MV, 0.0, 1 * MV, 0.1 * MV, noise=noise)
    assert (got["a"], got["b"], got["kept"]) == (15, 14, 15)
    with pytest.raises(logic.LogicError):
        logic.decisions(-15.5 * MV, [MV * (1 << k) for k in range(5)], 0.0, [0.0] * 9)
    with pytest.raises(logic.LogicError):
        logic.expect(0.0, 0.0, 1 * MV, 0.1 * MV, noise=[float("nan")] * 10)


def test_expect_rejects_garbled_input():
    with pytest.raises(logic.LogicError):
        logic.expect(float("nan"), 0.0, 1 * MV, 0.1 * MV)
    with pytest.raises(logic.LogicError):
        logic.expect(0.0, 0.0, -1 * MV, 0.1 * MV)
    with pytest.raises(logic.LogicError):
        logic.expect(0.0, None, 1 * MV, 0.1 * MV)


BENCH = """PASS row 0 run 1: ten comparisons before the result (10)
FAIL row 0 run 1: kept code 11 is (A 14 + B 9 + 1) >> 1, rounded half up
FAIL row 1 run 1: flag 1 as the rule puts it (0)
PASS row 1 run 1: warm-up: 25 or more PH2 refreshes before RST falls (65)
PASS reset 1 row 0: every output known from the reset on
FAIL reset 1 row 1: 3 output bits unknown after the reset (mask 00000010000000011: rst ...)
FAIL reset 2 row 1: 1 output bits unknown after the reset (mask 00000000000000001: rst ...)
INFO row 0 run 1: offset 3.591 mV comparator 2.888 mV A 14 B 9 kept 11 flag 0 best 12..12 residual_mv -0.8885
RESULT rows 2 failed_checks 2 unknown_bits 4
"""


def test_counts_known_answer():
    assert logic.counts(BENCH) == (2, 2, 4)


def test_counts_must_agree_with_the_bench():
    with pytest.raises(logic.LogicError):
        logic.counts(BENCH.replace("failed_checks 2", "failed_checks 1"))
    with pytest.raises(logic.LogicError):
        logic.counts(BENCH.replace("unknown_bits 4", "unknown_bits 0"))


def test_counts_missing_or_garbled_output_fails():
    with pytest.raises(logic.LogicError):
        logic.counts(BENCH.replace("RESULT", "RESOLT"))
    with pytest.raises(logic.LogicError):
        logic.counts("")
    with pytest.raises(logic.LogicError):
        logic.counts(BENCH.replace(": 3 output bits", ": three output bits"))
    with pytest.raises(logic.LogicError):
        logic.counts("RESULT rows 2 failed_checks 0 unknown_bits 0\n")
    with pytest.raises(logic.LogicError):
        logic.counts(BENCH + BENCH.splitlines()[-1] + "\n")


RECORD = """INFO row 1 run 1: offset -1 mV comparator 0 mV A 16 B 16 kept 16 flag 0 best 16..17 residual_mv -0.5
INFO row 0 run 1: offset 1 mV comparator 0 mV A 14 B 14 kept 14 flag 0 best 14..14 residual_mv 0.5
INFO row 2 run 1: offset 20 mV comparator 0 mV A 0 B 0 kept 3 flag 1 best 0..0 residual_mv 7.5
INFO row 0 run 3: offset 1 mV comparator 0 mV A 14 B 14 kept 14 flag 0 best 14..14 residual_mv 0.5
"""


def test_results_and_summary_known_answer():
    rows = logic.results(RECORD)
    assert rows[0] == (14, 0, 14, 14, 0.5) and rows[1] == (16, 0, 16, 17, -0.5)
    got = logic.summary(rows)
    # rows 0 and 1 within one code, row 2 three codes off: two of three
    assert got["within_pct"] == pytest.approx(200.0 / 3)
    assert got["flagged"] == 1
    assert got["residual_mean"] == pytest.approx(7.5 / 3)
    assert got["residual_sigma"] == pytest.approx((((0.5 - 2.5) ** 2 + (-0.5 - 2.5) ** 2 + 5.0 ** 2) / 3) ** 0.5)
    assert (got["residual_min"], got["residual_max"], got["residual_worst"]) == (-0.5, 7.5, 7.5)
    # at a best code: rows 0 and 1; row 2 above its best
    assert got["best_pct"] == pytest.approx(200.0 / 3)
    assert (got["below_pct"], got["above_pct"]) == (0.0, pytest.approx(100.0 / 3))
    # the worst magnitude of unequal residuals of either sign, in both orders
    assert logic.summary([(5, 0, 5, 5, -0.9), (5, 0, 5, 5, 0.4)])["residual_worst"] == 0.9
    assert logic.summary([(5, 0, 5, 5, 0.4), (5, 0, 5, 5, -0.9)])["residual_worst"] == 0.9
    assert logic.summary([(4, 0, 5, 5, 0.0), (6, 0, 5, 5, 0.0)])["below_pct"] == 50.0


def test_results_missing_row_or_empty_record_fails():
    with pytest.raises(logic.LogicError):
        logic.results(RECORD.replace("INFO row 1 run 1", "INFO row 5 run 1"))
    with pytest.raises(logic.LogicError):
        logic.summary(logic.results(""))
    with pytest.raises(logic.LogicError):
        logic.results(RECORD + RECORD.splitlines()[0] + "\n")
