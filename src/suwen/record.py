import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

MODELS = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "rppd": ("p", "m", "body"),
    "cap_cmim": ("plus", "minus"),
}
# The drawing grid of a finger. The sizing keeps its own fingers on 40 nm, so that a record
# whose pair fingers are quartered, as a size fault makes it, still builds.
GRID_UM = 0.01
MIM_UNIT_MAX_UM2 = 5625.0  # MIM.g, the most MIM area of one device
PAIR_STEP = 4
MIRROR_STEP = 2
BLOCK_KEYS = {"name", "ports", "ibias_ua", "pair", "mirror", "sized_by"}
DEVICE_KEYS = {"model", "role", "pins", "w_um", "l_um", "ng", "b"}
MARGIN_KEYS = {"unit": str, "asked": float, "sized_to": float, "reached": float, "at": str}
FEEDBACK_KEYS = {"input_capacitance_pf": float, "at": str}


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    role: str
    pins: dict
    w_um: float
    l_um: float
    ng: int = 1
    bends: int = 0
    units: int = 1

    @property
    def finger_um(self):
        return self.w_um / self.ng


@dataclass(frozen=True)
class Record:
    path: Path
    name: str
    ports: tuple
    ibias_ua: float
    devices: dict
    pair: tuple = ()
    mirror: tuple = ()
    sized_by: str = ""
    margins: tuple = ()  # (row, {field: value}) of the sizing's margins, in the rows' order
    feedback: dict | None = None  # the input capacitance at inn that resistive feedback must balance

    def finger_step(self, name):
        """The step of a device's finger count: fours in the pair's array, pairs in the mirror's."""
        return PAIR_STEP if name in self.pair else MIRROR_STEP if name in self.mirror else 1

    def nets(self):
        found = set(self.ports)
        for device in self.devices.values():
            found.update(device.pins.values())
        return found


def _field(table, key, kind, where):
    if key not in table:
        raise RecordError(f"{where}: missing field '{key}'")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise RecordError(f"{where}: field '{key}' must be {kind.__name__}, got {value!r}")
    if kind is float and not (math.isfinite(value) and value > 0):
        raise RecordError(f"{where}: field '{key}' must be positive and finite, got {value!r}")
    return value


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RecordError(f"{path}: no such sizing record") from None
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: not valid TOML ({error})") from None

    block = data.get("block")
    if not isinstance(block, dict):
        raise RecordError(f"{path}: missing table [block]")
    unknown = sorted(set(block) - BLOCK_KEYS)
    if unknown:
        raise RecordError(f"{path} [block]: unknown field '{unknown[0]}'")
    name = _field(block, "name", str, f"{path} [block]")
    ports = tuple(_field(block, "ports", list, f"{path} [block]"))
    ibias_ua = _field(block, "ibias_ua", float, f"{path} [block]")

    tables = data.get("device")
    if not isinstance(tables, dict) or not tables:
        raise RecordError(f"{path}: no [device.*] tables")
    devices = {}
    for key, table in tables.items():
        where = f"{path} [device.{key}]"
        if not isinstance(table, dict):
            raise RecordError(f"{where}: not a table")
        allowed = DEVICE_KEYS | ({"units"} if table.get("model") == "cap_cmim" else set())
        unknown = sorted(set(table) - allowed)
        if unknown:
            raise RecordError(f"{where}: unknown field '{unknown[0]}'")
        model = _field(table, "model", str, where)
        if model not in MODELS:
            raise RecordError(f"{where}: unknown model '{model}'")
        pins = _field(table, "pins", dict, where)
        if tuple(pins) != MODELS[model]:
            raise RecordError(f"{where}: pins must be {', '.join(MODELS[model])} in that order, got {', '.join(pins)}")
        device = Device(
            name=key,
            model=model,
            role=table.get("role", ""),
            pins=dict(pins),
            w_um=_field(table, "w_um", float, where),
            l_um=_field(table, "l_um", float, where),
            ng=_field(table, "ng", int, where) if model.startswith("sg13") else 1,
            bends=table.get("b", 0),
            units=_field(table, "units", int, where) if "units" in table else 1,
        )
        if device.ng < 1:
            raise RecordError(f"{where}: field 'ng' must be at least 1")
        if device.units < 1:
            raise RecordError(f"{where}: field 'units' must be at least 1, got {device.units}")
        if model == "cap_cmim":
            plate = device.w_um * device.l_um
            if plate > MIM_UNIT_MAX_UM2 * (1 + 1e-9):
                raise RecordError(f"{where}: one unit of {device.w_um:g} x {device.l_um:g} um (fields 'w_um' and "
                                  f"'l_um') is {plate:.6g} um2, above the {MIM_UNIT_MAX_UM2:g} um2 of one cmim "
                                  "(MIM.g); use more units")
        if model.startswith("sg13"):
            steps = device.finger_um / GRID_UM
            if abs(steps - round(steps)) > 1e-6:
                raise RecordError(f"{where}: finger width {device.finger_um:g} um is not a multiple of {GRID_UM} um")
        devices[key] = device

    # ARRAY FINGER COUNTS
    # The pair's ABBA/BAAB array puts half of each device's fingers in each row, in pairs,
    # and the interdigitated mirror alternates pairs of fingers.
    pair = tuple(block.get("pair", ()))
    mirror = tuple(block.get("mirror", ()))
    for group, step in ((pair, PAIR_STEP), (mirror, MIRROR_STEP)):
        for key in group:
            if key not in devices:
                raise RecordError(f"{path} [block]: '{key}' names no device")
            if devices[key].ng % step:
                raise RecordError(f"{path} [device.{key}]: field 'ng' must be a multiple of {step}, got {devices[key].ng}")
    for group in (pair, mirror):
        if len({(devices[key].w_um, devices[key].l_um, devices[key].ng) for key in group}) > 1:
            raise RecordError(f"{path} [block]: devices {', '.join(group)} must have equal sizes")

    sized_by = block.get("sized_by", "")
    if not isinstance(sized_by, str):
        raise RecordError(f"{path} [block]: field 'sized_by' must be str, got {sized_by!r}")
    # MARGINS
    margins = data.get("margin", {})
    if not isinstance(margins, dict):
        raise RecordError(f"{path}: [margin] must hold one table a row")
    found = [(row, _fields(f"{path} [margin.{row}]", table, MARGIN_KEYS)) for row, table in margins.items()]

    # FEEDBACK
    feedback = data.get("feedback")
    if feedback is not None:
        feedback = _fields(f"{path} [feedback]", feedback, FEEDBACK_KEYS)
        if feedback["input_capacitance_pf"] <= 0:
            raise RecordError(f"{path} [feedback]: field 'input_capacitance_pf' must be positive, "
                              f"got {feedback['input_capacitance_pf']!r}")

    record = Record(path, name, ports, ibias_ua, devices, pair, mirror, sized_by, tuple(found), feedback)
    unused = set(ports) - {net for d in devices.values() for net in d.pins.values()}
    if unused:
        raise RecordError(f"{path} [block]: ports {', '.join(sorted(unused))} reach no device")
    return record


