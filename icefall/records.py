import functools
import os
import re
import sys
from pathlib import Path

import numpy as np

from icefall import design, measure, model, post
from icefall.trim import deck_body

AMPLITUDES_MV = tuple(range(10, 151, 10))
CODES = tuple(range(16))
NOMINAL_CODE = model.NOMINAL_CODE
DESIGN_CUTOFF_HZ = design.CENTRE_HZ
DIFFERENCE_BAND_HZ = (1.0, 1000.0)
WIDE_FILE = "model_wide.dat"
COMPILED = "openvaf"

THD_SWEEP = re.compile(r"^foreach millivolts .*$", re.M)


class RecordError(post.PostError):
    pass


# DISTORTION

def thd_sweep(body, amplitudes_mv):
    """The model's distortion deck with its sweep at the given amplitudes in mV."""
    amplitudes = list(amplitudes_mv)
    if not amplitudes:
        raise RecordError("no amplitude to sweep")
    for amplitude in amplitudes:
        if isinstance(amplitude, bool) or not isinstance(amplitude, int) or amplitude <= 0:
            raise RecordError(f"amplitude {amplitude!r} is not a whole number of millivolts above 0")
    if len(set(amplitudes)) != len(amplitudes):
        raise RecordError("an amplitude is swept twice")
    if len(THD_SWEEP.findall(body)) != 1:
        raise RecordError("the distortion deck has no single foreach millivolts line")
    return THD_SWEEP.sub(f"foreach millivolts {' '.join(str(amplitude) for amplitude in amplitudes)}", body)


def thd_file(amplitude_mv):
    return f"thd_{amplitude_mv}mv.dat"


def thd_by_amplitude(folder, amplitudes_mv):
    """THD in percent at each amplitude, over the last periods of each transient as in the transistor bench."""
    result = {}
    for amplitude in amplitudes_mv:
        path = Path(folder) / thd_file(amplitude)
        time, (value,) = post.read_wrdata(path)
        result[amplitude] = post._measured(path, measure.thd_percent, time, value, post.THD_FUNDAMENTAL_HZ,
                                           periods=post.THD_PERIODS)
    return result


def amplitude_at_limit(amplitudes_mv, thd_pct, limit_pct):
    """Amplitude at which THD first rises through limit_pct, linear between sweep points.

    None means that THD stays within the limit over the whole sweep.
    """
    amplitudes = measure._abscissa("amplitudes_mv", amplitudes_mv, positive=True)
    thd = measure._series("thd_pct", thd_pct)
    if thd.size != amplitudes.size:
        raise ValueError(f"amplitudes_mv has {amplitudes.size} points but thd_pct has {thd.size}")
    limit = measure._scalar("limit_pct", limit_pct, positive=True)
    above = np.nonzero(thd > limit)[0]
    if above.size == 0:
        return None
    index = above[0]
    if index == 0:
        raise ValueError(f"THD is above {limit:g}% at the first amplitude, {amplitudes[0]:g} mV")
    low, high = index - 1, index
    fraction = (limit - thd[low]) / (thd[high] - thd[low])
    return float(amplitudes[low] + fraction * (amplitudes[high] - amplitudes[low]))


# IDEAL RESPONSE

@functools.lru_cache(maxsize=1)
def _design_coefficients():
    return design.fit_coefficients()


def normalised_cutoff(coefficients):
    """-3 dB cutoff of the CFE approximation in the design's normalised frequency."""
    return design.response_cutoff_hz(lambda omega: design.cfe_response(coefficients, omega))


def ideal_response(freq_hz, cutoff_hz, exact=False, coefficients=None):
    """c1 / (s^0.5 (s + c2) + c3) on a frequency scale that puts the CFE approximation's cutoff at cutoff_hz.

    The CFE approximation is the function that the integrators realise. exact takes
    (j omega)^0.5 itself, on the same frequency scale.
    """
    freq = measure._abscissa("freq_hz", freq_hz, minimum_length=1, positive=True)
    cutoff = measure._scalar("cutoff_hz", cutoff_hz, positive=True)
    coefficients = _design_coefficients() if coefficients is None else tuple(coefficients)
    omega = normalised_cutoff(coefficients) * freq / cutoff
    function = design.fractional_response if exact else design.cfe_response
    return function(coefficients, omega)


def ideal_db(freq_hz, cutoff_hz, exact=False, coefficients=None):
    return 20.0 * np.log10(np.abs(ideal_response(freq_hz, cutoff_hz, exact, coefficients)))


# DIFFERENCES

