import math
import os
import re
import sys
from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path

from icefall import post
from icefall.figures import number as finite_number
from icefall.simulate import simulate_settled


@dataclass(frozen=True)
class Rule:
    group: str | None
    cell: str
    reason: str
    within: str = "*"
    names: tuple = ()
    nets: tuple = ()
    kind: str | None = None
    capacitor: bool = False


# BANK
# Each input device of the bank, and the bottom devices that cascodes or the
# reference servo hold at its Vds
BANK_INPUTS = (
    ("xmaster", ("xint?_stage?", "xint?_cmfb")),
    ("xreference", ("x*_unit*",)),
)
BOTTOM_NAMES = tuple(name for input_name, followers in BANK_INPUTS for name in (input_name, *followers))

# DEVICE RULES
# The first rule that matches a device decides. A rule matches at an enclosing
# instance of subcircuit `cell` whose path fits `within`, if the device is of
# `kind`, if an instance or subcircuit name below that instance fits one of
# `names`, and if the drain or the source, as named inside that instance, fits
# one of `nets`. Inside a subcircuit a port keeps its port name and an inner net
# of a lower level reads with "_" for ".", as Magic names it in an extracted cell.
# So the integrator's rules hold for its schematic and for its extracted netlist,
# whose devices are numbered. Drain and source are both read because extraction
# may swap them. A group of None leaves the device out of the bench.
RULES = (
    Rule(None, "*", "a MOS capacitor or dummy has its drain on its source, so its Vds is zero "
         "by construction", capacitor=True),
    Rule(None, "integrator", "INT3's third stage is unbiased and its tails are off by design",
         within="xdut.xopen.xint3", nets=("xstage3_tail_*",)),
    Rule(None, "integrator", "the start-up path's sense device sits in triode at rest on purpose",
         kind="nmos", nets=("xcmfb_sense",)),
    Rule("cmfb_diode", "integrator", "the CMFB loop sets its current, so a low Vds shows as a "
         "common-mode offset", kind="nmos", nets=("control",)),
    Rule(None, "bias", "DAC steering switches run in triode or off on purpose",
         names=("*steer*", "*dump*")),
    Rule(None, "bias", "code inverters sit at the rails on purpose", names=("*inverter*",)),
    Rule(None, "bias", "the start-up devices are off at rest on purpose", names=("*kick*",)),
    Rule("servo", "bias", "the servos set their rails whatever the Vds of their own devices, so a low Vds "
         "there moves only the loop gain, which the stability bench measures",
         names=("*servo_*", "*_drive", "xaux", "xturn_aux")),
    Rule("bottom", "bias", "the bank's bottom devices work at their input device's Vds, and "
         "bottom_vds_mismatch_mv reports how closely", names=BOTTOM_NAMES),
)
DEFAULT_GROUP = "margin"
GROUPS = ("margin", "cmfb_diode", "bottom", "servo")

