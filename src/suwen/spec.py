import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pint

ROOT = Path(__file__).resolve().parents[2]
DEFAULT = ROOT / "specs" / "miller_ota.toml"
LIMITS = ROOT / "signoff" / "miller_ota.limits.toml"
BLOCK = "miller_ota"
KIT_CORNERS = ("tt", "ss", "ff", "sf", "fs")
SUPPLY_LIMIT_V = 1.32  # highest supply of the 1.2 V devices
TEMPERATURE_SPAN_C = (-40.0, 125.0)  # the span the device tables cover
STATISTICS = ("3sigma",)
MIN_SAMPLES = 2
RELATIVE = 1e-9  # agreement of a bound with the limits file

ureg = pint.UnitRegistry()
ureg.define("rtHz = hertz ** 0.5")
ureg.define("um2 = micrometer ** 2")


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Target:
    name: str
    figure: str
    bound: str
    limit: object
    unit: str
    stretch: bool
    corners: tuple
    temperatures: tuple
    frequency: object = None
    band: tuple | None = None
    statistic: str | None = None
    samples: int | None = None


@dataclass(frozen=True)
class _Entry:
    name: str
    table: str
    figure: str
    bound: str
    unit: str
    extras: tuple = ()
    heated: bool = True  # runs at the conditions' temperatures
    ceiling: float | None = None  # highest limit, in unit


TARGETS = (
    _Entry("dc_gain", "target", "ac.gain_db", "min", "dB"),
    _Entry("ugbw", "target", "ac.ugbw_mhz", "min", "MHz"),
    _Entry("phase_margin", "target", "ac.pm_deg", "min", "deg", ceiling=90.0),
    _Entry("noise_100k", "target", "noise.vn_100k_nv", "max", "nV/rtHz", ("frequency",)),
    _Entry("supply_current", "target", "op.idd_ua", "max", "uA"),
    _Entry("offset_3sigma", "target", "offset.vos_mv", "magnitude", "mV", ("statistic", "samples")),
    _Entry("startup", "target", "startup.settle_us", "max", "us"),
    _Entry("cmrr_1k", "stretch", "cmrr.cmrr_1k_db", "min", "dB", ("frequency",)),
    _Entry("psrr_1k", "stretch", "psrr.psrr_1k_db", "min", "dB", ("frequency",)),
    _Entry("slew_rate", "stretch", "slew.sr_vus", "min", "V/us"),
    _Entry("noise_integrated", "stretch", "noise.vn_int_uv", "max", "uV", ("band",)),
    _Entry("area", "stretch", "miller_ota.area_um2", "max", "um2", heated=False),
)
ENTRIES = {entry.name: entry for entry in TARGETS}
CONDITION_KEYS = ("supply", "supply_min", "supply_max", "temperatures", "corners", "load", "common_mode", "bias_current")
TOP_KEYS = ("block", "conditions", "ranges", "target", "stretch")
RANGE_KEYS = ("common_mode", "output_from_rails", "load", "bias_current")


@dataclass(frozen=True)
class Ranges:
    """Operating ranges, each a (low, high) pair of quantities, None where the specification holds the
    condition at its nominal value. The output runs from output_from_rails above vss to as far below vdd."""
    common_mode: tuple | None = None
    output_from_rails: object = None
    load: tuple | None = None
    bias_current: tuple | None = None

    def output(self, supply):
        """(low, high) of the output range in V at a supply in V, or None."""
        if self.output_from_rails is None:
            return None
        room = self.output_from_rails.to("V").magnitude
        return room, supply - room


@dataclass(frozen=True)
class Specification:
    path: Path
    block: str
    supply: object
    supply_min: object
    supply_max: object
    temperatures: tuple
    corners: tuple
    load: object
    common_mode: object
    bias_current: object
    ranges: Ranges
    dc_gain: Target
    ugbw: Target
    phase_margin: Target
    noise_100k: Target
    supply_current: Target
    offset_3sigma: Target
    startup: Target
    cmrr_1k: Target
    psrr_1k: Target
    slew_rate: Target
    noise_integrated: Target
    area: Target

    def targets(self):
        return tuple(getattr(self, entry.name) for entry in TARGETS)


