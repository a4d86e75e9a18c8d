import argparse
import re
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db

CENTROID_LIMIT_NM = 5
CAPACITANCE_LIMIT_PERCENT = 5
INPUTS = ("inn", "inp")
GROUND, SUPPLY = "vss", "vdd"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "MIM": (36, 0), "Vmim": (129, 0),
    "RES": (24, 0), "SalBlock": (28, 0), "PolyRes": (128, 0),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
         "TopMetal1", "TopVia2", "TopMetal2"]
LABEL_DATATYPE = 25
SCALES = {"t": 10**12, "g": 10**9, "meg": 10**6, "k": 10**3, "m": Fraction(1, 10**3), "mil": Fraction(254, 10**7),
          "u": Fraction(1, 10**6), "n": Fraction(1, 10**9), "p": Fraction(1, 10**12), "f": Fraction(1, 10**15),
          "a": Fraction(1, 10**18)}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)")
ELEMENTS = "crxmdql"  # element letters an extracted netlist may hold


class Unmeasurable(Exception):
    """A section that can't be measured, with the file that stops it."""

    def __init__(self, path, reason):
        super().__init__(f"{path}: {reason}")


# REPORT

class Report:
    def __init__(self, out=sys.stdout):
        self.out, self.fails, self.errors = out, [], []

    def figure(self, text):
        print(text, file=self.out)

    def fail(self, text):
        self.fails.append(text)

    def error(self, error):
        self.errors.append(str(error))

    def finish(self):
        for text in self.fails:
            print(f"FAIL: {text}", file=self.out)
        for text in self.errors:
            print(f"ERROR: {text}", file=self.out)
        items = f"{len(self.fails)} item{'s' * (len(self.fails) != 1)}"
        if self.errors:
            count = len(self.errors)
            print(f"layout check: FAIL ({items}, {count} section{'s' * (count != 1)} not measured)", file=self.out)
            return 2
        if self.fails:
            print(f"layout check: FAIL ({items})", file=self.out)
            return 1
        print("layout check: PASS", file=self.out)
        return 0


# GEOMETRY

def moments(polygon):
    """(2A, 6A x, 6A y) of a polygon with its holes, exact in database units."""

    def ring(points):
        twice = mx = my = 0
        for index, one in enumerate(points):
            two = points[(index + 1) % len(points)]
            cross = one.x * two.y - two.x * one.y
            twice += cross
            mx += (one.x + two.x) * cross
            my += (one.y + two.y) * cross
        return (twice, mx, my) if twice >= 0 else (-twice, -mx, -my)

    total = list(ring(list(polygon.each_point_hull())))
    for hole in range(polygon.holes()):
        for index, value in enumerate(ring(list(polygon.each_point_hole(hole)))):
            total[index] -= value
    return tuple(total)


def centroid(region):
    """(x, y, area) of a region in database units, the centroid as exact fractions."""
    twice = mx = my = 0
    for polygon in region.each_merged():
        a, x, y = moments(polygon)
        twice, mx, my = twice + a, mx + x, my + y
    if twice == 0:
        return None
    return Fraction(mx, 3 * twice), Fraction(my, 3 * twice), Fraction(twice, 2)


def holes_of(region):
    """Every hole of the merged region, each as a region."""
    found = []
    for polygon in region.each_merged():
        for hole in range(polygon.holes()):
            found.append(db.Region(db.Polygon(list(polygon.each_point_hole(hole)))))
    return found


def encloses(taps, target, exclude=None):
    """Whether a hole of taps holds all of target and nothing of exclude."""
    for hole in holes_of(taps):
        if (target - hole).is_empty() and (exclude is None or (exclude & hole).is_empty()):
            return True
    return False


def closing_growth(taps, target, exclude=None):
    """The least growth of taps, in database units, that closes a hole around target, or None.

    The grown taps are kept off the target's bounding box, so that a growth that closes a ring keeps it
    closed at every larger growth and a bisection finds the least one.
    """
    if taps.is_empty():
        return None
    keep_out = db.Region(target.bbox())

    def closed(growth):
        return encloses(taps.sized(growth) - keep_out, keep_out, exclude)

    span = taps.bbox() + target.bbox()
    low, high = 0, span.width() + span.height()
    if not closed(high):
        return None
    while high - low > 1:
        middle = (low + high) // 2
        if closed(middle):
            high = middle
        else:
            low = middle
    return high


# EXTRACTION

