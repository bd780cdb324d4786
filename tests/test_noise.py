"""Known-answer tests of the noise estimate."""
import math

import pytest

from etavel import noise

T = 71.4e-9
R = 21e3
CF = 4e-12
STARTS = [0.3e-6 + k * 1e-6 + 0.75e-6 - T / 2 for k in range(6)]
SIGNS = [-1, 1, -1, 1, -1, 1]


def test_ktc_of_4pf_at_27c():
    # sqrt(2 kT / C) = 45.5 uV for 4 pF on two sides at 300.15 K
    assert noise.ktc(27, 4e-12) == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.15 / 4e-12), rel=1e-12)
    assert noise.ktc(27, 4e-12) == pytest.approx(45.5e-6, rel=0.01)
    assert noise.ktc(27, 1e-12) == pytest.approx(2 * noise.ktc(27, 4e-12))


def test_white_gated_known_value():
    # 60 nV/rtHz through 21 kOhm onto 4 pF over six 71.4 ns gates: 60n*sqrt(6*71.4n/2)/(21k*4p)
    expected = 60e-9 * math.sqrt(6 * T / 2) / (R * CF)
    assert noise.white_gated(60e-9, T, 6, R, CF) == pytest.approx(expected, rel=1e-12)
    assert noise.white_gated(120e-9, T, 6, R, CF) == pytest.approx(2 * expected)


def test_gated_integral_of_white_density_matches_closed_form():
    freqs = [1e3, 1e9]
    got = noise.gated(freqs, [60e-9, 60e-9], T, STARTS, SIGNS, R, CF, points=400000)
    assert got == pytest.approx(noise.white_gated(60e-9, T, 6, R, CF), rel=0.03)


def test_gated_rejects_slow_noise_by_the_signed_sum():
    # a density present only below 20 kHz: the +/- gates 1 us apart cancel it almost wholly
    freqs = [1e3, 2e4, 2.0001e4, 1e9]
    low = noise.gated(freqs, [1e-6, 1e-6, 0.0, 0.0], T, STARTS, SIGNS, R, CF, points=200000)
    same_sign = noise.gated(freqs, [1e-6, 1e-6, 0.0, 0.0], T, STARTS, [1] * 6, R, CF, points=200000)
    assert low < 0.05 * same_sign


def test_resistor_noise_of_two_21k_at_27c():
    kt = 1.380649e-23 * 300.15
    one = math.sqrt(2 * kt * T / R) / CF * math.sqrt(6)
    assert noise.resistors(27, R, T, 6, CF) == pytest.approx(math.sqrt(2) * one, rel=1e-12)


def test_integrated_flat_density():
    assert noise.integrated([0, 1e6], [1e-6, 1e-6]) == pytest.approx(1e-6 * 1e3)


def test_total_is_root_sum_square_whatever_the_order():
    assert noise.total({"a": 3e-6, "b": 4e-6}) == pytest.approx(5e-6)
    assert noise.total({"b": 4e-6, "a": 3e-6}) == pytest.approx(5e-6)


@pytest.mark.parametrize("call", [
    lambda: noise.gated([1e3], [1e-9], T, STARTS, SIGNS, R, CF),
    lambda: noise.gated([1e6, 1e3], [1e-9, 1e-9], T, STARTS, SIGNS, R, CF),
    lambda: noise.gated([1e3, 1e6], [1e-9, -1e-9], T, STARTS, SIGNS, R, CF),
    lambda: noise.gated([1e3, 1e6], [1e-9, 1e-9], T, STARTS, SIGNS[:3], R, CF),
    lambda: noise.ktc(27, 0),
    lambda: noise.total({"a": float("nan")}),
    lambda: noise.total({}),
    lambda: noise.white_gated(60e-9, T, 6, -R, CF),
])
def test_garbled_input_fails(call):
    with pytest.raises(noise.NoiseError):
        call()


# ---- the time weighting through a carrier cycle (noise under bursts, L1) ----

def test_sine_dwell_of_one_level_is_the_whole_cycle():
    assert noise.sine_dwell([0.2], 0.4) == pytest.approx([1.0])


