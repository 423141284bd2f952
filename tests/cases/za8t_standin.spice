* Stand-in for za8t in the bench tests (tests/test_wtrip.py, tests/test_leak.py).
* Not a circuit of the project: an ideal latch of behavioural sources with the
* cell's ports and its storage nodes q and qb, so that the real bench decks can
* be run against a cell whose answer is known.
* - Inverter A drives q to NOT qb; inverter B drives qb to NOT q, but only
*   while WS is high (its drive scales with WS / VDD), as N3 gates the cell.
* - Write: while WWL is above lth (a 0.2 mV wide step), qb is joined to BLB
*   through 1 mS, in both directions; below it the path is open.
* - keep=0 makes inverter A drive q low whatever qb is: a stored 1 is lost.
* - rvv, rbl and rvqb are leakage resistors with known power: VDD to VSS, BL to
*   VSS, and VDD to qb (this one draws only while qb is low: the stored 1).
* - ivr is a current from VDD to VSS while WWL is above lth and qb is low, the draw of
*   a cell that holds or is written a 1 during a write (tests/test_rowpair.py).
* The tests set the parameters by rewriting the defaults on the .subckt line.
.subckt za8t BL BLB RWL WWL WS VDD VSS lth=0.89 keep=1 rvv=1e30 rbl=1e30 rvqb=1e30 ivr=0
cq q VSS 1f
cqb qb VSS 1f
ba VSS q i = 1e-4 * ({keep} * v(VDD,VSS) * 0.5 * (1 - tanh(50 * (v(qb,VSS) - 0.5 * v(VDD,VSS)))) - v(q,VSS))
bb VSS qb i = 1e-4 * max(min(v(WS,VSS) / v(VDD,VSS), 1), 0) * (v(VDD,VSS) * 0.5 * (1 - tanh(50 * (v(q,VSS) - 0.5 * v(VDD,VSS)))) - v(qb,VSS))
bw BLB qb i = 1e-3 * 0.5 * (1 + tanh((v(WWL,VSS) - {lth}) / 0.2m)) * v(BLB,qb)
bvr VDD VSS i = {ivr} * 0.5 * (1 + tanh((v(WWL,VSS) - {lth}) / 0.2m)) * 0.5 * (1 - tanh(50 * (v(qb,VSS) - 0.5 * v(VDD,VSS))))
rvv VDD VSS {rvv}
rbl BL VSS {rbl}
rvqb VDD qb {rvqb}
.ends za8t
