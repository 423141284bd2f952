* rdaw: read after write on the row pair, row 0 written then rows 0 and 1 read while VR recovers
.include $ROOT/build/netlist/za8t.spice
.include $ROOT/build/benches/periphery.spice
.include $ROOT/build/benches/write.spice
* KLU solves the pair's matrix in about four fifths of the time of the default solver,
* with the same figures (write study, section The write's hold).
.option noinit klu

* read timing: WWL0 falls to RWL0 rises, RWL0 high, RWL0 falls to RWL1 rises (half supply).
* t_gap is the earliest read after a write: the pair is back within 20 mV of VDD 0.60 ns
* after WWL falls at ss_125 (bench rowpair), so no read may start before 0.7 ns.
.param t_gap=0.7n t_read=1.5n t_next=0.2n t_win=20p

* A word of 0->1 draws VR lowest, so row 0's fresh 1s and row 1's are read nearest the floor.
.param st_t=0 wr_t=1 st_r=0 wr_r=1 chk=0 wsel_on=1

* t_edge is the 10 to 90 % time, so a linear ramp lasts t_edge/0.8. BLB (WZ) starts to
* rise the published hold t_hold after WSEL falls through half supply (spec/za8t.toml
* [write], case C1), so both bitlines are at VDD when RWL0 rises.
.param tr={t_edge/0.8} tb1=200p tw1={tb1+200p} tw2={tw1+t_pulse} tb2={tw2+tr/2+t_hold}

* half-supply times of the read selects; the control script aligns them on RWL0 and RWL1
.param rs0={tw2+200p+t_gap} rf0={rs0+t_read} rs1={rf0+t_next} rf1={rs1+t_read} tend={rf1+1n}
.csparam vsup={vdd}
.csparam tend={tend}
.csparam t_gap={t_gap}
.csparam t_read={t_read}
.csparam t_next={t_next}
.csparam t_win={t_win}
.csparam wr_t={wr_t}
.csparam wr_r={wr_r}

* write select of row 0, then the reads of rows 0 and 1
vwsel WSEL_IN 0 pwl(0 0 {tw1} 0 {tw1+tr} {vdd} {tw2} {vdd} {tw2+tr} 0)
vrsel0 RSEL0_IN 0 pwl(0 0 {rs0-tr/2} 0 {rs0+tr/2} {vdd} {rf0-tr/2} {vdd} {rf0+tr/2} 0)
vrsel1 RSEL1_IN 0 pwl(0 0 {rs1-tr/2} 0 {rs1+tr/2} {vdd} {rf1-tr/2} {vdd} {rf1+tr/2} 0)

.include $ROOT/benches/rowpair_array.inc

.control
save v(WSEL0) v(WWL0) v(VR) v(RSEL0_IN) v(RSEL1_IN) v(RWL0) v(RWL1)

* ngspice reads $c.q as a variable named c.q, so the node names end in a variable.
set dq = .q
set dqb = .qb
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xr0c$c$dq) v(xr0c$c$dqb) v(xr1c$c$dq) v(xr1c$c$dqb)
end
let half_v = vsup / 2
set half = $&half_v

