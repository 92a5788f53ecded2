import dataclasses
import re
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


# TRIM RECORD

TRIM = CASES / "trim_record"
TRIM_DIES = Path("runs") / "spec" / "trim"


def trim_copy(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(TRIM, run)
    return run


def flat(lines):
    return " ".join(" ".join(lines).split())


def table_row(lines, label):
    """The cells of the table row whose first cell is label."""
    found = [re.split(r"\s{2,}", line.strip()) for line in lines if line.startswith(label + "  ")]
    assert len(found) == 1, label
    return found[0][1:]


def test_every_die_is_read_in_order():
    dies = records_doc.read_dies(TRIM / TRIM_DIES)
    assert list(dies) == ["typical", "slow_cold", "fast_hot"]
    assert [die.sample for die in dies["typical"]] == list(range(31))
    failed = [(die.corner, die.sample) for corner in dies for die in dies[corner] if not die.figures]
    assert failed == [("fast_hot", 30)]
    assert dies["typical"][7].figures["fc_hz"] == 97.24
    assert dies["typical"][3].figures["code"] == 0


def test_cutoff_extremes_and_their_dies():
    dies = records_doc.read_dies(TRIM / TRIM_DIES)
    found = {corner: records_doc.trim_summary(dies[corner]) for corner in dies}
    extremes = {corner: (summary["least"].sample, summary["least"].figures["fc_hz"],
                         summary["greatest"].sample, summary["greatest"].figures["fc_hz"])
                for corner, summary in found.items()}
    assert extremes == {"typical": (7, 97.24, 22, 104.51), "slow_cold": (12, 94.8, 0, 104.0),
                        "fast_hot": (19, 95.5, 1, 105.6)}


def test_codes_and_the_share_at_the_ends():
    dies = records_doc.read_dies(TRIM / TRIM_DIES)
    found = {corner: records_doc.trim_summary(dies[corner]) for corner in dies}
    assert found["typical"]["codes"] == {0: 1, 6: 16, 7: 13, 15: 1}
    assert found["slow_cold"]["codes"] == {2: 1, 8: 15, 9: 14, 13: 1}
    assert found["fast_hot"]["codes"] == {1: 1, 4: 14, 5: 13, 14: 2}
    # Codes 2 and 13 are two codes from an end, and the failed die has no code
    assert found["typical"]["ends"] == pytest.approx(2 / 31)
    assert found["slow_cold"]["ends"] == 0
    assert found["fast_hot"]["ends"] == pytest.approx(3 / 30)


def test_worst_settle_first_and_last():
    dies = records_doc.read_dies(TRIM / TRIM_DIES)
    worst = {corner: {name: (die.sample, die.figures[name])
                      for name, die in records_doc.trim_summary(dies[corner])["settle"].items()}
             for corner in dies}
    assert worst["typical"] == {"settle_outputs_mv": (0, 0.0931), "settle_bias_mv": (30, 0.0874),
                                "settle_master_vgs_mv": (12, 0.0153)}
    assert worst["slow_cold"] == {"settle_outputs_mv": (30, 0.0712), "settle_bias_mv": (0, 0.0655),
                                  "settle_master_vgs_mv": (1, 0.0121)}
    assert worst["fast_hot"] == {"settle_outputs_mv": (14, 0.0588), "settle_bias_mv": (0, 0.0499),
                                 "settle_master_vgs_mv": (29, 0.0099)}


def test_trim_section_table(tmp_path):
    lines, _ = records_doc.trim_section(TRIM, tmp_path)
    assert table_row(lines, "Dies run") == ["31", "31", "31"]
    assert table_row(lines, "Dies whose run failed") == ["0", "0", "1"]
    assert table_row(lines, "Least cutoff") == ["97.24 Hz (sample 7)", "94.8 Hz (sample 12)", "95.5 Hz (sample 19)"]
    assert table_row(lines, "Greatest cutoff") == ["104.51 Hz (sample 22)", "104 Hz (nominal die)",
                                                   "105.6 Hz (sample 1)"]
    # 104 Hz and 96 Hz stand on the spare row's bounds, and a bound is met
    assert table_row(lines, "Dies outside 95 to 105 Hz (row cutoff)") == ["0", "1", "1"]
    assert table_row(lines, "Dies outside 96 to 104 Hz (row cutoff_spare)") == ["1", "1", "2"]
    assert table_row(lines, "Codes used (code:dies)") == ["0:1, 6:16, 7:13, 15:1", "2:1, 8:15, 9:14, 13:1",
                                                          "1:1, 4:14, 5:13, 14:2"]
    assert table_row(lines, "Dies at code 0, 1, 14 or 15") == ["6.5%", "0.0%", "10.0%"]
    assert table_row(lines, "Largest settle_outputs_mv") == ["0.0931 mV (nominal die)", "0.0712 mV (sample 30)",
                                                             "0.0588 mV (sample 14)"]
    assert table_row(lines, "Largest settle_bias_mv") == ["0.0874 mV (sample 30)", "0.0655 mV (nominal die)",
                                                          "0.0499 mV (nominal die)"]
    assert table_row(lines, "Largest settle_master_vgs_mv") == ["0.0153 mV (sample 12)", "0.0121 mV (sample 1)",
                                                                "0.0099 mV (sample 29)"]
    text = flat(lines)
    assert "--samples 30``" in text and "on commit 5be21c9 with uncommitted changes" in text


def test_cutoff_limits_come_from_the_rows(tmp_path, monkeypatch):
    rows = [dataclasses.replace(entry, min=97, max=103) if entry.name == "cutoff_spare" else entry
            for entry in records_doc.read_rows()]
    monkeypatch.setattr(records_doc, "read_rows", lambda: rows)
    lines, _ = records_doc.trim_section(TRIM, tmp_path)
    # 97.24 Hz is inside, and 96 and 104 Hz are now outside
    assert table_row(lines, "Dies outside 97 to 103 Hz (row cutoff_spare)") == ["1", "3", "2"]
    assert table_row(lines, "Dies outside 95 to 105 Hz (row cutoff)") == ["0", "1", "1"]


def test_a_failed_die_is_listed_and_fails_the_record(tmp_path):
    lines, errors = records_doc.trim_section(TRIM, tmp_path)
    assert len(errors) == 1 and errors[0].startswith("trim at fast_hot, sample 30: trim: ")
    text = flat(lines)
    assert "1 run failed." in text
    assert "Sample 30 at fast_hot failed and said 'trim: build/records/trim/runs/spec/trim/fast_hot_sample_30/corner:" \
        in text
    assert "over the bound of 5 mV'." in text
    assert "see corner/run.log" not in text
    document = tmp_path / "records.rst"
    assert records_doc.main(["trim_record", str(TRIM), "--document", str(document)]) == 1
    assert "Sample 30 at fast_hot failed" in document.read_text()


def test_a_run_with_every_die_says_none_failed(tmp_path):
    run = trim_copy(tmp_path)
    dies = run / TRIM_DIES
    shutil.copy(dies / "fast_hot_sample_29" / "command.log", dies / "fast_hot_sample_30" / "command.log")
    (run / "trim.exit").write_text("0\n")
    lines, errors = records_doc.trim_section(run, tmp_path)
    assert errors == []
    assert "No run failed." in lines
    assert table_row(lines, "Dies whose run failed") == ["0", "0", "0"]
    assert table_row(lines, "Dies at code 0, 1, 14 or 15") == ["6.5%", "0.0%", "9.7%"]
    document = tmp_path / "records.rst"
    assert records_doc.main(["trim_record", str(run), "--document", str(document)]) == 0


def test_an_exit_status_that_no_row_or_die_explains_is_listed(tmp_path):
    run = trim_copy(tmp_path)
    dies = run / TRIM_DIES
    shutil.copy(dies / "fast_hot_sample_29" / "command.log", dies / "fast_hot_sample_30" / "command.log")
    lines, errors = records_doc.trim_section(run, tmp_path)
    assert errors == ["The trim run exited with status 1 and named no missed row."]
    assert "The run did not give every figure." in lines


def test_an_empty_command_log_is_a_failed_run(tmp_path):
    run = trim_copy(tmp_path)
    (run / TRIM_DIES / "typical" / "command.log").write_text("\n")
    lines, errors = records_doc.trim_section(run, tmp_path)
    assert errors[0] == "trim at typical, nominal die: the run printed nothing" and len(errors) == 2
    assert "The nominal die at typical failed and said 'the run printed nothing'." in flat(lines)
    assert table_row(lines, "Dies whose run failed") == ["1", "0", "1"]
    # Samples 3, 14 and 25 tie at 0.03 mV, and the earliest stands
    assert table_row(lines, "Largest settle_outputs_mv")[0] == "0.03 mV (sample 3)"


def replace_line(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def remove_dies(run, pattern):
    folders = list((run / TRIM_DIES).glob(pattern))
    assert folders
    for folder in folders:
        shutil.rmtree(folder)


@pytest.mark.parametrize("spoil, said", [
    (lambda run: (run / TRIM_DIES / "slow_cold_sample_9" / "command.log").unlink(), "file missing"),
    (lambda run: replace_line(run / TRIM_DIES / "typical_sample_5" / "command.log", "fc_hz = 99.", "fc_hz = 9g."),
     "not a number"),
    (lambda run: replace_line(run / TRIM_DIES / "typical_sample_5" / "command.log", "fc_hz = 99.", "fc_hz = nan #"),
     "unparsed line"),
    (lambda run: replace_line(run / TRIM_DIES / "typical" / "command.log", "settle_bias_mv = 0.03",
                              "settle_bias_mv = inf"), "not finite"),
    (lambda run: replace_line(run / TRIM_DIES / "fast_hot_sample_2" / "command.log", "code = 4", "code = 16"),
     "code 16 is not"),
    (lambda run: replace_line(run / TRIM_DIES / "fast_hot_sample_2" / "command.log", "code = 4", "code = 4.5"),
     "code 4.5 is not"),
    (lambda run: replace_line(run / TRIM_DIES / "fast_hot_sample_2" / "command.log", "code = 4", "code = -1"),
     "code -1 is not"),
    (lambda run: replace_line(run / TRIM_DIES / "slow_cold_sample_8" / "command.log", "settle_master_vgs_mv", "settle"),
     "no settle_master_vgs_mv"),
    (lambda run: replace_line(run / TRIM_DIES / "slow_cold_sample_8" / "command.log", "search_runs", "fc_hz"),
     "fc_hz printed twice"),
    (lambda run: remove_dies(run, "fast_hot*"), "trim at fast_hot: 0 of 31 dies ran"),
    (lambda run: remove_dies(run, "typical_sample_30"), "trim at typical: 30 of 31 dies ran, no folder for samples 30"),
    (lambda run: remove_dies(run, "slow_cold"), "no folder for the nominal die"),
    (lambda run: shutil.copytree(run / TRIM_DIES / "typical_sample_1", run / TRIM_DIES / "typical_sample_31"),
     "samples 31 beyond the 30"),
    (lambda run: shutil.copytree(run / TRIM_DIES / "typical", run / TRIM_DIES / "fast_cold"), "not a trim run"),
    (lambda run: (run / "stamp").unlink(), "stamp: file missing"),
])
def test_a_spoilt_run_fails_the_record(tmp_path, spoil, said):
    run = trim_copy(tmp_path)
    spoil(run)
    with pytest.raises(CrossingsError, match=re.escape(said)):
        records_doc.trim_section(run, tmp_path)
    document = tmp_path / "records.rst"
    assert records_doc.main(["trim_record", str(run), "--document", str(document)]) == 1
    assert not document.exists()


def test_a_trim_run_without_its_status_fails(tmp_path):
    run = trim_copy(tmp_path)
    (run / "trim.exit").unlink()
    with pytest.raises(CrossingsError, match="did not finish"):
        records_doc.trim_section(run, tmp_path)


# DOCUMENT

def test_each_section_is_kept_when_another_is_written(tmp_path):
    document = tmp_path / "records.rst"
    records_doc.write_document(document, "thd_sweep", ["THD", "---", "", "first"])
    records_doc.write_document(document, "wide_response", ["Wide", "----", "", "second"])
    text = document.read_text()
    assert "first" in text and "second" in text
    assert text.count("Not run.") == 2
    records_doc.write_document(document, "thd_sweep", ["THD", "---", "", "third"])
    text = document.read_text()
    assert "first" not in text and "third" in text and "second" in text


def test_a_document_without_its_markers_fails(tmp_path):
    document = tmp_path / "records.rst"
    records_doc.write_document(document, "thd_sweep", ["first"])
    document.write_text(document.read_text().replace(".. END CODE_SWEEP", ""))
    with pytest.raises(RecordsError):
        records_doc.write_document(document, "thd_sweep", ["again"])


def test_a_document_older_than_the_trim_record_gains_it(tmp_path):
    document = tmp_path / "records.rst"
    records_doc.write_document(document, "thd_sweep", ["THD", "---", "", "first"])
    records_doc.write_document(document, "code_sweep", ["Codes", "-----", "", "second"])
    records_doc.write_document(document, "wide_response", ["Wide", "----", "", "third"])
    text = document.read_text()
    begin, end = text.index(".. BEGIN TRIM_RECORD"), text.index(".. END TRIM_RECORD") + len(".. END TRIM_RECORD")
    document.write_text(text[:begin] + text[end:])
    records_doc.write_document(document, "code_sweep", ["Codes", "-----", "", "fourth"])
    sections = records_doc.split_document(document.read_text())
    assert sections["thd_sweep"] == ["THD", "---", "", "first"]
    assert sections["code_sweep"] == ["Codes", "-----", "", "fourth"]
    assert sections["wide_response"] == ["Wide", "----", "", "third"]
    assert sections["trim_record"] == ["Trim over mismatch", "------------------", "", "Not run."]


def test_a_document_with_no_section_fails(tmp_path):
    document = tmp_path / "records.rst"
    document.write_text("Records\n=======\n\nNothing here.\n")
    with pytest.raises(RecordsError):
        records_doc.write_document(document, "trim_record", ["again"])
    assert document.read_text() == "Records\n=======\n\nNothing here.\n"


@pytest.mark.parametrize("marker", [".. BEGIN TRIM_RECORD", ".. END TRIM_RECORD"])
def test_a_trim_record_with_one_marker_fails(tmp_path, marker):
    document = tmp_path / "records.rst"
    records_doc.write_document(document, "trim_record", ["first"])
    document.write_text(document.read_text().replace(marker, ""))
    with pytest.raises(RecordsError):
        records_doc.write_document(document, "thd_sweep", ["again"])
