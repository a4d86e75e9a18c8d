import dataclasses
import re
import subprocess
import sys
from pathlib import Path

import pytest

from suwen.cli import main
from suwen.spec import SpecError, compare_with_limits, load, ureg

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs/miller_ota.toml"
LIMITS = ROOT / "signoff/miller_ota.limits.toml"
TEXT = SPEC.read_text()
CONDITIONS_TABLE = TEXT[TEXT.index("[conditions]"):TEXT.index("# BINDING TARGETS")]
STRETCH_TABLES = TEXT[TEXT.index("# STRETCH TARGETS"):]
RANGES_TABLE = TEXT[TEXT.index("[ranges]"):TEXT.index("# BINDING TARGETS")]
LIMITS_TEXT = LIMITS.read_text()
STARTUP_ROW = LIMITS_TEXT[LIMITS_TEXT.index('[[spec]]\nname = "startup"'):LIMITS_TEXT.index("# STRETCH ROWS")]


def variant(tmp_path, *changes, source=SPEC):
    text = source.read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / source.name
    path.write_text(text)
    return path


def test_committed_specification_loads():
    spec = load(SPEC)
    assert spec.block == "miller_ota"
    assert spec.supply == ureg.Quantity(1.2, "V")
    assert (spec.supply_min.to("V").magnitude, spec.supply_max.to("V").magnitude) == (1.08, 1.32)
    assert [t.to("degC").magnitude for t in spec.temperatures] == [-40, 27, 125]
    assert spec.corners == ("tt", "ss", "ff")
    assert spec.load.to("pF").magnitude == pytest.approx(2)
    assert spec.common_mode.to("V").magnitude == pytest.approx(0.3)
    assert spec.bias_current.to("uA").magnitude == pytest.approx(10)
    names = [target.name for target in spec.targets()]
    assert names == ["dc_gain", "ugbw", "phase_margin", "noise_100k", "supply_current", "offset_3sigma", "startup",
                     "cmrr_1k", "psrr_1k", "slew_rate", "noise_integrated", "area"]
    assert [target.stretch for target in spec.targets()] == [False] * 7 + [True] * 5


def test_committed_targets():
    spec = load(SPEC)
    assert spec.dc_gain.limit == ureg.Quantity(55, "dB") and spec.dc_gain.bound == "min"
    assert spec.ugbw.limit.to("Hz").magnitude == pytest.approx(10e6)
    assert spec.noise_100k.unit == "nV/rtHz" and spec.noise_100k.limit.magnitude == 25
    assert spec.noise_100k.frequency.to("Hz").magnitude == pytest.approx(1e5)
    offset = spec.offset_3sigma
    assert (offset.bound, offset.limit.magnitude, offset.unit) == ("magnitude", 5, "mV")
    assert (offset.statistic, offset.samples) == ("3sigma", 40)
    assert [f.to("Hz").magnitude for f in spec.noise_integrated.band] == pytest.approx([1, 1e6])
    assert spec.area.temperatures == () and spec.area.figure == "miller_ota.area_um2"
    assert spec.area.corners == ("tt", "ss", "ff")
    assert spec.slew_rate.limit.to("V/s").magnitude == pytest.approx(10e6)
    with pytest.raises(dataclasses.FrozenInstanceError):
        spec.ugbw.limit = ureg.Quantity(1, "MHz")


@pytest.mark.parametrize("changes, check", [
    ([('max = "25 nV/rtHz"', 'max = "0.025 uV/Hz**0.5"')], lambda s: s.noise_100k.limit.magnitude == pytest.approx(25)),
    ([('min = "60 deg"', 'min = "1.5 rad"')], lambda s: s.phase_margin.limit.magnitude == pytest.approx(85.944, abs=1e-3)),
    ([('temperatures = ["-40 degC", "27 degC", "125 degC"]', 'temperatures = ["300.15 K"]')],
     lambda s: s.temperatures[0].magnitude == pytest.approx(27)),
    ([('max = "10000 um2"', 'max = "0.01 mm**2"')], lambda s: s.area.limit.magnitude == pytest.approx(10000)),
    ([('min = "10 MHz"\n', 'min = "10 MHz"\ncorners = ["ff", "tt"]\n')], lambda s: s.ugbw.corners == ("ff", "tt")),
])
def test_other_units_and_corners_load(tmp_path, changes, check):
    assert check(load(variant(tmp_path, *changes)))


# BAD INPUT
def test_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(SpecError, match="no such specification") as error:
        load(path)
    assert str(path) in str(error.value)


def test_garbled_toml(tmp_path):
    path = tmp_path / "miller_ota.toml"
    path.write_text(TEXT[:200] + "\n[target.ugbw\n")
    with pytest.raises(SpecError, match="not valid TOML") as error:
        load(path)
    assert str(path) in str(error.value)


