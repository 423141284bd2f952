* butterfly sweeps of the hold and read decks
.control
set wr_singlescale
set wr_vecnames
save v(xdut.q) v(xdut.qb)

* Q forced, QB = f_B(Q)
dc vfq 0 $&vsup 10m
let q = v(xdut.q)
let qb = v(xdut.qb)
wrdata snm_b.dat q qb

* One source forces each storage node through a resistor that we switch between
* 1 mOhm and 1e15 Ohm, so one instance and one mismatch sample give both curves.
alter rfq 1e15
alter rfqb 1e-3

* QB forced, Q = f_A(QB)
dc vfqb 0 $&vsup 10m
let q = v(xdut.q)
let qb = v(xdut.qb)
wrdata snm_a.dat q qb
.endc
