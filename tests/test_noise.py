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
