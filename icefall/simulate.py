import os
import re
import subprocess
from pathlib import Path

import numpy as np

from icefall import post
from icefall.figures import number

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.I | re.M)

# OPERATING POINT
# The operating point comes from Newton's method, started from every node's voltage at
# the end of a 25 ms start-up from zero, ngspice's own transient operating point. So the
# DC solution found is the state the filter was starting into, and each run prints how
# far the start-up's end stood from it.
# The gate line's start stops ngspice with a too small timestep at one step and not at
# another on some dies (fast_hot sample 8 at 10 us with the 633-finger bank), so a
# start-up that stops so runs again at the next step before the run fails. A 20 us
# step takes half the time of a 10 us one.
SETTLE_STEPS = ("20u", "10u", "5u")
SETTLE_STOP_S = 25e-3
SETTLE_BOUND_MV = 5.0
SETTLE_FOLDER = "settle"
SETTLE_RESULTS = "settle.raw"
NEWTON_ONLY = "optran 1 0 0 10u 20m 0"
TRANSIENT_FALLBACK = re.compile(r"transient op started", re.I)
OUTPUT_NODES = ("outp", "outn", "v2p", "v2n", "v3p", "v3n")
BIAS_NODES = ("xbias.gate_line", "xbias.master_rail", "xbias.ref_rail")
MASTER_GATE, MASTER_RAIL = BIAS_NODES[0], BIAS_NODES[1]
# Nodes a voltage source drives, and the kit model's inner nodes, take no nodeset.
SOURCE_NODES = {"0", "vdd", "vss", "vcm", "drive", "code0", "code1", "code2", "code3",
                "reference_supply", "reference_enable", "source_p", "source_n"}


def run_ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or ERROR.search(log):
        raise post.PostError(f"{folder / 'run.log'}: ngspice failed")
    return log


def simulate(folder, title, header, body):
    """Run a deck of the run's corner header, netlist and body in folder, logging to run.log."""
    netlist = os.environ["SIGNOFF_NETLIST"]
    return run_ngspice(Path(folder), f"{title}\n{header}\n.include {netlist}\n{body}")


# DECK PARTS

def split_control(body):
    """The circuit lines of a deck body and its control lines, without .control and .endc."""
    lines = body.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise post.PostError("the deck has no single .control section")
    circuit = [line for line in lines[:starts[0]] + lines[ends[0] + 1:] if line.strip().lower() != ".end"]
    return "\n".join(circuit), lines[starts[0] + 1:ends[0]]


def without_header_parameters(body, header):
    """The body without its own .param line for a parameter that the run's header sets."""
    parameter = re.compile(r"^\s*\.param\s+([a-z_][a-z0-9_]*)\s*=", re.I | re.M)
    set_by_header = {name.lower() for name in parameter.findall(header)}
    lines = []
    for line in body.splitlines():
        match = parameter.match(line)
        if match and match.group(1).lower() in set_by_header:
            if len(re.findall(r"=", line)) != 1:
                raise post.PostError(f"a .param line of the deck sets more than {match.group(1)}: {line!r}")
            continue
        lines.append(line)
    return "\n".join(lines)


def settle_deck(circuit, step=SETTLE_STEPS[0], results=SETTLE_RESULTS, stop_s=SETTLE_STOP_S):
    # ngspice's own transient operating point, which holds the end of the start-up as
    # its operating point. A plain transient from zero with uic stopped on a too small
    # timestep in its first nanoseconds on one die at fast_hot.
    return "\n".join([
        circuit,
        ".control",
        f"optran 0 0 0 {step} {stop_s * 1e3:g}m 0",
        "op",
        "set filetype=binary",
        f"write {results}",
        ".endc",
        ".end",
        "",
    ])


