* whold: the write's hold, from WSEL falling to WWL0 falling through half supply, WZ held low throughout
.include $ROOT/build/netlist/za8t.spice
.include $ROOT/build/benches/periphery.spice
.include $ROOT/build/benches/write.spice
* KLU solves the pair's matrix in about four fifths of the time of the default solver,
* with the same figures (write study, section The write's hold).
.option noinit klu

.param st_t=0 wr_t=1 st_r=0 wr_r=1 chk=0 wsel_on=1

* WZ of a column that writes 1 stays low to the end of the run, so no restore edge
* couples into WWL0 through the N4 gates while it falls.
.param tr={t_edge/0.8} tb1=200p tw1={tb1+200p} tw2={tw1+t_pulse} tend={tw2+1.5n} tb2={tend+1n}
.csparam vsup={vdd}
.csparam tend={tend}

vwsel WSEL_IN 0 pwl(0 0 {tw1} 0 {tw1+tr} {vdd} {tw2} {vdd} {tw2+tr} 0)
vrsel0 RSEL0_IN 0 0
vrsel1 RSEL1_IN 0 0

.include $ROOT/benches/rowpair_array.inc

.control
save v(WSEL_IN) v(WWL0)
set tstop = $&tend
let half_v = vsup / 2
set half = $&half_v
set hold = 0

* a word of 0->1 writes, then a word of 1->0
compose pattern_st values 0 1
compose pattern_wr values 1 0
let k = 0
repeat 2
  let v_st = pattern_st[k]
  let v_wr = pattern_wr[k]
  set st = $&v_st
  set wr = $&v_wr
  alterparam st_t=$st
  alterparam st_r=$st
  alterparam wr_t=$wr
  alterparam wr_r=$wr
  reset
  tran 20p $tstop

  * meas prints name = value, which sign-off would take for a figure, so its output goes to /dev/null.
  meas tran t_sel when v(WSEL_IN)=$half fall=last > /dev/null
  meas tran t_wwl when v(WWL0)=$half fall=last > /dev/null
  let took = (t_wwl - t_sel) * 1e12
  echo "whold: a word of $st to $wr writes: WWL0 at half supply $&took ps after WSEL"
  if took gt $hold
    set hold = $&took
  end
  let k = k + 1
end

let hold_ps = $hold
print hold_ps
.endc
