import pya

GRID = 5
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "nBuLay": (32, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
# The cut above each metal: (cut, size, space, space in arrays of more than 3 by 3, lower enclosure, upper enclosure).
# The enclosures are the larger endcap values taken on every side, which also meets the smaller side values.
CUTS = {
    "Metal1": ("Via1", 190, 220, 290, 50, 50),
    "Metal2": ("Via2", 190, 220, 290, 50, 50),
    "Metal3": ("Via3", 190, 220, 290, 50, 50),
    "Metal4": ("Via4", 190, 220, 290, 50, 50),
    "Metal5": ("TopVia1", 420, 420, 420, 100, 420),
}
CONT = ("Cont", 160, 200, 200, 70, 50)
PIN_TYPES = {"pin": 2, "label": 25}

# Spaces used to build rows and rings, in nm, each at or above the kit's rule that it serves.
STRAP = 300          # poly and Metal1 gate strap height: Cont 160 with 70 of poly around it
STRAP_GAP = 400      # active edge to strap: the unstrapped fingers end 180 out, and poly space is 180
ZONE_GAP = 300       # end of a Metal1 strip to a strap or a tap bar's Metal1
TRACK_SPACE = 300    # Metal2 space between tracks, above M2.e (240) for lines wider than 0.39 um
TRACK_MAX = 1000     # widest Metal2 track
RING_GAP = 600       # device active to a tap ring's active, inside the same ring
TAP = 1000           # tap bar width (NBL.a asks 1 um for the ntap1 nBuLay)
TAP_GAP = 100        # break between the PCell bars of a ring, so that contacts keep Cnt.b
WELL_OVER = 240      # NWell and nBuLay past an ntap (NW.e), as ntap1 draws them


def snap(value, up=False):
    """value in nm on the 5 nm grid, rounded down, or up."""
    return -((-value) // GRID) * GRID if up else (value // GRID) * GRID


def nm(microns):
    return int(round(microns * 1000))


def um(value):
    """A PCell parameter in microns, as the kit's PCells take it."""
    return f"{value / 1000:.4f}".rstrip("0").rstrip(".") + "u"


class Rect:
    """An axis-aligned rectangle in nm."""

    def __init__(self, x1, y1, x2, y2):
        self.x1, self.x2 = min(x1, x2), max(x1, x2)
        self.y1, self.y2 = min(y1, y2), max(y1, y2)

    def __repr__(self):
        return f"Rect({self.x1}, {self.y1}, {self.x2}, {self.y2})"

    @property
    def w(self):
        return self.x2 - self.x1

    @property
    def h(self):
        return self.y2 - self.y1

    @property
    def cx(self):
        return (self.x1 + self.x2) // 2

    @property
    def cy(self):
        return (self.y1 + self.y2) // 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))


class Draw:
    """Shapes and PCell instances in one cell of a layout."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.variants = {}

    def layer(self, name, datatype=None):
        number, kind = LAYERS[name]
        return self.layout.layer(number, kind if datatype is None else datatype)

    def rect(self, name, rect, datatype=None):
        box = pya.Box(snap(rect.x1), snap(rect.y1), snap(rect.x2, True), snap(rect.y2, True))
        if box.width() > 0 and box.height() > 0:
            self.cell.shapes(self.layer(name, datatype)).insert(box)
        return rect

    def box(self, name, x1, y1, x2, y2):
        return self.rect(name, Rect(x1, y1, x2, y2))

    def pcell(self, name, params):
        """The PCell variant of SG13_dev for params, made once."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            variant = self.layout.create_cell(name, "SG13_dev", params)
            if variant is None:
                raise RuntimeError(f"SG13_dev has no PCell {name}; is KLAYOUT_PATH the kit's klayout folder?")
            self.variants[key] = variant
        return self.variants[key]

    def prune(self):
        """Delete the variants that no instance uses, which the row counts not chosen leave behind."""
        for variant in self.variants.values():
            if variant.parent_cells() == 0:
                self.layout.delete_cell(variant.cell_index())
        self.variants = {}

    def place(self, variant, x, y, rotation=0):
        trans = pya.Trans(rotation, False, snap(x), snap(y))
        self.cell.insert(pya.CellInstArray(variant.cell_index(), trans))
        return trans

    def shapes_of(self, variant, name, trans=None):
        """The boxes of one layer in a PCell variant, as Rects, moved by trans."""
        found = []
        for shape in variant.shapes(self.layer(name)).each():
            if shape.is_box() or shape.is_polygon():
                box = shape.bbox() if trans is None else shape.bbox().transformed(trans)
                found.append(Rect(box.left, box.bottom, box.right, box.top))
        return found

    def cuts(self, spec, rect):
        """An array of cuts that fits in rect, centred; at least one. Returns the box that the cuts fill."""
        cut, size, space, dense, _, _ = spec
        counts = []
        for gap in (space, dense):
            nx = max(1, (rect.w + gap) // (size + gap))
            ny = max(1, (rect.h + gap) // (size + gap))
            counts.append((nx, ny, gap))
            if min(nx, ny) <= 3:
                break
        nx, ny, gap = counts[-1]
        width, height = nx * size + (nx - 1) * gap, ny * size + (ny - 1) * gap
        x0, y0 = snap(rect.cx - width // 2), snap(rect.cy - height // 2)
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * (size + gap), y0 + j * (size + gap)
                self.box(cut, x, y, x + size, y + size)
        return Rect(x0, y0, x0 + width, y0 + height)

    def via(self, lower, rect, upper=None):
        """Metals from lower up to upper (default the next one) over rect, joined by cut arrays in rect."""
        start = METALS.index(lower)
        stop = METALS.index(upper) if upper else start + 1
        for index in range(start, stop):
            metal = METALS[index]
            size, below, above = CUTS[metal][1], CUTS[metal][4], CUTS[metal][5]
            over = max(below, above)
            inner = rect.grown(-over)
            if inner.w < size or inner.h < size:
                x, y = rect.cx - size // 2, rect.cy - size // 2
                inner = Rect(x, y, x + size, y + size)
            filled = self.cuts(CUTS[metal], inner)
            self.rect(metal, rect.union(filled.grown(below)))
            self.rect(METALS[index + 1], rect.union(filled.grown(above)))
        return rect

    def label(self, metal, rect, text):
        """A port: the pin shape and its text on the metal's pin and label datatypes."""
        number, _ = LAYERS[metal]
        self.rect(metal, rect)
        self.rect(metal, rect, PIN_TYPES["pin"])
        layer = self.layout.layer(number, PIN_TYPES["label"])
        self.cell.shapes(layer).insert(pya.Text(text, pya.Trans(snap(rect.cx), snap(rect.cy))))


# TAPS AND RINGS

def tap_bar(draw, kind, rect):
    """A tap of the PCell ptap1 or ntap1 filling rect, turned to lie along its longer side."""
    if rect.w >= rect.h:
        variant = draw.pcell(kind, {"w": um(rect.h), "l": um(rect.w)})
        # R90 turns (0..w, 0..l) into (-l..0, 0..w).
        draw.place(variant, rect.x2, rect.y1, 1)
    else:
        variant = draw.pcell(kind, {"w": um(rect.w), "l": um(rect.h)})
        draw.place(variant, rect.x1, rect.y1, 0)
    return rect


class Ring:
    """A closed tap ring: four PCell bars with breaks at the corners that our own Activ, Metal1 and implant close.

    outer is the ring's outside edge. An ntap ring sits in an NWell and nBuLay frame that ntap1 draws around each
    bar; the frame is closed here too. The NWell fills the ring unless frame is set, for a ring that guards other
    rings inside it.
    """

    def __init__(self, draw, kind, outer, width=TAP, frame=False):
        self.kind, self.outer, self.width = kind, outer, width
        self.inner = outer.grown(-width)
        o, i = outer, self.inner
        self.bottom = Rect(o.x1, o.y1, o.x2, i.y1)
        self.top = Rect(o.x1, i.y2, o.x2, o.y2)
        self.left = Rect(o.x1, i.y1, i.x1, i.y2)
        self.right = Rect(i.x2, i.y1, o.x2, i.y2)
        tap_bar(draw, kind, self.bottom)
        tap_bar(draw, kind, self.top)
        tap_bar(draw, kind, Rect(o.x1, i.y1 + TAP_GAP, i.x1, i.y2 - TAP_GAP))
        tap_bar(draw, kind, Rect(i.x2, i.y1 + TAP_GAP, o.x2, i.y2 - TAP_GAP))
        metal = 80
        for bar in (self.bottom, self.top, self.left, self.right):
            draw.rect("Activ", bar)
        # Metal1 as the bars draw it, 80 nm in from the active edges, closed round the corners.
        draw.rect("Metal1", Rect(o.x1 + metal, o.y1 + metal, o.x2 - metal, i.y1 - metal))
        draw.rect("Metal1", Rect(o.x1 + metal, i.y2 + metal, o.x2 - metal, o.y2 - metal))
        draw.rect("Metal1", Rect(o.x1 + metal, o.y1 + metal, i.x1 - metal, o.y2 - metal))
        draw.rect("Metal1", Rect(i.x2 + metal, o.y1 + metal, o.x2 - metal, o.y2 - metal))
        self.metal = [Rect(o.x1 + metal, o.y1 + metal, o.x2 - metal, i.y1 - metal),
                      Rect(o.x1 + metal, i.y2 + metal, o.x2 - metal, o.y2 - metal),
                      Rect(o.x1 + metal, o.y1 + metal, i.x1 - metal, o.y2 - metal),
                      Rect(i.x2 + metal, o.y1 + metal, o.x2 - metal, o.y2 - metal)]
        if kind == "ptap1":
            for bar in (self.bottom, self.top, self.left, self.right):
                draw.rect("pSD", bar.grown(30))
        else:
            for bar in (self.bottom, self.top, self.left, self.right):
                draw.rect("nBuLay", bar.grown(WELL_OVER))
                if frame:
                    draw.rect("NWell", bar.grown(WELL_OVER))
            if not frame:
                draw.rect("NWell", outer.grown(WELL_OVER))

    def metal_bar(self, side):
        """The Metal1 of one side: bottom, top, left or right."""
        return self.metal[["bottom", "top", "left", "right"].index(side)]


# ROWS OF FINGERS

class Fingers:
    """The geometry of one multi-finger PCell variant, with its active's lower left corner at (0, 0)."""

    def __init__(self, draw, kind, l, fw, count):
        self.kind, self.l, self.fw, self.count = kind, l, fw, count
        self.variant = draw.pcell(kind, {"w": um(fw * count), "l": um(l), "ng": str(count)})
        active = draw.shapes_of(self.variant, "Activ")
        self.active = max(active, key=lambda r: r.w * r.h)
        poly = [r for r in draw.shapes_of(self.variant, "GatPoly") if r.h > fw]
        self.gates = sorted({(r.x1, r.x2): r for r in poly}.values(), key=lambda r: r.x1)
        metal = [r for r in draw.shapes_of(self.variant, "Metal1") if r.h >= fw]
        self.strips = sorted({(r.x1, r.x2): r for r in metal}.values(), key=lambda r: r.x1)
        if (self.active.x1, self.active.y1, self.active.h) != (0, 0, fw):
            raise RuntimeError(f"{kind} PCell: active {self.active} is not at the origin with width {fw}")
        if len(self.gates) != count or len(self.strips) != count + 1:
            raise RuntimeError(f"{kind} PCell drew {len(self.gates)} gates and {len(self.strips)} strips for "
                               f"ng={count}; a finger of {fw} nm may be too narrow for contacts")


def diffusions(owners, pins):
    """The net of each diffusion in a row of fingers that all share one source: [net] * (len(owners) + 1).

    Drains lie between two fingers of one device or at a row end; sources alternate with them.
    """
    sources = {pins[owner]["s"] for owner in owners}
    if len(sources) != 1:
        raise ValueError(f"the fingers {sorted(set(owners))} do not share one source net")
    source = sources.pop()
    for start in (0, 1):
        nets = []
        for index in range(len(owners) + 1):
            if (index + start) % 2 == 0:
                nets.append(source)
                continue
            near = {owners[at] for at in (index - 1, index) if 0 <= at < len(owners)}
            if len(near) != 1:
                break
            nets.append(pins[near.pop()]["d"])
        else:
            return nets
    raise ValueError(f"no source and drain order fits the fingers {''.join(owners)}")


class Row:
    """A row of fingers with shorted dummy fingers at each end that share the row's end diffusions.

    owners names the device of each finger and pins maps a device to its nets. Each diffusion strip reaches its
    net by one of three ways: up or down to a strap of its gate net, up or down to a rail (a tap bar, or Metal1
    that two rows share), or through Via1 to a Metal2 track over the zone. straps maps "top"/"bottom" to the
    gate net joined there; rail is (side, net) or None. dummies gives the finger count of the left and right
    dummy. A dummy's gate and its own diffusions are tied to the net of the end diffusion that it shares, so the
    gate pitch holds to the row ends and the dummy carries no current. pad is the strap side on which a dummy
    whose end net is neither a strap's nor the rail's has its gate contacted.
    """

    def __init__(self, draw, kind, l, fw, owners, pins, straps, rail=None, tracks=None, dummies=(1, 1), pad=None):
        self.draw, self.kind, self.l, self.fw = draw, kind, l, fw
        self.owners, self.pins, self.straps, self.rail = list(owners), pins, dict(straps), rail
        self.nets = diffusions(self.owners, pins)
        self.body = Fingers(draw, kind, l, fw, len(self.owners))
        self.dummies = [Fingers(draw, kind, l, fw, count) for count in dummies]
        for side, net in self.straps.items():
            if not any(pins[owner]["g"] == net for owner in self.owners):
                raise ValueError(f"no finger has the gate net {net} of the {side} strap")
        gates = {pins[owner]["g"] for owner in self.owners}
        if gates - set(self.straps.values()):
            raise ValueError(f"gate nets {sorted(gates - set(self.straps.values()))} have no strap side")
        if rail and rail[0] in self.straps:
            raise ValueError(f"the rail side {rail[0]} also holds a strap")
        if pad is not None and pad not in self.straps:
            raise ValueError(f"the dummies' pad side {pad} holds no strap")
        self.pad = pad or ("top" if "top" in self.straps else "bottom")
        self.ends = [self.end_way(net) for net in (self.nets[0], self.nets[-1])]
        found = [net for net in dict.fromkeys(self.nets) if self.reach(net) == "track"]
        self.tracks = list(tracks or found)
        if set(found) - set(self.tracks):
            raise ValueError(f"nets {sorted(set(found) - set(self.tracks))} need a track")
        # A dummy's last diffusion lies on the row's first, so the row is shorter by those two diffusions.
        left, right = self.dummies
        self.shift = left.strips[-1].x1 - self.body.strips[0].x1
        self.span = self.shift + self.body.strips[-1].x1 - right.strips[0].x1 + right.active.w
        # The zone holds the tracks; it grows past a narrow active, and the tracked strips with it.
        count = len(self.tracks)
        need = count * 300 + (count - 1) * TRACK_SPACE if count else 0
        grow = snap(max(0, need - fw) // 2, True)
        self.zone = (-grow, fw + grow)
        self.top_reach = max(fw + STRAP_GAP, self.zone[1] + ZONE_GAP)
        self.bottom_reach = min(-STRAP_GAP, self.zone[0] - ZONE_GAP)

    def reach(self, net):
        """How a diffusion net is joined: 'top' or 'bottom' (a strap or the rail there), or 'track'."""
        for side, strap in self.straps.items():
            if strap == net:
                return side
        if self.rail and self.rail[1] == net:
            return self.rail[0]
        return "track"

    def end_way(self, net):
        """(how, side) for the dummy at an end of net: its gates join a strap ('strap'), are contacted on a pad
        tied to the rail ('rail'), or on a pad beside a strap that only its own strips reach ('pad')."""
        way = self.reach(net)
        if way in self.straps:
            return "strap", way
        if way != "track":
            return "rail", way
        return "pad", self.pad

    def claims(self, side):
        """What each finger place of the row, dummies included, puts at the level of its strap on side:
        "strap", ("pad", net) for a dummy contacted there, or None."""
        body = "strap" if side in self.straps else None
        ends = []
        for (how, end_side), net in zip(self.ends, (self.nets[0], self.nets[-1])):
            if end_side != side or how == "rail":
                ends.append(None)
            else:
                ends.append("strap" if how == "strap" else ("pad", net))
        left, right = (dummy.count for dummy in self.dummies)
        return [ends[0]] * left + [body] * len(self.owners) + [ends[1]] * right

    def extent(self):
        """(below, above): how far the row's straps reach past its active, strap included; 0 on a rail side."""
        above = self.top_reach + STRAP - self.fw if "top" in self.straps else max(0, self.zone[1] - self.fw)
        below = -self.bottom_reach + STRAP if "bottom" in self.straps else max(0, -self.zone[0])
        return below, above

    def build(self, x, y, rail_y=None):
        """Draw the row with its left dummy's active at (x, y). rail_y is the y of the rail's Metal1 edge
        facing the row."""
        draw = self.draw
        self.rail_y = rail_y
        left, right = self.dummies
        self.x0 = x + self.shift
        self.y0 = y
        draw.place(self.body.variant, self.x0, y)
        self.gates = [g.moved(self.x0, y) for g in self.body.gates]
        self.strips = [s.moved(self.x0, y) for s in self.body.strips]
        self.active = self.body.active.moved(self.x0, y)
        right_x = self.strips[-1].x1 - right.strips[0].x1
        draw.place(left.variant, x, y)
        draw.place(right.variant, right_x, y)
        # Each dummy: its gates and its own strips, without the strip that it shares with the row.
        self.dummy_parts = [([g.moved(x, y) for g in left.gates], [s.moved(x, y) for s in left.strips[:-1]]),
                            ([g.moved(right_x, y) for g in right.gates],
                             [s.moved(right_x, y) for s in right.strips[1:]])]
        top_strap = Rect(0, y + self.top_reach, 0, y + self.top_reach + STRAP)
        bottom_strap = Rect(0, y + self.bottom_reach - STRAP, 0, y + self.bottom_reach)
        levels = {"top": top_strap, "bottom": bottom_strap}
        strips = list(zip(self.strips, self.nets))
        for (_, own), net in zip(self.dummy_parts, (self.nets[0], self.nets[-1])):
            strips += [(strip, net) for strip in own]

        # GATES AND STRAPS
        self.strap_rects = {}
        for side, net in self.straps.items():
            level = levels[side]
            chosen = [g for g, owner in zip(self.gates, self.owners) if self.pins[owner]["g"] == net]
            for (gates, _), (how, end_side) in zip(self.dummy_parts, self.ends):
                if how == "strap" and end_side == side:
                    chosen += gates
            for gate in chosen:
                if side == "top":
                    draw.box("GatPoly", gate.x1, y + self.fw, gate.x2, level.y2)
                else:
                    draw.box("GatPoly", gate.x1, level.y1, gate.x2, y)
            # The strap runs over every finger, so that straps of one net in two rows face each other.
            joined = [s for s, n in strips if n == net]
            x1 = min([self.gates[0].x1] + [g.x1 for g in chosen] + [s.x1 for s in joined])
            x2 = max([self.gates[-1].x2] + [g.x2 for g in chosen] + [s.x2 for s in joined])
            self.strap_rects[side] = Rect(x1, level.y1, x2, level.y2)

        # STRIPS
        zone = Rect(0, y + self.zone[0], 0, y + self.zone[1])
        self.track_rects = {}
        if self.tracks:
            count = len(self.tracks)
            width = min(TRACK_MAX, (zone.h - (count - 1) * TRACK_SPACE) // count)
            width = snap(width)
            pitch = (zone.h - width) // (count - 1) if count > 1 else 0
            x1 = min(strip.x1 for strip, _ in strips) - 100
            x2 = max(strip.x2 for strip, _ in strips) + 100
            for index, net in enumerate(self.tracks):
                # The first track lies at the top of the zone.
                top = snap(zone.y2 - index * pitch) if count > 1 else snap(zone.cy + width // 2)
                self.track_rects[net] = Rect(x1, top - width, x2, top)
        for strip, net in strips:
            self.join(strip, net, zone)
        for net, rect in self.track_rects.items():
            draw.rect("Metal2", rect)

        # DUMMY PADS
        for (gates, own), (how, side), shared in zip(self.dummy_parts, self.ends, (self.strips[0], self.strips[-1])):
            if how == "strap":
                continue
            if how == "pad":
                level = levels[side]
                pad = Rect(0, level.y1, 0, level.y2)
            elif side == "top":
                pad = Rect(0, y + self.fw + 200, 0, y + self.fw + 200 + STRAP)
            else:
                pad = Rect(0, y - 200 - STRAP, 0, y - 200)
            half = max(gates[0].w, STRAP) // 2
            poly = Rect(gates[0].cx - half, pad.y1, gates[-1].cx + half, pad.y2)
            for gate in gates:
                if side == "top":
                    draw.box("GatPoly", gate.x1, y + self.fw, gate.x2, pad.y2)
                else:
                    draw.box("GatPoly", gate.x1, pad.y1, gate.x2, y)
            draw.rect("GatPoly", poly)
            filled = draw.cuts(CONT, poly.grown(-70))
            # Beside a strap the pad's Metal1 keeps off the shared strip, which lies within M1.b of the strap. On
            # the rail side it covers that strip, whose Metal1 passes the pad on its way to the rail.
            ends = own + ([shared] if how == "rail" else [])
            metal = Rect(min([s.x1 for s in ends] + [filled.x1 - 50]), pad.y1,
                         max([s.x2 for s in ends] + [filled.x2 + 50]), pad.y2)
            draw.rect("Metal1", metal)
            if how == "rail":
                # Filled up to the rail, because a notch between the pad and a wide rail breaks M1.e.
                if side == "top":
                    draw.box("Metal1", metal.x1, pad.y1, metal.x2, self.rail_y + 200)
                else:
                    draw.box("Metal1", metal.x1, self.rail_y - 200, metal.x2, pad.y2)
            for strip in own:
                if side == "top":
                    draw.box("Metal1", strip.x1, y, strip.x2, pad.y2)
                else:
                    draw.box("Metal1", strip.x1, pad.y1, strip.x2, y + self.fw)
        return self

    def join(self, strip, net, zone):
        """The Metal1 that takes one diffusion strip to its strap, its rail or its track."""
        draw, y = self.draw, self.y0
        way = self.reach(net)
        if way == "track":
            draw.box("Metal1", strip.x1, zone.y1, strip.x2, zone.y2)
            track = self.track_rects[net]
            size, below = CUTS["Metal1"][1], CUTS["Metal1"][4]
            column = Rect(strip.cx - size // 2, track.y1 + 5, strip.cx - size // 2 + size, track.y2 - 5)
            filled = draw.cuts(CUTS["Metal1"], column)
            draw.rect("Metal1", Rect(strip.cx - size // 2 - 10, filled.y1 - below, strip.cx - size // 2 + size + 10,
                                     filled.y2 + below))
        elif way in self.straps:
            strap = self.strap_rects[way]
            if way == "top":
                draw.box("Metal1", strip.x1, y, strip.x2, strap.y2)
            else:
                draw.box("Metal1", strip.x1, strap.y1, strip.x2, y + self.fw)
        else:
            if self.rail_y is None:
                raise ValueError(f"the rail of {net} has no y")
            if way == "top":
                draw.box("Metal1", strip.x1, y, strip.x2, self.rail_y + 200)
            else:
                draw.box("Metal1", strip.x1, self.rail_y - 200, strip.x2, y + self.fw)


def draw_strap(draw, rect, m2=True):
    """A gate strap: poly with a line of contacts, Metal1 over it, and Metal2 over Via1 when m2."""
    draw.rect("GatPoly", rect)
    draw.cuts(CONT, rect.grown(-70))
    draw.rect("Metal1", rect)
    if m2:
        draw.cuts(CUTS["Metal1"], Rect(rect.x1 + 50, rect.y1 + 55, rect.x2 - 50, rect.y2 - 55))
        draw.rect("Metal2", rect)
    return rect


def gate_centroid(row, owner):
    """(x, y) sums and count of the gate areas of one device's fingers in a built row."""
    sx = sy = area = 0
    for gate, name in zip(row.gates, row.owners):
        if name == owner:
            a = gate.w * row.fw
            sx += (gate.x1 + gate.x2) / 2 * a
            sy += (row.y0 + row.fw / 2) * a
            area += a
    return sx, sy, area
