* etv_bias: bias of one row: beta-multiplier reference with start-up, bias lines, VOCM, VBC, trim levels [R8]
.subckt etv_bias VDD VSS IBR IBO IBB VOCM VBC VTL VTH

* ---- Core: beta multiplier in weak inversion -------------------------------------------------------------
* MN1 (one unit) and MN2 (eight units, R1 in its source) carry equal currents through the mirror MP1/MP2, so
* I.R1 = n.UT.ln 8: a PTAT current over a res_high_po, IREF = 2.6 uA at tt, 27 C (5.5 uA until the bias block's own
* current was cut for power [L8]: every mirror of MN1 halved with it)
* MN1: gm/ID ~ 24 at 2.6 uA, L = 2 (weak inversion so that I.R1 = n.UT.ln K; long for matching of the ratio)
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
* R1: n.UT.ln 8 (about 75 mV at 27 C) over 2.6 uA: about 29 kOhm of res_high_po, W = 1.41 um
xr1 ns VSS VSS sky130_fd_pr__res_high_po_1p41 l=124
* MP1, MP2: PMOS mirror, gm/ID ~ 15 at 2.6 uA, L = 2 for output resistance (supply rejection of IREF)
xmp1 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2 n1 pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* start-up: MSU1 a weak pull-up on su (0.54 uA at tt, 0.85 uA at ff_hot); MSU2 (a mirror of MN1, 2.6 uA) pulls su
* low (10 mV at tt) once the core runs; until then MSU3 lifts n1 from VDD, which starts the loop.
xmsu1 su VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsu2 su n1 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsu3 VDD su n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pg node: estimated wire load of the mirror rail across the bias block
cw_pg pg VDD 20f

