import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from suwen.engine.device import Device
from suwen.tables import store
from suwen.tables.grid import BIAS_ONLY, EXTENSIVE, MODELS, PSP_SUMS
from suwen.tables.store import TableError

LINE = tuple(PSP_SUMS)  # quantities along one VGS line
DIODE_PASSES = 50
SURFACE_V = 0.8  # twice the Fermi potential, for the shape of the body effect between two VSB lines


@dataclass(frozen=True)
class Point:
    """A device at one bias, per um of width where the quantity scales with it."""

    device: str
    corner: str
    temperature: float
    length_um: float
    vds: float
    vsb: float
    vgs: float
    vth: float
    values: dict  # the stored quantities, per um where extensive

    def __getattr__(self, name):
        try:
            return self.__dict__["values"][name]
        except KeyError:
            raise AttributeError(name) from None

    @property
    def gm_id(self):
        return self.values["gm"] / self.values["id"]

    @property
    def id_w(self):
        """Drain current per um of width (A/um)."""
        return self.values["id"]

    @property
    def gm_gds(self):
        return self.values["gm"] / self.values["gds"]

    @property
    def ft(self):
        """Transit frequency gm / (2 pi cgg), with the overlaps in cgg (Hz)."""
        return self.values["gm"] / (2 * math.pi * self.values["cgg"])

    def width_um(self, current):
        return current / self.values["id"]

    def device_at(self, current):
        """The engine's Device for a transistor of this bias that carries the current."""
        width = self.width_um(current)
        scaled = {name: value * width for name, value in self.values.items() if name in EXTENSIVE}
        return Device(gm=scaled["gm"], gds=scaled["gds"], current=scaled["id"], gmb=scaled["gmb"],
                      cgg=scaled["cgg"], cgd=scaled["cgd"], cgs=scaled["cgs"], cdd=scaled["cdd"],
                      cdg=scaled["cdg"], csb=scaled["csb"], sid=scaled["sid"], sfl=scaled["sfl"])


def nearest(axis, value, name="value"):
    """The grid value closest to value; halfway between two, the greater."""
    axis = np.asarray(axis, float)
    if not axis.size:
        raise TableError(f"no {name} grid to choose from")
    distance = np.abs(axis - value)
    best = np.flatnonzero(distance <= distance.min() * (1 + 1e-9) + 1e-15)
    return float(axis[best].max())


def bracket(axis, value):
    """Index of the grid interval holding value and the weight of its upper end."""
    if len(axis) == 1:
        return 0, 0.0
    index = min(max(int(np.searchsorted(axis, value, side="right")) - 1, 0), len(axis) - 2)
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def _end_terms(axis, values, node):
    """The three-point end slope of PCHIP before its clipping, with the two secants."""
    last = len(axis) - 1
    inner = 1 if node == 0 else last - 1
    outer = 2 if node == 0 else last - 2
    h0, h1 = abs(axis[inner] - axis[node]), abs(axis[outer] - axis[inner])
    m0 = (values[inner] - values[node]) / (axis[inner] - axis[node])
    m1 = (values[outer] - values[inner]) / (axis[outer] - axis[inner])
    return ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1), m0, m1


def _slope(axis, values, node):
    """PCHIP's derivative at one node, as scipy's PchipInterpolator takes it."""
    if node in (0, len(axis) - 1):
        slope, m0, m1 = _end_terms(axis, values, node)
        slope = np.where(np.sign(slope) != np.sign(m0), 0.0, slope)
        return np.where((np.sign(m0) != np.sign(m1)) & (np.abs(slope) > 3 * np.abs(m0)), 3 * m0, slope)
    h0, h1 = axis[node] - axis[node - 1], axis[node + 1] - axis[node]
    m0 = (values[node] - values[node - 1]) / h0
    m1 = (values[node + 1] - values[node]) / h1
    flat = (np.sign(m0) != np.sign(m1)) | (m0 == 0) | (m1 == 0)
    w1, w2 = 2 * h1 + h0, h1 + 2 * h0
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = (w1 + w2) / (w1 / m0 + w2 / m1)
    return np.where(flat, 0.0, slope)


def _sign(value):
    return int(value > 0) - int(value < 0)


