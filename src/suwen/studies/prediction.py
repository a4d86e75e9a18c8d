import argparse
import dataclasses
import math
import statistics
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from suwen import spec as specs
from suwen.engine import two_stage
from suwen.engine.mismatch import offset_bound
from suwen.record import RecordError
from suwen.sim import ROOT, corners, simulate
from suwen.sizing import miller_ota as sizing
from suwen.sizing.common import limit_text, margin_text
from suwen.sizing import report
from suwen.tables.lookup import Tables
from suwen.tables.store import TableError
from suwen.views import netlist as views_netlist
from suwen.views import xschem as schematic_view

SPECS = (
    "specs/miller_ota.toml",
    "tests/cases/specs/light_fast.toml",
    "tests/cases/specs/heavy_slow.toml",
    "tests/cases/specs/light_slow_quiet.toml",
    "tests/cases/specs/heavy_fast.toml",
    "tests/cases/specs/light_fast_load.toml",
    "tests/cases/specs/tight_phase_quiet.toml",
    "tests/cases/specs/heavy_slow_low_current.toml",
    "tests/cases/specs/noise_loose.toml",
    "tests/cases/specs/load_5pf.toml",
    "tests/cases/specs/beyond_reach_gain.toml",
)
OUT = Path("doc/miller_ota/prediction.md")
FOLDER = ROOT / "build" / "prediction"
BENCHES = ROOT / "benches" / "miller_ota"
SEEDS = tuple(range(1, 41))  # offset samples, as many as the offset row asks for
FACTOR = 1.5  # the specification's bound on a prediction error
AIM = 0.10  # our own aim; a larger error is listed as a miss
COMPARED = (("gain", "DC gain (V/V)"), ("ugbw", "UGBW (MHz)"), ("pm", "Phase margin (deg)"),
            ("noise", "Noise at 100 kHz (nV/rtHz)"), ("current", "Supply current (uA)"),
            ("offset", "Offset, mean + 3 sigma (mV)"))


class StudyError(RuntimeError):
    pass


# NETLIST

def netlist(record_path, folder):
    """The xschem netlist of a sizing record, made as make netlist makes it."""
    folder = Path(folder)
    try:
        schematic_view.main([str(record_path), str(folder)])
        return views_netlist.netlist(folder, folder / "miller_ota.spice", source=str(record_path))
    except (RecordError, views_netlist.NetlistError) as error:
        raise StudyError(str(error)) from None


# ONE SPECIFICATION

@dataclass
class Outcome:
    spec: str
    error: str = ""  # the sizing's error where it could not size
    fingerprint: str = ""
    predicted: dict = dataclasses.field(default_factory=dict)
    simulated: dict = dataclasses.field(default_factory=dict)
    rows: dict = dataclasses.field(default_factory=dict)  # row -> (simulated figure, limit text, met)
    margins: list = dataclasses.field(default_factory=list)  # (row, asked, sized to, reached, at) in the row's unit
    current: float = 0.0  # predicted supply current at its worst point (uA)

    def error_of(self, name):
        """Prediction over simulation, less one; the gain as a ratio in V/V."""
        return self.predicted[name] / self.simulated[name] - 1

    def within_factor(self, name, factor=FACTOR):
        ratio = self.predicted[name] / self.simulated[name]
        return ratio > 0 and max(ratio, 1 / ratio) <= factor


def offset_figure(samples):
    """The larger end of mean +- 3 sigma (mV), as the offset row judges it."""
    return offset_bound(statistics.fmean(samples), statistics.stdev(samples), spread=3)


