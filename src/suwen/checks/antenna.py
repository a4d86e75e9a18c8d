import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from suwen.sim import KIT, kit_root

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
# Every category that the kit's antenna deck writes. Ant.g to Ant.i come last, so a report that
# holds them all comes from a deck that ran to its end.
RULES = (["Ant.a", "Ant.c"] + [f"Ant.{kind}_{metal}" for metal in METALS for kind in "be"]
         + [f"Ant.{kind}_{via}" for via in VIAS for kind in "df"] + ["Ant.g", "Ant.h", "Ant.i"])
THREADS = 2
TIMEOUT = 3600  # the block takes seconds; this only ends a hung deck
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
SHAPES = ("polygon", "box", "edge", "edge-pair", "path")


class DeckError(RuntimeError):
    pass


@dataclass
class Violation:
    rule: str
    cell: str
    place: str


@dataclass
class Report:
    path: Path
    rules: list
    violations: list

    def counts(self):
        found = Counter(violation.rule for violation in self.violations)
        return {rule: found[rule] for rule in self.rules}


# REPORT

def category_names(parent, prefix=""):
    names = []
    for category in parent.findall("category"):
        name = prefix + (category.findtext("name") or "").strip()
        names.append(name)
        nested = category.find("categories")
        if nested is not None:
            names += category_names(nested, name + ".")
    return names


def place(values):
    """The bounding box in um of an item's first shape."""
    for text in values:
        kind, _, body = (text or "").partition(":")
        if kind.strip() not in SHAPES:
            continue
        numbers = [float(value) for value in re.findall(NUMBER, body)]
        if len(numbers) < 2 or len(numbers) % 2:
            continue
        xs, ys = numbers[0::2], numbers[1::2]
        return f"({min(xs):.3f}, {min(ys):.3f})..({max(xs):.3f}, {max(ys):.3f}) um"
    return "(no shape)"


def read_report(path):
    """The rules and violations of a KLayout report database from the antenna deck."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path}: no report")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as error:
        raise DeckError(f"{path}: the report can't be parsed ({error})") from error
    categories, items = root.find("categories"), root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise DeckError(f"{path}: not a report database with categories and items")

    rules = category_names(categories)
    missing = [rule for rule in RULES if rule not in rules]
    if missing:
        raise DeckError(f"{path}: the report lacks the antenna rules {', '.join(missing)}, "
                        "so the antenna deck did not run to its end")

    violations = []
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").replace("'", "").strip()
        if rule not in rules:
            raise DeckError(f"{path}: an item names the category {rule!r}, which the report does not hold")
        values = [value.text for value in item.iter("value")]
        violations.append(Violation(rule, (item.findtext("cell") or "").strip(), place(values)))
    return Report(path, rules, violations)


# RUN

def empty(run_dir, gds):
    """Clear the run folder, which must not be the working folder, hold it or hold the layout."""
    here = Path.cwd().resolve()
    if run_dir == Path(run_dir.anchor) or run_dir in (here, *here.parents) or run_dir in gds.parents:
        raise DeckError(f"{run_dir}: the run folder is emptied first, so it must not hold the layout "
                        "or the working folder")
    if run_dir.is_dir():
        shutil.rmtree(run_dir)
    elif run_dir.exists():
        run_dir.unlink()
    run_dir.mkdir(parents=True)


def run_deck(gds, run_dir, kit=KIT, timeout=TIMEOUT):
    """Run the kit's antenna deck on gds in run_dir and read its report."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    script = kit_root(kit) / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    if not gds.is_file():
        raise DeckError(f"{gds}: no layout")
    if not script.is_file():
        raise DeckError(f"{script}: the kit's DRC runner is missing")
    # The runner imports klayout.db, which python3 on PATH and PYTHON_EXE have.
    python = shutil.which(os.environ.get("PYTHON_EXE") or "python3")
    if python is None:
        raise DeckError("no python3 on PATH and no PYTHON_EXE to run the kit's DRC runner")
    if shutil.which("klayout") is None:
        raise DeckError("klayout is not on PATH")

    empty(run_dir, gds)
    # The kit's PCell library writes its modules to the temporary folder, so each run gets its own.
    scratch = run_dir / "tmp"
    scratch.mkdir()
    env = dict(os.environ, KLAYOUT_PATH=str(kit_root(kit) / "libs.tech" / "klayout"), TMPDIR=str(scratch))
    command = [python, str(script), f"--path={gds}", f"--run_dir={run_dir}", "--antenna_only", "--mp=1",
               f"--density_thr={THREADS}"]
    log = run_dir / "run_drc.out"
    with log.open("w") as out:
        try:
            process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, env=env,
                                       start_new_session=True)
        except OSError as error:
            raise DeckError(f"{python} can't start the kit's DRC runner ({error})") from error
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired as error:
            # The runner starts klayout in a shell, so the whole session is ended.
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise DeckError(f"the deck was still running after {timeout:g} s and was ended; see {log}") from error

    # The runner exits 1 on violations and on its own errors alike, so the report decides.
    if status not in (0, 1):
        raise DeckError(f"run_drc.py exited {status}; see {log}")
    reports = sorted(run_dir.glob("*_antenna.lyrdb"))
    if len(reports) != 1:
        raise DeckError(f"{run_dir}: {len(reports)} antenna reports where one was expected; see {log}")
    report = read_report(reports[0])
    if bool(report.violations) != (status == 1):
        raise DeckError(f"run_drc.py exited {status}, but its report holds {len(report.violations)} "
                        f"violations; see {log}")
    return report


# SUMMARY

def summary(report):
    lines = [f"antenna deck report {report.path}"]
    lines += [f"  {item.rule:<18} {item.cell:<16} {item.place}" for item in report.violations]
    lines.append("counts")
    lines += [f"  {rule:<18} {count}" for rule, count in report.counts().items()]
    lines.append(f"total {len(report.violations)}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the kit's antenna deck on a layout and list its violations")
    parser.add_argument("--gds", help="layout to check")
    parser.add_argument("--run-dir", help="folder for the deck's report and logs, emptied first")
    parser.add_argument("--report", help="read this report of an earlier run instead of running the deck")
    parser.add_argument("--kit", default=KIT, help="kit folder under PDK_ROOT")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="seconds after which a hung deck is ended")
    args = parser.parse_args(argv)
    if not args.report and not (args.gds and args.run_dir):
        parser.error("give --gds and --run-dir, or --report")
    try:
        report = read_report(args.report) if args.report else run_deck(args.gds, args.run_dir, args.kit, args.timeout)
    except DeckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(summary(report))
    return 1 if report.violations else 0


if __name__ == "__main__":
    sys.exit(main())
