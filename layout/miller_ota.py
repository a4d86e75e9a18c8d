import itertools
import os
import sys
import tomllib

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from arrays import Block, CapArray, folded_rows, mirror_rows, pair_block, row_block, spread  # noqa: E402
from devices import CUTS, WELL_OVER, Draw, Rect, nm, snap, um  # noqa: E402

VERTICAL = 500        # Metal3 width of the vertical wires
CHANNEL_SPACE = 700   # between the channel's Metal3 wires, and from them to the columns
STUB = 350            # a Metal2 stub reaches this far past the centre of the Metal3 wire it lands on
NWELL_GAP = 900       # a ptap ring to the ring of an n-well block above it (NWell 240 past it, NBL.f 500)
FENCE_GAP = 2000      # between the ntap rings of two n-well blocks: nBuLay 240 past each, then NBL.b 1500
RES_GAP = 600         # the mirror's x track to the resistor's implants
ISLAND = 1640         # Metal5 island under the capacitor's top-plate tab (TM1.a 1.64)
ISLAND_GAP = 600      # Metal5 island to the bottom plate (M5.b 210; M5.f 600 beside wide metal)
RAIL_GAP = 600        # the resistor's via stack to the vdd rail (M2.b 210; M2.f 600 beside wide metal)
TAB = 1200            # Metal5 tab from the bottom plate to the channel
PORT = 1000           # length of a port's pin shape at the cell edge
CENTROID_NM = 5       # how far apart the pair's gate centroids may lie
MOST_ROWS = 16        # most rows tried for one device group


# RECORD

def load(path):
    """([block], {device: table}, pair names, mirror names) of a sizing record."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    block = data.get("block", {})
    return block, data["device"], list(block["pair"]), list(block["mirror"])


def finger(device):
    """(finger length, finger width) in nm, each a multiple of 10 nm, as the PCells need under 0.3 um."""
    fw, l = nm(device["w_um"] / device["ng"]), nm(device["l_um"])
    if fw % 10 or l % 10:
        raise ValueError(f"a finger of {fw} by {l} nm is off the 10 nm grid")
    return l, fw


def shared_finger(devices, names):
    """The (length, finger width) of devices that share a row."""
    found = {finger(devices[name]) for name in names}
    if len(found) != 1:
        raise ValueError(f"devices {', '.join(names)} must share finger width and length to share a row")
    return found.pop()


def kind_of(device):
    return {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos"}[device["model"]]


# FOLDING

def options(make, counts):
    """[(rows, unbuilt block)] for each row count that make can draw."""
    found, counts = [], list(counts)
    for rows in counts:
        try:
            found.append((rows, make(rows)))
        except ValueError:
            continue
    if not found:
        make(counts[0])
    return found


def choose(groups, gaps, caps, channel):
    """The blocks, one from each group of options, stacked in a column, and the capacitor grid of caps beside
    them across the channel, that give the smallest cell; of cells within 1% of it, the one whose blocks are
    nearest to square. The n-well of the top block reaches WELL_OVER past its ring."""
    scored = []
    for combo in itertools.product(*groups, caps):
        blocks = [blk for _, blk in combo[:-1]]
        cap = combo[-1][1]
        w = max(blk.w for blk in blocks)
        h = sum(blk.h for blk in blocks) + sum(gaps) + WELL_OVER
        skew = max(max(blk.w, blk.h) / min(blk.w, blk.h) for blk in blocks + [cap])
        scored.append(((w + channel + cap.w) * max(h, cap.h), skew, combo))
    least = min(area for area, _, _ in scored)
    return min((entry for entry in scored if entry[0] <= 1.01 * least), key=lambda entry: entry[1])[2]


# WIRES

def vertical(draw, x, rects, y1=None, y2=None):
    """A Metal3 wire centred at x over all rects (and y1..y2), joined by Via2 to each Metal2 rect."""
    low = min([rect.y1 for rect in rects] + [y for y in (y1,) if y is not None])
    high = max([rect.y2 for rect in rects] + [y for y in (y2,) if y is not None])
    left = snap(x - VERTICAL // 2)
    wire = draw.rect("Metal3", Rect(left, low, left + VERTICAL, high))
    for rect in rects:
        if not (rect.x1 <= wire.x1 and wire.x2 <= rect.x2):
            raise ValueError(f"the wire at x={x} leaves the Metal2 {rect}")
        draw.cuts(CUTS["Metal2"], Rect(wire.x1 + 50, rect.y1 + 50, wire.x2 - 50, rect.y2 - 50))
    return wire


def stretch(draw, rect, x, layer="Metal2"):
    """A horizontal rect extended to x."""
    return draw.rect(layer, Rect(min(rect.x1, x), rect.y1, max(rect.x2, x), rect.y2))


def rail(draw, bar, x1, x2):
    """A Metal2 rail from x1 to x2 over a tap bar's Metal1, joined to it by Via1 along the bar."""
    draw.cuts(CUTS["Metal1"], bar.grown(-60))
    return draw.rect("Metal2", Rect(x1, bar.y1, x2, bar.y2))


