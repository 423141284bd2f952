* Stand-in for build/benches/periphery.spice in the row-pair bench tests (tests/test_rowpair.py).
* Not a circuit of the project: ideal control buffers and an ideal row pair of behavioural
* sources, so that benches/rowpair.sp and benches/rdaw.sp can be run where every figure is known.
* - WWL0 is WSEL0 delayed by 200 ps, WWL1 copies WSEL1, RWL0 and RWL1 copy RSEL0 and RSEL1.
*   WS0 is low while WSEL0 or WWL0 is high, and so is the header.
* - VR is fed from VDD through rh, and while the header is off it is pulled to vcol through rs
*   instead; cvr holds VR. The collapse settles before WWL0 rises, and the recovery starts
*   when WWL0 falls through half supply.
* - With tests/cases/za8t_standin.spice, VR in a write of row 0 settles at vcol - N ivr rs for
*   N cells of row 0 that hold or are written a 1, and it recovers with the time constant rh cvr.
* - The NWell is shrunk to a point and cvr is large, so that the junction adds less than 1 %
*   to the time constant.
* The tests set the parameters by rewriting the defaults on the .subckt line.
.subckt ctlbuf A Y VDD VSS
by Y VSS v = v(A,VSS)
.ends ctlbuf

.subckt rowpair_za WSEL0 WSEL1 RSEL0 RSEL1 WWL0 WS0 RWL0 WWL1 WS1 RWL1 VR VDD VSS vcol=0.9 rh=140 rs=20 cvr=1p
* WWL0 is WSEL0 delayed 200 ps by a matched ideal line
bd d0 VSS v = 2 * v(WSEL0,VSS)
rd d0 d1 50
td d1 VSS WWL0 VSS z0=50 td=200p
rt WWL0 VSS 50
bsel sel VSS v = max(v(WSEL0,VSS), v(WWL0,VSS))
bs0 WS0 VSS v = v(VDD,VSS) - v(sel,VSS)
bw1 WWL1 VSS v = v(WSEL1,VSS)
bs1 WS1 VSS v = v(VDD,VSS) - v(WSEL1,VSS)
br0 RWL0 VSS v = v(RSEL0,VSS)
br1 RWL1 VSS v = v(RSEL1,VSS)
bon on VSS v = 0.5 * (1 + tanh((v(sel,VSS) - 0.5 * v(VDD,VSS)) / 0.05))
bh VDD VR i = (v(VDD,VSS) - v(VR,VSS)) * (1 - v(on,VSS)) / {rh}
bc VR VSS i = (v(VR,VSS) - {vcol}) * v(on,VSS) / {rs}
cvr VR VSS {cvr}
.ends rowpair_za

.subckt nwell_za8t VR VSS
XD VR VSS ddnwpsub w=0.1u l=0.1u mf=1
.ends nwell_za8t
