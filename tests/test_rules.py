import json
import os
import re
import subprocess
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
LU_B = ROOT / "rules/lu_b.py"
WIDE_METAL = ROOT / "rules/wide_metal.py"
KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
RUN_DRC = KIT_KLAYOUT / "tech/drc/run_drc.py"
RULE_TABLE = KIT_KLAYOUT / "tech/drc/rule_decks/sg13g2_tech_default.json"

GRID = 5  # nm, the step just inside or just past a limit
COUNT = re.compile(r"^(\S+): (\d+)$")
PLACE = re.compile(r"\((-?[\d.]+), (-?[\d.]+); (-?[\d.]+), (-?[\d.]+)\) um")

# LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
INDUCTOR = (27, 0)
METAL2 = (10, 0)

# WIDE-METAL LIMITS
# rule: (layer, space, width, run, width of the narrow line), in nm
WIDE_RULES = {
    "M1.e": ((8, 0), 220, 300, 1000, 200),
    "M1.f": ((8, 0), 600, 10000, 10000, 200),
    "M2.e": ((10, 0), 240, 390, 1000, 200),
    "M2.f": ((10, 0), 600, 10000, 10000, 200),
    "M3.e": ((30, 0), 240, 390, 1000, 200),
    "M3.f": ((30, 0), 600, 10000, 10000, 200),
    "M4.e": ((50, 0), 240, 390, 1000, 200),
    "M4.f": ((50, 0), 600, 10000, 10000, 200),
    "M5.e": ((67, 0), 240, 390, 1000, 200),
    "M5.f": ((67, 0), 600, 10000, 10000, 200),
    "TM2.bR": ((134, 0), 5000, 5000, 50000, 2000),
}
RULE_KEYS = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}
LU_B_LIMIT = 20000

# The wide line is drawn upright on the left, and each side is reached by one transformation.
SIDES = {
    "left": db.Trans(db.Trans.R0),
    "right": db.Trans(db.Trans.M90),
    "below": db.Trans(db.Trans.R90),
    "above": db.Trans(db.Trans.R270),
}


# LAYOUTS

