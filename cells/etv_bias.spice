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

* ---- CTAT current: a weak-inversion VGS over res_high_po [L8] --------------------------------------------------
* MPC0 (half a unit of MP2: 2.7 uA, PTAT) feeds two stacked nfet diodes MSA/MSB; the follower MCB (the same size at
* about the same current, 2.8 uA at tt, so the same VGS and body effect as MSA) copies the lower diode's VGS onto R3:
* ICT = VGS(MSB)/R3, which falls with temperature (VGS 0.58 / 0.55 / 0.51 V at -20 / 27 / 85 C, tt, and R3's tc)
* where IREF rises. W = 24, L = 1: weak inversion, so VGS stays low enough for MCB's drain (see RSH)
xmpc0 st pg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsa st st sm VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmsb sm sm VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmcb pcd st s3 VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* R3: 196 um of 0.35 um res_high_po, about 196 kOhm at tt: ICT = 2.8 uA at tt, 27 C
xr3 s3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=196
* ---- Sum: MPC carries ICT plus a PTAT share ISH (MNSH, 0.28 of an MN1 unit: 1.3 uA at tt), 4.1 uA in all; ISH's
* weight is the one whose rise cancels ICT's fall (ICT -14 %, IREF +29 % from -20 to 85 C) ----------------------------
* MPC's gate PCG sits ISH.RSH (0.37 V at tt, 0.27 V at ss_cold, -20 C) below its drain PCD, a level-shifted diode:
* a plain pfet diode (VSG 1.15 V at ss_cold) left PCD at 0.47 V, under MCB's source, and MCB in triode (lines 8.5 to
* 10.0 uA over temperature at ss_cold); MCB keeps 0.14 V of VDS at ss_cold, -20 C with RSH = 280 um
xmpc pcd pcg VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrsh pcd pcg VSS sky130_fd_pr__res_high_po w=0.35 l=280
xmnsh pcg n1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.35 l=2 ad=0.97 as=0.97 pd=7.28 ps=7.28

* ---- Bias lines: copies of MPC (W 27.5 against 10, L 1), flat over temperature [L8] ----------------------------
* IBR, IBO, IBB (blk_bias, schematic, each into an nfet diode): 10.81 / 10.94 / 11.09 uA at -20 / 27 / 85 C at tt,
* 9.53 / 9.61 / 9.71 uA on the ss_cold corner's process and supply, 12.68 / 12.87 / 13.11 uA on ff_hot's: within 3.4 %
* at each process corner (the PTAT lines ran 8.2 / 10.9 / 15.0 uA at ss_cold / tt / ff_hot); 10.67 / 10.94 / 11.11 uA
* at 1.62 / 1.8 / 1.98 V (tt)
xmpr IBR pcg VDD VDD sky130_fd_pr__pfet_01v8 w=27.5 l=1 ad=7.98 as=7.98 pd=55.58 ps=55.58
xmpo IBO pcg VDD VDD sky130_fd_pr__pfet_01v8 w=27.5 l=1 ad=7.98 as=7.98 pd=55.58 ps=55.58
xmpb IBB pcg VDD VDD sky130_fd_pr__pfet_01v8 w=27.5 l=1 ad=7.98 as=7.98 pd=55.58 ps=55.58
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

* ---- VBC: the OTA's CMFB bias, a pfet diode carrying 5.4 uA (tt) --------------------------------------------
* MNBC: one unit of MN1 sinks the diode's current (two units, 10.8 uA, until the current was cut for power [L8])
xmnbc VBC n1 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* MPBC: the OTA's definition of VBC: a pfet diode W = 4.6 um, L = 1 um at 5.4 uA (the density of its second-stage
* loads, 75 um / 1 um at 75 uA; 4.6 rather than 5.4 for the narrow device's edge): VBC 0.628 V at tt, 4 mV from the
* 10 um diode at 10.8 uA
xmpbc VBC VBC VDD VDD sky130_fd_pr__pfet_01v8 w=4.6 l=1 ad=1.334 as=1.334 pd=9.78 ps=9.78

* ---- VREF = VGS(MNV) + IREF.R2, and the trim string -------------------------------------------------------
* a CTAT plus a PTAT term whose slopes cancel (R2/R1 chosen by simulation) [R8]; VTH - VTL = VREF.RS2/(RS1+RS2+RS3),
* a resistor ratio times VREF, so the trim step holds over supply and temperature at each process corner
* MPV mirrors IREF (5 uA) into R2 and the weak-inversion diode MNV (gm/ID ~ 22, L = 2)
xmpv vref pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr2 vref nv VSS sky130_fd_pr__res_high_po_1p41 l=120
xmnv nv nv VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* unity follower: nfet pair (gm/ID ~ 15, L = 1, input at VREF, about 0.78 V), 5.4 uA tail from MNT (one MN1 unit;
* two until the current was cut for power: loops bench, bias follower 63 to 71 degrees estimated)
xmfa fa vref ft VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmfb fo vbuf ft VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* pfet mirror load, 24/1 (weak inversion, 2.7 uA each): small VSD, so it stays saturated at VDD = 1.62 V
xmla fa fa VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmlb fo fa VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmnt ft n1 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* MSO: an nfet source follower inside the loop (gate fo, source vbuf) carries the string's 8 uA from VDD;
* W = 40, L = 0.5, gm/ID ~ 22: a small VGS keeps fo low enough for the load at VDD = 1.62 V
xmso VDD fo vbuf VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* compensation of the follower loop: 0.2 pF MIM from fo to VSS, the dominant pole (loops bench with the 5.4 uA
* tail: 0.8 to 5.9 % overshoot, 63 to 71 degrees estimated at ss_cold to ff_hot)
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
* current at tt: core 5.4 + 5.4, lines 32.8, CTAT stack 2.7, MPC 4.1, VREF 5.4, follower 5.4, string 8.4, VOCM 5.4,
* VBC 5.4: 81.4 uA from VDD (blk_bias: 66.6 at ss_cold, 103.6 at ff_hot) against the plan's 50 uA
.ends etv_bias
