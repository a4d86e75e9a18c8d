import itertools

from devices import (RING_GAP, STRAP, TAP, WELL_OVER, ZONE_GAP, Rect, Ring, Row, diffusions, draw_strap,
                     gate_centroid, snap, um)

RING_STRAP_GAP = 400   # a strap to the ring's active: Cont on poly 140 from Activ, Metal1 well apart
ROW_GAP = 400          # between the straps of two rows that share none
GUARD_GAP = 900        # ntap ring to the ptap guard ring: NWell 240 past the ntap, then 660 (NBL.f 500, NW.f 240)
GUARDS = TAP + WELL_OVER + GUARD_GAP + TAP + GUARD_GAP + TAP   # the rings round an n-well block that is guarded
LATCHUP = 19500        # farthest a PMOS active may lie from its ring's taps (LU.a 20 um), with a margin
RAIL = 400             # Metal1 height of a rail that two rows share
PAD_REACH = 500        # a dummy's gate pad ends this far past its active: 200 clear, then the pad
POLY_SPACE = 180       # GatPoly space (Gat.b)


# PATTERNS

def common_centroid(a, b, ng, rows=2):
    """Rows of two-finger units, each row followed by its complement, which swaps A and B at every place.

    The two rows of a pair hold each device once at every place, so both devices' gate centroids lie on the
    array's middle in x. A row of an odd unit count holds one unit more of one device. Pairs of such rows take
    turns in which row lies on top, so that with equal row pitch and an even number of them the surplus cancels
    in y. Longer pairs lie outside. An odd row count is drawn only when every row can be ABBA repeated, which is
    balanced and symmetric in itself, so the middle row needs no partner.
    """
    if ng % 2:
        raise ValueError(f"a common-centroid pair needs an even finger count a device, got {ng}")
    units, pairs = ng // 2, rows // 2
    if rows % 2:
        if (2 * units) % rows or (2 * units // rows) % 4:
            raise ValueError(f"{ng} fingers a device do not fold into {rows} rows of ABBA")
        lengths = [2 * units // rows] * pairs
    elif not 0 < pairs <= units:
        raise ValueError(f"{ng} fingers a device do not fold into {rows} rows of complementary pairs")
    else:
        base, extra = divmod(units, pairs)
        lengths = [base] * pairs
        ends = [index for step in range(pairs) for index in (step, pairs - 1 - step)]
        for index in list(dict.fromkeys(ends))[:extra]:
            lengths[index] += 1
    names = {"A": a, "B": b}
    result, odd = [], 0
    for length in lengths:
        first = ("ABBA" * length)[:length]
        second = "".join("B" if unit == "A" else "A" for unit in first)
        pair = (first, second)
        if length % 2:
            pair = pair[::-1] if odd % 2 else pair
            odd += 1
        result += [[names[unit] for unit in row for _ in range(2)] for row in pair]
    if rows % 2:
        middle = "ABBA" * (2 * units // rows // 4)
        result.insert(pairs // 2 * 2, [names[unit] for unit in middle for _ in range(2)])
    return result


def fold(owners, pins, rows, rail=None):
    """owners cut into rows of nearly equal finger count, each of which keeps a valid source and drain order.

    Where no row can span the fingers on both sides of a place, as between the odd fingers that spread puts at
    a cut, the fold is cut there first, and each piece takes rows in proportion to its length. Given the rail
    net, a cut that leaves fewer of the row's end diffusions off the rail is taken before a nearer one. The
    dummy at an end on the rail is contacted there, so it puts nothing beside a strap that the row shares with
    the next.
    """
    pieces = runs(owners, pins)
    bounds = [0] + [round(rows * stop / len(owners)) for stop in itertools.accumulate(map(len, pieces))]
    shares = [stop - start for start, stop in zip(bounds, bounds[1:])]
    if not all(0 < share <= len(piece) // 2 for piece, share in zip(pieces, shares)):
        raise ValueError(f"{len(owners)} fingers do not fold into {rows} rows")
    return [chunk for piece, share in zip(pieces, shares) for chunk in cut_rows(piece, pins, share, rail)]


def runs(owners, pins):
    """owners in the longest pieces that each keep a valid source and drain order, taken from the left."""
    pieces, start = [], 0
    while start < len(owners):
        stop = next(at for at in range(len(owners), start, -1) if valid(owners[start:at], pins))
        pieces.append(owners[start:stop])
        start = stop
    return pieces


def cut_rows(owners, pins, rows, rail):
    def off_rail(start, cut):
        if rail is None:
            return 0
        nets = diffusions(owners[start:cut], pins)
        return (nets[0] != rail) + (nets[-1] != rail)

    chunks, start = [], 0
    for index in range(1, rows):
        ideal = round(index * len(owners) / rows)
        cuts = [at for at in range(ideal - 2, ideal + 3) if start < at < len(owners) and valid(owners[start:at], pins)]
        if not cuts:
            raise ValueError(f"the fingers {''.join(owners)} do not fold into {rows} rows")
        cut = min(cuts, key=lambda at: (off_rail(start, at), abs(at - ideal), at))
        chunks.append(owners[start:cut])
        start = cut
    if not valid(owners[start:], pins):
        raise ValueError(f"the fingers {''.join(owners)} do not fold into {rows} rows")
    return chunks + [owners[start:]]


def valid(owners, pins):
    try:
        diffusions(owners, pins)
    except ValueError:
        return False
    return True


def spare(rows):
    """(left, right) dummy finger counts a row, so that every row of a block has the span of the longest."""
    longest = max(len(row) for row in rows)
    return [(1 + (longest - len(row)) // 2, 1 + (longest - len(row) + 1) // 2) for row in rows]


def interdigitated(a, b, ng):
    """One row ABAB in units of two fingers; ng fingers a device."""
    if ng % 2:
        raise ValueError(f"an interdigitated pair needs an even finger count a device, got {ng}")
    return [a if unit % 2 == 0 else b for unit in range(ng) for _ in range(2)]


def spread(counts, rows=1):
    """Fingers of devices that share a row or the rows of one fold, {device: finger count}: the two-finger units
    of every device spread evenly along them, so that their ratios see one gradient. The odd finger of a device
    with an odd count lies at a row end. The first two take the ends of the fold and any more go in pairs to the
    cuts between rows, spaced evenly over the rows."""
    odd = [name for name in sorted(counts) if counts[name] % 2]
    groups = [odd[index:index + 2] for index in range(2, len(odd), 2)]
    if len(groups) >= rows:
        raise ValueError(f"the odd finger counts of {', '.join(odd)} need at least {len(groups) + 1} rows")
    total = sum(counts.values())
    cuts = [round(step * rows // (len(groups) + 1) * total / rows) for step in range(1, len(groups) + 1)]
    units = []
    for name in sorted(counts):
        units += [((index + 0.5) / (counts[name] // 2), name) for index in range(counts[name] // 2)]
    owners = odd[:1]
    for _, name in sorted(units):
        # A group's first finger ends the row above its cut.
        if cuts and len(owners) + 2 > cuts[0]:
            owners += groups.pop(0)
            cuts.pop(0)
        owners += [name, name]
    return owners + [name for group in groups for name in group] + odd[1:2]


# BLOCKS

class Block:
    """Rows stacked top to bottom inside one tap ring. A guarded block has a ptap guard ring round that ring and
    an ntap ring in an n-well frame of its own round the guard ring.

    rows are Rows not yet built. kind is "ntap1" (PMOS in an n-well) or "ptap1". A row's rail strips reach the
    ring's bar on its rail side, or a Metal1 rail that it shares with the next row and that joins the ring at both
    ends, so its net must be the ring's. The size is known when the block is made; build draws it with the lower
    left corner of its outermost ring at (x, y).
    """

    def __init__(self, draw, kind, rows, guard=False):
        self.draw, self.kind, self.rows, self.guard = draw, kind, rows, guard
        # The active bottom of each row, measured down from the ring's inside top edge (so negative).
        bottoms = []
        for index, row in enumerate(rows):
            below, above = row.extent()
            if index == 0:
                top = -(RING_STRAP_GAP + above if "top" in row.straps else max(RING_GAP, above + RING_GAP // 2))
            else:
                prev = rows[index - 1]
                if shares_strap(prev, row):
                    # One strap serves both rows: the lower row's top strap is the upper row's bottom strap.
                    clash = strap_clash(prev, row)
                    if clash:
                        raise ValueError(clash)
                    bottoms.append(bottoms[-1] + prev.bottom_reach - STRAP - row.top_reach)
                    continue
                if shares_rail(prev, row):
                    bottoms.append(bottoms[-1] - rail_lane(prev, row) - row.fw)
                    continue
                if (prev.rail and prev.rail[0] == "bottom") or (row.rail and row.rail[0] == "top"):
                    raise ValueError("a rail between two rows must be shared by both")
                top = bottoms[-1] - prev.extent()[0] - ROW_GAP - above
            bottoms.append(top - row.fw)
        below, _ = rows[-1].extent()
        gap = RING_STRAP_GAP + below if "bottom" in rows[-1].straps else max(RING_GAP, below + RING_GAP // 2)
        floor = bottoms[-1] - gap
        self.inner_h = snap(-floor, True)
        self.offsets = [snap(bottom - floor) for bottom in bottoms]   # above the ring's inside bottom edge
        self.inner_w = max(row.span for row in rows) + 2 * RING_GAP
        pad = GUARDS if guard else TAP
        self.w = self.inner_w + 2 * pad
        self.h = self.inner_h + 2 * pad
        if kind == "ntap1":
            # LU.a: every part of a PMOS active lies within 20 um of the n-well's ring.
            for row, offset in zip(rows, self.offsets):
                # The point of the active farthest from all four sides of the ring.
                y = min(max(self.inner_h // 2, offset), offset + row.fw)
                reach = min(self.inner_w // 2, y, self.inner_h - y)
                if reach > LATCHUP:
                    raise ValueError(f"a PMOS row of {row.fw} nm fingers lies {reach / 1000:g} um from its n-well tap "
                                     f"ring, past the 20 um of LU.a; use more, narrower fingers")

    def build(self, x, y):
        draw = self.draw
        pad = GUARDS if self.guard else TAP
        self.outer = Rect(x, y, x + self.w, y + self.h)
        self.inner = inner = Rect(x + pad, y + pad, x + pad + self.inner_w, y + pad + self.inner_h)
        self.ring = Ring(draw, self.kind, inner.grown(TAP))
        self.guard_ring = self.fence = None
        if self.guard:
            self.guard_ring = Ring(draw, "ptap1", self.outer.grown(-(GUARD_GAP + TAP)))
            self.fence = Ring(draw, "ntap1", self.outer, frame=True)
        tie = (self.ring.metal_bar("left").x2 - 200, self.ring.metal_bar("right").x1 + 200)   # rails meet the ring

        # RAILS BETWEEN ROWS
        self.rails = {}
        for index, (upper, lower) in enumerate(zip(self.rows, self.rows[1:])):
            if shares_rail(upper, lower):
                y2 = inner.y1 + self.offsets[index] - max(0, -upper.zone[0]) - ZONE_GAP
                y1 = inner.y1 + self.offsets[index + 1] + max(lower.fw, lower.zone[1]) + ZONE_GAP
                self.rails[index] = draw.rect("Metal1", Rect(tie[0], y1, tie[1], y2))

        # ROWS
        last = len(self.rows) - 1
        for index, (row, offset) in enumerate(zip(self.rows, self.offsets)):
            rx = snap(inner.x1 + RING_GAP + (inner.w - 2 * RING_GAP - row.span) // 2)
            rail_y = None
            if row.rail and row.rail[0] == "top":
                rail_y = self.ring.metal_bar("top").y1 if index == 0 else self.rails[index - 1].y1
            elif row.rail:
                rail_y = self.ring.metal_bar("bottom").y2 if index == last else self.rails[index].y2
            row.build(rx, inner.y1 + offset, rail_y)
        # Straps, each drawn once where two rows share it.
        straps = {}
        for row in self.rows:
            for side, rect in row.strap_rects.items():
                key = (rect.y1, rect.y2, row.straps[side])
                straps[key] = straps[key].union(rect) if key in straps else rect
        self.straps = {}
        for (_, _, net), rect in sorted(straps.items(), reverse=True):
            self.straps.setdefault(net, []).append(draw_strap(draw, rect))
        if self.kind == "ntap1":
            # One n-well over the rows, the ring and its frame.
            draw.rect("NWell", self.ring.outer.grown(WELL_OVER))
        return self

    def centroids(self):
        """{device: (x, y)} of the gate area over all rows, in nm."""
        sums = {}
        for row in self.rows:
            for owner in set(row.owners):
                sx, sy, area = gate_centroid(row, owner)
                old = sums.get(owner, (0, 0, 0))
                sums[owner] = (old[0] + sx, old[1] + sy, old[2] + area)
        return {owner: (sx / area, sy / area) for owner, (sx, sy, area) in sums.items()}


def shares_strap(upper, lower):
    return upper.straps.get("bottom") is not None and upper.straps.get("bottom") == lower.straps.get("top")


def pad_runs(claims):
    """(start, stop, net) of each run of finger places that one dummy pad covers."""
    runs, start = [], 0
    for index in range(1, len(claims) + 1):
        if index == len(claims) or claims[index] != claims[start]:
            if isinstance(claims[start], tuple):
                runs.append((start, index, claims[start][1]))
            start = index
    return runs


def strap_clash(upper, lower):
    """Why the strap that upper shares below it with lower can't be drawn, or None.

    At every finger place the two rows must put the same thing at the strap's level, or one of them nothing.
    A dummy pad under a finger that the other row straps joins the dummy's net to the gate net, and two pads of
    one net over different fingers lay their contacts out of step.
    """
    above, below = upper.claims("bottom"), lower.claims("top")
    if len(above) != len(below):
        return f"rows of {len(above)} and {len(below)} finger places share a strap"
    for index, (one, two) in enumerate(zip(above, below)):
        if one and two and one != two:
            names = [claim if claim == "strap" else f"a dummy pad on {claim[1]}" for claim in (one, two)]
            return (f"the rows that share the {upper.straps['bottom']} strap put {names[0]} and {names[1]} "
                    f"at finger place {index}")
    for start, stop, net in pad_runs(above):
        for other in pad_runs(below):
            if other[0] < stop and start < other[1] and other != (start, stop, net):
                return f"the dummy pads on {net} of two rows that share a strap cover different fingers"
    return None


def shares_rail(upper, lower):
    return bool(upper.rail and lower.rail and upper.rail == ("bottom", lower.rail[1]) and lower.rail[0] == "top")


def rail_lane(upper, lower):
    """Active to active across a shared rail, which keeps ZONE_GAP from the tracked strips of both rows.

    The dummy pads of both rows lie in this lane too. They are kept the poly space apart rather than made to
    meet, because the contact rows of two pads that meet would lie closer than Cnt.b allows.
    """
    spill = max(0, -upper.zone[0]) + max(0, lower.zone[1] - lower.fw)
    return max(spill + 2 * ZONE_GAP + RAIL, 2 * PAD_REACH + POLY_SPACE)


def well_of(kind):
    return "ntap1" if kind == "pmos" else "ptap1"


def pair_block(draw, kind, l, fw, a, b, ng, pins, rows=2, guard=True):
    """The input pair: complementary pairs of rows with end dummies, each row with a gate strap of a above it
    and one of b below it, so that both gate nets see the same straps and wires. The dummies take turns
    between the two sides."""
    if ng % 4:
        raise ValueError(f"a common-centroid pair needs a multiple of 4 fingers a device, got {ng}")
    patterns = common_centroid(a, b, ng, rows)
    ga, gb = pins[a]["g"], pins[b]["g"]
    tracks = [pins[a]["s"], pins[a]["d"], pins[b]["d"]]
    built = []
    for index, (owners, dummies) in enumerate(zip(patterns, spare(patterns))):
        built.append(Row(draw, kind, l, fw, owners, pins, {"top": ga, "bottom": gb}, tracks=tracks,
                         dummies=dummies, pad="bottom" if index % 2 == 0 else "top"))
    return Block(draw, well_of(kind), built, guard)


def mirror_rows(draw, kind, l, fw, a, b, ng, pins, rail, rows=1):
    """A current mirror: one row ABAB under a gate strap, or the rows of common_centroid with rails and gate
    straps taking turns between them. The last row always has its rail at the bottom, so that a block can stack
    more rows of the same rail net under it."""
    gate = pins[a]["g"]
    if pins[b]["g"] != gate:
        raise ValueError(f"the mirror {a}, {b} has two gate nets")
    if rows == 1:
        return [Row(draw, kind, l, fw, interdigitated(a, b, ng), pins, {"top": gate}, rail=("bottom", rail))]
    patterns = common_centroid(a, b, ng, rows)
    return stack(draw, kind, l, fw, patterns, pins, gate, rail, "top" if rows % 2 == 0 else "bottom")


def row_block(draw, kind, l, fw, owners, pins, strap_side, rail, rail_side, rows=1):
    """Devices of one gate net, finger length and finger width, with end dummies, folded into rows in a ring."""
    return Block(draw, well_of(kind), folded_rows(draw, kind, l, fw, owners, pins, strap_side, rail, rail_side, rows))


def folded_rows(draw, kind, l, fw, owners, pins, strap_side, rail, rail_side, rows=1):
    """The rows of row_block. Rails and gate straps take turns between them. An even row count puts rails on
    both outer sides; an odd one keeps rail_side for the first row."""
    gates = {pins[owner]["g"] for owner in owners}
    if len(gates) != 1:
        raise ValueError(f"the row {sorted(set(owners))} has gate nets {sorted(gates)}")
    if strap_side == rail_side:
        raise ValueError(f"the strap and the rail are both on the {rail_side} side")
    gate, first = gates.pop(), "top" if rows % 2 == 0 else rail_side

    # The nearest cuts can leave ends on signal nets on both sides of a shared strap, with pads that clash. The
    # cuts that end rows on the rail come next.
    for ends in (None, rail):
        built = stack(draw, kind, l, fw, fold(owners, pins, rows, ends), pins, gate, rail, first)
        if not any(shares_strap(upper, lower) and strap_clash(upper, lower)
                   for upper, lower in zip(built, built[1:])):
            break
    return built


def stack(draw, kind, l, fw, patterns, pins, gate, rail, first):
    """Rows whose rail sides alternate, starting on side first, with dummies contacted towards the rail.

    A row shorter than the longest takes the difference in dummy fingers. Where two rows share a strap, the
    extra fingers go to the ends whose pads keep clear of the other row's strap.
    """
    longest = max(len(owners) for owners in patterns)

    def row(index, left):
        owners = patterns[index]
        side = first if index % 2 == 0 else {"top": "bottom", "bottom": "top"}[first]
        other = "bottom" if side == "top" else "top"
        extra = longest - len(owners)
        return Row(draw, kind, l, fw, owners, pins, {other: gate}, rail=(side, rail),
                   dummies=(1 + left, 1 + extra - left))

    def splits(index):
        extra = longest - len(patterns[index])
        return sorted(range(extra + 1), key=lambda left: (abs(2 * left - extra), left))

    rows = [row(index, splits(index)[0]) for index in range(len(patterns))]
    for index in range(len(rows) - 1):
        upper, lower = rows[index], rows[index + 1]
        if not shares_strap(upper, lower) or not strap_clash(upper, lower):
            continue
        for top_left, bottom_left in itertools.product(splits(index), splits(index + 1)):
            upper, lower = row(index, top_left), row(index + 1, bottom_left)
            if not strap_clash(upper, lower):
                rows[index], rows[index + 1] = upper, lower
                break
    return rows


# CAPACITOR

class CapArray:
    """Equal cmim units in a grid of rows by columns. The bottom plates (Metal5) abut in one sheet and the top
    plates (TopMetal1) are bridged to their neighbours, so the grid is one capacitor between two plates.

    The size is known when the array is made; build places the lower left corner of the Metal5 sheet at (x, y).
    plate is the Metal5 sheet and top_plate the TopMetal1 of the left column, unbroken from its lowest unit to
    its highest.
    """

    def __init__(self, draw, w, l, units, rows):
        if units % rows:
            raise ValueError(f"{units} capacitor units do not fill {rows} rows")
        self.draw, self.rows, self.columns = draw, rows, units // rows
        self.unit = draw.pcell("cmim", {"w": um(w), "l": um(l)})
        self.unit_plate = draw.shapes_of(self.unit, "Metal5")[0]
        self.unit_top = draw.shapes_of(self.unit, "TopMetal1")[0]
        self.w = self.columns * self.unit_plate.w
        self.h = self.rows * self.unit_plate.h

    def build(self, x, y):
        draw, plate, top = self.draw, self.unit_plate, self.unit_top
        tops = {}
        for row in range(self.rows):
            for column in range(self.columns):
                dx, dy = x - plate.x1 + column * plate.w, y - plate.y1 + row * plate.h
                draw.place(self.unit, dx, dy)
                tops[row, column] = top.moved(dx, dy)
        for (row, column), rect in tops.items():
            if (row, column + 1) in tops:
                draw.rect("TopMetal1", Rect(rect.x2, rect.y1, tops[row, column + 1].x1, rect.y2))
            if (row + 1, column) in tops:
                draw.rect("TopMetal1", Rect(rect.x1, rect.y2, rect.x2, tops[row + 1, column].y1))
        self.plate = Rect(x, y, x + self.w, y + self.h)
        self.top_plate = tops[0, 0].union(tops[self.rows - 1, 0])
        return self
