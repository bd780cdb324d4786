* etv_bias: bias of one row: beta-multiplier reference with start-up, bias lines, VOCM, VBC, trim levels [R8]
.subckt etv_bias VDD VSS IBR IBO IBB VOCM VBC VTL VTH

* ---- Core: beta multiplier in weak inversion -------------------------------------------------------------
* MN1 (one unit) and MN2 (eight units, R1 in its source) carry equal currents through the mirror MP1/MP2, so
* I.R1 = n.UT.ln 8: a PTAT current over a res_high_po, IREF = 5 uA at tt, 27 C
* MN1: gm/ID ~ 22 at 5 uA, L = 2 (weak inversion so that I.R1 = n.UT.ln K; long for matching of the ratio)
xmn1 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* MN2: eight units of MN1 (K = 8), separate instances so that each draws its own mismatch
xmn2a pg n1 ns VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn2b pg n1 ns VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn2c pg n1 ns VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn2d pg n1 ns VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn2e pg n1 ns VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn2f pg n1 ns VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn2g pg n1 ns VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn2h pg n1 ns VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* R1: n.UT.ln 8 (about 75 mV at 27 C) over 5 uA: about 15 kOhm of res_high_po, W = 1.41 um
xr1 ns VSS VSS sky130_fd_pr__res_high_po_1p41 l=62
* MP1, MP2: PMOS mirror, gm/ID ~ 12 at 5 uA, L = 2 for output resistance (supply rejection of IREF)
xmp1 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2 n1 pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* start-up: MSU1 a weak pull-up on su; MSU2 (a mirror of MN1, 5 uA) pulls su low once the core runs;
* until then MSU3 lifts n1 from VDD, which starts the loop.
xmsu1 su VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsu2 su n1 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsu3 VDD su n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pg node: estimated wire load of the mirror rail across the bias block
cw_pg pg VDD 20f

* ---- Bias lines: 10 uA each, two units of MP2 per line ------------------------------------------------------
xmpr1 IBR pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpr2 IBR pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpo1 IBO pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpo2 IBO pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpb1 IBB pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpb2 IBB pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the lines run to their blocks: estimated wire loads
cw_ibr IBR VSS 30f
cw_ibo IBO VSS 30f
cw_ibb IBB VSS 30f

* ---- VOCM = VDD - 5 uA x R_OCM ------------------------------------------------------------------------------
* MNOC mirrors MN1 (about 5.5 uA at tt) and sinks it through R_OCM (375 um of 1.41 um res_high_po, about
* 86 kOhm: 0.50 V at tt; 0.42 to 0.61 V over the corners, blk_bias) from VDD
xmnoc ocm n1 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrocm VDD ocm VSS sky130_fd_pr__res_high_po_1p41 l=375
* a series res_high_po (2.3 kOhm) to the pin and 0.8 pF of MIM hold VOCM against the CMFB's refresh kicks:
* 50 fF refresh caps move it by under 6% of their step, and it recovers through 86 kOhm in about 70 ns
xrocm2 ocm VOCM VSS sky130_fd_pr__res_high_po_1p41 l=10
xcocm VOCM VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1

* ---- VBC: the OTA's CMFB bias, a pfet diode carrying 10 uA ------------------------------------------------
* MNBC1/2: two units of MN1 (10 uA) sink the diode's current
xmnbc1 VBC n1 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmnbc2 VBC n1 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* MPBC: the OTA's definition of VBC: a pfet diode W = 10 um, L = 1 um at 10 uA (the density of its
* second-stage loads, 75 um / 1 um at 75 uA)
xmpbc VBC VBC VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- VREF = VGS(MNV) + IREF.R2, and the trim string -------------------------------------------------------
* a CTAT plus a PTAT term whose slopes cancel (R2/R1 chosen by simulation) [R8]; VTH - VTL = VREF.RS2/(RS1+RS2+RS3),
* a resistor ratio times VREF, so the trim step holds over supply and temperature at each process corner
* MPV mirrors IREF (5 uA) into R2 and the weak-inversion diode MNV (gm/ID ~ 22, L = 2)
xmpv vref pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr2 vref nv VSS sky130_fd_pr__res_high_po_1p41 l=120
xmnv nv nv VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* unity follower: nfet pair (gm/ID ~ 15, L = 1, input at VREF, about 0.78 V), 10 uA tail from MNT (two MN1 units)
xmfa fa vref ft VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmfb fo vbuf ft VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* pfet mirror load, 24/1 (weak-moderate inversion, 5 uA): small VSD, so it stays saturated at VDD = 1.62 V
xmla fa fa VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmlb fo fa VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmnt ft n1 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
* MSO: an nfet source follower inside the loop (gate fo, source vbuf) carries the string's 8 uA from VDD;
* W = 40, L = 0.5, gm/ID ~ 22: a small VGS keeps fo low enough for the load at VDD = 1.62 V
xmso VDD fo vbuf VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* compensation of the follower loop: 0.2 pF MIM from fo to VSS, the dominant pole (loops bench: 5 to 7%
* overshoot, about 62 degrees estimated)
xcfo fo VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1
* string: RS1 (top), RS2 (the trim step), RS3 (bottom); 400 um of 1.41 um res_high_po, about 92 kOhm, 8 uA at
* VREF = 0.78 V; RS2/(RS1+RS2+RS3) = 0.295 gives VTH - VTL = 0.230 V: one code = 2.Cu.(VTH - VTL)/Cf times the
* buffer's gain (0.85) is 1.0 mV at VOP - VON on the extracted core (K2); RS3 gives VTL = 0.30 V
xrs1 vbuf VTH VSS sky130_fd_pr__res_high_po_1p41 l=127
xrs2 VTH VTL VSS sky130_fd_pr__res_high_po_1p41 l=118
xrs3 VTL VSS VSS sky130_fd_pr__res_high_po_1p41 l=155
* the trim arrays' bottom-plate switches draw up to 62 fC from VTL/VTH at TRIMEN and RST: 0.8 pF of MIM each keeps
* the dip under 80 mV, and it settles through the string (about 20 kOhm) long before the first gate
xctl VTL VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1
xcth VTH VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1
* current at tt: core 5 + 5, lines 30, VREF 5, follower 10, string 8, VOCM 5, VBC 10: about 80 uA (blk_bias: 85 uA
* from VDD) against the plan's 50 uA
.ends etv_bias