BAD = [
    # missing and unknown tables and fields
    ([(CONDITIONS_TABLE, "")], "conditions", "missing table"),
    ([(CONDITIONS_TABLE, ""), ('block = "miller_ota"\n', 'block = "miller_ota"\nconditions = "tt"\n')],
     "conditions", "is not a table"),
    ([('load = "2 pF"\n', "")], "conditions.load", "missing field"),
    ([('block = "miller_ota"\n', "")], "block", "missing field"),
    ([('block = "miller_ota"', 'block = "nokit"')], "block", "'nokit' is not 'miller_ota'"),
    ([('[target.ugbw]\nmin = "10 MHz"\n', "")], "target.ugbw", "missing table"),
    ([(STRETCH_TABLES, "")], "stretch", "missing table"),
    ([('[target.ugbw]\nmin = "10 MHz"\n', ""), ("[target.dc_gain]", '[target]\nugbw = "10 MHz"\n\n[target.dc_gain]')],
     "target.ugbw", "is not a table"),
    ([('block = "miller_ota"\n', 'block = "miller_ota"\nowner = "x"\n')], "owner", "unknown field"),
    ([("[target.dc_gain]", "[extra]\nx = 1\n\n[target.dc_gain]")], "extra", "unknown table"),
    ([('load = "2 pF"\n', 'load = "2 pF"\nrload = "1 Mohm"\n')], "conditions.rload", "unknown field"),
    ([("[target.dc_gain]", '[target.nokit]\nmin = "1 dB"\n\n[target.dc_gain]')], "target.nokit", "unknown target"),
    ([("[target.ugbw]", "[stretch.ugbw]")], "stretch.ugbw", r"binding target and belongs under \[target\]"),
    ([("[stretch.area]", "[target.area]")], "target.area", r"stretch target and belongs under \[stretch\]"),
    ([('min = "10 MHz"\n', 'min = "10 MHz"\nweight = 2\n')], "target.ugbw.weight", "unknown field"),
    ([('min = "10 V/us"\n', 'min = "10 V/us"\nfrequency = "1 kHz"\n')], "stretch.slew_rate.frequency", "unknown field"),
    ([('max = "10000 um2"\n', 'max = "10000 um2"\ntemperatures = ["27 degC"]\n')],
     "stretch.area.temperatures", "unknown field"),
    ([('min = "55 dB"', 'max = "55 dB"')], "target.dc_gain.max", "takes 'min', not 'max'"),
    ([('max = "25 nV/rtHz"', 'min = "25 nV/rtHz"')], "target.noise_100k.min", "takes 'max', not 'min'"),
    ([('max = "5 mV"', 'min = "-5 mV"\nmax = "5 mV"')], "target.offset_3sigma.min", "takes 'max', which bounds its magnitude"),
    ([('min = "55 dB"\n', "")], "target.dc_gain.min", "missing field"),
    ([('frequency = "100 kHz"\n', "")], "target.noise_100k.frequency", "missing field"),
    ([('min = "80 dB"\nfrequency = "1 kHz"\n', 'min = "80 dB"\n')], "stretch.cmrr_1k.frequency", "missing field"),
    ([('statistic = "3sigma"\n', "")], "target.offset_3sigma.statistic", "missing field"),
    ([("samples = 40\n", "")], "target.offset_3sigma.samples", "missing field"),
    ([('band = ["1 Hz", "1 MHz"]\n', "")], "stretch.noise_integrated.band", "missing field"),
    # units
    ([('load = "2 pF"', "load = 2e-12")], "conditions.load", "has no unit"),
    ([('min = "10 MHz"', 'min = "10"')], "target.ugbw.min", "has no unit"),
    ([('min = "60 deg"', 'min = "60"')], "target.phase_margin.min", "has no unit"),
    ([('min = "60 deg"', "min = 60")], "target.phase_margin.min", "has no unit"),
    ([('min = "60 deg"', 'min = "60 dB"')], "target.phase_margin.min", "is not an angle"),
    ([('min = "60 deg"', 'min = "60 percent"')], "target.phase_margin.min", "is not an angle"),
    ([('min = "55 dB"', 'min = "55"')], "target.dc_gain.min", "has no unit"),
    ([('min = "55 dB"', 'min = "55 percent"')], "target.dc_gain.min", "is not in dB"),
    ([('min = "55 dB"', 'min = "55 deg"')], "target.dc_gain.min", "is not in dB"),
    ([('min = "80 dB"', 'min = "80 Np"')], "stretch.cmrr_1k.min", "is not in dB"),
    ([('min = "10 MHz"', 'min = "10 MV"')], "target.ugbw.min", "cannot be expressed in MHz"),
    ([('max = "25 nV/rtHz"', 'max = "25 nV/Hz"')], "target.noise_100k.max", "cannot be expressed in nV/rtHz"),
    ([('max = "10000 um2"', 'max = "10000 um"')], "stretch.area.max", "cannot be expressed in um2"),
    ([('load = "2 pF"', 'load = "2 pH"')], "conditions.load", "cannot be expressed in F"),
    ([('supply = "1.2 V"', 'supply = "1.2 A"')], "conditions.supply", "cannot be expressed in V"),
    ([('"27 degC"', '"27 V"')], "conditions.temperatures", "cannot be expressed in degC"),
    ([('"27 degC"', '"27 delta_degC"')], "conditions.temperatures", "cannot be expressed in degC"),
    ([('temperatures = ["-40 degC", "27 degC", "125 degC"]', "temperatures = [-40, 27, 125]")],
     "conditions.temperatures", "has no unit"),
    ([('load = "2 pF"', 'load = "2 nokit"')], "conditions.load", "unknown unit 'nokit'"),
    ([('load = "2 pF"', 'load = "2 pF/"')], "conditions.load", "is not a unit"),
    ([('load = "2 pF"', 'load = "pF"')], "conditions.load", "is not a number, a space and a unit"),
    ([('load = "2 pF"', 'load = "2pF"')], "conditions.load", "is not a number, a space and a unit"),
    ([('load = "2 pF"', 'load = ["2 pF"]')], "conditions.load", "is not a string"),
    # not finite
    ([('supply = "1.2 V"', 'supply = "nan V"')], "conditions.supply", "not finite"),
    ([('min = "10 MHz"', 'min = "inf MHz"')], "target.ugbw.min", "not finite"),
    ([('load = "2 pF"', 'load = "-inf pF"')], "conditions.load", "not finite"),
    ([('max = "20 uV"', 'max = "1e400 uV"')], "stretch.noise_integrated.max", "not finite"),
    # supply
    ([('supply = "1.2 V"', 'supply = "1.33 V"')], "conditions.supply", r"outside \(0, 1.32\] V"),
    ([('supply = "1.2 V"', 'supply = "0 V"')], "conditions.supply", r"outside \(0, 1.32\] V"),
    ([('supply_min = "1.08 V"', 'supply_min = "1.21 V"')], "conditions.supply_min", r"outside \(0, 1.2\] V"),
    ([('supply_min = "1.08 V"', 'supply_min = "0 V"')], "conditions.supply_min", r"outside \(0, 1.2\] V"),
    ([('supply_max = "1.32 V"', 'supply_max = "1.19 V"')], "conditions.supply_max", r"outside \[1.2, 1.32\] V"),
    ([('supply_max = "1.32 V"', 'supply_max = "1.33 V"')], "conditions.supply_max", r"outside \[1.2, 1.32\] V"),
    # temperatures
    ([('"125 degC"', '"125.1 degC"')], "conditions.temperatures", r"outside \[-40, 125\] degC"),
    ([('"-40 degC"', '"-40.1 degC"')], "conditions.temperatures", r"outside \[-40, 125\] degC"),
    ([('temperatures = ["-40 degC", "27 degC", "125 degC"]', "temperatures = []")],
     "conditions.temperatures", "names no temperature"),
    ([('"125 degC"', '"27 degC"')], "conditions.temperatures", "'27 degC' is repeated"),
    ([('"125 degC"', '"300.15 K"')], "conditions.temperatures", "is repeated"),
    ([('temperatures = ["-40 degC", "27 degC", "125 degC"]', 'temperatures = "27 degC"')],
     "conditions.temperatures", "is not a list"),
    # corners
    ([('corners = ["tt", "ss", "ff"]', 'corners = ["tt", "nokit"]')], "conditions.corners",
     "'nokit' is not one of the kit's corners"),
    ([('corners = ["tt", "ss", "ff"]', "corners = []")], "conditions.corners", "names no corner"),
    ([('corners = ["tt", "ss", "ff"]', 'corners = ["tt", "ss", "tt"]')], "conditions.corners", "'tt' is repeated"),
    ([('corners = ["tt", "ss", "ff"]', 'corners = "tt"')], "conditions.corners", "is not a list"),
    ([('min = "10 MHz"\n', 'min = "10 MHz"\ncorners = ["sf"]\n')], "target.ugbw.corners",
     "'sf' is not one of the conditions' corners"),
    ([('min = "10 MHz"\n', 'min = "10 MHz"\ncorners = []\n')], "target.ugbw.corners", "names no corner"),
    ([('min = "10 MHz"\n', 'min = "10 MHz"\ncorners = ["ss", "ss"]\n')], "target.ugbw.corners", "is repeated"),
    # load, common mode, bias current
    ([('load = "2 pF"', 'load = "0 F"')], "conditions.load", "outside above 0 F"),
    ([('load = "2 pF"', 'load = "-2 pF"')], "conditions.load", "outside above 0 F"),
    ([('common_mode = "0.3 V"', 'common_mode = "-0.01 V"')], "conditions.common_mode", r"outside \[0, 1.08\] V"),
    ([('common_mode = "0.3 V"', 'common_mode = "1.09 V"')], "conditions.common_mode", r"outside \[0, 1.08\] V"),
    ([('bias_current = "10 uA"', 'bias_current = "0 A"')], "conditions.bias_current", "outside above 0 A"),
    ([('bias_current = "10 uA"', 'bias_current = "-10 uA"')], "conditions.bias_current", "outside above 0 A"),
    # target limits
    ([('min = "55 dB"', 'min = "0 dB"')], "target.dc_gain.min", "outside above 0 dB"),
    ([('min = "55 dB"', 'min = "-3 dB"')], "target.dc_gain.min", "outside above 0 dB"),
    ([('min = "10 MHz"', 'min = "0 MHz"')], "target.ugbw.min", "outside above 0 MHz"),
    ([('max = "5 mV"', 'max = "0 mV"')], "target.offset_3sigma.max", "outside above 0 mV"),
    ([('max = "5 mV"', 'max = "-5 mV"')], "target.offset_3sigma.max", "outside above 0 mV"),
    ([('max = "10000 um2"', 'max = "0 um2"')], "stretch.area.max", "outside above 0 um2"),
    ([('min = "60 deg"', 'min = "90.1 deg"')], "target.phase_margin.min", r"outside \(0, 90\] deg"),
    ([('min = "60 deg"', 'min = "1.58 rad"')], "target.phase_margin.min", r"outside \(0, 90\] deg"),
    ([('min = "60 deg"', 'min = "0 deg"')], "target.phase_margin.min", r"outside \(0, 90\] deg"),
    # frequency and band
    ([('frequency = "100 kHz"', 'frequency = "0 Hz"')], "target.noise_100k.frequency", "outside above 0 Hz"),
    ([('frequency = "100 kHz"', 'frequency = "100 kV"')], "target.noise_100k.frequency", "cannot be expressed in Hz"),
    ([('band = ["1 Hz", "1 MHz"]', 'band = ["0 Hz", "1 MHz"]')], "stretch.noise_integrated.band", "outside above 0 Hz"),
    ([('band = ["1 Hz", "1 MHz"]', 'band = ["1 MHz", "1 MHz"]')], "stretch.noise_integrated.band",
     "does not lie below the high end"),
    ([('band = ["1 Hz", "1 MHz"]', 'band = ["1.001 MHz", "1 MHz"]')], "stretch.noise_integrated.band",
     "does not lie below the high end"),
    ([('band = ["1 Hz", "1 MHz"]', 'band = ["1 Hz"]')], "stretch.noise_integrated.band", "is not a list of a low and a high"),
    ([('band = ["1 Hz", "1 MHz"]', 'band = ["1 Hz", "1 kHz", "1 MHz"]')], "stretch.noise_integrated.band",
     "is not a list of a low and a high"),
    ([('band = ["1 Hz", "1 MHz"]', "band = [1, 1e6]")], "stretch.noise_integrated.band", "has no unit"),
    # statistic and samples
    ([('statistic = "3sigma"', 'statistic = "2sigma"')], "target.offset_3sigma.statistic", "is not one of 3sigma"),
    ([('statistic = "3sigma"', 'statistic = "3 sigma"')], "target.offset_3sigma.statistic", "is not one of 3sigma"),
    ([("samples = 40", "samples = 1")], "target.offset_3sigma.samples", "fewer than 2"),
    ([("samples = 40", "samples = -3")], "target.offset_3sigma.samples", "fewer than 2"),
    ([("samples = 40", "samples = 40.0")], "target.offset_3sigma.samples", "is not an integer"),
    ([("samples = 40", "samples = true")], "target.offset_3sigma.samples", "is not an integer"),
    ([("samples = 40", 'samples = "40"')], "target.offset_3sigma.samples", "is not an integer"),
]


