import argparse
import math
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from icefall import measure, post, records  # noqa: E402
from icefall.figures import add  # noqa: E402
from icefall.crossings import (  # noqa: E402
    FIGURE, MAIN_CONFIG, CrossingsError, bullets, counted, heading, number, paragraph, ran_sentence,
    read_exit, read_rows, read_stamp, read_toml, sentence, shown, simple_table, status_of,
)
from icefall.trim import TARGET_HZ, TRIM_TEMP, TRIM_VDD  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOCUMENT = ROOT / "doc" / "records.rst"
RECORDS_CONFIG = ROOT / "crossings" / "icefall_step_records.toml"
CORNERS = ("typical", "slow_cold", "fast_hot")
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SECTIONS = ("thd_sweep", "code_sweep", "wide_response", "trim_record")
TITLES = {"thd_sweep": "THD against amplitude", "code_sweep": "Cutoff against code",
          "wide_response": "Wide response", "trim_record": "Trim over mismatch"}
PLOTS = {"thd_sweep": "thd_amplitude.png", "code_sweep": "cutoff_code.png", "wide_response": "response_wide.png"}
TITLE = "Records"
TRIM_SAMPLES = 30
SETTLE_FIGURES = ("settle_outputs_mv", "settle_bias_mv", "settle_master_vgs_mv")
END_CODES = (records.CODES[0], records.CODES[0] + 1, records.CODES[-1] - 1, records.CODES[-1])
COMMAND_FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
DIE = re.compile(rf"^(?P<corner>{'|'.join(CORNERS)})(?:_sample_(?P<sample>[1-9][0-9]*))?$")
LINE = re.compile(r"^(?P<bench>[a-z][a-z0-9_]*) (?P<where>[a-z][a-z0-9_]*(?: [a-z][a-z0-9_]*=\S+)*): (?P<rest>.*)$")


class RecordsError(CrossingsError):
    pass


# SIM OUTPUT

def bench_lines(text, bench):
    """Every figure line of a bench in a `signoff sim` log: ((corner, parameters), figures) pairs."""
    lines = []
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match is None or match["bench"] != bench:
            continue
        corner, *settings = match["where"].split(" ")
        parameters = {}
        for setting in settings:
            name, _, value = setting.partition("=")
            try:
                parameters[name] = float(value)
            except ValueError:
                raise RecordsError(f"{bench} at {match['where']}: {value!r} is not a number") from None
        items = match["rest"].split(", ")
        if not all(FIGURE.match(item.strip()) for item in items):
            # A line that carries no figures says why the run failed
            lines.append(((corner, parameters), match["rest"].strip()))
            continue
        figures = {}
        for item in items:
            name, text = FIGURE.match(item.strip()).groups()
            try:
                add(figures, name, text)
            except ValueError as error:
                raise RecordsError(f"{bench} at {match['where']}: {name}, {error}") from None
        lines.append(((corner, parameters), figures))
    return lines


def figures_at(lines, bench, corner, **parameters):
    """The figures of the one line at a corner and parameters."""
    found = [figures for (where, settings), figures in lines
             if where == corner and set(settings) == set(parameters)
             and all(math.isclose(settings[name], value, rel_tol=1e-9) for name, value in parameters.items())]
    shown_at = corner + "".join(f" {name}={value:g}" for name, value in parameters.items())
    if not found:
        raise RecordsError(f"no line for {bench} at {shown_at}")
    if len(found) > 1:
        raise RecordsError(f"{len(found)} lines for {bench} at {shown_at}")
    if isinstance(found[0], str):
        raise RecordsError(f"{bench} at {shown_at} said {found[0]!r}")
    return found[0]


def figure(figures, name, where):
    if name not in figures:
        raise RecordsError(f"{where} printed no {name}")
    return figures[name]


def read_sim(folder, name):
    """Log text of one `signoff sim` run and the errors that its exit status shows."""
    log = Path(folder) / f"{name}.log"
    if not log.is_file():
        raise RecordsError(f"{log}: file missing")
    text = log.read_text()
    status = read_exit(Path(folder) / f"{name}.exit")
    missed_row = any(line.startswith("row ") and ", missed" in line for line in text.splitlines())
    errors = []
    if status != 0 and not missed_row:
        errors.append(f"The {name} run exited with status {status} and named no missed row.")
    return text, status, errors


def run_folder(folder, bench, corner):
    """The one run folder of a bench at a corner under a `signoff sim` output folder."""
    found = sorted((Path(folder) / "spec" / bench).glob(f"{corner}*"))
    found = [path for path in found if path.name == corner or path.name.startswith(f"{corner}_")]
    if len(found) != 1:
        raise RecordsError(f"{len(found)} run folders of {bench} at {corner} under {folder}")
    return found[0]


def row(rows, name):
    for entry in rows:
        if entry.name == name:
            return entry
    raise RecordsError(f"the configuration has no row {name}")