def write_gds(path, shapes, top="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for spec, box in shapes:
        cell.shapes(layout.layer(*spec)).insert(box)
    layout.write(str(path))
    return path


def line_pair(layer, width, narrow, space, run, side="left", at=(0, 0)):
    """Shapes of a wide and a narrow line that face each other over run, and the gap between them."""
    extra = 2000
    length = run + extra
    wide = db.Box(0, 0, width, length)
    other = db.Box(width + space, extra, width + space + narrow, extra + length)
    gap = db.Box(width, extra, width + space, length)
    move = db.Trans(*at) * SIDES[side]
    return [(layer, wide.transformed(move)), (layer, other.transformed(move))], gap.transformed(move)


def limits(rule, case):
    """Width, run and space of a line pair, each just past its limit except the one named by case."""
    _, space, width, run, _ = WIDE_RULES[rule]
    return {
        "past": (width + GRID, run + GRID, space - GRID),
        "width": (width, run + GRID, space - GRID),
        "run": (width + GRID, run, space - GRID),
        "space": (width + GRID, run + GRID, space),
    }[case]


def wide_case(rule, case, side="left", at=(0, 0)):
    layer, _, _, _, narrow = WIDE_RULES[rule]
    width, run, space = limits(rule, case)
    return line_pair(layer, width, narrow, space, run, side, at)


def tie(center_x, center_y, size=1000):
    box = db.Box(center_x - size // 2, center_y - size // 2, center_x + size // 2, center_y + size // 2)
    return [(ACTIV, box), (PSD, box.enlarged(100, 100))]


def n_activ(x1, y1, x2, y2):
    return [(ACTIV, db.Box(x1, y1, x2, y2))]


def tie_and_nplus(far, side, at):
    """A 1 um tie at the origin and a 1 um N+ box whose far edge lies far from the tie, moved to at."""
    shapes = tie(0, 0) + n_activ(500 + far - 1000, -500, 500 + far, 500)
    move = db.Trans(*at) * SIDES[side]
    nplus = shapes[-1][1].transformed(move)
    return [(spec, box.transformed(move)) for spec, box in shapes], nplus


def two_wide_lines():
    return [(METAL2, db.Box(0, 0, 400, 3000)), (METAL2, db.Box(635, 0, 1035, 3000))]


def long_strip():
    """N+ strip from 10 um to 25 um past a tie."""
    return tie(-500, 500) + n_activ(10000, 0, 25000, 1000)


# RUNS

@dataclass
class Report:
    status: int
    out: str
    err: str
    counts: dict
    violations: list

    def places(self, rule):
        boxes = []
        for line in self.violations:
            if line.startswith(rule + " "):
                numbers = [round(float(value) * 1000) for value in PLACE.search(line).groups()]
                boxes.append(db.Box(*numbers))
        return boxes


def run_script(script, gds, scratch, klayout_path=KIT_KLAYOUT, extra=()):
    scratch.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=str(klayout_path), TMPDIR=str(scratch))
    command = ["klayout", "-zz", "-r", str(script)]
    if gds is not None:
        command += ["-rd", f"gds={gds}"]
    for setting in extra:
        command += ["-rd", setting]
    done = subprocess.run(command, capture_output=True, text=True, env=env, cwd=scratch)
    lines = done.stdout.splitlines()
    counts = {match[1]: int(match[2]) for match in map(COUNT.match, lines) if match}
    report = Report(done.returncode, done.stdout, done.stderr, counts, [])
    if done.returncode in (0, 1):
        rules = [rule for rule in counts if rule != "total"]
        report.violations = [line for line in lines if line.split(" ")[0] in rules and not COUNT.match(line)]
        assert "total" in counts, done.stdout + done.stderr
        assert sum(counts[rule] for rule in rules) == counts["total"] == len(report.violations), done.stdout
        assert done.returncode == (1 if counts["total"] else 0), done.stdout
    return report


def kit_run(gds, table, scratch):
    """Rule name -> marker count from the kit's DRC deck, run on one table."""
    scratch.mkdir(parents=True, exist_ok=True)
    command = ["python3", str(RUN_DRC), f"--path={gds}", f"--table={table}", "--mp=1", "--density_thr=1",
               f"--run_dir={scratch}"]
    done = subprocess.run(command, capture_output=True, text=True, cwd=scratch,
                          env=dict(os.environ, TMPDIR=str(scratch)))
    databases = list(scratch.rglob("*.lyrdb"))
    assert len(databases) == 1, done.stdout + done.stderr
    root = ElementTree.parse(databases[0]).getroot()
    counts = {category.findtext("name"): 0 for category in root.find("categories")}
    for item in root.find("items"):
        counts[item.findtext("category").strip("'")] += 1
    assert done.returncode == (1 if sum(counts.values()) else 0), done.stdout + done.stderr
    return counts


# RULE VALUES

def test_wide_limits_here_match_the_kit_table():
    table = json.loads(RULE_TABLE.read_text())["drc_rules"]
    for rule, (_, space, width, run, _) in WIDE_RULES.items():
        key = RULE_KEYS.get(rule, "Mn_" + rule[-1])
        assert [round(table[key] * 1000), round(table[key + "_w"] * 1000), round(table[key + "_cr"] * 1000)] \
            == [space, width, run], rule
    assert round(table["LU_b"] * 1000) == LU_B_LIMIT


def test_rule_values_are_read_from_the_table_at_run_time(tmp_path):
    table = json.loads(RULE_TABLE.read_text())
    table["drc_rules"]["Mn_e"] = 0.3
    kit = tmp_path / "nokit"
    (kit / RULE_TABLE.parent.relative_to(KIT_KLAYOUT)).mkdir(parents=True)
    (kit / RULE_TABLE.relative_to(KIT_KLAYOUT)).write_text(json.dumps(table))
    shapes, _ = line_pair(METAL2, 400, 200, 280, 2000)
    gds = write_gds(tmp_path / "space_280.gds", shapes)
    assert run_script(WIDE_METAL, gds, tmp_path / "kit", KIT_KLAYOUT).counts["M2.e"] == 0
    assert run_script(WIDE_METAL, gds, tmp_path / "changed", kit).counts["M2.e"] == 1


# WIDE METAL AT ITS LIMITS

@pytest.fixture(scope="module", params=["past", "width", "run", "space"])
def wide_limits(request, tmp_path_factory):
    """Every rule on every side in one layout, 300 um apart, for one case of limits."""
    folder = tmp_path_factory.mktemp(f"wide_{request.param}")
    shapes, gaps = [], {}
    for row, rule in enumerate(WIDE_RULES):
        for column, side in enumerate(SIDES):
            pair, gap = wide_case(rule, request.param, side, (column * 300000, row * 300000))
            shapes += pair
            gaps[rule, side] = gap
    report = run_script(WIDE_METAL, write_gds(folder / "limits.gds", shapes), folder)
    return request.param, report, gaps


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("rule", WIDE_RULES)
def test_wide_metal_limits(wide_limits, rule, side):
    case, report, gaps = wide_limits
    assert report.status in (0, 1), report.err
    if case != "past":
        assert report.counts[rule] == 0, report.out
        return
    assert report.counts[rule] == len(SIDES), report.out
    center = gaps[rule, side].center()
    assert sum(box.contains(center) for box in report.places(rule)) == 1, report.out


def test_two_wide_lines_make_one_violation(tmp_path):
    report = run_script(WIDE_METAL, write_gds(tmp_path / "both_wide.gds", two_wide_lines()), tmp_path)
    assert report.counts["M2.e"] == 1, report.out
    assert report.counts["total"] == 1


def test_topmetal2_under_inductor_is_not_wide(tmp_path):
    shapes, gap = wide_case("TM2.bR", "past")
    wide = shapes[0][1]
    gds = write_gds(tmp_path / "inductor.gds", shapes + [(INDUCTOR, wide.enlarged(100, 100))])
    report = run_script(WIDE_METAL, gds, tmp_path)
    assert report.counts["TM2.bR"] == 0, report.out


def test_places_are_in_top_cell_coordinates(tmp_path):
    shapes, gap = wide_case("M2.e", "past")
    layout = db.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("top"), layout.create_cell("child")
    for spec, box in shapes:
        child.shapes(layout.layer(*spec)).insert(box)
    move = db.Trans(db.Trans.R90, 100000, 50000)
    top.insert(db.CellInstArray(child.cell_index(), move))
    layout.write(str(tmp_path / "nested.gds"))
    report = run_script(WIDE_METAL, tmp_path / "nested.gds", tmp_path)
    assert report.counts["M2.e"] == 1, report.out
    assert report.places("M2.e")[0].contains(gap.transformed(move).center()), report.out


# LU.B AT ITS LIMIT

@pytest.fixture(scope="module")
def lu_b_limits(tmp_path_factory):
    """Ties with N+ boxes on every side, just inside and just past the limit, 200 um apart."""
    folder = tmp_path_factory.mktemp("lu_b")
    shapes, nplus = [], {}
    for column, side in enumerate(SIDES):
        for row, (case, far) in enumerate([("inside", LU_B_LIMIT), ("past", LU_B_LIMIT + GRID)]):
            placed, box = tie_and_nplus(far, side, (column * 200000, row * 200000))
            shapes += placed
            nplus[case, side] = box

    # Diagonal cases put the far corner of the N+ box 19.997 um and 20.004 um from the tie's corner.
    for column, (case, step) in enumerate([("inside", 14140), ("past", 14145)]):
        for row, side in enumerate(["right", "left"]):
            at = (column * 200000, (row + 2) * 200000)
            move = db.Trans(*at) * SIDES[side]
            box = db.Box(500 + step - 1000, 500 + step - 1000, 500 + step, 500 + step)
            shapes += [(spec, shape.transformed(move)) for spec, shape in tie(0, 0) + [(ACTIV, box)]]
            nplus[case, "diagonal " + side] = box.transformed(move)
    report = run_script(LU_B, write_gds(folder / "limits.gds", shapes), folder)
    return report, nplus


@pytest.mark.parametrize("side", list(SIDES) + ["diagonal right", "diagonal left"])
def test_lu_b_limits(lu_b_limits, side):
    report, nplus = lu_b_limits
    assert report.counts["LU.b"] == 6, report.out
    places = report.places("LU.b")
    assert not any(place.overlaps(nplus["inside", side]) for place in places), report.out
    assert sum(nplus["past", side].contains(place.center()) for place in places) == 1, report.out


def test_lu_b_takes_the_nearer_tie_in_either_order(tmp_path):
    """N+ box between two ties at unequal gaps, in both orders."""
    shapes, middles = [], []
    for row, (left_gap, right_gap) in enumerate([(5000, 30000), (30000, 5000), (19500, 19600), (19600, 19500)]):
        y = row * 200000
        shapes += n_activ(0, y, 1000, y + 1000)
        shapes += tie(-left_gap - 500, y + 500) + tie(1000 + right_gap + 500, y + 500)
        middles.append(db.Point(LU_B_LIMIT - left_gap + 50, y + 500))
    report = run_script(LU_B, write_gds(tmp_path / "two_ties.gds", shapes), tmp_path)
    assert report.counts["LU.b"] == 2, report.out
    places = report.places("LU.b")
    assert [any(place.contains(middle) for place in places) for middle in middles] == [False, False, True, True]


def test_lu_b_flags_the_far_part_of_a_long_strip(tmp_path):
    report = run_script(LU_B, write_gds(tmp_path / "strip.gds", long_strip()), tmp_path)
    assert report.counts["LU.b"] == 1, report.out
    place = report.places("LU.b")[0]
    assert (place.left, place.right) == (LU_B_LIMIT + 1, 25000), report.out


# LU.B LAYERS

FAR = (40000, 0, 41000, 1000)  # N+ box 40 um past a tie at the origin
LAYER_CASES = {
    "nplus in nwell": (tie(-500, 500) + n_activ(*FAR) + [(NWELL, db.Box(39000, -1000, 42000, 2000))], 0),
    "nplus in pwell block": (tie(-500, 500) + n_activ(*FAR) + [(PWELL_BLOCK, db.Box(39000, -1000, 42000, 2000))], 0),
    "nplus under nsd block": (tie(-500, 500) + n_activ(*FAR) + [(NSD_BLOCK, db.Box(39000, -1000, 42000, 2000))], 0),
    "pplus far away": (tie(-500, 500) + tie(40500, 500), 0),
    "no tie": (n_activ(*FAR), 1),
    "tie in nwell": (tie(5500, 500) + n_activ(0, 0, 1000, 1000) + [(NWELL, db.Box(4000, -1000, 7000, 2000))], 1),
    "tie in pwell block": (tie(5500, 500) + n_activ(0, 0, 1000, 1000)
                           + [(PWELL_BLOCK, db.Box(4000, -1000, 7000, 2000))], 1),
}


@pytest.mark.parametrize("name", LAYER_CASES)
def test_lu_b_layer_meaning(tmp_path, name):
    shapes, expected = LAYER_CASES[name]
    report = run_script(LU_B, write_gds(tmp_path / "case.gds", shapes), tmp_path)
    assert report.counts["LU.b"] == expected, report.out


@pytest.mark.parametrize("hole, expected", [(24000, 0), (62000, 1)])
def test_lu_b_ring_tie(tmp_path, hole, expected):
    """N+ box at the centre of a square ring tie, 11.5 um or 30.5 um from the ring."""
    outer = hole // 2 + 1000
    inner = hole // 2
    ring = db.Region(db.Box(-outer, -outer, outer, outer)) - db.Region(db.Box(-inner, -inner, inner, inner))
    shapes = [(spec, polygon) for polygon in ring.each() for spec in (ACTIV, PSD)] + n_activ(-500, -500, 500, 500)
    report = run_script(LU_B, write_gds(tmp_path / "ring.gds", shapes), tmp_path)
    assert report.counts["LU.b"] == expected, report.out


# AGAINST THE KIT'S DECK

KIT_MISSES = {
    "two wide lines": "the kit's deck measures metal against the wide layer, whose coincident edges shield a gap "
                      "between two wide lines (IHP-Open-PDK issue \"Mn.{e,f}: doesn't account for spacing between "
                      "metals that reach width threshold\")",
    "LU.b long strip": "the kit's deck flags an N+ region only when no part of it is within reach of a tie, "
                       "while every part is measured here",
}
KIT_CASES = {
    "LU.b past": ("LU.b", "latchup", lambda: tie_and_nplus(LU_B_LIMIT + 1000 + GRID, "right", (0, 0))[0], True),
    "LU.b inside": ("LU.b", "latchup", lambda: tie_and_nplus(LU_B_LIMIT, "above", (0, 0))[0], False),
    "M1.e past": ("M1.e", "metal1", lambda: wide_case("M1.e", "past", "left")[0], True),
    "M1.e width inside": ("M1.e", "metal1", lambda: wide_case("M1.e", "width", "left")[0], False),
    "M2.e past": ("M2.e", "metaln", lambda: wide_case("M2.e", "past", "above")[0], True),
    "M2.e run inside": ("M2.e", "metaln", lambda: wide_case("M2.e", "run", "above")[0], False),
    "M4.f past": ("M4.f", "metaln", lambda: wide_case("M4.f", "past", "right")[0], True),
    "M4.f space inside": ("M4.f", "metaln", lambda: wide_case("M4.f", "space", "right")[0], False),
    "TM2.bR past": ("TM2.bR", "topmetal2", lambda: wide_case("TM2.bR", "past", "below")[0], True),
    "TM2.bR width inside": ("TM2.bR", "topmetal2", lambda: wide_case("TM2.bR", "width", "below")[0], False),
    "two wide lines": ("M2.e", "metaln", two_wide_lines, True),
    "LU.b long strip": ("LU.b", "latchup", long_strip, True),
}


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=KIT_MISSES[name])) if name in KIT_MISSES else name
    for name in KIT_CASES])
