import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from icefall import design as icefall_design
from icefall.design import (
    CMFB_LEGS,
    LOAD_RATIO,
    MASTER_CURRENT,
    PUBLISHED_COEFFICIENTS,
    circuit_response,
    cfe_coefficients,
    cfe_response,
    cutoff_sensitivity,
    design,
    fit_coefficients,
    gm_per_leg,
    leg_current,
    leg_tolerances,
    iflf_parameters,
    iflf_response,
    response_cutoff_hz,
    stage_transconductance,
)

ROOT = Path(__file__).resolve().parents[1]
PUBLISHED_TIME_CONSTANTS = (5.5e-4, 14e-4, 54e-4)
PUBLISHED_GAINS = (1.01, 0.6, 0.07)


def scaled(time_constants):
    return tuple(t / (2 * math.pi * 100.0) for t in time_constants)


@pytest.fixture(scope="module")
def typical():
    return design()


# COEFFICIENTS

def test_cfe_coefficients_for_half_order():
    assert cfe_coefficients(0.5) == pytest.approx((3.75, 7.5, 0.75))


def test_cfe_approximates_square_root():
    m0, m1, m2 = cfe_coefficients(0.5)
    for s in (0.5, 2.0, 4.0):
        approximation = (m0 * s ** 2 + m1 * s + m2) / (m2 * s ** 2 + m1 * s + m0)
        assert approximation == pytest.approx(math.sqrt(s), rel=0.02)


def test_published_coefficients_reproduce_published_set():
    time_constants, gains = iflf_parameters(PUBLISHED_COEFFICIENTS)
    # The published table carries two significant figures
    assert scaled(time_constants) == pytest.approx(PUBLISHED_TIME_CONSTANTS, rel=0.01)
    assert gains[:2] == pytest.approx(PUBLISHED_GAINS[:2], rel=0.01)


def test_fitted_set_reproduces_published_set():
    time_constants, gains = iflf_parameters(fit_coefficients())
    assert scaled(time_constants) == pytest.approx(PUBLISHED_TIME_CONSTANTS, rel=0.03)
    assert gains[1] == pytest.approx(0.6, rel=0.03)


def test_fit_beats_published_coefficients_on_its_own_measure():
    omega = np.linspace(0.0, 1.5, 301)
    target = 1 / np.sqrt(1 + omega ** 2)

    def rms_error(coefficients):
        return np.sqrt(np.mean((np.abs(cfe_response(coefficients, omega)) - target) ** 2))

    fitted = fit_coefficients()
    assert rms_error(fitted) < rms_error(PUBLISHED_COEFFICIENTS)
    assert rms_error(fitted) < 0.01


def test_iflf_form_equals_cfe_function():
    coefficients = fit_coefficients()
    time_constants, gains = iflf_parameters(coefficients)
    omega = np.logspace(-2, 2, 41)
    assert iflf_response(time_constants, gains, omega) == pytest.approx(cfe_response(coefficients, omega), rel=1e-9)


def test_ideal_order_one_and_a_half_slope(typical):
    assert typical.ideal_slope_db_dec == pytest.approx(-27.3, abs=0.5)


# CIRCUIT MAPPING

def test_circuit_realises_iflf_time_constants(typical):
    stage_gm = stage_transconductance(typical.integrator_gm, typical.gains, typical.v3_scale)
    freq = np.logspace(0, 4, 41)
    realised = circuit_response(stage_gm, typical.node_capacitance, freq)
    expected = iflf_response(typical.circuit_time_constants, typical.gains, 2 * np.pi * freq)
    assert realised == pytest.approx(expected, rel=1e-9)


def test_integrator_gm_is_node_capacitance_over_time_constant(typical):
    for gm, capacitance, time_constant in zip(typical.integrator_gm, typical.node_capacitance,
                                              typical.circuit_time_constants):
        assert gm * time_constant == pytest.approx(capacitance, rel=1e-12)
    assert typical.node_capacitance[0] > typical.node_capacitance[1]


@pytest.mark.parametrize("centre", [100.0, 108.0, 114.0])
def test_realised_cutoff_lands_on_centre(centre):
    assert design(f_c=centre).realised_cutoff_hz == pytest.approx(centre, rel=0.005)


def test_rounded_finger_counts_keep_the_centre(typical):
    assert typical.centre_hz == 108.0
    assert typical.rounded_cutoff_hz == pytest.approx(108.0, rel=0.005)


def test_cutoff_search_finds_a_known_first_order_corner():
    cutoff = response_cutoff_hz(lambda f: 1 / (1 + 1j * f / 250.0))
    expected = 250.0 * math.sqrt(10 ** 0.3 - 1)
    assert cutoff == pytest.approx(expected, rel=1e-9)


# BIAS BANK

def test_bank_search_limits(typical):
    assert typical.master_fingers >= 43
    assert 2.0 <= typical.v3_scale <= 3.0
    assert len(typical.legs) == 11


def test_every_leg_within_its_tolerance(typical):
    sensitivity = cutoff_sensitivity(stage_transconductance(typical.integrator_gm, typical.gains, 1.0),
                                     typical.node_capacitance)
    for leg, tolerance in zip(typical.legs, leg_tolerances(sensitivity)):
        assert abs(leg.error) <= tolerance + 1e-12, leg.name


