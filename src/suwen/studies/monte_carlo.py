import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from scipy.stats import norm

from suwen.sim import cores

ROOT = Path(__file__).resolve().parents[3]
CONFIG = Path("signoff/miller_ota.toml")
DOC = Path("doc/miller_ota/monte_carlo.md")
OFFSET_PLOT = "monte_carlo_offset.png"
REJECTION_PLOT = "monte_carlo_rejection.png"
RUNS = Path("build/mc")

CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 27, 125)
OFFSET_ROW = "offset_3sigma"
OFFSET_POINT = ("tt", 27)
OFFSET_SAMPLES = 500
# At 200 samples the sigma is known to about 5 % (one standard error), against 11 % at 40,
# and the least sample reaches about 2.7 sigma below the mean.
REJECTION_SAMPLES = 200
REJECTION = (("cmrr_1k", "cmrr_1k_mismatch"), ("psrr_1k", "psrr_1k_mismatch"))
PLOT_BYTES = 60_000

WHERE = re.compile(r"^(\w+) temp=(\S+?)(?:, (\w+) of (\d+) samples)?$")
SAMPLE_FOLDER = re.compile(r"^(\w+?)_temp_(-?\d+(?:\.\d*)?)_sample_(\d+)$")
SEED = re.compile(r"^\.option\b.*?\bseed=(\d+)\b", re.IGNORECASE | re.MULTILINE)


class MonteCarloError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    temp: float

    def __str__(self):
        return f"{self.corner}, {self.temp:g} degC"


@dataclass(frozen=True)
class Value:
    row: str
    point: Point
    value: float
    unit: str
    statistic: str | None = None
    samples: int = 0


@dataclass(frozen=True)
class Sample:
    number: int
    seed: int
    value: float


@dataclass(frozen=True)
class Statistics:
    count: int
    mean: float
    sigma: float
    least: float
    greatest: float

    @property
    def low(self):
        return self.mean - 3 * self.sigma

    @property
    def high(self):
        return self.mean + 3 * self.sigma


# READING SIGNOFF OUTPUT
def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MonteCarloError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MonteCarloError(f"{where}: {text!r} is not a number")
    return value


def read_values(path, samples=0):
    """Lines of a values.csv. A sampled line must state exactly the count that was asked for."""
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"{path}: missing")
    # Each line is parsed on its own, so that an unclosed quote cannot swallow the next line.
    lines = []
    for number, text in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        try:
            lines.append(next(csv.reader([text], strict=True), []))
        except csv.Error as error:
            raise MonteCarloError(f"{path}: line {number}: garbled ({error})") from None
    if not lines:
        raise MonteCarloError(f"{path}: empty")
    header = lines[0]
    for column in ("row", "where", "value", "unit"):
        if column not in header:
            raise MonteCarloError(f"{path}: line 1: no column {column!r} in {','.join(header)!r}")

    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MonteCarloError(f"{path}: line {number}: garbled, {len(fields)} fields where the header has {len(header)}")
        line = dict(zip(header, fields))
        where = WHERE.match(line["where"])
        if not where:
            raise MonteCarloError(f"{path}: line {number}: field where: garbled {line['where']!r}")
        corner, temp, statistic, count = where.groups()
        temp = finite(temp, f"{path}: line {number}: field where")
        value = finite(line["value"], f"{path}: line {number}: field value")
        count = int(count) if count else 0
        if statistic and count != samples:
            raise MonteCarloError(f"{path}: line {number}: field where: {count} samples where {samples} were asked for")
        values.append(Value(line["row"], Point(corner, temp), value, line["unit"], statistic, count))
    return values


def select(values, row, path, sampled=False):
    found = [value for value in values if value.row == row and bool(value.statistic) == sampled]
    if not found:
        raise MonteCarloError(f"{path}: no {'sampled ' if sampled else ''}line of row {row}")
    return found


def figure_in_log(path, figure):
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"{path}: missing")
    found = re.findall(rf"^\s*{re.escape(figure)}\s*=\s*(\S+)\s*$", path.read_text(errors="replace"), re.MULTILINE)
    if len(found) != 1:
        raise MonteCarloError(f"{path}: {len(found)} lines of {figure} where one was expected")
    return finite(found[0], f"{path}: {figure}")


