import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from icefall import crossings
from icefall.crossings import CrossingsError, Row

ROOT = Path(__file__).resolve().parents[1]
CORNERS = [corner["name"] for corner in tomllib.loads(crossings.CROSSINGS_CONFIG.read_text())["corner"]]
MAIN_CORNERS = [corner["name"] for corner in crossings.read_corners(crossings.MAIN_CONFIG)]
STAMP = "date = 2026-12-25 04:00 UTC\nsignoff = signoff 1.6c\ncommit = 016f56c-dirty\n"

# Figures within every limit, as signoff sim prints them
FIGURES = {
    "trim": "code=8, fc_trim_search_hz=100.2, fc_hz=101.5",
    "response": "fc_hz=108.1, slope_db_dec=-28.5, gain_10hz_db=-0.17",
    "headroom": "margin_mv=12.5, cm_offset_int1_mv=-3.2",
    "stability": "phase_margin_deg=75.4, servo_phase_margin_deg=55.7",
    "startup": "settle_ms=2.33",
}


def generate(section, folder, document, *options):
    return subprocess.run(
        [sys.executable, "-m", "icefall.crossings", section, str(folder), "--document", str(document),
         *options],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )


def write_run(folder, corner, bench, line=None, status=0):
    text = line if line is not None else f"{bench} {corner}: {FIGURES[bench]}"
    (folder / f"{corner}.{bench}.log").write_text(
        f"{text}\nNot a sign-off. Schematic of bias; runs in build/crossings/{corner}.{bench}/spec\n")
    (folder / f"{corner}.{bench}.exit").write_text(f"{status}\n")


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "crossings"
    folder.mkdir()
    (folder / "stamp").write_text(STAMP)
    for corner in CORNERS:
        for bench in crossings.SHORT_BENCHES:
            write_run(folder, corner, bench)
    return folder


def section(document, name):
    return "\n".join(crossings.split_document(Path(document).read_text())[name])


# CONFIGURATION

def test_crossings_configuration_follows_the_main_one():
    main = tomllib.loads(crossings.MAIN_CONFIG.read_text())
    locked = tomllib.loads((ROOT / main["include"]).read_text())
    own = tomllib.loads(crossings.CROSSINGS_CONFIG.read_text())
    assert (own["kind"], own["kit"]) == (locked["kind"], locked["kit"])
    assert own["cell"] == main["cell"]
    assert own["bench"] == main["bench"]
    assert own["spice"] == main["spice"]
    assert "spec" not in own and "include" not in own


def test_crossings_lie_in_the_ranges_and_are_no_sign_off_corner():
    locked = tomllib.loads((ROOT / "signoff" / "icefall_step.limits.toml").read_text())["corner"]
    keys = ("process", "vdd", "temp", "res", "cap", "hbt")
    signed = {tuple(corner.get(key) for key in keys) for corner in locked}
    own = tomllib.loads(crossings.CROSSINGS_CONFIG.read_text())["corner"]
    assert len(own) == 4
    for corner in own:
        for key in keys:
            assert corner[key] in {other.get(key) for other in locked}
        assert tuple(corner[key] for key in keys) not in signed


# FIGURE LINES

def test_figure_line_parsed():
    text = ("response fast_hot_low_supply: fc_hz=122.88, slope_db_dec=-27.798, gain_10hz_db=-2.0343e-01\n"
            "Not a sign-off. Schematic of bias; runs in build/crossings/x/spec\n")
    figures = crossings.parse_figures(text, "response", "fast_hot_low_supply")
    assert figures == {"fc_hz": 122.88, "slope_db_dec": -27.798, "gain_10hz_db": -0.20343}


def test_figure_line_of_another_corner_is_not_taken():
    with pytest.raises(CrossingsError, match="no line"):
        crossings.parse_figures("response fast_hot: fc_hz=122.88\n", "response", "fast_hot_low_supply")


@pytest.mark.parametrize("line", [
    "fc_hz=abc",
    "fc_hz 122.88",
    "fc_hz=nan",
    "fc_hz=1, fc_hz=2",
    "fc_hz=122.88 slope_db_dec=-27.8",
])
def test_garbled_figure_line_raises(line):
    with pytest.raises(CrossingsError):
        crossings.parse_figures(f"response typical: {line}\n", "response", "typical")


def test_figure_line_printed_twice_raises():
    text = "startup typical: settle_ms=2.3\nstartup typical: settle_ms=2.4\n"
    with pytest.raises(CrossingsError, match="2 lines"):
        crossings.parse_figures(text, "startup", "typical")


# LIMITS

