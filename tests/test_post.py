import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from icefall.post import PostError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "post"
KNEE = math.sqrt(10 ** 0.2 - 1)


def post(name, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "icefall.post", name], cwd=ROOT, env=environment,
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


def order_one_and_a_half_db(freq, corner):
    return -15 * np.log10(1 + (freq / corner) ** 2)


# ENTRIES

def test_response():
    # -15 log10(1 + (f/110)^2) at 20 points a decade
    values = figures("response", CASES / "response")
    decades = np.linspace(2, 3, 5)
    slope = np.polyfit(decades, order_one_and_a_half_db(10 ** decades, 110.0), 1)[0]
    assert set(values) == {"fc_hz", "slope_db_dec", "gain_10hz_db"}
    assert values["fc_hz"] == pytest.approx(110.0 * KNEE, rel=0.005)
    assert values["slope_db_dec"] == pytest.approx(slope, abs=0.01)
    assert values["gain_10hz_db"] == pytest.approx(-15 * math.log10(1 + (10 / 110) ** 2), abs=1e-3)


def test_psrr():
    # -70 + 10 log10(1 + (f/100)^2), rising to -30 dB at 100 kHz outside the band
    values = figures("psrr", CASES / "psrr")
    assert values == {"psrr_db": pytest.approx(70 - 10 * math.log10(101), abs=1e-3)}


def test_thd():
    # 30 Hz with 1% second and 0.5% third harmonic, a decaying fourth in the first 20 ms
    values = figures("thd", CASES / "thd")
    assert values == {"thd_pct": pytest.approx(100 * math.sqrt(0.01 ** 2 + 0.005 ** 2), rel=0.01)}


def test_tune():
    # Code k cuts off at 108 (22 + k)/30 Hz, code 5 two percent high
    cutoffs = [108 * (22 + code) / 30 * (1.02 if code == 5 else 1.0) for code in range(16)]
    values = figures("tune", CASES / "tune")
    assert values["fc_code8_hz"] == pytest.approx(108.0, rel=0.005)
    assert values["range_low_pct"] == pytest.approx(100 * (cutoffs[0] / 108 - 1), abs=0.3)
    assert values["range_high_pct"] == pytest.approx(100 * (cutoffs[15] / 108 - 1), abs=0.3)
    assert values["step_max_pct"] == pytest.approx(100 * (cutoffs[5] - cutoffs[4]) / 108, abs=0.3)


def write_loop_gain(path, pole):
    """1000 / ((1 + jf) (1 + jf/pole)) from 0.1 Hz to 100 kHz, as ngspice's wrdata writes it."""
    freq = np.logspace(-1, 5, 121)
    gain = 1000 / ((1 + 1j * freq) * (1 + 1j * freq / pole))
    path.write_text("".join(f" {f:.8e}  {g.real:.8e} {g.imag:.8e} \n" for f, g in zip(freq, gain)))


def margin_of(pole):
    crossing = brentq(lambda f: 1000 / abs((1 + 1j * f) * (1 + 1j * f / pole)) - 1, 1.0, 1e5)
    return 180 - math.degrees(math.atan(crossing) + math.atan(crossing / pole))


SERVO_POLES = {("ref", 0): 900.0, ("ref", 8): 2000.0, ("ref", 15): 2500.0,
               ("master", 0): 600.0, ("master", 8): 1200.0, ("master", 15): 4000.0}


def stability_case(folder, servo_poles=SERVO_POLES):
    for source in (CASES / "stability").glob("*.dat"):
        shutil.copy(source, folder / source.name)
    for (loop, code), pole in servo_poles.items():
        write_loop_gain(folder / f"stability_{loop}_code{code}.dat", pole)


def test_stability(tmp_path):
    # CMFB loops: 1000 / ((1 + jf) (1 + jf/p)) with p of 3000, 800 and 1500 Hz
    stability_case(tmp_path)
    values = figures("stability", tmp_path)
    expected = {loop: margin_of(pole) for loop, pole in (("int1", 3000.0), ("int2", 800.0), ("int3", 1500.0))}
    for loop, value in expected.items():
        assert values[f"phase_margin_{loop}_deg"] == pytest.approx(value, abs=0.2)
    assert values["phase_margin_deg"] == pytest.approx(expected["int2"], abs=0.2)
    for (loop, code), pole in SERVO_POLES.items():
        assert values[f"phase_margin_{loop}_code{code}_deg"] == pytest.approx(margin_of(pole), abs=0.2)
    assert values["servo_phase_margin_deg"] == pytest.approx(margin_of(600.0), abs=0.2)


def test_stability_worst_in_any_loop(tmp_path):
    for source, target in ((2, 3), (3, 1), (1, 2)):
        shutil.copy(CASES / "stability" / f"stability_int{source}_code8.dat",
                    tmp_path / f"stability_int{target}_code8.dat")
    for (loop, code), pole in SERVO_POLES.items():
        write_loop_gain(tmp_path / f"stability_{loop}_code{code}.dat", pole)
    moved = figures("stability", tmp_path)
    reference = tmp_path / "reference"
    reference.mkdir()
    stability_case(reference)
    original = figures("stability", reference)
    assert moved["phase_margin_int3_deg"] == original["phase_margin_int2_deg"]
    assert moved["phase_margin_int1_deg"] == original["phase_margin_int3_deg"]
    assert moved["phase_margin_deg"] == original["phase_margin_deg"] == moved["phase_margin_int3_deg"]


