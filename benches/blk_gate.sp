* blk_gate: etv_gate alone: bootstrapped-switch Ron against RECT, commutator Ron, edge charge, total R
.include ../cells/etv_gate.spice

* seven copies of the block, each with ideal summing nodes (the OTA's virtual grounds) through ammeter sources;
* GATE and SGN through kit buffers with 100 ps source edges: GATE high 100..171.4 ns (SGN = 1), SGN falls at
* 250 ns, GATE high 300..371.4 ns (SGN = 0), SGN rises at 450 ns; figures read 6 ns before each gate closes
vdd vdd 0 {vdd}

* ---- digital inputs through kit buffers --------------------------------------------------------
vgate gin 0 pulse(0 {vdd} 100n 100p 100p 71.3n 200n)
xbg gin 0 0 vdd vdd gate sky130_fd_sc_hd__buf_2
vsgn sin 0 pwl(0 {vdd} 250n {vdd} 250.1n 0 450n 0 450.1n {vdd})
xbs sin 0 0 vdd vdd sgn sky130_fd_sc_hd__buf_2

* ---- X1..X3: Ron of the two bootstrapped switches at RECT = 0.3, 0.6, 0.9 V (summing nodes 0.45 V)
vr1 r1 0 0.3
vp1 p1 0 0.45
vsp1 sp1 0 0.45
vsn1 sn1 0 0.45
x1 r1 p1 gate sgn sp1 sn1 vdd 0 etv_gate
vr2 r2 0 0.6
vp2 p2 0 0.3
vsp2 sp2 0 0.45
vsn2 sn2 0 0.45
x2 r2 p2 gate sgn sp2 sn2 vdd 0 etv_gate
vr3 r3 0 0.9
vp3 p3 0 0.6
vsp3 sp3 0 0.45
vsn3 sn3 0 0.45
x3 r3 p3 gate sgn sp3 sn3 vdd 0 etv_gate
* ---- X4: commutator Ron with the summing nodes at 0.75 V (the fast corner's highest level)
vr4 r4 0 0.95
vp4 p4 0 0.55
vsp4 sp4 0 0.75
vsn4 sn4 0 0.75
x4 r4 p4 gate sgn sp4 sn4 vdd 0 etv_gate
* ---- X7: commutator Ron at the summing nodes' highest level at this supply: 0.75 V at 1.8 and 1.98 V (the fast
* corner's REP rests at 0.55 V, blk_rect, plus a 0.1 V common-mode rise), 0.45 V at 1.62 V (the slow cold corner's
* REP rests at 0.27 V); at 1.62 V and 0.75 V the commutator is not in use and reads over 1 kOhm
.param vsum_hi = {vdd < 1.7 ? 0.45 : 0.75}
vr7 r7 0 {vsum_hi + 0.2}
vp7 p7 0 {vsum_hi - 0.2}
vsp7 sp7 0 {vsum_hi}
vsn7 sn7 0 {vsum_hi}
x7 r7 p7 gate sgn sp7 sn7 vdd 0 etv_gate
* ---- X5: charge injected by each edge, no signal current (all at 0.45 V)
vr5 r5 0 0.45
vp5 p5 0 0.45
vsp5 sp5 0 0.45
vsn5 sn5 0 0.45
x5 r5 p5 gate sgn sp5 sn5 vdd 0 etv_gate
* ---- X6: total resistance, RECT = REP = 0.65 V into 0.45 V
vr6 r6 0 0.65
vp6 p6 0 0.65
vsp6 sp6 0 0.45
vsn6 sn6 0 0.45
x6 r6 p6 gate sgn sp6 sn6 vdd 0 etv_gate

.save v(x1.gs_a) v(x3.gs_a) v(sp1) v(r1) v(r2) v(r3) v(p1) v(p2) v(p3) v(r4) v(p4) v(sp4) v(sn4) v(gate)
.save v(x1.xa) v(x2.xa) v(x3.xa) v(x1.xb) v(x2.xb) v(x3.xb) v(x1.ya) v(x4.ya) v(x4.yb)
.save i(vsp1) i(vsp2) i(vsp3) i(vsn1) i(vsn2) i(vsn3) i(vsp4) i(vsn4) i(vsp5) i(vsn5) i(vsp6) i(vsn6) i(vdd)
.save v(x7.ya) v(x7.yb) v(sp7) v(sn7) i(vsp7) i(vsn7)

.control
tran 20p 500n
* path currents (A), signed as the current out of RECT or REP: read at the summing node, since RECT and REP
* also feed the boost capacitor's bottom plate (M8), whose current decays over tens of ns
let ia1v = -i(vsp1)
let ia2v = -i(vsp2)
let ia3v = -i(vsp3)
let ib1v = -i(vsn1)
let ib2v = -i(vsn2)
let ib3v = -i(vsn3)
let ia4v = -i(vsp4)
let ib4v = -i(vsn4)
let ia6v = -i(vsp6)
let ib6v = -i(vsn6)
let ia7v = -i(vsp7)
let ib7v = -i(vsn7)
* bootstrapped switch Ron (ohm) = drop across the switch over its current, switch A (RECT) and B (REP)
meas tran ia1 find ia1v at=165n
meas tran ia2 find ia2v at=165n
meas tran ia3 find ia3v at=165n
meas tran ib1 find ib1v at=165n
meas tran ib2 find ib2v at=165n
meas tran ib3 find ib3v at=165n
let v_da1 = v(r1)-v(x1.xa)
meas tran da1 find v_da1 at=165n
let v_da2 = v(r2)-v(x2.xa)
meas tran da2 find v_da2 at=165n
let v_da3 = v(r3)-v(x3.xa)
meas tran da3 find v_da3 at=165n
let v_db1 = v(p1)-v(x1.xb)
meas tran db1 find v_db1 at=165n
let v_db2 = v(p2)-v(x2.xb)
meas tran db2 find v_db2 at=165n
let v_db3 = v(p3)-v(x3.xb)
meas tran db3 find v_db3 at=165n
let ron_a_0p3 = -da1/ia1
let ron_a_0p6 = -da2/ia2
let ron_a_0p9 = -da3/ia3
let ron_b_0p6 = -db3/ib3
let ron_b_0p3 = -db2/ib2
let ron_spread_a = vecmax(abs(ron_a_0p9 - ron_a_0p3)) + 0
echo "ron_a_0p3 = $&ron_a_0p3"
echo "ron_a_0p6 = $&ron_a_0p6"
echo "ron_a_0p9 = $&ron_a_0p9"
echo "ron_b_0p3 = $&ron_b_0p3"
echo "ron_b_0p6 = $&ron_b_0p6"
* switch A's Ron change over RECT = 0.3..0.9 V (ohm): largest less smallest of the three
let ron_a_hi = ron_a_0p3
if ron_a_0p6 > ron_a_hi
  let ron_a_hi = ron_a_0p6
end
if ron_a_0p9 > ron_a_hi
  let ron_a_hi = ron_a_0p9
end
let ron_a_lo = ron_a_0p3
if ron_a_0p6 < ron_a_lo
  let ron_a_lo = ron_a_0p6
end
if ron_a_0p9 < ron_a_lo
  let ron_a_lo = ron_a_0p9
end
let ron_spread_a_ohm = ron_a_hi - ron_a_lo
echo "ron_spread_a_ohm = $&ron_spread_a_ohm"
* bootstrapped gate-source voltage at RECT = 0.3 and 0.9 V (V), near the end of the gate
let v_vg1 = v(x1.gs_a)-v(r1)
meas tran vgs_boot_0p3 find v_vg1 at=165n
let v_vg3 = v(x3.gs_a)-v(r3)
meas tran vgs_boot_0p9 find v_vg3 at=165n
* commutator Ron (ohm) at 0.45 V (x1, RECT side) and at 0.75 V (x4, both sides)
let v_dc1 = v(x1.ya)-v(sp1)
meas tran dc1 find v_dc1 at=165n
let v_dc4a = v(x4.ya)-v(sp4)
meas tran dc4a find v_dc4a at=165n
let v_dc4b = v(x4.yb)-v(sn4)
meas tran dc4b find v_dc4b at=165n
meas tran ia4 find ia4v at=165n
meas tran ib4 find ib4v at=165n
let ron_com_0p45 = -dc1/ia1
let ron_com_0p75_a = -dc4a/ia4
let ron_com_0p75_b = -dc4b/ib4
echo "ron_com_0p45 = $&ron_com_0p45"
echo "ron_com_0p75_a = $&ron_com_0p75_a"
echo "ron_com_0p75_b = $&ron_com_0p75_b"
* commutator Ron at this supply's highest summing-node level (x7), and the worst of it and the 0.45 V one
let v_dc7a = v(x7.ya)-v(sp7)
meas tran dc7a find v_dc7a at=165n
let v_dc7b = v(x7.yb)-v(sn7)
meas tran dc7b find v_dc7b at=165n
meas tran ia7 find ia7v at=165n
meas tran ib7 find ib7v at=165n
let ron_com_hi_a = -dc7a/ia7
let ron_com_hi_b = -dc7b/ib7
echo "ron_com_hi_a = $&ron_com_hi_a"
echo "ron_com_hi_b = $&ron_com_hi_b"
let ron_com_max_ohm = ron_com_0p45
if ron_com_hi_a > ron_com_max_ohm
  let ron_com_max_ohm = ron_com_hi_a
end
if ron_com_hi_b > ron_com_max_ohm
  let ron_com_max_ohm = ron_com_hi_b
end
echo "ron_com_max_ohm = $&ron_com_max_ohm"
* turn-on: time from GATE's 50% to 99% of the settled RECT current as it reaches SUMP (x6)
meas tran ia6 find ia6v at=165n
let thr = 0.99*ia6
meas tran tg when v(gate)=0.9 rise=1
meas tran t99 when ia6v=$&thr fall=1
let t_on_ns = (t99 - tg)*1e9
echo "t_on_ns = $&t_on_ns"
* total resistance (kohm): RECT to SUMP (SGN = 1), REP to SUMN, then crossed (SGN = 0)
meas tran ib6 find ib6v at=165n
meas tran ia6x find ib6v at=365n
meas tran ib6x find ia6v at=365n
let rtot_rect_sump_k = -0.2/ia6/1000
let rtot_rep_sumn_k = -0.2/ib6/1000
let rtot_rect_sumn_k = -0.2/ia6x/1000
let rtot_rep_sump_k = -0.2/ib6x/1000
let rtot_mismatch_pct = 100*(rtot_rect_sump_k - rtot_rep_sumn_k)/rtot_rep_sumn_k
let rtot_com_mismatch_pct = 100*(rtot_rect_sump_k - rtot_rect_sumn_k)/rtot_rect_sumn_k
echo "rtot_rect_sump_k = $&rtot_rect_sump_k"
echo "rtot_rep_sumn_k = $&rtot_rep_sumn_k"
echo "rtot_rect_sumn_k = $&rtot_rect_sumn_k"
echo "rtot_rep_sump_k = $&rtot_rep_sump_k"
echo "rtot_mismatch_pct = $&rtot_mismatch_pct"
echo "rtot_com_mismatch_pct = $&rtot_com_mismatch_pct"
* edge charge (fC) into each virtual ground, positive into the node, no signal current (x5)
meas tran qp_on integ i(vsp5) from=95n to=150n
meas tran qn_on integ i(vsn5) from=95n to=150n
meas tran qp_off integ i(vsp5) from=166n to=240n
meas tran qn_off integ i(vsn5) from=166n to=240n
meas tran qp_sgn integ i(vsp5) from=245n to=295n
meas tran qn_sgn integ i(vsn5) from=245n to=295n
let q_on_p_fc = qp_on*1e15
let q_on_n_fc = qn_on*1e15
let q_off_p_fc = qp_off*1e15
let q_off_n_fc = qn_off*1e15
let q_sgn_p_fc = qp_sgn*1e15
let q_sgn_n_fc = qn_sgn*1e15
let q_gate_diff_fc = (qp_on + qp_off - qn_on - qn_off)*1e15
echo "q_on_p_fc = $&q_on_p_fc"
echo "q_on_n_fc = $&q_on_n_fc"
echo "q_off_p_fc = $&q_off_p_fc"
echo "q_off_n_fc = $&q_off_n_fc"
echo "q_sgn_p_fc = $&q_sgn_p_fc"
echo "q_sgn_n_fc = $&q_sgn_n_fc"
echo "q_gate_diff_fc = $&q_gate_diff_fc"
* supply: charge of one gate and one SGN change over seven copies, as a current at one gate per us
meas tran qvdd integ i(vdd) from=90n to=290n
let i_vdd_per_block_ua = -qvdd/7/1e-6*1e6
echo "i_vdd_per_block_ua = $&i_vdd_per_block_ua"
.endc
.end