* The read drivers' delays are measured in each run and taken out of the read selects of
* the next. Their load depends on the cells' state at the read, so the timing can move by a
* few ps from one run to the next. A run counts when each word line edge lies within t_win
* of its timing on the harder side only: RWL0 rises up to t_win before t_gap (VR lower),
* each read lasts up to t_win longer than t_read, and RWL1 rises up to t_win before t_next.
* Later runs aim at the middle of that window. meas prints name = value, which sign-off would
* take for a figure, so its output goes to /dev/null.
let win = t_win
let runs = 0
let miss = 1
let at_rs0 = 0
let at_rf0 = 0
let at_rs1 = 0
let at_rf1 = 0
while miss gt 0
  if runs ge 4
    echo "rdaw: error: the read word lines are off their timing window after 4 runs"
    quit 1
  end
  if runs gt 0
    alterparam rs0=$&at_rs0
    alterparam rf0=$&at_rf0
    alterparam rs1=$&at_rs1
    alterparam rf1=$&at_rf1
    reset
  end
  set tstop = $&tend
  tran 20p $tstop
  meas tran t_fall when v(WWL0)=$half fall=last > /dev/null
  meas tran s0r when v(RSEL0_IN)=$half rise=1 > /dev/null
  meas tran s0f when v(RSEL0_IN)=$half fall=1 > /dev/null
  meas tran s1r when v(RSEL1_IN)=$half rise=1 > /dev/null
  meas tran s1f when v(RSEL1_IN)=$half fall=1 > /dev/null
  meas tran w0r when v(RWL0)=$half rise=1 > /dev/null
  meas tran w0f when v(RWL0)=$half fall=1 > /dev/null
  meas tran w1r when v(RWL1)=$half rise=1 > /dev/null
  meas tran w1f when v(RWL1)=$half fall=1 > /dev/null
  * how far each edge lies on the harder side of its timing; each must lie in 0 .. t_win,
  * to 0.1 ps, which keeps the rounding of the measures out of the count
  let e_gap = t_gap - (w0r - t_fall) + 1e-13
  let e_read0 = (w0f - w0r) - t_read + 1e-13
  let e_next = t_next - (w1r - w0f) + 1e-13
  let e_read1 = (w1f - w1r) - t_read + 1e-13
  let top = win + 2e-13
  let miss = (e_gap lt 0) + (e_gap gt top) + (e_read0 lt 0) + (e_read0 gt top)
  let miss = miss + (e_next lt 0) + (e_next gt top) + (e_read1 lt 0) + (e_read1 gt top)
  let at_rs0 = t_fall + t_gap - win / 2 - (w0r - s0r)
  let at_rf0 = t_fall + t_gap + t_read - (w0f - s0f)
  let at_rs1 = t_fall + t_gap + t_read + t_next - win / 2 - (w1r - s1r)
  let at_rf1 = t_fall + t_gap + 2 * t_read + t_next - (w1f - s1f)
  let runs = runs + 1
end
let gap_ps = (w0r - t_fall) * 1e12
let read_ps = (w0f - w0r) * 1e12
let next_ps = (w1r - w0f) * 1e12
echo "rdaw: RWL0 rises $&gap_ps ps after WWL0 falls and is high $&read_ps ps, RWL1 rises $&next_ps ps later ($&runs runs)"

meas tran vr_read find v(VR) at=$&w0r > /dev/null

* row 0 before its read, to tell a failed write from a read that flips
let unwritten = 0
meas tran q_before find v(xr0c0.q) at=$&w0r > /dev/null
meas tran qb_before find v(xr0c0.qb) at=$&w0r > /dev/null
if (q_before - qb_before) * (2 * wr_t - 1) lt half_v
  let unwritten = unwritten + 1
end
foreach c 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q_before find v(xr0c$c$dq) at=$&w0r > /dev/null
  meas tran qb_before find v(xr0c$c$dqb) at=$&w0r > /dev/null
  if (q_before - qb_before) * (2 * wr_r - 1) lt half_v
    let unwritten = unwritten + 1
  end
end
if unwritten gt 0
  echo "rdaw: $&unwritten cells of row 0 do not hold the written word when RWL0 rises"
end
let vr_at_read_v = vr_read

* cells other than the written ones that changed state
let n = length(time) - 1
let flips = 0
let d = (v(xr0c0.q)[n] - v(xr0c0.qb)[n]) * (2 * wr_t - 1)
if d lt half_v
  let flips = flips + 1
end
foreach c 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let d = (v(xr0c$c$dq)[n] - v(xr0c$c$dqb)[n]) * (2 * wr_r - 1)
  if d lt half_v
    let flips = flips + 1
  end
end
foreach c 0 2 4 6 8 10 12 14
  if v(xr1c$c$dq)[n] - v(xr1c$c$dqb)[n] lt half_v
    let flips = flips + 1
  end
end
foreach c 1 3 5 7 9 11 13 15
  if v(xr1c$c$dqb)[n] - v(xr1c$c$dq)[n] lt half_v
    let flips = flips + 1
  end
end
print flips
print vr_at_read_v
.endc
