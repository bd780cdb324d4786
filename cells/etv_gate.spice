* etv_gate: bootstrapped gate switches, input resistors Ra/Rb and commutator of one row
.subckt etv_gate RECT REP GATE SGN SUMP SUMN VDD VSS

* MOS junctions: ad = as = 0.29*W, pd = ps = 2*W + 0.58 (single finger)
* ---- GATE inverter: GN = not GATE (drives the bottom-plate and gate pull-downs) ----
* fan-out about 40 fF; 1/2 um at L = 0.15 gives edges under 0.2 ns, far inside the few-ns budget
XMGBn GN GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGBp GN GATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- path A: RECT -> XA -------------------------------------------------------------------------
* Bootstrapped switch: while GATE is low Cb charges to VDD and the switch gate GS_A sits at VSS; while GATE is high
* Cb stands between the input and GS_A, so VGS = VDD.Cb/(Cb + Cg) whatever RECT is, and the switch's Ron and channel
* charge do not follow RECT (Ron change budget R/500 = 42 Ohm over REP..REP + 0.45 V)
* MSA main switch, VGS about 1.6 V at tt: W/L = 4/0.15 gives Ron about 210 Ohm (1% of R), and its body-effect
* change over RECT = 0.3..0.9 V 16 Ohm at tt, 25 Ohm at ss_cold, 33 Ohm there on the extracted layout (budget
* 42 Ohm; blk_gate); channel charge about 5 fC, the same on both paths since VGS does not follow the input, so
* it cancels between Ra and Rb and between echo and background gates.
XMSA XA GS_A RECT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Cb: 0.25 pF (11 x 11 um MIM) against about 25 fF on GS_A: VGS = 0.9 VDD, and RECT moves VGS by
* only 10% of its own swing
XCBA TA BA sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* MCA recharges the top plate to VDD in the 0.9 us between gates (gate = GS_A: on while GS_A is low,
* off once GS_A has followed the top plate up); 1 um at L = 0.15, nothing critical
* MCA and M7A sit in an n-well tied to the top plate TA, so no junction opens when TA rises above VDD
XMCA TA GS_A VDD TA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* M7A puts the top plate on the switch gate while GATE is high; 2 um so GS_A rises in about 1 ns
XM7A GS_A PA TA TA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* M7A's gate P_A: pulled to VDD while GATE is low (MPPA; M7A off, since TA is at VDD), and to the bottom plate
* while GATE is high (MNPA), so M7A's gate-source voltage is -VDD, never -(VDD + RECT): no 1.8 V device sees more
* than VDD across its oxide
XMPPA PA GATE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNPA PA GATE BA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* M8A puts the bottom plate on RECT while the switch is on (gate GS_A: bootstrapped too)
XM8A BA GS_A RECT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* M4A bottom plate to VSS while GATE is low
XM4A BA GN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* M5A/M6A pull GS_A to VSS while GATE is low; the upper device (gate VDD) keeps each VDS under VDD
* when GS_A is boosted to VDD + RECT
XM5A GS_A VDD NA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6A NA GN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Ra: res_high_po drawn 1.41 um wide, four 21.42 um segments in series so that Ra and Rb interleave (A B B A A B B A)
* between two dummies: 20.84 kOhm at tt, as the 1 x 63 um resistor it replaces (the kit's end resistance counts once a
* segment, so L is set by an op, not scaled) (21.1 kOhm with switch and commutator; R.Cf about 85 ns with Cf = 4 pF);
* matching 2.1%.um / sqrt(1.41 x 85.7 um2) = 0.19% against Rb (cancels between echo and background)
XRA1 XA RA1 VSS sky130_fd_pr__res_high_po w=1.41 l=21.42
XRA2 RA1 RA2 VSS sky130_fd_pr__res_high_po w=1.41 l=21.42
XRA3 RA2 RA3 VSS sky130_fd_pr__res_high_po w=1.41 l=21.42
XRA4 RA3 YA VSS sky130_fd_pr__res_high_po w=1.41 l=21.42

* ---- path B: REP -> XB (identical to path A) -------------------------------------------------
XMSB XB GS_B REP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCBB TB BB sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XMCB TB GS_B VDD TB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7B GS_B PB TB TB sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPPB PB GATE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNPB PB GATE BB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8B BB GS_B REP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4B BB GN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5B GS_B VDD NB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6B NB GN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Rb: as Ra, its segments interleaved with Ra's
XRB1 XB RB1 VSS sky130_fd_pr__res_high_po w=1.41 l=21.42
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=1.41 l=21.42
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=1.41 l=21.42
XRB4 RB3 YB VSS sky130_fd_pr__res_high_po w=1.41 l=21.42
* dummy segments at the two ends of the resistor row (both terminals on VSS): equal neighbours for the outer segments
XRD1 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=21.42
XRD2 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=21.42

* ---- SGN inverters: SB = not SGN, S = not SB (equal-strength drives for the two commutator pairs)
XMSBn SB SGN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSBp SB SGN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSn S SB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSp S SB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- commutator: four matched switches at the virtual ground ----------------------------------
* W/L = 16/0.15: Ron at most 155 Ohm at tt (0.75 V, the summing nodes' highest level), 103 Ohm at ss_cold (0.45 V)
* and 96 Ohm at ff_hot (0.75 V) on the extracted layout (etv_gate's row commutator_ron), against R/100 = 210 Ohm [R11];
* switched only while GATE is low, so their charge meets no signal current.
XMC1 YA S SUMP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC2 YA SB SUMN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC3 YB S SUMN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC4 YB SB SUMP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends etv_gate