def test_stability_worst_servo_at_either_end(tmp_path):
    # The worst servo margin found whether it is the first or the last loop read
    for worst in (("ref", 0), ("master", 15)):
        folder = tmp_path / f"{worst[0]}{worst[1]}"
        folder.mkdir()
        poles = {key: 3000.0 for key in SERVO_POLES}
        poles[worst] = 500.0
        stability_case(folder, poles)
        assert figures("stability", folder)["servo_phase_margin_deg"] == pytest.approx(margin_of(500.0), abs=0.2)


def test_stability_missing_servo_loop_fails(tmp_path):
    stability_case(tmp_path)
    (tmp_path / "stability_master_code0.dat").unlink()
    run = post("stability", tmp_path)
    assert run.returncode != 0
    assert "stability_master_code0.dat" in run.stderr


def test_startup():
    # Each side settles from its offset with its own tau after the 100 us ramp
    # (make_case.py), and each integrator takes its slower side.
    values = figures("startup", CASES / "startup")
    assert values["settle_int1_ms"] == pytest.approx(5.0 * math.log(0.2 / 0.005), rel=0.01)
    assert values["settle_int2_ms"] == pytest.approx(2.0 * math.log(0.1 / 0.005), rel=0.01)
    assert values["settle_int3_ms"] == pytest.approx(8.0 * math.log(0.25 / 0.005), rel=0.01)
    assert values["settle_ms"] == values["settle_int3_ms"]


def test_startup_takes_the_slowest_output_wherever_it_stands(tmp_path):
    rows = [line.split() for line in (CASES / "startup" / "startup.dat").read_text().splitlines()]
    (tmp_path / "startup.dat").write_text("".join(" ".join(row[8:] + row[:8]) + "\n" for row in rows))
    values = figures("startup", tmp_path)
    assert values["settle_int1_ms"] == pytest.approx(8.0 * math.log(0.25 / 0.005), rel=0.01)
    assert values["settle_ms"] == figures("startup", CASES / "startup")["settle_ms"]


def test_startup_with_two_outputs_fails(tmp_path):
    rows = [line.split() for line in (CASES / "startup" / "startup.dat").read_text().splitlines()]
    (tmp_path / "startup.dat").write_text("".join(" ".join(row[:4]) + "\n" for row in rows))
    run = post("startup", tmp_path)
    assert run.returncode != 0
    assert "columns" in run.stderr


# FAILURES

def test_missing_file_fails():
    run = post("response", CASES / "psrr")
    assert run.returncode != 0
    assert "response.dat" in run.stderr and "missing" in run.stderr
    assert run.stdout == ""


def test_missing_tune_code_fails(tmp_path):
    for code in range(15):
        shutil.copy(CASES / "tune" / f"tune_{code}.dat", tmp_path)
    run = post("tune", tmp_path)
    assert run.returncode != 0
    assert "tune_15.dat" in run.stderr


@pytest.mark.parametrize("name", ["response", "psrr"])
def test_garbled_file_fails(name):
    run = post(name, CASES / "garbled")
    assert run.returncode != 0
    assert f"{name}.dat" in run.stderr
    assert run.stdout == ""


def test_empty_file_fails():
    run = post("psrr", CASES / "empty")
    assert run.returncode != 0
    assert "empty" in run.stderr


def test_unknown_entry_and_unset_folder_fail():
    assert post("noise", CASES / "response").returncode != 0
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    run = subprocess.run([sys.executable, "-m", "icefall.post", "response"], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert "SIGNOFF_DIR" in run.stderr


# WRDATA READER

def test_reader_splits_vectors_and_complex_columns(tmp_path):
    path = tmp_path / "two.dat"
    path.write_text(" 1.0  2.0  1.0  3.0 \n 2.0  4.0  2.0  5.0 \n")
    scale, (first, second) = read_wrdata(path, vectors=2)
    assert list(scale) == [1.0, 2.0] and list(first) == [2.0, 4.0] and list(second) == [3.0, 5.0]
    path.write_text(" 1.0  0.5 -0.25 \n 2.0  0.1  0.2 \n")
    scale, (gain,) = read_wrdata(path, complex_values=True)
    assert list(gain) == [0.5 - 0.25j, 0.1 + 0.2j]


@pytest.mark.parametrize("text, vectors", [
    (" 1.0  2.0 \n 2.0  nan \n", 1),
    (" 1.0  2.0  1.0 \n 2.0  4.0  2.0 \n", 1),
    (" 1.0  2.0 \n", 1),
    (" 1.0  2.0  1.0  3.0 \n 2.0  4.0  2.5  5.0 \n", 2),
    (" 1.0  2.0  1.0 \n 2.0  4.0  2.0  5.0 \n", 2),
])
def test_reader_rejects_garbled_text(tmp_path, text, vectors):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(PostError):
        read_wrdata(path, vectors=vectors)
