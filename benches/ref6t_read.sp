* ref6t_read: butterfly of ref6t in a read (WL high, bitlines clamped at the supply), for sizing the 6T reference
* The sizing's deck for ref6t, and sign-off's stretch bench of it, in the form of benches/read.sp (which tests za8t): a
* source forces Q through a resistor (1 mOhm forcing, 1e15 Ohm open) and the
* cell gives QB = f_B(Q) (snm_b.dat); then QB is forced and Q = f_A(QB)
* (snm_a.dat). benches/post.py snm computes the largest square of each lobe.
.include $ROOT/build/netlist/ref6t.spice
.csparam vsup={vdd}
vdd VDD 0 {vdd}
vss VSS 0 0
vbl BL 0 {vdd}
vblb BLB 0 {vdd}
vwl WL 0 {vdd}
xdut BL BLB WL VDD VSS ref6t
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
