"""Writes the startup case beside this script: python3 tests/cases/post/startup/make_case.py"""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

RAMP_END_S = 100e-6
FINAL_V = 0.55

# Start offset and time constant of each output after the ramp, in the bench's column order
OUTPUTS = (
    (+0.30, 3.6e-3),   # int1 outp
    (-0.20, 5.0e-3),   # int1 outn
    (-0.10, 2.0e-3),   # int2 v2p
    (+0.10, 1.5e-3),   # int2 v2n
    (-0.25, 8.0e-3),   # int3 v3p
    (-0.20, 7.0e-3),   # int3 v3n
)

time = np.concatenate([np.linspace(0, RAMP_END_S, 11), RAMP_END_S + np.geomspace(1e-6, 0.15, 400)])
columns = []
for offset, tau in OUTPUTS:
    after = np.clip(time - RAMP_END_S, 0, None)
    value = np.where(time < RAMP_END_S, FINAL_V * time / RAMP_END_S, FINAL_V + offset * np.exp(-after / tau))
    columns += [time, value]
np.savetxt(HERE / "startup.dat", np.column_stack(columns), fmt="%.8e")
