import json
import os
import sys

import pya

RULE_FILE = os.path.join("tech", "drc", "rule_decks", "sg13g2_tech_default.json")


class Stop(Exception):
    """A reason the measurement cannot go on."""


def leave(status):
    # The status leaves through os._exit after a flush, so that it reaches the shell whatever
    # the KLayout build does with SystemExit.
    sys.stdout.flush()
    sys.stderr.flush()
    os._exit(status)


# INPUT

def open_top(gds, top_name):
    if not gds:
        raise Stop("no GDS given (klayout -zz -r SCRIPT -rd gds=PATH)")
    if not os.path.isfile(gds):
        raise Stop(f"{gds}: no such file")
    layout = pya.Layout()
    try:
        layout.read(gds)
    except Exception as error:
        raise Stop(f"{gds}: cannot be read ({error})") from error
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise Stop(f"{gds}: no cell named {top_name}")
        return layout, top
    tops = layout.top_cells()
    if not tops:
        raise Stop(f"{gds}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise Stop(f"{gds}: more than one top cell ({names}), name one with -rd top=NAME")
    return layout, tops[0]


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index))


class Rules:
    """Rule values of the kit's default rule table, in um."""

    def __init__(self):
        folders = [folder for folder in os.environ.get("KLAYOUT_PATH", "").split(os.pathsep) if folder]
        paths = [os.path.join(folder, RULE_FILE) for folder in folders]
        found = [path for path in paths if os.path.isfile(path)]
        if not found:
            raise Stop(f"no {RULE_FILE} under KLAYOUT_PATH={os.environ.get('KLAYOUT_PATH', '')}")
        self.path = found[0]
        try:
            with open(self.path, encoding="utf-8") as handle:
                self.table = json.load(handle)["drc_rules"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise Stop(f"{self.path}: no rule table ({error})") from error

    def value(self, key):
        number = self.table.get(key) if isinstance(self.table, dict) else None
        if isinstance(number, bool) or not isinstance(number, (int, float)) or number <= 0:
            raise Stop(f"{self.path}: {key} is {number!r}, not a positive number")
        return float(number)


# RUN

def place(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def report(gds, top, rules, notes, names, violations):
    print(f"{gds}: top cell {top.name}, rule values from {rules.path}")
    for note in notes:
        print(note)
    for rule, text in violations:
        print(f"{rule} {text}")
    for rule in names:
        print(f"{rule}: {sum(1 for found, _ in violations if found == rule)}")
    print(f"total: {len(violations)}")


def run(script, settings, measure):
    """Run measure(layout, top, rules), which returns (notes, rule names, [(rule, text)]), and leave with 0, 1 or 2."""
    name = os.path.basename(script)
    gds = settings.get("gds")
    try:
        layout, top = open_top(gds, settings.get("top"))
        rules = Rules()
        notes, names, violations = measure(layout, top, rules)
        unknown = {rule for rule, _ in violations} - set(names)
        if unknown:
            raise Stop(f"violations of unlisted rules {sorted(unknown)}")
        report(gds, top, rules, notes, names, violations)
    except Stop as reason:
        print(f"{name}: {reason}", file=sys.stderr)
        leave(2)
    except BaseException as error:
        print(f"{name}: measurement of {gds} stopped: {type(error).__name__}: {error}", file=sys.stderr)
        leave(2)
    leave(1 if violations else 0)
