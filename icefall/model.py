import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from icefall import measure, post
from icefall.figures import add
from icefall.simulate import simulate, simulate_settled, simulate_stepped
from icefall.trim import corner_conditions, deck_body

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "icefall_step.va"
SURROUNDINGS = ROOT / "benches" / "surroundings.spice"
MODEL_NAME = "icefall_step_model"
MODEL_MODULE = "icefall_step"
OSDI_FILE = "icefall_step.osdi"
PARAMETER_FILE = "model_parameters.spice"
RESPONSE_FILE = "response.dat"
MODEL_RESPONSE_FILE = "model_response.dat"

NOMINAL_CODE = 8
STAGES = (
    "int1_stage1", "int1_stage2", "int1_stage3",
    "int2_stage1", "int2_stage2", "int2_stage3",
    "int3_stage1", "int3_stage2",
)
NODES = (1, 2, 3)
WIDTH_RATIO = 5.0  # the gm_cell's pairs, five units against one
BAND_HZ = (10.0, 1000.0)

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
GM_SWEEP = re.compile(r"^foreach picoamps .*$", re.M)
CODE_BITS = re.compile(r"^\.param\s+bit0=(\d)\s+bit1=(\d)\s+bit2=(\d)\s+bit3=(\d)\s*$", re.M)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.I)


class ModelError(post.PostError):
    pass


# READING BENCH OUTPUT

def read_figures(path):
    """Every "name = number" line of an ngspice log, as a dictionary."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: file missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            add(figures, name, text)
        except ValueError as error:
            raise ModelError(f"{path}:{number}: {name}, {error}") from None
    return figures


def _figure(figures, name, source):
    if name not in figures:
        raise ModelError(f"{source}: no figure {name}")
    return figures[name]


def _positive(figures, name, source):
    value = _figure(figures, name, source)
    if value <= 0:
        raise ModelError(f"{source}: {name} = {value} is not positive")
    return value


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ModelError(f"not a SPICE number: {text!r}")
    value, suffix = match.groups()
    return float(value) * (SCALE[suffix.lower()] if suffix else 1.0)


# SURROUNDINGS

def load_capacitance(text):
    """The testbench's load on each output, which must be the same on both."""
    loads = []
    for name, node in (("cload_p", "outp"), ("cload_n", "outn")):
        match = re.search(rf"^{name}\s+{node}\s+vss\s+(\S+)\s*$", text, flags=re.M | re.I)
        if not match:
            raise ModelError(f"the surroundings have no {name} from {node} to vss")
        loads.append(spice_number(match.group(1)))
    if loads[0] != loads[1]:
        raise ModelError(f"the loads differ: {loads[0]} and {loads[1]} F")
    return loads[0]


def at_code(body, code):
    """A deck on the surroundings with the code bits set, after the surroundings' own."""
    if int(code) != code or not 0 <= code <= 15:
        raise ModelError(f"code {code} is not a whole number from 0 to 15")
    include = ".include benches/surroundings.spice"
    if body.count(include) != 1:
        raise ModelError("the deck has no single include of the surroundings")
    bits = " ".join(f"bit{bit}={(int(code) >> bit) & 1}" for bit in range(4))
    return body.replace(include, f"{include}\n.param {bits}", 1)


def surroundings_code(text):
    match = CODE_BITS.search(text)
    if not match:
        raise ModelError("the surroundings set no code bits")
    return sum(int(bit) << index for index, bit in enumerate(match.groups()))


# PARAMETERS

def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + KELVIN) / CHARGE


def leg_currents(figures, source="integrator"):
    """Each stage's leg current in amperes, from the integrator bench."""
    return {stage: 1e-9 * _positive(figures, f"{stage}_na", source) for stage in STAGES}


def conductances(figures, source="integrator"):
    """Each node's output conductance per side in siemens, from the integrator bench."""
    return {node: 1e-9 * _positive(figures, f"conductance{node}_ns", source) for node in NODES}


def capacitances(figures, load, source="capacitance"):
    """Each node's own capacitance per side in farads, the testbench's load taken off node 1."""
    values = {node: 1e-12 * _positive(figures, f"node{node}_pf", source) for node in NODES}
    values[1] -= load
    if values[1] <= 0:
        raise ModelError(f"{source}: node 1 is no larger than its {load} F load")
    return values


def picoamp_label(current):
    return f"{current * 1e12:.1f}"


def gm_sweep(body, currents):
    """The gm_cell bench with its sweep at the given leg currents."""
    labels = sorted({picoamp_label(current) for current in currents}, key=float)
    if len(GM_SWEEP.findall(body)) != 1:
        raise ModelError("the gm_cell bench has no single foreach picoamps line")
    return GM_SWEEP.sub(f"foreach picoamps {' '.join(labels)}", body)


def slope_factor(gm_per_leg, tail_per_leg, temperature_c, ratio=WIDTH_RATIO):
    """n from gm = 4m / (1 + m)^2 * I_B / (n UT) with I_B the tail current."""
    if gm_per_leg <= 0:
        raise ModelError(f"gm per leg current {gm_per_leg} is not positive")
    if tail_per_leg <= 0:
        raise ModelError(f"tail per leg current {tail_per_leg} is not positive")
    return 4 * ratio / (1 + ratio) ** 2 * tail_per_leg / (thermal_voltage(temperature_c) * gm_per_leg)