def test_leg_tolerance_follows_the_cutoff_sensitivity():
    # Stages moving the cutoff by 2, -1 and 0.5 per unit, then the CMFB legs
    tolerances = leg_tolerances([2.0, -1.0, 0.5])
    assert tolerances == pytest.approx([0.013, 0.026, 0.052, 0.013, 0.013, 0.013])


def test_gm_per_leg_current_follows_the_table():
    table = ((1e-10, 20.0), (1e-9, 10.0))
    assert gm_per_leg(1e-10, table) == pytest.approx(20.0)
    assert gm_per_leg(math.sqrt(1e-19), table) == pytest.approx(15.0)
    assert gm_per_leg(1e-11, table) == pytest.approx(20.0)
    assert gm_per_leg(1e-8, table) == pytest.approx(10.0)


def test_leg_current_gives_its_gm():
    table = ((1e-10, 20.0), (1e-9, 10.0))
    for gm in (1e-9, 4e-9, 12e-9):
        current = leg_current(gm, table)
        assert current * gm_per_leg(current, table) == pytest.approx(gm, rel=1e-9)
    assert leg_current(4e-9, 8.0) == pytest.approx(0.5e-9)


def test_leg_errors_follow_from_finger_counts(typical):
    for leg in typical.legs:
        ideal_fingers = leg.ideal_current / MASTER_CURRENT * typical.master_fingers
        assert leg.fingers == round(ideal_fingers)
        assert leg.error == pytest.approx(leg.fingers / ideal_fingers - 1, abs=1e-12)
    assert typical.worst_leg_error == pytest.approx(max(abs(leg.error) for leg in typical.legs))


def test_cmfb_legs_carry_a_quarter_of_their_stages(typical):
    for integrator, name in enumerate(CMFB_LEGS, start=1):
        stages = [leg.ideal_current for leg in typical.legs if leg.name.startswith(f"int{integrator}_stage")]
        assert typical.leg(name).ideal_current == pytest.approx(sum(stages) / LOAD_RATIO)
    assert len([leg for leg in typical.legs if leg.name.startswith("int3_stage")]) == 2


def test_v3_scale_moves_only_int3_and_its_reader(typical):
    low = stage_transconductance(typical.integrator_gm, typical.gains, 2.0)
    high = stage_transconductance(typical.integrator_gm, typical.gains, 3.0)
    assert high["int3_stage1"] / low["int3_stage1"] == pytest.approx(1.5)
    assert high["int3_stage2"] / low["int3_stage2"] == pytest.approx(1.5)
    assert high["int2_stage1"] / low["int2_stage1"] == pytest.approx(2.0 / 3.0)
    for name in ("int1_stage1", "int1_stage2", "int1_stage3", "int2_stage2", "int2_stage3"):
        assert high[name] == low[name]


def test_cutoff_objective_trades_leg_error_for_cutoff(typical):
    smallest_error = design(objective="leg_error")
    assert smallest_error.worst_leg_error <= typical.worst_leg_error
    assert abs(typical.rounded_cutoff_hz - 108.0) <= abs(smallest_error.rounded_cutoff_hz - 108.0)


def test_gm_per_leg_current_scales_every_leg(typical):
    # With a flat gm per leg current, twice the figure asks half the current of every leg
    flat = design(gm_per_leg_current=17.0, master_fingers=typical.master_fingers, v3_scale=typical.v3_scale)
    doubled = design(gm_per_leg_current=34.0, master_fingers=typical.master_fingers, v3_scale=typical.v3_scale)
    for leg, other in zip(flat.legs, doubled.legs):
        assert other.ideal_current == pytest.approx(leg.ideal_current / 2)


def test_power_figures_add_up(typical):
    stage_current = sum(leg.current for leg in typical.legs if "stage" in leg.name)
    assert typical.tail_current == pytest.approx(2 * stage_current)
    assert typical.bank_current == pytest.approx(sum(leg.current for leg in typical.legs))
    assert 10e-9 < typical.tail_power < 60e-9


def test_design_table_prints():
    run = subprocess.run([sys.executable, "-m", "icefall.design"], cwd=ROOT, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    for name in ("int1_stage1", "int3_stage2", "int3_cmfb", "master fingers", "V3 scale", "tail power"):
        assert name in run.stdout


# BANK IN THE NETLIST

ROOT = Path(__file__).resolve().parent.parent


def netlist_fingers(text, instance):
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == instance:
            for field in fields:
                if field.startswith("ng="):
                    return int(field[3:])
            return 1
    raise KeyError(instance)


def test_bias_netlist_has_the_design_finger_counts(typical):
    text = (ROOT / "spice" / "bias.spice").read_text()
    assert netlist_fingers(text, "xmaster") == typical.master_fingers
    assert netlist_fingers(text, "xmaster_cascode") == typical.master_fingers
    for leg in typical.legs:
        assert netlist_fingers(text, f"x{leg.name}") == leg.fingers, leg.name
        assert netlist_fingers(text, f"x{leg.name}_cascode") == leg.fingers, leg.name


def test_bias_bench_reads_the_design_finger_counts(typical):
    text = (ROOT / "benches" / "bias_block.sp").read_text()
    assert f"let master_fingers = {typical.master_fingers}" in text
    for leg in typical.legs:
        assert f"let fingers_{leg.name} = {leg.fingers}" in text


def test_netlist_fingers_fails_on_a_missing_instance():
    with pytest.raises(KeyError):
        netlist_fingers("xmaster a b c d sg13_lv_nmos ng=82\n", "xleg")
