import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from suwen import pending
from suwen.sim import ROOT, cores

BLOCK = "miller_ota"
CONFIG = "signoff/miller_ota.toml"
DEFAULT = ("default", Path("design/miller_ota/sizes.toml"))
CASES = Path("tests/cases/records")
FOLDER = Path("build/drawn")
PENDING = Path("signoff/pending")
STEPS = ("build", "drc", "lvs", "layout check", "rules", "antenna")
OWN = (("layout check", "layout-check"), ("rules", "rules"), ("antenna", "antenna"))
TIMEOUT = 1800  # seconds for one step; the block takes seconds, so this only ends a hung tool
# The line of a log that says why a step failed, in the order tried.
REASONS = (re.compile(r"FAIL|error|stopped", re.IGNORECASE),
           re.compile(r"^\s*[A-Z][A-Za-z0-9]*\.[A-Za-z0-9_]+\s+\S"))


class DrawnError(RuntimeError):
    pass


@dataclass
class Step:
    status: str  # pass, fail or not run
    text: str = ""


@dataclass
class Outcome:
    name: str
    source: Path
    steps: dict = field(default_factory=dict)
    width: float = None
    height: float = None
    area: float = None
    seconds: float = 0.0

    def failure(self):
        """(step, text) of the first step that did not pass, or None."""
        for name in STEPS:
            step = self.steps.get(name, Step("not run", "not run"))
            if step.status != "pass":
                return name, step.text or step.status
        return None


# RECORDS

def records(folder=CASES):
    """[(name, path)]: the default record, then every record in folder in name order."""
    if not (ROOT / folder).is_dir():
        raise DrawnError(f"{folder}: no such folder of records")
    found = [DEFAULT] + [(path.stem, path.relative_to(ROOT)) for path in sorted((ROOT / folder).glob("*.toml"))]
    names = [name for name, _ in found]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise DrawnError(f"{folder}: record names repeated: {', '.join(repeated)}")
    return found


def key(name):
    return f"suwen:drawn_{name}"


def listed(path=PENDING):
    """Names of the records whose rows in the open list say that they fail."""
    prefix = key("")
    return {row.removeprefix(prefix) for row, _, _ in pending.read(path) if row.startswith(prefix)}


# REPORT

def report_steps(path, cell=BLOCK):
    """({'drc': Step, 'lvs': Step}, area in um2 or None) from a sign-off report.json."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise DrawnError(f"{path}: no report") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DrawnError(f"{path}: not readable as JSON ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("checks"), dict):
        raise DrawnError(f"{path}: no field 'checks'")
    steps = {}
    for name in ("drc", "lvs"):
        check = data["checks"].get(name)
        if not isinstance(check, dict):
            raise DrawnError(f"{path}: no check 'checks.{name}'")
        status = check.get("status")
        if not isinstance(status, str) or not status:
            raise DrawnError(f"{path}: no field 'checks.{name}.status'")
        items = check.get("items", [])
        if not isinstance(items, list) or not all(isinstance(item, dict) for item in items):
            raise DrawnError(f"{path}: field 'checks.{name}.items' is not a list of items")
        if status == "pass":
            steps[name] = Step("pass")
            continue
        failing = [item for item in items if item.get("status") != "pass"]
        if failing:
            text = f"{failing[0].get('name', '?')}: {failing[0].get('text', '')}".strip()
        else:
            text = f"status {status}, with no failing item"
        steps[name] = Step("fail", f"{name} {text}")
    figures = data.get("figures", {})
    area = figures.get(f"{cell}.area_um2") if isinstance(figures, dict) else None
    if area is not None and (isinstance(area, bool) or not isinstance(area, (int, float))):
        raise DrawnError(f"{path}: field 'figures.{cell}.area_um2' is not a number")
    return steps, area


def log_reason(log, code):
    """The line of a step's log that says why it failed, with the exit code and the log's path."""
    try:
        lines = [line.strip() for line in Path(ROOT, log).read_text(errors="replace").splitlines()]
    except OSError:
        lines = []
    lines = [line for line in lines if line and not line.startswith(("$ ", "make:", "make["))]
    for pattern in REASONS:
        found = next((line for line in lines if pattern.search(line)), None)
        if found:
            return f"{found} (exit {code}, see {log})"
    return f"exit {code}, see {log}"


# ONE RECORD

def environment():
    # A make above this one would pass its flags and job server on, so they are dropped.
    return {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}


def run(command, log, timeout=TIMEOUT):
    """Exit code of command, run from the project's root with its output in log; None after a time-out."""
    start = time.monotonic()
    with open(log, "w") as handle:
        handle.write("$ " + " ".join(command) + "\n")
        handle.flush()
        try:
            process = subprocess.Popen(command, cwd=ROOT, env=environment(), stdout=handle, stderr=subprocess.STDOUT,
                                       start_new_session=True)
        except OSError as error:
            handle.write(f"error: {command[0]} did not start: {error}\n")
            return 127
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            handle.write(f"\nstopped after {timeout} s\n")
            return None
        handle.write(f"\nexit {code} after {time.monotonic() - start:.1f} s\n")
        return code


def gds_size(path):
    """(width, height) in um of the top cell of a GDS."""
    layout = db.Layout()
    try:
        layout.read(str(path))
        top = layout.top_cell()
    except RuntimeError as error:
        raise DrawnError(f"{path}: not readable ({error})") from None
    if top is None:
        raise DrawnError(f"{path}: no top cell")
    box = top.dbbox()
    return box.width(), box.height()


