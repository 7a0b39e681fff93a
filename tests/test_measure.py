import math

import numpy as np
import pytest

from tuprx import measure
from tuprx.wrdata import DataError

K = 1.380649e-23


# SINE FIT
def ragged_time(stop, step, seed=7):
    # Uneven steps, as a transient's are.
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(stop / step * 1.1))
    return np.concatenate([[0.0], np.cumsum(steps)])


def test_fit_sine_amplitude_with_near_tone_and_offset():
    t = ragged_time(1e-6, 5e-12)
    y = 0.3e-3 * np.sin(2 * np.pi * 1e9 * t + 0.4) + 1e-3 * np.sin(2 * np.pi * 0.99e9 * t) + 0.9
    assert measure.fit_sine(t, y, 1e9, 0.7e-6, 1.0e-6) == pytest.approx(0.3e-3, rel=0.02)


def test_fit_sine_if_amplitude():
    t = ragged_time(1e-6, 50e-12)
    y = 40e-3 * np.cos(2 * np.pi * 10e6 * t) + 5e-3 * np.sin(2 * np.pi * 1.98e9 * t)
    assert measure.fit_sine(t, y, 10e6, 0.7e-6, 1.0e-6) == pytest.approx(40e-3, rel=0.01)


def test_fit_sine_if_amplitude_under_lo_ripple():
    # 20 % ripple at 990 MHz: a fit on a grid of 32 points an IF cycle reads 0.4 % high here.
    t = ragged_time(1e-6, 10e-12)
    y = 40e-3 * np.cos(2 * np.pi * 10e6 * t) + 8e-3 * np.sin(2 * np.pi * 990e6 * t + 1.5) + 0.45
    assert measure.fit_sine(t, y, 10e6, 0.7e-6, 1.0e-6) == pytest.approx(40e-3, rel=0.002)


def test_fit_sine_too_few_points_fails():
    t = np.array([0.0, 0.5e-6, 1.0e-6])
    with pytest.raises(DataError):
        measure.fit_sine(t, np.ones(3), 10e6, 0.6e-6, 0.9e-6)


def test_fit_sine_unequal_lengths_fail():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(DataError):
        measure.fit_sine(t, np.zeros(1000), 10e6, 0.7e-6, 1.0e-6)


def test_fit_sine_not_finite_fails():
    t = np.linspace(0, 1e-6, 1001)
    y = np.sin(2 * np.pi * 10e6 * t)
    y[800] = np.nan
    with pytest.raises(DataError):
        measure.fit_sine(t, y, 10e6, 0.7e-6, 1.0e-6)


def test_fit_sine_window_outside_run_fails():
    t = np.linspace(0, 0.5e-6, 1000)
    with pytest.raises(DataError):
        measure.fit_sine(t, np.zeros_like(t), 10e6, 0.7e-6, 1.0e-6)


def test_fit_sine_time_out_of_order_fails():
    t = np.array([0.0, 2e-9, 1e-9, 3e-9])
    with pytest.raises(DataError):
        measure.fit_sine(t, np.zeros(4), 1e9, 0, 3e-9)


def test_fit_tones_weak_product_beside_strong_tones():
    # Two 0.2 V tones at 10 and 11 MHz and 60 dB down products at 9 and 12 MHz.
    t = ragged_time(1.3e-6, 0.2e-9)
    y = 0.2 * np.sin(2 * np.pi * 10e6 * t) + 0.2 * np.cos(2 * np.pi * 11e6 * t + 0.3)
    y += 0.2e-3 * np.sin(2 * np.pi * 9e6 * t + 1.0) + 0.1e-3 * np.sin(2 * np.pi * 12e6 * t) + 0.01
    found = measure.fit_tones(t, y, [10e6, 11e6, 9e6, 12e6], 0.3e-6, 1.3e-6)
    assert found == pytest.approx([0.2, 0.2, 0.2e-3, 0.1e-3], rel=0.005)


def test_fit_tones_repeated_frequency_fails():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(DataError, match="repeat"):
        measure.fit_tones(t, np.zeros_like(t), [10e6, 10e6], 0, 1e-6)


def test_fit_tones_no_frequency_fails():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(DataError):
        measure.fit_tones(t, np.zeros_like(t), [], 0, 1e-6)


