import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from icefall.headroom import (
    Instance,
    NetlistError,
    deck,
    expand,
    group_of,
    parse_subcircuits,
    read_library,
    top_instance,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "headroom"
BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19


def generate(*arguments):
    return subprocess.run([sys.executable, "-m", "icefall.headroom", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def post(folder, temperature="27"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_TEMP", None)
    if temperature is not None:
        environment["SIGNOFF_TEMP"] = temperature
    return subprocess.run([sys.executable, "-m", "icefall.post", "headroom"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def post_output(folder, temperature="27"):
    run = post(folder, temperature)
    assert run.returncode == 0, run.stderr
    figures = {}
    worst = []
    for line in run.stdout.splitlines():
        if line.startswith("worst_device: "):
            worst.append(line.removeprefix("worst_device: "))
            continue
        key, equals, number = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        figures[key] = float(number)
    assert len(worst) == 1
    return figures, worst[0]


def bar_mv(celsius):
    return 1e3 * (4 * BOLTZMANN_OVER_CHARGE * (celsius + 273.15) + 0.05)


def devices_of_case(name, sources):
    folder = CASES / name
    return expand(read_library(folder, sources), top_instance(folder))


# COMMITTED DECK

def test_committed_deck_is_the_generators_output():
    run = generate()
    assert run.returncode == 0, run.stderr
    assert (ROOT / "benches" / "headroom.sp").read_text() == run.stdout


def test_filter_deck_reads_every_grouped_device_once():
    run = generate()
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[0] == "icefall-step headroom of every device"
    assert "tran 100u 20m" in lines
    assert "vdrive drive vss dc 0" in lines
    records = [line.split()[1:3] for line in lines if line.startswith("echo \"margin ") or
               line.startswith("echo \"cmfb_diode ")]
    paths = [path for _, path in records]
    assert len(paths) == len(set(paths))
    assert not [path for path in paths if path.startswith("xdut.xint3.xstage3.")]
    assert sorted(path for group, path in records if group == '"cmfb_diode') == sorted(
        f"xdut.xint{k}.xcmfb.{name}" for k in (1, 2, 3) for name in ("xcontrol", "xsense"))
    for k in (1, 2):
        assert f"xdut.xint{k}.xstage3.xa_inp" in paths
    assert not [path for path in paths if any(word in path for word in ("steer", "dump", "inverter"))]
    for name in ("int1", "int2", "int3"):
        assert f'echo "cm_offset_{name}_mv = $&cm_offset_{name}_mv"' in lines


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


def test_deck_lines_of_a_small_hierarchy():
    devices = devices_of_case("two_levels", ("spice/pair.spice", "spice/top.spice"))
    lines = deck(devices).splitlines()
    assert lines.count("let vds = @n.xdut.xsecond.xright.nsg13_lv_pmos[vds]") == 1
    assert lines.count("let vds = @n.xdut.xload_p.nsg13_lv_nmos[vds]") == 1
    assert lines.count('echo "margin xdut.xload_p $&vds" >> headroom.txt') == 1
    assert sum(line.startswith("let vds = ") for line in lines) == 7
    assert lines.count("unlet vds") == 7
    assert lines[-3] == 'echo "end $&stop" >> headroom.txt'


def test_rules_sort_the_devices():
    devices = devices_of_case("rules", ("spice/cells.spice",))
    groups = {device.name: group_of(device) for device in devices}
    assert groups == {
        "xdut.xbias.xunit": "margin",
        "xdut.xbias.xbit_steer": None,
        "xdut.xbias.xbit_dump": None,
        "xdut.xbias.xcode.xup": None,
        "xdut.xbias.xcode.xdown": None,
        "xdut.xbias.xcompensation": None,
        "xdut.xbias.xfixed_unit1": None,
        "xdut.xbias.xfixed_cascode": "margin",
        "xdut.xbias.xint1_stage2": None,
        "xdut.xbias.xint1_stage2_cascode": "margin",
        "xdut.xbias.xmaster_lift": "margin",
        "xdut.xint1.xstage1.xtail": "margin",
        "xdut.xint1.xstage1.xinput": "margin",
        "xdut.xint1.xstage3.xtail": "margin",
        "xdut.xint1.xstage3.xinput": "margin",
        "xdut.xint1.xcmfb.xcontrol": "cmfb_diode",
        "xdut.xint1.xcmfb.xsense": "cmfb_diode",
        "xdut.xint1.xcmfb.xsense_pair": "margin",
        "xdut.xint1.xload": "margin",
        "xdut.xint3.xstage1.xtail": "margin",
        "xdut.xint3.xstage1.xinput": "margin",
        "xdut.xint3.xstage3.xtail": None,
        "xdut.xint3.xstage3.xinput": None,
        "xdut.xint3.xcmfb.xcontrol": "cmfb_diode",
        "xdut.xint3.xcmfb.xsense": "cmfb_diode",
        "xdut.xint3.xcmfb.xsense_pair": "margin",
        "xdut.xint3.xload": "margin",
    }


@pytest.mark.parametrize("case, message", [
    ("unknown_subcircuit", "unknown subcircuit amplifier"),
    ("port_mismatch", "has 5 nodes, buffer has 4 ports"),
])
def test_broken_hierarchy_fails(case, message):
    library = read_library(CASES / case, ("cells.spice",))
    with pytest.raises(NetlistError, match=message):
        expand(library, Instance("xdut", ("vdd", "vss", "in", "out"), "top", "bench:1"))


def test_unparsed_line_fails():
    with pytest.raises(NetlistError, match=r"cells.spice:2: unparsed line"):
        read_library(CASES / "unparsed_line", ("cells.spice",))


@pytest.mark.parametrize("text, message", [
    (".subckt a x\n.subckt b y\n.ends\n.ends\n", "inside a"),
    (".subckt a x\n", "no .ends"),
    ("xstray a b c\n", "outside a subcircuit"),
    ("+ a b\n", "continuation"),
    (".subckt a x\n.ends b\n", "does not close a"),
])
def test_malformed_files_fail(text, message):
    with pytest.raises(NetlistError, match=message):
        parse_subcircuits(text, "case.spice")


def copy_of_project(folder):
    for part in ("spice", "benches"):
        shutil.copytree(ROOT / part, folder / part)
    return folder


@pytest.mark.parametrize("old, new, message", [
    ("gm_cell\n", "gm_stage\n", "unknown subcircuit gm_stage"),
    ("xstage2 vdd in2p in2n outp outn bias2 gm_cell", "xstage2 vdd in2p in2n outp bias2 gm_cell", "5 nodes"),
])
def test_generator_exits_non_zero_on_a_broken_block(tmp_path, old, new, message):
    project = copy_of_project(tmp_path)
    integrator = project / "spice" / "integrator.spice"
    text = integrator.read_text()
    assert old in text
    integrator.write_text(text.replace(old, new, 1))
    run = generate(str(project))
    assert run.returncode != 0
    assert message in run.stderr
    assert run.stdout == ""


def test_generator_exits_non_zero_on_an_unparsed_line(tmp_path):
    project = copy_of_project(tmp_path)
    cmfb = project / "spice" / "cmfb.spice"
    cmfb.write_text(cmfb.read_text().replace(".ends cmfb", "rstray control vss 1meg\n.ends cmfb", 1))
    run = generate(str(project))
    assert run.returncode != 0
    assert "unparsed line" in run.stderr


def test_generator_follows_a_changed_block(tmp_path):
    project = copy_of_project(tmp_path)
    cmfb = project / "spice" / "cmfb.spice"
    cmfb.write_text(cmfb.read_text().replace(
        ".ends cmfb", "xspare spare control vss vss sg13_lv_nmos w=1u l=10u\n.ends cmfb", 1))
    run = generate(str(project))
    assert run.returncode == 0, run.stderr
    assert run.stdout != (ROOT / "benches" / "headroom.sp").read_text()
    for k in (1, 2, 3):
        assert f"let vds = @n.xdut.xint{k}.xcmfb.xspare.nsg13_lv_nmos[vds]" in run.stdout


# POST SCRIPT

def test_post_worst_device_first():
    figures, worst = post_output(CASES / "post_worst_first")
    assert worst == "xdut.xint1.xstage2.xa_inp"
    assert figures == {
        "margin_mv": pytest.approx(180 - bar_mv(27), abs=1e-3),
        "cmfb_diode_margin_mv": pytest.approx(120 - bar_mv(27), abs=1e-3),
    }


def test_post_worst_device_last():
    figures, worst = post_output(CASES / "post_worst_last", temperature="70")
    assert worst == "xdut.xint3.xload_p"
    assert figures == {
        "margin_mv": pytest.approx(100 - bar_mv(70), abs=1e-3),
        "cmfb_diode_margin_mv": pytest.approx(110 - bar_mv(70), abs=1e-3),
    }


def test_post_bar_follows_the_temperature():
    cold, _ = post_output(CASES / "post_worst_first", temperature="0")
    hot, _ = post_output(CASES / "post_worst_first", temperature="70")
    assert cold["margin_mv"] - hot["margin_mv"] == pytest.approx(4e3 * BOLTZMANN_OVER_CHARGE * 70, abs=1e-3)


@pytest.mark.parametrize("case, message", [
    ("post_empty", "empty"),
    ("post_garbled", "not a number"),
    ("post_unknown_group", "unknown group switch"),
    ("post_unfound_device", "2 fields"),
    ("post_cut_short", "end record"),
    ("post_twice", "recorded twice"),
])
def test_post_bad_file_fails(case, message):
    run = post(CASES / case)
    assert run.returncode != 0
    assert message in run.stderr
    assert run.stdout == ""


def test_post_missing_file_fails(tmp_path):
    run = post(tmp_path)
    assert run.returncode != 0
    assert "headroom.txt" in run.stderr and "missing" in run.stderr


def test_post_short_transient_fails(tmp_path):
    text = (CASES / "post_worst_first" / "headroom.txt").read_text()
    (tmp_path / "headroom.txt").write_text(text.replace("end 0.02", "end 0.0123"))
    run = post(tmp_path)
    assert run.returncode != 0
    assert "transient stopped" in run.stderr


def test_post_group_without_devices_fails(tmp_path):
    lines = (CASES / "post_worst_first" / "headroom.txt").read_text().splitlines()
    (tmp_path / "headroom.txt").write_text("\n".join(line for line in lines if "cmfb_diode" not in line) + "\n")
    run = post(tmp_path)
    assert run.returncode != 0
    assert "no device in group cmfb_diode" in run.stderr


@pytest.mark.parametrize("temperature, message", [(None, "SIGNOFF_TEMP is not set"), ("warm", "not a number")])
def test_post_needs_the_temperature(temperature, message):
    run = post(CASES / "post_worst_first", temperature=temperature)
    assert run.returncode != 0
    assert message in run.stderr
