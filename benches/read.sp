* read: butterfly of za8t in a read (RWL high, WS high, WWL low, BL and BLB clamped at the supply)
.include $ROOT/build/netlist/za8t.spice
.csparam vsup={vdd}

vdd VDD 0 {vdd}
vss VSS 0 0
vbl BL 0 {vdd}
vblb BLB 0 {vdd}
vrwl RWL 0 {vdd}
vwwl WWL 0 0
vws WS 0 {vdd}
xdut BL BLB RWL WWL WS VDD VSS za8t

* forcing sources
vfq fq 0 0
rfq fq xdut.q 1e-3
vfqb fqb 0 0
rfqb fqb xdut.qb 1e15

.include $ROOT/benches/butterfly.ctl
