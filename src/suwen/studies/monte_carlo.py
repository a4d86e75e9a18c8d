import argparse
import csv
import math
import os
import re
import shutil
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

from suwen.sim import SimulationError, corners, cores, kit_root, simulate, spec_rows

ROOT = Path(__file__).resolve().parents[3]
CONFIG = Path("signoff/miller_ota.toml")
DOC = Path("doc/miller_ota/monte_carlo.md")
OFFSET_PLOT = "monte_carlo_offset.png"
REJECTION_PLOT = "monte_carlo_rejection.png"
RUNS = Path("build/mc")
SCHEMATIC = Path("build/xschem/miller_ota.spice")
CELL = "miller_ota"

CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 27, 125)
OFFSET_ROW = "offset_3sigma"
OFFSET_POINT = ("tt", 27)
OFFSET_SAMPLES = 500
# At 200 samples the sigma is known to about 5 % (one standard error), against 11 % at 40,
# and the least sample reaches about 2.7 sigma below the mean.
REJECTION_SAMPLES = 200
REJECTION = (("cmrr_1k", "cmrr_1k_mismatch"), ("psrr_1k", "psrr_1k_mismatch"))
PAIR = ("XM1", "XM2")
GDS_CHANGE = 0.03
GDS_PARAM = "gds_r"
GDS_POINT = ("tt", 27)
PLOT_BYTES = 60_000

WHERE = re.compile(r"^(\w+) temp=(\S+?)(?:, (\w+) of (\d+) samples| sample (\d+))?$")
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
    sample: int = 0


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
        corner, temp, statistic, count, sample = where.groups()
        temp = finite(temp, f"{path}: line {number}: field where")
        value = finite(line["value"], f"{path}: line {number}: field value")
        count = int(count) if count else 0
        if statistic and count != samples:
            raise MonteCarloError(f"{path}: line {number}: field where: {count} samples where {samples} were asked for")
        # A row judged on every sample has a line for each sample, numbered from 1.
        if sample:
            statistic, sample = "sample", int(sample)
            if not 1 <= sample <= samples:
                raise MonteCarloError(f"{path}: line {number}: field where: sample {sample} where {samples} were asked for")
        values.append(Value(line["row"], Point(corner, temp), value, line["unit"], statistic, count, sample or 0))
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


def agree(samples, theirs, path, row):
    """The sample logs against sign-off's own lines of the row, sample by sample or as mean +- 3 sigma."""
    if theirs and all(value.statistic == "sample" for value in theirs):
        reported = {value.sample: value.value for value in theirs}
        if len(reported) != len(theirs) or sorted(reported) != [sample.number for sample in samples]:
            raise MonteCarloError(f"{path}: row {row}: samples {sorted(reported)} in values.csv against "
                                  f"{len(samples)} sample logs")
        for sample in samples:
            if not math.isclose(sample.value, reported[sample.number], rel_tol=1e-6, abs_tol=1e-9):
                raise MonteCarloError(f"{path}: row {row}: sample {sample.number} reads {sample.value:.6g} in its log "
                                      f"and {reported[sample.number]:.6g} in values.csv")
        return
    ours = statistics(sample.value for sample in samples)
    if len(theirs) != 2:
        raise MonteCarloError(f"{path}: row {row}: {len(theirs)} sampled lines where 2 were expected")
    bounds = sorted(value.value for value in theirs)
    for mine, reported in zip((ours.low, ours.high), (bounds[0], bounds[-1])):
        if not math.isclose(mine, reported, rel_tol=1e-6, abs_tol=1e-9):
            raise MonteCarloError(f"{path}: row {row}: sample logs give {mine:.6g}, values.csv {reported:.6g}")


# POINTS
def least_point(values):
    return min(values, key=lambda value: value.value)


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


def bench_deck(name, config=CONFIG):
    with open(config, "rb") as handle:
        found = [bench for bench in tomllib.load(handle).get("bench", []) if bench.get("name") == name]
    if len(found) != 1 or "deck" not in found[0]:
        raise MonteCarloError(f"{config}: {len(found)} benches {name} with a deck where one was expected")
    return Path(found[0]["deck"])


