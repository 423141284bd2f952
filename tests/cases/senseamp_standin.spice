* senseamp stand-in for the tests of benches/offset.sp: an ideal comparator whose offset is
* the parameter off (V). It decides 1 (DOUT high) when BLB lies more than off below BL.
.param off=0
.subckt senseamp BL BLB SAE DOUT VDD VSS
bout DOUT VSS v = v(VDD) * (1 + tanh((v(BL) - v(BLB) - off) / 1m)) / 2
.ends senseamp