# PROJECT AND BENCH
ROOT = Path(__file__).resolve().parent.parent
TOP_LEVEL = "spice/icefall_step.spice"
TESTBENCH = "benches/testbench.spice"
TOP_INSTANCE = "xdut"
KIT_DEVICES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
KIT_DEVICE_PORTS = 4
PASSIVE_DEVICES = {"cap_cmim": 2}
TITLE = "icefall-step headroom of every device"
RESULTS = "headroom.txt"
INLINE_COMMENT = re.compile(r"\s[$;].*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)
GLOBAL_NETS = {"0", "gnd"}
END_RECORD = "end"
OFFSET_RECORD = "cm_offset"
OUTPUTS = (
    ("int1", "outp", "outn"),
    ("int2", "xdut.xopen.v2p", "xdut.xopen.v2n"),
    ("int3", "xdut.xopen.v3p", "xdut.xopen.v3n"),
)

# SATURATION BAR
BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19
ZERO_CELSIUS_K = 273.15
ALLOWANCE_V = 0.05


class NetlistError(Exception):
    pass


class ResultsError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    cell: str
    where: str


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    instances: list
    where: str


@dataclass(frozen=True)
class Device:
    path: tuple
    cells: tuple
    kind: str
    drain: str
    source: str
    local: tuple  # names of drain and source inside each enclosing instance, top first

    @property
    def name(self):
        return ".".join(self.path)


# PARSING

def logical_lines(text, source):
    """Lines with their continuations joined, comments and blank lines dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = INLINE_COMMENT.sub("", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation without a line to continue")
            where, previous = lines[-1]
            lines[-1] = (where, f"{previous} {line[1:].strip()}")
            continue
        lines.append((f"{source}:{number}", line))
    return lines


def parse_instance(where, tokens):
    positional = [token for token in tokens if "=" not in token]
    if len(positional) < 2:
        raise NetlistError(f"{where}: instance {tokens[0]} names no subcircuit")
    return Instance(positional[0], tuple(positional[1:-1]), positional[-1], where)


def parse_subcircuits(text, source):
    subcircuits = {}
    current = None
    for where, line in logical_lines(text, source):
        tokens = line.lower().split()
        head = tokens[0]
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current.name}")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            ports = tuple(token for token in tokens[2:] if "=" not in token)
            current = Subcircuit(tokens[1], ports, [], where)
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1] != current.name):
                raise NetlistError(f"{where}: {line!r} does not close {current.name}")
            if current.name in subcircuits:
                raise NetlistError(f"{where}: {current.name} defined twice")
            subcircuits[current.name] = current
            current = None
        elif current is None:
            raise NetlistError(f"{where}: unparsed line outside a subcircuit: {line!r}")
        elif head.startswith("x"):
            instance = parse_instance(where, tokens)
            if any(other.name == instance.name for other in current.instances):
                raise NetlistError(f"{where}: instance {instance.name} twice in {current.name}")
            current.instances.append(instance)
        elif head.startswith("c") and len(tokens) == 4 and "=" not in line:
            pass  # wire load
        else:
            raise NetlistError(f"{where}: unparsed line: {line!r}")
    if current is not None:
        raise NetlistError(f"{source}: {current.name} has no .ends")
    return subcircuits


def read_library(paths):
    library = {}
    for path in map(Path, paths):
        if not path.is_file():
            raise NetlistError(f"{path}: file missing")
        for name, subcircuit in parse_subcircuits(path.read_text(), str(path)).items():
            if name in library:
                raise NetlistError(f"{subcircuit.where}: {name} already defined at {library[name].where}")
            library[name] = subcircuit
    return library


def top_instance(testbench, name=TOP_INSTANCE):
    """The filter's instance line in the testbench."""
    path = Path(testbench)
    if not path.is_file():
        raise NetlistError(f"{path}: file missing")
    found = [
        parse_instance(where, line.lower().split())
        for where, line in logical_lines(path.read_text(), str(path))
        if line.lower().split()[0] == name
    ]
    if len(found) != 1:
        raise NetlistError(f"{path}: {len(found)} instances named {name}, expected one")
    return found[0]


# EXPANSION

def expand(library, top):
    devices = []

    def net(node, scope, nets):
        if node in GLOBAL_NETS:
            return node
        return nets.get(node, ".".join(scope + (node,)))

    def local_names(node, enclosing):
        path, ports = enclosing
        if node in ports:
            return ports[node]
        prefix = ".".join(path) + "."
        if node.startswith(prefix):
            return frozenset({node.removeprefix(prefix).replace(".", "_")})
        return frozenset({node})

    def visit(instance, scope, cells, nets, enclosing):
        path = scope + (instance.name,)
        cells = cells + (instance.cell,)
        nodes = tuple(net(node, scope, nets) for node in instance.nodes)
        if instance.cell in KIT_DEVICES:
            if len(nodes) != KIT_DEVICE_PORTS:
                raise NetlistError(
                    f"{instance.where}: {instance.name} has {len(nodes)} nodes, "
                    f"{instance.cell} takes {KIT_DEVICE_PORTS}")
            drain, source = nodes[0], nodes[2]
            local = tuple((local_names(drain, outer), local_names(source, outer)) for outer in enclosing)
            devices.append(Device(path, cells, KIT_DEVICES[instance.cell], drain, source, local))
            return
        if instance.cell in PASSIVE_DEVICES:
            if len(instance.nodes) != PASSIVE_DEVICES[instance.cell]:
                raise NetlistError(
                    f"{instance.where}: {instance.name} has {len(instance.nodes)} nodes, "
                    f"{instance.cell} takes {PASSIVE_DEVICES[instance.cell]}")
            return
        subcircuit = library.get(instance.cell)
        if subcircuit is None:
            raise NetlistError(f"{instance.where}: unknown subcircuit {instance.cell}")
        if len(instance.nodes) != len(subcircuit.ports):
            raise NetlistError(
                f"{instance.where}: {instance.name} has {len(instance.nodes)} nodes, "
                f"{subcircuit.name} has {len(subcircuit.ports)} ports")
        if instance.cell in cells[:-1]:
            raise NetlistError(f"{instance.where}: {instance.cell} instantiates itself")
        ports = dict(zip(subcircuit.ports, nodes))
        # One net may enter through several ports
        names = {}
        for port, node in ports.items():
            names[node] = names.get(node, frozenset()) | {port}
        for child in subcircuit.instances:
            visit(child, path, cells, ports, enclosing + ((path, names),))

    visit(top, (), (), {}, ())
    return devices


# CLASSIFICATION

def rule_for(device):
    for rule in RULES:
        if rule.capacitor and device.drain != device.source:
            continue
        if rule.kind is not None and device.kind != rule.kind:
            continue
        for depth in range(1, len(device.path)):
            if not fnmatchcase(device.cells[depth - 1], rule.cell):
                continue
            if not fnmatchcase(".".join(device.path[:depth]), rule.within):
                continue
            below = device.path[depth:] + device.cells[depth:]
            if rule.names and not any(fnmatchcase(name, pattern) for name in below for pattern in rule.names):
                continue
            drain, source = device.local[depth - 1]
            if rule.nets and not any(fnmatchcase(net, pattern) for net in drain | source for pattern in rule.nets):
                continue
            return rule
    return None


def group_of(device):
    rule = rule_for(device)
    return DEFAULT_GROUP if rule is None else rule.group


# DECK

def bench_lines(testbench, cells, root=ROOT):
    """The testbench's lines, without the includes of cells that the run's netlist brings."""
    lines = []
    for line in Path(testbench).read_text().splitlines():
        include = INCLUDE.match(line)
        if include:
            path = Path(root) / include.group(1)
            if not path.is_file():
                raise NetlistError(f"{testbench}: included {path} is missing")
            defined = {name.lower() for name in SUBCIRCUIT.findall(path.read_text())}
            if defined and defined <= set(cells):
                lines.append(f"* {include.group(1)} comes from the run's netlist")
                continue
        lines.append(line)
    return lines


def deck_body(devices, testbench):
    lines = [
        "* Each device's Vds at the filter's operating point at rest goes to",
        f"* {RESULTS}, one line a device. The vector is dropped after each line, so a",
        "* device that ngspice cannot find leaves its value empty.",
        *testbench,
        "",
        "vvdd vdd vss {vdd}",
        "vdrive drive vss dc 0",
        "",
        ".control",
        "op",
        f"echo -n > {RESULTS}",
        "",
        "* COMMON MODE OFFSETS",
    ]
    for name, positive, negative in OUTPUTS:
        lines.append(f"let offset = (v({positive}) + v({negative})) / 2 - v(vcm)")
        lines.append(f'echo "{OFFSET_RECORD} {name} $&offset" >> {RESULTS}')
        lines.append("unlet offset")
    lines += ["", "* DEVICES"]
    for device in devices:
        group = group_of(device)
        if group is None:
            continue
        lines.append(f"let vds = @n.{device.name}.n{device.cells[-1]}[vds]")
        lines.append(f'echo "{group} {device.name} $&vds" >> {RESULTS}')
        lines.append("unlet vds")
    lines += [
        "",
        "* END OF RECORD",
        "* A missing end line marks a failed run, and the supply a run at another corner.",
        "let supply = v(vdd)",
        f'echo "{END_RECORD} $&supply" >> {RESULTS}',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RESULTS

@dataclass
class Results:
    vds: dict      # group to device to Vds
    offsets: dict  # integrator to common-mode offset
    supply: float


def read_results(path, supply):
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: file missing")
    vds = {group: {} for group in GROUPS}
    offsets = {}
    recorded_supply = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if recorded_supply is not None:
            raise ResultsError(f"{path}:{number}: text after the end record")
        if len(fields) == 2 and fields[0] == END_RECORD:
            recorded_supply = _number(path, number, fields[1])
            continue
        if len(fields) != 3:
            raise ResultsError(f"{path}:{number}: {len(fields)} fields, expected group, device and vds")
        group, name, value = fields
        if group == OFFSET_RECORD:
            if name in offsets:
                raise ResultsError(f"{path}:{number}: offset of {name} recorded twice")
            offsets[name] = _number(path, number, value)
            continue
        if group not in vds:
            raise ResultsError(f"{path}:{number}: unknown group {group}")
        if any(name in devices for devices in vds.values()):
            raise ResultsError(f"{path}:{number}: {name} recorded twice")
        vds[group][name] = _number(path, number, value)

    # The end record is written last, so a run cut short leaves none.
    if recorded_supply is None:
        raise ResultsError(f"{path}: file empty or without its end record")
    if not math.isclose(recorded_supply, supply, rel_tol=1e-6):
        raise ResultsError(f"{path}: supply of {recorded_supply} V at the operating point, not {supply} V")
    for group, devices in vds.items():
        if not devices:
            raise ResultsError(f"{path}: no device in group {group}")
    missing = [name for name, _, _ in OUTPUTS if name not in offsets]
    if missing or len(offsets) != len(OUTPUTS):
        raise ResultsError(f"{path}: offsets of {sorted(offsets)}, expected {[name for name, _, _ in OUTPUTS]}")
    return Results(vds, offsets, recorded_supply)


def _number(path, line, text):
    try:
        return finite_number(text)
    except ValueError as error:
        raise ResultsError(f"{path}:{line}: {error}") from None


# FIGURES

def saturation_bar_v(celsius):
    kelvin = celsius + ZERO_CELSIUS_K
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise ResultsError(f"temperature out of range: {celsius} C")
    return 4 * BOLTZMANN * kelvin / ELEMENTARY_CHARGE + ALLOWANCE_V


def input_device(name):
    """The bank's input device whose Vds a bottom device copies, None for an input device."""
    scope, _, last = name.rpartition(".")
    for input_name, followers in BANK_INPUTS:
        if last == input_name:
            return None
        if any(fnmatchcase(last, pattern) for pattern in followers):
            return f"{scope}.{input_name}" if scope else input_name
    raise ResultsError(f"{name} is a bottom device without an input device")


def bottom_vds_mismatch_v(bottom):
    worst = None
    for name, vds in bottom.items():
        reference = input_device(name)
        if reference is None:
            continue
        if reference not in bottom:
            raise ResultsError(f"no Vds of {reference}, the input device of {name}")
        mismatch = abs(vds - bottom[reference])
        if worst is None or mismatch > worst:
            worst = mismatch
    if worst is None:
        raise ResultsError("no bottom device besides the input devices")
    return worst


def figures(results, celsius):
    """The figures, and the device of the smallest margin."""
    bar = saturation_bar_v(celsius)
    margin = results.vds["margin"]
    worst = min(margin, key=margin.get)
    values = {
        "margin_mv": 1e3 * (margin[worst] - bar),
        "cmfb_diode_margin_mv": 1e3 * (min(results.vds["cmfb_diode"].values()) - bar),
        "bottom_vds_mismatch_mv": 1e3 * bottom_vds_mismatch_v(results.vds["bottom"]),
        "servo_margin_mv": 1e3 * (min(results.vds["servo"].values()) - bar),
    }
    for name, _, _ in OUTPUTS:
        values[f"cm_offset_{name}_mv"] = 1e3 * results.offsets[name]
    return values, worst


# COMMAND

def setting(name):
    text = os.environ.get(name)
    if not text:
        raise ResultsError(f"{name} is not set")
    return text


def numeric_setting(name):
    text = setting(name)
    try:
        return float(text)
    except ValueError:
        raise ResultsError(f"{name} is not a number: {text!r}") from None


def run():
    folder = Path(setting("SIGNOFF_DIR"))
    header = Path(setting("SIGNOFF_HEADER")).read_text()
    netlist = Path(setting("SIGNOFF_NETLIST"))
    celsius = numeric_setting("SIGNOFF_TEMP")
    supply = numeric_setting("SIGNOFF_VDD")

    # DEVICES OF THIS RUN
    cells = read_library((netlist,))
    library = read_library((netlist, ROOT / TOP_LEVEL))
    devices = expand(library, top_instance(ROOT / TESTBENCH))
    grouped = {device.name: device for device in devices if group_of(device) is not None}

    # OPERATING POINT AT REST
    settling = simulate_settled(folder, TITLE, header, deck_body(devices, bench_lines(ROOT / TESTBENCH, cells)))
    results = read_results(folder / RESULTS, supply)
    recorded = {name for devices in results.vds.values() for name in devices}
    if recorded != set(grouped):
        unread = sorted(set(grouped) - recorded) + sorted(recorded - set(grouped))
        raise ResultsError(f"{folder / RESULTS}: records differ from the deck's devices: {', '.join(unread[:5])}")
    values, worst = figures(results, celsius)
    values.update(settling)
    device = grouped[worst]
    return values, f"{worst} from {device.drain} to {device.source}"


def main():
    try:
        values, worst = run()
    except (NetlistError, ResultsError, post.PostError, OSError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    print(f"worst_device: {worst}")
    post.print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