def thd_rows(config=MAIN_CONFIG, root=ROOT):
    """The THD rows with their amplitudes in mV, from the [[spec]] entries' vin_peak."""
    table = read_toml(config)
    included = table.get("include", [])
    entries = list(table.get("spec", []))
    for name in [included] if isinstance(included, str) else included:
        entries += read_toml(Path(root) / name).get("spec", [])
    rows = {entry.name: entry for entry in read_rows(config, root)}
    result = []
    for entry in entries:
        if entry.get("figure") != "thd.thd_pct":
            continue
        peak = entry.get("at", {}).get("vin_peak")
        if not isinstance(peak, (int, float)) or peak <= 0:
            raise RecordsError(f"row {entry.get('name')} sets no vin_peak")
        result.append((rows[entry["name"]], round(1000 * peak)))
    if not result:
        raise RecordsError("the configuration has no THD row")
    return result


def judged(entry, value):
    return "" if value is None else status_of(entry, value)


def shown_value(value, unit=""):
    return "" if value is None else number(value) + unit


def miss(what, value, entry, where):
    unit = f" {entry.unit}" if entry.unit else ""
    kind = "stretch limit" if entry.stretch else "limit"
    return f"{what} is {number(value)}{unit} at {where}, against the {kind} of {entry.limit()} (row {entry.name})."


def hertz(value):
    return f"{value / 1000:g} kHz" if value >= 1000 else f"{value:g} Hz"


def missed_sentence(count, figures):
    if count == 1:
        return f"One of the {figures} misses its row."
    return f"{count} of the {figures} miss their rows."


def stamp_paragraph(folder):
    return ran_sentence(read_stamp(folder))


def errors_paragraph(errors):
    if not errors:
        return []
    return paragraph("The run did not give every figure.") + bullets(sentence(error) for error in errors)


# THD AGAINST AMPLITUDE

def thd_section(folder, document_folder):
    folder = Path(folder)
    errors = []
    model_text, _, found = read_sim(folder, "model")
    errors += found
    transistor_text, _, found = read_sim(folder, "transistors")
    errors += found
    model_lines = bench_lines(model_text, "model_thd")
    transistor_lines = bench_lines(transistor_text, "thd")
    rows = thd_rows()
    limit_row = next((entry for entry, _ in rows if not entry.stretch), rows[0][0])

    sweep = {}
    cutoffs = {}
    transistors = {}
    for corner in CORNERS:
        try:
            figures = figures_at(model_lines, "model_thd", corner)
            cutoffs[corner] = figure(figures, "fc_hz", f"model_thd at {corner}")
            sweep[corner] = [figure(figures, f"thd_{amplitude}mv_pct", f"model_thd at {corner}")
                             for amplitude in records.AMPLITUDES_MV]
        except RecordsError as error:
            errors.append(str(error))
        for _, amplitude in rows:
            try:
                figures = figures_at(transistor_lines, "thd", corner, vin_peak=amplitude / 1000)
                transistors[corner, amplitude] = figure(figures, "thd_pct", f"thd at {corner}")
            except RecordsError as error:
                errors.append(str(error))

    # Amplitude at the limit
    reach = {}
    for corner, values in sweep.items():
        try:
            reach[corner] = records.amplitude_at_limit(records.AMPLITUDES_MV, values, limit_row.max)
        except ValueError as error:
            errors.append(f"model_thd at {corner}: {error}")

    misses = []
    comparison = []
    for entry, amplitude in rows:
        for corner in CORNERS:
            model_value = None
            if corner in sweep:
                model_value = sweep[corner][records.AMPLITUDES_MV.index(amplitude)] \
                    if amplitude in records.AMPLITUDES_MV else None
            transistor_value = transistors.get((corner, amplitude))
            for what, value in (("The model's THD", model_value), ("The transistors' THD", transistor_value)):
                if value is not None and not entry.met(value):
                    misses.append(miss(f"{what} at {amplitude} mV", value, entry, corner))
            comparison.append((f"{amplitude} mV", corner, shown_value(model_value), judged(entry, model_value),
                               shown_value(transistor_value), judged(entry, transistor_value),
                               entry.bound() + f" (row {entry.name})"))

    amplitudes = ", ".join(str(amplitude) for amplitude in records.AMPLITUDES_MV)
    body = heading(TITLES["thd_sweep"], "-") + paragraph(
        "We drive the model with a 30 Hz sine at each peak differential amplitude of the sweep, "
        f"{amplitudes} mV, and take the THD over the last three of seven periods, as the "
        "transistor THD bench does. The model's parameters come from the block benches at each "
        "corner at code 8, as in the model bench. The model runs as "
        f"``signoff sim {shown(RECORDS_CONFIG)} model_thd --corner {','.join(CORNERS)}``, and the "
        f"transistor points as ``signoff sim {shown(MAIN_CONFIG)} thd --corner {','.join(CORNERS)} "
        f"--at vin_peak={','.join(f'{amplitude / 1000:g}' for _, amplitude in rows)}`` in the same "
        "target. Both runs take the integrator as extracted and the bias block as its schematic. "
        f"{stamp_paragraph(folder)}"
    )
    body += simple_table(
        ("Amplitude (mV)", *(f"{corner} (%)" for corner in CORNERS)),
        [(str(amplitude), *(number(sweep[corner][index]) if corner in sweep else "failed" for corner in CORNERS))
         for index, amplitude in enumerate(records.AMPLITUDES_MV)],
    ) + [""]
    body += paragraph("The rows of the specification set the model beside the transistors at their own "
                      "amplitudes. The status of each figure is that of the row.")
    body += simple_table(("Amplitude", "Corner", "Model (%)", "Model status", "Transistors (%)",
                          "Transistors status", "Limit"), comparison) + [""]
    reached = []
    for corner in CORNERS:
        if corner not in sweep:
            continue
        if corner not in reach:
            reached.append(f"At {corner} the model's THD is above {limit_row.max:g}% from the first amplitude.")
        elif reach[corner] is None:
            reached.append(f"At {corner} the model's THD stays within {limit_row.max:g}% up to "
                           f"{records.AMPLITUDES_MV[-1]} mV.")
        else:
            reached.append(f"At {corner} the model's THD reaches {limit_row.max:g}% at {reach[corner]:.0f} mV, "
                           f"with a model cutoff of {number(cutoffs[corner])} Hz.")
    body += paragraph("Between the sweep points we read the THD as linear in amplitude.") + bullets(reached)
    if misses:
        body += paragraph(missed_sentence(len(misses), "figures above")) + bullets(misses)
    else:
        body += paragraph("Every figure above meets its row.")
    body += errors_paragraph(errors)
    body += [f".. image:: {PLOTS['thd_sweep']}", "   :alt: THD against amplitude on the model", ""]

    plot_thd(sweep, transistors, rows, limit_row.max, Path(document_folder) / PLOTS["thd_sweep"])
    return body, errors