def _scalar_slope(axis, values, node):
    """_slope of a single curve in plain floats, which the root searches call many times."""
    if node in (0, len(axis) - 1):
        slope, m0, m1 = _end_terms(axis, values, node)
        if _sign(slope) != _sign(m0):
            slope = 0.0
        if _sign(m0) != _sign(m1) and abs(slope) > 3 * abs(m0):
            slope = 3 * m0
        return slope
    h0, h1 = axis[node] - axis[node - 1], axis[node + 1] - axis[node]
    m0 = (values[node] - values[node - 1]) / h0
    m1 = (values[node + 1] - values[node]) / h1
    if _sign(m0) != _sign(m1) or m0 == 0 or m1 == 0:
        return 0.0
    w1, w2 = 2 * h1 + h0, h1 + 2 * h0
    return (w1 + w2) / (w1 / m0 + w2 / m1)


def along(axis, values, value):
    """PCHIP of values (first axis along axis) at one value, the same curve as scipy's
    PchipInterpolator but built for the one interval that holds the value."""
    index = bracket(axis, value)[0]
    x0, x1 = axis[index], axis[index + 1]
    h = x1 - x0
    t = (value - x0) / h
    slope = _scalar_slope if np.ndim(values) == 1 else _slope
    d0, d1 = slope(axis, values, index), slope(axis, values, index + 1)
    return ((2 * t ** 3 - 3 * t ** 2 + 1) * values[index] + (t ** 3 - 2 * t ** 2 + t) * h * d0
            + (-2 * t ** 3 + 3 * t ** 2) * values[index + 1] + (t ** 3 - t ** 2) * h * d1)


def greatest_index(values):
    """Index of the greatest value; of equal greatest values, the last."""
    values = np.asarray(values)
    return int(len(values) - 1 - np.argmax(values[::-1]))


