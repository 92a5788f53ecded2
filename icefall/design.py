import math
import sys
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq, least_squares

from icefall.measure import slope_db_per_decade

# FILTER
ALPHA = 0.5
REFERENCE_HZ = 100.0
CENTRE_HZ = 108.0
FIT_OMEGA_MAX = 1.5
FIT_POINTS = 301
PUBLISHED_COEFFICIENTS = (0.979, 0.726, 0.820)

# NODE CAPACITANCE PER SIDE
# From the capacitance bench at typical on the extracted integrator, the 1 pF load
# on node 1 included
NODE_CAPACITANCE = (23.71e-12, 21.21e-12, 21.05e-12)

# BIAS BANK
# gm per leg current from the gm_cell bench at typical, at each of its leg currents.
# It falls by 9% from 0.18 to 2.6 nA as the 56 um pairs leave weak inversion, and a
# single figure left INT1 slow against the rest, which steepened the slope.
GM_PER_LEG_CURRENT = ((180e-12, 17.553), (1e-9, 17.021), (2.6e-9, 16.049))  # A, S/A
LOAD_RATIO = 4
MASTER_CURRENT = 2e-9
MIN_MASTER_FINGERS = 43
MAX_MASTER_FINGERS = 100
V3_SCALE_RANGE = (2.0, 2.5)  # a V3 scale of 3.43 raised the THD at 60 mV from 0.43 to 0.78%
V3_SCALE_STEP = 0.001
LEG_TOLERANCE = 0.013
VDD = 1.2

STAGES = (
    ("int1_stage1", 1, "V2"),
    ("int1_stage2", 1, "Vin"),
    ("int1_stage3", 1, "-Vout"),
    ("int2_stage1", 2, "V3 scaled"),
    ("int2_stage2", 2, "Vin"),
    ("int2_stage3", 2, "-Vout"),
    ("int3_stage1", 3, "Vin"),
    ("int3_stage2", 3, "-Vout"),
)
CMFB_LEGS = ("int1_cmfb", "int2_cmfb", "int3_cmfb")


@dataclass
class Leg:
    name: str
    source: str
    gm: float
    ideal_current: float
    fingers: int
    current: float
    error: float


@dataclass
class Design:
    alpha: float
    cfe: tuple
    coefficients: tuple
    denominator: tuple
    normalised_time_constants: tuple
    time_constants: tuple
    gains: tuple
    ideal_slope_db_dec: float
    centre_hz: float
    circuit_time_constants: tuple
    node_capacitance: tuple
    integrator_gm: tuple
    v3_scale: float
    master_fingers: int
    legs: list = field(default_factory=list)
    worst_leg_error: float = 0.0
    realised_cutoff_hz: float = 0.0
    rounded_cutoff_hz: float = 0.0
    bank_current: float = 0.0
    tail_current: float = 0.0
    tail_power: float = 0.0

    def leg(self, name):
        for leg in self.legs:
            if leg.name == name:
                return leg
        raise KeyError(name)


# CFE OF s^alpha (equation 4)

def cfe_coefficients(alpha=ALPHA):
    m0 = alpha ** 2 + 3 * alpha + 2
    m1 = 8 - 2 * alpha ** 2
    m2 = alpha ** 2 - 3 * alpha + 2
    return m0, m1, m2


def denominator_coefficients(coefficients, alpha=ALPHA):
    c1, c2, c3 = coefficients
    m0, m1, m2 = cfe_coefficients(alpha)
    k0 = (m1 + m0 * c2 + m2 * c3) / m0
    k1 = (m1 * (c2 + c3) + m2) / m0
    k2 = (m0 * c3 + m2 * c2) / m0
    return k0, k1, k2


# INTEGER-ORDER FUNCTION (equations 5 and 6)

def cfe_response(coefficients, omega, alpha=ALPHA):
    # With the k of equation 6 the whole cubic carries m0, not s^3 alone as printed
    c1 = coefficients[0]
    m0, m1, m2 = cfe_coefficients(alpha)
    k0, k1, k2 = denominator_coefficients(coefficients, alpha)
    s = 1j * np.asarray(omega, dtype=float)
    return c1 * (m2 * s ** 2 + m1 * s + m0) / (m0 * (s ** 3 + k0 * s ** 2 + k1 * s + k2))


