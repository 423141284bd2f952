* ref6t_wtrip: write trip of ref6t, the lowest WL level that flips the cell in a transient write
.include $ROOT/build/netlist/ref6t.spice
.include $ROOT/build/benches/write.spice
.param lvl={vdd} s0=0
.param tr={t_edge/0.8} t0=100p
.param tw1={t0+tr+t_lead} tw2={tw1+t_pulse} tend={tw2+tr+t_lag+tr+t_settle}
.csparam vsup={vdd}
.csparam tend={tend}

* no supply assist, one bitline low
vdd VDD 0 {vdd}
vss VSS 0 0
vbl BL 0 {(1-s0)*vdd}
vblb BLB 0 {s0*vdd}
vwl WL 0 pwl(0 0 {tw1} 0 {tw1+tr} {lvl} {tw2} {lvl} {tw2+tr} 0)
xdut BL BLB WL VDD VSS ref6t
.ic v(xdut.q)={s0*vdd} v(xdut.qb)={(1-s0)*vdd}

* names for the search
.control
set bench = ref6t_wtrip
* setcs keeps the word line's name in capitals for the log, where set would lower it.
setcs wordline = WL
set figure_0to1 = wl_0to1_v
set figure_1to0 = wl_1to0_v
.endc

.include $ROOT/benches/writetrip.ctl
