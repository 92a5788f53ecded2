import argparse
import csv
import math
import re
import statistics
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

from icefall.figures import add

ROOT = Path(__file__).resolve().parent.parent
MAIN_CONFIG = ROOT / "signoff" / "icefall_step.toml"
CROSSINGS_CONFIG = ROOT / "crossings" / "icefall_step_crossings.toml"
DOCUMENT = ROOT / "doc" / "crossings.rst"
SHORT_BENCHES = ("trim", "response", "headroom", "stability", "startup")
MISMATCH_FIGURES = ("psrr.psrr_db", "tune.step_max_pct")
STAMP_KEYS = ("date", "signoff", "commit")
SECTIONS = ("crossings", "mismatch")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)=(\S+)$")
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
TITLE = "Crossings and mismatch"
WIDTH = 84


class CrossingsError(Exception):
    pass


class RunFailed(CrossingsError):
    pass


class NotRun(RunFailed):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None = None
    max: float | None = None
    unit: str = ""
    stretch: bool = False
    corners: tuple = ()
    samples: int = 0
    at: bool = False

    def limit(self):
        bounds = []
        if self.min is not None:
            bounds.append(f"at least {self.min:g}")
        if self.max is not None:
            bounds.append(f"at most {self.max:g}")
        return ", ".join(bounds) + (f" {self.unit}" if self.unit else "")

    def bound(self):
        return f"stretch {self.limit()}" if self.stretch else self.limit()

    def met(self, value):
        return (self.min is None or value >= self.min) and (self.max is None or value <= self.max)

    def margin(self, value):
        """Distance inside the nearer bound, negative outside."""
        margins = []
        if self.min is not None:
            margins.append(value - self.min)
        if self.max is not None:
            margins.append(self.max - value)
        return min(margins)