def largest_difference_db(freq_a, level_a, freq_b, level_b, f_low=DIFFERENCE_BAND_HZ[0],
                          f_high=DIFFERENCE_BAND_HZ[1]):
    """Signed difference a - b in dB where it is largest in size over f_low to f_high, and its frequency."""
    return measure.largest_difference_db(freq_a, level_a, freq_b, level_b, f_low, f_high)


def worst_code(model_hz, transistor_hz):
    """Code and relative difference in percent where the model's cutoff lies furthest from the transistors'."""
    model_hz = measure._series("model_hz", model_hz, minimum_length=1)
    transistor_hz = measure._series("transistor_hz", transistor_hz, minimum_length=1)
    if model_hz.size != transistor_hz.size:
        raise ValueError(f"model_hz has {model_hz.size} codes but transistor_hz has {transistor_hz.size}")
    if np.any(model_hz <= 0) or np.any(transistor_hz <= 0):
        raise ValueError("a cutoff is not positive")
    difference = 100.0 * (model_hz / transistor_hz - 1.0)
    index = int(np.argmax(np.abs(difference)))
    return index, float(difference[index])


# BENCHES

def _compiled(folder):
    run = folder / COMPILED
    model.compile_model(run)
    return run / model.OSDI_FILE


def _model_cutoff(run, header, parameters, osdi, title, body, file):
    model.run_model(run, header, parameters, title, body, osdi)
    path = run / file
    freq, (level,) = post.read_wrdata(path)
    return post._measured(path, measure.cutoff_hz, freq, level)


def thd_bench(folder, header):
    parameters = model.parameters_at_codes(folder, header, [NOMINAL_CODE])[NOMINAL_CODE]
    osdi = _compiled(folder)
    cutoff = _model_cutoff(folder / "response", header, parameters, osdi, "icefall-step model response",
                           deck_body("model.sp"), model.MODEL_RESPONSE_FILE)
    run = folder / "thd"
    model.run_model(run, header, parameters, "icefall-step model distortion at 30 Hz",
                    thd_sweep(deck_body("model_thd.sp"), AMPLITUDES_MV), osdi)
    thd = thd_by_amplitude(run, AMPLITUDES_MV)

    print(f"code = {NOMINAL_CODE}")
    print(f"fc_hz = {cutoff:.6g}")
    for amplitude, value in thd.items():
        print(f"thd_{amplitude}mv_pct = {value:.6g}")


def codes_bench(folder, header):
    parameters = model.parameters_at_codes(folder, header, CODES)
    osdi = _compiled(folder)
    cutoffs = [_model_cutoff(folder / f"model_code{code}", header, parameters[code], osdi,
                             f"icefall-step model response at code {code}", deck_body("model.sp"),
                             model.MODEL_RESPONSE_FILE) for code in CODES]
    figures = post._measured(folder, measure.tune_figures, cutoffs, NOMINAL_CODE, len(CODES))

    for code, cutoff in zip(CODES, cutoffs):
        print(f"fc_code{code}_hz = {cutoff:.6g}")
    post.print_figures(figures)


def given_code(environment):
    """The trimmed code, which the wide bench takes as --at code=N."""
    text = environment.get("SIGNOFF_CODE")
    if text is None:
        raise RecordError("SIGNOFF_CODE is not set, so run the bench with --at code=N")
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"SIGNOFF_CODE = {text!r} is not a number") from None
    if value != int(value) or not 0 <= value <= 15:
        raise RecordError(f"SIGNOFF_CODE = {text} is not a code from 0 to 15")
    return int(value)


def wide_bench(folder, header):
    trimmed = given_code(os.environ)
    codes = sorted({NOMINAL_CODE, trimmed})
    parameters = model.parameters_at_codes(folder, header, codes)
    osdi = _compiled(folder)
    cutoffs = {code: _model_cutoff(folder / f"wide_code{code}", header, parameters[code], osdi,
                                   f"icefall-step model response from 0.1 Hz at code {code}",
                                   deck_body("model_wide.sp"), WIDE_FILE) for code in codes}

    print(f"code_trimmed = {trimmed}")
    print(f"fc_code{NOMINAL_CODE}_hz = {cutoffs[NOMINAL_CODE]:.6g}")
    print(f"fc_trimmed_hz = {cutoffs[trimmed]:.6g}")


BENCHES = {"thd": thd_bench, "codes": codes_bench, "wide": wide_bench}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m icefall.records {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        BENCHES[argv[0]](folder, header)
    except (post.PostError, KeyError, OSError) as error:
        print(f"records {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