def _error(path, field, reason):
    return SpecError(f"{path}: {field}: {reason}")


def _of_kind(quantity, unit):
    # pint counts dB, deg and percent as dimensionless, so these two kinds are told by their unit.
    if unit == "dB":
        return quantity.units == ureg.decibel
    if unit == "deg":
        return quantity.units in (ureg.degree, ureg.radian)
    if quantity.dimensionless:
        return False
    try:
        quantity.to(unit)
    except (pint.PintError, TypeError, ValueError):
        return False
    return True


def _kind_reason(text, unit):
    if unit == "dB":
        return f"'{text}' is not in dB"
    if unit == "deg":
        return f"'{text}' is not an angle in deg or rad"
    return f"'{text}' cannot be expressed in {unit}"


def _quantity(path, field, value, unit):
    """A string of a number, whitespace and a unit, of the kind of unit."""
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        raise _error(path, field, f"{value!r} has no unit; write it as a string such as \"{value} {unit}\"")
    if not isinstance(value, str):
        raise _error(path, field, f"{value!r} is not a string of a number and a unit")
    parts = value.split(None, 1)
    try:
        number = float(parts[0])
    except (IndexError, ValueError):
        raise _error(path, field, f"'{value}' is not a number, a space and a unit") from None
    if len(parts) < 2:
        raise _error(path, field, f"'{value}' has no unit")
    if not math.isfinite(number):
        raise _error(path, field, f"'{value}' is not finite")
    text = parts[1].strip()
    # pint's parser fails on a garbled unit with one of several exception types.
    try:
        quantity = ureg.Quantity(number, text)
    except pint.UndefinedUnitError:
        raise _error(path, field, f"'{value}' has an unknown unit '{text}'") from None
    except Exception:
        raise _error(path, field, f"'{value}': '{text}' is not a unit") from None
    if not _of_kind(quantity, unit):
        raise _error(path, field, _kind_reason(value, unit))
    return quantity


def _interval(low, high, open_low, open_high, unit):
    if low is None:
        return f"below {high:g} {unit}" if open_high else f"at most {high:g} {unit}"
    if high is None:
        return f"above {low:g} {unit}" if open_low else f"at least {low:g} {unit}"
    return f"{'(' if open_low else '['}{low:g}, {high:g}{')' if open_high else ']'} {unit}"


def _within(path, field, text, quantity, unit, low=None, high=None, open_low=False, open_high=False, note=""):
    magnitude = quantity.to(unit).magnitude
    below = low is not None and (magnitude <= low if open_low else magnitude < low)
    above = high is not None and (magnitude >= high if open_high else magnitude > high)
    if below or above:
        raise _error(path, field, f"'{text}' lies outside {_interval(low, high, open_low, open_high, unit)}{note}")


def _names(path, field, value, allowed, whose):
    if not isinstance(value, list) or not all(isinstance(name, str) for name in value):
        raise _error(path, field, f"{value!r} is not a list of corner names")
    if not value:
        raise _error(path, field, "names no corner")
    for name in value:
        if name not in allowed:
            raise _error(path, field, f"'{name}' is not one of {whose} corners {', '.join(allowed)}")
    repeated = sorted({name for name in value if value.count(name) > 1})
    if repeated:
        raise _error(path, field, f"corner '{repeated[0]}' is repeated")
    return tuple(value)


def _unknown(path, table, known, prefix):
    for key, value in table.items():
        if key not in known:
            what = "table" if isinstance(value, dict) else "field"
            raise _error(path, f"{prefix}{key}", f"unknown {what}")


def _table(path, data, key, field):
    if key not in data:
        raise _error(path, field, "missing table")
    if not isinstance(data[key], dict):
        raise _error(path, field, f"{data[key]!r} is not a table")
    return data[key]


def _required(path, table, key, field):
    if key not in table:
        raise _error(path, field, "missing field")
    return table[key]


