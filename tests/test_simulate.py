import os
import struct
import sys

import pytest

from icefall.post import PostError
from icefall.simulate import (
    nodesets,
    read_probes,
    read_raw_end,
    settle,
    settle_deck,
    settle_figures,
    simulate_stepped,
    split_control,
    watched_nodes,
    without_header_parameters,
    worst_settling,
)

NAMES = ["time", "v(outp)", "v(outn)", "v(xdut.xopen.v2p)", "v(xdut.xopen.v2n)", "v(xdut.xopen.v3p)",
         "v(xdut.xopen.v3n)", "v(xdut.xopen.xbias.gate_line)", "v(xdut.xopen.xbias.master_rail)",
         "v(xdut.xopen.xbias.ref_rail)", "v(vdd)", "v(n.xdut.xopen.xbias.xmaster.nsg13_lv_nmos#gp)",
         "i(vvdd)"]


def write_raw(path, names, points, flags="real"):
    header = ["Title: case", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    values = [value for point in points for value in point]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + struct.pack(f"<{len(values)}d", *values))
    return path


def point(time, scale=1.0):
    return [time] + [scale * (index + 1) / 10 for index in range(len(NAMES) - 1)]


# RAW FILE

def test_raw_end_is_the_last_point(tmp_path):
    path = write_raw(tmp_path / "settle.raw", NAMES, [point(0.01999), point(0.02, 2.0)])
    end = read_raw_end(path)
    assert end["time"] == 0.02
    assert end["v(outp)"] == pytest.approx(0.2)
    assert end["i(vvdd)"] == pytest.approx(2.4)


