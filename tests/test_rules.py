import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

RULES = Path(__file__).resolve().parent.parent / "layout" / "rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)
INDUCTOR = (27, 0)


def draw(tmp_path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for (layer, datatype), (left, bottom, right, top_edge) in boxes:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return path


def run(path):
    result = subprocess.run([sys.executable, str(RULES), str(path)],
                            capture_output=True, text=True, timeout=120)
    counts = {}
    for line in result.stdout.splitlines()[:-1]:
        name, count = line.split()[:2]
        counts[name] = int(count)
    return result.returncode, counts, result.stdout + result.stderr


def failures(counts):
    return {name: count for name, count in counts.items() if count}


# LAYOUT PIECES
def n_active(x):
    return [(ACTIV, (x, 0, x + 2, 2))]


def tie():
    return [(ACTIV, (-2, 0, 0, 2)), (PSD, (-2.5, -0.5, 0.5, 2.5))]


def beside(layer, width, space, run, y=100.0, neighbour=0.2, length=None):
    return [(layer, (0, y, length or run, y + width)),
            (layer, (0, y + width + space, run, y + width + space + neighbour))]


CLEAN = (n_active(15) + tie()
         + beside(METAL1, 0.5, 0.23, 2)
         + beside(METAL3, 0.5, 0.25, 2)
         + beside(METAL1, 12, 0.65, 11, y=200, length=12)
         + beside(TOPMETAL2, 6, 5.5, 60, y=300, neighbour=2))


def test_clean_layout_passes(tmp_path):
    code, counts, text = run(draw(tmp_path, CLEAN))
    assert code == 0, text
    assert len(counts) == 12 and not failures(counts)
    assert text.splitlines()[-1].endswith("PASS")


@pytest.mark.parametrize("boxes, expected", [
    (n_active(25) + tie(), {"LU.b": 1}),
    (beside(METAL1, 0.5, 0.20, 2), {"M1.e": 1}),
    ([(METAL1, (0, 0, 2, 0.5)), (METAL1, (0, 0.7, 2, 1.2))], {"M1.e": 1}),
    (beside(METAL3, 0.5, 0.23, 2), {"M3.e": 1}),
    (beside(METAL1, 12, 0.5, 11, length=12), {"M1.f": 1}),
    (beside(TOPMETAL2, 6, 4, 60, neighbour=2), {"TM2.bR": 1}),
    ([(ACTIV, (15, 0, 30, 2))] + tie(), {"LU.b": 1}),
])
def test_violation_is_counted(tmp_path, boxes, expected):
    code, counts, text = run(draw(tmp_path, boxes))
    assert code == 1, text
    assert failures(counts) == expected
    assert text.splitlines()[-1].endswith("FAIL")


@pytest.mark.parametrize("boxes", [
    n_active(25) + tie() + [(NWELL, (24, -1, 28, 3))],
    beside(METAL1, 0.5, 0.20, 0.8),
    beside(METAL1, 0.25, 0.20, 2),
    beside(METAL3, 0.35, 0.23, 2),
    beside(METAL3, 0.5, 0.23, 0.8),
    beside(METAL1, 8, 0.5, 11, length=12),
    beside(METAL1, 12, 0.5, 8, length=12),
    beside(TOPMETAL2, 4, 4, 60, neighbour=2),
    beside(TOPMETAL2, 6, 4, 40, neighbour=2),
    beside(TOPMETAL2, 6, 4, 60, neighbour=2) + [(INDUCTOR, (-1, 99, 61, 106))],
])
def test_exempt_layout_passes(tmp_path, boxes):
    code, counts, text = run(draw(tmp_path, boxes))
    assert code == 0, text
    assert len(counts) == 12 and not failures(counts)


def test_latchup_place_is_the_far_part(tmp_path):
    code, _, text = run(draw(tmp_path, [(ACTIV, (15, 0, 30, 2))] + tie()))
    assert code == 1
    assert text.splitlines()[0].split()[2:] == ["(25.000,", "1.000)"]


def test_nothing_to_judge_fails(tmp_path):
    code, counts, text = run(draw(tmp_path, [(ACTIV, (0, 0, 5, 5)), (PSD, (-1, -1, 6, 6))]))
    assert code == 2 and not counts and "no N+ active and no metal" in text


def test_missing_file_fails(tmp_path):
    code, counts, text = run(tmp_path / "absent.gds")
    assert code == 2 and not counts and "cannot read" in text


def test_file_not_gds_fails(tmp_path):
    path = tmp_path / "case.gds"
    path.write_text("not a layout\n")
    code, counts, text = run(path)
    assert code == 2 and not counts and "not a GDSII stream" in text