def _conditions(path, table):
    _unknown(path, table, CONDITION_KEYS, "conditions.")
    value = {key: _required(path, table, key, f"conditions.{key}") for key in CONDITION_KEYS}
    found = {}

    def read(key, unit):
        found[key] = _quantity(path, f"conditions.{key}", value[key], unit)
        return found[key]

    supply = read("supply", "V")
    _within(path, "conditions.supply", value["supply"], supply, "V", 0.0, SUPPLY_LIMIT_V, open_low=True,
            note=", the range of the 1.2 V devices")
    supply_v = supply.to("V").magnitude
    supply_min = read("supply_min", "V")
    _within(path, "conditions.supply_min", value["supply_min"], supply_min, "V", 0.0, supply_v, open_low=True,
            note=", up to the supply")
    supply_max = read("supply_max", "V")
    _within(path, "conditions.supply_max", value["supply_max"], supply_max, "V", supply_v, SUPPLY_LIMIT_V,
            note=", from the supply up to the devices' maximum")

    temperatures = value["temperatures"]
    if not isinstance(temperatures, list):
        raise _error(path, "conditions.temperatures", f"{temperatures!r} is not a list of temperatures")
    if not temperatures:
        raise _error(path, "conditions.temperatures", "names no temperature")
    found["temperatures"] = []
    for text in temperatures:
        celsius = _quantity(path, "conditions.temperatures", text, "degC").to("degC")
        _within(path, "conditions.temperatures", text, celsius, "degC", *TEMPERATURE_SPAN_C,
                note=", the span of the device tables")
        found["temperatures"].append(celsius)
    seen = [round(celsius.magnitude, 9) for celsius in found["temperatures"]]
    for text, celsius in zip(temperatures, seen):
        if seen.count(celsius) > 1:
            raise _error(path, "conditions.temperatures", f"temperature '{text}' is repeated")
    found["temperatures"] = tuple(found["temperatures"])

    found["corners"] = _names(path, "conditions.corners", value["corners"], KIT_CORNERS, "the kit's")
    load = read("load", "F")
    _within(path, "conditions.load", value["load"], load, "F", 0.0, open_low=True)
    common_mode = read("common_mode", "V")
    _within(path, "conditions.common_mode", value["common_mode"], common_mode, "V", 0.0,
            supply_min.to("V").magnitude, note=", up to supply_min")
    bias_current = read("bias_current", "A")
    _within(path, "conditions.bias_current", value["bias_current"], bias_current, "A", 0.0, open_low=True)
    return found


def _pair(path, field, value, unit):
    if not isinstance(value, list) or len(value) != 2:
        raise _error(path, field, f"{value!r} is not a list of a low and a high end")
    low, high = (_quantity(path, field, text, unit) for text in value)
    if low.to(unit).magnitude >= high.to(unit).magnitude:
        raise _error(path, field, f"the low end '{value[0]}' does not lie below the high end '{value[1]}'")
    return low, high


def _ranges(path, data, conditions):
    if "ranges" not in data:
        return Ranges()
    table = data["ranges"]
    if not isinstance(table, dict):
        raise _error(path, "ranges", f"{table!r} is not a table")
    _unknown(path, table, RANGE_KEYS, "ranges.")
    found = {}
    for key, unit, positive in (("common_mode", "V", False), ("load", "F", True), ("bias_current", "A", True)):
        if key not in table:
            continue
        field = f"ranges.{key}"
        low, high = _pair(path, field, table[key], unit)
        if positive:
            _within(path, field, table[key][0], low, unit, 0.0, open_low=True)
        else:
            _within(path, field, table[key][0], low, unit, 0.0)
        nominal = conditions[key].to(unit).magnitude
        if not low.to(unit).magnitude <= nominal <= high.to(unit).magnitude:
            raise _error(path, field, f"the range does not hold conditions.{key}, {conditions[key]:~g}")
        found[key] = (low, high)
    lowest = conditions["supply_min"].to("V").magnitude
    if "common_mode" in found:
        _within(path, "ranges.common_mode", table["common_mode"][1], found["common_mode"][1], "V", None, lowest,
                note=", up to supply_min")
    if "output_from_rails" in table:
        field = "ranges.output_from_rails"
        text = table["output_from_rails"]
        room = _quantity(path, field, text, "V")
        _within(path, field, text, room, "V", 0.0, lowest / 2, open_high=True, note=", below half of supply_min")
        # In the buffer the output sits at the input common mode, so the output range must hold it.
        vcm = conditions["common_mode"].to("V").magnitude
        ends = [vcm] + [value.to("V").magnitude for value in found.get("common_mode", ())]
        if not all(room.to("V").magnitude <= value <= lowest - room.to("V").magnitude for value in ends):
            raise _error(path, field, f"the output range at supply_min, {room.to('V').magnitude:g} V to "
                         f"{lowest - room.to('V').magnitude:g} V, does not hold the input common mode")
        found["output_from_rails"] = room
    return Ranges(**found)