def check(spec_path, jobs=4, tables=None):
    """Sizes a specification, netlists it and runs the benches at tt and 27 degC on the schematic."""
    spec = specs.load(spec_path)
    outcome = Outcome(spec=str(spec_path))
    try:
        context = sizing.context_for(spec, tables or Tables())
        result = sizing.size(context)
    except (sizing.SizingError, TableError) as error:
        outcome.error = str(error)
        return outcome

    record_text = sizing.record_of(result, str(spec_path))
    outcome.fingerprint = report.fingerprint(record_text)
    outcome.margins = [(row, margin_text(spec, row, values["asked"]), margin_text(spec, row, values["sized_to"]),
                        margin_text(spec, row, values["reached"]), values["at"], values["reached"] < values["asked"] - 1e-9)
                       for row, values in sizing.margin_rows(result)]
    outcome.current = sizing.worst(spec, "supply_current", result.predictions).figures["supply_current"]
    folder = FOLDER / Path(spec_path).stem
    folder.mkdir(parents=True, exist_ok=True)
    record_path = folder / "sizes.toml"
    record_path.write_text(record_text)
    path = netlist(record_path, folder)

    # PREDICTION at the nominal supply
    where = sizing.Where("tt", 27.0, spec.supply.to("V").magnitude)
    prediction = sizing.predict(context, result.sizes, where)
    amp = prediction.parts["amp"]
    outcome.predicted = {
        "gain": 10 ** (prediction.figures["dc_gain"] / 20),
        "ugbw": two_stage.unity_gain_frequency(amp) / 2 / math.pi / 1e6,
        "pm": two_stage.phase_margin(amp),
        "noise": prediction.figures["noise_100k"],
        "current": (context.bias_current + sum(prediction.parts["bias"].currents[name] for name in ("m5", "m7"))) * 1e6,
        "offset": (abs(prediction.parts["systematic"]) + 3 * prediction.parts["sigma"]) * 1e3,
    }

    # BENCHES
    corner = corners()["tt"]
    corner = dataclasses.replace(corner, vdd=spec.supply.to("V").magnitude, temp=27.0,
                                 params=dict(corner.params, vcm=context.common_mode, cload=context.load))
    mismatch = dataclasses.replace(corner, name="tt_mismatch", process="tt_mismatch")
    name = Path(spec_path).stem
    runs = [("ac", corner, ()), ("noise", corner, ()), ("op", corner, ()), ("startup", corner, ())]
    runs += [("offset", mismatch, (f"seed={seed}",)) for seed in SEEDS]

    def run(job):
        bench, at, options = job
        return simulate(BENCHES / f"{bench}.sp", [path], corner=at, options=options,
                        name=f"prediction.{name}.{bench}", runs=folder / "runs")

    with ThreadPoolExecutor(jobs) as pool:
        found = list(pool.map(run, runs))
    ac, density, op, startup = found[:4]
    offsets = [figures["vos_mv"] for figures in found[4:]]
    for figures, key in ((ac, "gain_db"), (ac, "ugbw_mhz"), (ac, "pm_deg"), (density, "vn_100k_nv"),
                         (op, "idd_ua"), (startup, "settle_us")):
        if key not in figures:
            raise StudyError(f"{spec_path}: bench figure {key} was not printed (log {figures.folder / 'run.log'})")
    outcome.simulated = {"gain": 10 ** (ac["gain_db"] / 20), "ugbw": ac["ugbw_mhz"], "pm": ac["pm_deg"],
                         "noise": density["vn_100k_nv"], "current": op["idd_ua"], "offset": offset_figure(offsets)}

    # BINDING ROWS at tt and 27 degC
    simulated = {"dc_gain": ac["gain_db"], "ugbw": ac["ugbw_mhz"], "phase_margin": ac["pm_deg"],
                 "noise_100k": density["vn_100k_nv"], "supply_current": op["idd_ua"],
                 "offset_3sigma": offset_figure(offsets), "startup": startup["settle_us"]}
    for row, value in simulated.items():
        outcome.rows[row] = (value, limit_text(getattr(spec, row)), sizing.met(spec, row, value))
    return outcome


# NOTE