def plot_thd(sweep, transistors, rows, limit, output):
    figure_, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for corner in CORNERS:
        if corner in sweep:
            axes.semilogy(records.AMPLITUDES_MV, sweep[corner], color=COLOURS[corner], label=f"model, {corner}")
        points = [(amplitude, transistors[corner, amplitude]) for _, amplitude in rows
                  if (corner, amplitude) in transistors]
        if points:
            axes.semilogy(*zip(*points), "o", color=COLOURS[corner], markersize=5,
                          label=f"transistors, {corner}")
    axes.axhline(limit, color="tab:gray", linestyle="--", linewidth=1, label=f"{limit:g}% limit")
    axes.set_xlabel("peak differential amplitude (mV)")
    axes.set_ylabel("THD at 30 Hz (%)")
    axes.set_title("icefall-step THD against amplitude, model and transistors")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower right", fontsize="small", ncol=2)
    figure_.tight_layout()
    figure_.savefig(output)
    plt.close(figure_)


# CUTOFF AGAINST CODE

def code_section(folder, document_folder):
    folder = Path(folder)
    errors = []
    model_text, _, found = read_sim(folder, "model")
    errors += found
    transistor_text, _, found = read_sim(folder, "transistors")
    errors += found
    model_lines = bench_lines(model_text, "model_codes")
    trim_lines = bench_lines(transistor_text, "trim")
    tune_lines = bench_lines(transistor_text, "tune")
    rows = read_rows()
    tune_rows = [row(rows, name) for name in ("code_range_low", "code_range_high", "code_step")]
    cutoff_row = row(rows, "cutoff")

    model_hz, model_tune, tune_hz, tune_figures, trims = {}, {}, {}, {}, {}
    for corner in CORNERS:
        try:
            figures = figures_at(model_lines, "model_codes", corner)
            model_hz[corner] = [figure(figures, f"fc_code{code}_hz", f"model_codes at {corner}")
                                for code in records.CODES]
            model_tune[corner] = {entry.name: figure(figures, entry.figure.split(".")[1], f"model_codes at {corner}")
                                  for entry in tune_rows}
        except RecordsError as error:
            errors.append(str(error))
        try:
            figures = figures_at(tune_lines, "tune", corner)
            tune_figures[corner] = {entry.name: figure(figures, entry.figure.split(".")[1], f"tune at {corner}")
                                    for entry in tune_rows}
            tune_hz[corner] = post.tune_cutoffs(run_folder(folder / "transistors", "tune", corner))
        except post.PostError as error:
            errors.append(str(error))
        except RecordsError as error:
            errors.append(str(error))
        try:
            figures = figures_at(trim_lines, "trim", corner)
            trims[corner] = (int(figure(figures, "code", f"trim at {corner}")),
                             figure(figures, "fc_hz", f"trim at {corner}"))
        except RecordsError as error:
            errors.append(str(error))

    def cell(table, corner, code):
        return number(table[corner][code]) if corner in table else "failed"

    cutoff_table = [(str(code), *(value for corner in CORNERS
                                  for value in (cell(model_hz, corner, code), cell(tune_hz, corner, code))))
                    for code in records.CODES]

    misses = []
    summary = []
    for corner in CORNERS:
        worst = ""
        if corner in model_hz and corner in tune_hz:
            code, difference = records.worst_code(model_hz[corner], tune_hz[corner])
            worst = f"{difference:+.2f}% at code {code}"
        trimmed = ("", "", "", "", "")
        if corner in trims:
            code, trim_fc = trims[corner]
            model_fc = model_hz[corner][code] if corner in model_hz else None
            trimmed = (str(code), shown_value(model_fc), number(trim_fc), judged(cutoff_row, model_fc),
                       judged(cutoff_row, trim_fc))
            for what, value in (("The model's cutoff at the trimmed code", model_fc),
                                ("The trimmed cutoff on the transistors", trim_fc)):
                if value is not None and not cutoff_row.met(value):
                    misses.append(miss(what, value, cutoff_row, corner))
        summary.append((corner, *trimmed, worst))
        for entry in tune_rows:
            for what, table in (("On the model", model_tune), ("On the transistors", tune_figures)):
                if corner in table and not entry.met(table[corner][entry.name]):
                    misses.append(miss(f"{what}, {entry.figure.split('.')[1]}", table[corner][entry.name],
                                       entry, corner))

    ranges = [(entry.name, corner, shown_value(model_tune.get(corner, {}).get(entry.name)),
               shown_value(tune_figures.get(corner, {}).get(entry.name)), entry.bound(),
               judged(entry, model_tune.get(corner, {}).get(entry.name)),
               judged(entry, tune_figures.get(corner, {}).get(entry.name)))
              for entry in tune_rows for corner in CORNERS]

    body = heading(TITLES["code_sweep"], "-") + paragraph(
        "We take the model's parameters from the block benches at every code from 0 to 15, because "
        "the code moves every stage's bias through the bank's leg currents. At each code the "
        "integrator bench gives the leg currents and output conductances, the gm_cell bench at "
        "those currents gives each stage's tail current and slope factor, and the node "
        "capacitance is that of the nominal code. The model then runs the response of the model "
        "bench at each code, and the cutoff is read as in the model bench. The model runs as "
        f"``signoff sim {shown(RECORDS_CONFIG)} model_codes --corner {','.join(CORNERS)}``, and the "
        f"transistors as ``signoff sim {shown(MAIN_CONFIG)} trim tune --corner {','.join(CORNERS)} "
        "--samples 0`` "
        "in the same target. The tune bench runs the sixteen codes at the corner itself, and the "
        "trim bench chooses its code at 27 C and 1.2 V for the corner's process and then runs the "
        f"corner with that code held. {stamp_paragraph(folder)}"
    )
    body += simple_table(
        ("Code", *(f"{corner} {side}" for corner in CORNERS for side in ("model", "tune"))),
        cutoff_table,
    ) + [""]
    body += paragraph("All cutoffs are in Hz. The trimmed code is the trim bench's, and the model's "
                      "cutoff at that code stands beside the trim bench's cutoff on the transistors, "
                      f"each against row {cutoff_row.name} ({cutoff_row.limit()}). "
                      "The last column is the model's largest difference from the tune bench over "
                      "the sixteen codes.")
    body += simple_table(("Corner", "Trimmed code", "Model (Hz)", "Trim bench (Hz)", "Model status",
                          "Trim status", "Largest difference"), summary) + [""]
    body += simple_table(("Row", "Corner", "Model", "Transistors", "Limit", "Model status", "Transistors status"),
                         ranges) + [""]
    if misses:
        body += paragraph(missed_sentence(len(misses), "figures above")) + bullets(misses)
    else:
        body += paragraph("Every figure above meets its row.")
    body += errors_paragraph(errors)
    body += [f".. image:: {PLOTS['code_sweep']}", "   :alt: Cutoff against code on the model", ""]

    plot_codes(model_hz, tune_hz, trims, cutoff_row, Path(document_folder) / PLOTS["code_sweep"])
    return body, errors


