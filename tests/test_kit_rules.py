import ast
import copy
import json
import operator
import re
from collections import namedtuple
from pathlib import Path

import pytest

from suwen.record import MIM_UNIT_MAX_UM2
from suwen.sim import KIT, kit_root
from suwen.sizing.miller_ota import Parameters

LAYOUT = Path(__file__).parent.parent / "layout"
FILES = ["devices.py", "arrays.py", "miller_ota.py"]  # in import order, so later files see earlier names
EQUAL, AT_LEAST, AT_MOST, NOT_A_RULE = "equal", "at least", "at most", "not a rule"
SHIFT = 5  # nm, one grid step

Row = namedtuple("Row", "file name path kind rule")

# CUT ARRAYS
# (size, space, space in arrays of more than 3 by 3, lower enclosure, upper enclosure) from index 1 on
SIZE, SPACE, DENSE, LOWER, UPPER = 1, 2, 3, 4, 5
CUT_ROWS = [
    Row("devices.py", "CUTS", ("Metal1", SIZE), EQUAL, "V1_a"),
    Row("devices.py", "CUTS", ("Metal1", SPACE), EQUAL, "V1_b"),
    Row("devices.py", "CUTS", ("Metal1", DENSE), EQUAL, "V1_b1"),
    Row("devices.py", "CUTS", ("Metal1", LOWER), EQUAL, "V1_c1"),
    Row("devices.py", "CUTS", ("Metal1", UPPER), AT_LEAST, "Mn_c"),
    *[row for metal in ("Metal2", "Metal3", "Metal4") for row in (
        Row("devices.py", "CUTS", (metal, SIZE), EQUAL, "Vn_a"),
        Row("devices.py", "CUTS", (metal, SPACE), EQUAL, "Vn_b"),
        Row("devices.py", "CUTS", (metal, DENSE), EQUAL, "Vn_b1"),
        Row("devices.py", "CUTS", (metal, LOWER), EQUAL, "Vn_c1"),
        Row("devices.py", "CUTS", (metal, UPPER), AT_LEAST, "Mn_c"),
    )],
    Row("devices.py", "CUTS", ("Metal5", SIZE), EQUAL, "TV1_a"),
    Row("devices.py", "CUTS", ("Metal5", SPACE), EQUAL, "TV1_b"),
    Row("devices.py", "CUTS", ("Metal5", DENSE), EQUAL, "TV1_b"),
    Row("devices.py", "CUTS", ("Metal5", LOWER), EQUAL, "TV1_c"),
    Row("devices.py", "CUTS", ("Metal5", UPPER), EQUAL, "TV1_d"),
    Row("devices.py", "CONT", (SIZE,), EQUAL, "Cnt_a"),
    Row("devices.py", "CONT", (SPACE,), EQUAL, "Cnt_b1"),
    Row("devices.py", "CONT", (SPACE,), AT_LEAST, "Cnt_b"),
    Row("devices.py", "CONT", (DENSE,), EQUAL, "Cnt_b1"),
    Row("devices.py", "CONT", (LOWER,), EQUAL, "Cnt_c"),
    Row("devices.py", "CONT", (LOWER,), EQUAL, "Cnt_d"),
    Row("devices.py", "CONT", (UPPER,), EQUAL, "M1_c1"),
]
# The upper enclosure of Via1 to Via4 is the endcap value Mn.c1 (0.05 um), which the kit's JSON does not
# hold, so only the side value Mn.c is read for it. TopVia1 has no array space of its own, and every Cont
# array takes the array space Cnt.b1.

