import json
import math
import shutil

import numpy as np
import pytest

from suwen.cli import main
from suwen.tables import raw, store, sweep
from suwen.tables.grid import BIAS_ONLY, GRID, MODELS, PSP_SUMS, Grid, Sweep
from suwen.tables.lookup import Tables, greatest_index, nearest
from suwen.tables.store import TableError

SMALL = Grid(lengths_um=(0.5, 1.0, 2.0), vgs=Sweep(0.0, 1.2, 0.02), vds=(Sweep(0.1, 0.3, 0.1), Sweep(0.5, 0.9, 0.2)),
             vsb=(0.0, 0.4), temperatures=(27.0, 125.0))


# SYNTHETIC TABLES
# An EKV-like device with a leakage floor, so gm/ID rises to a peak and then falls.
def synthetic(grid, early=10.0, threshold=0.4):
    vgs = grid.vgs_values
    length = np.asarray(grid.lengths_um)[None, :, None, None, None]
    vds = grid.vds_values[None, None, None, :, None]
    vsb = np.asarray(grid.vsb)[None, None, :, None, None]
    temperature = np.asarray(grid.temperatures)[:, None, None, None, None]
    thermal = 0.0259 * (temperature + 273.15) / 300.15
    slope = 1.3
    vth = threshold + 0.2 * vsb + 0 * vds + 0 * length
    drive = np.log1p(np.exp((vgs - vth) / (2 * slope * thermal))) ** 2
    id_ = 1e-6 / length * drive * (1 + vds / early) + 1e-14
    gm = 1e-6 / length * 2 * np.log1p(np.exp((vgs - vth) / (2 * slope * thermal))) \
        / (1 + np.exp(-(vgs - vth) / (2 * slope * thermal))) / (2 * slope * thermal) * (1 + vds / early)
    arrays = {}
    for device in MODELS:
        values = {
            "id": id_, "gm": gm, "gds": id_ / (early * length + vds), "gmb": 0.2 * gm,
            "cgg": 1e-15 * length * (1 + 0 * vgs), "cgs": 0.7e-15 * length + 0 * vgs, "cgd": 0.2e-15 + 0 * id_,
            "cdd": 0.5e-15 + 0 * id_, "cdg": 0.3e-15 * length + 0 * vgs, "csb": 0.4e-15 + 0 * id_,
            "vdsat": 0.1 + 0 * id_, "sid": 4 * 1.38e-23 * 300 * gm, "sfl": 1e-20 * id_ / length,
        }
        for name in PSP_SUMS:
            arrays[f"{device}_{name}"] = np.broadcast_to(values[name], grid.shape)
        arrays[f"{device}_vth"] = np.broadcast_to(vth[..., 0], grid.shape[:-1])
    return arrays


def meta(corner, grid):
    return {"kit": store.KIT, "corner": corner, "grid": grid.as_dict(), "ngspice": "45",
            "model_hash": "0" * 64, "deck_hash": "0" * 64}


@pytest.fixture
def folder(tmp_path):
    store.write(tmp_path / "tt.npz", synthetic(SMALL), meta("tt", SMALL))
    store.write(tmp_path / "ss.npz", synthetic(SMALL, early=5.0), meta("ss", SMALL))
    return tmp_path


# GRID
def test_plan_grid():
    assert GRID.lengths_um == (0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 3.0, 5.0)
    assert len(GRID.vgs_values) == 67 and GRID.vgs_values[-1] == pytest.approx(1.32)
    assert list(GRID.vds_values[:12]) == pytest.approx([0.025 * step for step in range(1, 13)])
    assert list(GRID.vds_values[12:]) == pytest.approx([0.4 + 0.1 * step for step in range(10)])
    assert GRID.vsb == (0.0, 0.4, 0.8) and GRID.temperatures == (-40.0, 27.0, 125.0)


def test_overlapping_vds_segments_fail():
    with pytest.raises(ValueError, match="VDS segments"):
        Grid(vds=(Sweep(0.025, 0.3, 0.025), Sweep(0.3, 1.3, 0.1))).vds_values


# DECK
def test_deck_loads_the_models_once_and_keeps_polarities_apart():
    text = sweep.deck("ss")
    assert text.count(".lib cornerMOSlv.lib") == 1 and ".lib cornerMOSlv.lib mos_ss" in text
    for index, length in enumerate(GRID.lengths_um):
        assert f"xn{index} dn gn 0 bn sg13_lv_nmos w=2u l={length:g}u ng=1" in text
        assert f"xp{index} dp gp 0 bp sg13_lv_pmos w=2u l={length:g}u ng=1" in text
    assert "egp gp 0 gn 0 -1" in text and "edp dp 0 dn 0 -1" in text
    assert "foreach temperature -40 27 125" in text and "option temp=$temperature" in text
    assert "dc vgn 0 1.32 0.02 vdn 0.025 0.3 0.025" in text and "dc vgn 0 1.32 0.02 vdn 0.4 1.3 0.1" in text


