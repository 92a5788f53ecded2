import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from icefall import measure, post  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}


def _gain_axes(axes, freq, title):
    axes.set_xlim(freq[0], freq[-1])
    axes.set_ylim(-80, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title(title)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left")


def _save(figure, output):
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def printed_figure(path, name):
    """A figure that a bench printed as "name = number" in its log."""
    path = Path(path)
    if not path.is_file():
        raise post.PostError(f"{path}: file missing")
    values = [line.split("=", 1)[1].strip() for line in path.read_text().splitlines()
              if line.split("=", 1)[0].strip() == name and "=" in line]
    if len(values) != 1:
        raise post.PostError(f"{path}: {name} printed {len(values)} times, expected once")
    try:
        return float(values[0])
    except ValueError:
        raise post.PostError(f"{path}: {name} = {values[0]!r} is not a number") from None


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

    _gain_axes(axes, freq, f"icefall-step response, cutoff {fc:.1f} Hz")
    _save(figure, output)
    return figures


def trimmed(runs, output):
    """Response of the trim bench at each corner, with the code that it chose."""
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    figures = {}
    for corner in CORNERS:
        folder = Path(runs) / "spec" / "trim" / corner
        code = printed_figure(folder / "command.log", "code")
        freq, (level,) = post.read_wrdata(folder / "corner" / "response.dat")
        fc = post.response(folder / "corner")["fc_hz"]
        figures[f"fc_{corner}_hz"] = fc
        figures[f"code_{corner}"] = code
        axes.semilogx(freq, level, color=COLOURS[corner], label=f"{corner}, code {code:.0f}, cutoff {fc:.1f} Hz")
    axes.axvspan(95, 105, color="tab:gray", alpha=0.2, linewidth=0)
    _gain_axes(axes, freq, "icefall-step response after trim, transistors")
    _save(figure, output)
    return figures


def noise(runs, output):
    """Input-referred noise density of the noise bench at each corner."""
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    figures = {}
    for corner in CORNERS:
        folder = Path(runs) / "spec" / "noise" / corner
        total = printed_figure(folder / "run.log", "vn_uvrms")
        freq, (density,) = post.read_wrdata(folder / "noise.dat")
        if np.any(density <= 0):
            raise post.PostError(f"{folder / 'noise.dat'}: density not positive")
        figures[f"vn_{corner}_uvrms"] = total
        axes.loglog(freq, 1e6 * density, color=COLOURS[corner],
                    label=f"{corner}, {total:.1f} uVrms from 0.5 to 100 Hz")
    axes.set_xlim(freq[0], freq[-1])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise density (uV/rtHz)")
    axes.set_title("icefall-step input-referred noise, .noise on transistors")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper right")
    _save(figure, output)
    return figures


COMMANDS = {"response": response, "trimmed": trimmed, "noise": noise}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] not in COMMANDS:
        print("usage: python3 -m icefall.plot response RUN_FOLDER OUTPUT.png\n"
              "       python3 -m icefall.plot {trimmed,noise} RUNS_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    try:
        figures = COMMANDS[argv[0]](argv[1], argv[2])
    except post.PostError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    post.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
