* offset: input-referred offset of the sense amplifier, by bisection on the bitline difference
.include $ROOT/build/netlist/senseamp.spice
.param dv=0 range=0.25 t_sae=200p t_end=1.5n
.option noinit
.csparam vsup={vdd}
.csparam range={range}
.csparam t_end={t_end}

vdd VDD 0 {vdd}
vss VSS 0 0

* A read leaves one bitline at the precharge level and lowers the other: dv > 0 lowers
* BLB (a stored 1), dv < 0 lowers BL. Ideal sources, so the amplifier's kickback onto the
* bitlines is left to the column bench.
vbl BL 0 {vdd - max(0, -dv)}
vblb BLB 0 {vdd - max(0, dv)}
vsae SAE 0 pwl(0 {vdd} {t_sae} {vdd} {t_sae + 50p} 0)
cout DOUT 0 10f
xsa BL BLB SAE DOUT VDD VSS senseamp

* The offset is the dv where the decision turns from 0 to 1. The search state lives in
* shell variables, because each tran opens a new plot.
.control
save v(DOUT)
set top = $&range
set stop = $&t_end
let low = -$top
set lo = $&low
set hi = $top

* both ends of the range must decide, each its own way
alterparam dv=$hi
reset
tran 2p $stop
let n = length(v(DOUT)) - 1
let one = v(DOUT)[n] gt vsup / 2
set at_hi = $&one
alterparam dv=$lo
reset
tran 2p $stop
let n = length(v(DOUT)) - 1
let one = v(DOUT)[n] gt vsup / 2
set at_lo = $&one

if $at_hi = 1
  if $at_lo = 0
    repeat 14
      let mid = ($lo + $hi) / 2
      set mid = $&mid
      alterparam dv=$mid
      reset
      tran 2p $stop
      let n = length(v(DOUT)) - 1
      if v(DOUT)[n] gt vsup / 2
        set hi = $mid
      else
        set lo = $mid
      end
    end
    let offset_mv = ($lo + $hi) / 2 * 1000
    print offset_mv
  else
    echo "offset: the amplifier reads 1 at dv = $lo V as well; the offset lies past the range, and none is printed"
  end
else
  echo "offset: the amplifier reads 0 at dv = $hi V; the offset lies past the range, or the amplifier does not decide, and none is printed"
end
.endc