def configured_point(rows, name, config=CONFIG):
    corners, temps = field(rows, name, "corners", config), field(rows, name, "at", config).get("temp", [])
    if len(corners) != 1 or len(temps) != 1:
        raise MonteCarloError(f"{config}: row {name}: fields corners and at.temp must name one point, not {corners} and {temps}")
    return Point(corners[0], float(temps[0]))


def nine_points():
    return [Point(corner, float(temp)) for corner in CORNERS for temp in TEMPS]


def matched_points(values, row, path):
    found = select(values, row, path)
    points = {value.point for value in found}
    for point in nine_points():
        if point not in points:
            raise MonteCarloError(f"{path}: row {row} has no value at {point}")
    return found


def same_matched(matched, values, row, path):
    """The matched lines of the sampled run against those of the matched run, point by point."""
    for point, figure in matched.items():
        again = [value.value for value in select(values, row, path) if value.point == point]
        if len(again) != 1:
            raise MonteCarloError(f"{path}: {len(again)} lines of row {row} at {point} where one was expected")
        if not math.isclose(again[0], figure, rel_tol=1e-6, abs_tol=1e-9):
            raise MonteCarloError(f"{path}: row {row} at {point} reads {again[0]:.6g}, the matched run {figure:.6g}")


# TAILS AT THE NINE POINTS
def read_tails(folder, bench, figure, row, values, path, count):
    """Samples of every point, each point checked against sign-off's own mean +- 3 sigma."""
    sampled = select(values, row, path, sampled=True)
    tails = {}
    for point in nine_points():
        samples = read_samples(folder, bench, figure, point, count)
        agree(samples, [value for value in sampled if value.point == point],
              path, f"{row} at {point}")
        tails[point] = samples
    return tails


JUDGED = {None: ("least", "the least sample"), "3sigma": ("low", "mean - 3 sigma")}


def judged(rows, name, config=CONFIG):
    """What sign-off judges a sampled row on: every sample, so the least, or mean - 3 sigma."""
    if name not in rows:
        raise MonteCarloError(f"{config}: no row {name}")
    statistic = rows[name].get("statistic")
    if statistic not in JUDGED:
        raise MonteCarloError(f"{config}: row {name}: statistic {statistic!r} has no low tail to place the row by")
    return JUDGED[statistic]


def least_tail(tails, count, row, judge="low"):
    """The point where the judged figure reads least. Every one of the nine points must hold count samples."""
    for point in nine_points():
        if point not in tails:
            raise MonteCarloError(f"row {row}: no samples at {point}")
        if tails[point].count != count:
            raise MonteCarloError(f"row {row}: {tails[point].count} samples at {point} where {count} are needed")
    return min(nine_points(), key=lambda point: getattr(tails[point], judge))


def check_tail(name, configured, tails, count, unit, config=CONFIG, judge="low", label="mean - 3 sigma"):
    found = least_tail(tails, count, name, judge)
    if configured not in tails:
        raise MonteCarloError(f"{config}: row {name} runs at {configured}, which is not one of the nine points")
    if configured != found:
        here, there = getattr(tails[configured], judge), getattr(tails[found], judge)
        raise MonteCarloError(
            f"{config}: row {name} runs at {configured}, where {label} of {count} samples is "
            f"{here:.2f} {unit}, but it reads least at {found} ({there:.2f} {unit}); "
            f"move the row's corners and at.temp to {found}")
    return found


def same_draw(first, again, where):
    """Samples 1 to N of a long run against the N of the nine-point run at the same point."""
    # Every signoff sim extracts the layout again and numbers the parasitic nodes in another order,
    # so the same seed reads alike to about 1e-8 only.
    if len(first) != len(again):
        raise MonteCarloError(f"{where}: {len(first)} samples against {len(again)}")
    for one, other in zip(first, again):
        if one.seed != other.seed or not math.isclose(one.value, other.value, rel_tol=1e-6, abs_tol=1e-9):
            raise MonteCarloError(f"{where}: sample {one.number} reads {one.value:.6g} (seed {one.seed}) "
                                  f"against {other.value:.6g} (seed {other.seed}) in the nine-point run")