def plot_codes(model_hz, tune_hz, trims, cutoff_row, output):
    figure_, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for corner in CORNERS:
        if corner in model_hz:
            axes.plot(records.CODES, model_hz[corner], color=COLOURS[corner], label=f"model, {corner}")
        if corner in tune_hz:
            axes.plot(records.CODES, tune_hz[corner], "o", color=COLOURS[corner], markersize=4,
                      markerfacecolor="none", label=f"tune bench, {corner}")
        if corner in trims and corner in model_hz:
            code = trims[corner][0]
            axes.plot([code], [model_hz[corner][code]], "*", color=COLOURS[corner], markersize=12)
    axes.axhspan(cutoff_row.min, cutoff_row.max, color="tab:gray", alpha=0.2, linewidth=0,
                 label="trimmed cutoff limits")
    axes.set_xticks(records.CODES)
    axes.set_xlabel("code (star: the trim bench's code)")
    axes.set_ylabel("-3 dB cutoff (Hz)")
    axes.set_title("icefall-step cutoff against code, model and transistors")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize="small", ncol=2)
    figure_.tight_layout()
    figure_.savefig(output)
    plt.close(figure_)


# WIDE RESPONSE

def trim_code(folder):
    """The code that the trim run of a wide response chose at typical."""
    text, _, errors = read_sim(folder, "trim")
    if errors:
        raise RecordsError(errors[0])
    value = figure(figures_at(bench_lines(text, "trim"), "trim", "typical"), "code", "trim at typical")
    if value != int(value) or not 0 <= value <= 15:
        raise RecordsError(f"trim at typical chose code {value}")
    return int(value)