@pytest.mark.parametrize("changes, field, reason", BAD, ids=[f"{field}:{reason}" for _, field, reason in BAD])
def test_bad_field_names_file_field_and_reason(tmp_path, changes, field, reason):
    path = variant(tmp_path, *changes)
    with pytest.raises(SpecError) as error:
        load(path)
    message = str(error.value)
    assert message.startswith(f"{path}: {field}: "), message
    assert re.search(reason, message), message


# LIMITS
# Each of these lies on or just inside a limit that a case of BAD lies just past.
GOOD = [
    [('supply = "1.2 V"', 'supply = "1.32 V"')],
    [('supply = "1.2 V"', 'supply = "0.001 V"'), ('supply_min = "1.08 V"', 'supply_min = "0.001 V"'),
     ('common_mode = "0.3 V"', 'common_mode = "0 V"')],
    [('supply_min = "1.08 V"', 'supply_min = "1.2 V"')],
    [('supply_max = "1.32 V"', 'supply_max = "1.2 V"')],
    [('temperatures = ["-40 degC", "27 degC", "125 degC"]', 'temperatures = ["125 degC"]')],
    [('temperatures = ["-40 degC", "27 degC", "125 degC"]', 'temperatures = ["-40 degC"]')],
    [('"27 degC"', '"124.9 degC"')],
    [('corners = ["tt", "ss", "ff"]', 'corners = ["tt", "ss", "ff", "sf", "fs"]')],
    [('corners = ["tt", "ss", "ff"]', 'corners = ["ss"]')],
    [('load = "2 pF"', 'load = "1e-18 F"')],
    [('common_mode = "0.3 V"', 'common_mode = "0 V"')],
    [('common_mode = "0.3 V"', 'common_mode = "1.08 V"')],
    [('bias_current = "10 uA"', 'bias_current = "1 pA"')],
    [('min = "55 dB"', 'min = "0.1 dB"')],
    [('max = "5 mV"', 'max = "0.001 mV"')],
    [('min = "60 deg"', 'min = "90 deg"')],
    [('min = "60 deg"', 'min = "0.1 deg"')],
    [('frequency = "100 kHz"', 'frequency = "0.001 Hz"')],
    [('band = ["1 Hz", "1 MHz"]', 'band = ["0.001 Hz", "1 MHz"]')],
    [('band = ["1 Hz", "1 MHz"]', 'band = ["0.999 MHz", "1 MHz"]')],
    [("samples = 40", "samples = 2")],
    [('min = "10 MHz"\n', 'min = "10 MHz"\ncorners = ["ss"]\n')],
]


