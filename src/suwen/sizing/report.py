import hashlib
import re
from pathlib import Path

from suwen.sim import ROOT
from suwen.sizing import miller_ota as sizing

BENCH = Path("doc/miller_ota/sizing_bench.md")
PREDICTION = Path("doc/miller_ota/prediction.md")
TITLES = {
    "dc_gain": ("DC gain", "dB", "{:.1f}"),
    "ugbw": ("UGBW", "MHz", "{:.2f}"),
    "phase_margin": ("Phase margin", "deg", "{:.1f}"),
    "noise_100k": ("Noise at 100 kHz", "nV/rtHz", "{:.2f}"),
    "supply_current": ("Supply current", "uA", "{:.1f}"),
    "offset_3sigma": ("Offset, mean + 3.5 sigma", "mV", "{:.2f}"),
    "startup": ("Start-up settling, upper bound", "us", "{:.3f}"),
    "cmrr_1k": ("CMRR at 1 kHz", "dB", "{:.1f}"),
    "psrr_1k": ("PSRR at 1 kHz", "dB", "{:.1f}"),
    "slew_rate": ("Slew rate", "V/us", "{:.1f}"),
    "noise_integrated": ("Integrated noise", "uV", "{:.2f}"),
}
# The hand-sized first cut after extraction, from doc/miller_ota/first_cut.md (sign-off at 7f415ef)
FIRST_CUT = {"dc_gain": 57.04, "ugbw": 15.80, "phase_margin": 67.59, "noise_100k": 17.54, "supply_current": 257.4,
             "offset_3sigma": 1.91, "noise_integrated": 19.24, "area": 6602.6}


def fingerprint(text):
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def _limit_text(target):
    sign = {"min": "at least", "max": "at most", "magnitude": "within"}[target.bound]
    return f"{sign} {target.limit.magnitude:g}"


def _margin(spec, name, value):
    """How far a value lies inside its limit, as a fraction of the limit (dB rows as a ratio)."""
    target = getattr(spec, name)
    limit = sizing.limit_of(spec, name)
    if target.unit == "dB":
        return 10 ** ((value - limit) / 20) - 1
    if target.bound == "min":
        return value / limit - 1
    return 1 - abs(value) / limit


def _covers(target, prediction):
    temperatures = [float(value.to("degC").magnitude) for value in target.temperatures]
    return prediction.where.corner in target.corners and prediction.where.temperature in temperatures


def _points_table(spec, predictions, names, margin=None):
    heads = [prediction.where for prediction in predictions]
    lines = ["| Row | Limit | " + " | ".join(f"{where.corner} {where.temperature:g}" for where in heads)
             + " | Worst margin |",
             "|---|---|" + "---|" * len(heads) + "---|"]
    for name in names:
        title, unit, form = TITLES[name]
        target = getattr(spec, name)
        covered = [prediction for prediction in predictions if _covers(target, prediction)]
        cells = [form.format(prediction.figures[name]) if prediction in covered else "-" for prediction in predictions]
        low = sizing.worst(spec, name, covered)
        lines.append(f"| {title} ({unit}) | {_limit_text(target)} | " + " | ".join(cells)
                     + f" | {_margin(spec, name, low.figures[name]) * 100:+.1f} % |")
    return lines


def _conditions(context):
    points = {}
    for where in context.points():
        points.setdefault(where.corner, where)
    return ", ".join(f"{where.corner} at {where.supply:g} V with {where.res} passives" for where in points.values())


def _bench_lines(path=BENCH):
    if not (ROOT / path).is_file():
        return [f"No benchmark figure: {path} is missing (make bench-size writes it)."]
    match = re.search(r"^\| suwen size \S+ \| ([\d.]+) \| ([\d.]+) \| ([\d.]+) \|", (ROOT / path).read_text(),
                      re.MULTILINE)
    if not match:
        return [f"No benchmark figure: {path} has no row for suwen size."]
    median, slowest, memory = match.groups()
    return [f"The benchmark of {path} (make bench-size) measured a median of {median} s of wall time over its "
            f"runs, {slowest} s at the slowest, and {memory} MB of peak resident memory, against the "
            "budget of 10 s and 500 MB."]