def jumper(draw, bars, x, width=800):
    """Metal2 at x from the lowest of the Metal1 bars up to the highest, with Via1 on each."""
    left = snap(x - width // 2)
    draw.rect("Metal2", Rect(left, bars[0].y1, left + width, bars[-1].y2))
    for bar in bars:
        draw.cuts(CUTS["Metal1"], Rect(left + 60, bar.y1 + 60, left + width - 60, bar.y2 - 60))


# LAYOUT

def build(record_path, out_path):
    block, devices, pair, mirror = load(record_path)
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(block.get("name", "miller_ota"))
    draw = Draw(layout, top)
    pins = {name: dict(device["pins"]) for name, device in devices.items()}

    # NETS, read from the record
    a, b = pair
    ma, mb = mirror
    tail, n1, x_net, inn, inp = pins[a]["s"], pins[a]["d"], pins[b]["d"], pins[a]["g"], pins[b]["g"]
    cap = next(name for name, device in devices.items() if device["model"] == "cap_cmim")
    res = next(name for name, device in devices.items() if device["model"] == "rppd")
    nz, out = pins[cap]["plus"], pins[cap]["minus"]
    if {pins[res]["p"], pins[res]["m"]} != {x_net, nz}:
        raise ValueError(f"{res} does not join {x_net} and {nz}")
    others = [name for name, device in devices.items()
              if device["model"].startswith("sg13_lv") and name not in pair + mirror]
    bias = [name for name in others if kind_of(devices[name]) == "pmos"]
    second = [name for name in others if kind_of(devices[name]) == "nmos"]
    vdd, vss, ibias = pins[bias[0]]["s"], pins[ma]["s"], pins[bias[0]]["g"]
    # Bodies: NMOS in the substrate (vss), the bias row's n-well on its sources; the pair's own n-well on vdd or tail.
    for name in mirror + second + bias:
        if pins[name]["b"] != (vss if kind_of(devices[name]) == "nmos" else vdd):
            raise ValueError(f"{name}'s body {pins[name]['b']} is not the substrate's or its n-well's net")
    well = pins[a]["b"]
    if well not in (vdd, tail) or pins[b]["b"] != well:
        raise ValueError(f"the pair's bodies must both be {vdd} or both {tail}")

    # BLOCKS
    for group in (pair, mirror):
        one, two = (devices[name] for name in group)
        if finger(one) != finger(two) or one["ng"] != two["ng"]:
            raise ValueError(f"devices {', '.join(group)} differ in size")
    if kind_of(devices[ma]) != "nmos":
        raise ValueError(f"the mirror {ma}, {mb} must be NMOS to share its ring with {', '.join(second)}")
    pair_ng, mirror_ng = devices[a]["ng"], devices[ma]["ng"]
    bias_counts = {name: devices[name]["ng"] for name in bias}
    second_counts = {name: devices[name]["ng"] for name in second}

    def lower_block(rows):
        # The mirror over the second stage in one ptap ring, joined by the vss rail between them.
        mirror_count, second_count = rows
        upper = mirror_rows(draw, "nmos", *finger(devices[ma]), ma, mb, mirror_ng, pins, vss, mirror_count)
        lower = folded_rows(draw, "nmos", *shared_finger(devices, second), spread(second_counts, second_count), pins,
                            strap_side="bottom", rail=vss, rail_side="top", rows=second_count)
        return Block(draw, "ptap1", upper + lower)

    groups = [
        options(lower_block, itertools.product(range(1, min(MOST_ROWS, mirror_ng) + 1),
                                               range(1, min(MOST_ROWS, sum(second_counts.values()) // 2) + 1))),
        options(lambda rows: pair_block(draw, kind_of(devices[a]), *finger(devices[a]), a, b, pair_ng, pins, rows),
                range(2, min(MOST_ROWS, pair_ng) + 1)),
        options(lambda rows: row_block(draw, "pmos", *shared_finger(devices, bias), spread(bias_counts, rows), pins,
                                       strap_side="bottom", rail=vdd, rail_side="top", rows=rows),
                range(1, min(MOST_ROWS, sum(bias_counts.values()) // 2) + 1)),
    ]
    rz, cc = devices[res], devices[cap]
    rppd = draw.pcell("rppd", {"w": um(nm(rz["w_um"])), "l": um(nm(rz["l_um"])), "b": str(rz.get("b", 0))})
    units = cc.get("units", 1)
    caps = [(rows, CapArray(draw, nm(cc["w_um"]), nm(cc["l_um"]), units, rows))
            for rows in range(1, units + 1) if units % rows == 0]
    gaps = (NWELL_GAP, FENCE_GAP)
    chosen = choose(groups, gaps, caps, 3 * CHANNEL_SPACE + 2 * VERTICAL)
    lower_blk, pair_blk, bias_blk, cc_array = (blk for _, blk in chosen)

    # LEFT COLUMN, on one axis
    column = [lower_blk, pair_blk, bias_blk]
    axis = max(blk.w for blk in column) // 2
    lower_blk.build(snap(axis - lower_blk.w // 2), 0)
    pair_blk.build(snap(axis - pair_blk.w // 2), lower_blk.outer.y2 + NWELL_GAP)

    # Rz stands straight up from the mirror's x track, and its nz via stack must keep RAIL_GAP under the vdd
    # rail, which crosses the channel on the bias rows' top bar. A long Rz therefore lifts the bias rows off the
    # pair's frame. The extra height goes there and not under the pair, so that x and n1 keep their length.
    mirror_tracks = [row.track_rects[x_net] for row in lower_blk.rows if x_net in row.track_rects]
    extent = rppd.bbox()
    ends = sorted(draw.shapes_of(rppd, "Metal1"), key=lambda r: r.y1)
    rz_y = snap(mirror_tracks[0].y2 + RES_GAP - extent.bottom)
    bar_depth = lower_blk.ring.outer.y2 - lower_blk.ring.metal_bar("top").y1   # alike in every ring
    lifted = snap(rz_y + ends[-1].cy + 400 + RAIL_GAP - bias_blk.h + bar_depth, True)
    bias_blk.build(snap(axis - bias_blk.w // 2), max(pair_blk.outer.y2 + FENCE_GAP, lifted))

    # The pair's guard ring to the mirror's ring, and its n-well frame to the bias rows' ring, each over the ring
    # between them, near both ends of their overlap. A pair well on vdd starts the frame's jumpers at its own
    # ring. Jumpers of their own would stand a few hundred nm beside the frame's and break V1.b.
    frame_join = [pair_blk.fence.metal_bar("top"), bias_blk.ring.metal_bar("bottom")]
    if well == vdd:
        frame_join.insert(0, pair_blk.ring.metal_bar("top"))
    joins = [[lower_blk.ring.metal_bar("top"), pair_blk.guard_ring.metal_bar("bottom")], frame_join]
    for bars in joins:
        x1, x2 = max(bar.x1 for bar in bars), min(bar.x2 for bar in bars)
        for fraction in (1, 9):
            jumper(draw, bars, x1 + (x2 - x1) * fraction // 10)

    centroids = pair_blk.centroids()
    (ax, ay), (bx, by) = centroids[a], centroids[b]
    print(f"pair gate centroids: {a} ({ax / 1000:.4f}, {ay / 1000:.4f}) um, {b} ({bx / 1000:.4f}, {by / 1000:.4f}) um")
    if abs(ax - bx) > CENTROID_NM or abs(ay - by) > CENTROID_NM:
        raise ValueError("the pair's gate centroids are more than 5 nm apart")
    mirror_count, second_count = chosen[0][0]
    print(f"rows: {' '.join(mirror)} {mirror_count}, {' '.join(second)} {second_count}, "
          f"{' '.join(pair)} {chosen[1][0]}, {' '.join(bias)} {chosen[2][0]}, "
          f"{cap} {cc_array.rows} by {cc_array.columns}")

    # CHANNEL: out next to the left column, x next to the capacitor
    left_x2 = max(blk.outer.x2 for blk in column)
    out_x = left_x2 + CHANNEL_SPACE + VERTICAL // 2
    x_x = out_x + VERTICAL + CHANNEL_SPACE
    right_x = x_x + VERTICAL // 2 + CHANNEL_SPACE

    # RESISTOR: upright in the x wire's lane above the mirror, the x head at the bottom. Its nz head lies
    # under the right half of the island, so that the via stack keeps clear of the out wire and the plate.
    vss_bar = lower_blk.ring.metal_bar("bottom")
    x_track = stretch(draw, mirror_tracks[0], x_x + STUB)
    island_x2 = right_x - ISLAND_GAP
    trans = draw.place(rppd, island_x2 - 400 - ends[-1].cx, rz_y)
    rz_box = extent.transformed(trans)
    heads = sorted({(r.x1, r.y1): r for r in draw.shapes_of(rppd, "Metal1", trans)}.values(), key=lambda r: r.y1)
    x_head, nz_head = heads[0], heads[-1]
    island = Rect(island_x2 - ISLAND, nz_head.cy - ISLAND // 2, island_x2, nz_head.cy - ISLAND // 2 + ISLAND)

    # CAPACITOR, level with the foot of the left column, or raised until its top plate reaches the island
    raise_by = island.y2 - (lower_blk.outer.y1 + cc_array.h - (cc_array.unit_plate.y2 - cc_array.unit_top.y2))
    cc_array.build(right_x, lower_blk.outer.y1 + max(0, raise_by))
    plate, top_plate = cc_array.plate, cc_array.top_plate
    if island.y1 < top_plate.y1:
        raise ValueError("the capacitor's top plate is shorter than the island that joins it to the resistor")

    # nz: top plate (TopMetal1) out over the plate's edge to the island, Metal5 down to Metal2, Via1 on the head.
    draw.rect("Metal5", island)
    draw.rect("TopMetal1", Rect(island.x1, island.y1, top_plate.x1 + ISLAND, island.y2))
    draw.cuts(CUTS["Metal5"], Rect(island.cx - 210, island.cy - 210, island.cx + 210, island.cy + 210))
    stack = Rect(nz_head.cx - 400, island.cy - 400, nz_head.cx + 400, island.cy + 400)
    draw.via("Metal2", stack, "Metal5")
    draw.rect("Metal2", stack.union(nz_head))
    draw.cuts(CUTS["Metal1"], nz_head.grown(-55))

    # x: mirror track, second-stage gate strap and the resistor's x head meet on the channel's x wire.
    x_stub = Rect(x_x - STUB, x_head.y1, x_head.x2, x_head.y2)
    draw.rect("Metal2", x_stub.union(x_head))
    draw.cuts(CUTS["Metal1"], x_head.grown(-55))
    x_gates = [stretch(draw, rect, x_x + STUB) for rect in lower_blk.straps[x_net]]
    vertical(draw, x_x, [x_track, x_stub] + x_gates)

    # out: bias-row tracks, second-stage tracks and the capacitor's bottom plate on the channel's out wire.
    out_tracks = [stretch(draw, row.track_rects[out], out_x + STUB)
                  for blk in (bias_blk, lower_blk) for row in blk.rows if out in row.track_rects]
    # The tab keeps clear of the resistor where the plate leaves room beside it, and always of the island.
    low, high = plate.y1 + TAB, plate.y2 - TAB
    tab_y = None
    for keep_out in ((rz_box.bottom, island.y2), (island.y1, island.y2)):
        clear = [(low, keep_out[0] - ISLAND_GAP - TAB // 2), (keep_out[1] + ISLAND_GAP + TAB // 2, high)]
        places = [min(max(plate.cy, start), stop) for start, stop in clear if start <= stop]
        if places:
            tab_y = snap(min(places, key=lambda y: abs(y - plate.cy)))
            break
    if tab_y is None:
        raise ValueError("the capacitor is too short for its out tab beside the island")
    draw.rect("Metal5", Rect(out_x - 400, tab_y - TAB // 2, plate.x1 + TAB, tab_y + TAB // 2))
    plate_stack = draw.via("Metal3", Rect(out_x - 400, tab_y - TAB // 2, out_x + 400, tab_y + TAB // 2), "Metal5")
    out_wire = vertical(draw, out_x, out_tracks, y1=vss_bar.y1, y2=plate_stack.y2)

    # PAIR, MIRROR AND BIAS ROWS: tail on the axis up to the bias rows, n1 and x either side of it down to the
    # mirror, inn beyond n1 and inp beyond x over the pair's straps, and ibias over the bias rows' straps.
    rows = pair_blk.rows
    straps = sorted(pair_blk.straps[inn], key=lambda rect: rect.y1)
    inp_straps = sorted(pair_blk.straps[inp], key=lambda rect: rect.y1)
    mirror_straps = lower_blk.straps[pins[ma]["g"]]
    bias_straps = bias_blk.straps[ibias]
    spans = [rows[0].track_rects[tail]] + mirror_straps + mirror_tracks + bias_straps
    half = min(min(axis - rect.x1, rect.x2 - axis) for rect in spans)
    inner = min(min(axis - rect.x1, rect.x2 - axis) for rect in straps + inp_straps)
    step = snap(max(VERTICAL + CHANNEL_SPACE, half // 3))
    if step + VERTICAL // 2 > half or 2 * step + VERTICAL // 2 > inner:
        raise ValueError("the pair or the mirror is too narrow for the five Metal3 wires between them")
    vertical(draw, axis - 2 * step, straps)
    vertical(draw, axis + 2 * step, inp_straps)
    vertical(draw, axis - step, [row.track_rects[n1] for row in rows] + mirror_straps)
    vertical(draw, axis + step, [row.track_rects[x_net] for row in rows] + mirror_tracks)
    tail_tracks = [row.track_rects[tail] for row in bias_blk.rows if tail in row.track_rects]
    tail_wire = vertical(draw, axis, [row.track_rects[tail] for row in rows] + tail_tracks)
    if len(bias_straps) > 1:
        vertical(draw, axis - step, bias_straps)
    if well == tail:
        # The pair's n-well ring joins the tail wire where the wire crosses the ring's top bar.
        ring_bar = pair_blk.ring.metal_bar("top")
        draw.via("Metal1", Rect(tail_wire.x1, ring_bar.y1, tail_wire.x2, ring_bar.y2), "Metal3")

    # RAILS AND PORTS
    right = max(lower_blk.outer.x2, plate.x2)
    box = top.bbox()
    vss_rail = rail(draw, vss_bar, box.left, right)
    vdd_rail = rail(draw, bias_blk.ring.metal_bar("top"), box.left, right)
    # inn leaves from its top strap and inp from its bottom one, so the two inputs mirror each other.
    ports = [(inn, straps[-1]), (inp, inp_straps[0]), (ibias, bias_blk.straps[ibias][0]),
             (vdd, vdd_rail), (vss, vss_rail)]
    for net, rect in ports:
        wire = stretch(draw, rect, box.left)
        draw.label("Metal2", Rect(box.left, wire.y1, box.left + PORT, wire.y2), net)
    draw.rect("Metal3", Rect(out_wire.x1, box.bottom, out_wire.x2, out_wire.y2))
    draw.label("Metal3", Rect(out_wire.x1, box.bottom, out_wire.x2, box.bottom + PORT), out)

    draw.prune()
    box = top.dbbox()
    print(f"{top.name}: {box.width():.3f} x {box.height():.3f} um = {box.width() * box.height():.1f} um2")
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    layout.write(out_path)


build(record, out)  # noqa: F821 (both given by klayout -rd)
