# Configuration of the margin tests: the limits above and their worst-corner samples.
include = "signoff/limits.toml"

[[spec]]
name = "hold_snm_mc_worst"
figure = "hold.snm_mv"
min = 180
unit = "mV"
cell = "za8t"
samples = 4
corners = ["ff_125", "tt_27"]

[[spec]]
name = "write_trip_1to0_mc_worst"
figure = "wtrip.wwl_1to0_v"
max = 0.9
unit = "V"
cell = "za8t"
samples = 3
corners = ["ss_m40", "sf_m40"]