class Device:
    def __init__(self, kind, gate, source, drain, region):
        self.kind, self.gate, self.source, self.drain, self.region = kind, gate, source, drain, region
        box = region.bbox()
        self.center = box.center()

    @property
    def dummy(self):
        return self.gate == self.source == self.drain

    @property
    def diode(self):
        return self.gate in (self.source, self.drain)

    def diffusions(self):
        return {self.source, self.drain}


def read_layout(path, cell_name=None):
    """The layout and its cell, flattened, so that one circuit holds every device."""
    path = Path(path)
    if not path.is_file():
        raise Unmeasurable(path, "no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unmeasurable(path, f"the layout can't be read ({str(error).splitlines()[0]})") from error
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise Unmeasurable(path, f"{len(tops)} top cells where one was expected; give --cell")
        cell = tops[0]
    else:
        if not layout.has_cell(cell_name):
            raise Unmeasurable(path, f"no cell {cell_name}")
        cell = layout.cell(cell_name)
    cell.flatten(-1, True)
    return layout, cell


class Extraction:
    """Transistors, nets and taps of a flat cell, from KLayout's netlist extraction."""

    def __init__(self, layout, cell, path):
        self.layout, self.cell, self.path = layout, cell, Path(path)
        self.dbu = layout.dbu
        l2n = self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        drawn = {name: l2n.make_polygon_layer(layout.layer(*number), name) for name, number in LAYERS.items()}
        activ, poly, nwell, psd = drawn["Activ"], drawn["GatPoly"], drawn["NWell"], drawn["pSD"]

        # DERIVED LAYERS
        # Poly under the resistor's marker or salicide block is a resistor body, which must not join its heads.
        resistor = drawn["PolyRes"] + drawn["RES"] + drawn["SalBlock"]
        self.poly = poly - resistor
        self.gate = self.poly & activ
        self.pgate = self.gate & nwell
        self.ngate = self.gate - nwell
        diffusion = activ - poly
        self.psd = (diffusion & nwell) & psd
        self.nsd = (diffusion - nwell) - psd
        self.ntap = (diffusion & nwell) - psd
        self.ptap = (diffusion & psd) - nwell
        self.substrate = db.Region(cell.bbox()) - nwell
        mim_via = (drawn["TopVia1"] + drawn["Vmim"]) & drawn["MIM"]
        topvia = drawn["TopVia1"] - mim_via
        self.activ, self.nwell = activ, nwell
        for name in ("poly", "gate", "pgate", "ngate", "psd", "nsd", "ntap", "ptap", "substrate"):
            l2n.register(getattr(self, name), name)
        l2n.register(topvia, "topvia")
        l2n.register(mim_via, "mim_via")

        # DEVICES
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                            {"SD": self.psd, "G": self.pgate, "P": self.poly, "tG": self.poly, "W": nwell})
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"),
                            {"SD": self.nsd, "G": self.ngate, "P": self.poly, "tG": self.poly, "W": self.substrate})

        # CONNECTIVITY
        # Taps are not joined to their well or to the substrate, so that a ring's net is the one that its own
        # metal reaches and not the net of every tap in the substrate.
        stack = [drawn[name] if name != "TopVia1" else topvia for name in STACK]
        conductors = [self.psd, self.nsd, self.ntap, self.ptap, self.poly, drawn["Cont"], nwell, self.substrate,
                      drawn["MIM"], mim_via] + stack
        for region in conductors:
            l2n.connect(region)
        for region in (self.psd, self.nsd, self.ntap, self.ptap, self.poly):
            l2n.connect(region, drawn["Cont"])
        l2n.connect(drawn["Cont"], stack[0])
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(lower, upper)
        l2n.connect(drawn["MIM"], mim_via)
        l2n.connect(mim_via, drawn["TopMetal1"])
        for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
            number, _ = LAYERS[name]
            text = l2n.make_text_layer(layout.layer(number, LABEL_DATATYPE), f"{name}.label")
            l2n.connect(drawn[name], text)
        l2n.extract_netlist()

        circuit = l2n.netlist().circuit_by_name(cell.name)
        if circuit is None:
            raise Unmeasurable(path, f"the extraction holds no circuit {cell.name}")
        self.circuit = circuit
        self.tap_nets = {}
        self.devices = []
        for device in circuit.each_device():
            kind = device.device_class().name
            nets = {}
            for terminal in device.device_class().terminal_definitions():
                net = device.net_for_terminal(terminal.id())
                nets[terminal.name] = net.expanded_name() if net is not None else None
            gate = db.Region()
            terminal = device.terminal_ref(device.device_class().terminal_id("G"))
            for region in l2n.shapes_of_terminal(terminal).values():
                gate += region
            self.devices.append(Device(kind, nets["G"], nets["S"], nets["D"], gate))

    def taps(self, kind):
        """{net: region} of the ptap or ntap shapes."""
        if kind not in self.tap_nets:
            layer = self.ptap if kind == "ptap" else self.ntap
            found = {}
            for net in self.circuit.each_net():
                shapes = self.l2n.shapes_of_net(net, layer, True)
                if not shapes.is_empty():
                    name = net.expanded_name()
                    found[name] = found.get(name, db.Region()) + shapes
            self.tap_nets[kind] = found
        return self.tap_nets[kind]

    def um(self, value):
        return float(value) * self.dbu

    def nm(self, value):
        return float(value) * self.dbu * 1000