def section(outcome):
    lines = [f"## {outcome.spec}", ""]
    if outcome.error:
        return lines + [f"Not sized: {outcome.error}", ""]
    lines += [f"Record {outcome.fingerprint}.", "",
              "| Figure | Predicted | ngspice | Error | Within 1.5 times | Within 10 % |", "|---|---|---|---|---|---|"]
    for key, title in COMPARED:
        error = outcome.error_of(key)
        lines.append(f"| {title} | {outcome.predicted[key]:.5g} | {outcome.simulated[key]:.5g} | {error * 100:+.1f} % | "
                     f"{'yes' if outcome.within_factor(key) else 'no'} | {'yes' if abs(error) <= AIM else 'no'} |")
    lines += ["", "| Margin | Asked | Sized to | Reached | At |", "|---|---|---|---|---|"]
    lines += [f"| {row} | {asked} | {held} | {reached} | {at} |" for row, asked, held, reached, at, _ in outcome.margins]
    lowered = [row for row, *_, short in outcome.margins if short]
    lines += ["", f"Below the margins asked for at their worst points: {', '.join(lowered)}." if lowered else
              "Every margin asked for is held.", "",
              f"The predicted supply current is {outcome.current:.1f} uA at its worst point."]
    lines += ["", "| Binding row | ngspice | Limit | Met |", "|---|---|---|---|"]
    for row, (value, limit, met) in outcome.rows.items():
        lines.append(f"| {row} | {value:.4g} | {limit} | {'yes' if met else 'no'} |")
    misses = [title for key, title in COMPARED if abs(outcome.error_of(key)) > AIM]
    misses += [f"{row} not met" for row, (_, _, met) in outcome.rows.items() if not met]
    lines += ["", "Misses: " + (", ".join(misses) if misses else "none") + ".", ""]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="sized circuits against ngspice at tt and 27 degC on the schematic")
    parser.add_argument("specs", nargs="*", default=list(SPECS))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    tables = Tables()
    lines = [
        "<!-- Generated by python -m suwen.studies.prediction (make prediction). Do not edit. -->",
        "",
        "# Prediction against ngspice",
        "",
        "Each specification is sized by `suwen size`, its record is drawn as an xschem schematic and netlisted, "
        "and the ac, noise, op and start-up benches run on that netlist at tt, 27 degC and the nominal supply, "
        f"with the specification's load and common mode. The offset is mean +- 3 sigma of {len(SEEDS)} mismatch "
        "samples (seeds 1 to 40). The prediction is the engine's at the same point. The gain error is taken "
        "in V/V, and the predicted offset is the systematic part plus 3 sigma from the kit's mismatch card. "
        "The specification bounds the errors of gain, UGBW and noise within 1.5 times, and our aim is 10 % "
        "for every figure.",
        "",
    ]
    outcomes = []
    for spec_path in args.specs:
        outcome = check(spec_path, args.jobs, tables)
        outcomes.append(outcome)
        print("\n".join(section(outcome)))
    lines += summary(outcomes)
    for outcome in outcomes:
        lines += section(outcome)
    Path(args.out).write_text("\n".join(lines).rstrip() + "\n")


def summary(outcomes):
    """One line a specification: sized or not, the rows sized below their margins, the current and the
    largest prediction error."""
    lines = ["| Specification | Sized | Below its margins | Supply current, predicted worst (uA) | "
             "Supply current, ngspice at tt (uA) | Largest error |", "|---|---|---|---|---|---|"]
    for outcome in outcomes:
        if outcome.error:
            row = outcome.error.split("can't be met")[0].split(": ")[-1].strip() or "refused"
            lines.append(f"| {outcome.spec} | no ({row}) | | | | |")
            continue
        lowered = ", ".join(row for row, *_, short in outcome.margins if short) or "none"
        key, title = max(COMPARED, key=lambda pair: abs(outcome.error_of(pair[0])))
        lines.append(f"| {outcome.spec} | yes | {lowered} | {outcome.current:.1f} | "
                     f"{outcome.simulated['current']:.1f} | {outcome.error_of(key) * 100:+.1f} % ({title}) |")
    return lines + [""]


if __name__ == "__main__":
    main()
