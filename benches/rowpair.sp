* rowpair: the row-pair switch rowpair_za and its 32 za8t, writes of row 0 in four data patterns, then standby
.include $ROOT/build/netlist/za8t.spice
.include $ROOT/build/benches/periphery.spice
.include $ROOT/build/benches/write.spice
.option noinit

* pattern: stored and written state of cell 0 of row 0 (t) and of its other 15 cells (r)
.param st_t=1 wr_t=0 st_r=1 wr_r=1 chk=0 wsel_on=1

* t_edge is the 10 to 90 % time, so a linear ramp lasts t_edge/0.8. BLB (WZ) starts to
* rise the published hold t_hold after WSEL falls through half supply, when the tile's
* precharge would restore it (spec/za8t.toml [write], case C1).
.param tr={t_edge/0.8} tb1=200p tw1={tb1+200p} tw2={tw1+t_pulse} tb2={tw2+tr/2+t_hold} tend={tw2+4n}
.csparam vsup={vdd}
.csparam tend={tend}

* write select of row 0, reads idle
vwsel WSEL_IN 0 pwl(0 0 {tw1} 0 {tw1+tr} {wsel_on*vdd} {tw2} {wsel_on*vdd} {tw2+tr} 0)
vrsel0 RSEL0_IN 0 0
vrsel1 RSEL1_IN 0 0

.include $ROOT/benches/rowpair_array.inc

.control
save v(WSEL0) v(WWL0) v(WS0) v(VR) i(vdd)

* ngspice reads $c.q as a variable named c.q, so the node names end in a variable.
set dq = .q
set dqb = .qb
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xr0c$c$dq) v(xr0c$c$dqb) v(xr1c$c$dq) v(xr1c$c$dqb)
end
set top = $&vsup
set tstop = $&tend
let half_v = vsup / 2
set half = $&half_v

* Worst figures live in shell variables, because each tran opens a new plot
* and a vector stays in the plot where it was made.
set level = 0
set floor = $top
set recover = 0
set flips = 0
set late = 0

* patterns, as stored and written states of cell 0 and of the other 15 cells:
* 1->0 among 1->1, 1->0 among 0->0, a word of 1->0, a word of 0->1
compose pattern_st_t values 1 1 1 0
compose pattern_wr_t values 0 0 0 1
compose pattern_st_r values 1 0 1 0
compose pattern_wr_r values 1 0 0 1
let k = 0
repeat 4
  let v_st_t = pattern_st_t[k]
  let v_wr_t = pattern_wr_t[k]
  let v_st_r = pattern_st_r[k]
  let v_wr_r = pattern_wr_r[k]
  set st_t = $&v_st_t
  set wr_t = $&v_wr_t
  set st_r = $&v_st_r
  set wr_r = $&v_wr_r
  alterparam st_t=$st_t
  alterparam wr_t=$wr_t
  alterparam st_r=$st_r
  alterparam wr_r=$wr_r
  reset
  tran 20p $tstop

  * VR while WWL0 is at its top. meas prints name = value, which sign-off would
  * take for a figure, so its output goes to /dev/null; a failed meas still reports.
  meas tran wwl_top max v(WWL0) > /dev/null
  let w90 = 0.9 * wwl_top
  meas tran t_top when v(WWL0)=$&w90 rise=1 > /dev/null
  meas tran t_drop when v(WWL0)=$&w90 fall=last > /dev/null
  meas tran vr_top max v(VR) from=$&t_top to=$&t_drop > /dev/null
  meas tran vr_low min v(VR) > /dev/null
  echo "rowpair: cell 0 stored $st_t written $wr_t, the others stored $st_r written $wr_r: VR $&vr_top V at the top of WWL0, lowest $&vr_low V"
  if $st_t > $wr_t
    if vr_top gt $level
      set level = $&vr_top
    end
  end
  if vr_low lt $floor
    set floor = $&vr_low
  end

  * recovery: VR back within 20 mV of VDD for good
  meas tran t_fall when v(WWL0)=$half fall=last > /dev/null
  let away = abs(v(VR) - vsup)
  let n = length(time) - 1
  let back = t_fall
  if vecmax(away) ge 0.02
    if away[n] gt 0.02
      echo "rowpair: VR is not back within 20 mV of VDD at the end of the run (cell 0 stored $st_t written $wr_t, the others stored $st_r written $wr_r)"
      set late = 1
      let back = time[n]
    else
      meas tran t_back when away=0.02 fall=last > /dev/null
      let back = t_back
    end
  end
  let took = (back - t_fall) * 1e9
  if took lt 0
    let took = 0
  end
  if took gt $recover
    set recover = $&took
  end

  * cells that end in neither the written nor the held state
  let f = $flips
  let d = (v(xr0c0.q)[n] - v(xr0c0.qb)[n]) * (2 * $wr_t - 1)
  if d lt half_v
    let f = f + 1
  end
  foreach c 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let d = (v(xr0c$c$dq)[n] - v(xr0c$c$dqb)[n]) * (2 * $wr_r - 1)
    if d lt half_v
      let f = f + 1
    end
  end
  foreach c 0 2 4 6 8 10 12 14
    if v(xr1c$c$dq)[n] - v(xr1c$c$dqb)[n] lt half_v
      let f = f + 1
    end
  end
  foreach c 1 3 5 7 9 11 13 15
    if v(xr1c$c$dqb)[n] - v(xr1c$c$dq)[n] lt half_v
      let f = f + 1
    end
  end
  let wrong = f - $flips
  if wrong gt 0
    echo "rowpair: $&wrong cells wrong after cell 0 stored $st_t written $wr_t, the others stored $st_r written $wr_r"
  end
  set flips = $&f
  let k = k + 1
end

* standby: every select low, both rows in a checkerboard
alterparam wsel_on=0
alterparam chk=1
reset
tran 20p 2n
meas tran i_standby avg i(vdd) from=1n to=2n > /dev/null
let leak_na = -i_standby * 1e9

let vr_level_v = $level
let vr_floor_v = $floor
let recover_ns = $recover
let flips = $flips
if $late
  echo "rowpair: recover_ns is a lower bound, the end of the run"
end
print vr_level_v
print vr_floor_v
print recover_ns
print flips
print leak_na
.endc