# GAPS AND WIDTHS
GAP_ROWS = [
    Row("devices.py", "GRID", (), EQUAL, "grid"),
    Row("devices.py", "STRAP", (), AT_LEAST, "Cnt_a + 2*Cnt_d"),
    Row("devices.py", "STRAP_GAP", (), AT_LEAST, "Gat_c + Gat_b"),
    Row("devices.py", "ZONE_GAP", (), AT_LEAST, "M1_e"),
    Row("devices.py", "TRACK_SPACE", (), AT_LEAST, "Mn_e"),
    Row("devices.py", "DUMMY_GAP", (), AT_LEAST, "Act_b"),
    Row("devices.py", "RING_GAP", (), AT_LEAST, "Act_b"),
    Row("devices.py", "RING_GAP", (), AT_LEAST, "Gat_c + Gat_d"),
    Row("devices.py", "TAP", (), AT_LEAST, "NBL_a"),
    Row("devices.py", "TAP_GAP", (), AT_LEAST, "Cnt_b - 2*Cnt_c"),      # contacts sit Cnt.c inside each bar
    Row("devices.py", "WELL_OVER", (), AT_LEAST, "NW_e"),
    Row("arrays.py", "RING_STRAP_GAP", (), AT_LEAST, "Cnt_e"),
    Row("arrays.py", "RING_STRAP_GAP", (), AT_LEAST, "M1_e"),
    Row("arrays.py", "ROW_GAP", (), AT_LEAST, "Gat_b"),
    Row("arrays.py", "ROW_GAP", (), AT_LEAST, "M1_e"),
    Row("arrays.py", "GUARD_GAP", (), AT_LEAST, "NW_e + NBL_f"),
    Row("arrays.py", "GUARD_GAP", (), AT_LEAST, "NW_e + NW_f"),
    Row("arrays.py", "LATCHUP", (), AT_MOST, "LU_a"),
    Row("arrays.py", "RAIL", (), AT_LEAST, "M1_a"),
    Row("arrays.py", "PAD_REACH", (), AT_LEAST, "Cnt_e + Cnt_a + Cnt_d"),  # pad contact Cnt.e from Activ
    Row("arrays.py", "POLY_SPACE", (), EQUAL, "Gat_b"),
    Row("miller_ota.py", "VERTICAL", (), AT_LEAST, "Mn_a"),
    Row("miller_ota.py", "CHANNEL_SPACE", (), AT_LEAST, "Mn_e"),
    Row("miller_ota.py", "NWELL_GAP", (), AT_LEAST, "NW_e + NBL_f"),
    Row("miller_ota.py", "PTAP_GAP", (), AT_LEAST, "Act_b"),
    Row("miller_ota.py", "FENCE_GAP", (), AT_LEAST, "2*NW_e + NBL_b"),     # same-net wells only
    Row("miller_ota.py", "RES_GAP", (), AT_LEAST, "Mn_e"),               # x track to the Metal2 on the x head
    Row("miller_ota.py", "ISLAND", (), AT_LEAST, "TM1_a"),
    Row("miller_ota.py", "ISLAND_GAP", (), AT_LEAST, "Mn_b"),
    Row("miller_ota.py", "ISLAND_GAP", (), AT_LEAST, "Mn_f"),
    Row("miller_ota.py", "RAIL_GAP", (), AT_LEAST, "Mn_b"),
    Row("miller_ota.py", "RAIL_GAP", (), AT_LEAST, "Mn_f"),
    Row("miller_ota.py", "TAB", (), AT_LEAST, "Mn_a"),
]

# NOT RULES
OTHER_ROWS = [
    Row("devices.py", "LAYERS", (), NOT_A_RULE, "GDS layer and datatype numbers"),
    Row("devices.py", "PIN_TYPES", (), NOT_A_RULE, "datatypes of pin and label shapes"),
    Row("devices.py", "TRACK_MAX", (), NOT_A_RULE, "widest Metal2 track, a choice bounded by no rule"),
    Row("arrays.py", "GUARDS", (), NOT_A_RULE, "sum of TAP, WELL_OVER and GUARD_GAP, each held to its rule"),
    Row("miller_ota.py", "STUB", (), NOT_A_RULE, "Metal2 reach past a wire, which vertical() checks covers it"),
    Row("miller_ota.py", "PORT", (), NOT_A_RULE, "length of a port's pin shape"),
    Row("miller_ota.py", "CENTROID_NM", (), NOT_A_RULE, "matching tolerance of the pair's gate centroids"),
    Row("miller_ota.py", "MOST_ROWS", (), NOT_A_RULE, "bound on a search, a count"),
]