def test_unknown_corner_fails():
    with pytest.raises(sweep.SweepError, match="'nocorner'"):
        sweep.corners_list(["tt", "nocorner"])


# RAW FILES
def raw_file(path, names, rows, data=None, flags="real"):
    header = (f"Title: case\nPlotname: DC transfer characteristic\nFlags: {flags}\nNo. Variables: {len(names)}\n"
              f"No. Points: {rows}\nVariables:\n"
              + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)) + "Binary:\n")
    data = np.arange(rows * len(names), dtype="<f8") if data is None else data
    path.write_bytes(header.encode() + data.tobytes())
    return path


def test_raw_reader_unwraps_names(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["v(v-sweep)", "i(@n.x1.m[ids])", "@n.x1.m[gm]"], 2)
    vectors = raw.read(path, points=2)
    assert list(vectors["@n.x1.m[ids]"]) == [1.0, 4.0] and list(vectors["@n.x1.m[gm]"]) == [2.0, 5.0]


def test_truncated_raw_file_fails(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["a", "b"], 3, data=np.zeros(5))
    with pytest.raises(raw.RawError, match="a.raw.*truncated"):
        raw.read(path)


def test_raw_file_with_other_point_count_fails(tmp_path):
    with pytest.raises(raw.RawError, match="3 points, expected 4"):
        raw.read(raw_file(tmp_path / "a.raw", ["a"], 3), points=4)


def test_complex_raw_file_fails(tmp_path):
    with pytest.raises(raw.RawError, match="flags 'complex'"):
        raw.read(raw_file(tmp_path / "a.raw", ["a"], 1, flags="complex"))


def test_raw_file_without_data_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: case\nFlags: real\n")
    with pytest.raises(raw.RawError, match="no binary data"):
        raw.read(path)


# FILES
def test_table_round_trip(folder):
    written, grid, arrays = store.read(folder / "tt.npz")
    assert grid == SMALL and written["corner"] == "tt" and written["generator"].startswith("suwen.tables")
    assert arrays["nmos_gm"].dtype == np.float32 and arrays["pmos_vth"].shape == SMALL.shape[:-1]


def test_truncated_table_names_the_file(folder):
    path = folder / "tt.npz"
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(TableError, match=r"tt\.npz: unreadable or truncated"):
        store.read(path)
    with pytest.raises(TableError, match=r"tt\.npz"):
        Tables(folder).lookup("nmos", "tt", 27, 10, 1.0, 0.2)


def test_missing_quantity_names_the_file_and_quantity(folder):
    arrays = synthetic(SMALL)
    del arrays["pmos_sfl"]
    path = folder / "tt.npz"
    with open(path, "wb") as handle:
        np.savez_compressed(handle, meta=np.array(json.dumps(meta("tt", SMALL))),
                            **{key: np.asarray(value, np.float32) for key, value in arrays.items()})
    with pytest.raises(TableError, match=r"tt\.npz: quantity pmos_sfl is missing"):
        store.read(path)


def test_table_off_its_grid_fails(folder):
    arrays = synthetic(SMALL)
    arrays["nmos_gm"] = arrays["nmos_gm"][:, :2]
    store.write(folder / "tt.npz", arrays, meta("tt", SMALL))
    with pytest.raises(TableError, match="nmos_gm has shape"):
        store.read(folder / "tt.npz")


def test_table_without_metadata_fails(tmp_path):
    path = tmp_path / "tt.npz"
    np.savez(path, nmos_gm=np.zeros(3, np.float32))
    with pytest.raises(TableError, match="no metadata block"):
        store.read(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match=r"ff\.npz: no such table"):
        Tables(tmp_path).lookup("nmos", "ff", 27, 10, 1.0, 0.2)


def test_table_holding_another_corner_fails(folder):
    shutil.copy(folder / "tt.npz", folder / "ff.npz")
    with pytest.raises(TableError, match="holds corner 'tt', not 'ff'"):
        Tables(folder).corner("ff")


def test_stale_reasons(folder):
    wanted = meta("tt", SMALL)
    assert store.stale(folder / "tt.npz", wanted) is None
    assert store.stale(folder / "tt.npz", dict(wanted, model_hash="1" * 64)) == "model_hash changed"
    assert store.stale(folder / "tt.npz", dict(wanted, ngspice="46")) == "ngspice changed"
    assert store.stale(folder / "nothing.npz", wanted) == "missing"


