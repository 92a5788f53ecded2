import os
import sys
from pathlib import Path

import numpy as np

from icefall import measure, post
from icefall.post import PostError

NOMINAL_VCM_V = 0.55
SWING_FUNDAMENTAL_HZ = 30.0
SWING_THD_LIMIT_PCT = 2.0
CUTOFF_SHIFT_PCT = 1.0
GAIN_SHIFT_DB = 0.1
SETTLE_TOLERANCE_V = 0.5e-3
CORNERS = ("typical", "slow_cold", "fast_hot")


# MEASUREMENTS

def fundamental_peak(time_s, value, f0_hz, periods=1):
    """Peak amplitude of the fundamental over the last whole periods of a record."""
    time_s, value = measure._pair("time_s", time_s, "value", value, minimum_length=3)
    f0_hz = measure._scalar("f0_hz", f0_hz, positive=True)
    if int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a whole number of at least 1, got {periods}")
    periods = int(periods)
    period = 1.0 / f0_hz
    if time_s[-1] - time_s[0] < periods * period * (1 - 1e-9):
        raise ValueError(f"record is shorter than {periods} periods")
    count = periods * 256
    uniform = time_s[-1] - periods * period + np.arange(count) * (period / 256)
    resampled = np.interp(uniform, time_s, value)
    return float(2.0 * np.abs(np.fft.rfft(resampled)[periods]) / count)


def crossing_level(level, current, target):
    """Level at which current first crosses target, by linear interpolation."""
    level = measure._series("level", level)
    current = measure._series("current", current)
    if level.size != current.size:
        raise ValueError(f"level has {level.size} points but current has {current.size}")
    target = measure._scalar("target", target)
    side = current >= target
    changes = np.nonzero(side[:-1] != side[1:])[0]
    if changes.size == 0:
        raise ValueError(f"current never crosses {target:.4g}")
    low = changes[0]
    fraction = (target - current[low]) / (current[low + 1] - current[low])
    return float(level[low] + fraction * (level[low + 1] - level[low]))


def plateaus(amplitude):
    """Index ranges (start, stop) over which a stepped amplitude holds each of its values."""
    amplitude = measure._series("amplitude", amplitude)
    span = np.max(np.abs(amplitude))
    if span == 0:
        raise ValueError("amplitude is zero throughout")
    flat = np.isclose(amplitude[1:], amplitude[:-1], rtol=0, atol=1e-6 * span)
    ranges = []
    start = 0
    for index in range(1, amplitude.size):
        if not flat[index - 1]:
            if index - start > 1:
                ranges.append((start, index))
            start = index
    if amplitude.size - start > 1:
        ranges.append((start, amplitude.size))
    return ranges


def swing_at_thd(amplitudes, thd_pct, limit_pct=SWING_THD_LIMIT_PCT):
    """Amplitude at which THD first reaches limit_pct, on a rising list of amplitudes."""
    amplitudes = measure._abscissa("amplitudes", amplitudes)
    thd_pct = measure._series("thd_pct", thd_pct)
    if amplitudes.size != thd_pct.size:
        raise ValueError(f"amplitudes has {amplitudes.size} points but thd_pct has {thd_pct.size}")
    limit_pct = measure._scalar("limit_pct", limit_pct, positive=True)
    if thd_pct[0] >= limit_pct:
        raise ValueError(f"THD is already {thd_pct[0]:.3g}% at the smallest amplitude")
    above = np.nonzero(thd_pct >= limit_pct)[0]
    if above.size == 0:
        raise ValueError(f"THD stays under {limit_pct:g}% up to {amplitudes[-1]:.4g}")
    high = above[0]
    low = high - 1
    fraction = (limit_pct - thd_pct[low]) / (thd_pct[high] - thd_pct[low])
    return float(amplitudes[low] + fraction * (amplitudes[high] - amplitudes[low]))