TABLE = CUT_ROWS + GAP_ROWS + OTHER_ROWS


# READING THE LAYOUT FILES
UNKNOWN = object()
UPPER_CASE = re.compile(r"[A-Z][A-Z0-9_]*")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.FloorDiv: operator.floordiv,
             ast.Div: operator.truediv}


def evaluate(node, known):
    """The value of a literal, or of sums and products of literals and earlier constants."""
    match node:
        case ast.Constant(value=value) if isinstance(value, (int, float, str)) and not isinstance(value, bool):
            return value
        case ast.Tuple(elts=items) | ast.List(elts=items):
            return tuple(evaluate(item, known) for item in items)
        case ast.Dict(keys=keys, values=values) if None not in keys:
            return {evaluate(key, known): evaluate(value, known) for key, value in zip(keys, values)}
        case ast.Name(id=name) if known.get(name, UNKNOWN) is not UNKNOWN:
            return known[name]
        case ast.UnaryOp(op=ast.USub(), operand=operand):
            return -evaluate(operand, known)
        case ast.BinOp(left=left, op=op, right=right) if type(op) in OPERATORS:
            return OPERATORS[type(op)](evaluate(left, known), evaluate(right, known))
    raise ValueError(ast.dump(node))


def assignments(tree):
    for node in tree.body:
        if isinstance(node, ast.Assign):
            for target in node.targets:
                if isinstance(target, ast.Name):
                    yield target.id, node.value
                elif isinstance(target, ast.Tuple) and isinstance(node.value, ast.Tuple):
                    for item, value in zip(target.elts, node.value.elts):
                        if isinstance(item, ast.Name):
                            yield item.id, value
        elif isinstance(node, ast.AnnAssign) and isinstance(node.target, ast.Name) and node.value is not None:
            yield node.target.id, node.value


def constants(source, known=None):
    """{name: value} of the module-level upper-case names in source, UNKNOWN where a value can't be worked out."""
    known = dict(known or {})
    found = {}
    for name, node in assignments(ast.parse(source)):
        if not UPPER_CASE.fullmatch(name):
            continue
        try:
            value = evaluate(node, known)
        except (ValueError, TypeError, ZeroDivisionError):
            value = UNKNOWN
        found[name] = known[name] = value
    return found


def read_layout(folder=LAYOUT):
    """{file: {name: value}} for the three layout files."""
    known, result = {}, {}
    for file in FILES:
        result[file] = constants((folder / file).read_text(), known)
        known.update(result[file])
    return result


def leaves(value, path=()):
    """Paths to the numbers inside value."""
    if isinstance(value, dict):
        return [leaf for key, item in value.items() for leaf in leaves(item, path + (key,))]
    if isinstance(value, tuple):
        return [leaf for index, item in enumerate(value) for leaf in leaves(item, path + (index,))]
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return [path]
    return []


def unlisted(found, table):
    """Numbers of the layout files that no row of table covers, as (file, name, path)."""
    missing = []
    for file, names in found.items():
        for name, value in names.items():
            rows = [row for row in table if (row.file, row.name) == (file, name)]
            if value is UNKNOWN:
                if not rows:
                    missing.append((file, name, "value not worked out"))
                continue
            for path in leaves(value):
                if not any(path[:len(row.path)] == row.path for row in rows):
                    missing.append((file, name, path))
    return missing


def located(row, found):
    """The value at the row's place, or None when the constant or the place no longer exists."""
    value = found.get(row.file, {}).get(row.name, None)
    if value is None or value is UNKNOWN:
        return None
    for step in row.path:
        try:
            value = value[step]
        except (KeyError, IndexError, TypeError):
            return None
    return value


# READING THE KIT
TERM = re.compile(r"\s*([+-])?\s*(?:(\d+)\s*\*\s*)?([A-Za-z]\w*)\s*")


