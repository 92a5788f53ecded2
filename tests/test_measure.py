import math

import numpy as np
import pytest
from scipy.optimize import brentq

from icefall.measure import (
    cutoff_hz,
    gain_at_hz,
    phase_margin_deg,
    rejection_db,
    settle_time_s,
    slope_db_per_decade,
    thd_percent,
    tune_figures,
    worst_phase_margin,
)

FREQ = np.logspace(0, 5, 251)


def first_order_db(freq, corner):
    return -10 * np.log10(1 + (freq / corner) ** 2)


def uneven_time(end, seed, shortest=20e-6, longest=150e-6):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(end / shortest) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < end - shortest / 2], end)


def bad_inputs(good_x, good_y):
    yield [], []
    yield good_x, np.where(np.arange(good_y.size) == 5, np.nan, good_y)
    yield good_x[::-1], good_y
    yield good_x, good_y[:-1]
    yield ["1", "two", "3"], [1.0, 2.0, 3.0]
    yield None, None


# SLOPE

def test_slope_of_minus_thirty_line():
    assert slope_db_per_decade(FREQ, 12.0 - 30.0 * np.log10(FREQ)) == pytest.approx(-30.0, abs=1e-9)


def test_slope_uses_five_points_between_band_edges():
    level = first_order_db(FREQ, 300.0)
    decades = np.linspace(2, 3, 5)
    expected = np.polyfit(decades, first_order_db(10 ** decades, 300.0), 1)[0]
    assert slope_db_per_decade(FREQ, level) == pytest.approx(expected, abs=0.02)
    upper = np.linspace(3, 4, 5)
    expected_upper = np.polyfit(upper, first_order_db(10 ** upper, 300.0), 1)[0]
    assert slope_db_per_decade(FREQ, level, 1000, 10000) == pytest.approx(expected_upper, abs=0.02)
    assert expected_upper < expected - 5


def test_slope_rejects_bad_input():
    level = -30 * np.log10(FREQ)
    for freq, mag in bad_inputs(FREQ, level):
        with pytest.raises(ValueError):
            slope_db_per_decade(freq, mag)
    with pytest.raises(ValueError):
        slope_db_per_decade(FREQ[FREQ > 200], level[FREQ > 200])
    with pytest.raises(ValueError):
        slope_db_per_decade(FREQ, level, 1000, 100)
    with pytest.raises(ValueError):
        slope_db_per_decade(FREQ, level, points=1)


# CUTOFF AND GAIN

def test_cutoff_of_first_order_response():
    level = first_order_db(FREQ, 250.0)
    assert cutoff_hz(FREQ, level) == pytest.approx(250.0 * math.sqrt(10 ** 0.3 - 1), rel=1e-3)
    assert cutoff_hz(FREQ, level, drop_db=6.0) == pytest.approx(250.0 * math.sqrt(10 ** 0.6 - 1), rel=1e-3)


def test_cutoff_against_given_reference():
    level = 6.0 + first_order_db(FREQ, 250.0)
    # Falling to -3 dB absolute is a 9 dB drop of this response
    assert cutoff_hz(FREQ, level, reference_db=0.0) == pytest.approx(250.0 * math.sqrt(10 ** 0.9 - 1), rel=1e-3)


def test_cutoff_takes_the_first_crossing():
    level = np.zeros_like(FREQ)
    level[(FREQ > 50) & (FREQ < 60)] = -10.0
    level[FREQ > 5000] = -20.0
    assert 40 < cutoff_hz(FREQ, level) < 60


def test_cutoff_raises_when_never_reached():
    with pytest.raises(ValueError):
        cutoff_hz(FREQ, -0.001 * np.log10(FREQ))
    with pytest.raises(ValueError):
        cutoff_hz(FREQ, first_order_db(FREQ, 250.0), reference_db=20.0)
    for freq, mag in bad_inputs(FREQ, first_order_db(FREQ, 250.0)):
        with pytest.raises(ValueError):
            cutoff_hz(freq, mag)


def test_gain_at_frequency():
    level = first_order_db(FREQ, 250.0)
    assert gain_at_hz(FREQ, level, 10.0) == pytest.approx(-10 * math.log10(1 + (10 / 250) ** 2), abs=1e-4)
    assert gain_at_hz(FREQ, level, 2500.0) == pytest.approx(-10 * math.log10(101), abs=0.01)
    with pytest.raises(ValueError):
        gain_at_hz(FREQ, level, 0.5)
    with pytest.raises(ValueError):
        gain_at_hz(FREQ, level, float("nan"))
    for freq, mag in bad_inputs(FREQ, level):
        with pytest.raises(ValueError):
            gain_at_hz(freq, mag, 10.0)


