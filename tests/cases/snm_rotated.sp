* snm_rotated: hold SNM of za8t by Seevinck's rotated axes, in ngspice alone (tests/test_snm.py)
* A second, independent calculation of the hold bench's figure: no sampled
* curves and no Python. Two copies of the cell (no mismatch: the test runs it
* at a process corner, where both copies are the same cell) are each held on a
* line QB = Q + c of slope 1 by a controlled source: copy xb has Q = QB - c,
* so its inverter B sets the point x_b(c) of curve B; copy xa has QB = Q + c,
* so its inverter A sets the point x_a(c) of curve A. Sweeping c from -vdd to
* vdd in 1 mV steps, d(c) = x_a(c) - x_b(c) is the side of the square between
* the curves on that line: its maximum is the stored 1's lobe, minus its
* minimum the stored 0's. The test prepends models, .temp and .param vdd, and
* replaces the netlist path.
.include $ROOT/build/netlist/za8t.spice
.csparam vsup={vdd}
vdd VDD 0 {vdd}
vss VSS 0 0
vbl BL 0 {vdd}
vblb BLB 0 {vdd}
vrwl RWL 0 0
vwwl WWL 0 0
vws WS 0 {vdd}
xb BL BLB RWL WWL WS VDD VSS za8t
xa BL BLB RWL WWL WS VDD VSS za8t
vc c 0 0
eb xb.q 0 xb.qb c 1
ea xa.qb 0 xa.q nc 1
enc nc 0 c 0 -1
.control
save v(xb.q) v(xa.q)
let low = -vsup
dc vc $&low $&vsup 1m
let d = v(xa.q) - v(xb.q)
let rot_one_mv = 1000 * vecmax(d)
let rot_zero_mv = -1000 * vecmin(d)
print rot_one_mv
print rot_zero_mv
.endc