class DeviceTable:
    """One device at one corner and temperature."""

    def __init__(self, path, device, corner, temperature, grid, arrays):
        self.path, self.device, self.corner, self.temperature = Path(path), device, corner, temperature
        self.grid = grid
        t = grid.temperatures.index(temperature)
        self.lengths = np.asarray(grid.lengths_um)
        self.vgs = grid.vgs_values
        self.vds = grid.vds_values
        self.vsb = np.asarray(grid.vsb)
        self.line = np.stack([arrays[f"{device}_{name}"][t].astype(np.float64) for name in LINE], axis=-1)
        self.vth = arrays[f"{device}_vth"][t].astype(np.float64)

    def _inside(self, axis, values, value):
        low, high = float(np.min(values)), float(np.max(values))
        if not (low - 1e-12 <= value <= high + 1e-12):
            raise TableError(f"{self.path}: {self.device} {axis} {value:g} lies outside the grid, "
                             f"{low:g} to {high:g}")

    def at(self, vgs, length_um, vds, vsb):
        """Stored values at a grid point of length and any VGS, VDS and VSB inside the grid."""
        index = self._length_index(length_um)
        self._inside("vgs", self.vgs, vgs)
        self._inside("vds", self.vds, vds)
        self._inside("vsb", self.vsb, vsb)
        line, vth = self._line(index, vds, vsb)
        values = dict(zip(LINE, along(self.vgs, line, vgs)))
        return self._point(length_um, vds, vsb, vgs, vth, values)

    def at_current(self, id_w, length_um, vds, vsb=0.0, diode=False):
        """The bias that carries id_w (A/um) at a grid length. A diode holds VDS equal to VGS."""
        index = self._length_index(length_um)
        self._inside("vsb", self.vsb, vsb)
        if not diode:
            self._inside("vds", self.vds, vds)
            return self._at_current(index, id_w, vds, vsb)
        for _ in range(DIODE_PASSES):
            self._inside("vds", self.vds, vds)
            point = self._at_current(index, id_w, vds, vsb)
            if abs(point.vgs - vds) < 1e-6:
                return point
            vds = point.vgs
        raise TableError(f"{self.path}: {self.device} diode at {id_w:g} A/um, length {length_um:g} um "
                         f"did not settle in {DIODE_PASSES} passes")

    def _at_current(self, index, id_w, vds, vsb):
        line, vth = self._line(index, vds, vsb)
        current = line[:, LINE.index("id")]
        top = len(current) - 1
        if not (id_w > 0 and current[top] >= id_w):
            raise TableError(f"{self.path}: {self.device} drain current {id_w:g} A/um lies outside the grid, "
                             f"at most {current[top]:.3g} A/um at length {self.lengths[index]:g} um, "
                             f"vds {vds:g}, vsb {vsb:g}")
        # the rising branch, searched from the top, so that leakage near VGS = 0 is never chosen
        low = top
        while low > 0 and current[low - 1] >= id_w:
            low -= 1
        low = max(low - 1, 0)
        if current[low] > id_w or np.any(np.diff(current[low:]) <= 0):
            raise TableError(f"{self.path}: {self.device} drain current {id_w:g} A/um lies below the grid "
                             f"at length {self.lengths[index]:g} um, vds {vds:g}, vsb {vsb:g}")
        bias = brentq(lambda vgs: along(self.vgs, current, vgs) - id_w, self.vgs[low], self.vgs[low + 1],
                      xtol=1e-9)
        values = dict(zip(LINE, along(self.vgs, line, bias)))
        return self._point(self.lengths[index], vds, vsb, bias, vth, values)

    def lookup(self, gm_id, length_um, vds, vsb=0.0):
        """The bias of gm/ID on the strong-inversion side of the gm/ID peak, interpolated in
        VDS and VSB and, between two grid lengths, as a power law of length."""
        self._inside("length", self.lengths, length_um)
        self._inside("vds", self.vds, vds)
        self._inside("vsb", self.vsb, vsb)
        below = int(np.searchsorted(self.lengths, length_um * (1 - 1e-9)))
        on_grid = abs(self.lengths[below] - length_um) <= 1e-9 * length_um
        indices = [below] if on_grid else [below - 1, below]
        points = [self._at_gm_id(index, gm_id, vds, vsb) for index in indices]
        if on_grid:
            return points[0]

        low, high = points
        weight = (math.log(length_um) - math.log(low.length_um)) / (math.log(high.length_um) - math.log(low.length_um))

        def blend(a, b):
            if a > 0 and b > 0:
                return math.exp((1 - weight) * math.log(a) + weight * math.log(b))
            return (1 - weight) * a + weight * b

        values = {name: blend(low.values[name], high.values[name]) for name in low.values}
        # gm tracks id so that the blended point keeps the requested gm/ID exactly
        values["gm"] = gm_id * values["id"]
        return Point(self.device, self.corner, self.temperature, length_um, vds, vsb,
                     blend(low.vgs, high.vgs), blend(low.vth, high.vth), values)

    def _length_index(self, length_um):
        self._inside("length", self.lengths, length_um)
        matches = np.flatnonzero(np.abs(self.lengths - length_um) <= 1e-9 * length_um)
        if not matches.size:
            raise TableError(f"{self.path}: length {length_um:g} um is not a grid length; "
                             f"the nearest is {nearest(self.lengths, length_um, 'length'):g} um")
        return int(matches[0])

    def _line(self, index, vds, vsb):
        """Quantities along VGS at one VDS and VSB, linear in VDS. Between two VSB lines each line is first
        moved along VGS by its threshold's distance from the threshold at VSB, because the body effect
        shifts the curves, and a current interpolated at one VGS across a 0.4 V step of VSB reads up to
        17 % high in moderate inversion."""
        (i, wi), (j, wj) = bracket(self.vsb, vsb), bracket(self.vds, vds)

        def across(block, k):
            return (1 - wj) * block[k, j] + wj * block[k, j + 1]

        lower, upper = across(self.line[index], i), across(self.line[index], i + 1)
        if len(self.vsb) == 1:
            return lower, float(across(self.vth[index], i))
        low_vth, high_vth = float(across(self.vth[index], i)), float(across(self.vth[index], i + 1))
        if wi <= 0.0:
            return lower, low_vth
        if wi >= 1.0:
            return upper, high_vth
        # the threshold as the square root of the surface potential plus VSB
        roots = [math.sqrt(SURFACE_V + value) for value in (self.vsb[i], vsb, self.vsb[i + 1])]
        wi = (roots[1] - roots[0]) / (roots[2] - roots[0])
        vth = (1 - wi) * low_vth + wi * high_vth
        return ((1 - wi) * self._moved(lower, vth - low_vth) + wi * self._moved(upper, vth - high_vth)), vth

    def _moved(self, line, shift):
        """A line read at VGS - shift, linear between the grid's VGS points and in the logarithm of
        every quantity that is positive along the whole line. Past either end of the grid the end
        value holds."""
        step = self.vgs[1] - self.vgs[0]
        position = np.clip((self.vgs - shift - self.vgs[0]) / step, 0.0, len(self.vgs) - 1.0)
        below = np.minimum(position.astype(int), len(self.vgs) - 2)
        weight = (position - below)[:, None]
        positive = np.all(line > 0, axis=0)
        logged = np.where(positive, np.log(np.where(positive, line, 1.0)), line)
        found = (1 - weight) * logged[below] + weight * logged[below + 1]
        return np.where(positive, np.exp(found), found)

    def _at_gm_id(self, index, gm_id, vds, vsb):
        line, vth = self._line(index, vds, vsb)
        ratio = line[:, LINE.index("gm")] / line[:, LINE.index("id")]
        peak = greatest_index(ratio)
        branch = slice(peak, None)
        vgs, falling = self.vgs[branch], ratio[branch]
        if np.any(np.diff(falling) >= 0):
            raise TableError(f"{self.path}: {self.device} gm/ID does not fall steadily above its peak "
                             f"at length {self.lengths[index]:g} um, vds {vds:g}, vsb {vsb:g}")
        if not (falling[-1] <= gm_id <= falling[0]):
            raise TableError(f"{self.path}: {self.device} gm/ID {gm_id:g} lies outside the grid, "
                             f"{falling[-1]:.3g} to {falling[0]:.3g} /V at length {self.lengths[index]:g} um, "
                             f"vds {vds:g}, vsb {vsb:g}")
        bias = float(along(-falling, vgs, -gm_id))
        values = dict(zip(LINE, along(self.vgs, line, bias)))
        values["gm"] = gm_id * values["id"]
        return self._point(self.lengths[index], vds, vsb, bias, vth, values)

    def _point(self, length_um, vds, vsb, vgs, vth, values):
        return Point(self.device, self.corner, self.temperature, float(length_um), float(vds), float(vsb),
                     float(vgs), float(vth), {name: float(value) for name, value in values.items()})


