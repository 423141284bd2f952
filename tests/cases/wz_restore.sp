* wz_restore: a word of 0->1 writes on the row pair, WZ (BLB) restored t_wz after WSEL falls through half supply
.include $ROOT/build/netlist/za8t.spice
.include $ROOT/build/benches/periphery.spice
.include $ROOT/build/benches/write.spice
.option noinit klu

* Case C1 of the review table on the row pair: every cell of row 0 stores 0 and is written 1.
* Both BLB lines start to rise t_wz after WSEL's half-supply crossing; the tests set t_wz.
.param st_t=0 wr_t=1 st_r=0 wr_r=1 chk=0 wsel_on=1 t_wz=460p
.param tr={t_edge/0.8} tb1=200p tw1={tb1+200p} tw2={tw1+t_pulse} tb2={tw2+tr/2+t_wz} tend={tw2+2.5n}
.csparam vsup={vdd}
.csparam tend={tend}

vwsel WSEL_IN 0 pwl(0 0 {tw1} 0 {tw1+tr} {vdd} {tw2} {vdd} {tw2+tr} 0)
vrsel0 RSEL0_IN 0 0
vrsel1 RSEL1_IN 0 0

.include $ROOT/benches/rowpair_array.inc

.control
* ngspice reads $c.q as a variable named c.q, so the node names end in a variable.
set dq = .q
set dqb = .qb
save v(xr0c0.q) v(xr0c0.qb)
foreach c 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xr0c$c$dq) v(xr0c$c$dqb)
end
tran 20p $&tend
let half_v = vsup / 2
let n = length(time) - 1
* cells of row 0 that do not hold the written 1 at the end of the run
let lost = 0
if v(xr0c0.q)[n] - v(xr0c0.qb)[n] lt half_v
  let lost = lost + 1
end
foreach c 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if v(xr0c$c$dq)[n] - v(xr0c$c$dqb)[n] lt half_v
    let lost = lost + 1
  end
end
print lost
.endc
