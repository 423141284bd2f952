* precharge_overlap: second review, case C1 of the review table, one za8t at one corner
* A write of 1 into a stored 0 (BLB = WZ low, WS low, WWL high at the supply),
* then BLB rises back to the precharge level either while WWL is still high
* (overlap > 0: the order of the case) or after WWL has fallen (overlap < 0).
* The test runs it at both orders and prints the final state: q_end = 1 when
* Q ends high. Write pulse from build/benches/write.spice; the cell supply
* assist is left out (the cell supply stays at vdd), the harder case for a flip.
.include $ROOT/build/netlist/za8t.spice
.include $ROOT/build/benches/write.spice
.param overlap=500p
.param tr={t_edge/0.8} t0=100p
.param tw1={t0+tr+t_lead} tw2={tw1+t_pulse} tws={tw2+tr+t_lag} tend={tws+tr+t_settle}
.param tb={tw2-overlap}
.csparam tend={tend}
vdd VDD 0 {vdd}
vss VSS 0 0
vbl BL 0 {vdd}
vblb BLB 0 pwl(0 0 {tb} 0 {tb+tr} {vdd})
vrwl RWL 0 0
vws WS 0 pwl(0 {vdd} {t0} {vdd} {t0+tr} 0 {tws} 0 {tws+tr} {vdd})
vwwl WWL 0 pwl(0 0 {tw1} 0 {tw1+tr} {vdd} {tw2} {vdd} {tw2+tr} 0)
xdut BL BLB RWL WWL WS VDD VSS za8t
.ic v(xdut.q)=0 v(xdut.qb)={vdd}
.control
tran 10p $&tend
let n = length(v(xdut.q)) - 1
let q_end = v(xdut.q)[n] gt v(xdut.qb)[n]
print q_end
.endc
