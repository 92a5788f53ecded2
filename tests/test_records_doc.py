import shutil
from pathlib import Path

import pytest

from icefall import records_doc
from icefall.crossings import CrossingsError
from icefall.records_doc import RecordsError

CASES = Path(__file__).resolve().parent / "cases" / "records"


# SIM OUTPUT

def test_figures_at_each_corner_and_amplitude():
    lines = records_doc.bench_lines((CASES / "thd_run" / "transistors.log").read_text(), "thd")
    assert records_doc.figures_at(lines, "thd", "slow_cold", vin_peak=0.1) == {"thd_pct": 4.1694}
    assert records_doc.figures_at(lines, "thd", "slow_cold", vin_peak=0.06) == {"thd_pct": 0.41}
    assert records_doc.figures_at(lines, "thd", "fast_hot", vin_peak=0.06) == {"thd_pct": 0.42496}


@pytest.mark.parametrize("corner, parameters", [("fast_cold", {"vin_peak": 0.06}), ("typical", {}),
                                                ("typical", {"vin_peak": 0.08})])
def test_a_line_not_printed_fails(corner, parameters):
    lines = records_doc.bench_lines((CASES / "thd_run" / "transistors.log").read_text(), "thd")
    with pytest.raises(RecordsError):
        records_doc.figures_at(lines, "thd", corner, **parameters)


@pytest.mark.parametrize("text", [
    "thd typical vin_peak=0.06: thd_pct=0.3x\n",
    "thd typical vin_peak=0.06: thd_pct=nan\n",
    "thd typical vin_peak=0.06: thd_pct=0.4, thd_pct=0.5\n",
    "thd typical vin_peak=six: thd_pct=0.4\n",
])
def test_a_garbled_line_fails(text):
    with pytest.raises(RecordsError):
        records_doc.bench_lines(text, "thd")


@pytest.mark.parametrize("text", [
    "thd typical vin_peak=0.06: ngspice failed\n",
    "thd typical vin_peak=0.06: thd_pct=0.4\nthd typical vin_peak=0.06: thd_pct=0.5\n",
])
def test_a_failed_or_repeated_run_fails(text):
    lines = records_doc.bench_lines(text, "thd")
    with pytest.raises(RecordsError):
        records_doc.figures_at(lines, "thd", "typical", vin_peak=0.06)


def test_a_missed_row_explains_the_exit_status(tmp_path):
    _, status, errors = records_doc.read_sim(CASES / "thd_run", "transistors")
    assert (status, errors) == (1, [])
    text = (CASES / "thd_run" / "transistors.log").read_text()
    (tmp_path / "transistors.log").write_text(text.replace("missed", "met"))
    (tmp_path / "transistors.exit").write_text("1\n")
    _, status, errors = records_doc.read_sim(tmp_path, "transistors")
    assert status == 1 and len(errors) == 1


def test_a_run_without_its_log_or_status_fails(tmp_path):
    with pytest.raises(RecordsError):
        records_doc.read_sim(tmp_path, "model")
    shutil.copy(CASES / "thd_run" / "model.log", tmp_path / "model.log")
    with pytest.raises(CrossingsError):
        records_doc.read_sim(tmp_path, "model")
    (tmp_path / "model.exit").write_text("zero\n")
    with pytest.raises(CrossingsError):
        records_doc.read_sim(tmp_path, "model")


def test_trim_code_of_the_trim_run(tmp_path):
    assert records_doc.trim_code(CASES / "trim_run") == 6
    text = (CASES / "trim_run" / "trim.log").read_text()
    (tmp_path / "trim.log").write_text(text.replace("code=6", "code=6.5"))
    (tmp_path / "trim.exit").write_text("0\n")
    with pytest.raises(RecordsError):
        records_doc.trim_code(tmp_path)


def test_a_failed_trim_run_gives_no_code(tmp_path):
    (tmp_path / "trim.log").write_text("trim typical: ngspice failed\n")
    (tmp_path / "trim.exit").write_text("1\n")
    with pytest.raises(RecordsError):
        records_doc.trim_code(tmp_path)


# THD SECTION

def test_thd_section_sets_the_model_beside_the_transistors(tmp_path):
    lines, errors = records_doc.thd_section(CASES / "thd_run", tmp_path)
    text = "\n".join(lines)
    assert errors == []
    assert "At slow_cold the model's THD reaches 2% at 95 mV" in text
    assert "At typical the model's THD reaches 2% at 91 mV" in text
    assert "At fast_hot the model's THD stays within 2% up to 150 mV." in text
    assert "3 of the figures above miss their rows." in text
    assert "The transistors' THD at 100 mV is 4.1694 % at slow_cold, against the stretch limit" in " ".join(lines)
    assert "The model's THD at 100 mV is 2.93 % at typical" in " ".join(lines)
    assert "on commit 41640e2." in " ".join(lines)
    plot = tmp_path / records_doc.PLOTS["thd_sweep"]
    assert 0 < plot.stat().st_size < 60_000


def test_thd_section_lists_a_corner_that_gave_nothing(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "thd_run", run)
    log = run / "model.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("model_thd fast_hot")))
    lines, errors = records_doc.thd_section(run, tmp_path)
    assert errors == ["no line for model_thd at fast_hot"]
    assert "The run did not give every figure." in lines


# DOCUMENT

def test_each_section_is_kept_when_another_is_written(tmp_path):
    document = tmp_path / "records.rst"
    records_doc.write_document(document, "thd_sweep", ["THD", "---", "", "first"])
    records_doc.write_document(document, "wide_response", ["Wide", "----", "", "second"])
    text = document.read_text()
    assert "first" in text and "second" in text
    assert text.count("Not run.") == 1
    records_doc.write_document(document, "thd_sweep", ["THD", "---", "", "third"])
    text = document.read_text()
    assert "first" not in text and "third" in text and "second" in text


def test_a_document_without_its_markers_fails(tmp_path):
    document = tmp_path / "records.rst"
    records_doc.write_document(document, "thd_sweep", ["first"])
    document.write_text(document.read_text().replace(".. END CODE_SWEEP", ""))
    with pytest.raises(RecordsError):
        records_doc.write_document(document, "thd_sweep", ["again"])