# SUPPLY REJECTION

def test_rejection_takes_the_worst_gain_inside_the_band():
    gain = -80.0 + 20 * np.log10(FREQ)
    gain[FREQ > 2000] = -5.0
    assert rejection_db(FREQ, gain) == pytest.approx(20.0, abs=1e-6)
    peaked = np.full_like(FREQ, -70.0)
    peaked[np.argmin(np.abs(FREQ - 50))] = -35.0
    assert rejection_db(FREQ, peaked) == pytest.approx(35.0)
    assert rejection_db(FREQ, peaked, f_low=100, f_high=1000) == pytest.approx(70.0)


def test_rejection_rejects_bad_input():
    gain = np.full_like(FREQ, -60.0)
    for freq, level in bad_inputs(FREQ, gain):
        with pytest.raises(ValueError):
            rejection_db(freq, level)
    with pytest.raises(ValueError):
        rejection_db(FREQ[FREQ > 10], gain[FREQ > 10])


# DISTORTION

def distorted_sine(time, f0, harmonics):
    value = np.sin(2 * np.pi * f0 * time)
    for order, amplitude in harmonics.items():
        value += amplitude * np.sin(2 * np.pi * order * f0 * time + 0.3 * order)
    return value


def test_thd_of_known_harmonics_on_uneven_steps():
    time = uneven_time(0.1, seed=1)
    value = 0.55 + 0.06 * distorted_sine(time, 30.0, {2: 0.02, 3: 0.01})
    assert thd_percent(time, value, 30.0, periods=2) == pytest.approx(100 * math.sqrt(0.02 ** 2 + 0.01 ** 2), rel=0.01)


def test_thd_counts_only_the_asked_harmonics():
    time = uneven_time(0.1, seed=2)
    value = distorted_sine(time, 30.0, {2: 0.02, 3: 0.01, 4: 0.02})
    assert thd_percent(time, value, 30.0, harmonics=3) == pytest.approx(100 * math.sqrt(0.0005), rel=0.01)
    assert thd_percent(time, value, 30.0, harmonics=10) == pytest.approx(100 * math.sqrt(0.0009), rel=0.01)


def test_thd_uses_the_end_of_the_record():
    time = uneven_time(0.1, seed=3)
    value = distorted_sine(time, 30.0, {3: 0.01})
    value[time < 0.03] += 0.5 * np.sin(2 * np.pi * 60.0 * time[time < 0.03])
    assert thd_percent(time, value, 30.0, periods=2) == pytest.approx(1.0, rel=0.01)
    assert thd_percent(time, value, 30.0, periods=3) > 5.0


def test_thd_raises_without_enough_periods():
    time = uneven_time(0.1, seed=4)
    value = distorted_sine(time, 30.0, {2: 0.01})
    with pytest.raises(ValueError):
        thd_percent(time, value, 30.0, periods=4)
    with pytest.raises(ValueError):
        thd_percent(time[time < 0.02], value[time < 0.02], 30.0)
    with pytest.raises(ValueError):
        thd_percent(time, np.zeros_like(time), 30.0)
    for times, values in bad_inputs(time, value):
        with pytest.raises(ValueError):
            thd_percent(times, values, 30.0)


# STABILITY

def two_pole_loop(freq, dc_gain, pole_one, pole_two):
    s = 1j * freq
    return dc_gain / ((1 + s / pole_one) * (1 + s / pole_two))


def two_pole_margin(dc_gain, pole_one, pole_two):
    crossing = brentq(lambda f: abs(two_pole_loop(f, dc_gain, pole_one, pole_two)) - 1, pole_one, 1e6)
    return 180 - math.degrees(math.atan(crossing / pole_one) + math.atan(crossing / pole_two))


@pytest.mark.parametrize("pole_two", [1000.0, 3000.0])
def test_phase_margin_of_two_pole_loop(pole_two):
    freq = np.logspace(-1, 5, 1201)
    expected = two_pole_margin(1000.0, 1.0, pole_two)
    assert phase_margin_deg(freq, two_pole_loop(freq, 1000.0, 1.0, pole_two)) == pytest.approx(expected, abs=0.2)