@pytest.mark.parametrize("value, met", [
    (95.0, True), (95.001, True), (94.999, False),
    (105.0, True), (104.999, True), (105.001, False),
])
def test_limit_judged_at_both_ends(value, met):
    row = Row("cutoff", "trim.fc_hz", min=95, max=105, unit="Hz")
    assert row.met(value) is met
    assert crossings.status_of(row, value) == ("met" if met else "missed")


def test_lone_bounds():
    least = Row("headroom", "headroom.margin_mv", min=0)
    most = Row("startup", "startup.settle_ms", max=100)
    assert least.met(0.0) and least.met(1e6) and not least.met(-0.001)
    assert most.met(100.0) and most.met(-1.0) and not most.met(100.001)


def test_stretch_status():
    row = Row("psrr_stretch", "psrr.psrr_db", min=55, stretch=True)
    assert crossings.status_of(row, 54.9) == "stretch missed"
    assert crossings.status_of(row, 55.0) == "stretch met"


def test_rows_that_bind_a_crossing_come_from_the_configuration():
    rows = crossings.crossing_rows(crossings.read_rows())
    binding = {row.name: row.figure for row in rows if row.figure.split(".")[0] in crossings.SHORT_BENCHES}
    assert binding == {
        "cutoff": "trim.fc_hz",
        "cutoff_spare": "trim.fc_hz",
        "slope": "response.slope_db_dec",
        "passband": "response.gain_10hz_db",
        "cmfb_stability": "stability.phase_margin_deg",
        "startup": "startup.settle_ms",
        "headroom": "headroom.margin_mv",
        "servo_stability": "stability.servo_phase_margin_deg",
    }
    locked = tomllib.loads((ROOT / "signoff" / "icefall_step.limits.toml").read_text())["spec"]
    cutoff = next(row for row in rows if row.name == "cutoff")
    locked_cutoff = next(entry for entry in locked if entry["name"] == "cutoff")
    assert (cutoff.min, cutoff.max) == (locked_cutoff["min"], locked_cutoff["max"])


# SAMPLES

SAMPLES = {1: 44.0, 2: 41.0, 3: 47.0, 4: 45.0}


@pytest.mark.parametrize("order", [sorted(SAMPLES), sorted(SAMPLES, reverse=True)])
def test_worst_mean_and_spread_at_least(order):
    samples = {number: SAMPLES[number] for number in order}
    result = crossings.worst_sample(samples, [Row("psrr", "psrr.psrr_db", min=40)])
    assert result["worst"] == 41.0 and result["worst_sample"] == 2
    assert result["mean"] == pytest.approx(44.25)
    assert result["deviation"] == pytest.approx(2.5)
    assert result["count"] == 4


@pytest.mark.parametrize("order", [sorted(SAMPLES), sorted(SAMPLES, reverse=True)])
def test_worst_mean_and_spread_at_most(order):
    samples = {number: SAMPLES[number] for number in order}
    result = crossings.worst_sample(samples, [Row("code_step", "tune.step_max_pct", max=50)])
    assert result["worst"] == 47.0 and result["worst_sample"] == 3
    assert result["deviation"] == pytest.approx(statistics.stdev(SAMPLES.values()))


def test_stretch_row_does_not_choose_the_worst():
    rows = [Row("low", "x.y", min=40), Row("high", "x.y", max=46, stretch=True)]
    assert crossings.worst_sample(SAMPLES, rows)["worst_sample"] == 2


def test_one_sample_has_no_spread():
    with pytest.raises(CrossingsError):
        crossings.worst_sample({1: 44.0}, [Row("psrr", "psrr.psrr_db", min=40)])


# CROSSINGS SECTION

def test_clean_runs_pass(runs, tmp_path):
    document = tmp_path / "crossings.rst"
    result = generate("crossings", runs, document)
    assert result.returncode == 0, result.stderr
    text = section(document, "crossings")
    for corner in CORNERS:
        assert f"\n{corner}\n" in text
    assert "Every figure that a row judges met its limits." in text
    assert "missed" not in text and "failed" not in text
    assert "on commit 016f56c with uncommitted changes" in text
    assert section(document, "mismatch").endswith("Not run.")


def test_miss_is_written_and_not_a_failure(runs, tmp_path):
    corner = CORNERS[0]
    write_run(runs, corner, "trim", f"trim {corner}: code=3, fc_trim_search_hz=101.7, fc_hz=104.6")
    document = tmp_path / "crossings.rst"
    result = generate("crossings", runs, document)
    assert result.returncode == 0, result.stderr
    text = section(document, "crossings")
    assert "1 figure missed its limit." in text
    assert f"trim.fc_hz is 104.6 Hz at {corner}" in text
    assert "(row cutoff_spare)" in text and "(row cutoff)" not in text
    table_lines = [line for line in text.splitlines() if line.startswith(("trim ", "response ", "headroom "))]
    assert len([line for line in table_lines if "missed" in line]) == 1


