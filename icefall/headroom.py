import re
import sys
from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path


@dataclass(frozen=True)
class Rule:
    group: str | None
    within: str
    names: tuple
    reason: str
    capacitor: bool = False


# DEVICE RULES
# The first rule that matches a device decides. A rule matches when an enclosing
# instance path fits `within` and an instance or subcircuit name below it fits
# one of `names`, and if `capacitor` is set, only when the device's drain and
# source are one net. A group of None leaves the device out of the bench.
RULES = (
    Rule(None, "xdut", ("*",),
         "a MOS capacitor has its drain on its source, so its Vds is zero by construction",
         capacitor=True),
    Rule(None, "xdut.xint3.xstage3", ("*",),
         "INT3's third stage is unbiased and its tails are off by design"),
    Rule(None, "xdut.xbias", ("*steer*", "*dump*"),
         "DAC steering switches run in triode or off on purpose"),
    Rule(None, "xdut.xbias", ("*inverter*",),
         "code inverters sit at the rails on purpose"),
    Rule(None, "xdut.xbias", ("xreference", "xmaster", "x*_unit*", "xint?_stage?", "xint?_cmfb"),
         "cascodes hold the bank's bottom devices at their input device's Vds, which the "
         "bias block bench reports"),
    Rule("cmfb_diode", "*.xcmfb", ("xcontrol", "xsense"),
         "the CMFB loop sets their current, so a low Vds shows as a common-mode offset"),
)
DEFAULT_GROUP = "margin"

# PROJECT AND BENCH
ROOT = Path(__file__).resolve().parent.parent
SOURCES = (
    "spice/gm_cell.spice",
    "spice/cmfb.spice",
    "spice/bias.spice",
    "spice/integrator.spice",
    "spice/icefall_step.spice",
)
TESTBENCH = "benches/testbench.spice"
TOP_INSTANCE = "xdut"
KIT_DEVICES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
KIT_DEVICE_PORTS = 4
PASSIVE_DEVICES = {"cap_cmim": 2}
TRANSIENT_STEP = "100u"
TRANSIENT_STOP = "20m"
TRANSIENT_STOP_S = 20e-3
GROUPS = ("margin", "cmfb_diode")
RESULTS = "headroom.txt"
INLINE_COMMENT = re.compile(r"\s[$;].*$")
GLOBAL_NETS = {"0", "gnd"}
END_RECORD = "end"
OUTPUTS = (
    ("int1", "outp", "outn"),
    ("int2", "xdut.v2p", "xdut.v2n"),
    ("int3", "xdut.v3p", "xdut.v3n"),
)


class NetlistError(Exception):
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


def read_library(root=ROOT, sources=SOURCES):
    library = {}
    for source in sources:
        path = Path(root) / source
        if not path.is_file():
            raise NetlistError(f"{path}: file missing")
        for name, subcircuit in parse_subcircuits(path.read_text(), source).items():
            if name in library:
                raise NetlistError(f"{subcircuit.where}: {name} already defined at {library[name].where}")
            library[name] = subcircuit
    return library


def top_instance(root=ROOT, testbench=TESTBENCH, name=TOP_INSTANCE):
    """The filter's instance line in the testbench."""
    path = Path(root) / testbench
    if not path.is_file():
        raise NetlistError(f"{path}: file missing")
    found = [
        parse_instance(where, line.lower().split())
        for where, line in logical_lines(path.read_text(), testbench)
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

    def visit(instance, scope, cells, nets):
        path = scope + (instance.name,)
        cells = cells + (instance.cell,)
        nodes = tuple(net(node, scope, nets) for node in instance.nodes)
        if instance.cell in KIT_DEVICES:
            if len(nodes) != KIT_DEVICE_PORTS:
                raise NetlistError(
                    f"{instance.where}: {instance.name} has {len(nodes)} nodes, "
                    f"{instance.cell} takes {KIT_DEVICE_PORTS}")
            devices.append(Device(path, cells, KIT_DEVICES[instance.cell], nodes[0], nodes[2]))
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
        for child in subcircuit.instances:
            visit(child, path, cells, ports)

    visit(top, (), (), {})
    return devices


# CLASSIFICATION

def rule_for(device):
    for rule in RULES:
        if rule.capacitor and device.drain != device.source:
            continue
        for depth in range(1, len(device.path)):
            if not fnmatchcase(".".join(device.path[:depth]), rule.within):
                continue
            below = device.path[depth:] + device.cells[depth:]
            if any(fnmatchcase(name, pattern) for name in below for pattern in rule.names):
                return rule
    return None


def group_of(device):
    rule = rule_for(device)
    return DEFAULT_GROUP if rule is None else rule.group


# DECK

def deck(devices):
    lines = [
        "icefall-step headroom of every device",
        "* Each device's Vds at the end of a transient of the filter at rest goes to",
        f"* {RESULTS}, one line a device, for the post script. The vector is dropped",
        "* after each line, so a device that ngspice cannot find leaves its value empty.",
        ".include benches/testbench.spice",
        "",
        "vvdd vdd vss {vdd}",
        "vdrive drive vss dc 0",
        "",
        ".control",
        "* The bias servos have a second, dead operating point at slow_cold, so the",
        "* operating point comes from a 20 ms transient from zero.",
        "optran 0 0 0 10u 20m 0",
        f"tran {TRANSIENT_STEP} {TRANSIENT_STOP}",
        "let last = length(time) - 1",
        "",
        "* COMMON MODE OFFSETS",
    ]
    for name, positive, negative in OUTPUTS:
        figure = f"cm_offset_{name}_mv"
        lines.append(f"let {figure} = 1e3 * ((v({positive})[last] + v({negative})[last]) / 2 - v(vcm)[last])")
        lines.append(f'echo "{figure} = $&{figure}"')
    lines += ["", "* DEVICES", f"echo -n > {RESULTS}"]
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
        "* The post script takes a missing end line or an early stop as a failed run.",
        "let stop = time[last]",
        f'echo "{END_RECORD} $&stop" >> {RESULTS}',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def devices_of_filter(root=ROOT):
    return expand(read_library(root), top_instance(root))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m icefall.headroom [PROJECT_ROOT]", file=sys.stderr)
        return 2
    root = Path(argv[0]) if argv else ROOT
    try:
        text = deck(devices_of_filter(root))
    except NetlistError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