# THIRD-ORDER INTERCEPT
def test_intercept_by_hand():
    # 10 mV a tone, tones 1 V, products 1 mV: 60 dB down, intercept 30 dB above the tone.
    assert measure.intercept(10e-3, [1.0, 1.0], [1e-3, 1e-3]) == pytest.approx(10e-3 * math.sqrt(1000), rel=1e-12)


@pytest.mark.parametrize("fundamental,product", [([1.0, 0.9], [1e-3, 2e-3]), ([0.9, 1.0], [2e-3, 1e-3])])
def test_intercept_takes_the_worse_side_in_either_order(fundamental, product):
    assert measure.intercept(10e-3, fundamental, product) == pytest.approx(10e-3 * math.sqrt(0.9 / 2e-3), rel=1e-12)


@pytest.mark.parametrize("values", [(10e-3, [1.0, 1.0], [0.0, 1e-3]), (0.0, [1.0, 1.0], [1e-3, 1e-3]),
                                    (10e-3, [1.0], [1e-3, 1e-3]), (10e-3, [1.0, float("nan")], [1e-3, 1e-3])])
def test_intercept_bad_amplitudes_fail(values):
    with pytest.raises(DataError):
        measure.intercept(*values)


# CYCLE AVERAGE
def test_cycle_average_removes_ripple():
    period = 1 / 990e6
    t = ragged_time(100e-9, 5e-12)
    y = 5e-3 + 2e-3 * np.sin(2 * np.pi * t / period) + 1e-3 * np.cos(4 * np.pi * t / period)
    ends, means = measure.cycle_average(t, y, period, 10e-9, 90e-9)
    assert len(means) == int(80e-9 / period)
    assert np.allclose(means, 5e-3, rtol=1e-3)
    assert ends[0] == pytest.approx(10e-9 + period)


def test_cycle_average_without_whole_cycle_fails():
    t = np.linspace(0, 10e-9, 100)
    with pytest.raises(DataError):
        measure.cycle_average(t, t, 1e-9, 1e-9, 1.5e-9)


# CROSSING AND WAKE-UP
def test_crossing_rising_and_falling_are_not_swapped():
    t = np.linspace(0, 10, 1001)
    v = np.where(t < 5, t / 5, (10 - t) / 5)
    assert measure.crossing(t, v, 0.5, rising=True) == pytest.approx(2.5)
    assert measure.crossing(t, v, 0.5, rising=False) == pytest.approx(7.5)


def test_crossing_missing_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(DataError):
        measure.crossing(t, np.zeros(11), 0.5)


def wakeup_case(current_tau, common_tau):
    period = 1 / 990e6
    t = ragged_time(1e-6, 10e-12)
    edge = 50e-9
    after = np.clip(t - edge, 0, None)
    supply = 1e-6 + 7e-3 * (t > edge) * (1 - np.exp(-after / current_tau))
    supply = supply + 1e-3 * np.sin(2 * np.pi * t / period)
    common = 0.45 - 0.3 * np.exp(-after / common_tau) * (t > edge)
    return t, supply, common, edge, period


def expected_settling(tau, share):
    return tau * math.log(1 / share)


def test_wakeup_set_by_current():
    t, supply, common, edge, period = wakeup_case(30e-9, 5e-9)
    wakeup = measure.wakeup_time(t, supply, common, edge, period, 0.9e-6, 1.0e-6)
    assert wakeup == pytest.approx(expected_settling(30e-9, 0.02), abs=2 * period)


def test_wakeup_set_by_common_mode():
    t, supply, common, edge, period = wakeup_case(5e-9, 30e-9)
    wakeup = measure.wakeup_time(t, supply, common, edge, period, 0.9e-6, 1.0e-6)
    assert wakeup == pytest.approx(expected_settling(30e-9, 5e-3 / 0.3), abs=2 * period)


def test_wakeup_not_settled_fails():
    t, supply, common, edge, period = wakeup_case(2e-6, 5e-9)
    with pytest.raises(DataError):
        measure.wakeup_time(t, supply, common, edge, period, 0.9e-6, 1.0e-6)


# NOISE FIGURE AND S11
def test_noise_figure_of_3db_at_290k():
    source = 4 * K * 290 * 50
    assert measure.noise_figure_db(math.sqrt(2 * source), 50, 290 - 273.15) == pytest.approx(10 * math.log10(2))


