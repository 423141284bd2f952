* read: butterfly of za8t in a read (RWL high, WS high, WWL low, BL and BLB clamped at the supply)
* As benches/hold.sp, with the read devices RA and RB on: the bitlines, held at
* the supply (the precharge level, the worst case for read disturb; design
* review DR3), pull on Q and QB through them. The loop is opened at a storage
* node: a source forces Q, the cell gives QB = f_B(Q) (snm_b.dat); a source
* forces QB, the cell gives Q = f_A(QB) (snm_a.dat). One instance, one sample.
* benches/post.py snm computes the largest square in each lobe.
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