# OUTPUT CONDUCTANCE OF THE PAIR
def kit_mismatch(models, section):
    """Instance parameters that the kit draws with agauss in a mismatch section, and their sigma parameters."""
    models = Path(models)
    corner_lib = models / "cornerMOSlv.lib"
    if not corner_lib.is_file():
        raise MonteCarloError(f"{corner_lib}: missing")
    found = re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl\s+{re.escape(section)}\s*$",
                      corner_lib.read_text(errors="replace"), re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise MonteCarloError(f"{corner_lib}: no section {section} closed by .ENDL")
    includes = re.findall(r"^\s*\.include\s+(\S+)", found.group(1), re.IGNORECASE | re.MULTILINE)
    if not includes:
        raise MonteCarloError(f"{corner_lib}: section {section} includes no file")

    varied, sigmas = set(), {}
    for name in includes:
        path = models / name.strip("'\"")
        if not path.is_file():
            raise MonteCarloError(f"{path}: missing, though section {section} includes it")
        text = path.read_text(errors="replace")
        for parameter, value in re.findall(r"^\s*\.param\s+(sg13g2_lv_\w+_mm)\s*=\s*(\S+)", text,
                                           re.IGNORECASE | re.MULTILINE):
            sigmas[parameter.lower()] = finite(value, f"{path}: {parameter}")
        for line in text.splitlines():
            if not line.lstrip().startswith("*"):
                varied |= {parameter.lower() for parameter in
                           re.findall(r"\b(\w+)\s*=\s*'\s*agauss\s*\(", line, re.IGNORECASE)}
    if not varied:
        raise MonteCarloError(f"{corner_lib}: section {section} draws no instance parameter with agauss")
    return sorted(varied), sigmas


def pair_device(text, cell, device, path):
    """Index, drain, source and model of one device line inside the cell's subcircuit."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"^\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise MonteCarloError(f"{path}: {len(starts)} subcircuits {cell} where one was expected")
    ends = [index for index in range(starts[0] + 1, len(lines))
            if re.match(r"^\s*\.ends\b", lines[index], re.IGNORECASE)]
    if not ends:
        raise MonteCarloError(f"{path}: garbled, subcircuit {cell} has no .ends")
    inside = range(starts[0] + 1, ends[0])
    found = [index for index in inside if lines[index].split()[:1] and lines[index].split()[0].lower() == device.lower()]
    if len(found) != 1:
        raise MonteCarloError(f"{path}: {len(found)} lines of device {device} in subcircuit {cell} where one was expected")
    fields = lines[found[0]].split()
    if len(fields) < 6 or any("=" in part for part in fields[1:6]):
        raise MonteCarloError(f"{path}: garbled line of device {device}: {lines[found[0]].strip()!r}")
    return found[0], fields[1], fields[3], fields[5]


def with_resistor(text, cell, device, path):
    """The netlist with a resistor of value {gds_r} across drain and source of one device, inside the cell."""
    index, drain, source, _ = pair_device(text, cell, device, path)
    name = f"rgds_{device.lower()}"
    lines = text.splitlines()
    if any(line.split()[:1] and line.split()[0].lower() == name for line in lines):
        raise MonteCarloError(f"{path}: already holds an element {name}")

    # Continuation lines stay with their device.
    after = index + 1
    while after < len(lines) and lines[after].lstrip().startswith("+"):
        after += 1
    lines.insert(after, f"{name} {drain} {source} {{{GDS_PARAM}}}")
    return "\n".join(lines) + "\n"


def gds_resistance(gds, change):
    """A resistor across drain and source that moves the output conductance by change (a fraction)."""
    if not (math.isfinite(gds) and gds > 0):
        raise MonteCarloError(f"gds {gds!r} is not a positive number")
    if not (math.isfinite(change) and change != 0):
        raise MonteCarloError(f"change {change!r} of gds is not a non-zero number")
    return 1 / (change * gds)


def op_deck(bench_text, vectors, path):
    """The bench up to its control block, with an operating point that prints the given device vectors."""
    lines = bench_text.splitlines()
    control = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(control) != 1:
        raise MonteCarloError(f"{path}: {len(control)} .control lines where one was expected")
    return "\n".join([*lines[:control[0]], ".control", "op",
                      *(f"let {name} = {vector}" for name, vector in vectors.items()),
                      "print " + " ".join(vectors), ".endc", ".end"]) + "\n"


def figure_of(figures, name, where):
    if name not in figures:
        raise MonteCarloError(f"{where}: no figure {name} in run folder {figures.folder}")
    return figures[name]


def gds_study(bench, figure, points, folder, netlist=SCHEMATIC, devices=PAIR, change=GDS_CHANGE):
    """CMRR with one pair device's gds moved by +- change, at each point, on the schematic netlist."""
    netlist, bench = Path(netlist), Path(bench)
    for path in (netlist, bench):
        if not path.is_file():
            raise MonteCarloError(f"{path}: missing")
    # Run folders of an earlier study go first, as signoff sim empties its own.
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    text = netlist.read_text(errors="replace")
    found = {device: pair_device(text, CELL, device, netlist) for device in devices}
    if len({source for _, _, source, _ in found.values()}) != 1:
        raise MonteCarloError(f"{netlist}: {' and '.join(devices)} share no source, so they are not the input pair")

    # DECKS
    vectors = {f"gds_{device.lower()}": f"@n.xdut.{device.lower()}.n{model.lower()}[gds]"
               for device, (_, _, _, model) in found.items()}
    op = folder / "op_gds.sp"
    op.write_text(op_deck(bench.read_text(errors="replace"), vectors, bench))
    edited = {}
    for device in devices:
        edited[device] = folder / f"{netlist.stem}_{device.lower()}.spice"
        edited[device].write_text(with_resistor(text, CELL, device, netlist))

    # RUNS
    known = corners()
    results, count = [], 0
    for point in points:
        if point.corner not in known:
            raise MonteCarloError(f"no corner {point.corner} in the limits")
        corner = known[point.corner]
        where = f"{bench.name} at {point}"
        figures = simulate(op, netlist, corner, temp=point.temp, runs=folder / "runs")
        gds = {device: figure_of(figures, f"gds_{device.lower()}", f"{op.name} at {point}") for device in devices}
        matched = figure_of(simulate(bench, netlist, corner, temp=point.temp, runs=folder / "runs"), figure, where)
        moved = {}
        for device in devices:
            for sign in (1, -1):
                resistance = gds_resistance(gds[device], sign * change)
                figures = simulate(bench, edited[device], corner, temp=point.temp, params={GDS_PARAM: resistance},
                                   runs=folder / "runs")
                moved[device, sign] = figure_of(figures, figure, f"{where}, {device} {sign * change:+.0%}")
        count += 2 + 2 * len(devices)
        results.append({"point": point, "gds": gds, "matched": matched, "moved": moved})
    return results, count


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
        axes.axvline(stats.least, color="tab:blue", linestyle=":", label=f"least sample {stats.least:.1f} dB")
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


