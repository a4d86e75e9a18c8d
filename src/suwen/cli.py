import argparse
import sys
from pathlib import Path

import pint

from suwen import spec as specs
from suwen.tables import store, sweep
from suwen.tables.lookup import Tables

PREFIXES = ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"))


def _engineering(quantity, unit):
    value = quantity.to(unit).magnitude
    for scale, prefix in PREFIXES:
        if abs(value) >= scale * (1 - 1e-12):
            return f"{value / scale:g} {prefix}{unit}"
    return f"{value:g} {unit}"


def _bound(target):
    limit = f"{target.limit.magnitude:g} {target.unit}"
    return f"within +-{limit}" if target.bound == "magnitude" else f"{target.bound} {limit}"


def _at(target):
    if target.frequency is not None:
        return f"at {_engineering(target.frequency, 'Hz')}"
    if target.band is not None:
        return f"{_engineering(target.band[0], 'Hz')} to {_engineering(target.band[1], 'Hz')}"
    return "-"


def _temperatures(values):
    if not values:
        return "-"
    return ", ".join(f"{value.to('degC').magnitude:g}" for value in values) + " degC"


def _range_lines(ranges):
    lines = []
    for field, unit in (("common_mode", "V"), ("load", "F"), ("bias_current", "A")):
        ends = getattr(ranges, field)
        if ends:
            lines.append(f"  {field:<13} {_engineering(ends[0], unit)} to {_engineering(ends[1], unit)}")
    if ranges.output_from_rails is not None:
        room = _engineering(ranges.output_from_rails, "V")
        lines.append(f"  output        {room} above vss to {room} below vdd")
    return lines or ["  none: every condition is held at its nominal value"]


def format_spec(spec):
    lines = [
        f"{spec.path}: block {spec.block}",
        "",
        "conditions",
        f"  supply        {_engineering(spec.supply, 'V')} "
        f"({_engineering(spec.supply_min, 'V')} to {_engineering(spec.supply_max, 'V')})",
        f"  temperatures  {_temperatures(spec.temperatures)}",
        f"  corners       {', '.join(spec.corners)}",
        f"  load          {_engineering(spec.load, 'F')}",
        f"  common_mode   {_engineering(spec.common_mode, 'V')}",
        f"  bias_current  {_engineering(spec.bias_current, 'A')}",
        "",
        "ranges",
        *_range_lines(spec.ranges),
        "",
    ]
    rows = [("target", "bound", "kind", "frequency", "statistic", "corners", "temperatures")]
    for target in spec.targets():
        statistic = f"{target.statistic}, {target.samples} samples" if target.statistic else "-"
        rows.append((
            target.name,
            _bound(target),
            "stretch" if target.stretch else "binding",
            _at(target),
            statistic,
            ", ".join(target.corners),
            _temperatures(target.temperatures),
        ))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    for row in rows:
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    return "\n".join(lines)


def _spec(args):
    try:
        spec = specs.load(args.path)
        disagreements = specs.compare_with_limits(spec, args.limits) if args.limits else []
    except specs.SpecError as error:
        sys.exit(f"error: {error}")
    print(format_spec(spec))
    if args.limits:
        print()
        if not disagreements:
            print(f"agrees with {args.limits}")
        else:
            print(f"disagrees with {args.limits}:")
            for sentence in disagreements:
                print(f"  {sentence}")
            sys.exit(1)


def _tables(args):
    try:
        for path in store.ensure(args.corners, args.folder, workers=args.workers):
            print(path)
    except (store.TableError, sweep.SweepError) as error:
        sys.exit(f"error: {error}")


def format_point(point, current=None):
    rows = [
        ("vgs", f"{point.vgs:.4f} V"), ("vth", f"{point.vth:.4f} V"), ("vdsat", f"{point.vdsat:.4f} V"),
        ("gm/ID", f"{point.gm_id:.3g} 1/V"), ("ID/W", f"{point.id_w * 1e6:.4g} uA/um"),
        ("gm/gds", f"{point.gm_gds:.4g}"), ("fT", f"{point.ft / 1e9:.4g} GHz"),
        ("cgg/W", f"{point.cgg * 1e15:.4g} fF/um"), ("cgd/W", f"{point.cgd * 1e15:.4g} fF/um"),
        ("cdd/W", f"{point.cdd * 1e15:.4g} fF/um"),
        ("thermal noise", f"{point.sid:.4g} A^2/Hz/um"), ("flicker at 1 Hz", f"{point.sfl:.4g} A^2/Hz/um"),
    ]
    if current is not None:
        device = point.device_at(current)
        rows += [("width", f"{point.width_um(current):.4g} um"), ("gm", f"{device.gm * 1e3:.4g} mS"),
                 ("ro", f"{device.ro / 1e3:.4g} kohm")]
    head = (f"{point.device} at {point.corner}, {point.temperature:g} degC, L {point.length_um:g} um, "
            f"VDS {point.vds:g} V, VSB {point.vsb:g} V")
    return "\n".join([head, *(f"  {name:16}{value}" for name, value in rows)])


