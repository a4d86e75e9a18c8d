from pathlib import Path

import pytest

from suwen.record import MIM_UNIT_MAX_UM2, load
from suwen.sizing.miller_ota import Parameters
from suwen.studies import records

ROOT = Path(__file__).parent.parent
FOLDER = ROOT / records.FOLDER
# The pair's well record is named for the net it moves to, vdd while the default ties the well to tail.
WELL = f"well_{records.pair_well(load(ROOT / records.DEFAULT))[0]}"
DERIVED = ("fingers_halved", "fingers_doubled", "pair_x4", "bias_odd", "cc_0p5pf", "cc_three_units", "rz_least",
           "rz_greatest", WELL)


@pytest.fixture(scope="module")
def capacitor():
    return records.capacitor_at_typ()


@pytest.fixture(scope="module")
def generated(capacitor):
    return records.derived_texts(capacitor=capacitor)


def committed(name):
    return (FOLDER / name).read_text()


# COMMITTED RECORDS
def test_folder_holds_the_generated_records():
    expected = {f"{spec.stem}.toml" for spec in records.SPECS} | {f"{name}.toml" for name in DERIVED}
    assert {path.name for path in FOLDER.glob("*.toml")} == expected


def test_derived_records_match_the_committed_default(generated):
    assert set(generated) == {f"{name}.toml" for name in DERIVED}
    stale = [name for name, text in generated.items() if committed(name) != text]
    assert not stale, f"{', '.join(stale)} differ from what make records writes from {records.DEFAULT}"


@pytest.mark.parametrize("path", sorted(FOLDER.glob("*.toml")), ids=lambda path: path.stem)
def test_every_record_loads(path):
    assert load(path).name == "miller_ota"


@pytest.mark.parametrize("spec", records.SPECS, ids=lambda spec: spec.stem)
def test_sized_records_name_their_specification(spec):
    first = committed(f"{spec.stem}.toml").splitlines()[0]
    assert first == records.SIZED_HEADER.format(spec=spec)


# VARIANTS
def test_halved_fingers_keep_each_multiple():
    default = load(ROOT / records.DEFAULT)
    halved = load(FOLDER / "fingers_halved.toml")
    for name, device in halved.devices.items():
        if not device.model.startswith("sg13"):
            continue
        step = default.finger_step(name)
        assert device.ng % step == 0 and device.ng >= step
        assert abs(device.ng - default.devices[name].ng / 2) <= step / 2
        assert device.finger_um == pytest.approx(default.devices[name].finger_um)


@pytest.mark.parametrize("count, step, expected", [
    (46, 4, 48), (45.9, 4, 44), (3, 2, 4), (2.9, 2, 2), (1, 2, 2), (18.5, 1, 19), (18.4, 1, 18), (0.5, 1, 1),
])
def test_rounding_to_a_multiple(count, step, expected):
    assert records.rounded(count, step) == expected


def test_roles_quote_the_new_counts():
    halved = load(FOLDER / "fingers_halved.toml").devices
    assert halved["m5"].role == f"tail current source, {halved['m5'].ng} fingers to the {halved['m8'].ng} of m8"
    assert halved["m7"].role.endswith(f"{halved['m7'].ng} fingers to the {halved['m8'].ng} of m8")


def test_pair_times_four():
    default, four = load(ROOT / records.DEFAULT), load(FOLDER / "pair_x4.toml")
    for name in default.pair:
        assert four.devices[name].ng == 4 * default.devices[name].ng
    for name in set(default.devices) - set(default.pair):
        assert four.devices[name] == default.devices[name]


def test_bias_counts_made_odd_keep_their_ratios():
    default, odd = load(ROOT / records.DEFAULT), load(FOLDER / "bias_odd.toml")
    names = records.bias_mirror(default)
    assert names == ["m5", "m7", "m8"]
    for name in names:
        device = odd.devices[name]
        assert device.ng % 2 == 1
        assert abs(device.ng - records.BIAS_ODD * default.devices[name].ng) <= 1
        assert device.finger_um == pytest.approx(default.devices[name].finger_um)
    for name in ("m5", "m7"):
        assert odd.devices[name].role.endswith(f"{odd.devices[name].ng} fingers to the {odd.devices['m8'].ng} of m8")
        ratio = odd.devices[name].ng / odd.devices["m8"].ng
        assert ratio == pytest.approx(default.devices[name].ng / default.devices["m8"].ng, rel=0.02)
    for name in set(default.devices) - set(names):
        assert odd.devices[name] == default.devices[name]


def test_capacitor_variants(capacitor):
    half = load(FOLDER / "cc_0p5pf.toml").devices["cc"]
    assert half.units == 1 and half.w_um == half.l_um
    assert abs(half.w_um - capacitor.side_um(0.5e-12)) <= 0.05 + 1e-9
    three = load(FOLDER / "cc_three_units.toml").devices["cc"]
    assert three.units == 3 and three.w_um * three.l_um == MIM_UNIT_MAX_UM2


def test_resistor_bounds():
    least, greatest = Parameters().rz_lengths
    assert load(FOLDER / "rz_least.toml").devices["rz"].l_um == least
    assert load(FOLDER / "rz_greatest.toml").devices["rz"].l_um == greatest


def test_pair_well_moves_to_the_other_net():
    default, moved = load(ROOT / records.DEFAULT), load(FOLDER / f"{WELL}.toml")
    net = WELL.removeprefix("well_")
    tail, vdd = default.devices[default.pair[0]].pins["s"], default.devices["m5"].pins["s"]
    assert {default.devices[default.pair[0]].pins["b"], net} == {tail, vdd}
    for name, device in default.devices.items():
        if name in default.pair:
            assert moved.devices[name].pins == {**device.pins, "b": net}
        else:
            assert moved.devices[name] == device


def test_pair_well_moves_back():
    default = load(ROOT / records.DEFAULT)
    there, moved = records.pair_well(default)
    back, returned = records.pair_well(moved)
    assert back != there
    assert returned.devices == default.devices


def test_missing_default_fails(tmp_path):
    with pytest.raises(records.RecordsError, match="no such sizing record"):
        records.derived_texts(tmp_path / "none.toml", capacitor=object())
