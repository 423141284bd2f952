* leak: supply power of one za8t in hold, each stored state (WS high, WWL and RWL low, bitlines at the supply)
.include $ROOT/build/netlist/za8t.spice
.csparam vsup={vdd}
.param s0=0
.option noinit

vdd VDD 0 {vdd}
vss VSS 0 0
vbl BL 0 {vdd}
vblb BLB 0 {vdd}
vrwl RWL 0 0
vwwl WWL 0 0
vws WS 0 {vdd}
xdut BL BLB RWL WWL WS VDD VSS za8t
.ic v(xdut.q)={s0*vdd} v(xdut.qb)={(1-s0)*vdd}

.control
save v(xdut.q) v(xdut.qb) i(vdd) i(vbl) i(vblb) i(vws)
set top = $&vsup
foreach s 0 1
  alterparam s0=$s
  reset
  tran 10p 1n

  * state still held
  let n = length(v(xdut.q)) - 1
  let held = abs((v(xdut.q)[n] - v(xdut.qb)[n]) * (2 * $s - 1)) gt $top / 2
  let held = held * (((v(xdut.q)[n] gt v(xdut.qb)[n]) eq $s))

  if held
    * The bitline sources count in the sum, so leakage through RA and RB is charged to the cell.
    let cell_pw = -1e12 * $top * (i(vdd)[n] + i(vbl)[n] + i(vblb)[n] + i(vws)[n])
    print cell_pw
  else
    echo "leak: error: the stored $s was not held for 1 ns"
    quit 1
  end
end
.endc