@pytest.mark.parametrize("changes", GOOD, ids=[changes[0][1] for changes in GOOD])
def test_just_inside_a_limit_loads(tmp_path, changes):
    # The ranges must hold the conditions, so they are left out where a condition moves.
    load(variant(tmp_path, (RANGES_TABLE, ""), *changes))


# MAP TO THE LIMITS FILE
def test_committed_specification_agrees_with_committed_limits():
    assert compare_with_limits(load(SPEC), LIMITS) == []


def _limits(tmp_path, *changes):
    return variant(tmp_path, *changes, source=LIMITS)


NEW_ROW = '\n\n[[spec]]\nname = "gain_margin"\nfigure = "ac.gm_db"\nmin = 10\nunit = "dB"\n'
OFFSET_ROW = 'min = -5\nmax = 5\nunit = "mV"'
DISAGREE = [
    ([('unit = "um2"\nstretch = true', 'unit = "um2"\nstretch = true' + NEW_ROW)], "ac.gm_db, which no target"),
    ([(STARTUP_ROW, "")], r"startup: the limits file has no row for startup.settle_us"),
    ([('unit = "us"\n', 'unit = "us"\n' + NEW_ROW.replace("gain_margin", "startup_again")
                                         .replace("ac.gm_db", "startup.settle_us") + "\n")],
     "more than one row for startup.settle_us"),
    ([(OFFSET_ROW, 'min = -5\nmax = 5.01\nunit = "mV"')], "sets min -5 mV and max 5 mV, the limits file sets min -5 mV and max 5.01 mV"),
    ([(OFFSET_ROW, 'min = -5\nmax = 4.99\nunit = "mV"')], "the limits file sets min -5 mV and max 4.99 mV"),
    ([(OFFSET_ROW, 'min = -5.01\nmax = 5\nunit = "mV"')], "the limits file sets min -5.01 mV and max 5 mV"),
    ([(OFFSET_ROW, 'min = -4.99\nmax = 5\nunit = "mV"')], "the limits file sets min -4.99 mV and max 5 mV"),
    ([(OFFSET_ROW, 'max = 5\nunit = "mV"')], "offset_3sigma: .* the limits file sets max 5 mV"),
    ([(OFFSET_ROW, 'min = -5\nunit = "mV"')], "offset_3sigma: .* the limits file sets min -5 mV"),
    ([("max = 25\n", "min = 25\n")], "noise_100k: the specification sets max 25 nV/rtHz, the limits file sets min 25 nV/rtHz"),
    ([("min = 55\n", "max = 55\n")], "dc_gain: the specification sets min 55 dB, the limits file sets max 55 dB"),
    ([("min = 55\n", "min = 55\nmax = 100\n")], "the limits file sets min 55 dB and max 100 dB"),
    ([('min = 10\nunit = "MHz"', 'min = 10.00000002\nunit = "MHz"')], "ugbw: the specification sets min 10 MHz"),
    ([('min = 10\nunit = "MHz"', 'min = 9.99999998\nunit = "MHz"')], "ugbw: the specification sets min 10 MHz"),
    ([('unit = "MHz"', 'unit = "kHz"')], "the specification sets min 10000 kHz, the limits file sets min 10 kHz"),
    ([('unit = "MHz"', 'unit = "V"')], "ugbw: the limits file gives its bound in 'V'"),
    ([('unit = "MHz"', 'unit = "nokit"')], "ugbw: the limits file gives its bound in 'nokit'"),
    ([('min = 55\nunit = "dB"', 'min = 55\nunit = "percent"')], "dc_gain: the limits file gives its bound in 'percent'"),
    ([('statistic = "3sigma"', 'statistic = "2sigma"')], "statistic is '3sigma', the limits file's is '2sigma'"),
    ([('statistic = "3sigma"\n', "")], "statistic is '3sigma', the limits file's is None"),
    ([('unit = "us"\n', 'unit = "us"\nstatistic = "3sigma"\n')], "startup: the specification's statistic is None"),
    ([("samples = 40", "samples = 39")], "samples is 40, the limits file's is 39"),
    ([("samples = 40\n", "")], "samples is 40, the limits file's is None"),
    ([('corners = ["tt", "ss", "ff"]', 'corners = ["tt", "ss"]')],
     "offset_3sigma: the specification runs it at corners tt, ss, ff, the limits file at tt, ss"),
    ([('unit = "us"\n', 'unit = "us"\ncorners = ["tt"]\n')], "startup: .* the limits file at tt[.]"),
    ([('unit = "MHz"\nat = {temp = [-40, 27, 125]}', 'unit = "MHz"\nat = {temp = [-40, 27, 120]}')],
     "ugbw: the specification runs it at temperatures -40, 27, 125 degC, the limits file at -40, 27, 120 degC"),
    ([('unit = "MHz"\nat = {temp = [-40, 27, 125]}\n', 'unit = "MHz"\n')], "ugbw: .* the limits file at none"),
    ([('unit = "um2"\nstretch = true', 'unit = "um2"\nstretch = true\nat = {temp = [27]}')],
     "area: the specification runs it at temperatures none, the limits file at 27 degC"),
    ([('unit = "MHz"\nat = {temp = [-40, 27, 125]}', 'unit = "MHz"\nat = {temp = [-40, 27, 125], vdd = 1.2}')],
     "ugbw: the limits file runs it at vdd"),
    ([('unit = "um2"\nstretch = true', 'unit = "um2"')], "area: the specification makes it a stretch target, the limits file a binding"),
    ([('unit = "us"\n', 'unit = "us"\nstretch = true\n')], "startup: the specification makes it a binding target, the limits file a stretch"),
    ([('name = "ss"\nprocess', 'name = "nokit"\nprocess')], "corners are tt, ss, ff, the limits file's are tt, nokit, ff"),
    ([("vdd = 1.08", "vdd = 1.1")], "supply_min is 1.08 V, the lowest vdd of the limits file's corners is 1.1 V"),
    ([("vdd = 1.08", "vdd = 1.07")], "supply_min is 1.08 V, the lowest vdd of the limits file's corners is 1.07 V"),
    ([("vdd = 1.32", "vdd = 1.3")], "supply_max is 1.32 V, the highest vdd of the limits file's corners is 1.3 V"),
    ([("vdd = 1.32", "vdd = 1.33")], "supply_max is 1.32 V, the highest vdd of the limits file's corners is 1.33 V"),
    ([("vdd = 1.2", "vdd = 1.25")], "supply 1.2 V is the vdd of no corner"),
    ([("vdd = 1.2", "vdd = 1.0")], "the lowest vdd of the limits file's corners is 1 V"),
    ([("vdd = 1.2", "vdd = 1.4")], "the highest vdd of the limits file's corners is 1.4 V"),
    ([("temp = 27\nparams = {vcm = 0.3,", "temp = 27\nparams = {vcm = 0.31,")],
     "Corner tt sets vcm = 0.31 V, the specification's common_mode is 0.3 V"),
    ([("temp = 27\nparams = {vcm = 0.3, cload = 2e-12}", "temp = 27\nparams = {vcm = 0.3, cload = 2.2e-12}")],
     "Corner tt sets cload = 2.2e-12 F, the specification's load is 2e-12 F"),
    ([("temp = 27\nparams = {vcm = 0.3, cload = 2e-12}", "temp = 27\nparams = {cload = 2e-12}")],
     "Corner tt sets no vcm"),
]


