* rowpair_array: the row pair rowpair_za with 16 za8t a row on VR, its NWell, bitlines and stored states
* The including deck sets the pattern and edge parameters and drives WSEL_IN, RSEL0_IN and RSEL1_IN.
.param q_t={(1-chk)*st_t} q_odd={chk+(1-chk)*st_r} q_even={(1-chk)*st_r}

* supplies: the pair's, and the control buffers' own
vdd VDD 0 {vdd}
vctl VCTL 0 {vdd}

* selects through the tile's control buffers; row 1 is never written
xbwsel WSEL_IN WSEL0 VCTL 0 ctlbuf
xbrsel0 RSEL0_IN RSEL0 VCTL 0 ctlbuf
xbrsel1 RSEL1_IN RSEL1 VCTL 0 ctlbuf
xpair WSEL0 0 RSEL0 RSEL1 WWL0 WS0 RWL0 WWL1 WS1 RWL1 VR VDD 0 rowpair_za

* NWell junction of the pair (nwell_za8t of periphery.spice, the kit diode scaled to the drawn well)
xwell VR 0 nwell_za8t

* bitlines: BL stays precharged, BLB (WZ) falls in a column that writes 1
vbl BL 0 {vdd}
vblb0 BLB0 0 pwl(0 {vdd} {tb1} {vdd} {tb1+tr} {(1-wsel_on*wr_t)*vdd} {tb2} {(1-wsel_on*wr_t)*vdd} {tb2+tr} {vdd})
vblbr BLBR 0 pwl(0 {vdd} {tb1} {vdd} {tb1+tr} {(1-wsel_on*wr_r)*vdd} {tb2} {(1-wsel_on*wr_r)*vdd} {tb2+tr} {vdd})

* row 0 (column 0 on BLB0), row 1
xr0c0 BL BLB0 RWL0 WWL0 WS0 VR 0 za8t
xr0c1 BL BLBR RWL0 WWL0 WS0 VR 0 za8t
xr0c2 BL BLBR RWL0 WWL0 WS0 VR 0 za8t
xr0c3 BL BLBR RWL0 WWL0 WS0 VR 0 za8t
xr0c4 BL BLBR RWL0 WWL0 WS0 VR 0 za8t
xr0c5 BL BLBR RWL0 WWL0 WS0 VR 0 za8t
xr0c6 BL BLBR RWL0 WWL0 WS0 VR 0 za8t
xr0c7 BL BLBR RWL0 WWL0 WS0 VR 0 za8t
xr0c8 BL BLBR RWL0 WWL0 WS0 VR 0 za8t
xr0c9 BL BLBR RWL0 WWL0 WS0 VR 0 za8t
xr0c10 BL BLBR RWL0 WWL0 WS0 VR 0 za8t
xr0c11 BL BLBR RWL0 WWL0 WS0 VR 0 za8t
xr0c12 BL BLBR RWL0 WWL0 WS0 VR 0 za8t
xr0c13 BL BLBR RWL0 WWL0 WS0 VR 0 za8t
xr0c14 BL BLBR RWL0 WWL0 WS0 VR 0 za8t
xr0c15 BL BLBR RWL0 WWL0 WS0 VR 0 za8t

xr1c0 BL BLB0 RWL1 WWL1 WS1 VR 0 za8t
xr1c1 BL BLBR RWL1 WWL1 WS1 VR 0 za8t
xr1c2 BL BLBR RWL1 WWL1 WS1 VR 0 za8t
xr1c3 BL BLBR RWL1 WWL1 WS1 VR 0 za8t
xr1c4 BL BLBR RWL1 WWL1 WS1 VR 0 za8t
xr1c5 BL BLBR RWL1 WWL1 WS1 VR 0 za8t
xr1c6 BL BLBR RWL1 WWL1 WS1 VR 0 za8t
xr1c7 BL BLBR RWL1 WWL1 WS1 VR 0 za8t
xr1c8 BL BLBR RWL1 WWL1 WS1 VR 0 za8t
xr1c9 BL BLBR RWL1 WWL1 WS1 VR 0 za8t
xr1c10 BL BLBR RWL1 WWL1 WS1 VR 0 za8t
xr1c11 BL BLBR RWL1 WWL1 WS1 VR 0 za8t
xr1c12 BL BLBR RWL1 WWL1 WS1 VR 0 za8t
xr1c13 BL BLBR RWL1 WWL1 WS1 VR 0 za8t
xr1c14 BL BLBR RWL1 WWL1 WS1 VR 0 za8t
xr1c15 BL BLBR RWL1 WWL1 WS1 VR 0 za8t

