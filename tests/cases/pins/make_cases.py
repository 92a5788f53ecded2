"""Writes the pins test cases beside this script: python3 tests/cases/pins/make_cases.py"""
import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent


def write(path, scale, *vectors):
    """ngspice wrdata layout, the scale repeated before each vector."""
    path.parent.mkdir(parents=True, exist_ok=True)
    columns = []
    for vector in vectors:
        columns += [scale, vector]
    path.write_text("".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in zip(*columns)))


def logistic(level, threshold):
    return 1.0 / (1.0 + np.exp(-(level - threshold) / 0.02))


def rest():
    # Code 8 for 10 ms, code3 falls over 100 ms, 10 ms at code 0, rises over 100 ms.
    # The master carries 2 nA at code 8 and 1.5 nA at code 0, and switches half way at
    # 0.55 V on the way down and 0.60 V on the way up.
    time = np.arange(0, 230.5e-3, 0.5e-3)
    code3 = np.interp(time, [0, 10e-3, 110e-3, 120e-3, 220e-3, 230e-3], [1.2, 1.2, 0, 0, 1.2, 1.2])
    threshold = np.where(time < 115e-3, 0.55, 0.60)
    current = 1.5e-9 + 0.5e-9 * logistic(code3, threshold)
    iref = np.full(time.size, 0.65)
    vcm = np.full(time.size, 0.55)
    output_cm = vcm + 4e-3
    write(HERE / "rest" / "pins_rest.dat", time, iref, output_cm, vcm, code3, current)


def swing():
    # Gain 0.9, and a third harmonic of 2 (a / 130 mV)^2 percent
    time = np.arange(0, 466.667e-3, 0.2e-3)
    amplitude = 0.06 + 0.02 * np.minimum(np.floor(time / (2 / 30.0)), 6)
    fraction = 0.02 * (amplitude / 0.13) ** 2
    phase = 2 * math.pi * 30.0 * time
    output = 0.9 * amplitude * (np.sin(phase) + fraction * np.sin(3 * phase))
    write(HERE / "swing" / "pins_swing.dat", time, output, amplitude)


def order_one_and_a_half_db(freq, cutoff):
    return -15 * np.log10(1 + (freq / cutoff) ** 2)


def input_cm():
    # The cutoff moves 0.5% at 0.35 V and 1.5% at 0.30 V, the gain 0.05 dB at 0.70 V
    # and 0.3 dB at 0.75 V. Above 0.75 V the response is flat and has no cutoff.
    freq = np.logspace(0, 3, 61)
    shifts = {0.25: -3.0, 0.30: -1.5, 0.35: -0.5}
    gains = {0.70: -0.05, 0.75: -0.3}
    for step in range(13):
        level = round(0.25 + 0.05 * step, 3)
        if level > 0.76:
            response = np.full(freq.size, -40.0)
        else:
            cutoff = 110.0 * (1 + shifts.get(level, 0.0) / 100)
            response = gains.get(level, 0.0) + order_one_and_a_half_db(freq, cutoff)
        write(HERE / "input_cm" / f"pins_input_cm_{step}.dat", freq, response, np.full(freq.size, level))


def vcm():
    # Cutoff shifts +0.3, +0.1, 0, -0.2 and -0.6%, output common-mode errors 2, 3, 4, 5
    # and -7 mV, gain shifts 0.01, 0, 0, 0, -0.02 dB
    freq = np.logspace(0, 3, 61)
    shifts = (0.3, 0.1, 0.0, -0.2, -0.6)
    errors = (2e-3, 3e-3, 4e-3, 5e-3, -7e-3)
    gains = (0.01, 0.0, 0.0, 0.0, -0.02)
    for step in range(5):
        level = 0.5 + 0.025 * step
        response = gains[step] + order_one_and_a_half_db(freq, 110.0 * (1 + shifts[step] / 100))
        write(HERE / "vcm" / f"pins_vcm_{step}.dat", freq, response, np.full(freq.size, level),
              np.full(freq.size, level + errors[step]))


def code_step():
    # 9.8 mV at rest. Each step leaves a decaying departure: 8 to 9 at 5 ms, 2 mV with
    # tau 2 ms; 9 to 0 at 45 ms, 3 mV, 3 ms; 0 to 15 at 85 ms, 5 mV, 4 ms; 15 to 8 at
    # 125 ms, -4 mV, 1 ms. The output common mode departs 1 mV with tau 1 ms each time.
    time = np.arange(0, 165.05e-3, 0.1e-3)
    steps = ((5e-3, 9, 2e-3, 2e-3), (45e-3, 0, 3e-3, 3e-3), (85e-3, 15, 5e-3, 4e-3), (125e-3, 8, -4e-3, 1e-3))
    code = np.full(time.size, 8.0)
    output = np.full(time.size, 9.8e-3)
    output_cm = np.full(time.size, 2e-3)
    for start, value, departure, tau in steps:
        after = time > start + 1e-9
        code[after] = value
        output[after] = 9.8e-3 + departure * np.exp(-(time[after] - start) / tau)
        output_cm[after] = 2e-3 + 1e-3 * np.exp(-(time[after] - start) / 1e-3)
    write(HERE / "code_step" / "pins_code_step.dat", time, output, output_cm, code)


if __name__ == "__main__":
    rest()
    swing()
    input_cm()
    vcm()
    code_step()
