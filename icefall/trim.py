import os
import re
import sys
from pathlib import Path

import numpy as np

from icefall import measure, post
from icefall.simulate import simulate

TARGET_HZ = 100.0
TRIM_TEMP = 27
TRIM_VDD = 1.2
BENCHES = Path(__file__).resolve().parent.parent / "benches"


def deck_body(name):
    """A bench deck without its title line."""
    return (BENCHES / name).read_text().split("\n", 1)[1]


def header_at(header, temp, vdd):
    text = re.sub(r"^\.temp .*$", f".temp {temp}", header, flags=re.M)
    return re.sub(r"^\.param vdd=.*$", f".param vdd={vdd}", text, flags=re.M)


def corner_conditions(header):
    """Temperature and supply that the header sets for the corner."""
    temperature = re.search(r"^\.temp\s+(\S+)\s*$", header, flags=re.M)
    supply = re.search(r"^\.param vdd=(\S+)\s*$", header, flags=re.M)
    if temperature is None or supply is None:
        raise post.PostError("the header sets no .temp or no .param vdd")
    try:
        return float(temperature.group(1)), float(supply.group(1))
    except ValueError:
        raise post.PostError("the header's .temp or vdd is not a number") from None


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

    # DRIFT SPLIT
    # The corner's temperature alone, then the corner's supply alone. Where that is
    # the corner itself, as at typical, the corner's run stands.
    temperature, supply = corner_conditions(header)
    split = {}
    for name, (temp, vdd) in (("temperature", (temperature, TRIM_VDD)), ("supply", (TRIM_TEMP, supply))):
        if (temp, vdd) == (temperature, supply):
            split[name] = figures["fc_hz"]
            continue
        run = folder / name
        simulate(run, f"icefall-step trimmed response, {name} alone", header_at(header, temp, vdd),
                 with_code(deck_body("response.sp"), code))
        split[name] = post.response(run)["fc_hz"]

    print(f"code = {code}")
    print(f"fc_trim_search_hz = {cutoffs[code]:.6g}")
    print(f"fc_temperature_hz = {split['temperature']:.6g}")
    print(f"fc_supply_hz = {split['supply']:.6g}")
    print(f"fc_hz = {figures['fc_hz']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (post.PostError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
