import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from icefall import measure, post

TARGET_HZ = 100.0
TRIM_TEMP = 27
TRIM_VDD = 1.2
BENCHES = Path(__file__).resolve().parent.parent / "benches"
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.I | re.M)


def deck_body(name):
    """A bench deck without its title line."""
    return (BENCHES / name).read_text().split("\n", 1)[1]


def header_at(header, temp, vdd):
    text = re.sub(r"^\.temp .*$", f".temp {temp}", header, flags=re.M)
    return re.sub(r"^\.param vdd=.*$", f".param vdd={vdd}", text, flags=re.M)


def simulate(folder, title, header, body):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = os.environ["SIGNOFF_NETLIST"]
    deck = f"{title}\n{header}\n.include {netlist}\n{body}"
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or ERROR.search(log):
        raise post.PostError(f"{folder / 'run.log'}: ngspice failed")


def with_code(body, code):
    bits = " ".join(f"bit{bit}={(code >> bit) & 1}" for bit in range(4))
    return body.replace(".include benches/testbench.spice", f".include benches/testbench.spice\n.param {bits}", 1)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()

    # CODE SEARCH AT 27 C AND 1.2 V
    search = folder / "search"
    simulate(search, "icefall-step trim search", header_at(header, TRIM_TEMP, TRIM_VDD), deck_body("tune.sp"))
    cutoffs = []
    for code in range(16):
        path = search / f"tune_{code}.dat"
        freq, (level,) = post.read_wrdata(path)
        cutoffs.append(post._measured(path, measure.cutoff_hz, freq, level))
    code = int(np.argmin(np.abs(np.array(cutoffs) - TARGET_HZ)))

    # RESPONSE AT THE CORNER
    corner = folder / "corner"
    simulate(corner, "icefall-step trimmed response", header, with_code(deck_body("response.sp"), code))
    figures = post.response(corner)

    print(f"code = {code}")
    print(f"fc_trim_search_hz = {cutoffs[code]:.6g}")
    print(f"fc_hz = {figures['fc_hz']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (post.PostError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