def test_sine_dwell_known_shares():
    # levels 0 and peak: the edge at peak/2 is asin(0.5) = 30 degrees of the quarter cycle's 90: 1/3 and 2/3
    assert noise.sine_dwell([0.0, 0.4], 0.4) == pytest.approx([1 / 3, 2 / 3], rel=1e-12)
    # a sine spends more time near its peak than near zero: the upper of two levels takes the larger share
    low, high = noise.sine_dwell([0.1, 0.3], 0.4)
    assert high > low and low + high == pytest.approx(1.0)
    assert low == pytest.approx(math.asin(0.5) / (math.pi / 2), rel=1e-12)


def test_constant_density_through_the_cycle_gives_itself_back():
    w = noise.sine_dwell([0.05, 0.15, 0.25, 0.35], 0.4)
    flat = [40e-9, 41e-9, 60e-9]
    assert noise.weighted([flat] * 4, w) == pytest.approx(flat, rel=1e-12)


def test_two_unequal_halves_in_both_orders():
    rest, steered = [40e-9, 40e-9], [64e-9, 80e-9]
    expected = [math.sqrt((40e-9 ** 2 + 64e-9 ** 2) / 2), math.sqrt((40e-9 ** 2 + 80e-9 ** 2) / 2)]
    assert noise.weighted([rest, steered], [0.5, 0.5]) == pytest.approx(expected, rel=1e-12)
    assert noise.weighted([steered, rest], [0.5, 0.5]) == pytest.approx(expected, rel=1e-12)
    # an unequal split moves the result toward the heavier side, whichever order the spectra come in
    a = noise.weighted([rest, steered], [0.25, 0.75])
    b = noise.weighted([steered, rest], [0.75, 0.25])
    assert a == pytest.approx(b, rel=1e-12)
    assert a[0] == pytest.approx(math.sqrt(0.25 * 40e-9 ** 2 + 0.75 * 64e-9 ** 2), rel=1e-12)
    # a factor of 2 in one density is not lost: power-weighted, not amplitude-weighted
    assert noise.weighted([[1.0, 1.0], [2.0, 2.0]], [0.5, 0.5])[0] == pytest.approx(math.sqrt(2.5))


@pytest.mark.parametrize("call", [
    lambda: noise.sine_dwell([], 0.4),
    lambda: noise.sine_dwell([0.3, 0.1], 0.4),
    lambda: noise.sine_dwell([0.1, 0.5], 0.4),
    lambda: noise.sine_dwell([-0.1, 0.1], 0.4),
    lambda: noise.sine_dwell([0.1], 0),
    lambda: noise.sine_dwell([float("nan")], 0.4),
    lambda: noise.weighted([[1e-9, 1e-9]], [0.5]),
    lambda: noise.weighted([[1e-9, 1e-9], [1e-9]], [0.5, 0.5]),
    lambda: noise.weighted([[1e-9, 1e-9], [1e-9, -1e-9]], [0.5, 0.5]),
    lambda: noise.weighted([[1e-9, 1e-9], [1e-9, float("nan")]], [0.5, 0.5]),
    lambda: noise.weighted([[1e-9, 1e-9]], [float("nan")]),
    lambda: noise.weighted([], []),
    lambda: noise.weighted([[1e-9, 1e-9], [1e-9, 1e-9]], [0.5]),
])
def test_garbled_weighting_input_fails(call):
    with pytest.raises(noise.NoiseError):
        call()


# ---- the steering check of the noise bench (a clamped or mis-scaled steering must fail, not give a figure) ----

def test_steering_on_target_passes_both_signs():
    assert noise.check_steering(0.3712, 0.3700, 0.375) == 0.3712
    assert noise.check_steering(-0.3712, -0.3700, 0.375) == -0.3712


@pytest.mark.parametrize("measured, wanted", [
    (0.3700 * 1.33, 0.3700),    # over-steered by a third (k_st read low: the gates clamped at 1 uA)
    (0.3700, 0.3700 * 1.33),    # the same in the other order
    (0.3700, -0.3700),          # swapped sign
    (0.3700 / 2, 0.3700),       # half
])
def test_steering_off_target_fails(measured, wanted):
    with pytest.raises(noise.NoiseError):
        noise.check_steering(measured, wanted, 0.375)


@pytest.mark.parametrize("args", [(float("nan"), 0.37, 0.375), (0.37, None, 0.375), (0.37, 0.37, 0.0),
                                  ("0.37", 0.37, 0.375)])
def test_garbled_steering_input_fails(args):
    with pytest.raises(noise.NoiseError):
        noise.check_steering(*args)
