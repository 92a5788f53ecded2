"""Writes the THD and trim record test cases beside this script: python3 tests/cases/records/make_cases.py"""
import math
import shutil
import statistics
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
FUNDAMENTAL_HZ = 30.0
TRIM_CORNERS = ("typical", "slow_cold", "fast_hot")
TRIM_SAMPLES = 30


def uneven_time(stop, seed=1):
    # ngspice's own step, between 0.15 and 0.35 ms
    steps = np.random.default_rng(seed).uniform(0.15e-3, 0.35e-3, size=int(stop / 0.15e-3) + 1)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def sine(time, amplitude, harmonics):
    """A fundamental of the given amplitude and harmonics {order: share of it}."""
    omega = 2 * math.pi * FUNDAMENTAL_HZ
    level = amplitude * np.sin(omega * time)
    for order, share in harmonics.items():
        level += share * amplitude * np.sin(order * omega * time + 0.3 * order)
    return level


def write(path, time, level):
    path.write_text("".join(f" {t:.9e}  {v: .9e}\n" for t, v in zip(time, level)))


# TRIM RECORD
# Each corner's dies share a plain pattern, inside the extremes planted below. Sample 0 is
# the nominal die. The tests know the planted values and the code counts by hand.
PLANTED = {
    ("typical", 0): {"settle_outputs_mv": 0.0931},
    ("typical", 3): {"code": 0},
    ("typical", 7): {"fc_hz": 97.24},
    ("typical", 12): {"settle_master_vgs_mv": 0.0153},
    ("typical", 17): {"code": 15},
    ("typical", 22): {"fc_hz": 104.51},
    ("typical", 30): {"settle_bias_mv": 0.0874},
    ("slow_cold", 0): {"fc_hz": 104.0, "settle_bias_mv": 0.0655},
    ("slow_cold", 1): {"settle_master_vgs_mv": 0.0121},
    ("slow_cold", 5): {"code": 13},
    ("slow_cold", 6): {"code": 2},
    ("slow_cold", 12): {"fc_hz": 94.8},
    ("slow_cold", 20): {"fc_hz": 96.0},
    ("slow_cold", 30): {"settle_outputs_mv": 0.0712},
    ("fast_hot", 0): {"settle_bias_mv": 0.0499},
    ("fast_hot", 1): {"fc_hz": 105.6},
    ("fast_hot", 4): {"code": 1},
    ("fast_hot", 9): {"code": 14},
    ("fast_hot", 14): {"settle_outputs_mv": 0.0588},
    ("fast_hot", 19): {"fc_hz": 95.5},
    ("fast_hot", 25): {"code": 14},
    ("fast_hot", 29): {"settle_master_vgs_mv": 0.0099},
}
FAILED = ("fast_hot", 30)
BASE_CODE = {"typical": 6, "slow_cold": 8, "fast_hot": 4}


def die_name(corner, sample):
    return corner if sample == 0 else f"{corner}_sample_{sample}"


def die_figures(corner, sample):
    step = (7 * sample + 3 * TRIM_CORNERS.index(corner)) % 11
    figures = {
        "code": BASE_CODE[corner] + sample % 2,
        "search_runs": 4,
        "fc_trim_search_hz": 99.1 + 0.02 * step,
        "fc_temperature_hz": 99.4 + 0.05 * step,
        "fc_supply_hz": 99.2 + 0.04 * step,
        "fc_hz": 99.0 + 0.1 * step,
        "settle_outputs_mv": 0.02 + 0.001 * step,
        "settle_bias_mv": 0.03 + 0.001 * step,
        "settle_master_vgs_mv": 0.005 + 0.0002 * step,
    }
    return figures | PLANTED.get((corner, sample), {})