@pytest.mark.parametrize("changes, sentence", DISAGREE, ids=[sentence for _, sentence in DISAGREE])
def test_limits_disagreement(tmp_path, changes, sentence):
    found = compare_with_limits(load(SPEC), _limits(tmp_path, *changes))
    assert any(re.search(sentence, line) for line in found), found


@pytest.mark.parametrize("changes", [
    [('min = 10\nunit = "MHz"', 'min = 10.000000005\nunit = "MHz"')],
    [('min = 10\nunit = "MHz"', 'min = 9.999999995\nunit = "MHz"')],
    [('min = 10\nunit = "MHz"', 'min = 10000\nunit = "kHz"')],
    [('min = 60\nunit = "deg"', 'min = 1.0471975511965976\nunit = "rad"')],
    [('corners = ["tt", "ss", "ff"]', 'corners = ["ff", "tt", "ss"]')],
    [('unit = "MHz"\nat = {temp = [-40, 27, 125]}', 'unit = "MHz"\nat = {temp = [125, -40, 27]}')],
    [('unit = "us"\n', 'unit = "us"\nstretch = false\n')],
    # the lowest and highest vdd in either order of the corners
    [("vdd = 1.08", "vdd = 1.32x"), ("vdd = 1.32\n", "vdd = 1.08\n"), ("vdd = 1.32x", "vdd = 1.32")],
], ids=["hair-above", "hair-below", "kHz", "rad", "corner-order", "temp-order", "stretch-false", "vdd-swapped"])
def test_limits_agreement_within_rounding_and_order(tmp_path, changes):
    assert compare_with_limits(load(SPEC), _limits(tmp_path, *changes)) == []