def common_mode_range(levels, cutoffs_hz, gains_db, reference_level,
                      cutoff_pct=CUTOFF_SHIFT_PCT, gain_db=GAIN_SHIFT_DB):
    """Lowest and highest level, outward from the reference, at which the cutoff moves
    under cutoff_pct and the gain under gain_db. A cutoff or gain of nan (not measured)
    counts as out of range. Each end also says whether it is the sweep's own end."""
    levels = measure._abscissa("levels", levels)
    try:
        cutoffs = np.asarray(cutoffs_hz, dtype=float)
        gains = np.asarray(gains_db, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"cutoffs or gains are not numeric: {error}") from None
    if cutoffs.shape != levels.shape or gains.shape != levels.shape:
        raise ValueError("levels, cutoffs and gains differ in length")
    reference_level = measure._scalar("reference_level", reference_level)
    matches = np.nonzero(np.isclose(levels, reference_level, rtol=0, atol=1e-6))[0]
    if matches.size != 1:
        raise ValueError(f"no sweep point at the reference level {reference_level}")
    reference = matches[0]
    if not (np.isfinite(cutoffs[reference]) and np.isfinite(gains[reference])):
        raise ValueError("the reference point has no cutoff or gain")
    cutoff_pct = measure._scalar("cutoff_pct", cutoff_pct, positive=True)
    gain_db = measure._scalar("gain_db", gain_db, positive=True)

    # Worst share of either bound, inf where not measured
    with np.errstate(invalid="ignore"):
        share = np.maximum(
            np.abs(100.0 * (cutoffs / cutoffs[reference] - 1.0)) / cutoff_pct,
            np.abs(gains - gains[reference]) / gain_db,
        )
    share[~np.isfinite(share)] = np.inf

    def edge(direction):
        index = reference
        while 0 <= index + direction < levels.size:
            following = index + direction
            if share[following] >= 1.0:
                if np.isinf(share[following]):
                    return float(levels[index]), False
                fraction = (1.0 - share[index]) / (share[following] - share[index])
                return float(levels[index] + fraction * (levels[following] - levels[index])), False
            index = following
        return float(levels[index]), True

    low, low_at_end = edge(-1)
    high, high_at_end = edge(+1)
    return low, high, low_at_end, high_at_end


def worst_by_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = measure._series("values", values, minimum_length=1)
    return float(values[np.argmax(np.abs(values))])


def code_steps(time_s, code, hold_s=1e-4):
    """Each change of a stepped code as (index, before, after), where index is the last
    sample at the old value. A value counts only where it is held for hold_s, so that
    samples caught on an edge make no step."""
    time_s, code = measure._pair("time_s", time_s, "code", code)
    hold_s = measure._scalar("hold_s", hold_s, positive=True)
    whole = np.round(code)
    near = np.abs(code - whole) < 0.01

    # Runs of samples near one whole value
    runs = []
    start = None
    for index in range(code.size + 1):
        same = index < code.size and near[index] and start is not None and whole[index] == whole[start]
        if same:
            continue
        if start is not None and time_s[index - 1] - time_s[start] >= hold_s:
            runs.append((start, index - 1, int(whole[start])))
        start = index if index < code.size and near[index] else None

    steps = []
    for (_, last, before), (_, _, after) in zip(runs, runs[1:]):
        if after != before:
            steps.append((last, before, after))
    return steps


def step_response(time_s, value, start_s, tolerance):
    """Settling time after start_s and the largest departure from the final value."""
    time_s, value = measure._pair("time_s", time_s, "value", value, minimum_length=3)
    settle = measure.settle_time_s(time_s, value, tolerance, start_s)
    window = time_s >= start_s
    return settle, float(np.max(np.abs(value[window] - value[-1])))


# ENTRIES

def _measured(path, function, *args, **kwargs):
    try:
        return function(*args, **kwargs)
    except ValueError as error:
        raise PostError(f"{path}: {error}") from None