def wide_section(folder, document_folder):
    folder = Path(folder)
    errors = []
    code = trim_code(folder)
    text, _, found = read_sim(folder, "model")
    errors += found
    figures = figures_at(bench_lines(text, "model_wide"), "model_wide", "typical", code=code)
    if int(figure(figures, "code_trimmed", "model_wide")) != code:
        raise RecordsError(f"model_wide ran at code {figures['code_trimmed']:g}, the trim chose {code}")
    run = run_folder(folder / "model", "model_wide", "typical")
    rows = read_rows()

    curves = {}
    for label, at in (("nominal", records.NOMINAL_CODE), ("trimmed", code)):
        path = run / f"wide_code{at}" / records.WIDE_FILE
        freq, (level,) = post.read_wrdata(path)
        curves[label] = (at, freq, level)
    freq = curves["nominal"][1]
    if not np.array_equal(curves["trimmed"][1], freq):
        raise RecordsError("the two responses have different frequencies")

    design_cutoff = {"nominal": records.DESIGN_CUTOFF_HZ, "trimmed": TARGET_HZ}
    table = []
    figures_table = []
    misses = []
    for label, (at, _, level) in curves.items():
        model_fc = post._measured(run, measure.cutoff_hz, freq, level)
        for exact in (False, True):
            name = "exact" if exact else "CFE"
            ideal = records.ideal_db(freq, design_cutoff[label], exact)
            difference, where = post._measured(run, records.largest_difference_db, freq, level, freq, ideal)
            own = records.ideal_db(freq, model_fc, exact)
            own_difference, own_where = post._measured(run, records.largest_difference_db, freq, level, freq, own)
            table.append((f"model, code {at}", f"{name}, {design_cutoff[label]:g} Hz", f"{difference:+.3f}",
                          f"{where:.3g}", f"{own_difference:+.3f}", f"{own_where:.3g}"))
        slope = post._measured(run, measure.slope_db_per_decade, freq, level)
        gain = post._measured(run, measure.gain_at_hz, freq, level, 10.0)
        judged_rows = [("response.fc_hz" if label == "nominal" else "trim.fc_hz", model_fc),
                       ("response.slope_db_dec", slope), ("response.gain_10hz_db", gain)]
        statuses = []
        for figure_name, value in judged_rows:
            for entry in rows:
                if entry.figure != figure_name or entry.samples or entry.stretch:
                    continue
                statuses.append(f"{entry.name} {status_of(entry, value)}")
                if not entry.met(value):
                    misses.append(miss(f"On the model at code {at}, {figure_name.split('.')[1]}", value, entry,
                                       "typical"))
        figures_table.append((f"model, code {at}", number(model_fc), number(slope), number(gain),
                              ", ".join(statuses)))

    for exact in (False, True):
        ideal = records.ideal_db(freq, TARGET_HZ, exact)
        name = "exact" if exact else "CFE"
        figures_table.append((f"{name}, {TARGET_HZ:g} Hz", number(measure.cutoff_hz(freq, ideal)),
                              number(measure.slope_db_per_decade(freq, ideal)),
                              number(measure.gain_at_hz(freq, ideal, 10.0)), ""))
    approximation, approximation_at = records.largest_difference_db(
        freq, records.ideal_db(freq, TARGET_HZ), freq, records.ideal_db(freq, TARGET_HZ, exact=True))

    band = records.DIFFERENCE_BAND_HZ
    body = heading(TITLES["wide_response"], "-") + paragraph(
        f"We run the model from {hertz(freq[0])} to {hertz(freq[-1])} at typical, at the nominal code 8 and "
        f"at the code that the trim bench chose at typical, code {code}. Each code's parameters "
        "come from the block benches at that code, as for the cutoff against code. The model runs "
        f"as ``signoff sim {shown(RECORDS_CONFIG)} model_wide --corner typical --at code={code}``, "
        f"after ``signoff sim {shown(MAIN_CONFIG)} trim --corner typical --samples 0`` in the same target. "
        f"{stamp_paragraph(folder)}"
    )
    body += paragraph(
        "The ideal is the design's order-1.5 step low-pass c1/(s^0.5 (s + c2) + c3) with the "
        "coefficients of the design script. The CFE form takes the second-order continued-fraction "
        "approximation of s^0.5, which is what the integrators realise, and the exact form takes "
        "(j omega)^0.5 itself on the same frequency scale. The design puts the CFE form's cutoff at "
        f"{records.DESIGN_CUTOFF_HZ:g} Hz at code 8, and the trim aims at {TARGET_HZ:g} Hz. Each "
        f"difference is the model less the ideal, largest in size from {hertz(band[0])} to {hertz(band[1])}, "
        "first with the ideal at the design's cutoff and then with the ideal moved to the model's own "
        "cutoff, which leaves the difference in shape alone."
    )
    body += simple_table(("Response", "Ideal", "Difference (dB)", "At (Hz)", "At own cutoff (dB)", "At (Hz)"),
                         table) + [""]
    body += paragraph(
        f"The CFE form itself differs from the exact form by up to {abs(approximation):.3f} dB over the "
        f"same band, at {approximation_at:.3g} Hz, where the CFE form is the "
        f"{'lower' if approximation < 0 else 'higher'}. The figures below are read as the bench figures of "
        "the same names, with the cutoff referred to the lowest frequency. The rows are those of the "
        "transistors, which the model stands in for here."
    )
    body += simple_table(("Response", "Cutoff (Hz)", "Slope (dB/dec)", "Gain at 10 Hz (dB)", "Rows"),
                         figures_table) + [""]
    if misses:
        body += paragraph(missed_sentence(len(misses), "model's figures")) + bullets(misses)
    else:
        body += paragraph("Every figure of the model meets its row.")
    body += errors_paragraph(errors)
    body += [f".. image:: {PLOTS['wide_response']}", "   :alt: Wide response of the model against the ideal", ""]

    plot_wide(freq, curves, design_cutoff, Path(document_folder) / PLOTS["wide_response"])
    return body, errors


