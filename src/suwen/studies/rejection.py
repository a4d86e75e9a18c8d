import argparse
import csv
import hashlib
import json
import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from suwen import spec as specs
from suwen.record import RecordError
from suwen.record import load as load_record
from suwen.sizing import miller_ota as sizing
from suwen.tables.lookup import Tables
from suwen.tables.store import TableError

# name, title, unit, bound, relative
FIGURES = (
    ("cmrr_1k", "CMRR at 1 kHz", "dB", 3.0, False),
    ("psrr_1k", "PSRR at 1 kHz", "dB", 3.0, False),
    ("slew_rate", "Slew rate", "V/us", 0.2, True),
)
VALUES = Path("spec") / "values.csv"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLIST = "layout"  # the extracted netlist; a schematic run is not a sign-off point


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    point: str
    predicted: float
    bench: float
    difference: float  # dB, or a fraction of the bench's figure where the bound is relative
    within: bool


# POINTS

def label(corner, temperature):
    return f"{corner} temp={float(temperature):g}"


def point_labels(spec):
    """Every sign-off point of the specification, in the order of its corners and temperatures."""
    return [label(corner, temperature.to("degC").magnitude)
            for corner in spec.corners for temperature in spec.temperatures]


# SIGN-OFF FIGURES

def _number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise StudyError(f"{where} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise StudyError(f"{where} is not finite: {text!r}")
    return value


def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise StudyError(f"{path}: no sign-off report") from None
    except (OSError, json.JSONDecodeError) as error:
        raise StudyError(f"{path}: unreadable: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict):
        raise StudyError(f"{path}: field 'figures' is missing")
    return report


def read_values(folder, names):
    """{(row, point): (value, unit, netlist, line)} of the named rows, from the per-point table that
    sign-off writes. Other rows may give a point twice (the offset's two ends), these may not."""
    path = Path(folder) / VALUES
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise StudyError(f"{path}: no per-point figures") from None
    rows = list(csv.reader(lines))
    if not rows or rows[0] != COLUMNS:
        raise StudyError(f"{path}: line 1 must be '{','.join(COLUMNS)}'")
    found = {}
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise StudyError(f"{path}: line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        row, point, value, unit, netlist = fields
        if row not in names:
            continue
        if (row, point) in found:
            raise StudyError(f"{path}: line {number}: row '{row}' at '{point}' is given twice")
        found[row, point] = (value, unit, netlist, number)
    return found


def bench_figures(folder, spec):
    """{name: {point: value}} of the three figures at every sign-off point, checked against the report."""
    folder = Path(folder)
    report = read_report(folder)
    values = read_values(folder, [name for name, *_ in FIGURES])
    path = folder / VALUES
    figures = {}
    for name, _, unit, _, _ in FIGURES:
        figures[name] = {}
        for point in point_labels(spec):
            if (name, point) not in values:
                raise StudyError(f"{path}: row '{name}' has no figure at '{point}'")
            text, found_unit, netlist, number = values[name, point]
            where = f"{path}: line {number}, field 'value' of row '{name}' at '{point}'"
            figures[name][point] = _number(text, where)
            if found_unit != unit:
                raise StudyError(f"{path}: line {number}, field 'unit' of row '{name}' is '{found_unit}', not '{unit}'")
            if netlist != NETLIST:
                raise StudyError(f"{path}: line {number}, field 'netlist' of row '{name}' is '{netlist}', "
                                 f"not '{NETLIST}'")

        # the report's worst must be one of these points, so that both come from the same run
        key = f"spec.{name}"
        if key not in report["figures"]:
            raise StudyError(f"{folder / 'report.json'}: field 'figures.{key}' is missing")
        worst = _number(report["figures"][key], f"{folder / 'report.json'}: field 'figures.{key}'")
        target = getattr(spec, name)
        pick = min if target.bound == "min" else max
        expected = pick(figures[name].values())
        if not math.isclose(worst, expected, rel_tol=1e-6, abs_tol=1e-9):
            raise StudyError(f"{folder / 'report.json'}: field 'figures.{key}' is {worst:g}, but the worst of "
                             f"{path} is {expected:g}")
    return figures


def check_record_signed_off(folder, record_path):
    """The report's inputs must hold the record's digest, so that the figures belong to this design."""
    path = Path(folder) / "report.json"
    inputs = read_report(folder).get("inputs")
    if not isinstance(inputs, dict):
        raise StudyError(f"{path}: field 'inputs' is missing")
    digest = hashlib.sha256(Path(record_path).read_bytes()).hexdigest()
    if digest not in inputs.values():
        raise StudyError(f"{path}: field 'inputs' holds no file with the digest of {record_path}")


# COMPARISON

def difference(predicted, bench, relative):
    return (predicted - bench) / bench if relative else predicted - bench


def compare(name, predicted, bench):
    """One row a point, in the order of the bench's points."""
    _, _, _, bound, relative = next(figure for figure in FIGURES if figure[0] == name)
    rows = []
    for point, measured in bench.items():
        if point not in predicted:
            raise StudyError(f"no prediction of '{name}' at '{point}'")
        if relative and measured <= 0:
            raise StudyError(f"bench figure of '{name}' at '{point}' is {measured:g}, not positive")
        step = difference(predicted[point], measured, relative)
        rows.append(Row(point, predicted[point], measured, step, abs(step) <= bound))
    return rows


def worst(rows):
    """The row of the largest difference either way, the first of equal ones."""
    if not rows:
        raise StudyError("no rows to compare")
    return max(rows, key=lambda row: abs(row.difference))


# PREDICTION

def sizes_of(record):
    try:
        return sizing.sizes_of(record)
    except sizing.SizingError as error:
        raise StudyError(str(error)) from None


def predictions(spec, sizes, tables=None):
    """{name: {point: value}} of the engine at the sign-off points, each at its own supply and passives."""
    try:
        context = sizing.context_for(spec, tables or Tables())
        found = {name: {} for name, *_ in FIGURES}
        for where in context.points(ranges=False):
            figures = sizing.predict(context, sizes, where).figures
            for name in found:
                found[name][label(where.corner, where.temperature)] = figures[name]
    except (sizing.SizingError, TableError) as error:
        raise StudyError(str(error)) from None
    return found


# REPORT

def commit_of(folder):
    """Short commit of the work tree that holds folder, marked where its sources differ from it."""
    done = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if done.returncode != 0:
        return ""
    changed = subprocess.run(["git", "-C", str(folder), "status", "--porcelain", "--", ":(top)src"],
                             capture_output=True, text=True)
    return done.stdout.strip() + (" with changes to src not yet committed" if changed.stdout.strip() else "")


def table(name, rows):
    _, title, unit, bound, relative = next(figure for figure in FIGURES if figure[0] == name)
    limit = f"{bound:.0%}" if relative else f"{bound:g} dB"
    shown = (lambda value: f"{100 * value:+.1f} %") if relative else (lambda value: f"{value:+.2f} dB")
    lines = [f"## {title} ({unit})", "",
             f"| Point | Predicted | Bench | Difference | Within {limit} |", "|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.point} | {row.predicted:.2f} | {row.bench:.2f} | {shown(row.difference)} | "
                     f"{'yes' if row.within else 'no'} |")
    largest = worst(rows)
    inside = sum(row.within for row in rows)
    lines += ["", f"{inside} of {len(rows)} points are within {limit}. The largest difference is "
              f"{shown(largest.difference)} at {largest.point}.", ""]
    return lines


def render(command, report_folder, record_path, spec_path, compared):
    signed = commit_of(report_folder)
    own = commit_of(Path(__file__).parent)
    lines = [
        f"<!-- Generated by {command}. Do not edit. -->",
        "",
        "# Rejection and slew rate against sign-off",
        "",
        f"The engine predicts CMRR and PSRR at 1 kHz and the slew rate of `{record_path}` at every sign-off point "
        f"of `{spec_path}`, each corner at its own supply and passives. The bench figures are the sign-off run's "
        f"on the extracted netlist, read from `{Path(report_folder) / VALUES}` and checked against the worst "
        f"figures of its report. The sign-off run is of commit {signed or '(not in a git work tree)'}, and the "
        f"prediction was made at commit {own or '(not in a git work tree)'}. The difference is the prediction "
        "less the bench, in dB for the rejections and as a fraction of the bench's figure for the slew rate.",
        "",
    ]
    for name, rows in compared.items():
        lines += table(name, rows)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="engine's CMRR, PSRR and slew rate against a sign-off run")
    parser.add_argument("--report", required=True, help="sign-off output folder, as build/signoff/miller_ota")
    parser.add_argument("--record", required=True, help="sizing record that was signed off")
    parser.add_argument("--spec", required=True, help="specification of the block")
    parser.add_argument("--out", required=True, help="markdown file to write")
    args = parser.parse_args(argv)

    try:
        spec = specs.load(args.spec)
        bench = bench_figures(args.report, spec)
        check_record_signed_off(args.report, args.record)
        sizes = sizes_of(load_record(args.record))
        predicted = predictions(spec, sizes)
        compared = {name: compare(name, predicted[name], bench[name]) for name, *_ in FIGURES}
    except (OSError, RecordError, specs.SpecError, StudyError) as error:
        print(f"rejection: FAIL: {error}", file=sys.stderr)
        return 1

    command = ("python -m suwen.studies.rejection --report " + args.report + " --record " + args.record
               + " --spec " + args.spec + " --out " + args.out)
    lines = render(command, args.report, args.record, args.spec, compared)
    Path(args.out).write_text("\n".join(lines).rstrip() + "\n")
    print("\n".join(lines[6:]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