# CONFIGURATION

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise CrossingsError(f"{path}: file missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossingsError(f"{path}: {error}") from None


def read_rows(config=MAIN_CONFIG, root=ROOT):
    """Every [[spec]] row of the configuration and of the files that it includes."""
    table = read_toml(config)
    included = table.get("include", [])
    entries = list(table.get("spec", []))
    for name in [included] if isinstance(included, str) else included:
        entries += read_toml(Path(root) / name).get("spec", [])
    rows = []
    for entry in entries:
        if "min" not in entry and "max" not in entry:
            raise CrossingsError(f"row {entry.get('name')} has no limit")
        rows.append(Row(
            name=entry["name"],
            figure=entry["figure"],
            min=entry.get("min"),
            max=entry.get("max"),
            unit=entry.get("unit", ""),
            stretch=entry.get("stretch", False),
            corners=tuple(entry.get("corners", ())),
            samples=entry.get("samples", 0),
            at="at" in entry,
        ))
    return rows


def read_corners(config, root=ROOT):
    """The [[corner]] entries of the configuration and of the files that it includes."""
    table = read_toml(config)
    included = table.get("include", [])
    corners = list(table.get("corner", []))
    for name in [included] if isinstance(included, str) else included:
        corners += read_toml(Path(root) / name).get("corner", [])
    if not corners:
        raise CrossingsError(f"{config}: no corners")
    return corners


def crossing_rows(rows):
    """Rows that hold at every corner, on one run, with no sweep: those that bind a crossing."""
    return [row for row in rows if not row.corners and not row.samples and not row.at]


def sample_rows(rows, figure):
    return [row for row in rows if row.figure == figure and row.samples]


def read_stamp(folder):
    path = Path(folder) / "stamp"
    if not path.is_file():
        raise CrossingsError(f"{path}: file missing")
    stamp = {}
    for line in path.read_text().splitlines():
        key, equals, value = line.partition(" = ")
        if not equals or key not in STAMP_KEYS or not value.strip():
            raise CrossingsError(f"{path}: unparsed line {line!r}")
        stamp[key] = value.strip()
    missing = [key for key in STAMP_KEYS if key not in stamp]
    if missing:
        raise CrossingsError(f"{path}: no {', '.join(missing)}")
    return stamp


# RUN OUTPUT

def read_exit(path):
    path = Path(path)
    if not path.is_file():
        raise RunFailed(f"the run did not finish, since {path.name} is missing")
    text = path.read_text().strip()
    if not text.isdigit():
        raise CrossingsError(f"{path}: unparsed exit status {text!r}")
    return int(text)


def parse_figures(text, bench, corner):
    """Figures of the one line that `signoff sim` prints for a bench at a corner."""
    prefix = f"{bench} {corner}: "
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if not lines:
        raise CrossingsError(f"no line for {bench} at {corner}")
    if len(lines) > 1:
        raise CrossingsError(f"{len(lines)} lines for {bench} at {corner}")
    figures = {}
    for item in lines[0][len(prefix):].split(", "):
        match = FIGURE.match(item.strip())
        if match is None:
            raise CrossingsError(f"unparsed figure {item!r} for {bench} at {corner}")
        name, text = match.groups()
        try:
            add(figures, name, text)
        except ValueError as error:
            raise CrossingsError(f"{name}, {error}, for {bench} at {corner}") from None
    return figures


def failure_message(text, bench, corner):
    prefix = f"{bench} {corner}: "
    lines = [line[len(prefix):] for line in text.splitlines() if line.startswith(prefix)]
    if lines:
        return lines[0]
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def read_run(folder, corner, bench):
    """Figures of one run from its log and exit status."""
    log = Path(folder) / f"{corner}.{bench}.log"
    if not log.is_file():
        raise NotRun(f"{log.name} is missing")
    text = log.read_text()
    status = read_exit(Path(folder) / f"{corner}.{bench}.exit")
    if status != 0:
        said = failure_message(text, bench, corner)
        raise RunFailed(f"the run exited with status {status} and said {said!r}")
    return parse_figures(text, bench, corner)


# JUDGING

@dataclass
class Line:
    bench: str
    figure: str
    value: float | None
    rows: tuple
    status: str


def judge_bench(bench, figures, rows):
    """One line per printed figure and per row whose figure is missing."""
    lines = []
    for figure, value in figures.items():
        judging = tuple(row for row in rows if row.figure == f"{bench}.{figure}")
        if not judging:
            status = "no row"
        else:
            status = ", ".join(status_of(row, value) for row in judging)
        lines.append(Line(bench, figure, value, judging, status))
    for row in rows:
        bench_name, _, figure = row.figure.partition(".")
        if bench_name == bench and figure not in figures:
            lines.append(Line(bench, figure, None, (row,), "missing"))
    return lines


def status_of(row, value):
    word = "met" if row.met(value) else "missed"
    return f"stretch {word}" if row.stretch else word


def worst_sample(samples, rows):
    """Number and value of the sample nearest to failing the rows, and the mean and spread."""
    if len(samples) < 2:
        raise CrossingsError(f"{len(samples)} samples, at least 2 are needed for a spread")
    binding = [row for row in rows if not row.stretch] or list(rows)
    if not binding:
        raise CrossingsError("no row bounds the figure")

    def margin(item):
        return min(row.margin(item[1]) for row in binding)

    number, value = min(sorted(samples.items()), key=margin)
    values = list(samples.values())
    return {
        "worst": value,
        "worst_sample": number,
        "mean": statistics.fmean(values),
        "deviation": statistics.stdev(values),
        "count": len(values),
    }


def read_samples(path, rows, figure, corners, count):
    """Sample values of a figure from values.csv: {corner: {sample: value}}, and what is missing."""
    path = Path(path)
    if not path.is_file():
        raise CrossingsError(f"{path}: file missing")
    names = {row.name for row in rows}
    if not names:
        raise CrossingsError(f"no row with samples uses {figure}")
    samples = {corner: {} for corner in corners}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CrossingsError(f"{path}: no row, where and value columns")
        for number, record in enumerate(reader, start=2):
            if record["row"] not in names:
                continue
            where = SAMPLE.match(record["where"] or "")
            if where is None:
                continue
            corner, sample = where.group(1), int(where.group(2))
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise CrossingsError(f"{path}:{number}: not a number {record['value']!r}") from None
            if not math.isfinite(value):
                raise CrossingsError(f"{path}:{number}: {record['value']}")
            if corner not in samples:
                raise CrossingsError(f"{path}:{number}: corner {corner} was not asked for")
            known = samples[corner].get(sample)
            if known is not None and known != value:
                raise CrossingsError(f"{path}:{number}: {corner} sample {sample} has two values")
            samples[corner][sample] = value
    missing = {corner: [n for n in range(1, count + 1) if n not in found] for corner, found in samples.items()}
    extra = {corner: [n for n in found if not 1 <= n <= count] for corner, found in samples.items()}
    if any(extra.values()):
        raise CrossingsError(f"{path}: samples beyond {count}")
    return samples, missing


# DOCUMENT

def simple_table(header, rows):
    """A reStructuredText simple table, whose first column may not be empty."""
    cells = [[str(cell) for cell in row] for row in [header, *rows]]
    for row in cells[1:]:
        row[0] = row[0] or "none"
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(cells[0]), rule, *(line(row) for row in cells[1:]), rule]