def _frequency(path, field, text):
    frequency = _quantity(path, field, text, "Hz")
    _within(path, field, text, frequency, "Hz", 0.0, open_low=True)
    return frequency


def _target(path, entry, body, conditions):
    where = f"{entry.table}.{entry.name}"
    key = "min" if entry.bound == "min" else "max"
    other = "max" if key == "min" else "min"
    if other in body:
        how = ", which bounds its magnitude" if entry.bound == "magnitude" else ""
        raise _error(path, f"{where}.{other}", f"{entry.name} takes '{key}'{how}, not '{other}'")
    _unknown(path, body, (key, "corners", *entry.extras), f"{where}.")
    text = _required(path, body, key, f"{where}.{key}")
    limit = _quantity(path, f"{where}.{key}", text, entry.unit).to(entry.unit)
    _within(path, f"{where}.{key}", text, limit, entry.unit, 0.0, entry.ceiling, open_low=True)

    corners = conditions["corners"]
    if "corners" in body:
        corners = _names(path, f"{where}.corners", body["corners"], conditions["corners"], "the conditions'")
    extra = {}
    if "frequency" in entry.extras:
        extra["frequency"] = _frequency(path, f"{where}.frequency", _required(path, body, "frequency", f"{where}.frequency"))
    if "band" in entry.extras:
        field = f"{where}.band"
        band = _required(path, body, "band", field)
        if not isinstance(band, list) or len(band) != 2:
            raise _error(path, field, f"{band!r} is not a list of a low and a high frequency")
        low, high = (_frequency(path, field, text) for text in band)
        if low.to("Hz").magnitude >= high.to("Hz").magnitude:
            raise _error(path, field, f"the low end '{band[0]}' does not lie below the high end '{band[1]}'")
        extra["band"] = (low, high)
    if "statistic" in entry.extras:
        field = f"{where}.statistic"
        statistic = _required(path, body, "statistic", field)
        if statistic not in STATISTICS:
            raise _error(path, field, f"{statistic!r} is not one of {', '.join(STATISTICS)}")
        extra["statistic"] = statistic
    if "samples" in entry.extras:
        field = f"{where}.samples"
        samples = _required(path, body, "samples", field)
        if not isinstance(samples, int) or isinstance(samples, bool):
            raise _error(path, field, f"{samples!r} is not an integer")
        if samples < MIN_SAMPLES:
            raise _error(path, field, f"{samples} is fewer than {MIN_SAMPLES} samples")
        extra["samples"] = samples
    return Target(
        name=entry.name,
        figure=entry.figure,
        bound=entry.bound,
        limit=limit,
        unit=entry.unit,
        stretch=entry.table == "stretch",
        corners=corners,
        temperatures=conditions["temperatures"] if entry.heated else (),
        **extra,
    )


def _read_toml(path, what):
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: no such {what}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None
    except OSError as error:
        raise SpecError(f"{path}: cannot be read ({error.strerror})") from None


def load(path=DEFAULT):
    path = Path(path)
    data = _read_toml(path, "specification")

    _unknown(path, data, TOP_KEYS, "")
    block = _required(path, data, "block", "block")
    if block != BLOCK:
        raise _error(path, "block", f"{block!r} is not '{BLOCK}', the block whose targets this specification holds")
    conditions = _conditions(path, _table(path, data, "conditions", "conditions"))
    ranges = _ranges(path, data, conditions)

    tables = {table: _table(path, data, table, table) for table in ("target", "stretch")}
    for table, bodies in tables.items():
        for name, body in bodies.items():
            entry = ENTRIES.get(name)
            if entry is None:
                raise _error(path, f"{table}.{name}", "unknown target")
            if entry.table != table:
                kind = "binding" if entry.table == "target" else "stretch"
                raise _error(path, f"{table}.{name}", f"{name} is a {kind} target and belongs under [{entry.table}]")
            if not isinstance(body, dict):
                raise _error(path, f"{table}.{name}", f"{body!r} is not a table")
    targets = {}
    for entry in TARGETS:
        body = tables[entry.table].get(entry.name)
        if body is None:
            raise _error(path, f"{entry.table}.{entry.name}", "missing table")
        targets[entry.name] = _target(path, entry, body, conditions)
    return Specification(path=path, block=block, **conditions, ranges=ranges, **targets)