def test_noise_figure_refers_source_to_290k():
    # Hot run: the source's own excess over 290 K is not counted as amplifier noise.
    hot = 4 * K * (85 + 273.15) * 50
    amplifier = 4 * K * 290 * 50 * 1.5
    assert measure.noise_figure_db(math.sqrt(hot + amplifier), 50, 85) == pytest.approx(10 * math.log10(2.5))


def test_noise_figure_below_source_fails():
    with pytest.raises(DataError):
        measure.noise_figure_db(0.5e-9, 50, 27)


def test_noise_figure_missing_fails():
    with pytest.raises(DataError):
        measure.noise_figure_db(float("nan"), 50, 27)


def test_s11_matched_and_mismatched():
    assert measure.s11_db(0.5) == -math.inf
    # 100 ohm on a 50 ohm source: port at 2/3, reflection 1/3.
    assert measure.s11_db(2 / 3) == pytest.approx(20 * math.log10(1 / 3))
    # 25 ohm: port at 1/3, reflection -1/3, same magnitude.
    assert measure.s11_db(1 / 3) == pytest.approx(20 * math.log10(1 / 3))
    # EMF of 2 V halves the share.
    assert measure.s11_db(4 / 3, emf=2) == pytest.approx(20 * math.log10(1 / 3))


# PHASE MARGIN
def two_pole(dc, pole1, pole2, frequency):
    s = 2j * np.pi * frequency
    return dc / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def analytic_margin(dc, pole1, pole2):
    grid = np.logspace(3, 11, 200001)
    loop = two_pole(dc, pole1, pole2, grid)
    index = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[index]))


@pytest.mark.parametrize("pole2", [2e8, 5e7])
def test_phase_margin_two_pole(pole2):
    frequency = np.logspace(3, 10, 141)
    margin, crossover = measure.phase_margin(frequency, two_pole(1000, 1e5, pole2, frequency))
    assert margin == pytest.approx(analytic_margin(1000, 1e5, pole2), abs=1.0)
    assert crossover > 1e7


def test_phase_margin_wrong_sign_fails():
    frequency = np.logspace(3, 10, 141)
    with pytest.raises(DataError):
        measure.phase_margin(frequency, -two_pole(1000, 1e5, 2e8, frequency))


def test_phase_margin_no_crossing_fails():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(DataError):
        measure.phase_margin(frequency, two_pole(1000, 1e5, 2e8, frequency))


# BEST CODE
def test_best_code_in_both_orders():
    codes = [3, 17, 30]
    nf = [4.10, 4.02, 4.05]
    assert measure.best_code(codes, nf) == (17, 4.02)
    assert measure.best_code(codes[::-1], nf[::-1]) == (17, 4.02)


def test_best_code_near_tie_in_both_orders():
    assert measure.best_code([10, 11], [4.001, 4.000]) == (11, 4.000)
    assert measure.best_code([11, 10], [4.000, 4.001]) == (11, 4.000)


def test_best_code_exact_tie_goes_mid_range():
    assert measure.best_code([2, 15], [4.0, 4.0]) == (15, 4.0)
    assert measure.best_code([15, 2], [4.0, 4.0]) == (15, 4.0)


def test_best_code_garbled_fails():
    with pytest.raises(DataError):
        measure.best_code([1, 2], [4.0])
    with pytest.raises(DataError):
        measure.best_code([1, 2], [4.0, float("nan")])
    with pytest.raises(DataError):
        measure.best_code([1, 1], [4.0, 4.1])


# MODULUS MARGIN
def test_modulus_margin_of_two_pole_loop():
    frequency = np.logspace(3, 10, 701)
    loop = 100 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 1e7))
    distance = np.min(np.abs(1 + loop))
    assert measure.modulus_margin(frequency, loop) == pytest.approx(distance)
    assert 0.3 < distance < 1.0


def test_modulus_margin_without_crossing():
    frequency = np.logspace(3, 9, 61)
    assert measure.modulus_margin(frequency, np.full(61, 0.5 + 0j)) == pytest.approx(1.5)


def test_modulus_margin_positive_feedback_fails():
    with pytest.raises(DataError):
        measure.modulus_margin(np.logspace(3, 9, 61), np.full(61, -0.5 + 0j))
