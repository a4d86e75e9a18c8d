import os
import sys

try:
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import measure
except Exception as error:
    print(f"wide_metal.py: cannot load measure.py beside it: {error}", file=sys.stderr)
    sys.stdout.flush()
    os._exit(2)

import pya  # noqa: E402

# LAYERS
METALS = [("M1", "Metal1", (8, 0)), ("M2", "Metal2", (10, 0)), ("M3", "Metal3", (30, 0)),
          ("M4", "Metal4", (50, 0)), ("M5", "Metal5", (67, 0))]
TOPMETAL2 = (134, 0)
INDUCTOR = (27, 0)


def edge_key(edge):
    return tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))


def beside_wide(metal, wide_source, key, rules, dbu):
    """Edge pairs of metal closer than the rule's space to a part of wide_source wider than its width."""
    space, width, run = rules.value(key), rules.value(key + "_w"), rules.value(key + "_cr")

    def units(length):
        return round(length / dbu)

    # An opening by half the width keeps only the parts wider than the width. The run must
    # exceed its value, which the kit reads as at least 1 nm more.
    half = units(width / 2)
    wide = wide_source.sized(-half).sized(half)

    # Each wide part is measured against the metal around it less the part itself. Measured
    # against the whole wide layer at once, as the kit's deck does, the part's own edges shield
    # it, and a gap between two wide parts is never seen.
    pairs = pya.EdgePairs()
    for part in wide.each():
        alone = pya.Region(part)
        others = metal.interacting(alone.sized(units(space))) - alone
        pairs += others.separation_check(
            alone, units(space), False, pya.Region.Euclidian, None, units(run) + units(0.001), None,
            True, pya.Region.NoOppositeFilter, pya.Region.NoRectFilter, False, pya.Region.IgnoreProperties,
            pya.Region.NeverIncludeZeroDistance)

    # Two wide lines facing each other give the same pair twice, once from each side.
    found, seen = [], set()
    for pair in pairs.each():
        key_of_pair = frozenset([edge_key(pair.first), edge_key(pair.second)])
        if key_of_pair in seen:
            continue
        seen.add(key_of_pair)
        found.append(pair)
    found.sort(key=lambda pair: (pair.bbox().left, pair.bbox().bottom, pair.bbox().right, pair.bbox().top))
    return found, wide.count(), (space, width, run)


def wide_metal(layout, top, rules):
    dbu = layout.dbu
    checks = []

    def layer(spec):
        return measure.region(layout, top, spec)

    # METAL1 TO METAL5
    for short, name, spec in METALS:
        metal = layer(spec)
        prefix = "M1" if short == "M1" else "Mn"
        checks.append((f"{short}.e", name, metal, metal, f"{prefix}_e"))
        checks.append((f"{short}.f", name, metal, metal, f"{prefix}_f"))

    # TOPMETAL2
    # The wide line is looked for outside the inductor marker only, as in the kit's deck.
    topmetal2 = layer(TOPMETAL2)
    checks.append(("TM2.bR", "TopMetal2", topmetal2, topmetal2 - layer(INDUCTOR), "TM2_bR"))

    notes, names, violations = [], [], []
    for rule, name, metal, wide_source, key in checks:
        names.append(rule)
        pairs, wide_count, (space, width, run) = beside_wide(metal, wide_source, key, rules, dbu)
        notes.append(f"{name} for {rule}: {metal.merged().count()} polygons, {wide_count} wider than {width:g} um")
        for pair in pairs:
            violations.append((rule, f"{name} space {pair.distance() * dbu:.3f} um, under {space:g} um "
                                     f"beside a line wider than {width:g} um over a run above {run:g} um: "
                                     f"{measure.place(pair.bbox(), dbu)}"))
    return notes, names, violations


measure.run(__file__, globals(), wide_metal)
