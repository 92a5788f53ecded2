import os
import re
import sys
from pathlib import Path

from icefall import post
from icefall.figures import add
from icefall.model import read_figures
from icefall.simulate import simulate_settled

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def deck_parts(name):
    """Title line and body of a bench deck."""
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise post.PostError(f"{path}: file missing")
    title, _, body = path.read_text().partition("\n")
    if re.search(r"^\s*optran\b", body, flags=re.M | re.I):
        raise post.PostError(f"{path}: the deck sets its own operating point method")
    return title, body


def run(name, folder, header):
    title, body = deck_parts(name)
    figures = simulate_settled(folder, title, header, body)
    for figure, value in read_figures(folder / "run.log").items():
        post._measured("run.log", add, figures, figure, str(value))
    if name in post.ENTRIES:
        for figure, value in post.ENTRIES[name](folder).items():
            post._measured(folder, add, figures, figure, str(value))
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m icefall.bench BENCH", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        figures = run(argv[0], folder, header)
    except KeyError as error:
        print(f"bench {argv[0]}: {error} is not set", file=sys.stderr)
        return 1
    except post.PostError as error:
        print(f"bench {argv[0]}: {error}", file=sys.stderr)
        return 1
    post.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
