import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from icefall import model, records
from icefall.model import ModelError
from icefall.post import PostError
from icefall.records import RecordError

CASES = Path(__file__).resolve().parent / "cases" / "records"
PUBLISHED = (0.979, 0.726, 0.820)


# DISTORTION

def test_thd_of_known_harmonics_at_each_amplitude():
    # 2% second and 1% third harmonic at 60 mV, 4% third alone at 100 mV
    thd = records.thd_by_amplitude(CASES, [60, 100])
    assert thd[60] == pytest.approx(100 * math.hypot(0.02, 0.01), rel=1e-2)
    assert thd[100] == pytest.approx(4.0, rel=1e-2)


@pytest.mark.parametrize("amplitude", [1, 999])
def test_a_garbled_short_or_missing_transient_fails(tmp_path, amplitude):
    (tmp_path / "thd_1mv.dat").write_text((CASES / "thd_garbled.dat").read_text())
    with pytest.raises(PostError):
        records.thd_by_amplitude(tmp_path, [amplitude])


def test_a_transient_shorter_than_the_measured_periods_fails(tmp_path):
    (tmp_path / "thd_5mv.dat").write_text((CASES / "thd_short.dat").read_text())
    with pytest.raises(PostError):
        records.thd_by_amplitude(tmp_path, [5])


def test_sweep_line_takes_the_amplitudes():
    body = "tran 1\nforeach millivolts 60 100\n  alterparam vin_peak = {$millivolts}m\nend\n"
    assert "foreach millivolts 10 20 150\n" in records.thd_sweep(body, [10, 20, 150])


@pytest.mark.parametrize("body, amplitudes", [
    ("tran 1\n", [10]),
    ("foreach millivolts 60\nforeach millivolts 100\n", [10]),
    ("foreach millivolts 60\n", [10.5]),
    ("foreach millivolts 60\n", [0]),
    ("foreach millivolts 60\n", [10, 10]),
    ("foreach millivolts 60\n", []),
])
def test_a_deck_or_sweep_that_cannot_be_run_fails(body, amplitudes):
    with pytest.raises(RecordError):
        records.thd_sweep(body, amplitudes)


def test_amplitude_at_limit_between_sweep_points():
    assert records.amplitude_at_limit([10, 20, 30], [0.5, 1.0, 3.0], 2.0) == pytest.approx(25.0)
    assert records.amplitude_at_limit([10, 20, 30], [0.5, 1.0, 3.0], 1.5) == pytest.approx(22.5)


def test_amplitude_at_limit_takes_the_first_crossing():
    assert records.amplitude_at_limit([10, 20, 30, 40], [0.5, 2.5, 1.0, 3.0], 2.0) == pytest.approx(17.5)
    assert records.amplitude_at_limit([10, 20, 30, 40], [0.5, 1.0, 2.5, 1.0], 2.0) == pytest.approx(80 / 3)


def test_amplitude_at_limit_within_the_whole_sweep_is_none():
    assert records.amplitude_at_limit([10, 20, 30], [0.5, 1.0, 2.0], 2.0) is None


@pytest.mark.parametrize("amplitudes, thd", [
    ([10, 20, 30], [2.5, 3.0, 4.0]),
    ([10, 20], [0.5, 1.0, 3.0]),
    ([10, 20, 30], [0.5, float("nan"), 3.0]),
    ([20, 10, 30], [0.5, 1.0, 3.0]),
])
def test_amplitude_at_limit_of_bad_input_fails(amplitudes, thd):
    with pytest.raises(ValueError):
        records.amplitude_at_limit(amplitudes, thd, 2.0)


# IDEAL RESPONSE

def test_cfe_ideal_cuts_off_where_asked():
    for cutoff in (100.0, 108.0):
        level = records.ideal_db([0.01, cutoff], cutoff)
        assert level[1] - level[0] == pytest.approx(-3.0, abs=1e-4)
    assert records.ideal_db([50.0], 100.0)[0] > records.ideal_db([50.0], 50.0)[0]


def test_ideal_levels_at_low_frequency():
    # CFE: c1 m0 / (m0 c3 + m2 c2) with m0 = 3.75 and m2 = 0.75; exact: c1 / c3
    low = records.ideal_response([1e-9], 100.0, coefficients=PUBLISHED)[0]
    assert low == pytest.approx(0.979 * 3.75 / (3.75 * 0.820 + 0.75 * 0.726), rel=1e-6)
    exact = records.ideal_response([1e-9], 100.0, exact=True, coefficients=PUBLISHED)[0]
    assert exact == pytest.approx(0.979 / 0.820, rel=1e-4)


def test_exact_ideal_at_unit_normalised_frequency():
    # s = j: s^0.5 (s + c2) + c3 = (1 + j) / sqrt(2) * (0.726 + j) + 0.820
    at = 100.0 / records.normalised_cutoff(PUBLISHED)
    value = records.ideal_response([at], 100.0, exact=True, coefficients=PUBLISHED)[0]
    expected = 0.979 / (cmath.sqrt(1j) * (0.726 + 1j) + 0.820)
    assert value == pytest.approx(expected, rel=1e-9)
    assert abs(value) == pytest.approx(0.71368, rel=1e-4)
    assert math.degrees(cmath.phase(value)) == pytest.approx(-62.83, abs=0.01)