def paragraph(text):
    return textwrap.wrap(text, width=WIDTH, break_on_hyphens=False, break_long_words=False) + [""]


def bullets(items):
    lines = []
    for item in items:
        lines += textwrap.wrap(item, width=WIDTH, initial_indent="- ", subsequent_indent="  ",
                               break_on_hyphens=False, break_long_words=False)
    return lines + [""]


def counted(count, noun):
    return f"{count} {noun if count == 1 else noun + 's'}"


def heading(text, mark):
    return [text, mark * len(text), ""]


def ran_sentence(stamp):
    commit = stamp["commit"]
    if commit.endswith("-dirty"):
        commit = f"{commit[:-len('-dirty')]} with uncommitted changes in the work tree"
    return f"We ran it on {stamp['date']} with {stamp['signoff']}, on commit {commit}."


def number(value):
    return f"{value:.5g}"


def shown(path, root=ROOT):
    path = Path(path)
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


def crossings_section(folder, config=CROSSINGS_CONFIG, main_config=MAIN_CONFIG, root=ROOT):
    """The section's lines and the errors that make the run fail."""
    folder = Path(folder)
    stamp = read_stamp(folder)
    rows = crossing_rows(read_rows(main_config, root))
    corners = read_corners(config, root)
    errors = []
    misses = []
    tables = []
    for corner in corners:
        name = corner["name"]
        lines = []
        failures = []
        for bench in SHORT_BENCHES:
            try:
                figures = read_run(folder, name, bench)
            except NotRun as error:
                errors.append(f"{bench} at {name}: not run, {error}")
                failures.append(f"The {bench} bench was not run at {name}.")
                lines.append(Line(bench, "", None, (), "not run"))
                continue
            except CrossingsError as error:
                errors.append(f"{bench} at {name}: {error}")
                failures.append(f"The {bench} bench gave no figures at {name}. {sentence(error)}")
                lines.append(Line(bench, "", None, (), "run failed"))
                continue
            for line in judge_bench(bench, figures, rows):
                if line.status == "missing":
                    errors.append(f"{bench} at {name}: {line.figure} missing")
                    failures.append(f"The {bench} bench printed no {line.figure} at {name}.")
                lines.append(line)
        for line in lines:
            for row in line.rows:
                if line.value is not None and not row.met(line.value):
                    unit = f" {row.unit}" if row.unit else ""
                    misses.append(f"{line.bench}.{line.figure} is {number(line.value)}{unit} at {name}, "
                                  f"against {row.limit()} (row {row.name}).")
        tables += heading(name, "~")
        tables += simple_table(
            ("Bench", "Figure", "Value", "Row", "Limit", "Status"),
            [(line.bench, line.figure or "none", "" if line.value is None else number(line.value),
              ", ".join(row.name for row in line.rows), ", ".join(row.bound() for row in line.rows),
              line.status) for line in lines],
        ) + [""]
        if failures:
            tables += bullets(failures)

    body = heading("Crossings", "-") + paragraph(
        "We run the short benches once at each crossing of the specification's supply, "
        "temperature and passive ranges that the sign-off corners leave out. Each run is "
        f"``signoff sim {shown(config, root)} BENCH --corner NAME``, for the benches "
        f"{', '.join(SHORT_BENCHES[:-1])} and {SHORT_BENCHES[-1]}. {ran_sentence(stamp)}"
    )
    body += simple_table(
        ("Crossing", "Process", "Supply", "Temperature", "Resistors", "Capacitors", "HBT"),
        [(corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
          corner.get("res", "typical"), corner.get("cap", "typical"), corner.get("hbt", "typical"))
         for corner in corners],
    ) + [""]
    body += paragraph(
        "Each figure is judged against every row that uses it and holds at all corners. A "
        "row held at named corners only, such as the untrimmed cutoff at typical, binds no "
        "crossing, so its figure stands with no row."
    )
    if misses:
        limits = "its limit" if len(misses) == 1 else "their limits"
        body += paragraph(f"{counted(len(misses), 'figure')} missed {limits}.")
        body += bullets(misses)
    else:
        body += paragraph("Every figure that a row judges met its limits.")
    if errors:
        verb = "failed or was not run" if len(errors) == 1 else "failed or were not run"
        body += paragraph(f"{counted(len(errors), 'result')} {verb}, as listed under the crossings.")
    return body + tables, errors


