import os
import sys
from pathlib import Path

import numpy as np

from icefall import measure

THD_FUNDAMENTAL_HZ = 30.0
THD_PERIODS = 3
TUNE_CODES = 16
INTEGRATORS = ("int1", "int2", "int3")
CMFB_LOOPS = INTEGRATORS
SERVO_LOOPS = ("ref", "master")
SERVO_CODES = (0, 8, 15)
NOMINAL_CODE = 8
RAMP_END_S = 100e-6
SETTLE_TOLERANCE_V = 5e-3


class PostError(Exception):
    pass


# WRDATA FILES

def read_wrdata(path, vectors=1, complex_values=False):
    """Scale and vectors of an ngspice wrdata file: x y per real vector, x re im per complex one."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path}: file missing")
    width = 3 if complex_values else 2
    columns = vectors * width
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise PostError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise PostError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not rows:
        raise PostError(f"{path}: file empty")
    if len(rows) < 2:
        raise PostError(f"{path}: only one row")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise PostError(f"{path}: non-finite values")
    scale = table[:, 0]
    values = []
    for index in range(vectors):
        block = table[:, index * width:(index + 1) * width]
        if not np.array_equal(block[:, 0], scale):
            raise PostError(f"{path}: vector {index + 1} has a different scale")
        values.append(block[:, 1] + 1j * block[:, 2] if complex_values else block[:, 1])
    return scale, values


def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    if not folder.is_dir():
        raise PostError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def _measured(path, function, *args, **kwargs):
    try:
        return function(*args, **kwargs)
    except ValueError as error:
        raise PostError(f"{path}: {error}") from None


# ENTRIES

def response(folder):
    path = folder / "response.dat"
    freq, (level,) = read_wrdata(path)
    return {
        "fc_hz": _measured(path, measure.cutoff_hz, freq, level),
        "slope_db_dec": _measured(path, measure.slope_db_per_decade, freq, level),
        "gain_10hz_db": _measured(path, measure.gain_at_hz, freq, level, 10.0),
    }


def psrr(folder):
    path = folder / "psrr.dat"
    freq, (gain,) = read_wrdata(path)
    return {"psrr_db": _measured(path, measure.rejection_db, freq, gain)}


def thd(folder):
    path = folder / "thd.dat"
    time, (value,) = read_wrdata(path)
    return {"thd_pct": _measured(path, measure.thd_percent, time, value, THD_FUNDAMENTAL_HZ, periods=THD_PERIODS)}


def tune_cutoffs(folder):
    cutoffs = []
    for code in range(TUNE_CODES):
        path = Path(folder) / f"tune_{code}.dat"
        freq, (level,) = read_wrdata(path)
        cutoffs.append(_measured(path, measure.cutoff_hz, freq, level))
    return cutoffs


def tune(folder):
    cutoffs = tune_cutoffs(folder)
    figures = _measured(folder, measure.tune_figures, cutoffs)
    figures["fc_code8_hz"] = cutoffs[8]
    return figures


def stability(folder):
    def margin(loop, code):
        path = folder / f"stability_{loop}_code{code}.dat"
        freq, (gain,) = read_wrdata(path, complex_values=True)
        return _measured(path, measure.phase_margin_deg, freq, gain)

    cmfb = {f"phase_margin_{loop}_deg": margin(loop, NOMINAL_CODE) for loop in CMFB_LOOPS}
    servo = {f"phase_margin_{loop}_code{code}_deg": margin(loop, code)
             for loop in SERVO_LOOPS for code in SERVO_CODES}
    return {
        "phase_margin_deg": measure.worst_phase_margin(list(cmfb.values())),
        "servo_phase_margin_deg": measure.worst_phase_margin(list(servo.values())),
        **cmfb,
        **servo,
    }


def startup(folder):
    path = folder / "startup.dat"
    time, outputs = read_wrdata(path, vectors=2 * len(INTEGRATORS))
    figures = {}
    for index, name in enumerate(INTEGRATORS):
        sides = outputs[2 * index:2 * index + 2]
        settle = [_measured(path, measure.settle_time_s, time, side, SETTLE_TOLERANCE_V, RAMP_END_S)
                  for side in sides]
        figures[f"settle_{name}_ms"] = 1e3 * max(settle)
    return {"settle_ms": max(figures.values()), **figures}


ENTRIES = {
    "response": response,
    "psrr": psrr,
    "thd": thd,
    "tune": tune,
    "stability": stability,
    "startup": startup,
}


def print_figures(figures):
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ENTRIES:
        print(f"usage: python3 -m icefall.post {{{','.join(ENTRIES)}}}", file=sys.stderr)
        return 2
    name = argv[0]
    try:
        figures = ENTRIES[name](_folder())
    except PostError as error:
        print(f"post {name}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