def test_kit_deck_agrees(tmp_path, name):
    rule, table, build, flagged = KIT_CASES[name]
    gds = write_gds(tmp_path / "case.gds", build())
    script = LU_B if rule == "LU.b" else WIDE_METAL
    ours = run_script(script, gds, tmp_path / "ours")
    kit = kit_run(gds, table, tmp_path / "kit")
    assert rule in kit, f"the kit's {table} table has no {rule}"
    assert (ours.counts[rule] > 0) == flagged, ours.out
    assert (kit[rule] > 0) == flagged, kit


# INPUTS THAT STOP A RUN

SCRIPTS = {"lu_b": LU_B, "wide_metal": WIDE_METAL}


def stopped(report, *words):
    assert report.status == 2, report.out + report.err
    assert "total:" not in report.out
    for word in words:
        assert word in report.err, report.err


@pytest.mark.parametrize("script", SCRIPTS)
def test_missing_gds_stops(tmp_path, script):
    gds = tmp_path / "absent.gds"
    stopped(run_script(SCRIPTS[script], gds, tmp_path), str(gds))


@pytest.mark.parametrize("script", SCRIPTS)
def test_garbled_gds_stops(tmp_path, script):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(bytes(range(256)) * 8)
    stopped(run_script(SCRIPTS[script], gds, tmp_path), str(gds))