@pytest.mark.parametrize("changes, sentence", [
    ([('load = "2 pF"', 'load = "2.2 pF"')], "the specification's load is 2.2e-12 F"),
    ([('common_mode = "0.3 V"', 'common_mode = "0.31 V"')], "the specification's common_mode is 0.31 V"),
    ([('supply = "1.2 V"', 'supply = "1.25 V"')], "supply 1.25 V is the vdd of no corner"),
    ([('corners = ["tt", "ss", "ff"]', 'corners = ["ss", "tt", "ff"]')], "corners are ss, tt, ff, the limits file's are tt, ss, ff"),
    ([('max = "10000 um2"\n', 'max = "10000 um2"\ncorners = ["tt"]\n')], "area: the specification runs it at corners tt, "),
    ([('min = "55 dB"', 'min = "55.0000001 dB"')], "dc_gain: the specification sets min 55 dB"),
])
def test_specification_variant_disagrees_with_committed_limits(tmp_path, changes, sentence):
    found = compare_with_limits(load(variant(tmp_path, *changes)), LIMITS)
    assert any(re.search(sentence, line) for line in found), found


def test_missing_limits_file(tmp_path):
    path = tmp_path / "absent.limits.toml"
    with pytest.raises(SpecError, match="no such limits file") as error:
        compare_with_limits(load(SPEC), path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("changes, reason", [
    ([("[[spec]]\nname = \"ugbw\"", "[[spec]\nname = \"ugbw\"")], "not valid TOML"),
    ([("vdd = 1.2", 'vdd = "1.2 V"')], r"corner\[0\].vdd: .* wrong type"),
    ([("min = 55\n", 'min = "55 dB"\n')], r"spec\[0\].min: .* wrong type"),
    ([('figure = "ac.gain_db"\n', "")], r"spec\[0\].figure: missing field"),
    ([("samples = 40", "samples = 40.0")], r"spec\[5\].samples: .* wrong type"),
])
def test_garbled_limits_file(tmp_path, changes, reason):
    path = _limits(tmp_path, *changes)
    with pytest.raises(SpecError, match=reason) as error:
        compare_with_limits(load(SPEC), path)
    assert str(path) in str(error.value)


def test_benches_draw_the_specified_bias_current():
    # the limits file holds no bias current, so each bench's reference sink is read instead
    amperes = load(SPEC).bias_current.to("A").magnitude
    for deck in sorted((ROOT / "benches/miller_ota").glob("*.sp")):
        found = re.findall(r"^\.param ibias=([0-9.]+)u\b", deck.read_text(), re.MULTILINE)
        assert len(found) == 1, deck
        assert float(found[0]) * 1e-6 == pytest.approx(amperes), deck


# OPERATING RANGES


def test_committed_ranges():
    ranges = load(SPEC).ranges
    assert [end.to("V").magnitude for end in ranges.common_mode] == pytest.approx([0.25, 0.45])
    assert ranges.output_from_rails.to("V").magnitude == pytest.approx(0.25)
    assert ranges.output(1.08) == pytest.approx((0.25, 0.83))
    assert [end.to("pF").magnitude for end in ranges.load] == pytest.approx([0.5, 4])
    assert [end.to("uA").magnitude for end in ranges.bias_current] == pytest.approx([8, 12])


def test_ranges_are_optional(tmp_path):
    ranges = load(variant(tmp_path, (RANGES_TABLE, ""))).ranges
    assert (ranges.common_mode, ranges.output_from_rails, ranges.load, ranges.bias_current) == (None,) * 4
    assert ranges.output(1.2) is None
    assert load(variant(tmp_path, ('load = ["0.5 pF", "4 pF"]\n', ""))).ranges.load is None


RANGE_BAD = [
    ([('common_mode = ["0.25 V", "0.45 V"]', 'common_mode = ["0.3 V", "0.3 V"]')], "ranges.common_mode",
     "does not lie below the high end"),
    ([('common_mode = ["0.25 V", "0.45 V"]', 'common_mode = ["0.45 V", "0.25 V"]')], "ranges.common_mode",
     "does not lie below the high end"),
    ([('common_mode = ["0.25 V", "0.45 V"]', 'common_mode = ["0.25 V"]')], "ranges.common_mode",
     "is not a list of a low and a high end"),
    ([('common_mode = ["0.25 V", "0.45 V"]', 'common_mode = "0.25 V"')], "ranges.common_mode",
     "is not a list of a low and a high end"),
    ([('common_mode = ["0.25 V", "0.45 V"]', 'common_mode = ["0.25 V", "0.45 A"]')], "ranges.common_mode",
     "cannot be expressed in V"),
    # the nominal condition just outside its range, at either end
    ([('common_mode = ["0.25 V", "0.45 V"]', 'common_mode = ["0.301 V", "0.45 V"]')], "ranges.common_mode",
     "does not hold conditions.common_mode"),
    ([('common_mode = ["0.25 V", "0.45 V"]', 'common_mode = ["0.25 V", "0.299 V"]')], "ranges.common_mode",
     "does not hold conditions.common_mode"),
    ([('load = ["0.5 pF", "4 pF"]', 'load = ["2.01 pF", "4 pF"]')], "ranges.load", "does not hold conditions.load"),
    ([('load = ["0.5 pF", "4 pF"]', 'load = ["0.5 pF", "1.99 pF"]')], "ranges.load", "does not hold conditions.load"),
    ([('load = ["0.5 pF", "4 pF"]', 'load = ["0 pF", "4 pF"]')], "ranges.load", "outside above 0 F"),
    ([('bias_current = ["8 uA", "12 uA"]', 'bias_current = ["10.01 uA", "12 uA"]')], "ranges.bias_current",
     "does not hold conditions.bias_current"),
    ([('bias_current = ["8 uA", "12 uA"]', 'bias_current = ["8 uA", "9.99 uA"]')], "ranges.bias_current",
     "does not hold conditions.bias_current"),
    ([('bias_current = ["8 uA", "12 uA"]', 'bias_current = ["-1 uA", "12 uA"]')], "ranges.bias_current",
     "outside above 0 A"),
    # the common mode's high end just above supply_min, and the output's room at half of it
    ([('common_mode = ["0.25 V", "0.45 V"]', 'common_mode = ["0.25 V", "1.081 V"]'),
      ('output_from_rails = "0.25 V"\n', "")], "ranges.common_mode", "outside at most 1.08 V, up to supply_min"),
    ([('output_from_rails = "0.25 V"', 'output_from_rails = "0.54 V"')], "ranges.output_from_rails",
     "below half of supply_min"),
    ([('output_from_rails = "0.25 V"', 'output_from_rails = "-0.1 V"')], "ranges.output_from_rails", "outside"),
    ([('output_from_rails = "0.25 V"', 'output_from_rails = 0.25')], "ranges.output_from_rails", "has no unit"),
    # the buffer's output at either end of the common-mode range must lie in the output range
    ([('common_mode = ["0.25 V", "0.45 V"]', 'common_mode = ["0.249 V", "0.45 V"]')], "ranges.output_from_rails",
     "does not hold the input common mode"),
    ([('output_from_rails = "0.25 V"', 'output_from_rails = "0.251 V"')], "ranges.output_from_rails",
     "does not hold the input common mode"),
    ([('output_from_rails = "0.25 V"', 'output_from_rails = "0.5 V"'),
      ('common_mode = ["0.25 V", "0.45 V"]\n', "")], "ranges.output_from_rails", "does not hold the input common mode"),
    ([('bias_current = ["8 uA", "12 uA"]', 'bias_current = ["8 uA", "12 uA"]\nsupply = ["1.1 V", "1.3 V"]')],
     "ranges.supply", "unknown field"),
    ([(RANGES_TABLE, ""), ('block = "miller_ota"\n', 'block = "miller_ota"\nranges = "wide"\n')], "ranges",
     "is not a table"),
]


@pytest.mark.parametrize("changes, field, reason", RANGE_BAD, ids=[f"{field}:{reason}" for _, field, reason in RANGE_BAD])
def test_bad_range_names_file_field_and_reason(tmp_path, changes, field, reason):
    test_bad_field_names_file_field_and_reason(tmp_path, changes, field, reason)


@pytest.mark.parametrize("changes", [
    [('common_mode = ["0.25 V", "0.45 V"]', 'common_mode = ["0.3 V", "0.45 V"]')],
    [('common_mode = ["0.25 V", "0.45 V"]', 'common_mode = ["0.25 V", "0.3 V"]')],
    [('load = ["0.5 pF", "4 pF"]', 'load = ["2 pF", "4 pF"]')],
    [('bias_current = ["8 uA", "12 uA"]', 'bias_current = ["10 uA", "12 uA"]')],
    [('output_from_rails = "0.25 V"', 'output_from_rails = "0 V"')],
], ids=["vcm-at-low-end", "vcm-at-high-end", "load-at-low-end", "ibias-at-low-end", "output-to-the-rails"])
def test_range_just_inside_a_limit_loads(tmp_path, changes):
    load(variant(tmp_path, *changes))


# COMMAND
def test_command_prints_conditions_and_targets():
    result = subprocess.run([sys.executable, "-m", "suwen.cli", "spec", str(SPEC)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert "supply        1.2 V (1.08 V to 1.32 V)" in result.stdout
    assert re.search(r"offset_3sigma +within \+-5 mV +binding +- +3sigma, 40 samples +tt, ss, ff +-40, 27, 125 degC",
                     result.stdout)
    assert re.search(r"noise_integrated +max 20 uV +stretch +1 Hz to 1 MHz", result.stdout)
    assert re.search(r"area +max 10000 um2 +stretch .* tt, ss, ff +-$", result.stdout, re.MULTILINE)


def test_command_fails_on_a_bad_specification(tmp_path):
    bad = variant(tmp_path, ('supply = "1.2 V"', 'supply = "1.33 V"'))
    result = subprocess.run([sys.executable, "-m", "suwen.cli", "spec", str(bad)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert result.stderr.startswith(f"error: {bad}: conditions.supply: ")
    assert result.stdout == ""


def test_command_compares_with_limits(tmp_path, capsys):
    main(["spec", str(SPEC), "--limits", str(LIMITS)])
    assert f"agrees with {LIMITS}" in capsys.readouterr().out
    limits = _limits(tmp_path, ("samples = 40", "samples = 39"))
    with pytest.raises(SystemExit) as exit:
        main(["spec", str(SPEC), "--limits", str(limits)])
    assert exit.value.code == 1
    assert "offset_3sigma: the specification's samples is 40, the limits file's is 39." in capsys.readouterr().out
