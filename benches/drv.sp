* drv: data retention voltage of za8t, each stored state (hold: WS high, WWL and RWL low, bitlines at the supply)
* The cell's whole supply (VDD, the bitlines and WS, tied together; RWL and
* WWL at VSS) is lowered along a list of levels: from the supply down to 0.6 V
* in 50 mV steps, then down to 0.05 V in 10 mV steps (the limit is 0.55 V).
* 1. At each level the hold butterfly, as in benches/hold.sp (a source forces
*    Q, then QB, through a resistor switched between 1 mOhm and 1e15 Ohm;
*    sweep steps of 2 % of the level), appended to drv_b.dat and drv_a.dat
*    with the level in a column.
* 2. The restore, one transient per stored state (set by .ic, no uic): level
*    after level, the supply ramps down in 100 ns, holds the level for 1 us,
*    ramps back up in 100 ns and settles for 100 ns; the state after each
*    cycle goes to drv_restore_S.dat (S the stored state; the first row is
*    the start).
* benches/post.py drv: for each stored state, the lowest level reached before
* its lobe's largest square first closes (SNM 0) and the lowest level after
* which the restore still found the state; drv_v is the higher of the two.
.include $ROOT/build/netlist/za8t.spice
.csparam vsup={vdd}
.param s0=1
.option noinit
* Gear integration: with the trapezoidal rule one mismatch sample of the extracted
* cell (tt_m40, sample 5 of signoff's run) stopped with 'Timestep too small' on
* a bitline piece near the lowest levels; with gear that run completes.
.option method=gear
vdd VDD 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vss VSS 0 0
xdut VDD VDD VSS VSS VDD VDD VSS za8t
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
* the levels, kept in shell variables (vectors live in one plot)
* (ncoarse of them 50 mV apart from the supply down to above 0.6 V, then 10 mV apart down to 0.05 V)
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
* 1. butterflies; the first writes fresh files, the others append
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
* 2. restore: each cycle ramps down in tr, holds th, ramps up in tr and
*    settles for ts; the state is judged at each multiple of the period tp.
*    Each ramp is drawn as nr straight pieces: their breakpoints keep the time
*    step short on the ramps, where the supply couples into Q and QB, and let
*    it grow in the holds. The PWL list is built as vectors (no loop): pair j
*    is point m of cycle k.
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
  * the PWL list, made again after each reset (vectors live in the current plot)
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