def terms(formula):
    """[(factor, rule)] of a sum such as 'Cnt_b - 2*Cnt_c'."""
    result, position = [], 0
    while position < len(formula):
        match = TERM.match(formula, position)
        if not match or match.end() == position or (result and not match.group(1)):
            raise ValueError(f"can't read the rule sum {formula!r}")
        sign = -1 if match.group(1) == "-" else 1
        result.append((sign * int(match.group(2) or 1), match.group(3)))
        position = match.end()
    if not result:
        raise ValueError("an empty rule sum")
    return result


def kit_file(kit=KIT):
    return kit_root(kit) / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"


def load_kit(path):
    return json.loads(Path(path).read_text())["drc_rules"]


def rule_nm(rules, name):
    value = rules[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"the kit's {name} is {value!r}, not a length")
    return round(value * 1000)


def need(formula, rules):
    return sum(factor * rule_nm(rules, name) for factor, name in terms(formula))


def judge(row, value, rules):
    """None when value (nm) meets the row, else what is wrong."""
    where = row.name + "".join(f"[{step!r}]" for step in row.path)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return f"{where} is {value!r}, not a number"
    limit = need(row.rule, rules)
    if row.kind == EQUAL and value != limit:
        return f"{where} is {value} nm, the kit's {row.rule} is {limit} nm"
    if row.kind == AT_LEAST and value < limit:
        return f"{where} is {value} nm, below the kit's {row.rule} of {limit} nm"
    if row.kind == AT_MOST and value > limit:
        return f"{where} is {value} nm, above the kit's {row.rule} of {limit} nm"
    return None


def set_need(row, rules, target):
    """A copy of rules in which the row's rule sum is target nm, by moving a term of factor one."""
    rules = copy.deepcopy(rules)
    factor, name = next((factor, name) for factor, name in terms(row.rule) if abs(factor) == 1)
    rules[name] = (rule_nm(rules, name) + factor * (target - need(row.rule, rules))) / 1000
    assert need(row.rule, rules) == target
    return rules


FOUND = read_layout()
RULE_ROWS = [row for row in TABLE if row.kind != NOT_A_RULE and located(row, FOUND) is not None]


def row_id(row):
    return f"{row.name}{''.join(f'[{step}]' for step in row.path)}={row.rule.replace(' ', '')}"


@pytest.fixture(scope="module")
def kit():
    path = kit_file()
    assert path.is_file(), f"{path}: the kit's rule values are missing"
    return load_kit(path)


# TABLE AGAINST THE LAYOUT FILES
def test_every_constant_has_a_row():
    missing = unlisted(read_layout(), TABLE)
    assert not missing, f"constants without a row in TABLE (give the rule, or 'not a rule' and why): {missing}"


def test_rows_are_well_formed():
    for row in TABLE:
        assert row.file in FILES and row.kind in (EQUAL, AT_LEAST, AT_MOST, NOT_A_RULE), row
        if row.kind == NOT_A_RULE:
            assert row.rule.strip(), row
        else:
            assert any(abs(factor) == 1 for factor, _ in terms(row.rule)), row
    assert len(set(TABLE)) == len(TABLE)


def test_rule_names_are_in_the_kit(kit):
    names = {name for row in TABLE if row.kind != NOT_A_RULE for _, name in terms(row.rule)}
    absent = sorted(name for name in names if name not in kit)
    assert not absent, f"rules missing from the kit's JSON: {absent}"
    for name in names:
        rule_nm(kit, name)


@pytest.mark.parametrize("row", RULE_ROWS, ids=row_id)
def test_constant_meets_rule(row, kit):
    problem = judge(row, located(row, read_layout()), kit)
    assert problem is None, problem


