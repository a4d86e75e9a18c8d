import argparse
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from suwen.checks.drawn import DrawnError, gds_size, log_reason, run
from suwen.record import RecordError, load
from suwen.sim import ROOT, cores

SPEC = Path("specs/miller_ota.toml")
FOLDER = Path("build/load_area")
LOADS_PF = (0.5, 1, 2, 3, 4, 5)
CONDITIONS = re.compile(r"^\[conditions\]\n(?:(?!\[).*\n)*", re.MULTILINE)
LOAD = re.compile(r'^load = ".*"$', re.MULTILINE)
RANGES = re.compile(r"^\[ranges\]\n(?:(?!\[).*\n)*", re.MULTILINE)
LOAD_RANGE = re.compile(r"^load = \[.*\]\n", re.MULTILINE)


class StudyError(RuntimeError):
    pass


@dataclass
class Row:
    load_pf: float
    error: str = ""
    cc: str = "-"
    pair_fingers: str = "-"
    width: float = None
    height: float = None


def label(load_pf):
    return f"{load_pf:g}pf".replace(".", "p")


# SPECIFICATIONS

def with_load(text, load_pf, source=SPEC):
    """The specification's text with the load under [conditions] set to load_pf. The range of loads is
    taken out, so that each load is sized on its own."""
    ranges = RANGES.search(text)
    if ranges:
        text = text[:ranges.start()] + LOAD_RANGE.sub("", ranges[0]) + text[ranges.end():]
    section = CONDITIONS.search(text)
    if not section or len(LOAD.findall(section[0])) != 1:
        raise StudyError(f"{source}: [conditions] does not hold one line 'load = \"...\"'")
    changed = LOAD.sub(f'load = "{load_pf:g} pF"', section[0])
    text = text[:section.start()] + changed + text[section.end():]
    data = tomllib.loads(text)
    if data["conditions"]["load"] != f"{load_pf:g} pF":
        raise StudyError(f"{source}: field 'conditions.load' was not set to {load_pf:g} pF")
    if "load" in data.get("ranges", {}):
        raise StudyError(f"{source}: field 'ranges.load' was not taken out")
    return text


def size(load_pf, text):
    folder = FOLDER / label(load_pf)
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    spec = folder / "spec.toml"
    (ROOT / spec).write_text(text)
    row = Row(load_pf)
    done = subprocess.run([sys.executable, "-m", "suwen.cli", "size", str(spec), "--record", str(folder / "sizes.toml"),
                           "--report", str(folder / "sizing.md")], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        lines = done.stderr.strip().splitlines() or [f"suwen size exited {done.returncode}"]
        row.error = lines[-1].removeprefix("error: ")
        return row
    try:
        record = load(ROOT / folder / "sizes.toml")
    except RecordError as error:
        row.error = str(error)
        return row
    cc = next(device for device in record.devices.values() if device.model == "cap_cmim")
    row.cc = f"{cc.w_um:g} um x {cc.units}"
    row.pair_fingers = str(record.devices[record.pair[0]].ng)
    return row


# DRAWING

def draw(row):
    folder = FOLDER / label(row.load_pf)
    log = folder / "gds.log"
    code = run(["make", f"BUILD={folder}", f"SOURCE_RECORD={folder}/sizes.toml", "gds"], ROOT / log)
    if code != 0:
        row.error = f"not drawn: {log_reason(log, code)}"
        return row
    try:
        row.width, row.height = gds_size(ROOT / folder / "gds" / "miller_ota.gds")
    except DrawnError as error:
        row.error = f"not drawn: {error}"
    return row


# TABLE

def table(rows):
    lines = ["| Load (pF) | Sized | Cc side x units | Pair fingers | Cell (um) | Area (um2) |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        cell = f"{row.width:.2f} x {row.height:.2f}" if row.width is not None else "-"
        area = f"{row.width * row.height:.0f}" if row.width is not None else "-"
        sized = "yes" if row.cc != "-" else "no"
        lines.append(f"| {row.load_pf:g} | {sized} | {row.cc} | {row.pair_fingers} | {cell} | {area} |")
    errors = [f"At {row.load_pf:g} pF: {row.error}" for row in rows if row.error]
    return lines + ([""] + errors if errors else [])


def main(argv=None):
    parser = argparse.ArgumentParser(description="size and draw the block for loads of 0.5 to 5 pF")
    parser.add_argument("-j", "--jobs", type=int, default=cores(), help="drawings at once (default: one a core)")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        text = (ROOT / SPEC).read_text()
        specs = [(load_pf, with_load(text, load_pf)) for load_pf in LOADS_PF]
    except (OSError, StudyError) as error:
        print(f"load-area: FAIL: {error}", file=sys.stderr)
        return 1

    # The sizings run one after another, since each writes the passives' probe deck to the same path.
    rows = [size(load_pf, spec) for load_pf, spec in specs]
    sized = [row for row in rows if not row.error]
    with ThreadPoolExecutor(max(1, min(args.jobs, len(sized) or 1))) as pool:
        list(pool.map(draw, sized))

    lines = table(rows)
    out = ROOT / FOLDER / "table.md"
    out.write_text("\n".join(["<!-- Generated by python -m suwen.studies.load_area (make load-area). Do not edit. -->",
                              "", f"Sized from {SPEC} with the load changed, and drawn by layout/miller_ota.py.", "",
                              *lines]) + "\n")
    print("\n".join(lines))
    print(f"wrote {out.relative_to(ROOT)} in {time.monotonic() - start:.0f} s")
    return 1 if any(row.error.startswith("not drawn") for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
