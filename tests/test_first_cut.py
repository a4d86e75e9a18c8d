import math
from pathlib import Path

import pytest

from suwen.engine import two_stage
from suwen.record import load
from suwen.sim import corners, simulate
from suwen.studies.first_cut import DEVICES, QUANTITIES, amplifier, hand, probe_deck

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/xschem/miller_ota.spice"


def synthetic():
    values = {f"{key}_{quantity}": 0.0 for key in DEVICES for quantity in QUANTITIES}
    for key in DEVICES:
        values.update({f"{key}_ids": 40e-6, f"{key}_gm": 0.6e-3, f"{key}_gds": 10e-6, f"{key}_cgg": 1e-13,
                       f"{key}_cdd": 1e-14, f"{key}_vds": 0.4, f"{key}_vdss": 0.1})
    values.update({"m6_gm": 2e-3, "m6_gds": 40e-6, "m7_gds": 10e-6, "m2_sid": 4e-24, "m4_sid": 2e-24,
                   "m2_sfl": 1e-18, "m4_sfl": 5e-19, "m5_vds": 0.3, "m5_vdss": 0.2, "m2_vds": 0.35,
                   "cc_f": 4e-12, "rz_ohm": 1500.0, "idd": 250e-6})
    return values


def test_hand_figures_of_a_made_up_point():
    figures = hand(synthetic(), 2e-12)

    # gm2/(gds2 + gds4) = 30 and gm6/(gds6 + gds7) = 40
    assert figures["gain_db"] == pytest.approx(20 * math.log10(30 * 40))
    solved = two_stage.solved_unity_gain_frequency(amplifier(synthetic(), 2e-12))
    assert figures["ugbw_mhz"] == pytest.approx(solved / (2 * math.pi) / 1e6, rel=0.03)
    assert figures["flicker_nv"] == pytest.approx(math.sqrt(2 * 1.5e-18 / 1e5) / 0.6e-3 * 1e9, rel=0.01)
    assert figures["thermal_nv"] == pytest.approx(math.sqrt(2 * 6e-24) / 0.6e-3 * 1e9, rel=0.01)
    assert figures["pair_margin_mv"] == pytest.approx(250)
    assert figures["tail_margin_mv"] == pytest.approx(100)


def test_amplifier_takes_each_role_from_its_device():
    values = synthetic()
    values.update({"m2_gm": 0.61e-3, "m4_gds": 11e-6, "m5_gds": 2e-6, "m6_cgg": 3e-13, "m7_cdd": 5e-14})
    amp = amplifier(values, 2e-12)
    assert (amp.pair.gm, amp.mirror.gds, amp.tail.gds) == (0.61e-3, 11e-6, 2e-6)
    assert (amp.driver.cgg, amp.source.cdd, amp.cc, amp.rz) == (3e-13, 5e-14, 4e-12, 1500.0)


@pytest.mark.parametrize("first, second", [("m1", "m2"), ("m2", "m1")])
def test_pair_margin_takes_the_smaller_side_in_both_orders(first, second):
    values = synthetic()
    values[f"{first}_vds"], values[f"{second}_vds"] = 0.2, 0.45
    assert hand(values, 2e-12)["pair_margin_mv"] == pytest.approx(100)


def test_zero_moves_with_rz_against_one_over_gm6():
    values = synthetic()
    values["rz_ohm"] = 1 / 2e-3 * 1.001
    barely = hand(values, 2e-12)["pm_deg"]
    values["rz_ohm"] = 3000.0
    assert hand(values, 2e-12)["pm_deg"] > barely


def test_missing_quantity_fails():
    values = synthetic()
    del values["m6_gds"]
    with pytest.raises(KeyError):
        hand(values, 2e-12)


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make netlist")
    record = load(ROOT / "design/miller_ota/sizes.toml")
    deck = tmp_path_factory.mktemp("probe") / "probe.sp"
    deck.write_text(probe_deck(record))
    return simulate(deck, NETLIST, corner=corners()["tt"], name="first_cut_test"), record


def test_passive_replicas_against_the_kit_formulas(probe):
    values, record = probe
    rz, cc = record.devices["rz"], record.devices["cc"]
    # rppd: 260 ohm/sq over the effective width, plus 35 ohm um per head
    sheet = 260 * rz.l_um / (rz.w_um + 0.006) + 2 * 35 / rz.w_um
    assert values["rz_ohm"] == pytest.approx(sheet, rel=0.02)
    # cmim: 1.5 fF/um2, the perimeter adding well under 1 %
    assert values["cc_f"] == pytest.approx(1.5e-15 * cc.w_um * cc.l_um, rel=0.01)


def test_saturation_voltage_against_two_over_gm_id(probe):
    # 2/(gm/ID) holds near strong inversion, so the devices biased at gm/ID 11 are compared. The
    # sized pair sits near gm/ID 23, where VDsat tends to a few kT/q instead.
    values, _ = probe
    for key in ("m3", "m5"):
        estimate = 2 / (values[f"{key}_gm"] / abs(values[f"{key}_ids"]))
        assert values[f"{key}_vdss"] == pytest.approx(estimate, rel=0.3)


def test_hand_noise_against_the_noise_bench(probe):
    values, _ = probe
    predicted = hand(values, 2e-12)["noise_nv"]
    bench = simulate(ROOT / "benches/miller_ota/noise.sp", NETLIST, corner=corners()["tt"], name="first_cut_noise")
    assert predicted == pytest.approx(bench["vn_100k_nv"], rel=0.1)


def test_prediction_against_the_benches_at_tt(probe):
    # the engine in table mode against ngspice on the schematic netlist
    values, _ = probe
    predicted = hand(values, 2e-12)
    ac = simulate(ROOT / "benches/miller_ota/ac.sp", NETLIST, corner=corners()["tt"], name="first_cut_ac")
    gain_ratio = 10 ** ((predicted["gain_db"] - ac["gain_db"]) / 20)
    assert 1 / 1.5 < gain_ratio < 1.5
    assert 1 / 1.5 < predicted["ugbw_mhz"] / ac["ugbw_mhz"] < 1.5
    assert predicted["pm_deg"] == pytest.approx(ac["pm_deg"], abs=2.0)