def read_raw_end(path):
    """Every vector's value at the last point of an ngspice binary raw file."""
    path = Path(path)
    if not path.is_file():
        raise post.PostError(f"{path}: file missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise post.PostError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        first = header.index("Variables:") + 1
    except (StopIteration, ValueError):
        raise post.PostError(f"{path}: header without its counts") from None
    if any(line.startswith("Flags:") and "complex" in line for line in header):
        raise post.PostError(f"{path}: complex data, expected an operating point")
    names = [line.split()[1] for line in header[first:first + count]]
    values = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if count < 2 or points < 1 or values.size != count * points:
        raise post.PostError(f"{path}: {values.size} values for {count} vectors and {points} points")
    end = values.reshape(points, count)[-1]
    if not np.all(np.isfinite(end)):
        raise post.PostError(f"{path}: non-finite values")
    return dict(zip(names, end.tolist()))


def node_name(vector):
    match = re.fullmatch(r"v\((.+)\)", vector)
    return match.group(1) if match else None


def nodesets(voltages):
    entries = []
    for vector, value in voltages.items():
        node = node_name(vector)
        if node is None or "#" in node or node in SOURCE_NODES:
            continue
        entries.append(f"v({node})={value:.9g}")
    if not entries:
        raise post.PostError("the settling transient gave no node voltage")
    return ".nodeset " + "\n+ ".join(entries)


def watched_nodes(voltages):
    """Both sides of every integrator output and the bias lines, by the end of their names."""
    nodes = [node_name(vector) for vector in voltages]
    found = {}
    for wanted in OUTPUT_NODES + BIAS_NODES:
        matches = [node for node in nodes if node and (node == wanted or node.endswith("." + wanted))]
        if len(matches) != 1:
            raise post.PostError(f"{len(matches)} nodes named {wanted}, expected one")
        found[wanted] = matches[0]
    return found


def probe_lines(nodes):
    lines = ["op"]
    for wanted, node in nodes.items():
        lines.append(f"let probe = v({node})")
        lines.append(f'echo "settled {wanted} $&probe"')
    # The deck's own vectors go back into the constants' plot, where they were before.
    lines += ["unlet probe", "setplot const"]
    return lines


def read_probes(log, nodes):
    values = {}
    for wanted in nodes:
        found = re.findall(rf"^settled {re.escape(wanted)} (\S+)\s*$", log, flags=re.M)
        if len(found) != 1:
            raise post.PostError(f"the operating point of {wanted} was printed {len(found)} times")
        values[wanted] = post._measured("run.log", number, found[0])
    return values


def settle_figures(transient, settled):
    """Largest distance in mV between the transient's end and the DC solution."""
    def distance(names):
        return 1e3 * max(abs(transient[name] - settled[name]) for name in names)

    master = (transient[MASTER_GATE] - transient[MASTER_RAIL]) - (settled[MASTER_GATE] - settled[MASTER_RAIL])
    return {
        "settle_outputs_mv": distance(OUTPUT_NODES),
        "settle_bias_mv": distance(BIAS_NODES),
        "settle_master_vgs_mv": 1e3 * abs(master),
    }


def at_each_step(run_at, steps=SETTLE_STEPS):
    """run_at(run_suffix, step) at the first step, and again at the next where ngspice stops
    on a too small timestep. run_at raises PostError and leaves run.log in its folder."""
    failures = []
    for index, step in enumerate(steps):
        suffix = "" if index == 0 else f"_step{step}"
        try:
            return run_at(suffix, step)
        except StoppedOnTimestep as error:
            failures.append(str(error))
    raise post.PostError("the start-up failed at every step: " + "; ".join(failures))


class StoppedOnTimestep(post.PostError):
    pass


def stopped_on_timestep(run, error):
    """error again, marked where the run's log shows a too small timestep."""
    log = Path(run) / "run.log"
    if log.is_file() and re.search(r"timestep too small", log.read_text(), re.I):
        return StoppedOnTimestep(str(error))
    return error


def settle(folder, circuit):
    """Every node's voltage at the end of the start-up, from the first step that runs through."""
    def run_at(suffix, step):
        run = folder / f"{SETTLE_FOLDER}{suffix}"
        try:
            run_ngspice(run, settle_deck(circuit, step))
        except post.PostError as error:
            raise stopped_on_timestep(run, error) from None
        return read_raw_end(run / SETTLE_RESULTS)

    return at_each_step(run_at)


def simulate_settled(folder, title, header, body, bound_mv=SETTLE_BOUND_MV):
    """Run a deck body on a DC operating point found from its settled start-up.

    Returns the settling figures. Fails where Newton's method did not converge, or where
    the start-up had not come within bound_mv of the DC solution.
    """
    folder = Path(folder)
    netlist = os.environ["SIGNOFF_NETLIST"]
    circuit, control = split_control(without_header_parameters(body, header))
    start = f"{title}\n{header}\n.include {netlist}\n{circuit}"

    transient = settle(folder, start)
    nodes = watched_nodes(transient)
    ends = {wanted: transient[f"v({node})"] for wanted, node in nodes.items()}

    deck = "\n".join([start, nodesets(transient), ".control", NEWTON_ONLY, *probe_lines(nodes),
                      *control, ".endc", ".end", ""])
    log = run_ngspice(folder, deck)
    if TRANSIENT_FALLBACK.search(log):
        raise post.PostError(f"{folder / 'run.log'}: Newton's method did not converge, and ngspice fell "
                             "back to a transient operating point")
    figures = settle_figures(ends, read_probes(log, nodes))
    worst = max(figures.values())
    if worst > bound_mv:
        raise post.PostError(f"{folder}: the start-up stood {worst:.3g} mV from the DC operating point "
                             f"after {SETTLE_STOP_S * 1e3:g} ms, over the bound of {bound_mv:g} mV")
    return figures


def worst_settling(runs):
    """Each settling figure's largest value over several runs."""
    if not runs:
        raise post.PostError("no run to take the settling figures from")
    return {name: max(run[name] for run in runs) for name in runs[0]}


def simulate_stepped(folder, title, header, body):
    """A plain deck whose own transient operating point is run again at the next step
    where ngspice stops on a too small timestep. Returns the folder of the run."""
    folder = Path(folder)
    starts = re.findall(r"^optran 0 0 0 (\S+) ", body, flags=re.M)
    if len(starts) != 1:
        raise post.PostError("the deck has no single 'optran 0 0 0 STEP ...' line")
    own = starts[0]

    def run_at(suffix, step):
        run = folder.with_name(folder.name + suffix)
        deck = body.replace(f"optran 0 0 0 {own} ", f"optran 0 0 0 {step} ")
        try:
            simulate(run, title, header, deck)
        except post.PostError as error:
            raise stopped_on_timestep(run, error) from None
        return run

    return at_each_step(run_at, (own, *(step for step in SETTLE_STEPS if step != own)))