# LOOKUP
def test_lookup_returns_the_requested_gm_id(folder):
    table = Tables(folder).device("nmos", "tt", 27)
    for gm_id in (6.0, 12.0, 20.0):
        point = table.lookup(gm_id, 1.0, 0.2, 0.0)
        assert point.gm_id == pytest.approx(gm_id, rel=1e-9)
        exact = table.at(point.vgs, 1.0, 0.2, 0.0)
        assert exact.gm_id == pytest.approx(gm_id, rel=0.005)
        assert exact.id_w == pytest.approx(point.id_w, rel=0.005)


def test_lookup_between_lengths_is_a_power_law(folder):
    table = Tables(folder).device("nmos", "tt", 27)
    short, long, middle = (table.lookup(10.0, length, 0.2) for length in (0.5, 1.0, math.sqrt(0.5)))
    assert middle.id_w == pytest.approx(math.sqrt(short.id_w * long.id_w), rel=1e-9)
    assert middle.gm_id == pytest.approx(10.0)
    # cgg grows as L in the synthetic device, so its geometric mean is exact
    assert middle.cgg == pytest.approx(1e-15 * math.sqrt(0.5), rel=1e-6)


def test_derived_figures(folder):
    point = Tables(folder).lookup("nmos", "tt", 27, 10.0, 1.0, 0.3)
    assert point.ft == pytest.approx(point.gm / (2 * math.pi * point.cgg))
    assert point.gm_gds == pytest.approx(point.gm / point.gds)
    device = point.device_at(20e-6)
    assert point.width_um(20e-6) == pytest.approx(20e-6 / point.id_w)
    assert device.current == pytest.approx(20e-6) and device.gm == pytest.approx(10.0 * 20e-6)
    assert device.cgg == pytest.approx(point.cgg * point.width_um(20e-6))


@pytest.mark.parametrize("request_, axis", [
    (dict(length_um=0.4), "length 0.4 lies outside the grid, 0.5 to 2"),
    (dict(length_um=2.1), "length 2.1 lies outside"),
    (dict(vds=0.05), "vds 0.05 lies outside the grid, 0.1 to 0.9"),
    (dict(vds=0.95), "vds 0.95 lies outside"),
    (dict(vsb=0.41), "vsb 0.41 lies outside the grid, 0 to 0.4"),
    (dict(vsb=-0.01), "vsb -0.01 lies outside"),
    (dict(gm_id=40.0), "gm/ID 40 lies outside the grid"),
    (dict(gm_id=0.5), "gm/ID 0.5 lies outside the grid"),
])
def test_lookup_outside_the_grid_names_the_axis(folder, request_, axis):
    bias = dict(gm_id=10.0, length_um=1.0, vds=0.2, vsb=0.0)
    bias.update(request_)
    with pytest.raises(TableError, match=r"tt\.npz: nmos " + axis.replace(".", r"\.").replace("/", "/")):
        Tables(folder).device("nmos", "tt", 27).lookup(**bias)


def test_temperature_off_the_grid_fails(folder):
    with pytest.raises(TableError, match="temperature 25 degC is not on the grid"):
        Tables(folder).device("nmos", "tt", 25)


def test_unknown_device_fails(folder):
    with pytest.raises(TableError, match="unknown device 'nfet'"):
        Tables(folder).device("nfet", "tt", 27)


def test_at_needs_a_grid_length(folder):
    with pytest.raises(TableError, match="0.6 um is not a grid length; the nearest is 0.5 um"):
        Tables(folder).device("nmos", "tt", 27).at(0.6, 0.6, 0.2, 0.0)


# NEAREST AND GREATEST
@pytest.mark.parametrize("value, chosen", [(0.55, 0.5), (0.65, 0.7), (0.6, 0.7), (0.5, 0.5), (0.1, 0.5), (9.0, 0.7)])
def test_nearest_grid_value(value, chosen):
    assert nearest((0.5, 0.7), value) == chosen
    assert nearest((0.7, 0.5), value) == chosen


@pytest.mark.parametrize("values, index", [([1.0, 3.0], 1), ([3.0, 1.0], 0), ([1.0, 3.0, 2.0], 1), ([2.0, 3.0, 3.0, 1.0], 2)])
def test_greatest_index(values, index):
    assert greatest_index(values) == index


def test_peak_found_in_both_orders(folder):
    # the leakage floor puts the gm/ID peak inside the line, so values on the weak side of
    # it must not be returned
    table = Tables(folder).device("nmos", "tt", 27)
    ratio = table.line[1, 0, 1][:, 1] / table.line[1, 0, 1][:, 0]
    peak = greatest_index(ratio)
    assert 0 < peak < len(ratio) - 1
    point = table.lookup(float(ratio[peak]) * 0.99, 1.0, SMALL.vds_values[1], 0.0)
    assert point.vgs > table.vgs[peak]