def note(run, offset, matched, tails, rejections, conductance):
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
        margin = getattr(result["first"], result["judge"]) - result["limit"]
        verdicts.append(f"{result['row']}, judged on {result['label']} of its {result['first'].count}, "
                        f"{'meets' if margin >= 0 else 'misses'} its {result['limit']:g} dB by {abs(margin):.1f} dB")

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
        *(f"- `{command}`" if command.startswith("signoff ") else f"- {command}" for command in run["sims"]),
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
        f"Both rejection benches were run with {signoff_count} samples at each of the nine points. A row "
        f"under mismatch is judged on {listing(sorted({tails[row]['label'] for row, _ in REJECTION}))} of its "
        f"{signoff_count} samples, so it must run where that figure reads least, and make mc fails when another "
        "point reads less. The matched figure comes from a run without mismatch.",
        "",
        *table(["Point", *(f"{row} {name} (dB)" for row, _ in REJECTION
                           for name in ("matched", "least sample", "mean - 3 sigma"))], [
            [str(point), *(text for row, _ in REJECTION for text in (
                f"{matched[row][point]:.2f}", f"{tails[row]['stats'][point].least:.2f}",
                f"{tails[row]['stats'][point].low:.2f}"))]
            for point in nine_points()
        ]),
        "",
        *where_least(matched, tails),
        "",
        f"Each figure was then run under mismatch with {count} samples at the point of its row. At that count "
        f"the sigma is known to about {100 / math.sqrt(2 * (count - 1)):.0f} % (one standard error, against "
        f"{100 / math.sqrt(2 * (signoff_count - 1)):.0f} % at {signoff_count}), and the least sample of a normal "
        f"spread is expected {-norm.ppf(0.625 / (count + 0.25)):.1f} sigma below the mean, so the low tail is "
        f"seen as well as inferred. The rows of {signoff_count} samples are sign-off's, seeds 1 to "
        f"{signoff_count} of the same runs, and they must equal the nine-point run at that point sample for "
        "sample.",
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
        f"![Histograms of cmrr_1k and psrr_1k under mismatch, with the matched figure, mean - 3 sigma and the least sample]({REJECTION_PLOT})",
        "",
        *conductance_section(conductance),
        "",
        "## Making it again",
        "",
        "`make mc` builds the layout if needed and runs the study on every core that the process may use, "
        "or on `CORES` of them (`make mc CORES=3`). The note and its plots are written only when every run "
        "has been read in full.",
    ]
    return "\n".join(lines) + "\n"