def plot_wide(freq, curves, design_cutoff, output):
    figure_, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=90, sharex=True,
                                           gridspec_kw={"height_ratios": [2, 1]})
    colours = {"nominal": "tab:blue", "trimmed": "tab:red"}
    for label, (code, _, level) in curves.items():
        cfe = records.ideal_db(freq, design_cutoff[label])
        exact = records.ideal_db(freq, design_cutoff[label], exact=True)
        upper.semilogx(freq, level, color=colours[label], label=f"model, code {code}")
        upper.semilogx(freq, cfe, color=colours[label], linestyle=":", linewidth=1,
                       label=f"CFE ideal, {design_cutoff[label]:g} Hz")
        lower.semilogx(freq, level - cfe, color=colours[label], label=f"code {code} less CFE")
        lower.semilogx(freq, level - exact, color=colours[label], linestyle="--", linewidth=1,
                       label=f"code {code} less exact")
    upper.semilogx(freq, records.ideal_db(freq, TARGET_HZ, exact=True), color="black", linestyle="--",
                   linewidth=1, label=f"exact ideal, {TARGET_HZ:g} Hz")
    upper.set_ylim(-80, 5)
    upper.set_ylabel("gain (dB)")
    upper.set_title("icefall-step model at typical against the ideal")
    upper.legend(loc="lower left", fontsize="small")
    lower.axvspan(freq[0], records.DIFFERENCE_BAND_HZ[0], color="tab:gray", alpha=0.15, linewidth=0)
    lower.axvspan(records.DIFFERENCE_BAND_HZ[1], freq[-1], color="tab:gray", alpha=0.15, linewidth=0)
    lower.set_ylim(-4, 4)
    lower.set_xlim(freq[0], freq[-1])
    lower.set_xlabel("frequency (Hz)")
    lower.set_ylabel("difference (dB)")
    lower.legend(loc="lower left", fontsize="x-small", ncol=2)
    for axes in (upper, lower):
        axes.grid(True, which="both", linewidth=0.3)
    figure_.tight_layout()
    figure_.savefig(output)
    plt.close(figure_)


# TRIM OVER MISMATCH

@dataclass(frozen=True)
class Die:
    corner: str
    sample: int
    figures: dict
    failure: str = ""

    @property
    def name(self):
        return "nominal die" if self.sample == 0 else f"sample {self.sample}"

    @property
    def subject(self):
        return "The nominal die" if self.sample == 0 else f"Sample {self.sample}"