@pytest.mark.parametrize("pick, corner", [(min, "ss"), (max, "tt")])
def test_worst_corner_in_both_orders(folder, pick, corner):
    tables = Tables(folder)
    point = tables.worst("gm_gds", "nmos", 10.0, 1.0, 0.2, corners=["tt", "ss"], temperatures=[27.0], pick=pick)
    assert point.corner == corner
    point = tables.worst("gm_gds", "nmos", 10.0, 1.0, 0.2, corners=["ss", "tt"], temperatures=[27.0], pick=pick)
    assert point.corner == corner


def test_worst_over_temperature(folder):
    point = Tables(folder).worst("id_w", "nmos", 10.0, 1.0, 0.2, corners=["tt"], pick=max)
    other = Tables(folder).lookup("nmos", "tt", 27.0 if point.temperature == 125.0 else 125.0, 10.0, 1.0, 0.2)
    assert point.id_w > other.id_w


# COMMAND LINE
def test_lookup_command(folder, capsys):
    main(["lookup", "nmos", "--gm-id", "10", "--length", "1", "--vds", "0.2", "--current", "20 uA",
          "--folder", str(folder)])
    out = capsys.readouterr().out
    assert out.startswith("nmos at tt, 27 degC, L 1 um, VDS 0.2 V, VSB 0 V")
    assert "gm/ID           10 1/V" in out and "gm              0.2 mS" in out


def test_lookup_command_refuses_a_current_without_its_unit(folder):
    with pytest.raises(SystemExit, match="--current '20': Cannot convert"):
        main(["lookup", "nmos", "--gm-id", "10", "--length", "1", "--vds", "0.2", "--current", "20",
              "--folder", str(folder)])


def test_lookup_command_outside_the_grid(folder):
    with pytest.raises(SystemExit, match=r"tt\.npz: nmos length 3 lies outside the grid"):
        main(["lookup", "nmos", "--gm-id", "10", "--length", "3", "--vds", "0.2", "--folder", str(folder)])


def test_tables_command_refuses_an_unknown_corner(tmp_path):
    with pytest.raises(SystemExit, match="unknown corner 'nocorner'"):
        main(["tables", "nocorner", "--folder", str(tmp_path)])
    assert not list(tmp_path.iterdir())


# ONE-INTERVAL PCHIP
@pytest.mark.parametrize("shape", [(9,), (9, 3)], ids=["curve", "columns"])
def test_along_is_scipy_pchip(shape):
    from scipy.interpolate import PchipInterpolator

    from suwen.tables.lookup import along

    axis = np.array([0.0, 0.1, 0.25, 0.3, 0.5, 0.55, 0.8, 0.9, 1.2])
    rising = np.exp(3 * axis)
    bumpy = np.sin(7 * axis) + 0.2 * axis
    values = rising if len(shape) == 1 else np.stack([rising, bumpy, -rising], axis=1)
    curve = PchipInterpolator(axis, values)
    for value in (0.0, 0.03, 0.1, 0.27, 0.52, 0.85, 1.05, 1.2):
        assert np.allclose(along(axis, values, value), curve(value), rtol=1e-12, atol=1e-14)
    flat = np.sin(7 * axis)
    assert along(axis, flat, 0.52) == pytest.approx(float(PchipInterpolator(axis, flat)(0.52)), rel=1e-12)


# BETWEEN TWO VSB LINES
# The synthetic device's curves are copies of one another moved by the body effect, 80 mV over the
# 0.4 V step of VSB, so a line aligned by threshold reads the device at the threshold taken. The
# threshold between the lines follows the square root of 0.8 V plus VSB, 52.6 % of the step at 0.2 V.
def synthetic_current(vgs, vth, length=1.0, vds=0.3, early=10.0, temperature=27.0):
    thermal = 0.0259 * (temperature + 273.15) / 300.15
    drive = math.log1p(math.exp((vgs - vth) / (2 * 1.3 * thermal))) ** 2
    return 1e-6 / length * drive * (1 + vds / early) + 1e-14


@pytest.mark.parametrize("vgs", [0.3, 0.44, 0.6, 0.9])
def test_current_between_vsb_lines_follows_the_threshold(folder, vgs):
    table = Tables(folder).device("nmos", "tt", 27.0)
    point = table.at(vgs, 1.0, 0.3, 0.2)
    assert point.vth == pytest.approx(0.4 + 0.08 * (1.0 - math.sqrt(0.8)) / (math.sqrt(1.2) - math.sqrt(0.8)))
    assert point.id_w == pytest.approx(synthetic_current(vgs, point.vth), rel=0.01)


def test_current_on_a_vsb_line_is_the_stored_one(folder):
    table = Tables(folder).device("nmos", "tt", 27.0)
    for vsb in (0.0, 0.4):
        assert table.at(0.5, 1.0, 0.3, vsb).id_w == pytest.approx(synthetic_current(0.5, 0.4 + 0.2 * vsb), rel=1e-9)
