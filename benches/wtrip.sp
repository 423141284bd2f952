* wtrip: write trip of za8t, a transient copy of the tile's write; the WWL level found by bisection
* Design review DR1: with WS low nothing holds QB of a stored 1 but leakage, so
* the trip can't be a DC sweep of WWL. Each try is the tile's write from a
* stored state set by .ic (no uic): WS falls, WWL rises after t_lead to the
* level lvl and stays for t_pulse (half-supply crossings), falls, WS rises
* after t_lag, the cell settles for t_settle, and the state is judged (Q
* against QB). Edges are t_edge from 10 to 90 %, so each linear ramp lasts
* t_edge/0.8. During the WWL pulse the cell supply is v_assist (no assist when
* it equals the supply). 0->1: stored 0, BLB (the write line WZ) low.
* 1->0: stored 1, BLB at the supply. BL at the supply, RWL low.
* Search, per direction, inside this one run (alterparam and reset keep a
* sample's mismatch): a try at 0 V (a state that flips there is not held with
* WS low: the top of the range is printed), a try at the top (vdd; no flip:
* the top is printed), then 10 halvings of [0, vdd], 1.2 mV at 1.2 V; the
* lowest level found to flip is printed.
.include $ROOT/build/netlist/za8t.spice
.include $ROOT/build/benches/write.spice
.param lvl={vdd} s0=0
.param tr={t_edge/0.8} t0=100p
.param tw1={t0+tr+t_lead} tw2={tw1+t_pulse} tws={tw2+tr+t_lag} tend={tws+tr+t_settle}
.option noinit
.csparam vsup={vdd}
.csparam tend={tend}
vdd VDD 0 pwl(0 {vdd} {tw1} {vdd} {tw1+tr} {v_assist} {tw2} {v_assist} {tw2+tr} {vdd})
vss VSS 0 0
vbl BL 0 {vdd}
vblb BLB 0 {s0*vdd}
vrwl RWL 0 0
vws WS 0 pwl(0 {vdd} {t0} {vdd} {t0+tr} 0 {tws} 0 {tws+tr} {vdd})
vwwl WWL 0 pwl(0 0 {tw1} 0 {tw1+tr} {lvl} {tw2} {lvl} {tw2+tr} 0)
xdut BL BLB RWL WWL WS VDD VSS za8t
.ic v(xdut.q)={s0*vdd} v(xdut.qb)={(1-s0)*vdd}
.control
save v(xdut.q) v(xdut.qb)
* search state in shell variables: vectors live in one plot, and each tran makes a new one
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
    echo "wtrip: the stored $s flips with WWL at 0 V, so it is not held with WS low; the top of the range is printed"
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
      echo "wtrip: the stored $s is not written at the top of the range, WWL at $top V; the top is printed"
    end
  end
  if $s = 0
    let wwl_0to1_v = $trip
    print wwl_0to1_v
  else
    let wwl_1to0_v = $trip
    print wwl_1to0_v
  end
end
.endc
