* sensetime: decision time and output buffer delay of the sense amplifier
.include $ROOT/build/netlist/senseamp.spice
.include $ROOT/build/benches/read.spice
.param s=1 split={split_target} t_sae=200p
.option noinit
.csparam vsup={vdd}

vdd VDD 0 {vdd}
vss VSS 0 0

* The input is the split that the column's RSEL-to-SAE delay was set for (s = 1: BLB low, a
* stored 1; s = 0: BL low), and DOUT starts at the other value, so that both the latch and
* the buffer move. The load is 10 fF, the DOUT wire to the tile's edge and a flop's input.
vbl BL 0 {vdd - (1 - s) * split}
vblb BLB 0 {vdd - s * split}
vsae SAE 0 pwl(0 {vdd} {t_sae} {vdd} {t_sae + 50p} 0)
cout DOUT 0 10f
xsa BL BLB SAE DOUT VDD VSS senseamp
.ic v(DOUT)={(1 - s) * vdd}

* Decision: SAE falling through half supply to IDLE = NOR(X1, X2) falling through it.
* Buffer: IDLE to DOUT through half supply.
.control
save v(SAE) v(xsa.IDLE) v(DOUT)
foreach s 1 0
  alterparam s=$s
  reset
  tran 2p 1.5n
  meas tran t_sae when v(SAE)=vsup/2 fall=1
  meas tran t_idle when v(xsa.IDLE)=vsup/2 fall=1
  if $s = 1
    meas tran t_out when v(DOUT)=vsup/2 rise=1
  else
    meas tran t_out when v(DOUT)=vsup/2 fall=1
  end
  let decide_ps = (t_idle - t_sae) * 1e12
  let buffer_ps = (t_out - t_idle) * 1e12
  print decide_ps buffer_ps
end
.endc
