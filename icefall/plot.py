import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from icefall import measure, post  # noqa: E402


def response(folder, output):
    folder = Path(folder)
    freq, (level,) = post.read_wrdata(folder / "response.dat")
    figures = post.response(folder)
    fc = figures["fc_hz"]

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.semilogx(freq, level, color="tab:blue", label="transistors, typical, code 8")
    axes.axvline(fc, color="tab:gray", linestyle=":", linewidth=1)
    axes.axhline(measure.gain_at_hz(freq, level, freq[0]) - 3, color="tab:gray", linestyle=":", linewidth=1)

    # Slope fit points
    decades = np.linspace(2, 3, 5)
    points = np.interp(decades, np.log10(freq), level)
    axes.plot(10 ** decades, points, "o", color="tab:orange", markersize=4,
              label=f"slope {figures['slope_db_dec']:.1f} dB/dec, 100 Hz to 1 kHz")

    axes.set_xlim(freq[0], freq[-1])
    axes.set_ylim(-80, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title(f"icefall-step response, cutoff {fc:.1f} Hz")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] != "response":
        print("usage: python3 -m icefall.plot response RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    try:
        figures = response(argv[1], argv[2])
    except post.PostError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    post.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