def sentence(error):
    text = str(error)
    return text[0].upper() + text[1:] + ("" if text.endswith(".") else ".")


def failure_lines(text, benches):
    """Lines of `signoff sim` about a bench that carry neither figures nor a summary."""
    lines = []
    for line in text.splitlines():
        head, colon, rest = line.partition(": ")
        if not colon or head.split(" ", 1)[0] not in benches or head.endswith(" mismatch"):
            continue
        items = rest.split(", ")
        if all(FIGURE.match(item.strip()) for item in items):
            continue
        lines.append(line.strip())
    return lines


def mismatch_section(folder, count, main_config=MAIN_CONFIG, root=ROOT, benches=None):
    """The section's lines and the errors that make the run fail."""
    folder = Path(folder)
    stamp = read_stamp(folder)
    rows = read_rows(main_config, root)
    corners = [corner["name"] for corner in read_corners(main_config, root)]
    known = [figure.split(".")[0] for figure in MISMATCH_FIGURES]
    benches = set(known if benches is None else benches)
    if not benches or not benches <= set(known):
        raise CrossingsError(f"the mismatch benches are {', '.join(known)}")
    errors = []
    status = read_exit(folder / "exit")
    log = folder / "sim.log"
    if not log.is_file():
        raise CrossingsError(f"{log}: file missing")
    text = log.read_text()
    errors += [f"The run said {line!r}." for line in failure_lines(text, benches)]
    missed_row = any(line.startswith("row ") and ", missed" in line for line in text.splitlines())
    if status != 0 and not missed_row and not errors:
        errors.append(f"The run exited with status {status} and named no missed row.")
    values = folder / "runs" / "spec" / "values.csv"
    table = []
    misses = []
    for figure in MISMATCH_FIGURES:
        judging = sample_rows(rows, figure)
        limit = ", ".join(row.bound() for row in judging)
        if figure.split(".")[0] not in benches:
            table += [(figure, corner, f"0 of {count}", "", "", "", "", limit, "not run") for corner in corners]
            continue
        try:
            samples, missing = read_samples(values, judging, figure, corners, count)
        except CrossingsError as error:
            errors.append(str(error))
            table += [(figure, corner, f"0 of {count}", "", "", "", "", limit, "failed") for corner in corners]
            continue
        for corner in corners:
            if missing[corner]:
                numbers = ", ".join(str(sample) for sample in missing[corner])
                errors.append(f"No value of {figure} came from samples {numbers} at {corner}.")
            found = f"{len(samples[corner])} of {count}"
            if len(samples[corner]) < 2:
                table.append((figure, corner, found, "", "", "", "", limit, "failed"))
                continue
            result = worst_sample(samples[corner], judging)
            for row in judging:
                if not row.met(result["worst"]) and not row.stretch:
                    unit = f" {row.unit}" if row.unit else ""
                    misses.append(f"{figure} is {number(result['worst'])}{unit} at {corner} sample "
                                  f"{result['worst_sample']}, against {row.limit()} (row {row.name}).")
            table.append((
                figure, corner, found, number(result["worst"]), str(result["worst_sample"]),
                number(result["mean"]), f"{result['deviation']:.3g}", limit,
                ", ".join(status_of(row, result["worst"]) for row in judging),
            ))

    ran = [bench for bench in known if bench in benches]
    body = heading("Mismatch", "-") + paragraph(
        "We run the supply rejection and the code step over fixed-seed mismatch samples at "
        f"the sign-off corners, with ``signoff sim {shown(main_config, root)} {' '.join(ran)} --corner "
        f"{','.join(corners)} --samples {count}``. {ran_sentence(stamp)} "
        "The worst sample is the one nearest to failing the binding row. The deviation is "
        "the standard deviation of the samples, with n - 1 in its denominator. The status "
        "is that of the worst sample."
    )
    skipped = [bench for bench in known if bench not in benches]
    if skipped:
        body += paragraph(f"This run left out the {' and '.join(skipped)} bench, whose rows read "
                          "\"not run\" below.")
    if misses:
        limits = "its limit" if len(misses) == 1 else "their limits"
        body += paragraph(f"{counted(len(misses), 'worst sample')} missed {limits}.") + bullets(misses)
    else:
        body += paragraph("Every worst sample met the binding rows.")
    if errors:
        body += paragraph("The run did not give every sample.") + bullets(sentence(error) for error in errors)
    body += simple_table(
        ("Figure", "Corner", "Samples", "Worst", "Sample", "Mean", "Deviation", "Limit", "Status"),
        table,
    ) + [""]
    return body, errors