def test_exact_ideal_falls_at_thirty_and_cfe_at_twenty_db_per_decade():
    freq = np.array([1e5, 1e6])
    exact = records.ideal_db(freq, 100.0, exact=True)
    cfe = records.ideal_db(freq, 100.0)
    assert exact[1] - exact[0] == pytest.approx(-30.0, abs=0.01)
    assert cfe[1] - cfe[0] == pytest.approx(-20.0, abs=0.01)


@pytest.mark.parametrize("freq, cutoff", [([10.0], 0.0), ([10.0], -100.0), ([float("nan")], 100.0),
                                          ([-1.0, 10.0], 100.0), ([], 100.0), ("abc", 100.0)])
def test_ideal_of_bad_input_fails(freq, cutoff):
    with pytest.raises(ValueError):
        records.ideal_response(freq, cutoff)


# DIFFERENCES

FREQ = np.logspace(-1, 4, 201)


def bumps(first, second, outside=0.0):
    """0 dB with a bump of first dB at 10 Hz, second dB at 100 Hz and outside dB at 5 kHz."""
    level = np.zeros_like(FREQ)
    for at, size in ((10.0, first), (100.0, second), (5000.0, outside)):
        level[np.argmin(np.abs(np.log10(FREQ / at)))] = size
    return level


def test_largest_difference_in_either_order_and_sign():
    flat = np.zeros_like(FREQ)
    assert records.largest_difference_db(FREQ, bumps(0.5, -0.8), FREQ, flat) == pytest.approx((-0.8, 100.0))
    assert records.largest_difference_db(FREQ, bumps(-0.8, 0.5), FREQ, flat) == pytest.approx((-0.8, 10.0))
    assert records.largest_difference_db(FREQ, flat, FREQ, bumps(0.5, -0.8)) == pytest.approx((0.8, 100.0))
    assert records.largest_difference_db(FREQ, bumps(0.9, -0.8), FREQ, flat) == pytest.approx((0.9, 10.0))


def test_largest_difference_keeps_to_its_band():
    flat = np.zeros_like(FREQ)
    assert records.largest_difference_db(FREQ, bumps(0.5, 0.2, 5.0), FREQ, flat) == pytest.approx((0.5, 10.0))
    assert records.largest_difference_db(FREQ, bumps(0.5, 0.2, 5.0), FREQ, flat, 1.0, 1e4) == \
        pytest.approx((5.0, 5000.0), rel=1e-2)


def test_largest_difference_between_unequal_grids():
    coarse = np.logspace(0, 3, 4)
    fine = np.logspace(0, 3, 31)
    difference, _ = records.largest_difference_db(coarse, -10 * np.log10(coarse), fine, -10 * np.log10(fine))
    assert difference == pytest.approx(0.0, abs=1e-9)
    difference, at = records.largest_difference_db(fine, -20 * np.log10(fine), coarse, -10 * np.log10(coarse))
    assert (difference, at) == pytest.approx((-30.0, 1000.0))


@pytest.mark.parametrize("freq_a, level_a, f_low, f_high", [
    (FREQ[100:], np.zeros(101), 1.0, 1000.0),
    (FREQ, np.zeros(200), 1.0, 1000.0),
    (FREQ, np.full(201, np.nan), 1.0, 1000.0),
    (FREQ, np.zeros(201), 1000.0, 1.0),
])
def test_largest_difference_of_bad_input_fails(freq_a, level_a, f_low, f_high):
    with pytest.raises(ValueError):
        records.largest_difference_db(freq_a, level_a, FREQ, np.zeros_like(FREQ), f_low, f_high)


def test_worst_code_in_either_order_and_sign():
    assert records.worst_code([100, 110, 120], [100, 100, 125]) == pytest.approx((1, 10.0))
    assert records.worst_code([100, 96, 140], [100, 100, 125]) == pytest.approx((2, 12.0))
    assert records.worst_code([100, 80, 126], [100, 100, 125]) == pytest.approx((1, -20.0))


@pytest.mark.parametrize("model_hz, transistor_hz", [([100, 110], [100]), ([100, 0], [100, 100]),
                                                     ([100, 110], [100, float("nan")]), ([], [])])
def test_worst_code_of_bad_input_fails(model_hz, transistor_hz):
    with pytest.raises(ValueError):
        records.worst_code(model_hz, transistor_hz)


# CODES

def test_given_code_reads_the_at_parameter():
    assert records.given_code({"SIGNOFF_CODE": "6.0"}) == 6
    assert records.given_code({"SIGNOFF_CODE": "0"}) == 0


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_CODE": "6.5"}, {"SIGNOFF_CODE": "16"},
                                         {"SIGNOFF_CODE": "-1"}, {"SIGNOFF_CODE": "six"}])
def test_a_missing_or_garbled_code_fails(environment):
    with pytest.raises(RecordError):
        records.given_code(environment)


def test_at_code_sets_the_bits_after_the_surroundings():
    body = "vdrive drive vss 0\n.include benches/surroundings.spice\nxdut a b c\n"
    text = model.at_code(body, 5)
    assert ".include benches/surroundings.spice\n.param bit0=1 bit1=0 bit2=1 bit3=0\nxdut" in text
    assert ".param bit0=0 bit1=0 bit2=0 bit3=1" in model.at_code(body, 8)


@pytest.mark.parametrize("body, code", [("xdut a b c\n", 5), (".include benches/surroundings.spice\n", 16),
                                        (".include benches/surroundings.spice\n", 2.5)])
def test_at_code_of_a_bad_deck_or_code_fails(body, code):
    with pytest.raises(ModelError):
        model.at_code(body, code)
