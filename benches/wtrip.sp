* wtrip: write trip of za8t, a transient copy of the tile's write; the WWL level found by bisection
.include $ROOT/build/netlist/za8t.spice
.include $ROOT/build/benches/write.spice
.include $ROOT/build/benches/periphery.spice
.param lvl={vdd} s0=0 v_cell={vdd} run_switch=1

* t_edge is the 10 to 90 % time, so a linear ramp lasts t_edge/0.8.
.param tr={t_edge/0.8} t0=100p
.param tw1={t0+tr+t_lead} tw2={tw1+t_pulse} tws={tw2+tr+t_lag} tend={tws+tr+t_settle}
.option noinit
.csparam vsup={vdd}
.csparam tend={tend}
.csparam high={0.9*vdd}
.csparam tto={tw2}

vdd VDD 0 {vdd}
vss VSS 0 0

* the cell under test, its supply held at the pair's level during the pulse
vcell VC 0 pwl(0 {vdd} {tw1} {vdd} {tw1+tr} {v_cell} {tw2} {v_cell} {tw2+tr} {vdd})
vbl BL 0 {vdd}

* write line WZ
vblb BLB 0 {s0*vdd}
vrwl RWL 0 0

* We find the trip with a transient write and not a DC sweep of WWL, because with WS
* low nothing but leakage holds QB of a stored 1 (design review DR1).
vws WS 0 pwl(0 {vdd} {t0} {vdd} {t0+tr} 0 {tws} 0 {tws+tr} {vdd})
vwwl WWL 0 pwl(0 0 {tw1} 0 {tw1+tr} {lvl} {tw2} {lvl} {tw2+tr} 0)
xdut BL BLB RWL WWL WS VC VSS za8t
.ic v(xdut.q)={s0*vdd} v(xdut.qb)={(1-s0)*vdd}