def _fields(where, table, keys):
    """The values of a table that must hold exactly the fields of keys, each of its kind, a float finite."""
    if not isinstance(table, dict):
        raise RecordError(f"{where}: not a table")
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise RecordError(f"{where}: unknown field '{unknown[0]}'")
    values = {}
    for key, kind in keys.items():
        if key not in table:
            raise RecordError(f"{where}: missing field '{key}'")
        value = table[key]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, kind) or isinstance(value, bool) or (kind is float and not math.isfinite(value)):
            raise RecordError(f"{where}: field '{key}' must be {kind.__name__}, got {value!r}")
        values[key] = value
    return values


def _value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, float):
        return repr(round(value, 6))
    return str(value)


def dump(record, header=None, notes=None):
    """The record as TOML, under header, each device's note as a comment above its table."""
    lines = [
        header or f"# Generated by suwen.record from {record.path} (make record). Do not edit.",
        "",
        "[block]",
        f'name = "{record.name}"',
        "ports = [" + ", ".join(f'"{port}"' for port in record.ports) + "]",
        f"ibias_ua = {_value(record.ibias_ua)}",
        "pair = [" + ", ".join(f'"{key}"' for key in record.pair) + "]",
        "mirror = [" + ", ".join(f'"{key}"' for key in record.mirror) + "]",
        *([f"sized_by = {_value(record.sized_by)}"] if record.sized_by else []),
    ]
    for device in record.devices.values():
        pins = ", ".join(f'{pin} = "{net}"' for pin, net in device.pins.items())
        lines += [
            "",
            f"[device.{device.name}]",
            f'model = "{device.model}"',
            f'role = "{device.role}"',
            f"pins = {{ {pins} }}",
            f"w_um = {_value(device.w_um)}",
            f"l_um = {_value(device.l_um)}",
        ]
        if device.model.startswith("sg13"):
            lines.append(f"ng = {device.ng}")
        if device.model == "rppd":
            lines.append(f"b = {device.bends}")
        if device.model == "cap_cmim":
            lines.append(f"units = {device.units}")

    for row, values in record.margins:
        lines += ["", f"[margin.{row}]", *(f"{key} = {_value(values[key])}" for key in MARGIN_KEYS)]
    if record.feedback:
        lines += ["", "[feedback]", *(f"{key} = {_value(record.feedback[key])}" for key in FEEDBACK_KEYS)]

    # NOTES
    notes = notes or {}
    noted = []
    for line in lines:
        name = line[len("[device."):-1] if line.startswith("[device.") else None
        if notes.get(name):
            noted.append(f"# {notes[name]}")
        noted.append(line)
    return "\n".join(noted) + "\n"


def write(record, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(dump(record))


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(description="check a sizing record and write the copy that the views are built from")
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        record = load(args.source)
    except RecordError as error:
        sys.exit(f"error: {error}")
    write(record, args.target)


if __name__ == "__main__":
    main()
