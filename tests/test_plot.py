import math

import numpy as np
import pytest

from icefall import plot
from icefall.post import PostError

CUTOFFS = {"typical": 99.0, "slow_cold": 96.0, "fast_hot": 104.0}
CODES = {"typical": 6, "slow_cold": 8, "fast_hot": 4}
DENSITIES = {"typical": 6e-6, "slow_cold": 5e-6, "fast_hot": 7e-6}
KNEE = math.sqrt(10 ** 0.2 - 1)


def write(path, scale, vector):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f" {x:.8e}  {y:.8e} \n" for x, y in zip(scale, vector)))


def runs(folder):
    # First-order-and-a-half responses whose -3 dB points sit at each corner's cutoff,
    # and white input noise
    freq = np.logspace(0, 4, 161)
    for corner in plot.CORNERS:
        trim = folder / "spec" / "trim" / corner
        write(trim / "corner" / "response.dat", freq,
              -15 * np.log10(1 + (freq * KNEE / CUTOFFS[corner]) ** 2))
        (trim / "command.log").write_text(f"code = {CODES[corner]}\nfc_hz = {CUTOFFS[corner]}\n")
        noise = folder / "spec" / "noise" / corner
        band = np.logspace(np.log10(0.5), 2, 47)
        write(noise / "noise.dat", band, np.full(band.size, DENSITIES[corner]))
        total = DENSITIES[corner] * math.sqrt(99.5) * 1e6
        (noise / "run.log").write_text(f"No. of Data Rows : 47\nvn_uvrms = {total}\n")
    return folder


def test_trimmed_reads_each_corner(tmp_path):
    figures = plot.trimmed(runs(tmp_path), tmp_path / "trimmed.png")
    for corner in plot.CORNERS:
        assert figures[f"fc_{corner}_hz"] == pytest.approx(CUTOFFS[corner], rel=0.005)
        assert figures[f"code_{corner}"] == CODES[corner]
    assert (tmp_path / "trimmed.png").stat().st_size > 1000


def test_noise_reads_each_corner(tmp_path):
    figures = plot.noise(runs(tmp_path), tmp_path / "noise.png")
    for corner in plot.CORNERS:
        assert figures[f"vn_{corner}_uvrms"] == pytest.approx(DENSITIES[corner] * math.sqrt(99.5) * 1e6)
    assert (tmp_path / "noise.png").stat().st_size > 1000


def test_missing_corner_fails(tmp_path):
    runs(tmp_path)
    (tmp_path / "spec" / "noise" / "fast_hot" / "noise.dat").unlink()
    with pytest.raises(PostError, match="noise.dat"):
        plot.noise(tmp_path, tmp_path / "noise.png")
    assert plot.main(["noise", str(tmp_path), str(tmp_path / "noise.png")]) == 1


@pytest.mark.parametrize("text, message", [
    ("code = 6\ncode = 7\n", "2 times"),
    ("fc_hz = 99\n", "0 times"),
    ("code = six\n", "not a number"),
])
def test_garbled_log_fails(tmp_path, text, message):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(PostError, match=message):
        plot.printed_figure(path, "code")


def test_unknown_command_fails(tmp_path):
    assert plot.main(["thd", str(tmp_path), str(tmp_path / "x.png")]) == 2
