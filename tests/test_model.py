from pathlib import Path

import numpy as np
import pytest

from icefall import model
from icefall.model import ModelError

CASES = Path(__file__).resolve().parent / "cases" / "model"
ROOT = Path(__file__).resolve().parent.parent


# BENCH FIGURES

def test_leg_currents_and_conductances_read_the_integrator_bench():
    figures = model.read_figures(CASES / "integrator.log")
    currents = model.leg_currents(figures)
    assert currents["int1_stage1"] == pytest.approx(2.5e-9)
    assert currents["int1_stage2"] == pytest.approx(0.17e-9)
    assert currents["int3_stage2"] == pytest.approx(0.53e-9)
    assert set(currents) == set(model.STAGES)
    conductance = model.conductances(figures)
    assert conductance == pytest.approx({1: 0.25e-9, 2: 0.125e-9, 3: 0.5e-9})


def test_capacitances_take_the_load_off_node_one_only():
    figures = model.read_figures(CASES / "capacitance.log")
    capacitance = model.capacitances(figures, 1e-12)
    assert capacitance == pytest.approx({1: 20.5e-12, 2: 20.25e-12, 3: 20.125e-12})


def test_a_load_as_large_as_node_one_fails():
    figures = model.read_figures(CASES / "capacitance.log")
    with pytest.raises(ModelError):
        model.capacitances(figures, 21.5e-12)


@pytest.mark.parametrize("name, reader", [
    ("integrator_garbled.log", model.read_figures),
    ("integrator_dead_leg.log", lambda path: model.leg_currents(model.read_figures(path))),
    ("capacitance_cut_short.log", lambda path: model.capacitances(model.read_figures(path), 1e-12)),
    ("no_such_run.log", model.read_figures),
])
def test_missing_or_garbled_bench_output_fails(name, reader):
    with pytest.raises(ModelError):
        reader(CASES / name)


def test_a_figure_printed_twice_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("node1_pf = 21\nnode1_pf = 22\n")
    with pytest.raises(ModelError):
        model.read_figures(log)


# SLOPE FACTOR

def test_slope_factor_from_gm_per_leg_current():
    # 4m / (1 + m)^2 = 5/9 at m = 5, and UT = 25.865 mV at 27 C
    assert model.slope_factor(16.0, 1.0, 27.0) == pytest.approx(5 / 9 / (0.0258649 * 16.0), rel=1e-5)
    assert model.slope_factor(16.0, 1.0, 27.0) == pytest.approx(1.34245, rel=1e-4)
    assert model.slope_factor(8.0, 1.0, 27.0) == pytest.approx(2 * 1.34245, rel=1e-4)
    assert model.slope_factor(16.0, 2.0, 27.0) == pytest.approx(2 * 1.34245, rel=1e-4)
    assert model.slope_factor(16.0, 1.0, 70.0) == pytest.approx(1.34245 * 300.15 / 343.15, rel=1e-4)


@pytest.mark.parametrize("gm_per_leg, tail_per_leg", [(-16.0, 1.0), (16.0, 0.0)])
def test_slope_factor_of_a_swapped_or_dead_cell_fails(gm_per_leg, tail_per_leg):
    with pytest.raises(ModelError):
        model.slope_factor(gm_per_leg, tail_per_leg, 27.0)


def test_stage_parameters_use_each_stage_current():
    currents = model.leg_currents(model.read_figures(CASES / "integrator.log"))
    parameters = model.stage_parameters(model.read_figures(CASES / "gm_cell.log"), currents, 27.0)
    assert parameters["int1_stage1_tail"] == pytest.approx(1.02 * 2.5e-9)
    assert parameters["int1_stage3_tail"] == pytest.approx(2.4e-9)
    assert parameters["int1_stage1_n"] == pytest.approx(1.02 * 1.34245, rel=1e-4)
    assert parameters["int2_stage3_n"] == pytest.approx(2 * 1.34245, rel=1e-4)
    assert parameters["int3_stage1_n"] == pytest.approx(1.34245, rel=1e-4)


def test_stage_parameters_without_a_stage_current_fail():
    currents = model.leg_currents(model.read_figures(CASES / "integrator.log"))
    with pytest.raises(ModelError):
        model.stage_parameters(model.read_figures(CASES / "gm_cell_one_missing.log"), currents, 27.0)