def seed_in_deck(path):
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"{path}: missing")
    found = SEED.findall(path.read_text(errors="replace"))
    if len(found) != 1:
        raise MonteCarloError(f"{path}: {len(found)} seeds in .option where one was expected")
    return int(found[0])


def read_samples(folder, bench, figure, point, count):
    """The samples of one point, each from its own run folder, numbered 1 to count."""
    runs = Path(folder) / "spec" / bench
    found = {}
    for run in runs.glob(f"{point.corner}_temp_*_sample_*"):
        name = SAMPLE_FOLDER.match(run.name)
        if name and name.group(1) == point.corner and float(name.group(2)) == point.temp:
            found[int(name.group(3))] = run
    missing = sorted(set(range(1, count + 1)) - set(found))
    if missing:
        raise MonteCarloError(f"{runs}: {count - len(missing)} of {count} samples at {point} (first missing: sample {missing[0]})")
    extra = sorted(set(found) - set(range(1, count + 1)))
    if extra:
        raise MonteCarloError(f"{runs}: sample {extra[0]} at {point} where {count} were asked for")
    return [Sample(number, seed_in_deck(found[number] / "run.sp"), figure_in_log(found[number] / "run.log", figure))
            for number in range(1, count + 1)]


# STATISTICS
def statistics(values):
    """Mean and sample standard deviation (n - 1 in the denominator), as sign-off takes them."""
    values = list(values)
    if len(values) < 2:
        raise MonteCarloError(f"{len(values)} samples, at least 2 are needed for a sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return Statistics(len(values), mean, sigma, min(values), max(values))


def agree(ours, theirs, path, row):
    """Our mean +- 3 sigma of the sample logs against sign-off's own lines of the row."""
    bounds = sorted(value.value for value in theirs)
    for mine, reported in zip((ours.low, ours.high), (bounds[0], bounds[-1])):
        if not math.isclose(mine, reported, rel_tol=1e-6, abs_tol=1e-9):
            raise MonteCarloError(f"{path}: row {row}: sample logs give {mine:.6g}, values.csv {reported:.6g}")


# POINTS
def least_point(values):
    return min(values, key=lambda value: value.value)


def spec_rows(config=CONFIG):
    config = Path(config)
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows = list(data.get("spec", []))
    if "include" in data:
        with open(ROOT / data["include"], "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return {row["name"]: row for row in rows}


def field(rows, name, key, config=CONFIG):
    if name not in rows:
        raise MonteCarloError(f"{config}: no row {name}")
    if key not in rows[name]:
        raise MonteCarloError(f"{config}: row {name}: no field {key}")
    return rows[name][key]


def bench_figure(rows, name, config=CONFIG):
    parts = str(field(rows, name, "figure", config)).split(".")
    if len(parts) != 2:
        raise MonteCarloError(f"{config}: row {name}: field figure is not BENCH.NAME")
    return parts


def configured_point(rows, name, config=CONFIG):
    corners, temps = field(rows, name, "corners", config), field(rows, name, "at", config).get("temp", [])
    if len(corners) != 1 or len(temps) != 1:
        raise MonteCarloError(f"{config}: row {name}: fields corners and at.temp must name one point, not {corners} and {temps}")
    return Point(corners[0], float(temps[0]))


def check_point(name, configured, least, config=CONFIG):
    if configured != least.point:
        raise MonteCarloError(
            f"{config}: row {name} runs at {configured}, but {least.row} reads least matched at {least.point} "
            f"({least.value:.2f} {least.unit}); move the row's corners and at.temp to {least.point}")


def matched_points(values, row, path):
    found = select(values, row, path)
    points = {value.point for value in found}
    for corner in CORNERS:
        for temp in TEMPS:
            if Point(corner, float(temp)) not in points:
                raise MonteCarloError(f"{path}: row {row} has no value at {Point(corner, float(temp))}")
    return found


# SIGNOFF RUNS
def signoff_sim(benches, out, corner, temps, samples, jobs):
    command = ["signoff", "sim", str(CONFIG), *benches, "--corner", corner,
               "--at", "temp=" + ",".join(f"{temp:g}" for temp in temps),
               "--samples", str(samples), "-j", str(jobs), "--out", str(out)]
    print("$ " + " ".join(command), flush=True)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise MonteCarloError("signoff: not found on PATH") from None
    Path(out).mkdir(parents=True, exist_ok=True)
    Path(out, "signoff.log").write_text(done.stdout + done.stderr)
    print(done.stdout, end="", flush=True)
    if done.returncode != 0:
        raise MonteCarloError(f"signoff sim exited with {done.returncode}: {done.stderr.strip()[-2000:]}")
    return " ".join(command)


def version():
    try:
        done = subprocess.run(["signoff", "--version"], capture_output=True, text=True)
    except FileNotFoundError:
        raise MonteCarloError("signoff: not found on PATH") from None
    if done.returncode != 0 or not done.stdout.strip():
        raise MonteCarloError(f"signoff --version exited with {done.returncode}")
    return done.stdout.strip()


def git_state(outputs):
    """The commit and the paths that differ from it, leaving out the files that this run writes."""
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise MonteCarloError(f"git rev-parse exited with {head.returncode}: {head.stderr.strip()}")
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all"], cwd=ROOT,
                            capture_output=True, text=True)
    if status.returncode != 0:
        raise MonteCarloError(f"git status exited with {status.returncode}: {status.stderr.strip()}")
    ours = {str(path) for path in outputs}
    changed = [line[3:] for line in status.stdout.splitlines() if line[3:] not in ours]
    return head.stdout.strip(), changed


# PLOTS
def save(figure, path):
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > PLOT_BYTES:
        raise MonteCarloError(f"{path}: {size} bytes, more than {PLOT_BYTES}")


def plot_offset(samples, stats, point, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.hist(samples, bins=30, color="0.7", edgecolor="0.4")
    axes.axvline(stats.mean, color="k", label=f"mean {stats.mean:.3f} mV")
    axes.axvline(stats.low, color="tab:red", linestyle="--", label=f"mean - 3 sigma {stats.low:.3f} mV")
    axes.axvline(stats.high, color="tab:red", linestyle="--", label=f"mean + 3 sigma {stats.high:.3f} mV")
    axes.set_xlabel("input offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Offset at {point}, {stats.count} samples", fontsize=10)
    axes.legend(fontsize=8, loc="best")
    figure.tight_layout()
    save(figure, path)


def plot_rejection(results, path):
    figure, panels = plt.subplots(1, len(results), figsize=(6.4, 4.0))
    for axes, result in zip(panels, results):
        stats = result["stats"]
        counts, _, _ = axes.hist([sample.value for sample in result["samples"]], bins=20, color="0.7",
                                 edgecolor="0.4")
        axes.set_ylim(0, counts.max() * 1.4)
        axes.axvline(result["matched"], color="k", label=f"matched {result['matched']:.1f} dB")
        axes.axvline(stats.low, color="tab:red", linestyle="--", label=f"mean - 3 sigma {stats.low:.1f} dB")
        axes.set_xlabel(f"{result['figure']} (dB)")
        axes.set_title(f"{result['matched_row']} at {result['point']}", fontsize=9)
        axes.legend(fontsize=7, loc="upper left")
    panels[0].set_ylabel("samples")
    figure.tight_layout()
    save(figure, path)


# NOTE
def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def tree(change, changed):
    if not changed:
        return f"`{change}`, clean tree"
    listed = ", ".join(f"`{path}`" for path in changed[:8])
    more = f" and {len(changed) - 8} more" if len(changed) > 8 else ""
    return f"`{change}` with uncommitted changes to {listed}{more}"


def note(run, offset, matched, rejections):
    stats, first = offset["stats"], offset["first"]
    count = rejections[0]["stats"].count
    signoff_count = rejections[0]["first"].count
    if offset["reused"]:
        seeds = (f"Its samples are seeds 1 to {first.count}, which are the first {first.count} of this run, "
                 "so they are taken from it.")
    else:
        seeds = (f"The first {first.count} samples of this run do not carry seeds 1 to {first.count}, so "
                 f"sign-off's {first.count} were run apart.")
    drops = " and ".join(f"{result['matched'] - result['stats'].low:.1f} dB below the matched figure for "
                         f"{result['matched_row']}" for result in rejections)
    verdicts = []
    for result in rejections:
        margin = result["stats"].low - result["limit"]
        verdicts.append(f"{result['row']} {'meets' if margin >= 0 else 'misses'} its {result['limit']:g} dB "
                        f"by {abs(margin):.1f} dB")

    lines = [
        "<!-- Generated by python -m suwen.studies.monte_carlo (make mc). Do not edit. -->",
        "",
        "# Monte Carlo of the offset and of the rejection tails",
        "",
        "The Miller OTA is simulated on its extracted netlist with the kit's mismatch models, through "
        "signoff sim. Every sample is one fixed seed (`.option seed=K` in the sample's deck), and sample K "
        "has seed K. Sigma is the sample standard deviation, with n - 1 in the denominator, as sign-off "
        "takes it. Our mean +- 3 sigma of the sample logs must equal the lines that sign-off writes to "
        "values.csv, or the study fails.",
        "",
        "## Run",
        "",
        *table(["Item", "Value"], [
            ["Tool", f"`{run['version']}`"],
            ["Commit", tree(run["commit"], run["changed"])],
            ["Command", ("`make mc`, which runs " if run["make"] else "") + f"`{run['command']}`"],
            ["Cores", str(run["jobs"])],
            ["Wall time", f"{run['seconds'] / 60:.1f} min"],
        ]),
        "",
        "It ran these simulations:",
        "",
        *(f"- `{command}`" for command in run["sims"]),
        "",
        "## Offset",
        "",
        f"The offset bench was run with {stats.count} samples at {offset['point']}. The row {OFFSET_ROW} "
        f"takes mean +- 3 sigma of {first.count} samples against +-{offset['limit']:g} mV. {seeds}",
        "",
        *table(["Statistic", f"{stats.count} samples (mV)", f"{first.count} samples, sign-off's (mV)"], [
            [name, f"{getattr(stats, key):.3f}", f"{getattr(first, key):.3f}"]
            for name, key in (("mean", "mean"), ("sigma", "sigma"), ("mean - 3 sigma", "low"),
                              ("mean + 3 sigma", "high"), ("least sample", "least"), ("greatest sample", "greatest"))
        ]),
        "",
        f"Three sigma is {3 * stats.sigma:.3f} mV over {stats.count} samples and {3 * first.sigma:.3f} mV over "
        f"sign-off's {first.count}.",
        "",
        f"![Histogram of the offset over {stats.count} samples, with the mean and mean +- 3 sigma]({OFFSET_PLOT})",
        "",
        "## Rejection at 1 kHz",
        "",
        "The matched figures were read at the nine points first (dB below). Each rejection row under "
        "mismatch must sit where its figure reads least, and make mc fails when another point reads less.",
        "",
        *table(["Row", *(f"{corner} {temp} C" for corner in CORNERS for temp in TEMPS)], [
            [row, *(f"{matched[row][Point(corner, float(temp))]:.1f}" for corner in CORNERS for temp in TEMPS)]
            for row, _ in REJECTION
        ]),
        "",
        f"Each figure was then run under mismatch with {count} samples at its least point. At that count "
        f"the sigma is known to about {100 / math.sqrt(2 * (count - 1)):.0f} % (one standard error, against "
        f"{100 / math.sqrt(2 * (signoff_count - 1)):.0f} % at {signoff_count}), and the least sample of a normal "
        f"spread is expected {-norm.ppf(0.625 / (count + 0.25)):.1f} sigma below the mean, so the low tail is "
        f"seen as well as inferred. The rows of {signoff_count} samples are sign-off's, seeds 1 to "
        f"{signoff_count} of the same runs.",
        "",
    ]
    rows = []
    for result in rejections:
        for part in (result["stats"], result["first"]):
            rows.append([result["row"], str(result["point"]), str(part.count), f"{result['limit']:g}",
                         f"{result['matched']:.2f}", f"{part.mean:.2f}", f"{part.sigma:.3f}",
                         f"{part.least:.2f}", f"{part.low:.2f}"])
    lines += table(["Row", "Point", "Samples", "Limit (dB)", "Matched (dB)", "Mean (dB)", "Sigma (dB)",
                    "Least sample (dB)", "Mean - 3 sigma (dB)"], rows)
    lines += [
        "",
        f"Matched devices hide what typical parts reach (second review, S2). Over {count} samples, "
        f"mean - 3 sigma lies {drops}, and {' and '.join(verdicts)}.",
        "",
        f"![Histograms of cmrr_1k and psrr_1k under mismatch, with the matched figure and mean - 3 sigma]({REJECTION_PLOT})",
        "",
        "## Making it again",
        "",
        "`make mc` builds the layout if needed and runs the study on every core that the process may use, "
        "or on `CORES` of them (`make mc CORES=3`). The note and its plots are written only when every run "
        "has been read in full.",
    ]
    return "\n".join(lines) + "\n"


# STUDY
def study(jobs, runs, doc, offset_samples, rejection_samples, command):
    started = time.monotonic()
    rows = spec_rows()
    sims = []

    # MATCHED POINTS
    folder = runs / "matched"
    sims.append(signoff_sim(["cmrr", "psrr"], folder, ",".join(CORNERS), TEMPS, 0, jobs))
    path = folder / "spec" / "values.csv"
    values = read_values(path)
    matched, points = {}, {}
    for row, mismatch_row in REJECTION:
        found = matched_points(values, row, path)
        matched[row] = {value.point: value.value for value in found}
        least = least_point(found)
        check_point(mismatch_row, configured_point(rows, mismatch_row), least)
        points[row] = least.point

    # OFFSET
    bench, figure = bench_figure(rows, OFFSET_ROW)
    signoff_count = int(field(rows, OFFSET_ROW, "samples"))
    if offset_samples < signoff_count:
        raise MonteCarloError(f"{offset_samples} offset samples, fewer than the {signoff_count} of row {OFFSET_ROW}")
    limit = max(abs(field(rows, OFFSET_ROW, "min")), abs(field(rows, OFFSET_ROW, "max")))
    point = Point(OFFSET_POINT[0], float(OFFSET_POINT[1]))
    folder = runs / "offset"
    sims.append(signoff_sim([bench], folder, point.corner, [point.temp], offset_samples, jobs))
    path = folder / "spec" / "values.csv"
    sampled = select(read_values(path, offset_samples), OFFSET_ROW, path, sampled=True)
    samples = read_samples(folder, bench, figure, point, offset_samples)
    stats = statistics(sample.value for sample in samples)
    agree(stats, sampled, path, OFFSET_ROW)

    # Sign-off gives sample K the seed K, so its samples are the first of a longer run
    # unless the decks say otherwise.
    first = samples[:signoff_count]
    reused = [sample.seed for sample in first] == list(range(1, signoff_count + 1))
    if not reused:
        folder = runs / "offset_signoff"
        sims.append(signoff_sim([bench], folder, point.corner, [point.temp], signoff_count, jobs))
        path = folder / "spec" / "values.csv"
        sampled = select(read_values(path, signoff_count), OFFSET_ROW, path, sampled=True)
        first = read_samples(folder, bench, figure, point, signoff_count)
    first_stats = statistics(sample.value for sample in first)
    if not reused:
        agree(first_stats, sampled, path, OFFSET_ROW)
    offset = {"stats": stats, "first": first_stats, "point": point, "reused": reused, "limit": limit,
              "values": [sample.value for sample in samples]}

    # REJECTION UNDER MISMATCH
    rejections = []
    for matched_row, mismatch_row in REJECTION:
        bench, figure = bench_figure(rows, mismatch_row)
        count = int(field(rows, mismatch_row, "samples"))
        if rejection_samples < count:
            raise MonteCarloError(f"{rejection_samples} samples for row {mismatch_row}, fewer than its {count}")
        point = points[matched_row]
        folder = runs / bench
        sims.append(signoff_sim([bench], folder, point.corner, [point.temp], rejection_samples, jobs))
        path = folder / "spec" / "values.csv"
        values = read_values(path, rejection_samples)
        samples = read_samples(folder, bench, figure, point, rejection_samples)
        stats = statistics(sample.value for sample in samples)
        agree(stats, select(values, mismatch_row, path, sampled=True), path, mismatch_row)
        again = [value for value in select(values, matched_row, path) if value.point == point]
        if len(again) != 1:
            raise MonteCarloError(f"{path}: {len(again)} lines of row {matched_row} at {point} where one was expected")
        first = samples[:count]
        if [sample.seed for sample in first] != list(range(1, count + 1)):
            raise MonteCarloError(f"{folder}: samples 1 to {count} do not carry seeds 1 to {count}")
        rejections.append({"row": mismatch_row, "matched_row": matched_row, "figure": figure, "point": point,
                           "limit": field(rows, mismatch_row, "min"), "matched": again[0].value,
                           "samples": samples, "stats": stats,
                           "first": statistics(sample.value for sample in first)})

    # NOTE AND PLOTS
    # Everything is written under temporary names beside the note and renamed at the end, so that
    # a failed run leaves the committed note and plots as they were.
    targets = [doc, doc.parent / OFFSET_PLOT, doc.parent / REJECTION_PLOT]
    change, changed = git_state([os.path.relpath(target.resolve(), ROOT) for target in targets])
    run = {"version": version(), "commit": change, "changed": changed, "jobs": jobs, "sims": sims,
           "command": command, "make": bool(os.environ.get("MAKELEVEL")), "seconds": time.monotonic() - started}
    doc.parent.mkdir(parents=True, exist_ok=True)
    scratch = [target.with_name(".new." + target.name) for target in targets]
    try:
        plot_offset(offset["values"], offset["stats"], offset["point"], scratch[1])
        plot_rejection(rejections, scratch[2])
        scratch[0].write_text(note(run, offset, matched, rejections))
    except BaseException:
        for path in scratch:
            path.unlink(missing_ok=True)
        raise
    for source, target in zip(scratch, targets):
        os.replace(source, target)
    return offset, matched, rejections, run


def report(offset, rejections, run):
    stats, first = offset["stats"], offset["first"]
    print(f"offset at {offset['point']}: mean {stats.mean:.4f} mV, sigma {stats.sigma:.4f} mV ({stats.count} samples), "
          f"sigma {first.sigma:.4f} mV ({first.count} samples, sign-off's), 3 sigma {3 * stats.sigma:.4f} mV")
    for result in rejections:
        for stats in (result["stats"], result["first"]):
            print(f"{result['row']} at {result['point']}: matched {result['matched']:.2f} dB, least sample "
                  f"{stats.least:.2f} dB, mean - 3 sigma {stats.low:.2f} dB ({stats.count} samples), "
                  f"limit {result['limit']:g} dB")
    print(f"took {run['seconds']:.0f} s on {run['jobs']} cores")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Monte Carlo of the offset and the low tails of cmrr_1k and psrr_1k")
    parser.add_argument("-j", "--jobs", type=int, default=cores())
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--offset-samples", type=int, default=OFFSET_SAMPLES)
    parser.add_argument("--rejection-samples", type=int, default=REJECTION_SAMPLES)
    args = parser.parse_args(argv)
    os.chdir(ROOT)
    try:
        command = "python -m suwen.studies.monte_carlo " + " ".join(argv if argv is not None else sys.argv[1:])
        offset, _, rejections, run = study(args.jobs, args.runs, args.doc, args.offset_samples,
                                           args.rejection_samples, command.strip())
    except (MonteCarloError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"mc: FAIL: {error}", file=sys.stderr)
        return 1
    report(offset, rejections, run)
    print(f"wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