class Tables:
    """The table set of a folder, read on first use of each corner."""

    def __init__(self, folder=store.FOLDER):
        self.folder = Path(folder)
        self._read = {}
        self._devices = {}

    def corner(self, corner):
        if corner not in self._read:
            path = store.path_of(corner, self.folder)
            meta, grid, arrays = store.read(path)
            if meta.get("corner") != corner:
                raise TableError(f"{path}: holds corner {meta.get('corner')!r}, not {corner!r}")
            self._read[corner] = (path, grid, arrays)
        return self._read[corner]

    def device(self, device, corner, temperature):
        if device not in MODELS:
            raise TableError(f"unknown device {device!r}; the tables hold {', '.join(MODELS)}")
        path, grid, arrays = self.corner(corner)
        if float(temperature) not in grid.temperatures:
            raise TableError(f"{path}: temperature {temperature:g} degC is not on the grid "
                             f"({', '.join(f'{value:g}' for value in grid.temperatures)})")
        key = (device, corner, float(temperature))
        if key not in self._devices:
            self._devices[key] = DeviceTable(path, device, corner, float(temperature), grid, arrays)
        return self._devices[key]

    def lookup(self, device, corner, temperature, gm_id, length_um, vds, vsb=0.0):
        return self.device(device, corner, temperature).lookup(gm_id, length_um, vds, vsb)

    def worst(self, quantity, device, gm_id, length_um, vds, vsb=0.0, corners=None, temperatures=None,
              pick=min):
        """The point whose quantity pick() chooses over corners and temperatures."""
        corners = corners or [path.stem for path in sorted(self.folder.glob("*.npz"))]
        found = []
        for corner in corners:
            _, grid, _ = self.corner(corner)
            for temperature in temperatures or grid.temperatures:
                point = self.lookup(device, corner, temperature, gm_id, length_um, vds, vsb)
                found.append((getattr(point, quantity), point))
        if not found:
            raise TableError(f"{self.folder}: no tables to choose a worst {quantity} from")
        value = pick(value for value, _ in found)
        return next(point for candidate, point in found if candidate == value)