def test_gm_sweep_runs_at_each_leg_current_once():
    body = "xdut vdd inp inn outp outn bias gm_cell\n.control\nforeach picoamps 180 1000 2600\nend\n"
    swept = model.gm_sweep(body, [2.5e-9, 0.17e-9, 0.54e-9, 0.54e-9])
    assert "foreach picoamps 170.0 540.0 2500.0\n" in swept
    with pytest.raises(ModelError):
        model.gm_sweep("foreach legs 1 2\n", [1e-9])


def test_the_gm_cell_bench_has_the_sweep_line():
    body = (ROOT / "benches" / "gm_cell.sp").read_text()
    assert "foreach picoamps 170.0 2500.0" in model.gm_sweep(body, [2.5e-9, 0.17e-9])


# SURROUNDINGS

def test_surroundings_give_the_nominal_code_and_a_1_pf_load():
    text = (ROOT / "benches" / "surroundings.spice").read_text()
    assert model.surroundings_code(text) == model.NOMINAL_CODE
    assert model.load_capacitance(text) == pytest.approx(1e-12)


def test_other_surroundings_read_as_written():
    text = (CASES / "surroundings_code5.spice").read_text()
    assert model.surroundings_code(text) == 5
    assert model.load_capacitance(text) == pytest.approx(2e-12)


@pytest.mark.parametrize("text", [
    (CASES / "surroundings_unequal_loads.spice").read_text(),
    "cload_p outp vss 1p\n",
    "cload_p outp vss one\ncload_n outn vss one\n",
])
def test_missing_unequal_or_garbled_loads_fail(text):
    with pytest.raises(ModelError):
        model.load_capacitance(text)


def test_surroundings_without_code_bits_fail():
    with pytest.raises(ModelError):
        model.surroundings_code("cload_p outp vss 1p\n")


@pytest.mark.parametrize("text, value", [("1p", 1e-12), ("20f", 20e-15), ("10k", 1e4), ("2meg", 2e6), ("1.5e-12", 1.5e-12)])
def test_spice_numbers(text, value):
    assert model.spice_number(text) == pytest.approx(value)


def test_model_card_lists_every_parameter():
    card = model.model_card({"ratio": 5.0, "node1_capacitance": 2.05e-11})
    assert card.splitlines() == [
        f".model {model.MODEL_NAME} icefall_step",
        "+ ratio=5",
        "+ node1_capacitance=2.05e-11",
    ]


# COMPARISON

FREQ = np.logspace(0, 4, 161)


def test_error_db_finds_a_known_difference_in_either_order():
    transistors = -10 * np.log10(1 + (FREQ / 100.0) ** 3)
    bump = 0.7 * np.exp(-np.log10(FREQ / 300.0) ** 2 / 0.01)
    assert model.error_db(FREQ, transistors - bump, FREQ, transistors) == pytest.approx(0.7, abs=1e-3)
    assert model.error_db(FREQ, transistors, FREQ, transistors - bump) == pytest.approx(0.7, abs=1e-3)
    assert model.error_db(FREQ, transistors + 2 * bump, FREQ, transistors) == pytest.approx(1.4, abs=2e-3)


def test_error_db_looks_only_from_10_hz_to_1_khz():
    level = np.zeros_like(FREQ)
    outside = np.where((FREQ < 9.0) | (FREQ > 1100.0), 5.0, 0.0)
    edge = np.where(np.isclose(FREQ, 1000.0), 0.3, 0.0)
    assert model.error_db(FREQ, level + outside, FREQ, level) == pytest.approx(0.0, abs=1e-12)
    assert model.error_db(FREQ, level + edge, FREQ, level) == pytest.approx(0.3)


def test_error_db_reads_both_grids():
    other = np.logspace(0, 4, 97)
    assert model.error_db(FREQ, np.full(FREQ.size, -1.0), other, np.full(other.size, -1.5)) == pytest.approx(0.5)


@pytest.mark.parametrize("freq_b, level_b", [
    (np.logspace(1.5, 4, 50), np.zeros(50)),
    (np.logspace(0, 2, 50), np.zeros(50)),
    (FREQ, np.full(FREQ.size, np.nan)),
    (FREQ, np.zeros(FREQ.size - 1)),
])
def test_error_db_of_a_short_or_garbled_sweep_fails(freq_b, level_b):
    with pytest.raises(ValueError):
        model.error_db(FREQ, np.zeros(FREQ.size), freq_b, level_b)
