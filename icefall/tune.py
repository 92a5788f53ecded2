import os
import shutil
import sys
from pathlib import Path

from icefall import post
from icefall.simulate import simulate_settled, worst_settling
from icefall.trim import deck_body, with_code


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()

    # Each code starts up on its own, since Newton's method from the nominal code's
    # point did not converge at every code at slow_cold.
    settling = []
    for code in range(post.TUNE_CODES):
        run = folder / f"code{code}"
        settling.append(simulate_settled(run, f"icefall-step response at code {code}", header,
                                         with_code(deck_body("response.sp"), code)))
        shutil.copyfile(run / "response.dat", folder / f"tune_{code}.dat")

    post.print_figures({**post.tune(folder), **worst_settling(settling)})


if __name__ == "__main__":
    try:
        main()
    except (post.PostError, KeyError, OSError) as error:
        print(f"tune: {error}", file=sys.stderr)
        sys.exit(1)