def rest(folder):
    path = Path(folder) / "pins_rest.dat"
    time, (iref, output_cm, vcm, code3, current) = post.read_wrdata(path, vectors=5)

    # Rest at code 8, the second half of the hold before the ramp
    falling = np.nonzero(np.diff(code3) < 0)[0]
    if falling.size == 0:
        raise PostError(f"{path}: code3 never falls")
    first_fall = falling[0]
    if time[first_fall] <= time[0]:
        raise PostError(f"{path}: no rest before the ramp")
    resting = (time >= time[first_fall] / 2) & (time <= time[first_fall])
    supply = float(np.mean(code3[resting]))
    high_current = float(np.mean(current[resting]))

    # Code 0, where code3 sits at its lowest
    low = code3 <= np.min(code3) + 1e-6 * supply
    low_current = float(np.mean(current[low]))
    if not high_current > low_current > 0:
        raise PostError(f"{path}: the master current does not fall from code 8 to code 0")
    half = (high_current + low_current) / 2

    down = np.arange(first_fall, np.nonzero(low)[0][0] + 1)
    rising = np.nonzero(np.diff(code3) > 0)[0]
    if rising.size == 0:
        raise PostError(f"{path}: code3 never rises again")
    up = np.arange(rising[0], code3.size)
    return {
        "iref_v": float(np.mean(iref[resting])),
        "output_cm_error_mv": 1e3 * float(np.mean(output_cm[resting] - vcm[resting])),
        "master_code8_na": 1e9 * high_current,
        "master_code0_na": 1e9 * low_current,
        "code_threshold_falling_v": _measured(path, crossing_level, code3[down], current[down], half),
        "code_threshold_rising_v": _measured(path, crossing_level, code3[up], current[up], half),
        "code_supply_v": supply,
    }


def swing(folder):
    path = Path(folder) / "pins_swing.dat"
    time, (output, amplitude) = post.read_wrdata(path, vectors=2)
    inputs, outputs, distortion = [], [], []
    for start, stop in _measured(path, plateaus, amplitude):
        inputs.append(float(amplitude[start]))
        record = (time[:stop], output[:stop])
        outputs.append(_measured(path, fundamental_peak, *record, SWING_FUNDAMENTAL_HZ))
        distortion.append(_measured(path, measure.thd_percent, *record, SWING_FUNDAMENTAL_HZ, periods=1))
    if len(inputs) < 2:
        raise PostError(f"{path}: {len(inputs)} amplitude steps, needs at least 2")
    figures = {f"thd_{1e3 * level:.0f}mv_pct": value for level, value in zip(inputs, distortion)}
    figures["swing_input_mv"] = 1e3 * _measured(path, swing_at_thd, inputs, distortion)
    figures["swing_output_mv"] = 1e3 * _measured(path, swing_at_thd, outputs, distortion)
    return figures


def _numbered(folder, stem, vectors):
    """Every stem_N.dat of a sweep, in order of N, as (path, scale, vectors)."""
    runs = []
    while True:
        path = Path(folder) / f"{stem}_{len(runs)}.dat"
        if not path.is_file():
            break
        runs.append((path, *post.read_wrdata(path, vectors=vectors)))
    if len(runs) < 3:
        raise PostError(f"{folder}: {len(runs)} files {stem}_N.dat, needs at least 3")
    return runs


def _constant(path, vector, name):
    if np.ptp(vector) > 1e-9 * max(1.0, np.max(np.abs(vector))):
        raise PostError(f"{path}: {name} is not constant")
    return float(vector[0])


def _response_or_nan(freq, level):
    """Cutoff and 10 Hz gain, or nan where the response has no cutoff to measure."""
    try:
        return measure.cutoff_hz(freq, level), measure.gain_at_hz(freq, level, 10.0)
    except ValueError:
        return float("nan"), float("nan")


def input_cm(folder):
    levels, cutoffs, gains = [], [], []
    for path, freq, (level, common) in _numbered(folder, "pins_input_cm", 2):
        levels.append(_constant(path, common, "input_cm"))
        cutoff, gain = _response_or_nan(freq, level)
        cutoffs.append(cutoff)
        gains.append(gain)
    low, high, low_at_end, high_at_end = _measured(
        folder, common_mode_range, levels, cutoffs, gains, NOMINAL_VCM_V)
    return {
        "input_cm_low_v": low,
        "input_cm_high_v": high,
        "input_cm_low_is_sweep_end": float(low_at_end),
        "input_cm_high_is_sweep_end": float(high_at_end),
    }


