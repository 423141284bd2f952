* ref6t_hold: butterfly of ref6t in hold (WL low, bitlines at the supply), for sizing the 6T reference
.include $ROOT/build/netlist/ref6t.spice
.csparam vsup={vdd}

vdd VDD 0 {vdd}
vss VSS 0 0
vbl BL 0 {vdd}
vblb BLB 0 {vdd}
vwl WL 0 0
xdut BL BLB WL VDD VSS ref6t

* forcing sources
vfq fq 0 0
rfq fq xdut.q 1e-3
vfqb fqb 0 0
rfqb fqb xdut.qb 1e15

.include $ROOT/benches/butterfly.ctl