@pytest.mark.parametrize("script", SCRIPTS)
def test_truncated_gds_stops(tmp_path, script):
    whole = write_gds(tmp_path / "whole.gds", wide_case("M2.e", "past")[0] + tie(-50000, 0))
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(whole.read_bytes()[: whole.stat().st_size // 2])
    stopped(run_script(SCRIPTS[script], gds, tmp_path), str(gds))


@pytest.mark.parametrize("script", SCRIPTS)
def test_gds_without_cells_stops(tmp_path, script):
    gds = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.write(str(gds))
    stopped(run_script(SCRIPTS[script], gds, tmp_path), str(gds), "no top cell")


@pytest.mark.parametrize("script", SCRIPTS)
def test_two_top_cells_need_a_name(tmp_path, script):
    gds = tmp_path / "two.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        for spec, box in wide_case("M2.e", "past")[0] + tie(-50000, 0):
            cell.shapes(layout.layer(*spec)).insert(box)
    layout.write(str(gds))
    stopped(run_script(SCRIPTS[script], gds, tmp_path), str(gds), "first, second")
    named = run_script(SCRIPTS[script], gds, tmp_path, extra=["top=second"])
    assert named.status in (0, 1), named.err
    assert "top cell second" in named.out


@pytest.mark.parametrize("script", SCRIPTS)
def test_no_gds_setting_stops(tmp_path, script):
    stopped(run_script(SCRIPTS[script], None, tmp_path), "-rd gds=PATH")


@pytest.mark.parametrize("script", SCRIPTS)
def test_missing_rule_table_stops(tmp_path, script):
    gds = write_gds(tmp_path / "case.gds", wide_case("M2.e", "past")[0] + tie(-50000, 0))
    stopped(run_script(SCRIPTS[script], gds, tmp_path, tmp_path / "nokit"), "KLAYOUT_PATH", "nokit")


@pytest.mark.parametrize("script, key", [("lu_b", "LU_b"), ("wide_metal", "Mn_e_cr")])
def test_missing_rule_value_stops(tmp_path, script, key):
    table = json.loads(RULE_TABLE.read_text())
    del table["drc_rules"][key]
    kit = tmp_path / "nokit"
    (kit / RULE_TABLE.parent.relative_to(KIT_KLAYOUT)).mkdir(parents=True)
    (kit / RULE_TABLE.relative_to(KIT_KLAYOUT)).write_text(json.dumps(table))
    gds = write_gds(tmp_path / "case.gds", wide_case("M2.e", "past")[0] + tie(-50000, 0))
    stopped(run_script(SCRIPTS[script], gds, tmp_path, kit), key)


# EXIT STATUS IN THE SHELL

@pytest.mark.parametrize("script", SCRIPTS)
def test_status_reaches_the_shell(tmp_path, script):
    clean = write_gds(tmp_path / "clean.gds", tie(0, 0) + n_activ(2000, -500, 3000, 500)
                      + line_pair(METAL2, 400, 200, 400, 2000)[0])
    dirty = write_gds(tmp_path / "dirty.gds", tie(0, 0) + n_activ(30000, -500, 31000, 500)
                      + line_pair(METAL2, 400, 200, 220, 2000)[0])
    lines = []
    for gds in (clean, dirty, tmp_path / "absent.gds"):
        lines.append(f'klayout -zz -r "{SCRIPTS[script]}" -rd gds="{gds}" >/dev/null 2>&1; echo "status $?"')
    env = dict(os.environ, KLAYOUT_PATH=str(KIT_KLAYOUT), TMPDIR=str(tmp_path))
    done = subprocess.run(["sh", "-c", "\n".join(lines)], capture_output=True, text=True, env=env, cwd=tmp_path)
    assert done.stdout.split() == ["status", "0", "status", "1", "status", "2"], done.stdout + done.stderr