def judge(name, source, timeout=TIMEOUT):
    """Build one record in build/drawn/NAME and run sign-off's DRC and LVS and the own checks on it."""
    start = time.monotonic()
    folder = FOLDER / name
    if (ROOT / folder).exists():
        shutil.rmtree(ROOT / folder)
    (ROOT / folder).mkdir(parents=True)
    outcome = Outcome(name, source)
    variables = [f"BUILD={folder}", f"SOURCE_RECORD={source}"]

    def step(title, target):
        log = folder / f"{target}.log"
        code = run(["make", *variables, target], ROOT / log, timeout)
        if code == 0:
            return Step("pass")
        reason = log_reason(log, code) if code is not None else f"stopped after {timeout} s, see {log}"
        return Step("fail", f"{title}: {reason}")

    # BUILD
    outcome.steps["build"] = step("build", "built")
    gds = ROOT / folder / "gds" / f"{BLOCK}.gds"
    if outcome.steps["build"].status != "pass":
        outcome.seconds = time.monotonic() - start
        return outcome

    # DRC AND LVS
    out = folder / "signoff"
    log = folder / "signoff.log"
    code = run(["signoff", "run", CONFIG, "-D", f"build={folder}", "--only", "drc,lvs", "--out", str(out), "-j", "1"],
               ROOT / log, timeout)
    try:
        if code not in (0, 1):
            raise DrawnError(f"signoff run exited {code}, see {log}" if code is not None
                             else f"signoff run stopped after {timeout} s, see {log}")
        steps, outcome.area = report_steps(ROOT / out / "report.json")
        outcome.steps.update(steps)
    except DrawnError as error:
        outcome.steps.update(drc=Step("fail", str(error)), lvs=Step("fail", str(error)))

    # OWN CHECKS
    for title, target in OWN:
        outcome.steps[title] = step(title, target)

    # SIZE
    try:
        outcome.width, outcome.height = gds_size(gds)
        if outcome.area is None:
            outcome.area = outcome.width * outcome.height
    except DrawnError as error:
        outcome.steps["build"] = Step("fail", str(error))
    outcome.seconds = time.monotonic() - start
    return outcome


# VERDICT

def verdict(outcome, is_listed):
    """(word, whether the run may pass) of one record."""
    failed = outcome.failure() is not None
    if failed and is_listed:
        return "listed miss", True
    if failed:
        return "FAIL", False
    if is_listed:
        return "FAIL (listed, passes)", False
    return "pass", True


def conclude(outcomes, names_listed, every=True):
    """(table lines, exit code) of the records judged. On a run of every record, a row of the open list
    that names no record fails too."""
    headers = ("record", "cell (um)", "area (um2)", *STEPS[1:], "verdict", "time (s)", "first failure")
    rows, code = [], 0
    for outcome in outcomes:
        word, fine = verdict(outcome, outcome.name in names_listed)
        code |= not fine
        failure = outcome.failure()
        if failure is None and outcome.name in names_listed:
            text = f"its row {key(outcome.name)} in {PENDING} must leave"
        else:
            text = failure[1] if failure else ""
        size = f"{outcome.width:.2f} x {outcome.height:.2f}" if outcome.width is not None else "-"
        area = f"{outcome.area:.0f}" if outcome.area is not None else "-"
        marks = [outcome.steps.get(name, Step("not run")).status for name in STEPS[1:]]
        rows.append((outcome.name, size, area, *marks, word, f"{outcome.seconds:.0f}", text))
    widths = [max(len(str(row[column])) for row in [headers, *rows]) for column in range(len(headers) - 1)]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) + "  " + row[-1]
             for row in [headers, *rows]]
    lines = [line.rstrip() for line in lines]
    if every:
        judged = {outcome.name for outcome in outcomes}
        for name in sorted(names_listed - judged):
            lines.append(f"FAIL: row {key(name)} in {PENDING} names no drawn record")
            code = 1
    return lines, code


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the default record and those in tests/cases/records, "
                                                 "and judge each with sign-off's DRC and LVS and the own checks")
    parser.add_argument("names", nargs="*", help="records to judge by name (default: every record)")
    parser.add_argument("-j", "--jobs", type=int, default=cores(), help="records at once (default: one a core)")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="seconds for one step")
    args = parser.parse_args(argv)
    try:
        chosen = records()
        names_listed = listed(ROOT / PENDING)
        unknown = sorted(set(args.names) - {name for name, _ in chosen})
        if unknown:
            raise DrawnError(f"no record named {', '.join(unknown)} (records: {', '.join(n for n, _ in chosen)})")
    except (DrawnError, pending.PendingError) as error:
        print(f"drawn: FAIL: {error}", file=sys.stderr)
        return 1
    if args.names:
        chosen = [(name, path) for name, path in chosen if name in args.names]
    jobs = max(1, min(args.jobs, len(chosen)))

    start = time.monotonic()
    with ThreadPoolExecutor(jobs) as pool:
        outcomes = list(pool.map(lambda entry: judge(*entry, timeout=args.timeout), chosen))
    lines, code = conclude(outcomes, names_listed, every=not args.names)
    print("\n".join(lines))
    print(f"{len(outcomes)} records on {jobs} cores in {time.monotonic() - start:.0f} s: "
          f"{'PASS' if code == 0 else 'FAIL'}; logs in {FOLDER}/NAME")
    return code


if __name__ == "__main__":
    sys.exit(main())
