import math

import numpy as np


# INPUT CHECKS

def _series(name, values, minimum_length=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum_length:
        raise ValueError(f"{name} has {array.size} points, needs at least {minimum_length}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def _abscissa(name, values, minimum_length=2, positive=False):
    array = _series(name, values, minimum_length)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    if positive and array[0] <= 0:
        raise ValueError(f"{name} must be positive")
    return array


def _pair(x_name, x, y_name, y, minimum_length=2, positive=False):
    x = _abscissa(x_name, x, minimum_length, positive)
    y = _series(y_name, y, minimum_length)
    if x.size != y.size:
        raise ValueError(f"{x_name} has {x.size} points but {y_name} has {y.size}")
    return x, y


def _scalar(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive, got {number}")
    return number


def _inside(name, value, low, high):
    # A relative margin lets a band edge sit exactly on the sweep's first or last point
    margin = 1e-9 * max(abs(low), abs(high))
    if value < low - margin or value > high + margin:
        raise ValueError(f"{name} = {value} lies outside the data, {low} to {high}")
    return min(max(value, low), high)


def _log_interpolate(freq_hz, values, at_hz):
    return np.interp(np.log10(at_hz), np.log10(freq_hz), values)


# FREQUENCY RESPONSE

def slope_db_per_decade(freq_hz, mag_db, f_low=100.0, f_high=1000.0, points=5):
    freq_hz, mag_db = _pair("freq_hz", freq_hz, "mag_db", mag_db, positive=True)
    f_low = _scalar("f_low", f_low, positive=True)
    f_high = _scalar("f_high", f_high, positive=True)
    if f_high <= f_low:
        raise ValueError(f"f_high ({f_high}) must lie above f_low ({f_low})")
    if int(points) != points or points < 2:
        raise ValueError(f"points must be a whole number of at least 2, got {points}")
    f_low = _inside("f_low", f_low, freq_hz[0], freq_hz[-1])
    f_high = _inside("f_high", f_high, freq_hz[0], freq_hz[-1])
    decades = np.linspace(np.log10(f_low), np.log10(f_high), int(points))
    levels = np.interp(decades, np.log10(freq_hz), mag_db)
    slope, _ = np.polyfit(decades, levels, 1)
    return float(slope)


def cutoff_hz(freq_hz, mag_db, reference_db=None, drop_db=3.0):
    freq_hz, mag_db = _pair("freq_hz", freq_hz, "mag_db", mag_db, positive=True)
    drop_db = _scalar("drop_db", drop_db, positive=True)
    reference = mag_db[0] if reference_db is None else _scalar("reference_db", reference_db)
    target = reference - drop_db
    below = np.nonzero(mag_db <= target)[0]
    if below.size == 0:
        raise ValueError(f"magnitude never falls {drop_db} dB below {reference:.4g} dB")
    index = below[0]
    if index == 0:
        raise ValueError("magnitude is already below the target at the first frequency")
    low, high = index - 1, index
    fraction = (target - mag_db[low]) / (mag_db[high] - mag_db[low])
    decade = np.log10(freq_hz[low]) + fraction * (np.log10(freq_hz[high]) - np.log10(freq_hz[low]))
    return float(10.0 ** decade)


def gain_at_hz(freq_hz, mag_db, f):
    freq_hz, mag_db = _pair("freq_hz", freq_hz, "mag_db", mag_db, positive=True)
    f = _inside("f", _scalar("f", f, positive=True), freq_hz[0], freq_hz[-1])
    return float(_log_interpolate(freq_hz, mag_db, f))


def rejection_db(freq_hz, gain_db, f_low=1.0, f_high=1000.0):
    freq_hz, gain_db = _pair("freq_hz", freq_hz, "gain_db", gain_db, positive=True)
    f_low = _scalar("f_low", f_low, positive=True)
    f_high = _scalar("f_high", f_high, positive=True)
    if f_high <= f_low:
        raise ValueError(f"f_high ({f_high}) must lie above f_low ({f_low})")
    f_low = _inside("f_low", f_low, freq_hz[0], freq_hz[-1])
    f_high = _inside("f_high", f_high, freq_hz[0], freq_hz[-1])
    inside = (freq_hz > f_low) & (freq_hz < f_high)
    edges = _log_interpolate(freq_hz, gain_db, np.array([f_low, f_high]))
    worst = max(float(np.max(edges)), float(np.max(gain_db[inside], initial=-np.inf)))
    return -worst


# DISTORTION

def thd_percent(time_s, value, f0_hz, periods=None, harmonics=10):
    time_s, value = _pair("time_s", time_s, "value", value, minimum_length=3)
    f0_hz = _scalar("f0_hz", f0_hz, positive=True)
    if int(harmonics) != harmonics or harmonics < 2:
        raise ValueError(f"harmonics must be a whole number of at least 2, got {harmonics}")
    harmonics = int(harmonics)
    period = 1.0 / f0_hz
    available = int(np.floor((time_s[-1] - time_s[0]) / period * (1 + 1e-9)))
    if periods is None:
        periods = available
        if periods < 1:
            raise ValueError("record is shorter than one period")
    else:
        if int(periods) != periods or periods < 1:
            raise ValueError(f"periods must be a whole number of at least 1, got {periods}")
        periods = int(periods)
        if periods > available:
            raise ValueError(f"record holds {available} whole periods, needs {periods}")

    # Uniform resampling of the last whole periods
    samples_per_period = max(256, 8 * harmonics)
    count = periods * samples_per_period
    start = time_s[-1] - periods * period
    uniform = start + np.arange(count) * (period / samples_per_period)
    resampled = np.interp(uniform, time_s, value)

    # Harmonic h sits in bin h * periods
    spectrum = np.abs(np.fft.rfft(resampled))
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise ValueError("no fundamental in the record")
    overtones = spectrum[[h * periods for h in range(2, harmonics + 1)]]
    return float(100.0 * np.sqrt(np.sum(overtones ** 2)) / fundamental)


# STABILITY

def phase_margin_deg(freq_hz, loop_gain_complex):
    freq_hz = _abscissa("freq_hz", freq_hz, positive=True)
    try:
        gain = np.asarray(loop_gain_complex, dtype=complex)
    except (TypeError, ValueError) as error:
        raise ValueError(f"loop_gain_complex is not numeric: {error}") from None
    if gain.ndim != 1 or gain.size != freq_hz.size:
        raise ValueError(f"loop_gain_complex must have {freq_hz.size} points")
    if not np.all(np.isfinite(gain)):
        raise ValueError("loop_gain_complex holds non-finite values")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise ValueError("loop_gain_complex holds zeros")

    level_db = 20.0 * np.log10(magnitude)
    phase_deg = np.degrees(np.unwrap(np.angle(gain)))
    above = level_db > 0
    if not above[0]:
        raise ValueError("loop gain starts at or below unity")
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if crossings.size == 0:
        raise ValueError("loop gain never crosses unity")
    low = crossings[0]
    high = low + 1
    fraction = (0.0 - level_db[low]) / (level_db[high] - level_db[low])
    phase = phase_deg[low] + fraction * (phase_deg[high] - phase_deg[low])
    return float(180.0 + phase)


def worst_phase_margin(margins):
    margins = _series("margins", margins, minimum_length=1)
    return float(np.min(margins))


# TRANSIENT

def settle_time_s(time_s, value, tolerance, start_s, hold_fraction=0.1):
    time_s, value = _pair("time_s", time_s, "value", value, minimum_length=3)
    tolerance = _scalar("tolerance", tolerance, positive=True)
    start_s = _scalar("start_s", start_s)
    if start_s < time_s[0] or start_s >= time_s[-1]:
        raise ValueError(f"start_s = {start_s} lies outside the record, {time_s[0]} to {time_s[-1]}")
    window = time_s >= start_s
    times = time_s[window]
    deviation = np.abs(value[window] - value[-1])
    outside = np.nonzero(deviation > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]

    # A value that only just came within tolerance at the end has not settled
    settled_at = times[last] + (deviation[last] - tolerance) / (deviation[last] - deviation[last + 1]) * (
        times[last + 1] - times[last]
    )
    if time_s[-1] - settled_at < hold_fraction * (time_s[-1] - start_s):
        raise ValueError("value does not settle before the end of the record")
    return float(settled_at - start_s)


# TUNING

def tune_figures(fc_by_code, nominal_code=8, codes=16):
    cutoffs = _series("fc_by_code", fc_by_code, minimum_length=codes)
    if cutoffs.size != codes:
        raise ValueError(f"fc_by_code has {cutoffs.size} values, needs {codes}")
    if np.any(cutoffs <= 0):
        raise ValueError("fc_by_code holds a cutoff that is not positive")
    nominal = cutoffs[nominal_code]
    return {
        "range_low_pct": float(100.0 * (cutoffs[0] / nominal - 1.0)),
        "range_high_pct": float(100.0 * (cutoffs[-1] / nominal - 1.0)),
        "step_max_pct": float(np.max(np.abs(np.diff(cutoffs))) / nominal * 100.0),
    }


def largest_difference_db(freq_a, level_a, freq_b, level_b, f_low, f_high):
    """Signed difference a - b in dB where it is largest in size over f_low to f_high, and its frequency."""
    freq_a, level_a = _pair("freq_a", freq_a, "level_a", level_a, positive=True)
    freq_b, level_b = _pair("freq_b", freq_b, "level_b", level_b, positive=True)
    f_low = _scalar("f_low", f_low, positive=True)
    f_high = _scalar("f_high", f_high, positive=True)
    if f_high <= f_low:
        raise ValueError(f"f_high ({f_high}) must lie above f_low ({f_low})")
    for freq in (freq_a, freq_b):
        _inside("f_low", f_low, freq[0], freq[-1])
        _inside("f_high", f_high, freq[0], freq[-1])
    grid = np.concatenate(([f_low, f_high], freq_a, freq_b))
    grid = np.unique(grid[(grid >= f_low) & (grid <= f_high)])
    difference = _log_interpolate(freq_a, level_a, grid) - _log_interpolate(freq_b, level_b, grid)
    index = int(np.argmax(np.abs(difference)))
    return float(difference[index]), float(grid[index])