def test_missing_figure_fails(runs, tmp_path):
    corner = CORNERS[1]
    write_run(runs, corner, "startup", f"startup {corner}: settle_s=0.0023")
    document = tmp_path / "crossings.rst"
    result = generate("crossings", runs, document)
    assert result.returncode != 0
    assert "settle_ms missing" in result.stderr
    assert f"The startup bench printed no settle_ms at {corner}." in section(document, "crossings")


def test_garbled_line_fails(runs, tmp_path):
    corner = CORNERS[2]
    line = f"response {corner}: fc_hz=108.1, slope_db_dec=-28.5 gain_10hz_db=-0.17"
    write_run(runs, corner, "response", line)
    document = tmp_path / "crossings.rst"
    result = generate("crossings", runs, document)
    assert result.returncode != 0
    assert "unparsed figure" in result.stderr
    assert f"The response bench gave no figures at {corner}." in section(document, "crossings")


def test_failed_run_fails(runs, tmp_path):
    corner = CORNERS[3]
    message = "the command of bench trim exited with 1: trim: ngspice failed"
    write_run(runs, corner, "trim", f"trim {corner}: {message}", status=1)
    document = tmp_path / "crossings.rst"
    result = generate("crossings", runs, document)
    assert result.returncode != 0
    text = section(document, "crossings")
    assert "run failed" in text
    assert message in " ".join(text.split())


def test_failed_run_with_figures_still_fails(runs, tmp_path):
    corner = CORNERS[0]
    write_run(runs, corner, "stability", status=1)
    assert generate("crossings", runs, tmp_path / "crossings.rst").returncode != 0


def test_run_that_did_not_finish_fails(runs, tmp_path):
    (runs / f"{CORNERS[0]}.headroom.exit").unlink()
    assert generate("crossings", runs, tmp_path / "crossings.rst").returncode != 0


def test_run_not_made_says_not_run(runs, tmp_path):
    (runs / f"{CORNERS[1]}.trim.log").unlink()
    document = tmp_path / "crossings.rst"
    result = generate("crossings", runs, document)
    assert result.returncode != 0
    assert f"The trim bench was not run at {CORNERS[1]}." in section(document, "crossings")


def test_missing_stamp_fails(runs, tmp_path):
    (runs / "stamp").write_text("date = 2026-12-25 04:00 UTC\nsignoff = \ncommit = 016f56c\n")
    document = tmp_path / "crossings.rst"
    assert generate("crossings", runs, document).returncode != 0
    assert not document.exists()


# MISMATCH SECTION

def write_mismatch(folder, rows, count, status=1, log="row psrr, missed on the schematic: 39.6 dB\n"):
    folder.mkdir(exist_ok=True)
    (folder / "stamp").write_text(STAMP)
    (folder / "exit").write_text(f"{status}\n")
    (folder / "sim.log").write_text(log)
    spec = folder / "runs" / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},dB,schematic" for row, where, value in rows]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")


def sample_values(count):
    rows = []
    for offset, corner in enumerate(MAIN_CORNERS):
        rows.append(("psrr", corner, 60.0))
        for sample in range(1, count + 1):
            value = 40.0 + offset + 2 * sample
            where = f"{corner} sample {sample}"
            rows += [("psrr", where, value), ("psrr_stretch", where, value)]
            rows.append(("code_step_mismatch", where, 3.0 + 0.1 * sample))
    return rows


def mismatch_row(document, figure, corner):
    lines = [line.split() for line in section(document, "mismatch").splitlines()]
    return next(line for line in lines if line[:2] == [figure, corner])


def test_mismatch_statistics(tmp_path):
    folder = tmp_path / "mismatch"
    write_mismatch(folder, sample_values(3), 3)
    document = tmp_path / "crossings.rst"
    result = generate("mismatch", folder, document, "--samples", "3")
    assert result.returncode == 0, result.stderr
    psrr = mismatch_row(document, "psrr.psrr_db", MAIN_CORNERS[0])
    assert psrr[2:8] == ["3", "of", "3", "42", "1", "44"]
    assert float(psrr[8]) == pytest.approx(2.0)
    step = mismatch_row(document, "tune.step_max_pct", MAIN_CORNERS[-1])
    assert step[5:8] == ["3.3", "3", "3.2"]
    assert section(document, "crossings").endswith("Not run.")


