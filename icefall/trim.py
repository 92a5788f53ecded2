import math
import os
import re
import sys
from pathlib import Path

from icefall import post
from icefall.simulate import simulate_settled, worst_settling

# The code is chosen for 99.3 Hz at 27 C and 1.2 V, 0.7% under 100 Hz, because the
# trimmed cutoff drifts by about -0.7%, 0 and +2.8 to 3.0% from there to slow_cold,
# typical and fast_hot, and 0.7% is about their mean.
TARGET_HZ = 99.3
TRIM_TEMP = 27
TRIM_VDD = 1.2
CODE_BITS = 4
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


def successive_approximation(cutoff_at, target=TARGET_HZ, bits=CODE_BITS):
    """The code whose cutoff lies nearest target, and the cutoff of every code tried.

    Each bit from the top is kept where the cutoff with it stays at or under target, as a
    production trim would do it. The code found and the one above it are then compared,
    so cutoff_at runs at most bits + 1 times. The cutoffs tried must rise with the code.
    """
    cutoffs = {}

    def tried(code):
        if code not in cutoffs:
            cutoff = float(cutoff_at(code))
            if not math.isfinite(cutoff) or cutoff <= 0:
                raise post.PostError(f"code {code} gave the cutoff {cutoff}")
            cutoffs[code] = cutoff
        return cutoffs[code]

    code = 0
    for bit in reversed(range(bits)):
        if tried(code | 1 << bit) <= target:
            code |= 1 << bit
    candidates = [code] if code == (1 << bits) - 1 else [code, code + 1]
    nearest = min(candidates, key=lambda candidate: abs(tried(candidate) - target))

    ordered = [cutoffs[key] for key in sorted(cutoffs)]
    if any(higher <= lower for lower, higher in zip(ordered, ordered[1:])):
        raise post.PostError(f"the cutoff does not rise with the code: {cutoffs}")
    return nearest, cutoffs


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    settling = []

    # CODE SEARCH AT 27 C AND 1.2 V
    def search_cutoff(trial):
        run = folder / f"search_code{trial}"
        settling.append(simulate_settled(run, f"icefall-step trim search at code {trial}",
                                         header_at(header, TRIM_TEMP, TRIM_VDD),
                                         with_code(deck_body("response.sp"), trial)))
        return post.response(run)["fc_hz"]

    code, cutoffs = successive_approximation(search_cutoff)

    # RESPONSE AT THE CORNER
    corner = folder / "corner"
    settling.append(simulate_settled(corner, "icefall-step trimmed response", header,
                                     with_code(deck_body("response.sp"), code)))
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
        settling.append(simulate_settled(run, f"icefall-step trimmed response, {name} alone",
                                         header_at(header, temp, vdd), with_code(deck_body("response.sp"), code)))
        split[name] = post.response(run)["fc_hz"]

    print(f"code = {code}")
    print(f"search_runs = {len(cutoffs)}")
    print(f"fc_trim_search_hz = {cutoffs[code]:.6g}")
    print(f"fc_temperature_hz = {split['temperature']:.6g}")
    print(f"fc_supply_hz = {split['supply']:.6g}")
    print(f"fc_hz = {figures['fc_hz']:.6g}")
    post.print_figures(worst_settling(settling))


if __name__ == "__main__":
    try:
        main()
    except (post.PostError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