def _prediction_lines(record_text, path=PREDICTION):
    if not (ROOT / path).is_file():
        return [f"No comparison: {path} is missing (make prediction writes it)."]
    text = (ROOT / path).read_text()
    match = re.search(r"^## specs/miller_ota\.toml\n(.*?)(?=^## |\Z)", text, re.MULTILINE | re.DOTALL)
    if not match:
        return [f"No comparison: {path} has no section for specs/miller_ota.toml."]
    section = match.group(1)
    if f"Record {fingerprint(record_text)}." not in section:
        return [f"No comparison: {path} was made for another record (make prediction after make size)."]
    body = [line for line in section.strip().splitlines() if not line.startswith("Record ")]
    return [f"From {path}, on the schematic netlist at tt and 27 degC:", "", *body]


def write(result, source, record_text):
    context = result.context
    spec, sizes, parameters = context.spec, result.sizes, context.parameters
    why = sizing.reasons(result)
    where = sizing.nominal(context)
    bias = sizing.operating_point(context, sizes, where)
    amp = sizing.amplifier(context, sizes, bias)
    highest = sizing.worst(spec, "supply_current", result.predictions)
    area = sizing.area(context, sizes)
    style = result.style

    lines = [
        f"<!-- Generated by suwen size from {source} (make size). Do not edit. -->",
        "",
        "# Sizing of the Miller OTA",
        "",
        f"The block is sized from `{source}` with the gm/ID tables and the equation engine. Every binding row "
        f"is held {parameters.margin * 100:g} % inside its limit at its worst corner and temperature. Each corner "
        f"is predicted at the supply and passives that sign-off gives it ({_conditions(context)}), with the phase "
        "margin and the UGBW taken as the least over the passive spread and the supply current at "
        f"{spec.supply_max.to('V').magnitude:g} V. The lengths are the cheapest set that passed the gain and "
        f"headroom screen and settled (pair {style.pair_l:g} um, mirror {style.mirror_l:g} um, second stage "
        f"{style.driver_l:g} um, bias {style.bias_l:g} um), after {len(result.log)} passes of the loop. "
        f"The supply current is {highest.figures['supply_current']:.0f} uA at its worst point "
        f"({highest.where.label}) and the layout estimate is {area:,.0f} um2.",
        "",
        "## Devices",
        "",
        f"Operating points are at {where.corner}, {where.temperature:g} degC and {where.supply:g} V in the "
        "buffer, from the tables.",
        "",
        "| Device | Role | gm/ID (1/V) | L (um) | W (um) | Fingers | Finger (um) | ID (uA) | Set by |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name, model, role, pins, width, length, count in sizing.devices(sizes):
        point = bias.devices[name]
        lines.append(f"| {name} | {role} | {point.gm_id:.1f} | {length:g} | {width:g} | {count} | "
                     f"{width / count:g} | {bias.currents[name] * 1e6:.2f} | {why[name]} |")
    cc = context.passives.capacitors["typ", where.temperature].farads(sizes.cc_side)
    rz = context.passives.resistors["typ", where.temperature].ohms(sizes.rz_l)
    lines += [
        "",
        "| Passive | Kind | Size (um) | Value at typ, 27 degC | Set by |",
        "|---|---|---|---|---|",
        f"| cc | cap_cmim | {sizes.cc_side:g} by {sizes.cc_side:g} | {cc * 1e12:.3f} pF | {why['cc']} |",
        f"| rz | rppd | {sizing.passive_probe.RZ_WIDTH_UM:g} by {sizes.rz_l:g} | {rz:,.0f} ohm | {why['rz']} |",
        "",
        f"1/gm6 is {1 / amp.driver.gm:,.0f} ohm at this point. The pair's n-well is tied to "
        f"{'its sources' if sizes.well == 'tail' else 'vdd'}.",
        "",
        "## Binding rows",
        "",
        "Each cell is the prediction at that corner and temperature. The worst margin is the distance of the "
        "worst cell from the limit, as a fraction of the limit (a gain in dB as a ratio).",
        "",
        *_points_table(spec, result.predictions, sizing.ROWS),
        "",
        "## Stretch rows",
        "",
        *_points_table(spec, result.predictions, sizing.STRETCH[:-1]),
        "",
        f"| Area estimate (um2) | {_limit_text(spec.area)} | {area:,.0f} | "
        f"{_margin(spec, 'area', area) * 100:+.1f} % |",
        "|---|---|---|---|",
        "",
        "The area estimate is the drawn gate, Cc and Rz area times the overhead of the first cut's layout "
        f"({parameters.layout_overhead:g}).",
        "",
    ]
    missed = [name for name in sizing.STRETCH[:-1]
              if not sizing.met(spec, name, sizing.worst(spec, name, result.predictions).figures[name])]
    if area > sizing.limit_of(spec, "area"):
        missed.append("area")
    if missed:
        lines.append("Stretch rows missed, with their best prediction:")
        lines.append("")
        for name in missed:
            if name == "area":
                lines.append(f"- area: {area:,.0f} um2 estimated.")
                continue
            low = sizing.worst(spec, name, result.predictions)
            title, unit, form = TITLES[name]
            lines.append(f"- {name}: {form.format(low.figures[name])} {unit} at {low.where.label}. "
                         f"{STRETCH_REASONS[name]}")
        lines.append("")
    if result.stretch_note:
        lines += [result.stretch_note[0].upper() + result.stretch_note[1:] + ".", ""]

    lines += ["## Size faults", "",
              "The faulted circuits keep every other size, Rz included, and are predicted at each corner's own "
              "supply and passives, as sign-off runs them. A row fails where it misses its limit.",
              "", "| Fault | Row | Worst prediction | Limit | Points failing | Fails |", "|---|---|---|---|---|---|"]
    for fault in result.faults:
        if not fault.predictions:
            lines.append(f"| {fault.description} | {', '.join(fault.rows)} | {fault.note} | | | unknown |")
            continue
        for name in fault.rows:
            title, unit, form = TITLES[name]
            low = sizing.worst(spec, name, fault.predictions)
            failing = fault.failing(spec, name)
            lines.append(f"| {fault.description} | {name} | {form.format(low.figures[name])} {unit} at "
                         f"{low.where.label} | {_limit_text(getattr(spec, name))} | {len(failing)} of "
                         f"{len(fault.predictions)} | {'yes' if failing else 'no'} |")
    hidden = [(fault, name) for fault in result.faults for name in fault.rows
              if fault.predictions and not fault.failing(spec, name)]
    lines.append("")
    for fault, name in hidden:
        lines += [f"The margins do not expose the fault '{fault.description}' on {name}. The design is kept as "
                  "sized.", ""]

    lines += ["## Against the first cut", "",
              "The first cut's figures are its worst after extraction (doc/miller_ota/first_cut.md), its offset "
              "as mean +- 3 sigma of 40 samples. The sized block's are worst predictions on the schematic. Each "
              "margin is the distance from the limit as a fraction of the limit.", "",
              "| Figure | First cut | Margin | Sized | Margin |", "|---|---|---|---|---|"]
    for name, value in FIRST_CUT.items():
        if name == "area":
            lines.append(f"| Area (um2) | {value:,.0f} (drawn) | {_margin(spec, name, value) * 100:+.1f} % | "
                         f"{area:,.0f} (estimate) | {_margin(spec, name, area) * 100:+.1f} % |")
            continue
        title, unit, form = TITLES[name]
        sized = sizing.worst(spec, name, result.predictions).figures[name]
        lines.append(f"| {title} ({unit}) | {form.format(value)} | {_margin(spec, name, value) * 100:+.1f} % | "
                     f"{form.format(sized)} | {_margin(spec, name, sized) * 100:+.1f} % |")

    lines += ["", "## Prediction against ngspice", "", *_prediction_lines(record_text), "",
              "## Run time", "", *_bench_lines(), ""]
    if result.tried:
        lines += ["## Length sets that did not settle", ""]
        for style, miss in result.tried:
            lines.append(f"- pair {style.pair_l:g}, mirror {style.mirror_l:g}, second stage {style.driver_l:g}, "
                         f"bias {style.bias_l:g} um: {sizing._miss_text(spec, miss)}.")
        lines.append("")
    return "\n".join(lines)


STRETCH_REASONS = {
    "cmrr_1k": "No step of the sizing raises it. The tail's output resistance and the mirror set it.",
    "psrr_1k": "No step of the sizing raises it.",
    "slew_rate": "No step of the sizing sizes for it. The tail current over Cc sets one edge and the second "
                 "stage's current beyond the tail's, over the load, the other.",
    "noise_integrated": "The pair area alone can't reach it within four times its own need, and more current "
                        "or mirror area would cost supply current or phase margin.",
}