* stored states; row 1 holds a checkerboard
.ic v(xr0c0.q)={q_t*vdd} v(xr0c0.qb)={(1-q_t)*vdd}
.ic v(xr0c1.q)={q_odd*vdd} v(xr0c1.qb)={(1-q_odd)*vdd}
.ic v(xr0c2.q)={q_even*vdd} v(xr0c2.qb)={(1-q_even)*vdd}
.ic v(xr0c3.q)={q_odd*vdd} v(xr0c3.qb)={(1-q_odd)*vdd}
.ic v(xr0c4.q)={q_even*vdd} v(xr0c4.qb)={(1-q_even)*vdd}
.ic v(xr0c5.q)={q_odd*vdd} v(xr0c5.qb)={(1-q_odd)*vdd}
.ic v(xr0c6.q)={q_even*vdd} v(xr0c6.qb)={(1-q_even)*vdd}
.ic v(xr0c7.q)={q_odd*vdd} v(xr0c7.qb)={(1-q_odd)*vdd}
.ic v(xr0c8.q)={q_even*vdd} v(xr0c8.qb)={(1-q_even)*vdd}
.ic v(xr0c9.q)={q_odd*vdd} v(xr0c9.qb)={(1-q_odd)*vdd}
.ic v(xr0c10.q)={q_even*vdd} v(xr0c10.qb)={(1-q_even)*vdd}
.ic v(xr0c11.q)={q_odd*vdd} v(xr0c11.qb)={(1-q_odd)*vdd}
.ic v(xr0c12.q)={q_even*vdd} v(xr0c12.qb)={(1-q_even)*vdd}
.ic v(xr0c13.q)={q_odd*vdd} v(xr0c13.qb)={(1-q_odd)*vdd}
.ic v(xr0c14.q)={q_even*vdd} v(xr0c14.qb)={(1-q_even)*vdd}
.ic v(xr0c15.q)={q_odd*vdd} v(xr0c15.qb)={(1-q_odd)*vdd}
.ic v(xr1c0.q)={vdd} v(xr1c0.qb)=0
.ic v(xr1c1.q)=0 v(xr1c1.qb)={vdd}
.ic v(xr1c2.q)={vdd} v(xr1c2.qb)=0
.ic v(xr1c3.q)=0 v(xr1c3.qb)={vdd}
.ic v(xr1c4.q)={vdd} v(xr1c4.qb)=0
.ic v(xr1c5.q)=0 v(xr1c5.qb)={vdd}
.ic v(xr1c6.q)={vdd} v(xr1c6.qb)=0
.ic v(xr1c7.q)=0 v(xr1c7.qb)={vdd}
.ic v(xr1c8.q)={vdd} v(xr1c8.qb)=0
.ic v(xr1c9.q)=0 v(xr1c9.qb)={vdd}
.ic v(xr1c10.q)={vdd} v(xr1c10.qb)=0
.ic v(xr1c11.q)=0 v(xr1c11.qb)={vdd}
.ic v(xr1c12.q)={vdd} v(xr1c12.qb)=0
.ic v(xr1c13.q)=0 v(xr1c13.qb)={vdd}
.ic v(xr1c14.q)={vdd} v(xr1c14.qb)=0
.ic v(xr1c15.q)=0 v(xr1c15.qb)={vdd}