@pytest.mark.parametrize("damage, message", [
    (lambda data: data[:-8], "values for 13 vectors and 2 points"),
    (lambda data: data.replace(b"Binary:\n", b"Values:\n"), "no binary section"),
    (lambda data: data.replace(b"No. Points: 2", b"No. Points: two"), "header without its counts"),
    (lambda data: data.replace(b"Flags: real", b"Flags: complex"), "complex data"),
])
def test_damaged_raw_fails(tmp_path, damage, message):
    path = write_raw(tmp_path / "settle.raw", NAMES, [point(0.01999), point(0.02)])
    path.write_bytes(damage(path.read_bytes()))
    with pytest.raises(PostError, match=message):
        read_raw_end(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(PostError, match="file missing"):
        read_raw_end(tmp_path / "settle.raw")


def test_non_finite_end_fails(tmp_path):
    last = point(0.02)
    last[3] = float("nan")
    path = write_raw(tmp_path / "settle.raw", NAMES, [point(0.01999), last])
    with pytest.raises(PostError, match="non-finite"):
        read_raw_end(path)


# NODESETS AND WATCHED NODES

def test_nodesets_skip_sources_inner_model_nodes_and_currents():
    line = nodesets({"v(outp)": 0.55, "v(vdd)": 1.2, "v(n.x.y.nsg13_lv_nmos#gp)": 0.3, "i(vvdd)": 1e-8,
                     "v(xdut.xopen.xbias.gate_line)": 0.25})
    assert line == ".nodeset v(outp)=0.55\n+ v(xdut.xopen.xbias.gate_line)=0.25"


def test_nodesets_need_a_node():
    with pytest.raises(PostError, match="no node voltage"):
        nodesets({"v(vdd)": 1.2, "time": 0.02})


def test_watched_nodes_are_found_by_the_end_of_their_names():
    nodes = watched_nodes({name: 0.0 for name in NAMES})
    assert nodes["v3n"] == "xdut.xopen.v3n"
    assert nodes["outp"] == "outp"
    assert nodes["xbias.gate_line"] == "xdut.xopen.xbias.gate_line"


@pytest.mark.parametrize("change", ["drop", "twice"])
def test_watched_node_missing_or_twice_fails(change):
    voltages = {name: 0.0 for name in NAMES if name != "v(xdut.xopen.v2n)"}
    if change == "twice":
        voltages.update({"v(xdut.xopen.v2n)": 0.0, "v(xdut.v2n)": 0.0})
    with pytest.raises(PostError, match=r"nodes named v2n, expected one"):
        watched_nodes(voltages)


# SETTLING FIGURES

def settled_values(shift=None):
    values = {name: 0.55 for name in ("outp", "outn", "v2p", "v2n", "v3p", "v3n")}
    values.update({"xbias.gate_line": 0.30, "xbias.master_rail": 0.20, "xbias.ref_rail": 0.18})
    for name, volts in (shift or {}).items():
        values[name] += volts
    return values


def test_settle_figures_take_the_largest_distance_in_millivolts():
    transient = settled_values({"v3p": -0.0021, "outn": 0.0004, "xbias.ref_rail": 0.0007})
    figures = settle_figures(transient, settled_values())
    assert figures["settle_outputs_mv"] == pytest.approx(2.1)
    assert figures["settle_bias_mv"] == pytest.approx(0.7)
    assert figures["settle_master_vgs_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(-0.003, 0.001), (0.001, -0.003)])
def test_settle_figures_pick_the_worst_in_either_order(first, second):
    transient = settled_values({"v2p": first, "v2n": second})
    assert settle_figures(transient, settled_values())["settle_outputs_mv"] == pytest.approx(3.0)


def test_master_vgs_follows_the_gate_against_its_rail():
    # Gate and rail move together by 2 mV, so the master's current has not moved
    together = settle_figures(settled_values({"xbias.gate_line": 0.002, "xbias.master_rail": 0.002}),
                              settled_values())
    assert together["settle_master_vgs_mv"] == pytest.approx(0.0, abs=1e-9)
    apart = settle_figures(settled_values({"xbias.gate_line": 0.002, "xbias.master_rail": -0.001}),
                           settled_values())
    assert apart["settle_master_vgs_mv"] == pytest.approx(3.0)


def test_probes_are_read_once_each():
    nodes = {"outp": "outp", "xbias.gate_line": "xdut.xopen.xbias.gate_line"}
    log = "settled outp 0.551\nnoise line\nsettled xbias.gate_line 2.5e-01\n"
    assert read_probes(log, nodes) == {"outp": 0.551, "xbias.gate_line": 0.25}
    with pytest.raises(PostError, match="printed 0 times"):
        read_probes("settled outp 0.551\n", nodes)
    with pytest.raises(PostError, match="printed 2 times"):
        read_probes(log + "settled outp 0.552\n", nodes)
    with pytest.raises(PostError, match="not a number"):
        read_probes("settled outp nan_value\nsettled xbias.gate_line 0.25\n", nodes)


# DECK PARTS

def test_split_control_keeps_the_circuit_and_the_commands():
    circuit, control = split_control("vvdd vdd vss 1.2\n.control\nac dec 10 1 10\n.endc\n.end\n")
    assert circuit == "vvdd vdd vss 1.2"
    assert control == ["ac dec 10 1 10"]


def test_split_control_needs_one_control_section():
    with pytest.raises(PostError, match="no single .control"):
        split_control("vvdd vdd vss 1.2\n.end\n")
    with pytest.raises(PostError, match="no single .control"):
        split_control(".control\nop\n.endc\n.control\nop\n.endc\n")


def test_header_parameters_replace_the_deck_own():
    body = ".param vin_peak=0.06\n.param bit3=1\nvdrive drive vss sin(0 {vin_peak} 30)\n"
    kept = without_header_parameters(body, ".temp 27\n.param vdd=1.2\n.param vin_peak=0.1\n")
    assert ".param vin_peak" not in kept
    assert ".param bit3=1" in kept


def test_a_deck_parameter_line_that_sets_more_fails():
    with pytest.raises(PostError, match="sets more than vin_peak"):
        without_header_parameters(".param vin_peak=0.06 other=2\n", ".param vin_peak=0.1\n")


def test_settle_deck_writes_the_end_of_a_25_ms_start_up():
    lines = settle_deck("title\nvvdd vdd vss 1.2", "20u").splitlines()
    assert lines.index("optran 0 0 0 20u 25m 0") < lines.index("op") < lines.index("write settle.raw")


# START-UP STEPS

FAKE_NGSPICE = """\
import sys
from pathlib import Path

deck = Path(sys.argv[-1]).read_text()
step = next(line.split()[4] for line in deck.splitlines() if line.startswith("optran"))
if step in {failing!r}:
    print("doAnalyses: TRAN:  Timestep too small; trouble with node gate_line" if {timestep!r} else "Error: unknown device")
    sys.exit(1)
Path("settle.raw").write_bytes({raw!r})
print(f"ran at {{step}}")
"""


def fake_start_up(tmp_path, failing, timestep=True):
    raw = write_raw(tmp_path / "case.raw", NAMES, [point(0.025)]).read_bytes()
    tools = tmp_path / "bin"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!{sys.executable}\n" + FAKE_NGSPICE.format(failing=set(failing), timestep=timestep, raw=raw))
    script.chmod(0o755)
    return tools


def test_start_up_runs_again_at_the_next_step(tmp_path, monkeypatch):
    tools = fake_start_up(tmp_path, {"20u"})
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    voltages = settle(tmp_path / "run", "title")
    assert voltages["v(outp)"] == pytest.approx(0.1)
    assert "ran at 10u" in (tmp_path / "run" / "settle_step10u" / "run.log").read_text()


def test_start_up_failing_at_every_step_fails(tmp_path, monkeypatch):
    tools = fake_start_up(tmp_path, {"10u", "5u", "20u"})
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(PostError, match="failed at every step"):
        settle(tmp_path / "run", "title")


def test_start_up_failing_otherwise_is_not_run_again(tmp_path, monkeypatch):
    tools = fake_start_up(tmp_path, {"20u"}, timestep=False)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(PostError, match="ngspice failed"):
        settle(tmp_path / "run", "title")
    assert not (tmp_path / "run" / "settle_step10u").exists()


# WORST SETTLING

@pytest.mark.parametrize("order", [1, -1])
def test_worst_settling_takes_each_figure_largest_in_either_order(order):
    runs = [{"settle_outputs_mv": 0.2, "settle_bias_mv": 3.0}, {"settle_outputs_mv": 1.5, "settle_bias_mv": 0.4}]
    assert worst_settling(runs[::order]) == {"settle_outputs_mv": 1.5, "settle_bias_mv": 3.0}


def test_worst_settling_needs_a_run():
    with pytest.raises(PostError, match="no run"):
        worst_settling([])


# STEPPED PLAIN DECKS

PLAIN_NGSPICE = """\
import sys
from pathlib import Path

deck = Path(sys.argv[-1]).read_text()
step = next(line.split()[4] for line in deck.splitlines() if line.startswith("optran"))
if step in {failing!r}:
    print("doAnalyses: TRAN:  Timestep too small; trouble with node gate_line")
    sys.exit(1)
print(f"ran at {{step}}")
"""


def plain_tools(tmp_path, failing):
    tools = tmp_path / "bin"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!{sys.executable}\n" + PLAIN_NGSPICE.format(failing=set(failing)))
    script.chmod(0o755)
    return tools


def test_plain_deck_runs_again_at_the_next_step(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{plain_tools(tmp_path, {'10u', '5u'})}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    run = simulate_stepped(tmp_path / "bank", "title", "* header", ".control\noptran 0 0 0 10u 20m 0\n.endc\n")
    # The deck's own 10 us step first, then 20 us, then 5 us
    assert run.name == "bank_step20u"
    assert "ran at 20u" in (run / "run.log").read_text()


def test_plain_deck_without_its_start_fails(tmp_path):
    with pytest.raises(PostError, match="no single"):
        simulate_stepped(tmp_path / "bank", "title", "* header", ".control\nop\n.endc\n")