def test_phase_margin_unwraps_past_minus_180():
    freq = np.logspace(0, 5, 1001)
    loop = 100.0 / (1 + 1j * freq / 100.0) ** 3
    crossing = 100.0 * math.sqrt(100 ** (2 / 3) - 1)
    expected = 180 - 3 * math.degrees(math.atan(crossing / 100.0))
    assert expected < 0
    assert phase_margin_deg(freq, loop) == pytest.approx(expected, abs=0.3)


def test_phase_margin_raises_without_crossing():
    freq = np.logspace(0, 5, 101)
    with pytest.raises(ValueError):
        phase_margin_deg(freq, 0.5 / (1 + 1j * freq / 100.0))
    with pytest.raises(ValueError):
        phase_margin_deg(freq, 1000.0 * np.ones(freq.size, dtype=complex))
    with pytest.raises(ValueError):
        phase_margin_deg(freq, 1 / two_pole_loop(freq, 1000.0, 1.0, 1000.0))
    with pytest.raises(ValueError):
        phase_margin_deg(freq, np.full(freq.size, np.nan + 0j))
    with pytest.raises(ValueError):
        phase_margin_deg(freq[::-1], two_pole_loop(freq, 1000.0, 1.0, 1000.0))
    with pytest.raises(ValueError):
        phase_margin_deg([], [])


def test_worst_phase_margin_in_any_order():
    assert worst_phase_margin([62.0, 45.5, 71.0]) == 45.5
    assert worst_phase_margin([71.0, 62.0, 45.5]) == 45.5
    assert worst_phase_margin([45.5, 71.0, 62.0]) == 45.5
    for margins in ([], [60.0, float("nan")], ["sixty"]):
        with pytest.raises(ValueError):
            worst_phase_margin(margins)


# SETTLING

def settling_record(time, final, step, tau, start):
    value = np.full_like(time, final + step)
    late = time >= start
    value[late] = final + step * np.exp(-(time[late] - start) / tau)
    return value


@pytest.mark.parametrize("step", [0.3, -0.3])
def test_settle_time_of_exponential(step):
    time = uneven_time(0.1, seed=5, longest=300e-6)
    value = settling_record(time, 0.55, step, 3.6e-3, 100e-6)
    expected = 3.6e-3 * math.log(0.3 / 0.005)
    assert settle_time_s(time, value, 0.005, 100e-6) == pytest.approx(expected, rel=0.01)


def test_settle_time_is_zero_when_already_settled():
    time = uneven_time(0.05, seed=6)
    assert settle_time_s(time, 0.55 + 0.001 * np.sin(time), 0.005, 100e-6) == 0.0


def test_settle_time_raises_when_never_settled():
    time = uneven_time(0.1, seed=7)
    with pytest.raises(ValueError):
        settle_time_s(time, 0.55 + 0.02 * np.sin(2 * np.pi * 300 * time), 0.005, 100e-6)
    with pytest.raises(ValueError):
        settle_time_s(time, settling_record(time, 0.55, 0.3, 40e-3, 100e-6), 0.005, 100e-6)
    with pytest.raises(ValueError):
        settle_time_s(time, settling_record(time, 0.55, 0.3, 3.6e-3, 100e-6), 0.005, 0.2)
    for times, values in bad_inputs(time, 0.55 + 0 * time):
        with pytest.raises(ValueError):
            settle_time_s(times, values, 0.005, 100e-6)


# TUNING

def test_tune_figures_of_dac_map():
    cutoffs = [108.0 * (22 + code) / 30 for code in range(16)]
    cutoffs[12:] = [value + 2.0 for value in cutoffs[12:]]
    figures = tune_figures(cutoffs)
    assert figures["range_low_pct"] == pytest.approx(100 * (22 / 30 - 1))
    assert figures["range_high_pct"] == pytest.approx(100 * ((108 * 37 / 30 + 2) / 108 - 1))
    assert figures["step_max_pct"] == pytest.approx(100 * (108 / 30 + 2) / 108)


def test_tune_step_is_unsigned_and_referred_to_code_eight():
    cutoffs = [100.0 + code for code in range(16)]
    cutoffs[3] = 90.0
    figures = tune_figures(cutoffs)
    assert figures["step_max_pct"] == pytest.approx(100 * 14.0 / 108.0)


def test_tune_figures_raise_on_bad_map():
    good = [100.0 + code for code in range(16)]
    for cutoffs in (good[:15], good + [120.0], good[:8] + [float("nan")] + good[9:], [0.0] + good[1:], []):
        with pytest.raises(ValueError):
            tune_figures(cutoffs)
