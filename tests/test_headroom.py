import os
import subprocess
import sys
from pathlib import Path

import pytest

from icefall import headroom
from icefall.headroom import (
    Instance,
    NetlistError,
    ResultsError,
    bottom_vds_mismatch_v,
    deck_body,
    expand,
    figures,
    group_of,
    parse_subcircuits,
    read_library,
    read_results,
    bench_lines,
    top_instance,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "headroom"
SUPPLY = 1.2
BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19
SCHEMATIC_CELLS = ("integrator", "gm_cell", "cmfb", "bias")


def bar_mv(celsius):
    return 1e3 * (4 * BOLTZMANN_OVER_CHARGE * (celsius + 273.15) + 0.05)


def devices_of_case(name, sources):
    folder = CASES / name
    return expand(read_library([folder / source for source in sources]),
                  top_instance(folder / "benches" / "testbench.spice"))


def schematic_netlist(folder):
    """The project's schematic cells in one file, as a run under --schematic gets them."""
    path = folder / "cells.spice"
    path.write_text("".join((ROOT / "spice" / f"{cell}.spice").read_text() + "\n" for cell in SCHEMATIC_CELLS))
    return path


def devices_of_filter(netlist):
    library = read_library((netlist, ROOT / "spice" / "icefall_step.spice"))
    return expand(library, top_instance(ROOT / "benches" / "testbench.spice"))


# PARSER AND EXPANSION

def test_two_levels_give_the_known_devices():
    devices = devices_of_case("two_levels", ("spice/pair.spice", "spice/top.spice"))
    assert [(device.name, device.kind) for device in devices] == [
        ("xdut.xfirst.xtail", "pmos"),
        ("xdut.xfirst.xleft", "pmos"),
        ("xdut.xfirst.xright", "pmos"),
        ("xdut.xsecond.xtail", "pmos"),
        ("xdut.xsecond.xleft", "pmos"),
        ("xdut.xsecond.xright", "pmos"),
        ("xdut.xload_p", "nmos"),
    ]
    # Drains follow the ports, internal nets stay local to each instance
    drains = {device.name: device.drain for device in devices}
    assert drains["xdut.xfirst.xleft"] == "outn"
    assert drains["xdut.xsecond.xleft"] == "inn"
    assert drains["xdut.xfirst.xtail"] == "xdut.xfirst.tail"
    assert drains["xdut.xsecond.xtail"] == "xdut.xsecond.tail"


def test_nets_read_inside_each_enclosing_instance():
    devices = {device.name: device for device in devices_of_case("two_levels", ("spice/pair.spice", "spice/top.spice"))}
    # xdut, then xdut.xfirst
    assert devices["xdut.xfirst.xtail"].local == (
        (frozenset({"xfirst_tail"}), frozenset({"vdd"})),
        (frozenset({"tail"}), frozenset({"vdd"})),
    )
    assert devices["xdut.xsecond.xleft"].local[1][0] == frozenset({"outn"})


def test_deck_lines_of_a_small_hierarchy():
    devices = devices_of_case("two_levels", ("spice/pair.spice", "spice/top.spice"))
    lines = deck_body(devices, ["xdut vdd vss inp inn outp outn bias top"]).splitlines()
    assert lines.count("xdut vdd vss inp inn outp outn bias top") == 1
    assert lines.count("let vds = @n.xdut.xsecond.xright.nsg13_lv_pmos[vds]") == 1
    assert lines.count("let vds = @n.xdut.xload_p.nsg13_lv_nmos[vds]") == 1
    assert lines.count('echo "margin xdut.xload_p $&vds" >> headroom.txt') == 1
    assert sum(line.startswith("let vds = ") for line in lines) == 7
    assert lines.count("unlet vds") == 7
    assert "op" in lines
    assert not [line for line in lines if line.startswith("optran")]
    assert lines[-3] == 'echo "end $&supply" >> headroom.txt'


@pytest.mark.parametrize("case, message", [
    ("unknown_subcircuit", "unknown subcircuit amplifier"),
    ("port_mismatch", "has 5 nodes, buffer has 4 ports"),
])
def test_broken_hierarchy_fails(case, message):
    library = read_library([CASES / case / "cells.spice"])
    with pytest.raises(NetlistError, match=message):
        expand(library, Instance("xdut", ("vdd", "vss", "in", "out"), "top", "bench:1"))


def test_unparsed_line_fails():
    with pytest.raises(NetlistError, match=r"cells.spice:2: unparsed line"):
        read_library([CASES / "unparsed_line" / "cells.spice"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="file missing"):
        read_library([tmp_path / "cells.spice"])


@pytest.mark.parametrize("text, message", [
    (".subckt a x\n.subckt b y\n.ends\n.ends\n", "inside a"),
    (".subckt a x\n", "no .ends"),
    ("xstray a b c\n", "outside a subcircuit"),
    ("+ a b\n", "continuation"),
    (".subckt a x\n.ends b\n", "does not close a"),
    (".subckt a x\nr1 x 0 1k\n.ends a\n", "unparsed line"),
])
def test_malformed_files_fail(text, message):
    with pytest.raises(NetlistError, match=message):
        parse_subcircuits(text, "case.spice")


def test_cell_defined_by_the_netlist_and_the_top_level_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt icefall_step a\n.ends icefall_step\n")
    with pytest.raises(NetlistError, match="icefall_step already defined"):
        read_library((netlist, ROOT / "spice" / "icefall_step.spice"))


# CLASSIFICATION

RULES_GROUPS = {
    "xdut.xopen.xbias.xreference": "bottom",
    "xdut.xopen.xbias.xreference_lift": "margin",
    "xdut.xopen.xbias.xreference_sense": "margin",
    "xdut.xopen.xbias.xreference_amplifier.xplus": "servo",
    "xdut.xopen.xbias.xreference_amplifier.xminus": "servo",
    "xdut.xopen.xbias.xreference_amplifier.xmirror": "servo",
    "xdut.xopen.xbias.xreference_amplifier.xoutput": "servo",
    "xdut.xopen.xbias.xfixed_unit1": "bottom",
    "xdut.xopen.xbias.xfixed_cascode": "margin",
    "xdut.xopen.xbias.xbit0_unit1": "bottom",
    "xdut.xopen.xbias.xbit0_steer": None,
    "xdut.xopen.xbias.xbit0_dump": None,
    "xdut.xopen.xbias.xinverter0.xup": None,
    "xdut.xopen.xbias.xinverter0.xdown": None,
    "xdut.xopen.xbias.xmaster": "bottom",
    "xdut.xopen.xbias.xmaster_cascode": "margin",
    "xdut.xopen.xbias.xmaster_amplifier.xplus": "servo",
    "xdut.xopen.xbias.xmaster_amplifier.xminus": "servo",
    "xdut.xopen.xbias.xmaster_amplifier.xmirror": "servo",
    "xdut.xopen.xbias.xmaster_amplifier.xoutput": "servo",
    "xdut.xopen.xbias.xint1_stage1": "bottom",
    "xdut.xopen.xbias.xint1_stage1_cascode": "margin",
    "xdut.xopen.xbias.xint1_cmfb": "bottom",
    "xdut.xopen.xbias.xint1_cmfb_cascode": "margin",
    "xdut.xopen.xbias.xref_servo_in": "servo",
    "xdut.xopen.xbias.xref_drive": "servo",
    "xdut.xopen.xbias.xref_rail_sink": "margin",
    "xdut.xopen.xbias.xaux": "servo",
    "xdut.xopen.xbias.xkick_aux": None,
}
INTEGRATOR_GROUPS = {
    "xstage1.xdiode": "margin",
    "xstage1.xtail_a": "margin",
    "xstage1.xinput": "margin",
    "xstage3.xdiode": "margin",
    "xstage3.xtail_a": "margin",
    "xstage3.xinput": "margin",
    "xload": "margin",
    "xmoscap": None,
    "xcmfb.xtail": "margin",
    "xcmfb.xsense_pair": "margin",
    "xcmfb.xref_pair": "margin",
    "xcmfb.xcontrol": "cmfb_diode",
    "xcmfb.xsense": None,
    "xcmfb.xstart": "margin",
}
INT3_GROUPS = {
    # bias3 is on vdd, so the stage's diode has its drain on its source
    "xstage3.xdiode": None,
    "xstage3.xtail_a": None,
    "xstage3.xinput": None,
}


def test_rules_sort_the_schematic():
    devices = devices_of_case("rules", ("spice/cells.spice", "spice/integrator.spice"))
    expected = dict(RULES_GROUPS)
    for integrator in ("xint1", "xint3"):
        for name, group in INTEGRATOR_GROUPS.items():
            expected[f"xdut.xopen.{integrator}.{name}"] = group
    for name, group in INT3_GROUPS.items():
        expected[f"xdut.xopen.xint3.{name}"] = group
    assert {device.name: group_of(device) for device in devices} == expected


def signature(device):
    """A device by its integrator, kind and nets inside the integrator, not by its name."""
    drain, source = device.local[2]
    return (device.path[2], device.kind, tuple(sorted(drain | source)))


def test_rules_sort_an_extracted_integrator_as_its_schematic():
    schematic = devices_of_case("rules", ("spice/cells.spice", "spice/integrator.spice"))
    extracted = devices_of_case("rules", ("spice/cells.spice", "spice/integrator_extracted.spice"))

    def groups(devices):
        return sorted((signature(device), str(group_of(device))) for device in devices
                      if device.path[2].startswith("xint") and device.path[-1] != "x0")

    assert groups(extracted) == groups(schematic)
    # Numbered devices, a dummy and swapped drains and sources
    by_name = {device.name: group_of(device) for device in extracted}
    for integrator in ("xint1", "xint3"):
        assert by_name[f"xdut.xopen.{integrator}.x0"] is None
        assert by_name[f"xdut.xopen.{integrator}.x1"] is None
        assert by_name[f"xdut.xopen.{integrator}.x8"] == "cmfb_diode"
        assert by_name[f"xdut.xopen.{integrator}.x20"] == "margin"
        assert by_name[f"xdut.xopen.{integrator}.x6"] == "margin"
    assert by_name["xdut.xopen.xint1.x5"] == "margin"
    assert by_name["xdut.xopen.xint3.x5"] is None
    assert by_name["xdut.xopen.xint3.x3"] is None


def test_filter_groups_on_the_schematic(tmp_path):
    devices = devices_of_filter(schematic_netlist(tmp_path))
    groups = {device.name: group_of(device) for device in devices}
    assert len(groups) == len(devices)
    assert sorted(name for name, group in groups.items() if group == "cmfb_diode") == sorted(
        f"xdut.xopen.xint{k}.xcmfb.xcontrol" for k in (1, 2, 3))
    for k in (1, 2, 3):
        assert groups[f"xdut.xopen.xint{k}.xcmfb.xsense"] is None
        assert groups[f"xdut.xopen.xint{k}.xcmfb.xstart_p"] == "margin"
    assert not [name for name, group in groups.items()
                if name.startswith("xdut.xopen.xint3.xstage3.") and group is not None]
    for k in (1, 2):
        assert groups[f"xdut.xopen.xint{k}.xstage3.xa_inp"] == "margin"
    assert not [name for name, group in groups.items()
                if group is not None and any(word in name for word in ("steer", "dump", "inverter"))]
    bottom = [name.removeprefix("xdut.xopen.xbias.") for name, group in groups.items() if group == "bottom"]
    assert {"xreference", "xmaster", "xfixed_unit1", "xbit3_unit8", "xint1_stage1",
            "xint3_stage2", "xint2_cmfb"} <= set(bottom)
    assert not [name for name in bottom if "cascode" in name]
    assert groups["xdut.xopen.xbias.xmaster_cascode"] == "margin"
    # Every bottom device has its input device in the bank
    assert bottom_vds_mismatch_v({f"xdut.xopen.xbias.{name}": 0.2 for name in bottom}) == 0


def test_testbench_keeps_the_top_level_and_drops_the_run_cells(tmp_path):
    cells = read_library([schematic_netlist(tmp_path)])
    lines = bench_lines(ROOT / "benches" / "testbench.spice", cells)
    assert ".include spice/integrator.spice" not in lines
    assert ".include spice/icefall_step.spice" in lines
    assert [line for line in lines if line.lower().startswith("xdut ")]


# RESULTS AND FIGURES

def figures_of_case(name, celsius=27):
    return figures(read_results(CASES / name / "headroom.txt", SUPPLY), celsius)


def test_worst_first():
    values, worst = figures_of_case("results_worst_first")
    assert worst == "xdut.xopen.xbias.xmaster_cascode"
    assert values == {
        "margin_mv": pytest.approx(180 - bar_mv(27), abs=1e-3),
        "cmfb_diode_margin_mv": pytest.approx(120 - bar_mv(27), abs=1e-3),
        "bottom_vds_mismatch_mv": pytest.approx(10.7, abs=1e-6),
        "servo_margin_mv": pytest.approx(90 - bar_mv(27), abs=1e-3),
        "cm_offset_int1_mv": pytest.approx(4.6, abs=1e-6),
        "cm_offset_int2_mv": pytest.approx(4.2, abs=1e-6),
        "cm_offset_int3_mv": pytest.approx(-5.1, abs=1e-6),
    }


def test_worst_last():
    values, worst = figures_of_case("results_worst_last", celsius=70)
    assert worst == "xdut.xopen.xint3.xload_p"
    assert values == {
        "margin_mv": pytest.approx(100 - bar_mv(70), abs=1e-3),
        "cmfb_diode_margin_mv": pytest.approx(110 - bar_mv(70), abs=1e-3),
        "bottom_vds_mismatch_mv": pytest.approx(12, abs=1e-6),
        "servo_margin_mv": pytest.approx(40 - bar_mv(70), abs=1e-3),
        "cm_offset_int1_mv": pytest.approx(4.9, abs=1e-6),
        "cm_offset_int2_mv": pytest.approx(5.2, abs=1e-6),
        "cm_offset_int3_mv": pytest.approx(6.1, abs=1e-6),
    }


def test_bar_follows_the_temperature():
    cold, _ = figures_of_case("results_worst_first", celsius=0)
    hot, _ = figures_of_case("results_worst_first", celsius=70)
    assert cold["margin_mv"] - hot["margin_mv"] == pytest.approx(4e3 * BOLTZMANN_OVER_CHARGE * 70, abs=1e-3)
    assert cold["bottom_vds_mismatch_mv"] == hot["bottom_vds_mismatch_mv"]


@pytest.mark.parametrize("bottom, mismatch", [
    ({"b.xint2_cmfb": 0.23, "b.xmaster": 0.2, "b.xint1_stage1": 0.21, "b.xreference": 0.1, "b.xbit0_unit1": 0.105}, 0.03),
    ({"b.xmaster": 0.2, "b.xreference": 0.1, "b.xint1_stage1": 0.21, "b.xbit0_unit1": 0.06}, 0.04),
])
def test_mismatch_takes_each_device_against_its_input(bottom, mismatch):
    assert bottom_vds_mismatch_v(bottom) == pytest.approx(mismatch, abs=1e-12)


@pytest.mark.parametrize("bottom, message", [
    ({"b.xmaster": 0.2, "b.xfixed_unit1": 0.1}, "no Vds of b.xreference"),
    ({"b.xmaster": 0.2, "b.xreference": 0.1}, "no bottom device besides"),
    ({"b.xmaster": 0.2, "b.xint1_stage1": 0.2, "b.xmaster_lift": 0.3}, "b.xmaster_lift is a bottom device without"),
])
def test_mismatch_without_its_pairs_fails(bottom, message):
    with pytest.raises(ResultsError, match=message):
        bottom_vds_mismatch_v(bottom)


@pytest.mark.parametrize("case, message", [
    ("results_empty", "empty"),
    ("results_garbled", "not a number"),
    ("results_unknown_group", "unknown group switch"),
    ("results_unfound_device", "2 fields"),
    ("results_cut_short", "end record"),
    ("results_twice", "recorded twice"),
])
def test_bad_results_fail(case, message):
    with pytest.raises(ResultsError, match=message):
        read_results(CASES / case / "headroom.txt", SUPPLY)


def test_missing_results_fail(tmp_path):
    with pytest.raises(ResultsError, match="headroom.txt: file missing"):
        read_results(tmp_path / "headroom.txt", SUPPLY)


def edited_case(tmp_path, keep=lambda line: True, old=None, new=None):
    text = (CASES / "results_worst_first" / "headroom.txt").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "headroom.txt"
    path.write_text("\n".join(line for line in text.splitlines() if keep(line)) + "\n")
    return path


def test_other_supply_fails(tmp_path):
    with pytest.raises(ResultsError, match="supply of 1.08 V"):
        read_results(edited_case(tmp_path, old="end 1.2", new="end 1.08"), SUPPLY)


def test_text_after_the_end_fails(tmp_path):
    with pytest.raises(ResultsError, match="after the end record"):
        read_results(edited_case(tmp_path, old="end 1.2", new="end 1.2\nmargin xdut.x1 0.3"), SUPPLY)


@pytest.mark.parametrize("group", ["cmfb_diode", "bottom", "margin", "servo"])
def test_group_without_devices_fails(tmp_path, group):
    with pytest.raises(ResultsError, match=f"no device in group {group}"):
        read_results(edited_case(tmp_path, keep=lambda line: not line.startswith(f"{group} ")), SUPPLY)


def test_missing_offset_fails(tmp_path):
    with pytest.raises(ResultsError, match="offsets of"):
        read_results(edited_case(tmp_path, keep=lambda line: not line.startswith("cm_offset int2 ")), SUPPLY)


def test_missing_input_device_fails(tmp_path):
    results = read_results(edited_case(tmp_path, keep=lambda line: "xbias.xmaster " not in line), SUPPLY)
    with pytest.raises(ResultsError, match="no Vds of xdut.xopen.xbias.xmaster"):
        figures(results, 27)


# COMMAND
# A stand-in for ngspice writes the records that the deck asks for, so the
# command's own checks run without a simulator.

FAKE_NGSPICE = """\
import re
import struct
import sys
from pathlib import Path

mode = {mode!r}
deck = Path(sys.argv[-1]).read_text()
if mode == "error":
    print("Error: no such vector vds")
    sys.exit(1)

# The start-up transient leaves every watched node at 0.55 V in its raw file.
if "write settle.raw" in deck:
    names = ["time", "v(outp)", "v(outn)", "v(xdut.xopen.v2p)", "v(xdut.xopen.v2n)", "v(xdut.xopen.v3p)",
             "v(xdut.xopen.v3n)", "v(xdut.xopen.xbias.gate_line)", "v(xdut.xopen.xbias.master_rail)",
             "v(xdut.xopen.xbias.ref_rail)"]
    header = ["Title: fake", "Flags: real", f"No. Variables: {{len(names)}}", "No. Points: 1", "Variables:"]
    header += [f"\\t{{index}}\\t{{name}}\\tvoltage" for index, name in enumerate(names)]
    values = [0.02] + [0.55] * (len(names) - 1)
    Path("settle.raw").write_bytes(("\\n".join(header) + "\\nBinary:\\n").encode() + struct.pack(f"<{{len(values)}}d", *values))
    sys.exit(0)
for wanted in re.findall(r'^echo "settled (\\S+) \\$&probe"$', deck, flags=re.M):
    print(f"settled {{wanted}} 0.55")
records = re.findall(r'^echo "(\\S+) (\\S+) \\$&\\w+" >> headroom.txt$', deck, flags=re.M)
lines = [f"{{group}} {{name}} {{0.001 if group == 'cm_offset' else 0.25}}" for group, name in records]
if mode == "dropped":
    lines.pop()
if mode != "cut":
    lines.append("end 1.2")
Path("headroom.txt").write_text("\\n".join(lines) + "\\n")
"""


def command(tmp_path, mode="ok", netlist=None):
    tools = tmp_path / "bin"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!{sys.executable}\n" + FAKE_NGSPICE.format(mode=mode))
    script.chmod(0o755)
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.temp 27\n.param vdd=1.2\n")
    environment = dict(
        os.environ,
        PATH=f"{tools}{os.pathsep}{os.environ['PATH']}",
        SIGNOFF_DIR=str(tmp_path / "run"),
        SIGNOFF_HEADER=str(header),
        SIGNOFF_NETLIST=str(netlist or schematic_netlist(tmp_path)),
        SIGNOFF_TEMP="27",
        SIGNOFF_VDD="1.2",
    )
    return subprocess.run([sys.executable, "-m", "icefall.headroom"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_command_prints_its_figures(tmp_path):
    run = command(tmp_path)
    assert run.returncode == 0, run.stderr
    values = {}
    worst = []
    for line in run.stdout.splitlines():
        if line.startswith("worst_device: "):
            worst.append(line)
            continue
        key, equals, number = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        values[key] = float(number)
    assert len(worst) == 1
    assert values["margin_mv"] == pytest.approx(250 - bar_mv(27), abs=1e-3)
    assert values["bottom_vds_mismatch_mv"] == 0
    assert values["cm_offset_int3_mv"] == pytest.approx(1.0)
    deck = (tmp_path / "run" / "run.sp").read_text()
    assert deck.startswith("icefall-step headroom of every device\n* typical\n")
    assert f".include {tmp_path / 'cells.spice'}" in deck
    assert "* spice/integrator.spice comes from the run's netlist" in deck


@pytest.mark.parametrize("mode, message", [
    ("error", "ngspice failed"),
    ("dropped", "records differ from the deck's devices"),
    ("cut", "end record"),
])
def test_command_fails_on_a_bad_run(tmp_path, mode, message):
    run = command(tmp_path, mode)
    assert run.returncode != 0
    assert message in run.stderr
    assert run.stdout == ""


def test_command_fails_on_a_missing_netlist(tmp_path):
    run = command(tmp_path, netlist=tmp_path / "absent.spice")
    assert run.returncode != 0
    assert "absent.spice: file missing" in run.stderr


def test_command_fails_on_an_unparsed_netlist_line(tmp_path):
    netlist = schematic_netlist(tmp_path)
    netlist.write_text(netlist.read_text().replace(".ends cmfb", "rstray control vss 1meg\n.ends cmfb", 1))
    run = command(tmp_path, netlist=netlist)
    assert run.returncode != 0
    assert "unparsed line" in run.stderr


@pytest.mark.parametrize("temperature, message", [(None, "SIGNOFF_TEMP is not set"), ("warm", "not a number")])
def test_command_needs_the_temperature(tmp_path, monkeypatch, temperature, message):
    if temperature is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", temperature)
    with pytest.raises(ResultsError, match=message):
        headroom.numeric_setting("SIGNOFF_TEMP")
