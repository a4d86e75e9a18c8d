import json
import os
import sys

import pya

sys.path.insert(0, os.path.join(root, "layout"))  # noqa: F821 (given by klayout -rd)

from arrays import Block, CapArray, fold, folded_rows, spread, stack  # noqa: E402
from devices import Draw, Row  # noqa: E402

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
draw = Draw(layout, layout.create_cell("rows"))
pins = {"a": {"d": "out", "g": "g", "s": "vss"}, "e": {"d": "other", "g": "g", "s": "vss"},
        "c": {"d": "mid", "g": "g", "s": "vss"}}
found = {}

# SHARED STRAPS
# Two rows under one strap, whose left dummies are both contacted beside it.
for name, lower in (("same_net", "a"), ("other_net", "e")):
    rows = stack(draw, "nmos", 500, 1000, [["a", "c", "c"], [lower, "c", "c"]], pins, "g", "vss", "top")
    try:
        Block(draw, "ptap1", rows)
        found[name] = "built"
    except ValueError as error:
        found[name] = str(error)

# A row one finger short of the row that shares its strap, with a pad at one end only. Its extra dummy
# finger must go to the end that is contacted at the rail, or that pad lies under the other row's strap.
rows = stack(draw, "nmos", 500, 1000, [["c", "c", "a"], ["c", "c", "c", "c"]], pins, "g", "vss", "top")
try:
    Block(draw, "ptap1", rows)
    found["short_row"] = [dummy.count for dummy in rows[0].dummies]
except ValueError as error:
    found["short_row"] = str(error)

# Two fingers short, with pads at both ends: every split puts a pad under the longer row's strap.
rows = stack(draw, "nmos", 500, 1000, [["a", "c", "c", "a"], ["c"] * 6], pins, "g", "vss", "top")
try:
    Block(draw, "ptap1", rows)
    found["no_split"] = "built"
except ValueError as error:
    found["no_split"] = str(error)

# BIAS BLOCK
# m5, m7 and m8 of the default record on one gate strap. The nearest cuts end the two rows on out and on tail
# at the strap, so the block folds only with cuts that end its rows on vdd.
bias = {"m5": {"d": "tail", "g": "ibias", "s": "vdd"}, "m7": {"d": "out", "g": "ibias", "s": "vdd"},
        "m8": {"d": "ibias", "g": "ibias", "s": "vdd"}}
owners = spread({"m5": 18, "m7": 57, "m8": 4})
found["bias_folds"] = {}
for count in range(2, 17):
    try:
        rows = folded_rows(draw, "pmos", 1000, 2240, owners, bias, "bottom", "vdd", "top", count)
        Block(draw, "ntap1", rows)
        found["bias_folds"][count] = [[row.nets[0], row.nets[-1], len(row.owners)] for row in rows]
    except ValueError as error:
        found["bias_folds"][count] = str(error)
rows = stack(draw, "pmos", 1000, 2240, fold(owners, bias, 2), bias, "ibias", "vdd", "top")
try:
    Block(draw, "ntap1", rows)
    found["bias_nearest"] = "built"
except ValueError as error:
    found["bias_nearest"] = str(error)

# SHARED DIFFUSION
row = Row(draw, "nmos", 500, 1000, ["c", "c", "c", "c"], pins, {"top": "g"}, rail=("bottom", "vss"))
row.build(0, 0, rail_y=-1000)
left, right = row.dummy_parts[0][0], row.dummy_parts[1][0]
found["pitch"] = row.gates[1].x1 - row.gates[0].x1
found["left_step"] = row.gates[0].x1 - left[-1].x1
found["right_step"] = right[0].x1 - row.gates[-1].x1
active = pya.Region(draw.cell.begin_shapes_rec(draw.layer("Activ"))).merged()
found["actives"] = active.count()
found["ends"] = [list(end) for end in row.ends]

# SPREAD UNITS
found["spread"] = "".join(name[-1] for name in spread({"m5": 16, "m7": 55, "m8": 4}))
try:
    spread({"m5": 3, "m7": 5, "m8": 1})
    found["three_odd"] = "built"
except ValueError as error:
    found["three_odd"] = str(error)

# THREE ODD COUNTS
# m5 and m7 end the fold, and m8 ends the row above the middle cut.
odd = {"m5": 21, "m7": 107, "m8": 5}
found["odd_folds"] = {}
for count in range(2, 17):
    try:
        rows = folded_rows(draw, "pmos", 1000, 2240, spread(odd, count), bias, "bottom", "vdd", "top", count)
        Block(draw, "ntap1", rows)
        found["odd_folds"][count] = [[row.owners[0], row.owners[-1], len(row.owners)] for row in rows]
    except ValueError as error:
        found["odd_folds"][count] = str(error)

# CAPACITOR GRID
grid = CapArray(draw, 20000, 20000, 4, 2).build(0, 100000)
found["grid"] = {"w": grid.w, "h": grid.h, "columns": grid.columns,
                 "top_plate": [grid.top_plate.x1, grid.top_plate.y1, grid.top_plate.x2, grid.top_plate.y2]}
for name in ("MIM", "Metal5", "TopMetal1"):
    number = {"MIM": (36, 0), "Metal5": (67, 0), "TopMetal1": (126, 0)}[name]
    shapes = pya.Region(draw.cell.begin_shapes_rec(layout.layer(*number))).merged()
    found["grid"][name] = shapes.count()
try:
    CapArray(draw, 20000, 20000, 3, 2)
    found["uneven_grid"] = "built"
except ValueError as error:
    found["uneven_grid"] = str(error)

with open(out, "w") as handle:  # noqa: F821 (given by klayout -rd)
    json.dump(found, handle)