# PAIR AND MIRROR

def gates_on(devices, net):
    return [device for device in devices if device.gate == net and not device.dummy]


def union(devices):
    region = db.Region()
    for device in devices:
        region += device.region
    return region.merged()


def find_pair(extraction):
    """({input: [device]}, source net, [drain net]) of the input pair."""
    pair = {}
    for net in INPUTS:
        found = gates_on(extraction.devices, net)
        if not found:
            raise Unmeasurable(extraction.path, f"no transistor gate on {net}")
        pair[net] = found
    devices = pair[INPUTS[0]] + pair[INPUTS[1]]
    shared = set.intersection(*(device.diffusions() for device in devices))
    if len(shared) != 1:
        raise Unmeasurable(extraction.path, "the input pair has no single shared source net "
                                            f"(shared: {', '.join(sorted(map(str, shared))) or 'none'})")
    tail = shared.pop()
    drains = {net for device in devices for net in device.diffusions()} - {tail}
    return pair, tail, sorted(drains)


def find_mirror(extraction, drains):
    """The NMOS gates on a pair drain that a diode-connected NMOS of the same gate net ties to."""
    gates = {net for net in drains
             if any(device.kind == "NMOS" and device.diode and device.gate == net and not device.dummy
                    for device in extraction.devices)}
    if not gates:
        raise Unmeasurable(extraction.path, "no diode-connected NMOS on a drain of the input pair")
    return [device for device in extraction.devices
            if device.kind == "NMOS" and device.gate in gates and not device.dummy]


def check_centroids(extraction, pair, report):
    found = {}
    for net in INPUTS:
        measured = centroid(union(pair[net]))
        if measured is None:
            raise Unmeasurable(extraction.path, f"the gates on {net} have no area")
        x, y, area = measured
        found[net] = (x, y)
        report.figure(f"pair centroid {net}: ({extraction.um(x):.4f}, {extraction.um(y):.4f}) um, "
                      f"{len(pair[net])} gates, {float(area) * extraction.dbu ** 2:.3f} um2")
    (ax, ay), (bx, by) = found[INPUTS[0]], found[INPUTS[1]]
    dx, dy = extraction.nm(abs(ax - bx)), extraction.nm(abs(ay - by))
    report.figure(f"pair centroid offset: {dx:.3f} nm in x, {dy:.3f} nm in y (limit {CENTROID_LIMIT_NM} nm)")
    limit = Fraction(CENTROID_LIMIT_NM) / (Fraction(extraction.dbu).limit_denominator(10**9) * 1000)
    for axis, offset in (("x", abs(ax - bx)), ("y", abs(ay - by))):
        if offset > limit:
            report.fail(f"the gate centroids of {INPUTS[0]} and {INPUTS[1]} lie {extraction.nm(offset):.3f} nm "
                        f"apart in {axis}, more than {CENTROID_LIMIT_NM} nm")


# ROWS

