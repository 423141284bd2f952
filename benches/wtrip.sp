* wtrip: write trip of za8t, a transient copy of the tile's write; the WWL level found by bisection
.include $ROOT/build/netlist/za8t.spice
.include $ROOT/build/benches/write.spice
.param lvl={vdd} s0=0

* t_edge is the 10 to 90 % time, so a linear ramp lasts t_edge/0.8.
.param tr={t_edge/0.8} t0=100p
.param tw1={t0+tr+t_lead} tw2={tw1+t_pulse} tws={tw2+tr+t_lag} tend={tws+tr+t_settle}
.option noinit
.csparam vsup={vdd}
.csparam tend={tend}

* cell supply at v_assist during the pulse
vdd VDD 0 pwl(0 {vdd} {tw1} {vdd} {tw1+tr} {v_assist} {tw2} {v_assist} {tw2+tr} {vdd})
vss VSS 0 0
vbl BL 0 {vdd}

* write line WZ
vblb BLB 0 {s0*vdd}
vrwl RWL 0 0

* We find the trip with a transient write and not a DC sweep of WWL, because with WS
* low nothing but leakage holds QB of a stored 1 (design review DR1).
vws WS 0 pwl(0 {vdd} {t0} {vdd} {t0+tr} 0 {tws} 0 {tws+tr} {vdd})
vwwl WWL 0 pwl(0 0 {tw1} 0 {tw1+tr} {lvl} {tw2} {lvl} {tw2+tr} 0)
xdut BL BLB RWL WWL WS VDD VSS za8t
.ic v(xdut.q)={s0*vdd} v(xdut.qb)={(1-s0)*vdd}

* names for the search
.control
set bench = wtrip
* setcs keeps the word line's name in capitals for the log, where set would lower it.
setcs wordline = WWL
set figure_0to1 = wwl_0to1_v
set figure_1to0 = wwl_1to0_v
.endc

.include $ROOT/benches/writetrip.ctl