def test_mismatch_of_one_bench_lists_the_other_as_not_run(tmp_path):
    folder = tmp_path / "mismatch"
    rows = [row for row in sample_values(3) if row[0] != "code_step_mismatch"]
    write_mismatch(folder, rows, 3)
    document = tmp_path / "crossings.rst"
    result = generate("mismatch", folder, document, "--samples", "3", "--benches", "psrr")
    assert result.returncode == 0, result.stderr
    assert mismatch_row(document, "psrr.psrr_db", MAIN_CORNERS[1])[5] == "43"
    step = mismatch_row(document, "tune.step_max_pct", MAIN_CORNERS[0])
    assert step[2:5] == ["0", "of", "3"] and step[-2:] == ["not", "run"]
    assert "left out the tune bench" in section(document, "mismatch")


def test_mismatch_of_one_bench_still_needs_its_samples(tmp_path):
    folder = tmp_path / "mismatch"
    rows = [row for row in sample_values(3) if row[0] == "code_step_mismatch"]
    write_mismatch(folder, rows, 3)
    result = generate("mismatch", folder, tmp_path / "crossings.rst", "--samples", "3", "--benches", "psrr")
    assert result.returncode != 0


def test_mismatch_of_an_unknown_bench_fails(tmp_path):
    folder = tmp_path / "mismatch"
    write_mismatch(folder, sample_values(3), 3)
    result = generate("mismatch", folder, tmp_path / "crossings.rst", "--samples", "3", "--benches", "thd")
    assert result.returncode != 0
    assert "mismatch benches" in result.stderr


def test_mismatch_missing_sample_fails(tmp_path):
    folder = tmp_path / "mismatch"
    dropped = ("code_step_mismatch", f"{MAIN_CORNERS[1]} sample 2")
    rows = [row for row in sample_values(3) if row[:2] != dropped]
    write_mismatch(folder, rows, 3)
    document = tmp_path / "crossings.rst"
    result = generate("mismatch", folder, document, "--samples", "3")
    assert result.returncode != 0
    said = f"No value of tune.step_max_pct came from samples 2 at {MAIN_CORNERS[1]}."
    assert said in section(document, "mismatch")


def test_mismatch_garbled_value_fails(tmp_path):
    folder = tmp_path / "mismatch"
    write_mismatch(folder, sample_values(2) + [("psrr", f"{MAIN_CORNERS[0]} sample 3", "4o.2")], 3)
    assert generate("mismatch", folder, tmp_path / "crossings.rst", "--samples", "3").returncode != 0


def test_mismatch_failed_sample_fails(tmp_path):
    folder = tmp_path / "mismatch"
    log = f"tune {MAIN_CORNERS[1]} sample 2: the deck failed, see run.log\n"
    write_mismatch(folder, sample_values(3), 3, log=log)
    result = generate("mismatch", folder, tmp_path / "crossings.rst", "--samples", "3")
    assert result.returncode != 0
    assert "the deck failed" in result.stderr


def test_mismatch_exit_without_a_missed_row_fails(tmp_path):
    folder = tmp_path / "mismatch"
    write_mismatch(folder, sample_values(3), 3, log="")
    assert generate("mismatch", folder, tmp_path / "crossings.rst", "--samples", "3").returncode != 0


# DOCUMENT

def test_each_target_keeps_the_other_section(runs, tmp_path):
    document = tmp_path / "crossings.rst"
    assert generate("crossings", runs, document).returncode == 0
    folder = tmp_path / "mismatch"
    write_mismatch(folder, sample_values(3), 3)
    assert generate("mismatch", folder, document, "--samples", "3").returncode == 0
    mismatch = section(document, "mismatch")
    corner = CORNERS[0]
    write_run(runs, corner, "startup", f"startup {corner}: settle_ms=7.5")
    assert generate("crossings", runs, document).returncode == 0
    assert section(document, "mismatch") == mismatch
    assert "7.5" in section(document, "crossings")
    text = document.read_text()
    assert text.splitlines()[3].startswith("This note is generated by ``make crossings`` and ``make mismatch``")
    assert "icefall/crossings.py" in text.split("\n\n")[1]


def test_damaged_document_is_left_alone(runs, tmp_path):
    document = tmp_path / "crossings.rst"
    document.write_text("Crossings and mismatch\n======================\n\nEdited by hand.\n")
    assert generate("crossings", runs, document).returncode != 0
    assert document.read_text().endswith("Edited by hand.\n")

