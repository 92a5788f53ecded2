import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from icefall import pins
from icefall.post import PostError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pins"


def post(name, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "icefall.pins", name], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures(name, folder):
    run = post(name, folder)
    assert run.returncode == 0, run.stderr
    values = {}
    for line in run.stdout.splitlines():
        key, equals, number = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        values[key] = float(number)
    return values


# ENTRIES

def test_rest():
    # 0.65 V on iref, outputs 4 mV over vcm, master 2 nA at code 8 and 1.5 nA at code 0,
    # half way at 0.55 V falling and 0.60 V rising
    values = figures("rest", CASES / "rest")
    assert values["iref_v"] == pytest.approx(0.65, abs=1e-6)
    assert values["output_cm_error_mv"] == pytest.approx(4.0, abs=1e-3)
    assert values["master_code8_na"] == pytest.approx(2.0, abs=1e-3)
    assert values["master_code0_na"] == pytest.approx(1.5, abs=1e-3)
    assert values["code_threshold_falling_v"] == pytest.approx(0.55, abs=2e-3)
    assert values["code_threshold_rising_v"] == pytest.approx(0.60, abs=2e-3)
    assert values["code_supply_v"] == pytest.approx(1.2, abs=1e-6)


def test_swing():
    # Gain 0.9 and THD of 2 (a / 130 mV)^2 percent, read at steps of 20 mV
    values = figures("swing", CASES / "swing")
    for level in range(60, 200, 20):
        assert values[f"thd_{level}mv_pct"] == pytest.approx(2 * (level / 130) ** 2, rel=0.01)
    below, above = 2 * (120 / 130) ** 2, 2 * (140 / 130) ** 2
    crossing = 120 + 20 * (2 - below) / (above - below)
    assert values["swing_input_mv"] == pytest.approx(crossing, abs=0.1)
    assert values["swing_output_mv"] == pytest.approx(0.9 * crossing, abs=0.1)


def test_input_cm():
    # Cutoff 0.5% off at 0.35 V and 1.5% at 0.30 V, gain 0.05 dB off at 0.70 V and 0.3 dB
    # at 0.75 V, no cutoff above
    values = figures("input_cm", CASES / "input_cm")
    assert values["input_cm_low_v"] == pytest.approx(0.325, abs=1e-3)
    assert values["input_cm_high_v"] == pytest.approx(0.71, abs=1e-3)
    assert values["input_cm_low_is_sweep_end"] == 0
    assert values["input_cm_high_is_sweep_end"] == 0


def test_vcm():
    values = figures("vcm", CASES / "vcm")
    assert values["vcm_low_v"] == pytest.approx(0.5)
    assert values["vcm_high_v"] == pytest.approx(0.6)
    assert values["vcm_cutoff_shift_pct"] == pytest.approx(-0.6, abs=0.02)
    assert values["vcm_gain_shift_db"] == pytest.approx(-0.02, abs=1e-3)
    assert values["vcm_cm_error_mv"] == pytest.approx(-7.0, abs=1e-3)


def test_code_step():
    # Departures of 2, 3, 5 and -4 mV with tau 2, 3, 4 and 1 ms, settling to 0.5 mV;
    # the output common mode departs 1 mV with tau 1 ms each time. The first sample after
    # a step comes 0.1 ms late, which is the largest departure seen.
    values = figures("code_step", CASES / "code_step")
    expected = {"8_to_9": (2, 2), "9_to_0": (3, 3), "0_to_15": (5, 4), "15_to_8": (4, 1)}
    assert len(values) == 4 * len(expected)
    for name, (departure, tau) in expected.items():
        assert values[f"settle_{name}_ms"] == pytest.approx(tau * math.log(departure / 0.5), abs=0.1)
        assert values[f"glitch_{name}_mv"] == pytest.approx(departure * math.exp(-0.1 / tau), rel=1e-3)
        assert values[f"cm_settle_{name}_ms"] == pytest.approx(math.log(2), abs=0.1)
        assert values[f"cm_glitch_{name}_mv"] == pytest.approx(math.exp(-0.1), rel=1e-3)


# MEASUREMENTS

def test_fundamental_peak_is_the_amplitude():
    time = np.linspace(0, 0.1, 3001)
    value = 0.07 * np.sin(2 * math.pi * 30 * time + 0.4) + 0.01 * np.sin(2 * math.pi * 60 * time)
    assert pins.fundamental_peak(time, value, 30.0) == pytest.approx(0.07, rel=1e-3)