# LIMITS FILE
# The locked limits file of sign-off holds the same targets as [[spec]] rows and the conditions
# as [[corner]] tables. Its numbers are in the row's unit, and the corners' in SI units.
def _close(a, b):
    return math.isclose(a, b, rel_tol=RELATIVE, abs_tol=0.0 if a and b else RELATIVE)


def _read_limits(path):
    path = Path(path)
    data = _read_toml(path, "limits file")

    def tables(key):
        found = data.get(key, [])
        if not isinstance(found, list) or not all(isinstance(table, dict) for table in found):
            raise _error(path, key, "is not a list of [[" + key + "]] tables")
        return found

    def typed(table, key, kinds, field, default=None, required=False):
        if key not in table:
            if required:
                raise _error(path, field, "missing field")
            return default
        value = table[key]
        kinds = kinds if isinstance(kinds, tuple) else (kinds,)
        if not isinstance(value, kinds) or isinstance(value, bool) and bool not in kinds:
            raise _error(path, field, f"{value!r} is of the wrong type")
        return value

    number = (int, float)
    corners = []
    for index, table in enumerate(tables("corner")):
        where = f"corner[{index}]"
        params = typed(table, "params", dict, f"{where}.params", {})
        for key in ("vcm", "cload"):
            typed(params, key, number, f"{where}.params.{key}")
        corners.append({
            "name": typed(table, "name", str, f"{where}.name", required=True),
            "vdd": typed(table, "vdd", number, f"{where}.vdd", required=True),
            "params": params,
        })
    rows = []
    for index, table in enumerate(tables("spec")):
        where = f"spec[{index}]"
        at = typed(table, "at", dict, f"{where}.at", {})
        temps = typed(at, "temp", list, f"{where}.at.temp", [])
        if not all(isinstance(temp, number) and not isinstance(temp, bool) for temp in temps):
            raise _error(path, f"{where}.at.temp", f"{temps!r} is not a list of numbers")
        names = typed(table, "corners", list, f"{where}.corners")
        if names is not None and not all(isinstance(name, str) for name in names):
            raise _error(path, f"{where}.corners", f"{names!r} is not a list of corner names")
        rows.append({
            "name": typed(table, "name", str, f"{where}.name", ""),
            "figure": typed(table, "figure", str, f"{where}.figure", required=True),
            "unit": typed(table, "unit", str, f"{where}.unit", required=True),
            "min": typed(table, "min", number, f"{where}.min"),
            "max": typed(table, "max", number, f"{where}.max"),
            "stretch": typed(table, "stretch", bool, f"{where}.stretch", False),
            "statistic": typed(table, "statistic", str, f"{where}.statistic"),
            "samples": typed(table, "samples", int, f"{where}.samples"),
            "corners": names,
            "temps": temps,
            "at": at,
        })
    return corners, rows


def _bounds(low, high, unit):
    parts = []
    if low is not None:
        parts.append(f"min {low:g} {unit}")
    if high is not None:
        parts.append(f"max {high:g} {unit}")
    return " and ".join(parts) or "no bound"


def _listed(values, unit=""):
    if not values:
        return "none"
    text = ", ".join(value if isinstance(value, str) else f"{value:g}" for value in values)
    return f"{text} {unit}" if unit else text