* ---- CTAT current: a weak-inversion VGS over res_high_po [L8] --------------------------------------------------
* MPC0 (about half a unit of MP2, narrow: 1.56 uA, PTAT) feeds two stacked nfet diodes MSA/MSB; the follower MCB
* (the same size at about the same current, 1.51 uA at tt, so the same VGS and body effect as MSA) copies the lower
* diode's VGS onto R3: ICT = VGS(MSB)/R3, which falls with temperature (VGS 0.58 / 0.55 / 0.51 V at -20 / 27 / 85 C,
* tt, and R3's tc) where IREF rises. W = 12, L = 1 (half of the first cut's 24 at half its current, the same density):
* weak inversion, so VGS stays low enough for MCB's drain (see RSH). All widths here stay in the kit's 7 um and wider
* bin where a ratio matters: a 5 um MPC gave lines 17 % low (another model bin)
xmpc0 st pg VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=2 ad=1.22 as=1.22 pd=8.98 ps=8.98
xmsa st st sm VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsb sm sm VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmcb pcd st s3 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* R3: 366 um of 0.35 um res_high_po, about 366 kOhm at tt: ICT = 1.51 uA at tt, 27 C
xr3 s3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=366
* ---- Sum: MPC carries ICT plus a PTAT share ISH (MNSH, 0.26 of an MN1 unit, narrow: 0.57 uA at tt), 2.08 uA in
* all; ISH's weight is the one whose rise cancels ICT's fall (ICT -14 %, IREF +29 % from -20 to 85 C), set by
* simulation (blk_bias at -20 / 27 / 85 C) -------------------------------------------------------------------------
* MPC's gate PCG sits ISH.RSH (0.32 V at tt, 0.23 V at ss_cold, -20 C) below its drain PCD, a level-shifted diode:
* a plain pfet diode (VSG 1.15 V at ss_cold) left PCD at 0.47 V, under MCB's source, and MCB in triode (lines 8.5 to
* 10.0 uA over temperature at ss_cold); MCB keeps 0.14 V of VDS at ss_cold, -20 C with RSH = 560 um (twice the first
* cut's 280 um at half its ISH)
xmpc pcd pcg VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrsh pcd pcg VSS sky130_fd_pr__res_high_po w=0.35 l=560
xmnsh pcg n1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.14 l=2 ad=0.91 as=0.91 pd=6.86 ps=6.86

* ---- Bias lines: copies of MPC (IBR, IBO: W 55 against 10, L 1; IBB: 27.5, half a line), flat over temperature [L8]
* IBR, IBO (blk_bias, schematic, each into an nfet diode): 10.72 / 10.81 / 10.90 uA at -20 / 27 / 85 C at tt,
* 9.52 / 9.57 / 9.61 uA on the ss_cold corner's process and supply, 12.47 / 12.61 / 12.77 uA on ff_hot's: within 2.4 %
* at each process corner (the PTAT lines ran 8.2 / 10.9 / 15.0 uA at ss_cold / tt / ff_hot); 10.59 / 10.81 / 11.02 uA
* at 1.62 / 1.8 / 1.98 V (tt). IBB is 5.50 uA at tt:
* the buffer's sinks mirror it 1:4 (22 uA a side). The spread over process is the res corner's: at ff_hot's
* process and 27 C, 10.4 uA with typical res_high_po, 12.4 uA with its low corner (1.8 V)
xmpr IBR pcg VDD VDD sky130_fd_pr__pfet_01v8 w=55 l=1 ad=15.95 as=15.95 pd=110.58 ps=110.58
xmpo IBO pcg VDD VDD sky130_fd_pr__pfet_01v8 w=55 l=1 ad=15.95 as=15.95 pd=110.58 ps=110.58
xmpb IBB pcg VDD VDD sky130_fd_pr__pfet_01v8 w=27.5 l=1 ad=7.98 as=7.98 pd=55.58 ps=55.58
* the lines run to their blocks: estimated wire loads
cw_ibr IBR VSS 30f
cw_ibo IBO VSS 30f
cw_ibb IBB VSS 30f

* ---- VOCM = VDD - 2.8 uA x R_OCM ----------------------------------------------------------------------------
* MNOC mirrors MN1 (2.8 uA at tt; 5.8 uA until the cut [L8]) and sinks it through R_OCM (776 um of 1.41 um
* res_high_po, about 178 kOhm: 0.502 V at tt; 0.42 to 0.61 V over the corners and -20..85 C, blk_bias) from VDD
xmnoc ocm n1 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrocm VDD ocm VSS sky130_fd_pr__res_high_po_1p41 l=776
* a series res_high_po (2.3 kOhm) to the pin and 0.8 pF of MIM hold VOCM against the CMFB's refresh kicks:
* 50 fF refresh caps move it by under 6% of their step, and it recovers through 178 kOhm in about 140 ns
xrocm2 ocm VOCM VSS sky130_fd_pr__res_high_po_1p41 l=10
xcocm VOCM VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1

* ---- VBC: the OTA's CMFB bias, a pfet diode carrying 2.6 uA (tt) --------------------------------------------
* MNBC: one unit of MN1 sinks the diode's current (10.8 uA, then 5.4 uA, until the current was cut for power [L8])
xmnbc VBC n1 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* MPBC: the OTA's definition of VBC: a pfet diode W = 1.7 um, L = 1 um at 2.6 uA (the density of its second-stage
* loads, 75 um / 1 um at 75 uA; 1.7 rather than 2.6 for the narrow device's edge, set by simulation): VBC 0.628 V at
* tt, as with the 4.6 um diode at 5.4 uA (0.401 V at ss_cold, 0.859 V at ff_hot, blk_bias)
xmpbc VBC VBC VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=1 ad=0.493 as=0.493 pd=3.98 ps=3.98

* ---- VREF = VGS(MNV) + IREF.R2, and the trim string -------------------------------------------------------
* a CTAT plus a PTAT term whose slopes cancel (R2/R1 chosen by simulation) [R8]; VTH - VTL = VREF.RS2/(RS1+RS2+RS3),
* a resistor ratio times VREF, so the trim step holds over supply and temperature at each process corner
* MPV mirrors IREF (2.6 uA) into R2 and the weak-inversion diode MNV (gm/ID ~ 24, L = 2; W = 6, half of the first
* cut's at half its current, so VGS(MNV) is unchanged); R2 = 254 um, 6 % over twice the first cut's 120 um since
* IREF came out 0.475 of its first value, not half: VREF 0.775 V at tt as before
xmpv vref pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr2 vref nv VSS sky130_fd_pr__res_high_po_1p41 l=254
xmnv nv nv VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* unity follower: nfet pair (gm/ID ~ 18, L = 1, input at VREF, about 0.78 V), 2.4 uA tail from MNT (one MN1 unit;
* two, then one at the first cut's 5.5 uA, until the current was cut for power [L8])
xmfa fa vref ft VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmfb fo vbuf ft VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* pfet mirror load, 24/1 (weak inversion, 1.2 uA each): small VSD, so it stays saturated at VDD = 1.62 V
xmla fa fa VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmlb fo fa VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmnt ft n1 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* MSO: an nfet source follower inside the loop (gate fo, source vbuf) carries the string's 4.2 uA from VDD;
* W = 40, L = 0.5, gm/ID ~ 22: a small VGS keeps fo low enough for the load at VDD = 1.62 V
xmso VDD fo vbuf VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* compensation of the follower loop: 0.2 pF MIM from fo to VSS, the dominant pole (loops bench with the 2.4 uA
* tail and the 4.2 uA string: 1.4 / 3.9 / 5.2 % overshoot, 70 / 66 / 64 degrees estimated at ss_cold / tt / ff_hot;
* 63 to 71 degrees with the first cut's 5.4 uA tail and 8.4 uA string)
xcfo fo VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1
* string: RS1 (top), RS2 (the trim step), RS3 (bottom); 800 um of 1.41 um res_high_po, about 184 kOhm, 4.2 uA at
* VREF = 0.78 V (twice the first cut's lengths, half its 8.4 uA [L8]); RS2/(RS1+RS2+RS3) = 0.295 gives VTH - VTL =
* 0.227 V: one code = 2.Cu.(VTH - VTL)/Cf times the buffer's gain (0.84) is 1.0 mV at VOP - VON (K2); RS3 gives
* VTL = 0.30 V
xrs1 vbuf VTH VSS sky130_fd_pr__res_high_po_1p41 l=254
xrs2 VTH VTL VSS sky130_fd_pr__res_high_po_1p41 l=236
xrs3 VTL VSS VSS sky130_fd_pr__res_high_po_1p41 l=310
* the trim arrays' bottom-plate switches draw up to 62 fC from VTL/VTH at TRIMEN and RST: 0.8 pF of MIM each keeps
* the dip under 80 mV, and it settles through the string (about 40 kOhm, 32 ns) long before the first gate
xctl VTL VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1
xcth VTH VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1
* current at tt (blk_bias, schematic): core 2.6 + 2.6, start-up 0.5, CTAT stack 1.6, MPC 2.1, VREF 2.6, follower 2.4,
* string 4.2, VOCM 2.8, VBC 2.6: 24.0 uA of its own, and lines 10.8 + 10.8 + 5.5: 51.1 uA from VDD (42.7 at ss_cold,
* 63.6 at ff_hot; the first cut drew 81.5 / 66.7 / 103.8 uA, 48.6 uA of its own at tt) against the plan's 50 uA [L8]
.ends etv_bias