def test_crossing_level_in_either_direction():
    level = np.linspace(0, 1.2, 121)
    current = 1e-9 + 1e-9 * (level > 0.5) * (level - 0.5)
    assert pins.crossing_level(level, current, 1.2e-9) == pytest.approx(0.7, abs=1e-6)
    assert pins.crossing_level(level[::-1], current[::-1], 1.2e-9) == pytest.approx(0.7, abs=1e-6)
    with pytest.raises(ValueError):
        pins.crossing_level(level, current, 5e-9)


def test_swing_fails_where_thd_never_or_always_reaches_the_limit():
    with pytest.raises(ValueError, match="stays under"):
        pins.swing_at_thd([0.06, 0.08, 0.1], [0.4, 0.9, 1.5])
    with pytest.raises(ValueError, match="already"):
        pins.swing_at_thd([0.06, 0.08, 0.1], [2.5, 3.0, 4.0])


def test_common_mode_range_at_the_sweep_ends_and_where_unmeasured():
    levels = [0.45, 0.5, 0.55, 0.6, 0.65]
    flat = pins.common_mode_range(levels, [100.0] * 5, [0.0] * 5, 0.55)
    assert flat == (0.45, 0.65, True, True)
    cut = pins.common_mode_range(levels, [100.0, 100.0, 100.0, 100.2, float("nan")], [0.0] * 5, 0.55)
    assert cut == (0.45, 0.6, True, False)
    with pytest.raises(ValueError, match="reference"):
        pins.common_mode_range(levels, [100.0] * 5, [0.0] * 5, 0.57)


def test_worst_by_magnitude_in_either_order():
    assert pins.worst_by_magnitude([0.3, 0.1, -0.6]) == -0.6
    assert pins.worst_by_magnitude([-0.6, 0.1, 0.3]) == -0.6
    assert pins.worst_by_magnitude([0.7, -0.2, 0.1]) == 0.7
    assert pins.worst_by_magnitude([0.1, -0.2, 0.7]) == 0.7


def test_code_steps_ignore_samples_on_an_edge():
    time = np.array([0, 1, 2, 2.001, 2.002, 2.003, 3, 4]) * 1e-3
    code = np.array([9, 9, 9, 5, 5, 0.02, 0, 0])
    assert pins.code_steps(time, code) == [(2, 9, 0)]


# FAILURES

@pytest.mark.parametrize("name", list(pins.ENTRIES))
def test_missing_file_fails(name, tmp_path):
    run = post(name, tmp_path)
    assert run.returncode != 0
    assert "pins_" in run.stderr
    assert run.stdout == ""


def test_garbled_rest_fails(tmp_path):
    lines = (CASES / "rest" / "pins_rest.dat").read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    (tmp_path / "pins_rest.dat").write_text("\n".join(lines) + "\n")
    run = post("rest", tmp_path)
    assert run.returncode != 0
    assert "not a number" in run.stderr


def test_short_sweep_fails(tmp_path):
    for step in range(2):
        shutil.copy(CASES / "vcm" / f"pins_vcm_{step}.dat", tmp_path)
    run = post("vcm", tmp_path)
    assert run.returncode != 0
    assert "needs at least 3" in run.stderr


def test_vcm_without_its_nominal_step_fails(tmp_path):
    for number, step in enumerate((0, 1, 3, 4)):
        shutil.copy(CASES / "vcm" / f"pins_vcm_{step}.dat", tmp_path / f"pins_vcm_{number}.dat")
    run = post("vcm", tmp_path)
    assert run.returncode != 0
    assert "no vcm step" in run.stderr


def test_summary_reports_every_missing_run(tmp_path):
    run = tmp_path / "spec" / "pins_vcm" / "typical"
    run.mkdir(parents=True)
    for source in (CASES / "vcm").glob("*.dat"):
        shutil.copy(source, run)
    values, failures = pins.summary(tmp_path)
    assert values["typical"]["vcm.vcm_cm_error_mv"] == pytest.approx(-7.0, abs=1e-3)
    assert len(failures) == 3 * len(pins.ENTRIES) - 1
    assert any("rest at typical" in failure for failure in failures)


def test_no_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    run = subprocess.run([sys.executable, "-m", "icefall.pins", "rest"], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert "SIGNOFF_DIR" in run.stderr
    with pytest.raises(PostError):
        pins.rest(ROOT / "tests" / "cases" / "pins" / "vcm")