def _lookup(args):
    try:
        current = None if args.current is None else specs.ureg.Quantity(args.current).to("A").magnitude
    except (pint.PintError, ValueError) as error:
        sys.exit(f"error: --current {args.current!r}: {error}")
    try:
        point = Tables(args.folder).lookup(args.device, args.corner, args.temp, args.gm_id, args.length,
                                           args.vds, args.vsb)
    except store.TableError as error:
        sys.exit(f"error: {error}")
    print(format_point(point, current))


def _size(args):
    from suwen.sizing import miller_ota as sizing
    from suwen.sizing import report

    try:
        spec = specs.load(args.path)
        tables = Tables(args.folder)
        context = sizing.context_for(spec, tables)
        result = sizing.size(context)
        record = sizing.record_of(result, args.path)
        text = report.write(result, args.path, record)
    except (specs.SpecError, sizing.SizingError, store.TableError) as error:
        sys.exit(f"error: {error}")

    # Both files are written only once both are made, each in one step.
    outputs = [(Path(args.record), record), (Path(args.report), text)]
    for path, content in outputs:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.with_name(path.name + ".part").write_text(content)
    for path, _ in outputs:
        path.with_name(path.name + ".part").replace(path)
        print(path)


def _limits(args):
    from suwen import limits

    try:
        written = limits.write(args.path, args.out, record_path=args.record)
    except specs.SpecError as error:
        sys.exit(f"error: {error}")
    for path in written:
        print(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="suwen", description="sizing tool for low-noise CMOS op amps on IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    command = commands.add_parser("spec", help="check a specification and print its conditions and targets")
    command.add_argument("path", nargs="?", default=str(specs.DEFAULT),
                         help="specification file (default: specs/miller_ota.toml)")
    command.add_argument("--limits", metavar="FILE", help="also compare it with a sign-off limits file")
    command.set_defaults(run=_spec)

    command = commands.add_parser("tables", help="build the missing or stale gm/ID tables")
    command.add_argument("corners", nargs="*", default=list(sweep.CORNERS), help="corners (default: all)")
    command.add_argument("--folder", default=str(store.FOLDER), help="table folder (default: build/tables)")
    command.add_argument("--workers", type=int, help="ngspice runs at once (default: one a core)")
    command.set_defaults(run=_tables)

    command = commands.add_parser("lookup", help="a device's bias and figures at a gm/ID from the tables")
    command.add_argument("device", choices=("nmos", "pmos"))
    command.add_argument("--corner", default="tt")
    command.add_argument("--temp", type=float, default=27.0, help="degC, a grid temperature")
    command.add_argument("--gm-id", type=float, required=True, help="1/V")
    command.add_argument("--length", type=float, required=True, help="um")
    command.add_argument("--vds", type=float, required=True, help="V, magnitude")
    command.add_argument("--vsb", type=float, default=0.0, help="V, magnitude")
    command.add_argument("--current", help="drain current, such as '35 uA', to scale the device")
    command.add_argument("--folder", default=str(store.FOLDER), help="table folder (default: build/tables)")
    command.set_defaults(run=_lookup)

    command = commands.add_parser("size", help="size the Miller OTA from a specification")
    command.add_argument("path", nargs="?", default="specs/miller_ota.toml",
                         help="specification file (default: specs/miller_ota.toml)")
    command.add_argument("--folder", default=str(store.FOLDER), help="table folder (default: build/tables)")
    command.add_argument("--record", default="build/design/miller_ota/sizes.toml", help="sizing record to write")
    command.add_argument("--report", default="build/doc/miller_ota/sizing.md", help="sizing report to write")
    command.set_defaults(run=_size)

    command = commands.add_parser("limits", help="write the sign-off limits file of a specification, and beside it "
                                                 "the configuration that judges a build against it")
    command.add_argument("path", help="specification file")
    command.add_argument("out", help="limits file to write; the configuration, named as the specification, is "
                                     "written in its folder, whose views it judges")
    command.add_argument("--record", help="sizing record whose input capacitance sets the inverting row's cf")
    command.set_defaults(run=_limits)

    args = parser.parse_args(argv)
    args.run(args)


if __name__ == "__main__":
    main()
