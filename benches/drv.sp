* drv: data retention voltage of za8t, each stored state (hold: WS high, WWL and RWL low, bitlines at the supply)
.include $ROOT/build/netlist/za8t.spice
.csparam vsup={vdd}
.param s0=1
.option noinit

* We integrate with gear because with the trapezoidal rule one mismatch sample of the
* extracted cell (tt_m40, sample 5) stopped with 'Timestep too small' near the lowest levels.
.option method=gear

* supply, bitlines and WS tied
vdd VDD 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vss VSS 0 0
xdut VDD VDD VSS VSS VDD VDD VSS za8t

* forcing sources
vfq fq 0 0
rfq fq xdut.q 1e15
vfqb fqb 0 0
rfqb fqb xdut.qb 1e15
.ic v(xdut.q)={s0*vdd} v(xdut.qb)={(1-s0)*vdd}

.control
set wr_singlescale
set wr_vecnames
save v(xdut.q) v(xdut.qb)
set top = $&vsup

* The levels are kept in a shell variable, because vectors stay in the plot where
* they were made. They step 50 mV down to 0.6 V, then 10 mV down to 0.05 V.
set levels = ( )
let nc = 0
let lv = vsup
while lv gt 0.6 + 1e-6
  set levels = ( $levels $&lv )
  let lv = lv - 0.05
  let nc = nc + 1
end
set ncoarse = $&nc
let lv = 0.6
while lv gt 0.05 - 1e-6
  set levels = ( $levels $&lv )
  let lv = lv - 0.01
end
set nlev = $#levels

* hold butterfly at each level
unset appendwrite
foreach lev $levels
  let st = $lev / 50
  set st = $&st
  alter vdd dc = $lev
  alter rfqb 1e15
  alter rfq 1e-3
  dc vfq 0 $lev $st
  let q = v(xdut.q)
  let qb = v(xdut.qb)
  let supply = q * 0 + $lev
  wrdata drv_b.dat supply q qb
  alter rfq 1e15
  alter rfqb 1e-3
  dc vfqb 0 $lev $st
  let q = v(xdut.q)
  let qb = v(xdut.qb)
  let supply = q * 0 + $lev
  wrdata drv_a.dat supply q qb
  set appendwrite
end
unset appendwrite

* restore cycles
set tr = 100e-9
set th = 1e-6
set ts = 100e-9
set nr = 10
let tp = 2 * $tr + $th + $ts
set tp = $&tp
let tstop = $tp * $nlev
set tstop = $&tstop
foreach s 0 1
  alterparam s0=$s
  reset

  * The restore cycles alone run at reltol 1e-4: at the default, sample 10 of tt_27 (extracted)
  * stopped with 'Timestep too small' near 0.17 V, and the butterflies above lose their
  * monotone shape near 0.07 V at 1e-4 (ss_m40).
  option reltol=1e-4

  * Each ramp is drawn as nr straight pieces, so the breakpoints keep the time step short
  * where the supply couples into Q and QB. The list is built as whole vectors after
  * each reset, with point m of cycle k at pair j.
  let ppc = 2 * $nr + 2
  let np = ppc * $nlev
  let p = vector(2 * np + 2) - 2
  let j = floor(p / 2)
  let isv = p - 2 * j
  let k = floor(j / ppc)
  let m = j - ppc * k
  let down = m lt $nr
  let flat = m eq $nr
  let up = (m gt $nr) * (m lt 2 * $nr + 1)
  let last = m eq 2 * $nr + 1
  let lvk = (k lt $ncoarse) * ($top - 0.05 * k) + (k ge $ncoarse) * (0.6 - 0.01 * (k - $ncoarse))
  let fd = (m + 1) / $nr
  let fu = (m - $nr) / $nr
  let tpw = k * $tp + down * $tr * fd + flat * ($tr + $th) + up * ($tr + $th + $tr * fu) + last * $tp
  let vpw = down * ($top + (lvk - $top) * fd) + flat * lvk + up * (lvk + ($top - lvk) * fu) + last * $top
  let pwl_list = (1 - isv) * tpw + isv * vpw
  let pwl_list[0] = 0
  let pwl_list[1] = $top
  alter @vdd[pwl] = pwl_list
  tran $tp $tstop 0 100n

  * state after each cycle
  linearize v(xdut.q) v(xdut.qb)
  let q = v(xdut.q)
  let qb = v(xdut.qb)
  let row = vector($nlev + 1) - 1
  let row_level = (row lt 0) * $top + (row ge 0) * (row lt $ncoarse) * ($top - 0.05 * row)
  let row_level = row_level + (row ge $ncoarse) * (0.6 - 0.01 * (row - $ncoarse))
  let supply = row_level
  if $s = 0
    wrdata drv_restore_0.dat supply q qb
  else
    wrdata drv_restore_1.dat supply q qb
  end
end
.endc