def read_command_log(path):
    """Figures of one trim run, or none and the first line of a run that printed none."""
    path = Path(path)
    if not path.is_file():
        raise RecordsError(f"{path}: file missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    matches = [COMMAND_FIGURE.match(line) for line in lines]
    if not any(matches):
        return {}, lines[0] if lines else "the run printed nothing"
    figures = {}
    for line, match in zip(lines, matches):
        if match is None:
            raise RecordsError(f"{path}: unparsed line {line!r} among the figures")
        try:
            add(figures, *match.groups())
        except ValueError as error:
            raise RecordsError(f"{path}: {match[1]}, {error}") from None
    missing = [name for name in ("code", "fc_hz", *SETTLE_FIGURES) if name not in figures]
    if missing:
        raise RecordsError(f"{path}: no {', '.join(missing)}")
    code = figures["code"]
    if code != int(code) or int(code) not in records.CODES:
        raise RecordsError(f"{path}: code {code:g} is not a whole number from {records.CODES[0]} "
                           f"to {records.CODES[-1]}")
    figures["code"] = int(code)
    return figures, ""


def read_dies(folder, samples=TRIM_SAMPLES):
    """{corner: [the nominal die, then samples 1 to samples]} from the trim bench's run folders."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RecordsError(f"{folder}: folder missing")
    found = {corner: {} for corner in CORNERS}
    for path in folder.iterdir():
        match = DIE.match(path.name)
        if match is None or not path.is_dir():
            raise RecordsError(f"{path}: not a trim run at {', '.join(CORNERS)}")
        found[match["corner"]][int(match["sample"] or 0)] = path
    dies = {}
    for corner, paths in found.items():
        wanted = range(samples + 1)
        missing = [sample for sample in wanted if sample not in paths]
        if missing:
            named = ["the nominal die"] if 0 in missing else []
            if any(missing):
                named.append(f"samples {', '.join(str(sample) for sample in missing if sample)}")
            raise RecordsError(f"trim at {corner}: {len(paths)} of {samples + 1} dies ran, no folder for "
                               f"{' and '.join(named)}")
        extra = sorted(sample for sample in paths if sample not in wanted)
        if extra:
            raise RecordsError(f"trim at {corner}: samples {', '.join(map(str, extra))} beyond the {samples} asked for")
        dies[corner] = [Die(corner, sample, *read_command_log(paths[sample] / "command.log")) for sample in wanted]
    return dies


def trim_summary(dies):
    """What the table shows of one corner's dies. On a tie the earlier die stands."""
    gave = [die for die in dies if die.figures]
    summary = {"run": len(dies), "failed": [die for die in dies if not die.figures], "gave": len(gave)}
    if not gave:
        return summary
    codes = Counter(die.figures["code"] for die in gave)
    summary |= {
        "least": min(gave, key=lambda die: die.figures["fc_hz"]),
        "greatest": max(gave, key=lambda die: die.figures["fc_hz"]),
        "codes": dict(sorted(codes.items())),
        "ends": sum(codes[code] for code in END_CODES) / len(gave),
        "settle": {name: max(gave, key=lambda die: die.figures[name]) for name in SETTLE_FIGURES},
        "fc_hz": [die.figures["fc_hz"] for die in gave],
    }
    return summary


def window(entry):
    if entry.min is None or entry.max is None:
        return entry.limit()
    return f"{entry.min:g} to {entry.max:g}" + (f" {entry.unit}" if entry.unit else "")


def at_die(die, name, unit):
    return f"{number(die.figures[name])} {unit} ({die.name})"


def trim_section(folder, document_folder):
    folder = Path(folder)
    samples = TRIM_SAMPLES
    _, _, status_errors = read_sim(folder, "trim")
    dies = read_dies(folder / "runs" / "spec" / "trim", samples)
    rows = read_rows()
    cutoff_rows = [row(rows, "cutoff"), row(rows, "cutoff_spare")]
    summaries = {corner: trim_summary(dies[corner]) for corner in CORNERS}

    def cells(shown_by):
        return [shown_by(summaries[corner]) if summaries[corner]["gave"] else "none" for corner in CORNERS]

    table = [
        ("Dies run", *(str(summaries[corner]["run"]) for corner in CORNERS)),
        ("Dies whose run failed", *(str(len(summaries[corner]["failed"])) for corner in CORNERS)),
        ("Least cutoff", *cells(lambda summary: at_die(summary["least"], "fc_hz", "Hz"))),
        ("Greatest cutoff", *cells(lambda summary: at_die(summary["greatest"], "fc_hz", "Hz"))),
    ]
    for entry in cutoff_rows:
        table.append((f"Dies outside {window(entry)} (row {entry.name})",
                      *cells(lambda summary: str(sum(not entry.met(value) for value in summary["fc_hz"])))))
    table += [
        ("Codes used (code:dies)",
         *cells(lambda summary: ", ".join(f"{code}:{count}" for code, count in summary["codes"].items()))),
        (f"Dies at code {', '.join(map(str, END_CODES[:-1]))} or {END_CODES[-1]}",
         *cells(lambda summary: f"{100 * summary['ends']:.1f}%")),
    ]
    for name in SETTLE_FIGURES:
        table.append((f"Largest {name}", *cells(lambda summary: at_die(summary["settle"][name], name, "mV"))))

    failed = [die for corner in CORNERS for die in summaries[corner]["failed"]]
    errors = [f"trim at {die.corner}, {die.name}: {die.failure}" for die in failed]
    # A failed die ends signoff sim with exit status 1 as a missed row does
    other_errors = [] if failed else status_errors

    body = heading(TITLES["trim_record"], "-") + paragraph(
        f"We trim {samples} fixed-seed mismatch samples and the nominal die at each sign-off corner, "
        f"with ``signoff sim {shown(MAIN_CONFIG)} trim --corner {','.join(CORNERS)} --samples {samples}``. "
        "The runs take the integrator as extracted and the bias block as its schematic, so these "
        "figures are the transistors', not the model's. Each die is trimmed on its own, as in "
        f"production. The trim bench chooses the die's code at {TRIM_TEMP:g} C and {TRIM_VDD:g} V, "
        "then runs the corner with that code held, and the cutoff is the -3 dB cutoff there. "
        f"{stamp_paragraph(folder)}"
    )
    body += paragraph(
        "The least and greatest cutoffs are over the dies that gave figures, and so is the share of "
        "dies at the ends of the code range, which leave one code or none to spare on that side. Each "
        "settle figure is the largest over the trim's runs of how far the start-up transient "
        "stood from the DC operating point on which the AC run is taken. The trim fails a run "
        "whose start-up stood beyond its bound, so such a die stands among the failed runs."
    )
    body += simple_table(("Figure", *CORNERS), table) + [""]
    if failed:
        body += paragraph(f"{counted(len(failed), 'run')} failed.")
        body += bullets(f"{die.subject} at {die.corner} failed and said {die.failure!r}." for die in failed)
    else:
        body += paragraph("No run failed.")
    body += errors_paragraph(other_errors)
    return body, errors + other_errors


# DOCUMENT

def not_run(section):
    return heading(TITLES[section], "-") + ["Not run.", ""]


def split_document(text):
    """The lines of each section. A section newer than the document stands as not run."""
    sections = {}
    for section in SECTIONS:
        begin, end = f".. BEGIN {section.upper()}", f".. END {section.upper()}"
        if text.count(begin) == 0 and text.count(end) == 0:
            continue
        if text.count(begin) != 1 or text.count(end) != 1:
            raise RecordsError(f"the document has no single {section} section")
        sections[section] = text.split(begin, 1)[1].split(end, 1)[0].strip("\n").splitlines()
    if not sections:
        raise RecordsError("the document has none of the records' sections")
    return {name: sections[name] if name in sections else not_run(name) for name in SECTIONS}


def write_document(path, section, lines):
    """Write one section and keep the others as they stand."""
    path = Path(path)
    sections = split_document(path.read_text()) if path.exists() else {name: not_run(name) for name in SECTIONS}
    sections[section] = list(lines)
    for name in SECTIONS:
        while sections[name] and not sections[name][-1].strip():
            sections[name].pop()
    targets = ", ".join(f"``make {name}``" for name in SECTIONS[:-1]) + f" and ``make {SECTIONS[-1]}``"
    text = heading(TITLE, "=") + paragraph(
        f"This note is generated by {targets} from icefall/records_doc.py, each target writing "
        "its own section, and its plot where it has one, beside this note. It must not be edited by hand."
    ) + paragraph(
        "These records are too long for CI. In THD against amplitude, cutoff against code and the "
        "wide response, the Verilog-A model of the filter core stands in for the transistors. Its "
        "parameters come from block simulations at the same corner, as in the model bench, and the "
        "transistors' own figures stand beside the model's wherever a bench of the same run gives "
        "them. Every figure of those three records is from the model unless it is marked as the "
        "transistors'. The trim over mismatch is the transistors' alone. Misses stand here as they "
        "came out."
    )
    for name in SECTIONS:
        text += [f".. BEGIN {name.upper()}", "", *sections[name], "", f".. END {name.upper()}", ""]
    path.write_text("\n".join(text).rstrip("\n") + "\n")


# COMMAND

SECTION_WRITERS = {"thd_sweep": thd_section, "code_sweep": code_section, "wide_response": wide_section,
                   "trim_record": trim_section}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m icefall.records_doc")
    parser.add_argument("section", choices=[*SECTIONS, "trim_code"])
    parser.add_argument("folder", help="the target's runs")
    parser.add_argument("--document", default=str(DOCUMENT))
    arguments = parser.parse_args(argv)
    try:
        if arguments.section == "trim_code":
            print(trim_code(arguments.folder))
            return 0
        document = Path(arguments.document)
        lines, errors = SECTION_WRITERS[arguments.section](arguments.folder, document.parent)
        write_document(document, arguments.section, lines)
    except (CrossingsError, post.PostError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    for error in errors:
        print(f"records: {error}", file=sys.stderr)
    print(f"{arguments.section}: written to {arguments.document}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