def _compare_row(target, row, every_corner):
    found = []
    name = target.name
    try:
        unit = ureg.Quantity(1, row["unit"])
        readable = _of_kind(unit, target.unit)
    except Exception:
        readable = False
    if not readable:
        found.append(f"{name}: the limits file gives its bound in '{row['unit']}', "
                     f"which cannot express the specification's {target.limit.magnitude:g} {target.unit}.")
    else:
        limit = target.limit.to(row["unit"]).magnitude
        low, high = {"min": (limit, None), "max": (None, limit), "magnitude": (-limit, limit)}[target.bound]
        same = all((a is None) == (b is None) and (a is None or _close(a, b))
                   for a, b in ((low, row["min"]), (high, row["max"])))
        if not same:
            found.append(f"{name}: the specification sets {_bounds(low, high, row['unit'])}, "
                         f"the limits file sets {_bounds(row['min'], row['max'], row['unit'])}.")
    if target.stretch != row["stretch"]:
        kinds = {True: "a stretch target", False: "a binding target"}
        found.append(f"{name}: the specification makes it {kinds[target.stretch]}, the limits file {kinds[row['stretch']]}.")
    for key in ("statistic", "samples"):
        ours, theirs = getattr(target, key), row[key]
        if ours != theirs:
            found.append(f"{name}: the specification's {key} is {ours!r}, the limits file's is {theirs!r}.")
    corners = every_corner if row["corners"] is None else row["corners"]
    if sorted(target.corners) != sorted(corners):
        found.append(f"{name}: the specification runs it at corners {_listed(target.corners)}, "
                     f"the limits file at {_listed(corners)}.")
    ours = sorted(temperature.to("degC").magnitude for temperature in target.temperatures)
    theirs = sorted(row["temps"])
    if len(ours) != len(theirs) or not all(_close(a, b) for a, b in zip(ours, theirs)):
        found.append(f"{name}: the specification runs it at temperatures {_listed(ours, 'degC')}, "
                     f"the limits file at {_listed(theirs, 'degC')}.")
    for key in sorted(set(row["at"]) - {"temp"}):
        found.append(f"{name}: the limits file runs it at {key} = {row['at'][key]!r}, which the specification does not set.")
    return found


def _compare_corners(spec, corners):
    found = []
    names = tuple(corner["name"] for corner in corners)
    if names != spec.corners:
        found.append(f"The specification's corners are {_listed(spec.corners)}, the limits file's are {_listed(names)}.")
    if not corners:
        return found
    vdds = [corner["vdd"] for corner in corners]
    for key, picked, which in (("supply_min", min(vdds), "lowest"), ("supply_max", max(vdds), "highest")):
        volts = getattr(spec, key).to("V").magnitude
        if not _close(volts, picked):
            found.append(f"The specification's {key} is {volts:g} V, the {which} vdd of the limits file's corners is {picked:g} V.")
    supply = spec.supply.to("V").magnitude
    if not any(_close(supply, vdd) for vdd in vdds):
        found.append(f"The specification's supply {supply:g} V is the vdd of no corner of the limits file.")
    for corner in corners:
        for key, field, unit in (("vcm", "common_mode", "V"), ("cload", "load", "F")):
            ours = getattr(spec, field).to(unit).magnitude
            theirs = corner["params"].get(key)
            if theirs is None:
                found.append(f"Corner {corner['name']} sets no {key}; the specification's {field} is {ours:g} {unit}.")
            elif not _close(ours, theirs):
                found.append(f"Corner {corner['name']} sets {key} = {theirs:g} {unit}, "
                             f"the specification's {field} is {ours:g} {unit}.")
    return found


def compare_with_limits(spec, limits_path=LIMITS):
    """Disagreements between a specification and the locked limits file, one sentence each."""
    corners, rows = _read_limits(limits_path)
    every_corner = [corner["name"] for corner in corners]
    found = _compare_corners(spec, corners)
    targets = {target.figure: target for target in spec.targets()}
    matched = {}
    for row in rows:
        label = f"'{row['name']}'" if row["name"] else "without a name"
        if row["figure"] not in targets:
            found.append(f"The limits file's row {label} measures {row['figure']}, which no target of the specification names.")
        elif row["figure"] in matched:
            found.append(f"The limits file has more than one row for {row['figure']}; row {label} repeats it.")
        else:
            matched[row["figure"]] = row
    for target in spec.targets():
        row = matched.get(target.figure)
        if row is None:
            found.append(f"{target.name}: the limits file has no row for {target.figure}.")
        else:
            found.extend(_compare_row(target, row, every_corner))
    return found
