# A garbled sizing spec (a test case of tests/test_sizing.py): the [write] table is cut off.
[supply]
vdd = 1.2
[write
pulse_ns = 2.0