PARAMETERS = {"delvto": "threshold shift (delvto)", "factuo": "mobility factor (factuo)", "w": "width (w)",
              "l": "length (l)"}


def listing(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def where_least(matched, tails):
    lines = []
    for row, _ in REJECTION:
        stats = tails[row]["stats"]
        figure = tails[row]["matched_least"]
        statistic = tails[row]["point"]
        judge, label = tails[row].get("judge", "low"), tails[row].get("label", "mean - 3 sigma")
        if figure == statistic:
            lines.append(f"{row} reads least at {statistic}, both matched and by {label}.")
        else:
            lines.append(
                f"{row} reads least matched at {figure} ({matched[row][figure]:.2f} dB), but {label} "
                f"reads least at {statistic} ({getattr(stats[statistic], judge):.2f} dB against "
                f"{getattr(stats[figure], judge):.2f} dB). The spread is wider where the matched figure is "
                f"higher (sigma {stats[statistic].sigma:.2f} dB against {stats[figure].sigma:.2f} dB).")
    return [" ".join(lines)]


def conductance_section(conductance):
    varied = [PARAMETERS.get(name, name) for name in conductance["varied"]]
    change = f"{100 * conductance['change']:g} %"
    devices = conductance["devices"]
    rows = []
    for result in conductance["results"]:
        rows.append([str(result["point"]), *(f"{result['gds'][device] * 1e6:.3f}" for device in devices),
                     f"{result['matched']:.2f}",
                     *(f"{result['moved'][device, sign]:.2f}" for device in devices for sign in (1, -1))])
    worst = min(((result, key) for result in conductance["results"] for key in result["moved"]),
                key=lambda item: item[0]["moved"][item[1]])
    result, (device, sign) = worst
    return [
        "## Output conductance of the pair",
        "",
        f"The kit's mismatch models ({conductance['section']}) draw the {listing(varied)} of every MOS "
        "instance and nothing else, so a mismatch of the output conductance of the pair beyond what those "
        "give is not in the Monte Carlo above.",
        "",
        f"What such a mismatch would cost was found on the schematic netlist, because the extracted netlist "
        f"renumbers the devices. "
        f"A copy of the netlist holds a resistor across drain and source of one pair device inside the "
        f"subcircuit, R = 1/({conductance['change']:g} gds) for +{change} and the same value negative for "
        f"-{change}, with gds read at the operating point of the buffer in the CMRR bench. The runs use the "
        f"kit's nominal models, at {listing([str(point) for point in conductance['points']])}, the first being the "
        f"point of {conductance['row']}.",
        "",
        *table(["Point", *(f"gds {device} (uS)" for device in devices), "Matched (dB)",
                *(f"{device} {'+' if sign > 0 else '-'}{change} (dB)" for device in devices for sign in (1, -1))],
               rows),
        "",
        f"The least of these is {result['moved'][device, sign]:.2f} dB ({device} {'+' if sign > 0 else '-'}{change} "
        f"at {result['point']}), {result['matched'] - result['moved'][device, sign]:.1f} dB below the matched "
        f"figure of the schematic there.",
    ]


# STUDY
def study(jobs, runs, doc, offset_samples, rejection_samples, command):
    started = time.monotonic()
    try:
        rows = spec_rows()
    except (OSError, ValueError) as error:
        raise MonteCarloError(str(error)) from None
    sims = []

    # MATCHED POINTS
    folder = runs / "matched"
    sims.append(signoff_sim(["cmrr", "psrr"], folder, ",".join(CORNERS), TEMPS, 0, jobs))
    path = folder / "spec" / "values.csv"
    values = read_values(path)
    matched, matched_least = {}, {}
    for row, _ in REJECTION:
        found = matched_points(values, row, path)
        matched[row] = {value.point: value.value for value in found}
        matched_least[row] = least_point(found).point

    # TAILS AT THE NINE POINTS
    counts = {int(field(rows, mismatch_row, "samples")) for _, mismatch_row in REJECTION}
    if len(counts) != 1:
        raise MonteCarloError(f"{CONFIG}: the rows {' and '.join(row for _, row in REJECTION)} ask for "
                              f"{' and '.join(str(count) for count in sorted(counts))} samples, where one run needs one count")
    signoff_count = counts.pop()
    folder = runs / "tails"
    benches = [bench_figure(rows, mismatch_row)[0] for _, mismatch_row in REJECTION]
    sims.append(signoff_sim(benches, folder, ",".join(CORNERS), TEMPS, signoff_count, jobs))
    path = folder / "spec" / "values.csv"
    values = read_values(path, signoff_count)
    tails = {}
    for matched_row, mismatch_row in REJECTION:
        bench, figure = bench_figure(rows, mismatch_row)
        same_matched(matched[matched_row], values, matched_row, path)
        samples = read_tails(folder, bench, figure, mismatch_row, values, path, signoff_count)
        stats = {point: statistics(sample.value for sample in found) for point, found in samples.items()}
        judge, label = judged(rows, mismatch_row)
        point = check_tail(mismatch_row, configured_point(rows, mismatch_row), stats, signoff_count,
                           field(rows, mismatch_row, "unit"), judge=judge, label=label)
        tails[matched_row] = {"samples": samples, "stats": stats, "point": point,
                              "matched_least": matched_least[matched_row], "judge": judge, "label": label}

    # OUTPUT CONDUCTANCE OF THE PAIR
    matched_row, mismatch_row = REJECTION[0]
    bench, figure = bench_figure(rows, mismatch_row)
    points = [tails[matched_row]["point"]]
    if Point(GDS_POINT[0], float(GDS_POINT[1])) not in points:
        points.append(Point(GDS_POINT[0], float(GDS_POINT[1])))
    known = corners()
    if points[0].corner not in known:
        raise MonteCarloError(f"no corner {points[0].corner} in the limits")
    section = f"mos_{known[points[0].corner].process}_mismatch"
    varied, _ = kit_mismatch(kit_root() / "libs.tech" / "ngspice" / "models", section)
    folder = runs / "gds"
    results, count = gds_study(bench_deck(bench), figure, points, folder)
    sims.append(f"{count} runs of `{folder / 'op_gds.sp'}` and `{bench_deck(bench)}` through `suwen.sim.simulate` "
                f"on `{SCHEMATIC}` and its copies `{folder}/{SCHEMATIC.stem}_xm*.spice`")
    conductance = {"row": mismatch_row, "points": points, "section": section, "varied": varied, "devices": PAIR,
                   "change": GDS_CHANGE, "results": results}

    # OFFSET
    bench, figure = bench_figure(rows, OFFSET_ROW)
    offset_count = int(field(rows, OFFSET_ROW, "samples"))
    if offset_samples < offset_count:
        raise MonteCarloError(f"{offset_samples} offset samples, fewer than the {offset_count} of row {OFFSET_ROW}")
    limit = max(abs(field(rows, OFFSET_ROW, "min")), abs(field(rows, OFFSET_ROW, "max")))
    point = Point(OFFSET_POINT[0], float(OFFSET_POINT[1]))
    folder = runs / "offset"
    sims.append(signoff_sim([bench], folder, point.corner, [point.temp], offset_samples, jobs))
    path = folder / "spec" / "values.csv"
    sampled = select(read_values(path, offset_samples), OFFSET_ROW, path, sampled=True)
    samples = read_samples(folder, bench, figure, point, offset_samples)
    stats = statistics(sample.value for sample in samples)
    agree(samples, sampled, path, OFFSET_ROW)

    # Sign-off gives sample K the seed K, so its samples are the first of a longer run
    # unless the decks say otherwise.
    first = samples[:offset_count]
    reused = [sample.seed for sample in first] == list(range(1, offset_count + 1))
    if not reused:
        folder = runs / "offset_signoff"
        sims.append(signoff_sim([bench], folder, point.corner, [point.temp], offset_count, jobs))
        path = folder / "spec" / "values.csv"
        sampled = select(read_values(path, offset_count), OFFSET_ROW, path, sampled=True)
        first = read_samples(folder, bench, figure, point, offset_count)
    first_stats = statistics(sample.value for sample in first)
    if not reused:
        agree(first, sampled, path, OFFSET_ROW)
    offset = {"stats": stats, "first": first_stats, "point": point, "reused": reused, "limit": limit,
              "values": [sample.value for sample in samples]}

    # REJECTION UNDER MISMATCH
    rejections = []
    for matched_row, mismatch_row in REJECTION:
        bench, figure = bench_figure(rows, mismatch_row)
        if rejection_samples < signoff_count:
            raise MonteCarloError(f"{rejection_samples} samples for row {mismatch_row}, fewer than its {signoff_count}")
        point = tails[matched_row]["point"]
        folder = runs / bench
        sims.append(signoff_sim([bench], folder, point.corner, [point.temp], rejection_samples, jobs))
        path = folder / "spec" / "values.csv"
        values = read_values(path, rejection_samples)
        samples = read_samples(folder, bench, figure, point, rejection_samples)
        stats = statistics(sample.value for sample in samples)
        agree(samples, select(values, mismatch_row, path, sampled=True), path, mismatch_row)
        again = [value for value in select(values, matched_row, path) if value.point == point]
        if len(again) != 1:
            raise MonteCarloError(f"{path}: {len(again)} lines of row {matched_row} at {point} where one was expected")
        first = samples[:signoff_count]
        if [sample.seed for sample in first] != list(range(1, signoff_count + 1)):
            raise MonteCarloError(f"{folder}: samples 1 to {signoff_count} do not carry seeds 1 to {signoff_count}")
        same_draw(first, tails[matched_row]["samples"][point], f"{folder} at {point}")
        rejections.append({"row": mismatch_row, "matched_row": matched_row, "figure": figure, "point": point,
                           "limit": field(rows, mismatch_row, "min"), "matched": again[0].value,
                           "samples": samples, "stats": stats,
                           "first": statistics(sample.value for sample in first),
                           "judge": tails[matched_row]["judge"], "label": tails[matched_row]["label"]})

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
        scratch[0].write_text(note(run, offset, matched, tails, rejections, conductance))
    except BaseException:
        for path in scratch:
            path.unlink(missing_ok=True)
        raise
    for source, target in zip(scratch, targets):
        os.replace(source, target)
    return offset, matched, tails, rejections, conductance, run


def print_tails(matched, tails):
    for row, _ in REJECTION:
        for point in nine_points():
            stats = tails[row]["stats"][point]
            print(f"{row} at {point}: matched {matched[row][point]:.2f} dB, least sample {stats.least:.2f} dB, "
                  f"mean - 3 sigma {stats.low:.2f} dB ({stats.count} samples)")
        print(f"{row}: mean - 3 sigma reads least at {tails[row]['point']}")


def print_conductance(conductance):
    for result in conductance["results"]:
        moved = ", ".join(f"{device} {sign * conductance['change']:+.0%} {value:.2f} dB"
                          for (device, sign), value in result["moved"].items())
        gds = ", ".join(f"gds {device} {value * 1e6:.3f} uS" for device, value in result["gds"].items())
        print(f"cmrr on the schematic at {result['point']}: {gds}, matched {result['matched']:.2f} dB, {moved}")
    print(f"kit mismatch ({conductance['section']}) draws: {', '.join(conductance['varied'])}")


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
        offset, matched, tails, rejections, conductance, run = study(
            args.jobs, args.runs, args.doc, args.offset_samples, args.rejection_samples, command.strip())
    except (MonteCarloError, SimulationError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"mc: FAIL: {error}", file=sys.stderr)
        return 1
    print_tails(matched, tails)
    print_conductance(conductance)
    report(offset, rejections, run)
    print(f"wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
