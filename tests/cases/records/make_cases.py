"""Writes the THD test cases beside this script: python3 tests/cases/records/make_cases.py"""
import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
FUNDAMENTAL_HZ = 30.0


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


if __name__ == "__main__":
    main()