def not_run(section):
    return heading(section.capitalize(), "-") + ["Not run.", ""]


def split_document(text):
    """The text of each section between its markers."""
    sections = {}
    for section in SECTIONS:
        begin, end = f".. BEGIN {section.upper()}", f".. END {section.upper()}"
        if text.count(begin) != 1 or text.count(end) != 1:
            raise CrossingsError(f"the document has no single {section} section")
        sections[section] = text.split(begin, 1)[1].split(end, 1)[0].strip("\n").splitlines()
    return sections


def write_document(path, section, lines):
    """Write one section and keep the other as it stands."""
    path = Path(path)
    sections = split_document(path.read_text()) if path.exists() else {name: not_run(name) for name in SECTIONS}
    sections[section] = lines
    for name in SECTIONS:
        while sections[name] and not sections[name][-1].strip():
            sections[name].pop()
    text = heading(TITLE, "=") + paragraph(
        "This note is generated by ``make crossings`` and ``make mismatch`` from "
        "icefall/crossings.py. It must not be edited by hand, because each target rewrites "
        "its own section."
    ) + paragraph(
        "icefall-step is signed off at its three corners. We also run the filter where the "
        "specification's ranges cross in ways those corners leave out, and we run two rows "
        "that depend on mismatch over more samples than sign-off draws. Neither run is part "
        "of sign-off and CI does not run them. Misses stand here as they came out."
    )
    for name in SECTIONS:
        text += [f".. BEGIN {name.upper()}", "", *sections[name], "", f".. END {name.upper()}", ""]
    path.write_text("\n".join(text).rstrip("\n") + "\n")


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m icefall.crossings")
    parser.add_argument("section", choices=SECTIONS)
    parser.add_argument("folder", help="the runs of the section")
    parser.add_argument("--samples", type=int, help="samples asked for (mismatch)")
    parser.add_argument("--benches", help="benches run, separated by spaces (mismatch, default all)")
    parser.add_argument("--document", default=str(DOCUMENT))
    arguments = parser.parse_args(argv)
    try:
        if arguments.section == "crossings":
            lines, errors = crossings_section(arguments.folder)
        else:
            if arguments.samples is None:
                raise CrossingsError("mismatch needs --samples")
            benches = None if arguments.benches is None else arguments.benches.split()
            lines, errors = mismatch_section(arguments.folder, arguments.samples, benches=benches)
        write_document(arguments.document, arguments.section, lines)
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    for error in errors:
        print(f"crossings: {error}", file=sys.stderr)
    print(f"{arguments.section}: written to {arguments.document}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