def vcm(folder):
    levels, cutoffs, gains, errors = [], [], [], []
    for path, freq, (level, reference, output_cm) in _numbered(folder, "pins_vcm", 3):
        levels.append(_constant(path, reference, "vcm_level"))
        errors.append(_constant(path, output_cm, "output_cm") - levels[-1])
        cutoffs.append(_measured(path, measure.cutoff_hz, freq, level))
        gains.append(_measured(path, measure.gain_at_hz, freq, level, 10.0))
    levels = np.array(levels)
    nominal = np.nonzero(np.isclose(levels, NOMINAL_VCM_V, rtol=0, atol=1e-6))[0]
    if nominal.size != 1:
        raise PostError(f"{folder}: no vcm step at {NOMINAL_VCM_V} V")
    shifts = 100.0 * (np.array(cutoffs) / cutoffs[nominal[0]] - 1.0)
    gain_shifts = np.array(gains) - gains[nominal[0]]
    return {
        "vcm_low_v": float(np.min(levels)),
        "vcm_high_v": float(np.max(levels)),
        "vcm_cutoff_shift_pct": worst_by_magnitude(shifts),
        "vcm_gain_shift_db": worst_by_magnitude(gain_shifts),
        "vcm_cm_error_mv": 1e3 * worst_by_magnitude(errors),
    }


def code_step(folder):
    path = Path(folder) / "pins_code_step.dat"
    time, (output, output_cm, code) = post.read_wrdata(path, vectors=3)
    steps = _measured(path, code_steps, time, code)
    if not steps:
        raise PostError(f"{path}: the code never changes")
    figures = {}
    for number, (index, before, after) in enumerate(steps):
        stop = steps[number + 1][0] + 1 if number + 1 < len(steps) else time.size
        window = slice(index, stop)
        start = time[index]
        name = f"{before}_to_{after}"
        settle, glitch = _measured(path, step_response, time[window], output[window], start, SETTLE_TOLERANCE_V)
        cm_settle, cm_glitch = _measured(path, step_response, time[window], output_cm[window], start,
                                         SETTLE_TOLERANCE_V)
        figures[f"settle_{name}_ms"] = 1e3 * settle
        figures[f"glitch_{name}_mv"] = 1e3 * glitch
        figures[f"cm_settle_{name}_ms"] = 1e3 * cm_settle
        figures[f"cm_glitch_{name}_mv"] = 1e3 * cm_glitch
    return figures


ENTRIES = {
    "rest": ("pins_rest", rest),
    "swing": ("pins_swing", swing),
    "input_cm": ("pins_input_cm", input_cm),
    "vcm": ("pins_vcm", vcm),
    "code_step": ("pins_code_step", code_step),
}


# SUMMARY

def summary(folder, corners=CORNERS):
    """Figures of every pins bench at every corner from a `signoff sim --out` folder,
    with the benches that gave none."""
    folder = Path(folder)
    figures = {corner: {} for corner in corners}
    failures = []
    for name, (bench, entry) in ENTRIES.items():
        for corner in corners:
            run = folder / "spec" / bench / corner
            try:
                if not run.is_dir():
                    raise PostError(f"{run}: no run")
                figures[corner].update({f"{name}.{key}": value for key, value in entry(run).items()})
            except PostError as error:
                failures.append(f"{name} at {corner}: {error}")
    return figures, failures


def print_summary(figures, failures, handle=sys.stdout):
    names = sorted({name for values in figures.values() for name in values})
    corners = list(figures)
    width = max([len(name) for name in names] + [6])
    print(f"{'figure':<{width}}  " + "  ".join(f"{corner:>10}" for corner in corners), file=handle)
    for name in names:
        cells = [figures[corner].get(name) for corner in corners]
        text = ["not run" if cell is None else f"{cell:.4g}" for cell in cells]
        print(f"{name:<{width}}  " + "  ".join(f"{cell:>10}" for cell in text), file=handle)
    for failure in failures:
        print(f"failed: {failure}", file=handle)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 2 and argv[0] == "summary":
        figures, failures = summary(argv[1])
        print_summary(figures, failures)
        return 1 if failures else 0
    if len(argv) != 1 or argv[0] not in ENTRIES:
        print(f"usage: python3 -m icefall.pins {{{','.join(ENTRIES)}}} | summary FOLDER", file=sys.stderr)
        return 2
    name = argv[0]
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder or not Path(folder).is_dir():
            raise PostError("SIGNOFF_DIR is not set to a folder")
        figures = ENTRIES[name][1](Path(folder))
    except PostError as error:
        print(f"pins {name}: {error}", file=sys.stderr)
        return 1
    post.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
