# Limits of the margin tests: a lower limit and an upper one.
[[spec]]
name = "hold_snm"
figure = "hold.snm_mv"
min = 180
unit = "mV"
cell = "za8t"

[[spec]]
name = "write_trip_1to0"
figure = "wtrip.wwl_1to0_v"
max = 0.9
unit = "V"
cell = "za8t"