def trim_record(folder):
    shutil.rmtree(folder, ignore_errors=True)
    runs = folder / "runs" / "spec" / "trim"
    for corner in TRIM_CORNERS:
        for sample in range(TRIM_SAMPLES + 1):
            run = runs / die_name(corner, sample)
            run.mkdir(parents=True)
            if (corner, sample) == FAILED:
                (run / "command.log").write_text(
                    f"trim: build/records/trim/runs/spec/trim/{run.name}/corner: the start-up stood 8.9 mV from "
                    "the DC operating point after 20 ms, over the bound of 5 mV\n"
                    "ngspice: see corner/run.log\n")
                continue
            (run / "command.log").write_text(
                "".join(f"{name} = {value:.6g}\n" for name, value in die_figures(corner, sample).items()))
    (folder / "stamp").write_text("date = 2027-01-08 10:00 UTC\nsignoff = signoff 1.6c\ncommit = 5be21c9-dirty\n")
    (folder / "trim.exit").write_text("1\n")
    (folder / "trim.log").write_text("".join(sim_log_lines()))


def spread(values):
    values = [float(f"{value:.6g}") for value in values]
    if len(set(values)) == 1:
        return f"{values[0]:.5g}"
    return f"{min(values):.5g}..{max(values):.5g}(sigma {statistics.stdev(values):.3g})"


def sim_log_lines():
    """What signoff sim prints for the trim bench over these dies, with its rows."""
    names = ("code", "search_runs", "fc_hz")
    lines = []
    for corner in TRIM_CORNERS:
        figures = die_figures(corner, 0)
        lines.append(f"trim {corner}: " + ", ".join(f"{name}={spread([figures[name]])}" for name in names) + "\n")
    for corner in TRIM_CORNERS:
        samples = [sample for sample in range(1, TRIM_SAMPLES + 1) if (corner, sample) != FAILED]
        if len(samples) < TRIM_SAMPLES:
            lines.append(f"trim {corner} mismatch: 1 of {TRIM_SAMPLES} runs failed: the command exited with status 1; "
                         f"see build/records/trim/runs/spec/trim/{die_name(*FAILED)}/command.log\n")
            continue
        lines.append(f"trim {corner} mismatch: " + ", ".join(
            f"{name}={spread([die_figures(corner, sample)[name] for sample in samples])}" for name in names) + "\n")
    nominal = [float(f"{die_figures(corner, 0)['fc_hz']:.6g}") for corner in TRIM_CORNERS]
    worst = max(nominal, key=lambda value: abs(value - 100))
    where = TRIM_CORNERS[nominal.index(worst)]
    for name, low, high in (("cutoff", 95, 105), ("cutoff_spare", 96, 104)):
        lines.append(f"row {name}, met: {worst:.7g} Hz (at least {low}, at most {high}) at {where}; "
                     f"3 values from {min(nominal):.5g} to {max(nominal):.5g}\n")
    lines.insert(-1, f"row cutoff_mismatch, not measured: 1 of {3 * TRIM_SAMPLES} runs gave no value: at "
                     f"{FAILED[0]} sample {FAILED[1]}, the command exited with status 1; see "
                     f"build/records/trim/runs/spec/trim/{die_name(*FAILED)}/command.log\n")
    lines.append("Not a sign-off. Schematic of bias; runs in build/records/trim/runs/spec\n")
    return lines


def main():
    time = uneven_time(3.5 / FUNDAMENTAL_HZ)
    write(HERE / "thd_60mv.dat", time, sine(time, 0.06, {2: 0.02, 3: 0.01}))
    write(HERE / "thd_100mv.dat", time, sine(time, 0.1, {3: 0.04}))
    short = time[time <= 1.5 / FUNDAMENTAL_HZ]
    write(HERE / "thd_short.dat", short, sine(short, 0.06, {2: 0.02, 3: 0.01}))
    # One sample of the 60 mV case replaced by text
    lines = (HERE / "thd_60mv.dat").read_text().splitlines(keepends=True)
    lines[99] = "  2.6e-02  abc\n"
    (HERE / "thd_garbled.dat").write_text("".join(lines))
    trim_record(HERE / "trim_record")


if __name__ == "__main__":
    main()
