# The default specification with 61.5 dB of gain, out of reach while the pair's well was held on the tail.
block = "miller_ota"

# CONDITIONS
# Every target runs at these corners and temperatures unless it names fewer corners.
[conditions]
supply = "1.2 V"
supply_min = "1.08 V"
supply_max = "1.32 V"
temperatures = ["-40 degC", "27 degC", "125 degC"]
corners = ["tt", "ss", "ff"]
load = "2 pF"
common_mode = "0.3 V"
bias_current = "10 uA"

# BINDING TARGETS
# With the pair's well on the tail the best length set and choice of gm/ID reached 61.35 dB at their worst
# point in the sizing's screen. The well on vdd gives the pair more VSD, and the sizing now holds 61.5 dB
# with the gain's margin lowered.
[target.dc_gain]
min = "61.5 dB"

[target.ugbw]
min = "10 MHz"

[target.phase_margin]
min = "60 deg"

[target.noise_100k]
max = "25 nV/rtHz"
frequency = "100 kHz"

[target.supply_current]
max = "400 uA"

# The offset stays within -5 mV and +5 mV.
[target.offset_3sigma]
max = "5 mV"
statistic = "3sigma"
samples = 40

[target.startup]
max = "10 us"

# STRETCH TARGETS
[stretch.cmrr_1k]
min = "80 dB"
frequency = "1 kHz"

[stretch.psrr_1k]
min = "70 dB"
frequency = "1 kHz"

[stretch.slew_rate]
min = "10 V/us"

[stretch.noise_integrated]
max = "20 uV"
band = ["1 Hz", "1 MHz"]

# Area has no temperature.
[stretch.area]
max = "10000 um2"
