import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SYMBOL = ROOT / "symbol" / "icefall_step.sym"
NETLIST = ROOT / "spice" / "icefall_step.spice"
CASES = ROOT / "tests" / "cases" / "symbol"

# xschem draws pins as boxes on layer 5 and netlists them in file order
PIN = re.compile(r"^B 5 (\S+ ){4}\{(?P<attributes>[^}]*)\}\s*$")
ATTRIBUTE = re.compile(r"(\w+)=(\S+)")


def symbol_pins(path):
    pins = []
    for line in Path(path).read_text().splitlines():
        if not line.startswith("B 5 "):
            continue
        match = PIN.match(line)
        assert match, f"{path}: unparsed pin line {line!r}"
        attributes = dict(ATTRIBUTE.findall(match.group("attributes")))
        assert "name" in attributes, f"{path}: pin without a name in {line!r}"
        assert attributes.get("dir") in ("in", "out", "inout"), f"{path}: pin {attributes['name']} has no direction"
        pins.append(attributes["name"])
    return pins


def subcircuit_ports(path, name):
    """Ports of .subckt name, with its continuation lines."""
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            ports = fields[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return [port for port in ports if "=" not in port]
    raise AssertionError(f"{path}: no .subckt {name}")


def mismatch(pins, ports):
    """What differs between a symbol's pins and a subcircuit's ports, in order."""
    if pins == ports:
        return None
    missing = [port for port in ports if port not in pins]
    extra = [pin for pin in pins if pin not in ports]
    if missing or extra:
        return f"missing {missing}, extra {extra}"
    first = next(index for index, (pin, port) in enumerate(zip(pins, ports)) if pin != port)
    return f"pin {first + 1} is {pins[first]}, port {first + 1} is {ports[first]}"


def test_symbol_pins_are_the_ports_in_order():
    ports = subcircuit_ports(NETLIST, "icefall_step")
    assert len(ports) == 12
    assert mismatch(symbol_pins(SYMBOL), ports) is None


def test_symbol_netlists_its_pins_by_name():
    text = SYMBOL.read_text()
    assert 'format="@name @pinlist @symname"' in text
    assert "type=primitive" in text


@pytest.mark.parametrize("case, expected", [
    ("swapped_outputs.sym", "pin 5 is outn, port 5 is outp"),
    ("missing_iref.sym", "missing ['iref'], extra []"),
])
def test_a_swapped_or_missing_pin_fails(case, expected):
    ports = subcircuit_ports(NETLIST, "icefall_step")
    assert mismatch(symbol_pins(CASES / case), ports) == expected


def test_ports_read_across_continuation_lines():
    ports = subcircuit_ports(NETLIST, "icefall_step_open")
    assert ports[:12] == subcircuit_ports(NETLIST, "icefall_step")
    assert ports[-1] == "master_sink_gate"
    with pytest.raises(AssertionError):
        subcircuit_ports(NETLIST, "nokit_filter")
