import math
import os
import sys

try:
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import measure
except Exception as error:
    print(f"lu_b.py: cannot load measure.py beside it: {error}", file=sys.stderr)
    sys.stdout.flush()
    os._exit(2)

import pya  # noqa: E402

# LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

SIDES = 512  # corners of the polygon that stands in for the circle


def circle(radius):
    """Polygon whose edges lie no nearer the origin than radius, and whose corners lie at most 3 dbu beyond it."""
    outer = radius / math.cos(math.pi / SIDES)
    points = []
    for corner in range(SIDES):
        angle = (corner + 0.5) * 2 * math.pi / SIDES
        points.append(pya.Point(round(outer * math.cos(angle)), round(outer * math.sin(angle))))
    return pya.Polygon(points)


def lu_b(layout, top, rules):
    limit = rules.value("LU_b")
    dbu = layout.dbu

    def units(length):
        return round(length / dbu)

    def layer(spec):
        return measure.region(layout, top, spec)

    # SUBSTRATE
    # The kit's substrate is the cell extent less NWell, PWell block and a 1 nm rim along the
    # inside of every DigiSub edge.
    digisub = layer(DIGISUB)
    digisub_rim = digisub - digisub.sized(-units(0.001))
    pwell = pya.Region(top.bbox()) - layer(PWELL_BLOCK) - layer(NWELL) - digisub_rim

    # TIES AND N+ ACTIV
    activ, psd = layer(ACTIV), layer(PSD)
    nactiv = activ - (psd + layer(NSD_BLOCK))
    ptap = (activ & psd) & pwell
    nact_fet = nactiv & pwell

    # REACH OF THE TIES
    # The circle is drawn 1 dbu wider than the limit, because rounding its corners to the grid can
    # pull an edge in by most of a unit. A part is then flagged only past the limit, and always
    # from 3 dbu past it, which is within the 5 nm layout grid.
    reach = ptap.minkowski_sum(circle(units(limit) + 1))
    beyond = nact_fet - reach

    violations = []
    for polygon in sorted(beyond.each(), key=lambda shape: (shape.bbox().left, shape.bbox().bottom)):
        area = polygon.area() * dbu * dbu
        violations.append(("LU.b", f"N+ Activ farther than {limit:g} um from a ptap: "
                                   f"{measure.place(polygon.bbox(), dbu)}, area {area:.3f} um2"))
    notes = [f"Substrate for LU.b: {nact_fet.count()} N+ Activ regions, {ptap.count()} ptaps"]
    return notes, ["LU.b"], violations


measure.run(__file__, globals(), lu_b)
