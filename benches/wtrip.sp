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
xwritten VDD VDD rwlp wwlp wsp vr VSS za8t
xkept VDD VDD rwlp wwlp wsp vr VSS za8t m=15
xneighbour VDD VDD rwlq wwlq wsq vr VSS za8t m=16
.ic v(xwritten.q)={vdd} v(xwritten.qb)=0
.ic v(xkept.q)=0 v(xkept.qb)={vdd} v(xneighbour.q)=0 v(xneighbour.qb)={vdd}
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
