* hold: butterfly of za8t in hold (WS high, WWL and RWL low, bitlines at the supply)
* The loop is opened at a storage node: a source forces Q and the cell's own
* inverter B gives QB = f_B(Q) (file snm_b.dat); then a source forces QB and
* inverter A gives Q = f_A(QB) (file snm_a.dat). Each source joins its node
* through a resistor that the control script sets to 1 mOhm (forcing) or to
* 1e15 Ohm (open), so one instance, one mismatch sample, gives both curves.
* benches/post.py snm computes the largest square in each lobe.
.include $ROOT/build/netlist/za8t.spice
.csparam vsup={vdd}
vdd VDD 0 {vdd}
vss VSS 0 0
vbl BL 0 {vdd}
vblb BLB 0 {vdd}
vrwl RWL 0 0
vwwl WWL 0 0
vws WS 0 {vdd}
xdut BL BLB RWL WWL WS VDD VSS za8t
vfq fq 0 0
rfq fq xdut.q 1e-3
vfqb fqb 0 0
rfqb fqb xdut.qb 1e15
.control
set wr_singlescale
set wr_vecnames
save v(xdut.q) v(xdut.qb)
dc vfq 0 $&vsup 10m
let q = v(xdut.q)
let qb = v(xdut.qb)
wrdata snm_b.dat q qb
alter rfq 1e15
alter rfqb 1e-3
dc vfqb 0 $&vsup 10m
let q = v(xdut.q)
let qb = v(xdut.qb)
wrdata snm_a.dat q qb
.endc
