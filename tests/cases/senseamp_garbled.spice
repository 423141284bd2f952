* a garbled sense amplifier netlist: the subcircuit never ends
.subckt senseamp BL BLB SAE DOUT VDD VSS
XM1 X1 BL VSS VSS sg13_lv_nmos w=0.4u l=