def stage_parameters(figures, currents, temperature_c, source="gm_cell"):
    """Tail current and n of every stage, from the gm_cell bench at the stage's own leg current."""
    parameters = {}
    for stage in STAGES:
        label = picoamp_label(currents[stage])
        gm_per_leg = _positive(figures, f"gm_per_leg_current_{label}pa", source)
        tail_per_leg = _positive(figures, f"tail_per_leg_current_{label}pa", source)
        parameters[f"{stage}_tail"] = tail_per_leg * currents[stage]
        parameters[f"{stage}_n"] = slope_factor(gm_per_leg, tail_per_leg, temperature_c)
    return parameters


def model_card(parameters):
    lines = [f".model {MODEL_NAME} {MODEL_MODULE}"]
    lines += [f"+ {name}={value:.9g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


# COMPARISON

def error_db(freq_a, level_a, freq_b, level_b, f_low=BAND_HZ[0], f_high=BAND_HZ[1]):
    """Largest magnitude difference between two responses in dB, over f_low to f_high."""
    difference, _ = measure.largest_difference_db(freq_a, level_a, freq_b, level_b, f_low, f_high)
    return abs(difference)


def _response(path):
    freq, (level,) = post.read_wrdata(path)
    return freq, level


# RUN

def compile_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(folder / OSDI_FILE)],
                            capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / OSDI_FILE).is_file():
        raise ModelError(f"{folder / 'openvaf.log'}: openvaf failed")


def bank(run, header, code=None):
    """Leg currents and output conductances from the integrator bench, at the surroundings' code or at code."""
    body = deck_body("integrator.sp")
    if code is not None:
        body = at_code(body, code)
    run = simulate_stepped(run, "icefall-step integrator output conductance and stage currents", header, body)
    figures = read_figures(run / "run.log")
    return leg_currents(figures, run / "run.log"), conductances(figures, run / "run.log")


def gm_cell(run, header, currents, temperature):
    """The gm_cell bench at every leg current given, and a function from a stage's currents to its parameters."""
    simulate(run, "icefall-step gm_cell transconductance per leg current", header,
             gm_sweep(deck_body("gm_cell.sp"), currents))
    figures = read_figures(run / "run.log")
    return lambda stage_currents: stage_parameters(figures, stage_currents, temperature, run / "run.log")


def node_capacitances(run, header, surroundings):
    simulate_settled(run, "icefall-step node capacitance of the three integrators", header, deck_body("capacitance.sp"))
    return capacitances(read_figures(run / "run.log"), load_capacitance(surroundings), run / "run.log")


def model_parameters(stages, capacitance, conductance):
    parameters = {"ratio": WIDTH_RATIO, **stages}
    parameters.update({f"node{node}_capacitance": capacitance[node] for node in NODES})
    parameters.update({f"node{node}_conductance": conductance[node] for node in NODES})
    return parameters


def parameters_at_codes(folder, header, codes):
    """Model parameters at each code, each from the bias bank at that code.

    The integrator bench runs once a code and the gm_cell bench once at every leg current
    of every code. The node capacitance is that of the nominal code, because the bank
    moves only the stages' bias while the capacitors and gates make up the node.
    """
    folder = Path(folder)
    temperature, _ = corner_conditions(header)
    surroundings = SURROUNDINGS.read_text()
    banks = {code: bank(folder / f"integrator_code{code}", header, code) for code in codes}
    stage_currents = [current for currents, _ in banks.values() for current in currents.values()]
    stages = gm_cell(folder / "gm_cell", header, stage_currents, temperature)
    capacitance = node_capacitances(folder / "capacitance", header, surroundings)
    return {code: model_parameters(stages(currents), capacitance, conductance)
            for code, (currents, conductance) in banks.items()}


def run_model(run, header, parameters, title, body, osdi):
    """A model deck in its own folder, with the compiled model and the parameters beside it."""
    run.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(osdi, run / OSDI_FILE)
    (run / PARAMETER_FILE).write_text(model_card(parameters))
    simulate(run, title, header, body)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    code = surroundings_code(SURROUNDINGS.read_text())
    if code != NOMINAL_CODE:
        raise ModelError(f"the surroundings set code {code}, not the nominal {NOMINAL_CODE}")

    # PARAMETERS FROM BLOCK BENCHES
    parameters = parameters_at_codes(folder, header, [code])[code]

    # MODEL
    compiled = folder / "openvaf"
    compile_model(compiled)
    run = folder / "model"
    run_model(run, header, parameters, "icefall-step model response at the nominal code", deck_body("model.sp"),
              compiled / OSDI_FILE)
    model_freq, model_level = _response(run / MODEL_RESPONSE_FILE)

    # TRANSISTORS
    run = folder / "transistors"
    simulate_settled(run, "icefall-step response at the nominal code", header, deck_body("response.sp"))
    freq, level = _response(run / RESPONSE_FILE)

    model_cutoff = post._measured(folder / "model" / MODEL_RESPONSE_FILE, measure.cutoff_hz, model_freq, model_level)
    cutoff = post._measured(run / RESPONSE_FILE, measure.cutoff_hz, freq, level)
    difference = post._measured(folder, error_db, model_freq, model_level, freq, level)

    print(f"code = {code}")
    for stage in STAGES:
        print(f"{stage}_tail_na = {1e9 * parameters[f'{stage}_tail']:.6g}")
        print(f"{stage}_n = {parameters[f'{stage}_n']:.6g}")
    for node in NODES:
        print(f"node{node}_capacitance_pf = {1e12 * parameters[f'node{node}_capacitance']:.6g}")
        print(f"node{node}_conductance_ns = {1e9 * parameters[f'node{node}_conductance']:.6g}")
    print(f"fc_transistors_hz = {cutoff:.6g}")
    print(f"fc_untrimmed_hz = {model_cutoff:.6g}")
    print(f"fc_hz = {model_cutoff:.6g}")
    print(f"error_db = {difference:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (post.PostError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