# THE COMPARISON ITSELF
@pytest.mark.parametrize("row", RULE_ROWS, ids=row_id)
def test_comparison_catches_a_shift(row, kit):
    value = located(row, FOUND)
    assert judge(row, value, set_need(row, kit, value)) is None
    if row.kind == EQUAL:
        assert judge(row, value, set_need(row, kit, value + SHIFT)) is not None
        assert judge(row, value, set_need(row, kit, value - SHIFT)) is not None
    elif row.kind == AT_LEAST:
        assert judge(row, value, set_need(row, kit, value + SHIFT)) is not None
        assert judge(row, value, set_need(row, kit, value - SHIFT)) is None
    else:
        assert judge(row, value, set_need(row, kit, value - SHIFT)) is not None
        assert judge(row, value, set_need(row, kit, value + SHIFT)) is None


def test_shift_leaves_the_kit_data_alone(kit):
    before = copy.deepcopy(kit)
    set_need(RULE_ROWS[0], kit, 0)
    assert kit == before


def test_missing_rule_fails():
    with pytest.raises(KeyError):
        need("Cnt_a + nokit_a", {"Cnt_a": 0.16})


def test_rule_that_is_no_length_fails():
    with pytest.raises(ValueError):
        need("LBE_h", {"LBE_h": "No value"})


def test_unreadable_rule_sum_fails():
    for formula in ("", "Cnt_a Cnt_b", "Cnt_a + ", "2 Cnt_a"):
        with pytest.raises(ValueError):
            terms(formula)


def test_missing_kit_fails():
    with pytest.raises(FileNotFoundError):
        load_kit(kit_file("nokit"))


# THE SCANNER ITSELF
SAMPLE = """
from devices import TAP
NEW_GAP = 300          # a new gap without a row
DERIVED = TAP + 2 * 50
PAIR = {"a": (1, 2), "b": ("x", 3)}
NAMES = ["Metal1", "Metal2"]
ODD = compute()
lower_case = 7
"""


def test_scanner_finds_new_and_derived_constants():
    found = {"devices.py": {"TAP": 1000}, "arrays.py": constants(SAMPLE, {"TAP": 1000})}
    assert found["arrays.py"]["DERIVED"] == 1100
    table = [Row("devices.py", "TAP", (), AT_LEAST, "NBL_a"), Row("arrays.py", "PAIR", ("a",), NOT_A_RULE, "test"),
             Row("arrays.py", "GONE", (), AT_LEAST, "Act_b")]
    assert unlisted(found, table) == [("arrays.py", "NEW_GAP", ()), ("arrays.py", "DERIVED", ()),
                                      ("arrays.py", "PAIR", ("b", 1)), ("arrays.py", "ODD", "value not worked out")]


def test_row_of_a_vanished_constant_is_not_asserted():
    found = {"arrays.py": constants("KEPT = 400\n")}
    assert located(Row("arrays.py", "GONE", (), AT_LEAST, "Act_b"), found) is None
    assert located(Row("arrays.py", "KEPT", (2,), AT_LEAST, "Act_b"), found) is None
    assert located(Row("arrays.py", "KEPT", (), AT_LEAST, "Act_b"), found) == 400


# RECORD AND SIZING NUMBERS
def tech_file(kit=KIT):
    return kit_root(kit) / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"


def tech_um(params, name):
    """A techParams length such as '0.50u', in um."""
    value = params[name]
    match = re.fullmatch(r"(\d+(?:\.\d*)?)u", value) if isinstance(value, str) else None
    if not match:
        raise ValueError(f"the kit's {name} is {value!r}, not a length in um")
    return float(match.group(1))


def test_mim_unit_limit_is_mim_g(kit):
    assert MIM_UNIT_MAX_UM2 == kit["Mim_g"]


def test_least_rz_length_is_rppd_min_l():
    path = tech_file()
    assert path.is_file(), f"{path}: the kit's device parameters are missing"
    assert Parameters().rz_lengths[0] == tech_um(json.loads(path.read_text())["techParams"], "rppd_minL")


@pytest.mark.parametrize("params", [{}, {"rppd_minL": "0.50"}, {"rppd_minL": 0.5}, {"rppd_minL": "0.50n"}])
def test_tech_length_missing_or_garbled_fails(params):
    with pytest.raises((KeyError, ValueError)):
        tech_um(params, "rppd_minL")
