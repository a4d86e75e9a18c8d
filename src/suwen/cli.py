import argparse
import sys

from suwen import spec as specs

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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="suwen", description="sizing tool for low-noise CMOS op amps on IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    command = commands.add_parser("spec", help="check a specification and print its conditions and targets")
    command.add_argument("path", nargs="?", default=str(specs.DEFAULT),
                         help="specification file (default: specs/miller_ota.toml)")
    command.add_argument("--limits", metavar="FILE", help="also compare it with a sign-off limits file")
    command.set_defaults(run=_spec)

    args = parser.parse_args(argv)
    args.run(args)


if __name__ == "__main__":
    main()
