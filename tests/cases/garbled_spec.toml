# A deliberately broken spec: the [write] table is cut off mid-line.
[supply]
vdd = 1.2
[corners]
names = ["tt_27"
