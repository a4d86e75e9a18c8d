import io
import subprocess
import sys

import klayout.db as db
import pytest

from suwen.checks.layout import main

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0),
          "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.label": (30, 25),
          "SalBlock": (28, 0), "PolyRes": (128, 0)}
TRUNKS = ["vss", "vdd", "tail", "n1", "x", "inn", "inp", "out"]
LABELLED = ["vss", "vdd", "inn", "inp", "out"]
LENGTH, WIDTH, DIFFUSION = 1000, 2000, 800   # gate length, finger width and diffusion width in nm
RING = 600                                   # tap ring width
MIRROR_Y = -17500


# TOY LAYOUT

class Toy:
    """Two PMOS rows of the pair (dummy, A A B B, dummy and its complement) in an n-well with an ntap ring on
    tail, a ptap ring on vss round the well and an ntap ring on vdd in an n-well frame round that. Below them
    lies the NMOS mirror row (dummy, diode, diode, output, output, dummy) in a ptap ring on vss. Every terminal
    reaches a Metal2 bus beside its row, and every bus a Metal3 trunk left of the rings that carries the label.
    """

    def __init__(self, shift=0, rotate=False, swap=False, gap=None, gap_in="mirror", left_gap=None,
                 mirror_net="vss", mirror_ring=True, outer_ring=False, drop_dummy=None, split_dummy=False,
                 resistor=False, labels=LABELLED):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("toy")
        self.trunk_x = {net: -6000 - index * 1000 for index, net in enumerate(TRUNKS)}
        self.gap, self.gap_in, self.left_gap = gap, gap_in, left_gap

        # PAIR
        row_one = ["tail", "inn", "inn", "inp", "inp", "tail"]
        if drop_dummy:
            row_one[0 if drop_dummy == "left" else -1] = None
        self.row(0, 4000, row_one, ["tail", "tail", "n1", "tail", "x", "tail", "tail"], up=True, shift=shift,
                 split=split_dummy)
        self.row(0, 0, ["tail", "inp", "inp", "inn", "inn", "tail"],
                 ["tail", "tail", "x", "tail", "n1", "tail", "tail"], up=False, shift=shift)
        self.box("pSD", -200, -200, 13000, 6200)
        self.ring("ntap", db.Box(-1000, -6200, 14600, 12200), "tail", "pair_well")
        self.box("NWell", -1900, -7100, 15500, 13100)
        self.ring("ptap", db.Box(-2500, -7700, 16100, 13700), "vss", "pair")
        self.ring("ntap", db.Box(-4000, -9200, 17600, 15200), "vdd", "vdd", frame=True)

        # MIRROR
        self.row(0, MIRROR_Y, ["vss", "n1", "n1", "n1", "n1", "vss"], ["vss", "vss", "n1", "vss", "x", "vss", "vss"],
                 up=True)
        if mirror_ring:
            self.ring("ptap", db.Box(-1000, MIRROR_Y - 1000, 14600, MIRROR_Y + 6200), mirror_net, "mirror")
        if outer_ring:
            self.ring("ptap", db.Box(-5500, MIRROR_Y - 1800, 19200, 16700), "vss", "outer")

        # RESISTOR
        # A poly resistor from out to vss whose body is GatPoly under PolyRes and SalBlock.
        if resistor:
            self.box("GatPoly", 21000, 0, 22000, 3500)
            self.box("PolyRes", 21000, 1000, 22000, 2500)
            self.box("SalBlock", 20800, 1000, 22200, 2500)
            for net, y in (("out", 500), ("vss", 3000)):
                self.contact(21500, y)
                self.box("Via1", 21405, y - 95, 21595, y + 95)
                self.bus(net, 21500, y)

        # TRUNKS AND LABELS
        for net, x in self.trunk_x.items():
            self.box("Metal3", x - 200, -20000, x + 200, 17000)
        names = {"inn": "inp", "inp": "inn"} if swap else {}
        for net in labels:
            x = self.trunk_x[net]
            self.cell.shapes(self.layer("Metal3.label")).insert(db.Text(names.get(net, net), db.Trans(x, 16500)))
        if rotate:
            self.cell.transform(db.Trans(db.Trans.R90))

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layer(name)).insert(db.Box(x1, y1, x2, y2))

    def region(self, name, region):
        self.cell.shapes(self.layer(name)).insert(region)

    def contact(self, x, y):
        self.box("Cont", x - 80, y - 80, x + 80, y + 80)
        self.box("Metal1", x - 150, y - 150, x + 150, y + 150)

    def bus(self, net, x, y):
        """Metal2 from the trunk of net to x at height y, with Via2 on the trunk."""
        trunk = self.trunk_x[net]
        self.box("Metal2", trunk - 200, y - 200, x + 200, y + 200)
        self.box("Via2", trunk - 95, y - 95, trunk + 95, y + 95)

    def row(self, x0, y0, gates, diffusions, up, shift=0, split=False):
        """Fingers with gate nets gates (None leaves a finger out) and the diffusions between them. A split row
        has its last finger in an Activ of its own, 300 nm past the row's end."""
        pitch = LENGTH + DIFFUSION
        count = len(gates)
        lefts = [x0 + index * pitch for index in range(count + 1)]
        if split:
            island = lefts[-2] + DIFFUSION + 300
            lefts[-1:] = [island, island + pitch]
            diffusions = diffusions[:-1] + diffusions[-2:]
            self.box("Activ", x0, y0, lefts[-3] + DIFFUSION, y0 + WIDTH)
            self.box("Activ", island, y0, lefts[-1] + DIFFUSION, y0 + WIDTH)
        else:
            self.box("Activ", x0, y0, lefts[-1] + DIFFUSION, y0 + WIDTH)
        finger = [left + DIFFUSION for left in lefts[:count]]
        if split:
            finger[-1] = lefts[-2] + DIFFUSION
        nets = list(dict.fromkeys([net for net in gates if net] + diffusions))
        edge, way = (y0 + WIDTH, 1) if up else (y0, -1)
        level = {net: edge + way * (1500 + index * 1000) for index, net in enumerate(nets)}
        for net in nets:
            self.bus(net, lefts[-1] + DIFFUSION, level[net])
        terminals = [(net, left + DIFFUSION // 2, y0 + WIDTH // 2) for net, left in zip(diffusions, lefts)]
        for net, x1 in zip(gates, finger):
            if net is None:
                continue
            x1 += shift if net == "inn" else 0
            head = edge + way * 800
            self.box("GatPoly", x1, min(y0 - 300, head), x1 + LENGTH, max(y0 + WIDTH + 300, head))
            terminals.append((net, x1 + LENGTH // 2, edge + way * 500))
        for net, x, y in terminals:
            self.contact(x, y)
            self.box("Metal1", x - 150, min(y, level[net]) - 200, x + 150, max(y, level[net]) + 200)
            self.box("Via1", x - 95, level[net] - 95, x + 95, level[net] + 95)

    def ring(self, kind, inner, net, name, frame=False):
        outer = inner.enlarged(RING, RING)
        shape = db.Region(outer) - db.Region(inner)
        if self.gap is not None and self.gap_in == name:
            middle = inner.center().y
            shape -= db.Region(db.Box(inner.right, middle - self.gap // 2, outer.right, middle + self.gap // 2))
        if self.left_gap is not None and self.gap_in == name:
            middle = inner.center().y
            shape -= db.Region(db.Box(outer.left, middle - self.left_gap // 2, inner.left,
                                      middle + self.left_gap // 2))
        self.region("Activ", shape)
        self.region("Metal1", shape)
        if kind == "ptap":
            self.region("pSD", shape.sized(100))
        elif frame:
            self.region("NWell", shape.sized(300))
        # Both corners are joined to the net, so that a ring cut in two stays on it.
        corners = [(outer.left + RING // 2, outer.bottom + RING // 2), (outer.right - RING // 2, outer.top - RING // 2)]
        for x, y in corners:
            self.contact(x, y)
            self.box("Via1", x - 95, y - 95, x + 95, y + 95)
            self.bus(net, x, y)

    def write(self, path):
        self.layout.write(str(path))
        return path


def netlist(path, inp_ff, inn_ff, cell="toy", extra=""):
    """An extracted netlist whose inputs carry inp_ff and inn_ff, with 2 fF between them."""
    path.write_text(f"""* {cell}, extracted
.subckt {cell} vdd vss inp inn out ibias
X0 x inp__a1 tail tail sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
R0 inp inp__a1 12.5
R1 inn inn__b1 12.5
C0 inp__a1 inn__b1 2f
C1 inp vss {inp_ff - 2:g}f
C2 inn__b1 vss
+ {inn_ff - 2:g}f
Cw3 out vss 1.5e-15
{extra}.ends {cell}
""")
    return path


def run(tmp_path, toy=None, inp_ff=100, inn_ff=100, gds=None, spice=None):
    gds = gds or (toy or Toy()).write(tmp_path / "toy.gds")
    spice = spice or netlist(tmp_path / "toy.spice", inp_ff, inn_ff)
    out = io.StringIO()
    code = main(["--gds", str(gds), "--extracted", str(spice)], out=out)
    return code, out.getvalue()


def fails(text):
    return [line for line in text.splitlines() if line.startswith("FAIL:")]


# MATCHED TOY
def test_matched_toy_passes(tmp_path):
    code, text = run(tmp_path)
    assert code == 0, text
    assert text.splitlines()[-1] == "layout check: PASS"
    assert "pair centroid offset: 0.000 nm in x, 0.000 nm in y" in text
    assert text.count("end dummies 1 left, 1 right") == 3
    for line in ("ring ptap around the pair: closed on vss, gap 0 nm",
                 "ring ntap around the pair's n-well: closed on vdd, gap 0 nm",
                 "ring ptap around the mirror: closed on vss, gap 0 nm",
                 "wiring capacitance inp: 100.000 fF, 2 capacitors",
                 "wiring capacitance difference: 0.00 % of the smaller"):
        assert line in text
    assert "no closed ptap ring on vss around the mirror" not in text


def test_resistor_body_joins_no_nets(tmp_path):
    code, text = run(tmp_path, Toy(resistor=True))
    assert code == 0, text


def test_command_line(tmp_path):
    gds = Toy(shift=10).write(tmp_path / "toy.gds")
    spice = netlist(tmp_path / "toy.spice", 100, 100)
    done = subprocess.run([sys.executable, "-m", "suwen.checks.layout", "--gds", str(gds), "--extracted", str(spice)],
                          capture_output=True, text=True)
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1] == "layout check: FAIL (1 item)"


# CENTROIDS
@pytest.mark.parametrize("shift, rotate, passes", [(5, False, True), (6, False, False), (10, False, False),
                                                   (-5, False, True), (-10, False, False),
                                                   (5, True, True), (6, True, False), (10, True, False),
                                                   (-6, True, False)])
def test_centroid_limit(tmp_path, shift, rotate, passes):
    code, text = run(tmp_path, Toy(shift=shift, rotate=rotate))
    offsets = (f"{abs(shift)}.000 nm in y" if rotate else f"{abs(shift)}.000 nm in x")
    assert offsets in text
    assert code == (0 if passes else 1), text
    if not passes:
        assert fails(text) == [f"FAIL: the gate centroids of inn and inp lie {abs(shift)}.000 nm apart in "
                               f"{'y' if rotate else 'x'}, more than 5 nm"]


@pytest.mark.parametrize("shift", [0, 10])
def test_inputs_exchanged(tmp_path, shift):
    code, text = run(tmp_path, Toy(shift=shift))
    swapped_code, swapped = run(tmp_path, Toy(shift=shift, swap=True))
    assert swapped_code == code
    assert fails(swapped) == fails(text)


# END DUMMIES
@pytest.mark.parametrize("end", ["left", "right"])
def test_row_without_end_dummy(tmp_path, end):
    code, text = run(tmp_path, Toy(drop_dummy=end))
    assert code == 1
    assert ("end dummies 0 left, 1 right" if end == "left" else "end dummies 1 left, 0 right") in text
    assert len(fails(text)) == 1 and fails(text)[0].endswith(f"has no dummy at its {end} end")


def test_dummy_in_an_activ_of_its_own(tmp_path):
    code, text = run(tmp_path, Toy(split_dummy=True))
    assert code == 1
    assert "row of the pair at (0.000, 4.000) um: 5 gates, end dummies 1 left, 0 right" in text
    assert len(fails(text)) == 1 and fails(text)[0].endswith("has no dummy at its right end")


# RINGS
@pytest.mark.parametrize("ring, says", [
    ("mirror", "FAIL: no closed ptap ring on vss around the mirror"),
    ("pair", "FAIL: no closed ptap ring on vss around the pair"),
    ("vdd", "FAIL: no closed ntap ring on vdd around the pair's n-well"),
])
def test_ring_with_gap(tmp_path, ring, says):
    code, text = run(tmp_path, Toy(gap=400, gap_in=ring))
    assert code == 1
    assert fails(text) == [says]
    assert "gap 400 nm" in text


@pytest.mark.parametrize("right, left", [(400, 800), (800, 400)])
def test_ring_with_two_gaps(tmp_path, right, left):
    code, text = run(tmp_path, Toy(gap=right, left_gap=left))
    assert code == 1
    assert "ring ptap around the mirror: open on vss, gap 800 nm" in text
    assert fails(text) == ["FAIL: no closed ptap ring on vss around the mirror"]


def test_mirror_ring_on_wrong_net(tmp_path):
    code, text = run(tmp_path, Toy(mirror_net="out"))
    assert code == 1
    assert "ring ptap around the mirror: closed on out, none on vss" in text
    assert fails(text) == ["FAIL: no closed ptap ring on vss around the mirror, the closed ptap ring around it "
                           "is on out"]


def test_ring_round_pair_and_mirror_is_not_the_mirror_ring(tmp_path):
    code, text = run(tmp_path, Toy(mirror_ring=False, outer_ring=True))
    assert code == 1
    assert "ring ptap around the pair: closed on vss, gap 0 nm" in text
    assert "ring ptap around the mirror: open on vss, gap " in text
    assert fails(text) == ["FAIL: no closed ptap ring on vss around the mirror"]


# WIRING CAPACITANCE
@pytest.mark.parametrize("inp_ff, inn_ff, passes", [(100, 104, True), (104, 100, True), (100, 105, True),
                                                    (105, 100, True),
                                                    (100, 106, False), (106, 100, False),
                                                    (100, 105.01, False), (105.01, 100, False)])
def test_capacitance_limit(tmp_path, inp_ff, inn_ff, passes):
    code, text = run(tmp_path, inp_ff=inp_ff, inn_ff=inn_ff)
    assert code == (0 if passes else 1), text
    percent = abs(inp_ff - inn_ff) / min(inp_ff, inn_ff) * 100
    assert f"wiring capacitance difference: {percent:.2f} %" in text
    assert len(fails(text)) == (0 if passes else 1)


# BAD INPUT
def test_missing_layout(tmp_path):
    code, text = run(tmp_path, gds=tmp_path / "absent.gds")
    assert code == 2
    assert f"ERROR: {tmp_path / 'absent.gds'}: no such layout" in text
    assert "wiring capacitance difference" in text
    assert text.splitlines()[-1] == "layout check: FAIL (0 items, 1 section not measured)"


def test_garbled_layout(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    code, text = run(tmp_path, gds=garbled)
    assert code == 2
    assert f"ERROR: {garbled}: the layout can't be read" in text


def test_missing_netlist(tmp_path):
    code, text = run(tmp_path, spice=tmp_path / "absent.spice")
    assert code == 2
    assert f"ERROR: {tmp_path / 'absent.spice'}: no such netlist" in text


@pytest.mark.parametrize("extra, says", [
    ("Zbad inp vss 1f\n", "line 11: can't parse"),
    ("C9 inp vss one\n", "line 11: can't read the capacitance 'one'"),
    ("C9 inp vss\n", "line 11: a capacitor without two nodes and a value"),
    ("X9 inp out cap_cmim w=5u l=5u\n", "line 11: a cap_cmim on an input"),
])
def test_garbled_netlist(tmp_path, extra, says):
    spice = netlist(tmp_path / "toy.spice", 100, 100, extra=extra)
    code, text = run(tmp_path, spice=spice)
    assert code == 2
    assert f"ERROR: {spice}: {says}" in text


def test_netlist_of_another_cell(tmp_path):
    spice = netlist(tmp_path / "toy.spice", 100, 100, cell="opamp")
    code, text = run(tmp_path, spice=spice)
    assert code == 2
    assert f"ERROR: {spice}: no subcircuit toy" in text


def test_empty_netlist(tmp_path):
    spice = tmp_path / "empty.spice"
    spice.write_text("")
    code, text = run(tmp_path, spice=spice)
    assert code == 2
    assert f"ERROR: {spice}: no subcircuit toy" in text


def test_no_gate_on_an_input(tmp_path):
    code, text = run(tmp_path, Toy(labels=["vss", "vdd", "inn", "out"]))
    assert code == 2
    assert "no transistor gate on inp" in text
