* ref6t_wtrip: write trip of ref6t, the lowest WL level that flips the cell in a transient write
* The sizing's deck for ref6t, and sign-off's stretch bench of it, in the form of benches/wtrip.sp (which tests za8t),
* with the same write pulse (write.spice: t_edge, t_pulse, t_settle): from a
* stored state set by .ic (no uic), WL rises to the level lvl for t_pulse
* (half-supply crossings, linear ramps of t_edge/0.8), falls, the cell settles
* for t_settle and the state is judged (Q against QB). No supply assist: the
* 6T reference is written the conventional way, one bitline pulled low (BL for
* a 0, BLB for a 1), the other at the supply. Search per direction inside this
* one run: a try at 0 V (a flip there: the top is printed), a try at the top
* (vdd; no flip: the top is printed), then 10 halvings of [0, vdd].
.include $ROOT/build/netlist/ref6t.spice
.include $ROOT/build/benches/write.spice
.param lvl={vdd} s0=0
.param tr={t_edge/0.8} t0=100p
.param tw1={t0+tr+t_lead} tw2={tw1+t_pulse} tend={tw2+tr+t_lag+tr+t_settle}
.csparam vsup={vdd}
.csparam tend={tend}
vdd VDD 0 {vdd}
vss VSS 0 0
vbl BL 0 {(1-s0)*vdd}
vblb BLB 0 {s0*vdd}
vwl WL 0 pwl(0 0 {tw1} 0 {tw1+tr} {lvl} {tw2} {lvl} {tw2+tr} 0)
xdut BL BLB WL VDD VSS ref6t
.ic v(xdut.q)={s0*vdd} v(xdut.qb)={(1-s0)*vdd}
.control
save v(xdut.q) v(xdut.qb)
set top = $&vsup
set tstop = $&tend
foreach s 0 1
  alterparam s0=$s
  set trip = $top
  alterparam lvl=0
  reset
  tran 10p $tstop
  let n = length(v(xdut.q)) - 1
  let flipped = abs((v(xdut.q)[n] gt v(xdut.qb)[n]) - $s)
  if flipped
    echo "ref6t_wtrip: the stored $s flips with WL at 0 V; the top of the range is printed"
  else
    alterparam lvl=$top
    reset
    tran 10p $tstop
    let n = length(v(xdut.q)) - 1
    let flipped = abs((v(xdut.q)[n] gt v(xdut.qb)[n]) - $s)
    if flipped
      set lo = 0
      set hi = $top
      repeat 10
        let mid = ($lo + $hi) / 2
        set mid = $&mid
        alterparam lvl=$mid
        reset
        tran 10p $tstop
        let n = length(v(xdut.q)) - 1
        let flipped = abs((v(xdut.q)[n] gt v(xdut.qb)[n]) - $s)
        if flipped
          set hi = $mid
        else
          set lo = $mid
        end
      end
      set trip = $hi
    else
      echo "ref6t_wtrip: the stored $s is not written at the top of the range, WL at $top V; the top is printed"
    end
  end
  if $s = 0
    let wl_0to1_v = $trip
    print wl_0to1_v
  else
    let wl_1to0_v = $trip
    print wl_1to0_v
  end
end
.endc