* The written row pair with its driver and supply switch. Its cell supply VR is the
* level that the search below holds the cell at. The pair writes one cell 1->0 while its
* 31 neighbours keep a 0: that pattern leaves VR highest (a 0->1 write or stored 1s gave
* 20 to 150 mV less at ss_m40, ff_125, sf_m40, fs_125 and tt_27). The pair is left out of
* the search's runs, where it would cost ten times the cell, and it comes after the cell so
* that the cell's mismatch draws are the same in both.
.if (run_switch == 1)
vwsel WSEL_IN 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {tw2} {vdd} {tw2+tr} 0)
xbwsel WSEL_IN wsel VDD VSS ctlbuf
xpair wsel VSS VSS VSS wwlp wsp rwlp wwlq wsq rwlq vr VDD VSS rowpair_za
xwell vr VSS nwell_za8t
* each cell its own instance: ngspice can drop m= on a subcircuit
xwritten VDD VDD rwlp wwlp wsp vr VSS za8t
xkept1 VDD VDD rwlp wwlp wsp vr VSS za8t
xkept2 VDD VDD rwlp wwlp wsp vr VSS za8t
xkept3 VDD VDD rwlp wwlp wsp vr VSS za8t
xkept4 VDD VDD rwlp wwlp wsp vr VSS za8t
xkept5 VDD VDD rwlp wwlp wsp vr VSS za8t
xkept6 VDD VDD rwlp wwlp wsp vr VSS za8t
xkept7 VDD VDD rwlp wwlp wsp vr VSS za8t
xkept8 VDD VDD rwlp wwlp wsp vr VSS za8t
xkept9 VDD VDD rwlp wwlp wsp vr VSS za8t
xkept10 VDD VDD rwlp wwlp wsp vr VSS za8t
xkept11 VDD VDD rwlp wwlp wsp vr VSS za8t
xkept12 VDD VDD rwlp wwlp wsp vr VSS za8t
xkept13 VDD VDD rwlp wwlp wsp vr VSS za8t
xkept14 VDD VDD rwlp wwlp wsp vr VSS za8t
xkept15 VDD VDD rwlp wwlp wsp vr VSS za8t
xneighbour0 VDD VDD rwlq wwlq wsq vr VSS za8t
xneighbour1 VDD VDD rwlq wwlq wsq vr VSS za8t
xneighbour2 VDD VDD rwlq wwlq wsq vr VSS za8t
xneighbour3 VDD VDD rwlq wwlq wsq vr VSS za8t
xneighbour4 VDD VDD rwlq wwlq wsq vr VSS za8t
xneighbour5 VDD VDD rwlq wwlq wsq vr VSS za8t
xneighbour6 VDD VDD rwlq wwlq wsq vr VSS za8t
xneighbour7 VDD VDD rwlq wwlq wsq vr VSS za8t
xneighbour8 VDD VDD rwlq wwlq wsq vr VSS za8t
xneighbour9 VDD VDD rwlq wwlq wsq vr VSS za8t
xneighbour10 VDD VDD rwlq wwlq wsq vr VSS za8t
xneighbour11 VDD VDD rwlq wwlq wsq vr VSS za8t
xneighbour12 VDD VDD rwlq wwlq wsq vr VSS za8t
xneighbour13 VDD VDD rwlq wwlq wsq vr VSS za8t
xneighbour14 VDD VDD rwlq wwlq wsq vr VSS za8t
xneighbour15 VDD VDD rwlq wwlq wsq vr VSS za8t
.ic v(xwritten.q)={vdd} v(xwritten.qb)=0
.ic v(xkept1.q)=0 v(xkept1.qb)={vdd}
.ic v(xkept2.q)=0 v(xkept2.qb)={vdd}
.ic v(xkept3.q)=0 v(xkept3.qb)={vdd}
.ic v(xkept4.q)=0 v(xkept4.qb)={vdd}
.ic v(xkept5.q)=0 v(xkept5.qb)={vdd}
.ic v(xkept6.q)=0 v(xkept6.qb)={vdd}
.ic v(xkept7.q)=0 v(xkept7.qb)={vdd}
.ic v(xkept8.q)=0 v(xkept8.qb)={vdd}
.ic v(xkept9.q)=0 v(xkept9.qb)={vdd}
.ic v(xkept10.q)=0 v(xkept10.qb)={vdd}
.ic v(xkept11.q)=0 v(xkept11.qb)={vdd}
.ic v(xkept12.q)=0 v(xkept12.qb)={vdd}
.ic v(xkept13.q)=0 v(xkept13.qb)={vdd}
.ic v(xkept14.q)=0 v(xkept14.qb)={vdd}
.ic v(xkept15.q)=0 v(xkept15.qb)={vdd}
.ic v(xneighbour0.q)=0 v(xneighbour0.qb)={vdd}
.ic v(xneighbour1.q)=0 v(xneighbour1.qb)={vdd}
.ic v(xneighbour2.q)=0 v(xneighbour2.qb)={vdd}
.ic v(xneighbour3.q)=0 v(xneighbour3.qb)={vdd}
.ic v(xneighbour4.q)=0 v(xneighbour4.qb)={vdd}
.ic v(xneighbour5.q)=0 v(xneighbour5.qb)={vdd}
.ic v(xneighbour6.q)=0 v(xneighbour6.qb)={vdd}
.ic v(xneighbour7.q)=0 v(xneighbour7.qb)={vdd}
.ic v(xneighbour8.q)=0 v(xneighbour8.qb)={vdd}
.ic v(xneighbour9.q)=0 v(xneighbour9.qb)={vdd}
.ic v(xneighbour10.q)=0 v(xneighbour10.qb)={vdd}
.ic v(xneighbour11.q)=0 v(xneighbour11.qb)={vdd}
.ic v(xneighbour12.q)=0 v(xneighbour12.qb)={vdd}
.ic v(xneighbour13.q)=0 v(xneighbour13.qb)={vdd}
.ic v(xneighbour14.q)=0 v(xneighbour14.qb)={vdd}
.ic v(xneighbour15.q)=0 v(xneighbour15.qb)={vdd}
.endif

* level of the switch
.control
save v(vr) v(wwlp)
tran 10p $&tend

* meas prints name = value, which sign-off would take for a figure, so its output goes to /dev/null.
meas tran top when v(wwlp)=$&high rise=1 > /dev/null
meas tran vr_top max v(vr) from=$&top to=$&tto > /dev/null
let assist_level_v = vr_top
print assist_level_v
set level = $&assist_level_v
alterparam run_switch=0
alterparam v_cell=$level
.endc

* names for the search
.control
set bench = wtrip
* setcs keeps the word line's name in capitals for the log, where set would lower it.
setcs wordline = WWL
set figure_0to1 = wwl_0to1_v
set figure_1to0 = wwl_1to0_v
.endc

.include $ROOT/benches/writetrip.ctl