def fractional_response(coefficients, omega, alpha=ALPHA):
    c1, c2, c3 = coefficients
    s = 1j * np.asarray(omega, dtype=float)
    return c1 / (s ** alpha * (s + c2) + c3)


def fit_coefficients(alpha=ALPHA, omega_max=FIT_OMEGA_MAX, points=FIT_POINTS):
    omega = np.linspace(0.0, omega_max, points)
    butterworth = 1.0 / np.sqrt(1.0 + omega ** 2)

    def residual(coefficients):
        return np.abs(cfe_response(coefficients, omega, alpha)) - butterworth

    result = least_squares(residual, PUBLISHED_COEFFICIENTS, x_scale=1.0, xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise RuntimeError(f"coefficient fit failed: {result.message}")
    return tuple(float(value) for value in result.x)


# IFLF GAINS AND TIME CONSTANTS (equation 9)

def iflf_parameters(coefficients, alpha=ALPHA):
    c1 = coefficients[0]
    m0, m1, m2 = cfe_coefficients(alpha)
    k0, k1, k2 = denominator_coefficients(coefficients, alpha)
    time_constants = (1.0 / k0, k0 / k1, k1 / k2)
    gains = (c1 / k2, c1 * m1 / (k1 * m0), c1 * m2 / (k0 * m0))
    return time_constants, gains


def iflf_response(time_constants, gains, omega):
    t1, t2, t3 = time_constants
    g0, g1, g2 = gains
    s = 1j * np.asarray(omega, dtype=float)
    numerator = g2 / t1 * s ** 2 + g1 / (t1 * t2) * s + g0 / (t1 * t2 * t3)
    denominator = s ** 3 + s ** 2 / t1 + s / (t1 * t2) + 1.0 / (t1 * t2 * t3)
    return numerator / denominator


# CIRCUIT RESPONSE

def circuit_response(stage_gm, node_capacitance, freq_hz):
    """V1/Vin of the three integrators, from each stage's gm and each node's capacitance."""
    g11, g12, g13 = stage_gm["int1_stage1"], stage_gm["int1_stage2"], stage_gm["int1_stage3"]
    g21, g22, g23 = stage_gm["int2_stage1"], stage_gm["int2_stage2"], stage_gm["int2_stage3"]
    g31, g32 = stage_gm["int3_stage1"], stage_gm["int3_stage2"]
    s = 2j * math.pi * np.asarray(freq_hz, dtype=float)
    a, b, c = (capacitance * s for capacitance in node_capacitance)
    numerator = g11 * g21 * g31 + g11 * g22 * c + g12 * b * c
    denominator = (a + g13) * b * c + g11 * g21 * g32 + g11 * g23 * c
    return numerator / denominator


def response_cutoff_hz(response, drop_db=3.0, f_min=1e-3, f_max=1e6):
    """First frequency where |response| falls drop_db below its low-frequency value."""
    reference = 20 * math.log10(abs(response(f_min)))

    def below(f):
        return 20 * math.log10(abs(response(f))) - reference + drop_db

    grid = np.logspace(math.log10(f_min), math.log10(f_max), 2001)
    levels = np.array([below(f) for f in grid])
    crossing = np.nonzero(levels <= 0)[0]
    if crossing.size == 0 or crossing[0] == 0:
        raise ValueError(f"response never falls {drop_db} dB between {f_min} and {f_max} Hz")
    index = crossing[0]
    return brentq(below, grid[index - 1], grid[index], xtol=1e-12 * grid[index])


# STAGE TRANSCONDUCTANCE

def stage_transconductance(integrator_gm, gains, v3_scale):
    gm1, gm2, gm3 = integrator_gm
    g0, g1, g2 = gains
    return {
        "int1_stage1": gm1,
        "int1_stage2": g2 * gm1,
        "int1_stage3": gm1,
        "int2_stage1": gm2 / v3_scale,
        "int2_stage2": g1 * gm2,
        "int2_stage3": gm2,
        "int3_stage1": v3_scale * g0 * gm3,
        "int3_stage2": v3_scale * gm3,
    }


def gm_per_leg(current, table=GM_PER_LEG_CURRENT):
    """gm per leg current at each current, by a straight line in log current through the
    table's points, held flat beyond its ends. A plain number stands for a flat table."""
    if np.isscalar(table):
        return table * np.ones_like(np.asarray(current, dtype=float))
    currents, ratios = zip(*table)
    return np.interp(np.log(np.asarray(current, dtype=float)), np.log(currents), ratios)


def leg_current(gm, table=GM_PER_LEG_CURRENT, rounds=8):
    """The leg current that gives gm, since gm per leg current moves with the current."""
    gm = np.asarray(gm, dtype=float)
    current = gm / gm_per_leg(1e-9, table)
    for _ in range(rounds):
        current = gm / gm_per_leg(current, table)
    return current


def ideal_leg_currents(stage_gm, gm_per_leg_current=GM_PER_LEG_CURRENT):
    currents = {name: float(leg_current(stage_gm[name], gm_per_leg_current)) for name, _, _ in STAGES}
    for integrator, name in enumerate(CMFB_LEGS, start=1):
        total = sum(currents[stage] for stage, owner, _ in STAGES if owner == integrator)
        currents[name] = total / LOAD_RATIO
    return currents


# BANK SEARCH

def _leg_matrix(integrator_gm, gains, scales, gm_per_leg_current):
    gm1, gm2, gm3 = integrator_gm
    g0, g1, g2 = gains
    scales = np.asarray(scales)
    ones = np.ones_like(scales)
    stages = np.stack([
        gm1 * ones, g2 * gm1 * ones, gm1 * ones,
        gm2 / scales, g1 * gm2 * ones, gm2 * ones,
        scales * g0 * gm3, scales * gm3,
    ], axis=1)
    stages = leg_current(stages, gm_per_leg_current)
    cmfb = np.stack([
        stages[:, 0:3].sum(axis=1), stages[:, 3:6].sum(axis=1), stages[:, 6:8].sum(axis=1),
    ], axis=1) / LOAD_RATIO
    return np.concatenate([stages, cmfb], axis=1)


def cutoff_sensitivity(stage_gm, node_capacitance, step=1e-3):
    """Relative cutoff change per relative change of each stage's gm."""
    def cutoff(gm):
        return response_cutoff_hz(lambda f: circuit_response(gm, node_capacitance, f))

    sensitivity = []
    for name, _, _ in STAGES:
        up, down = dict(stage_gm), dict(stage_gm)
        up[name] *= 1 + step
        down[name] *= 1 - step
        sensitivity.append(math.log(cutoff(up) / cutoff(down)) / math.log((1 + step) / (1 - step)))
    return np.array(sensitivity)


def leg_tolerances(sensitivity):
    """Each leg's ratio tolerance: LEG_TOLERANCE on the stage that moves the cutoff most,
    wider in proportion on the others, and LEG_TOLERANCE on the CMFB legs."""
    sensitivity = np.abs(np.asarray(sensitivity, dtype=float))
    stages = LEG_TOLERANCE * np.maximum(1.0, sensitivity.max() / sensitivity)
    return np.concatenate([stages, np.full(len(CMFB_LEGS), LEG_TOLERANCE)])


def search_bank(integrator_gm, gains, sensitivity, gm_per_leg_current=GM_PER_LEG_CURRENT,
                master_fingers=range(MIN_MASTER_FINGERS, MAX_MASTER_FINGERS + 1),
                scale_range=V3_SCALE_RANGE, scale_step=V3_SCALE_STEP, objective="cutoff"):
    """Master finger count and V3 scale for the bank.

    objective "leg_error" takes the smallest worst leg ratio error against each leg's
    tolerance. objective "cutoff" takes, among the sets with every leg within its tolerance,
    the one whose rounding moves the cutoff least, because the cutoff moves by up to 2.4% for
    1% on one leg and the errors add.
    """
    if objective not in ("cutoff", "leg_error"):
        raise ValueError(f"unknown objective {objective!r}")
    count = int(round((scale_range[1] - scale_range[0]) / scale_step)) + 1
    scales = np.linspace(scale_range[0], scale_range[1], count)
    currents = _leg_matrix(integrator_gm, gains, scales, gm_per_leg_current)
    tolerance = leg_tolerances(sensitivity)
    candidates = []
    for fingers in master_fingers:
        ideal = currents / MASTER_CURRENT * fingers
        rounded = np.maximum(1.0, np.round(ideal))
        errors = rounded / ideal - 1.0
        worst = np.max(np.abs(errors) / tolerance * LEG_TOLERANCE, axis=1)
        shift = np.abs(np.log1p(errors[:, :len(STAGES)]) @ sensitivity)
        for index in range(count):
            candidates.append((float(worst[index]), float(shift[index]), fingers, float(scales[index]),
                               tuple(rounded[index].astype(int))))
    if not candidates:
        raise ValueError("no master finger count to search")

    # Fall back to the smallest leg error when no set meets the tolerance
    within = [candidate for candidate in candidates if candidate[0] <= LEG_TOLERANCE]
    if objective == "leg_error" or not within:
        best = min(candidates, key=lambda candidate: candidate[0])
        return best[2], best[3]

    # The scale stays the one at which the counts move the cutoff least. Taking the scale
    # of the smallest leg error for the same counts instead put the rounded cutoff 1% off
    # once gm per leg current followed the leg current.
    chosen = min(within, key=lambda candidate: candidate[1])
    return chosen[2], chosen[3]


# DESIGN

def design(f_c=CENTRE_HZ, node_capacitance=NODE_CAPACITANCE, gm_per_leg_current=GM_PER_LEG_CURRENT,
           alpha=ALPHA, master_fingers=None, v3_scale=None, objective="cutoff"):
    coefficients = fit_coefficients(alpha)
    normalised_time_constants, gains = iflf_parameters(coefficients, alpha)
    radians = 2 * math.pi * REFERENCE_HZ
    time_constants = tuple(t / radians for t in normalised_time_constants)

    # Ideal order-1.5 slope at 100 Hz
    slope_freq = np.logspace(math.log10(REFERENCE_HZ), math.log10(10 * REFERENCE_HZ), 5)
    ideal = fractional_response(coefficients, slope_freq / REFERENCE_HZ, alpha)
    ideal_slope = slope_db_per_decade(slope_freq, 20 * np.log10(np.abs(ideal)))

    # Time constants for the realised cutoff at f_c
    normalised_cutoff = response_cutoff_hz(
        lambda omega: iflf_response(normalised_time_constants, gains, omega))
    circuit_time_constants = tuple(t * normalised_cutoff / (2 * math.pi * f_c)
                                   for t in normalised_time_constants)
    integrator_gm = tuple(c / t for c, t in zip(node_capacitance, circuit_time_constants))

    if master_fingers is None or v3_scale is None:
        sensitivity = cutoff_sensitivity(stage_transconductance(integrator_gm, gains, 1.0), node_capacitance)
        master_fingers, v3_scale = search_bank(integrator_gm, gains, sensitivity, gm_per_leg_current,
                                               objective=objective)

    stage_gm = stage_transconductance(integrator_gm, gains, v3_scale)
    ideal_currents = ideal_leg_currents(stage_gm, gm_per_leg_current)
    sources = {name: source for name, _, source in STAGES}
    legs = []
    for name, current in ideal_currents.items():
        fingers = max(1, int(round(current / MASTER_CURRENT * master_fingers)))
        actual = MASTER_CURRENT * fingers / master_fingers
        legs.append(Leg(name=name, source=sources.get(name, "CMFB"), gm=stage_gm.get(name, float("nan")),
                        ideal_current=current, fingers=fingers, current=actual,
                        error=actual / current - 1.0))

    # Realised cutoff, ideal and with rounded finger counts
    realised = response_cutoff_hz(lambda f: circuit_response(stage_gm, node_capacitance, f))
    rounded_gm = {leg.name: leg.current * float(gm_per_leg(leg.current, gm_per_leg_current))
                  for leg in legs if leg.name in stage_gm}
    rounded = response_cutoff_hz(lambda f: circuit_response(rounded_gm, node_capacitance, f))

    stage_current = sum(leg.current for leg in legs if leg.name in stage_gm)
    result = Design(
        alpha=alpha,
        cfe=cfe_coefficients(alpha),
        coefficients=coefficients,
        denominator=denominator_coefficients(coefficients, alpha),
        normalised_time_constants=normalised_time_constants,
        time_constants=time_constants,
        gains=gains,
        ideal_slope_db_dec=ideal_slope,
        centre_hz=f_c,
        circuit_time_constants=circuit_time_constants,
        node_capacitance=tuple(node_capacitance),
        integrator_gm=integrator_gm,
        v3_scale=v3_scale,
        master_fingers=master_fingers,
        legs=legs,
        worst_leg_error=max(abs(leg.error) for leg in legs),
        realised_cutoff_hz=realised,
        rounded_cutoff_hz=rounded,
        bank_current=sum(leg.current for leg in legs),
        tail_current=2 * stage_current,
        tail_power=VDD * 2 * stage_current,
    )
    return result


# REPORT

def report(result):
    c1, c2, c3 = result.coefficients
    m0, m1, m2 = result.cfe
    k0, k1, k2 = result.denominator
    t1, t2, t3 = result.time_constants
    g0, g1, g2 = result.gains
    lines = [
        f"alpha = {result.alpha}",
        f"m0 m1 m2 = {m0:.4f} {m1:.4f} {m2:.4f}",
        f"c1 c2 c3 = {c1:.4f} {c2:.4f} {c3:.4f}",
        f"k0 k1 k2 = {k0:.4f} {k1:.4f} {k2:.4f}",
        f"T1 T2 T3 at {REFERENCE_HZ:.0f} Hz = {t1:.3e} {t2:.3e} {t3:.3e} s",
        f"G0 G1 G2 = {g0:.4f} {g1:.4f} {g2:.4f}",
        f"ideal order-{1 + result.alpha:g} slope = {result.ideal_slope_db_dec:.2f} dB/dec",
        "",
        f"centre f_c = {result.centre_hz:.1f} Hz",
        "node capacitance per side = "
        + " ".join(f"{c * 1e12:.2f}" for c in result.node_capacitance) + " pF",
        "T1' T2' T3' = " + " ".join(f"{t:.4e}" for t in result.circuit_time_constants) + " s",
        f"realised IFLF cutoff = {result.realised_cutoff_hz:.2f} Hz, "
        f"with rounded fingers {result.rounded_cutoff_hz:.2f} Hz",
        "",
        f"{'leg':<12} {'input':<10} {'gm nS':>8} {'ideal nA':>9} {'fingers':>8} {'error %':>8}",
    ]
    for leg in result.legs:
        gm = "" if math.isnan(leg.gm) else f"{leg.gm * 1e9:.2f}"
        lines.append(f"{leg.name:<12} {leg.source:<10} {gm:>8} {leg.ideal_current * 1e9:>9.4f} "
                     f"{leg.fingers:>8d} {leg.error * 100:>8.2f}")
    lines += [
        "",
        f"master fingers = {result.master_fingers} at {MASTER_CURRENT * 1e9:.1f} nA",
        f"V3 scale = {result.v3_scale:.3f}",
        f"worst leg error = {result.worst_leg_error * 100:.2f} %",
        f"bank current = {result.bank_current * 1e9:.2f} nA",
        f"tail current = {result.tail_current * 1e9:.2f} nA",
        f"tail power = {result.tail_power * 1e9:.1f} nW at {VDD} V",
    ]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    f_c = float(argv[0]) if argv else CENTRE_HZ
    print(report(design(f_c=f_c)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
