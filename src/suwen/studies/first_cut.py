import argparse
import dataclasses
import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from suwen.engine import noise, two_stage
from suwen.engine.device import Device
from suwen.engine.two_stage import TwoStage
from suwen.record import load
from suwen.sim import corners, simulate

TEMPS = (-40, 27, 125)
BENCHES = Path("benches/miller_ota")
DEVICES = ("m1", "m2", "m3", "m4", "m5", "m6", "m7", "m8")
QUANTITIES = ("ids", "gm", "gds", "gmb", "vds", "vdss", "cgg", "cgd", "cgs", "cdd", "cdg", "csb", "cgsol", "cgdol", "cjd", "cjs", "sid", "sfl")


def probe_deck(record):
    rz, cc = record.devices["rz"], record.devices["cc"]
    lines = [
        "* miller_ota operating point with device probes",
        "vdd vdd 0 {vdd}",
        "vin inp 0 {vcm}",
        "ibias ibias 0 10u",
        "cload out 0 {cload}",
        "xdut vdd 0 inp out out ibias miller_ota",
        "",
        "* PASSIVE REPLICAS",
        f"xrtest rt 0 0 rppd w={rz.w_um:g}u l={rz.l_um:g}u b={rz.bends}",
        "irtest 0 rt 1u",
        *(f"xctest{number if cc.units > 1 else ''} ct 0 cap_cmim w={cc.w_um:g}u l={cc.l_um:g}u"
          for number in range(1, cc.units + 1)),
        "vctest ct 0 dc 0 ac 1",
        "",
        ".control",
        "op",
    ]
    names = []
    for key in DEVICES:
        device = record.devices[key]
        kind = "pmos" if device.model.endswith("pmos") else "nmos"
        for quantity in QUANTITIES:
            lines.append(f"let {key}_{quantity} = @n.xdut.x{key}.nsg13_lv_{kind}[{quantity}]")
            names.append(f"{key}_{quantity}")
    lines += [
        "let idd = -i(vdd)",
        "let rz_ohm = v(rt)/1u",
        *("print " + " ".join(names[start:start + 20]) for start in range(0, len(names), 20)),
        "print idd rz_ohm",
        "ac lin 1 1k 1k",
        "let cc_f = abs(i(vctest))/(2*pi*1e3)",
        "print cc_f",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def amplifier(values, cload):
    """The engine's view of the probed circuit, each device in table mode from its operating point.

    PSP reports its intrinsic capacitances apart from the overlaps and the drain junction,
    so the totals at the gate and the drain add them back.
    """
    def device(key):
        get = lambda quantity: abs(values[f"{key}_{quantity}"])
        return Device(gm=get("gm"), gds=get("gds"), current=get("ids"), gmb=get("gmb"),
                      cgg=get("cgg") + get("cgsol") + get("cgdol"), cgd=get("cgd") + get("cgdol"),
                      cgs=get("cgs") + get("cgsol"), csb=get("csb") + get("cjs"),
                      cdd=get("cdd") + get("cgdol") + get("cjd"), cdg=get("cdg"), sid=get("sid"),
                      sfl=get("sfl"))

    return TwoStage(pair=device("m2"), mirror=device("m4"), tail=device("m5"), driver=device("m6"),
                    source=device("m7"), cc=values["cc_f"], cl=cload, rz=values["rz_ohm"])


def hand(values, cload):
    get = lambda key, quantity: abs(values[f"{key}_{quantity}"])
    amp = amplifier(values, cload)
    white, flicker = noise.input_noise_parts(amp)
    return {
        "gm1_id": get("m1", "gm") / get("m1", "ids"),
        "gm3_id": get("m3", "gm") / get("m3", "ids"),
        "gm6_id": get("m6", "gm") / get("m6", "ids"),
        "gain_db": two_stage.decibels(two_stage.dc_gain(amp)),
        "ugbw_mhz": two_stage.unity_gain_frequency(amp) / (2 * math.pi) / 1e6,
        "pm_deg": two_stage.phase_margin(amp),
        "thermal_nv": math.sqrt(white) * 1e9,
        "flicker_nv": math.sqrt(flicker / 1e5) * 1e9,
        "noise_nv": math.sqrt(noise.density(white, flicker, 1e5)) * 1e9,
        "cmrr_db": two_stage.decibels(two_stage.cmrr(amp)),
        "slew_vus": two_stage.slew_rate(amp) / 1e6,
        "pair_margin_mv": min(get(key, "vds") - get(key, "vdss") for key in ("m1", "m2")) * 1e3,
        "tail_margin_mv": (get("m5", "vds") - get("m5", "vdss")) * 1e3,
        "inv_gm6_ohm": 1 / amp.driver.gm,
        "idd_ua": values["idd"] * 1e6,
    }


def point(job):
    deck, netlist, corner, temp = job
    values = simulate(deck, netlist, corner=corner, temp=temp, name=f"first_cut.{corner.name}.{temp}")
    low = simulate(deck, netlist, corner=dataclasses.replace(corner, res="bcs"), temp=temp,
                   name=f"first_cut.{corner.name}.{temp}.bcs")
    figures = hand(values, corner.params.get("cload", 2e-12))
    figures["rz_bcs_ohm"] = low["rz_ohm"]

    # BENCHES
    ac = simulate(BENCHES / "ac.sp", netlist, corner=corner, temp=temp, name=f"first_cut.{corner.name}.{temp}.ac")
    density = simulate(BENCHES / "noise.sp", netlist, corner=corner, temp=temp,
                       name=f"first_cut.{corner.name}.{temp}.noise")
    figures.update(bench_gain_db=ac["gain_db"], bench_ugbw_mhz=ac["ugbw_mhz"], bench_pm_deg=ac["pm_deg"],
                   bench_noise_nv=density["vn_100k_nv"])
    return corner.name, temp, figures


COLUMNS = [
    ("gm1_id", "gm/ID M1", "{:.1f}"), ("gm3_id", "gm/ID M3", "{:.1f}"), ("gm6_id", "gm/ID M6", "{:.1f}"),
    ("idd_ua", "IDD (uA)", "{:.0f}"), ("gain_db", "gain (dB)", "{:.1f}"), ("bench_gain_db", "gain, ac bench (dB)", "{:.1f}"),
    ("ugbw_mhz", "UGBW (MHz)", "{:.1f}"), ("bench_ugbw_mhz", "UGBW, ac bench (MHz)", "{:.1f}"),
    ("pm_deg", "PM (deg)", "{:.1f}"), ("bench_pm_deg", "PM, ac bench (deg)", "{:.1f}"),
    ("thermal_nv", "thermal (nV/rtHz)", "{:.1f}"), ("flicker_nv", "flicker (nV/rtHz)", "{:.1f}"),
    ("noise_nv", "noise (nV/rtHz)", "{:.1f}"), ("bench_noise_nv", "noise, noise bench (nV/rtHz)", "{:.1f}"),
    ("cmrr_db", "CMRR (dB)", "{:.1f}"), ("slew_vus", "slew (V/us)", "{:.1f}"),
    ("pair_margin_mv", "M1, M2 VSD-VDsat (mV)", "{:.0f}"), ("tail_margin_mv", "M5 VSD-VDsat (mV)", "{:.0f}"),
    ("inv_gm6_ohm", "1/gm6 (ohm)", "{:.0f}"), ("rz_bcs_ohm", "Rz at bcs (ohm)", "{:.0f}"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="operating-point probe and hand figures of the first-cut Miller OTA")
    parser.add_argument("--record", default="build/design/miller_ota/sizes.toml")
    parser.add_argument("--netlist", default="build/xschem/miller_ota.spice")
    parser.add_argument("--out", default="doc/miller_ota/first_cut_probe.md")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    record = load(args.record)
    deck = Path("build/studies/first_cut_probe.sp")
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(probe_deck(record))
    table = corners()
    jobs = [(deck, args.netlist, table[name], temp) for name in ("tt", "ss", "ff") for temp in TEMPS]
    with ProcessPoolExecutor(args.jobs) as pool:
        results = list(pool.map(point, jobs))

    lines = [
        "<!-- Generated by python -m suwen.studies.first_cut (make first-cut) from the schematic netlist. Do not edit. -->",
        "",
        "Hand figures are the engine's, in table mode, from each device's operating point. "
        "Bench figures are ngspice's on the same netlist.",
        "",
        "| Figure | " + " | ".join(f"{name} {temp} C" for name, temp, _ in results) + " |",
        "|---|" + "---|" * len(results),
    ]
    for key, title, form in COLUMNS:
        lines.append(f"| {title} | " + " | ".join(form.format(figures[key]) for _, _, figures in results) + " |")
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