def check_rows(extraction, groups, report):
    """End dummies of every Activ row that holds a gate of a group ({name: [device]})."""
    targets = {name: union(devices) for name, devices in groups.items()}
    rows = sorted(extraction.activ.each_merged(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    for polygon in rows:
        row = db.Region(polygon)
        names = [name for name, region in targets.items() if not region.interacting(row).is_empty()]
        if not names:
            continue
        members = [device for device in extraction.devices if polygon.inside(device.center)]
        xs = [device.center.x for device in members]
        ys = [device.center.y for device in members]
        across = max(xs) - min(xs) >= max(ys) - min(ys)
        members.sort(key=(lambda device: device.center.x) if across else (lambda device: device.center.y))
        ends = ("left", "right") if across else ("bottom", "top")
        counts = []
        for ordered in (members, members[::-1]):
            count = 0
            while count < len(ordered) and ordered[count].dummy:
                count += 1
            counts.append(count)
        box = polygon.bbox()
        where = f"({extraction.um(box.left):.3f}, {extraction.um(box.bottom):.3f}) um"
        group = " and ".join(names)
        report.figure(f"row of the {group} at {where}: {len(members)} gates, end dummies "
                      f"{counts[0]} {ends[0]}, {counts[1]} {ends[1]}")
        for end, count in zip(ends, counts):
            if count == 0:
                report.fail(f"the row of the {group} at {where} has no dummy at its {end} end")


# RINGS

def check_ring(extraction, report, kind, net, target, what, exclude=None):
    """A closed ring of kind on net around target; exclude must lie outside its hole."""
    taps = extraction.taps(kind)
    closed = sorted(name for name, shapes in taps.items() if encloses(shapes, target, exclude))
    if net in closed:
        report.figure(f"ring {kind} around {what}: closed on {net}, gap 0 nm")
        return
    if closed:
        others = ", ".join(closed)
        report.figure(f"ring {kind} around {what}: closed on {others}, none on {net}")
        report.fail(f"no closed {kind} ring on {net} around {what}, the closed {kind} ring around it is on {others}")
        return
    growth = closing_growth(taps.get(net, db.Region()), target, exclude)
    if growth is None:
        report.figure(f"ring {kind} around {what}: no {kind} on {net}, gap not measured")
    else:
        report.figure(f"ring {kind} around {what}: open on {net}, gap {extraction.nm(2 * growth):.0f} nm "
                      f"(its taps close round it when grown {extraction.nm(growth):.0f} nm)")
    report.fail(f"no closed {kind} ring on {net} around {what}")


# LAYOUT

def check_layout(path, cell_name, report):
    """Measure the layout's sections and return the name of the cell checked."""
    layout, cell = read_layout(path, cell_name)
    try:
        measure_layout(layout, cell, path, report)
    except Unmeasurable as error:
        report.error(error)
    return cell.name


def measure_layout(layout, cell, path, report):
    try:
        extraction = Extraction(layout, cell, path)
    except RuntimeError as error:
        raise Unmeasurable(path, f"the extraction failed ({str(error).splitlines()[0]})") from error
    count = {kind: sum(device.kind == kind for device in extraction.devices) for kind in ("PMOS", "NMOS")}
    report.figure(f"layout {path}, cell {cell.name}: {count['PMOS']} PMOS and {count['NMOS']} NMOS gates")

    # PAIR
    pair, tail, drains = find_pair(extraction)
    report.figure(f"pair: {len(pair[INPUTS[0]])} gates on {INPUTS[0]}, {len(pair[INPUTS[1]])} on {INPUTS[1]}, "
                  f"source {tail}, drains {' and '.join(drains)}")
    pair_devices = pair[INPUTS[0]] + pair[INPUTS[1]]
    pair_gates = union(pair_devices)
    check_centroids(extraction, pair, report)

    # MIRROR
    mirror = []
    try:
        mirror = find_mirror(extraction, drains)
        diodes = sum(device.diode for device in mirror)
        report.figure(f"mirror: {len(mirror)} gates on {', '.join(sorted({device.gate for device in mirror}))}, "
                      f"{diodes} of them diode-connected")
    except Unmeasurable as error:
        report.error(error)

    # ROWS AND RINGS
    check_rows(extraction, {"pair": pair_devices, "mirror": mirror}, report)
    check_ring(extraction, report, "ptap", GROUND, pair_gates, "the pair")
    well = extraction.nwell.merged().interacting(pair_gates)
    if well.is_empty():
        report.error(Unmeasurable(path, "the input pair lies in no n-well"))
    else:
        check_ring(extraction, report, "ntap", SUPPLY, well, "the pair's n-well")
    if mirror:
        check_ring(extraction, report, "ptap", GROUND, union(mirror), "the mirror", exclude=pair_gates)


# WIRING CAPACITANCE

def number(text):
    """A SPICE number, with its scale and any unit letters after it, as an exact fraction."""
    match = NUMBER.fullmatch(text.lower())
    if match is None:
        raise ValueError(text)
    mantissa, scale, _ = match.groups()
    return Fraction(mantissa) * SCALES.get(scale, 1)


def on_net(node, net):
    node = node.lower()
    return node == net or node.startswith(net + "__")


def read_statements(path):
    path = Path(path)
    if not path.is_file():
        raise Unmeasurable(path, "no such netlist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Unmeasurable(path, f"the netlist can't be read ({error})") from error
    statements = []
    for number_, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not statements:
                raise Unmeasurable(path, f"line {number_} continues no statement")
            statements[-1] = (statements[-1][0], statements[-1][1] + " " + stripped[1:])
        elif stripped and not stripped.startswith("*"):
            statements.append((number_, stripped))
    return statements


def wiring_capacitance(path, cell=None):
    """({input: farads}, {input: count}) of the capacitors in the cell's subcircuit that touch a node of each
    input. Without a cell, the netlist must hold a single subcircuit."""
    statements = read_statements(path)
    if cell is None:
        names = [words[1] for _, words in ((line, statement.split()) for line, statement in statements)
                 if words[0].lower() == ".subckt" and len(words) > 1]
        if len(names) != 1:
            raise Unmeasurable(path, f"{len(names)} subcircuits and no cell to choose one; give --cell")
        cell = names[0]
    inside, seen, nodes = False, False, set()
    totals = {net: Fraction(0) for net in INPUTS}
    counts = {net: 0 for net in INPUTS}
    for line_number, statement in statements:
        words = statement.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise Unmeasurable(path, f"line {line_number}: a .subckt without a name")
            inside = words[1].lower() == cell.lower()
            seen = seen or inside
            if inside:
                nodes.update(word.lower() for word in words[2:] if "=" not in word)
            continue
        if head.startswith(".ends"):
            inside = False
            continue
        if head.startswith("."):
            continue
        if head[0] not in ELEMENTS:
            raise Unmeasurable(path, f"line {line_number}: can't parse {statement[:60]!r}")
        if not inside:
            continue
        if head[0] == "c":
            if len(words) < 4:
                raise Unmeasurable(path, f"line {line_number}: a capacitor without two nodes and a value")
            try:
                value = number(words[3])
            except (ValueError, ZeroDivisionError):
                raise Unmeasurable(path, f"line {line_number}: can't read the capacitance {words[3]!r}") from None
            ends = words[1:3]
            nodes.update(node.lower() for node in ends)
            for net in INPUTS:
                if any(on_net(node, net) for node in ends):
                    totals[net] += value
                    counts[net] += 1
        else:
            if len(words) < 3:
                raise Unmeasurable(path, f"line {line_number}: can't parse {statement[:60]!r}")
            terminals = [word for word in words[1:] if "=" not in word]
            nodes.update(node.lower() for node in terminals[:-1])
            model = terminals[-1].lower() if head[0] in "xmdq" else ""
            if model.startswith("cap_") and any(on_net(node, net) for node in terminals[:-1] for net in INPUTS):
                raise Unmeasurable(path, f"line {line_number}: a {model} on an input, which this check can't size")
    if not seen:
        raise Unmeasurable(path, f"no subcircuit {cell}")
    for net in INPUTS:
        if not any(on_net(node, net) for node in nodes):
            raise Unmeasurable(path, f"no node of {net} in {cell}")
        if counts[net] == 0:
            raise Unmeasurable(path, f"no capacitor touches {net}")
    return totals, counts


def check_capacitance(path, cell, report):
    totals, counts = wiring_capacitance(path, cell)
    for net in INPUTS:
        report.figure(f"wiring capacitance {net}: {float(totals[net]) * 1e15:.3f} fF, {counts[net]} capacitors")
    low, high = sorted(totals.values())
    if low <= 0:
        raise Unmeasurable(path, "an input's wiring capacitance is not positive")
    percent = (high - low) / low * 100
    report.figure(f"wiring capacitance difference: {float(percent):.2f} % of the smaller "
                  f"(limit {CAPACITANCE_LIMIT_PERCENT} %)")
    if percent > CAPACITANCE_LIMIT_PERCENT:
        report.fail(f"the wiring capacitances of inp and inn differ by {float(percent):.2f} %, "
                    f"more than {CAPACITANCE_LIMIT_PERCENT} %")


# COMMAND LINE

def main(argv=None, out=sys.stdout):
    parser = argparse.ArgumentParser(description="check the matching features of the Miller OTA's layout")
    parser.add_argument("--gds", required=True, help="layout")
    parser.add_argument("--extracted", required=True, help="netlist with parasitics from signoff extract")
    parser.add_argument("--cell", help="cell to check; the layout's top cell by default")
    args = parser.parse_args(argv)
    report = Report(out)
    cell = args.cell
    try:
        cell = check_layout(args.gds, args.cell, report)
    except Unmeasurable as error:
        report.error(error)
    try:
        check_capacitance(args.extracted, cell, report)
    except Unmeasurable as error:
        report.error(error)
    return report.finish()


if __name__ == "__main__":
    sys.exit(main())
