* etv_rect: full-wave rectifier of one row (AC-coupled gain stage, max pair and replica in flipped followers)
.subckt etv_rect INP INN TM RECT REP IBR VDD VSS

* ---- test-mode short: TM high ties INP to INN ----------------------------------------------
xmti_n tmb TM VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad={0.29*0.5} as={0.29*0.5} pd={2*0.5+0.58} ps={2*0.5+0.58}
xmti_p tmb TM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={0.29*1} as={0.29*1} pd={2*1+0.58} ps={2*1+0.58}
* switch: Ron about 1 kOhm at 0.9 V, far below the 5 kOhm source; off, it leaks nothing
xmsw_n INP TM INN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad={0.29*2} as={0.29*2} pd={2*2+0.58} ps={2*2+0.58}
xmsw_p INP tmb INN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad={0.29*4} as={0.29*4} pd={2*4+0.58} ps={2*4+0.58}
* at 0.9 V and 1.62 V neither device of that gate is far above threshold, so TM also shorts the
* pair's gates after the coupling caps (about 1.0 V, pfet L 0.15 |Vth| 0.73..0.90 V): Ron about
* 0.8 kOhm at ss_cold against 2 x 12 kOhm of source and Cc at 14 MHz
xmsg_p ga tmb gb VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad={0.29*20} as={0.29*20} pd={2*20+0.58} ps={2*20+0.58}

* ---- AC coupling and gate bias ------------------------------------------------------------
* the inputs are AC-coupled and re-biased, so the pair's bias does not depend on the input common mode
* Cc = 1.5 pF against the gate and RB's own capacitance: 0.94 of the input reaches the gates at 14 MHz (noise bench
* gate_share, tt); RB = 2.0 MOhm puts the high-pass corner at 53 kHz (the burst lies at 14 +/- 3.5 MHz). RB's noise
* at the gate is 4kT.Re(RB || 1/(jw.Cc)), which falls as 1/(RB.Cc^2) above the corner: the frame's signed gates weigh
* RECT - REP most between 0.2 and 5 MHz, where RB = 200 kOhm with 1 pF (corner 0.8 MHz) was the largest term of the
* rectifier's noise under bursts (half the density at 0.5 MHz). 2 MOhm took that term from 351 to 285 uV at ff_hot,
* and 1.5 pF to 271 uV (noise bench). RB's capacitance costs 2 MHz of bandwidth at ss_cold (66.5 MHz, bound 65)
xcca INP ga sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xccb INN gb sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xrba ga vgcm VSS sky130_fd_pr__res_high_po w=0.35 l=2046
xrbb gb vgcm VSS sky130_fd_pr__res_high_po w=0.35 l=2046
* replica of one input device at about 1/12 of its current (MG, RTR), fed from VDD through RTP: the pair's sources
* rest at VS = VGCM - VGS(M1), about (VDD - VGCM).RTR/(RTP + RTR), a ratio of matched resistors times a level that
* follows VDD as the drains' lowest point (0.6.VDD less the swing) does, with no PTAT part: 0.258 V at ss_cold,
* 0.316 V at tt, 0.373 V at ff_hot (blk_rect, schematic), the tail's node T one RS half's drop (0.12 to 0.20 V) below.
* That keeps the pair saturated above and the tail below at a 400 mV burst: 0.088 / 0.105 V left at ss_cold (a PTAT
* current from IBR here put the sources at 0.26 V cold but 0.39 V hot at 1.62 V, and the pair left saturation).
* RTR 120 um (100 um with two tails) lifts the sources by the RS half's drop that the shared tail added
xrtp VDD vgcm VSS sky130_fd_pr__res_high_po w=0.35 l=306
xmg vgcm vgcm srp VSS sky130_fd_pr__nfet_01v8 w=1.82 l=0.5 ad={0.29*1.82} as={0.29*1.82} pd={2*1.82+0.58} ps={2*1.82+0.58}
xrtr srp VSS VSS sky130_fd_pr__res_high_po w=0.35 l=120

* ---- gain stage ----------------------------------------------------------------------------
* input pair: gm/ID 18, L 0.5, 29 uA each at tt (gm 542 uS, 1/gm 1.85 kOhm against an RS half of 4.7 kOhm)
xm1a oa ga sa VSS sky130_fd_pr__nfet_01v8 w=21.8 l=0.5 ad={0.29*21.8} as={0.29*21.8} pd={2*21.8+0.58} ps={2*21.8+0.58}
xm1b ob gb sb VSS sky130_fd_pr__nfet_01v8 w=21.8 l=0.5 ad={0.29*21.8} as={0.29*21.8} pd={2*21.8+0.58} ps={2*21.8+0.58}
* degeneration: two halves RSA, RSB of 4.72 kOhm (tt; 5.20 ss_cold, 4.16 ff_hot) from each source to the one tail at
* T, and loads RL = 37.1 kOhm with the bleed sources below, matched res_high_po: g = (RL || RC)/(RS half + 1/gm) x
* 0.94 = 2.30 at 14 MHz (blk_rect g_14mhz, tt). The shared tail's noise current splits equally to both sides (common
* mode, which REP's replica on M cancels in RECT - REP); two tails at SA and SB each put theirs mostly into one side's
* RL, and under a burst that side carries RECT [L1]: RECT - REP under a full-scale burst fell from 61.5 to 47.1
* nV/rtHz at 14 MHz at ff_hot (the noise bench's time-weighted density; the rectifier's term 435 to 350 uV). RL to
* VDD: the rising output (the one the max pair follows) has 0.23 V (ss_cold) to 0.38 V (ff_hot) left above it at a 400
* mV burst for the bleed sources
xrsa sa t VSS sky130_fd_pr__res_high_po w=0.35 l=4.5
xrsb sb t VSS sky130_fd_pr__res_high_po w=0.35 l=4.5
xrla VDD oa VSS sky130_fd_pr__res_high_po w=0.35 l=36.3
xrlb VDD ob VSS sky130_fd_pr__res_high_po w=0.35 l=36.3
* bleed sources: 9.3 uA of each side's 28.5 uA at tt (7.6 ss_cold, 11.6 ff_hot), gm/ID 10.5, L 1, VDSAT 0.16 V (0.14
* ss_cold, 0.20 ff_hot), so RL carries only the rest and can be 1.5 x longer for the same 0.4.VDD drop. That lets RC
* be 3 x shorter at the same load RL || RC = 21.4 kOhm and the same linear range (each side's current still covers its
* swing current). Their gates come from VBP through RBP/CBP (1.07 MOhm, 1 pF: 0.14 MHz), which keeps DP's and IBR's
* noise, common to both and not cancelled once a burst steers the pair, out of the gates' band
xmbla oa vbpf VDD VDD sky130_fd_pr__pfet_01v8 w=9.24 l=1 ad={0.29*9.24} as={0.29*9.24} pd={2*9.24+0.58} ps={2*9.24+0.58}
xmblb ob vbpf VDD VDD sky130_fd_pr__pfet_01v8 w=9.24 l=1 ad={0.29*9.24} as={0.29*9.24} pd={2*9.24+0.58} ps={2*9.24+0.58}
xrbp vbp vbpf VSS sky130_fd_pr__res_high_po w=0.35 l=1077
xcbp vbpf VDD sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* common-mode sense: 2 x 50.7 kOhm (tt) between the outputs; M feeds the CM loop and the replica pair. Their thermal
* noise at M, 4kT.RC/2, reaches REP alone: at 2 x 153 kOhm (RL 24.5 kOhm, no bleed) it was 46 % of RECT - REP's
* density under a burst (about 35 nV/rtHz at M at 85 C); at 2 x 50.7 kOhm the density under a burst is 39.9 nV/rtHz at
* ff_hot, was 47.1 (noise bench rect_burst_14mhz_nv; the bleeds add 14 % of it). Lower RC needs more bleed, whose
* noise then grows as fast: 2 x 40 kOhm with 12 uA bleeds gave the same density
xrca oa m VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrcb ob m VSS sky130_fd_pr__res_high_po w=0.35 l=50
* tail: one device for both sides, gm/ID 20, L 1, 57 uA at tt (VDSAT 0.069 V at tt, 0.085 V at ff_hot with 70 uA): at
* gm/ID 18 the hot low-supply corners left no room between the tail's VDSAT and the pair's at a 400 mV burst
xmta t qt VSS VSS sky130_fd_pr__nfet_01v8 w=189.7 l=1 ad={0.29*189.7} as={0.29*189.7} pd={2*189.7+0.58} ps={2*189.7+0.58}
* tail master (1/7 of the tail, same gm/ID; 1/6 before the bleeds, whose 1.4 uA of master current they pay for):
* 8.7 uA at tt, about 2.7 uA from RQ (tracks VDD/R, as RL's 0.4.VDD/RL does), 2.2 uA from MPQ (tracks IBR, as the
* bleeds do) and 3.9 uA from the CM amplifier
xdt q q VSS VSS sky130_fd_pr__nfet_01v8 w=27.1 l=1 ad={0.29*27.1} as={0.29*27.1} pd={2*27.1+0.58} ps={2*27.1+0.58}
* RC filter to the tail's gate (50 kOhm into 1 pF and the tail's 0.7 pF of gate: 1.8 MHz): keeps the master's
* and mirrors' noise off the outputs at 14 MHz and is the CM loop's dominant pole
xrf q qt VSS sky130_fd_pr__res_high_po w=0.35 l=50.4
xcf qt VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xrq VDD q VSS sky130_fd_pr__res_high_po w=0.35 l=450
xmpq q vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1.25 l=1 ad={0.29*1.25} as={0.29*1.25} pd={2*1.25+0.58} ps={2*1.25+0.58}

* ---- common-mode loop ----------------------------------------------------------------------
* VREF = 0.6.VDD (3 uA); the loop (ME1/ME2) sets the tail current so that M = VREF: 0.97 V at ss_cold, 1.08 V at tt,
* 1.19 V at ff_hot
xr1 VDD vref VSS sky130_fd_pr__res_high_po w=0.35 l=245.7
xr2 vref VSS VSS sky130_fd_pr__res_high_po w=0.35 l=369.0
* error pair: gm/ID 20, L 0.5, 2 uA each; ME2 dumps to VDD, ME1's current is mirrored x2 into Q
xme1 e m ce VSS sky130_fd_pr__nfet_01v8 w=2.88 l=0.5 ad={0.29*2.88} as={0.29*2.88} pd={2*2.88+0.58} ps={2*2.88+0.58}
xme2 VDD vref ce VSS sky130_fd_pr__nfet_01v8 w=2.88 l=0.5 ad={0.29*2.88} as={0.29*2.88} pd={2*2.88+0.58} ps={2*2.88+0.58}
xmnb ce IBR VSS VSS sky130_fd_pr__nfet_01v8 w=2.62 l=1 ad={0.29*2.62} as={0.29*2.62} pd={2*2.62+0.58} ps={2*2.62+0.58}
* PMOS mirror gm/ID 10, L 1 (the loop's dominant pole is RF/CF at the tails' gates)
xmpe1 e e VDD VDD sky130_fd_pr__pfet_01v8 w=1.73 l=1 ad={0.29*1.73} as={0.29*1.73} pd={2*1.73+0.58} ps={2*1.73+0.58}
xmpe2 q e VDD VDD sky130_fd_pr__pfet_01v8 w=1.73 l=1 ad={0.29*1.73} as={0.29*1.73} pd={2*1.73+0.58} ps={2*1.73+0.58}
xmpe3 q e VDD VDD sky130_fd_pr__pfet_01v8 w=1.73 l=1 ad={0.29*1.73} as={0.29*1.73} pd={2*1.73+0.58} ps={2*1.73+0.58}

* ---- bias: IBR's 10 uA into DN, folded into the PMOS diode DP ------------------------------
xdn IBR IBR VSS VSS sky130_fd_pr__nfet_01v8 w=6.54 l=1 ad={0.29*6.54} as={0.29*6.54} pd={2*6.54+0.58} ps={2*6.54+0.58}
xmna vbp IBR VSS VSS sky130_fd_pr__nfet_01v8 w=3.27 l=1 ad={0.29*3.27} as={0.29*3.27} pd={2*3.27+0.58} ps={2*3.27+0.58}
* PMOS diode, gm/ID 10, L 1, 5 uA
xdp vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4.34 l=1 ad={0.29*4.34} as={0.29*4.34} pd={2*4.34+0.58} ps={2*4.34+0.58}
* VDD-tracking reference for the level shifts: (VDD - VGS)/RV = 2.5 uA at tt
xrv VDD vbv VSS sky130_fd_pr__res_high_po w=0.35 l=438.9
xdv vbv vbv VSS VSS sky130_fd_pr__nfet_01v8 w=0.864 l=1 ad={0.29*0.864} as={0.29*0.864} pd={2*0.864+0.58} ps={2*0.864+0.58}

* ---- RECT: max pair in a level-shifted flipped voltage follower ------------------------------
* PMOS source: 43.1 uA at tt (34.0 ss_cold, 55.1 ff_hot; gm/ID 11, L 1, VDSAT 0.16 V, VDS 0.41 V at tt, 0.25 V at
* ss_cold); 5.2 uA of it to the level shift, 38 uA through the max pair into the shunt M2 at rest. RECT sources up
* to 21 uA into Ra at RECT = REP + 0.45 V, which M2 gives up: at W 39 (37.5 uA) M2 fell to 12 uA and RECT's output
* impedance rose from 21 to 62 Ohm over the swing (41.6 Ohm of change at tt, 53.7 at ss_cold, against R/500 = 42 [L5]);
* at W 45 it moves by 26.0 / 28.7 / 27.8 Ohm at tt / ss_cold / ff_hot (blk_rect rect_rout_swing_ohm). W 52 moved it by
* 17 to 20 Ohm but the max pair, nearer moderate inversion, rounded its corner more: channel nonlinearity at ff_hot
* 2.76 % against 2.47 % at W 39 (linearity bench, extracted core)
xmpx x vbp VDD VDD sky130_fd_pr__pfet_01v8 w=45 l=1 ad={0.29*45} as={0.29*45} pd={2*45+0.58} ps={2*45+0.58}
* max pair: weak inversion (gm/ID 20 at 19 uA each at rest, L 0.5: gm/gds 115 for the follower's loop gain)
xmma x oa RECT VSS sky130_fd_pr__nfet_01v8 w=28.8 l=0.5 ad={0.29*28.8} as={0.29*28.8} pd={2*28.8+0.58} ps={2*28.8+0.58}
xmmb x ob RECT VSS sky130_fd_pr__nfet_01v8 w=28.8 l=0.5 ad={0.29*28.8} as={0.29*28.8} pd={2*28.8+0.58} ps={2*28.8+0.58}
* level shift X -> Y: 5 uA x 128 kOhm = 0.64 V at tt, bypassed by CLS (0.4 pF) for the loop; RLS carries the
* VDD-tracking current of RV/DV, so V_ls = 0.6.(VDD - VGS) and X stays 0.1 V above RECT's peak at ss_cold (0.51 V
* shift) and ff_hot (0.83 V shift) [R9]
xrls x y VSS sky130_fd_pr__res_high_po w=0.35 l=130.6
xcls x y sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xmls y vbv VSS VSS sky130_fd_pr__nfet_01v8 w=1.73 l=1 ad={0.29*1.73} as={0.29*1.73} pd={2*1.73+0.58} ps={2*1.73+0.58}
* shunt: gm/ID 16 at 38 uA at rest (tt), L 0.15; its current falls by 21 uA when RECT sources 21 uA into Ra
xm2 RECT y VSS VSS sky130_fd_pr__nfet_01v8 w=9.8 l=0.15 ad={0.29*9.8} as={0.29*9.8} pd={2*9.8+0.58} ps={2*9.8+0.58}

* ---- REP: quarter-current replica (11.2 uA source at tt, W in step with MPX), both gates at M ---------------
* RECT - REP = b.(max(OA,OB) - M) - nUT.ln2, 0 at rest, about g.b.|V(INP) - V(INN)|/2
xmpxr xr vbp VDD VDD sky130_fd_pr__pfet_01v8 w=11.25 l=1 ad={0.29*11.25} as={0.29*11.25} pd={2*11.25+0.58} ps={2*11.25+0.58}
xmra xr m REP VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.5 ad={0.29*7.2} as={0.29*7.2} pd={2*7.2+0.58} ps={2*7.2+0.58}
xmrb xr m REP VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.5 ad={0.29*7.2} as={0.29*7.2} pd={2*7.2+0.58} ps={2*7.2+0.58}
xrlsr xr yr VSS sky130_fd_pr__res_high_po w=0.35 l=262.0
xclsr xr yr sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xmlsr yr vbv VSS VSS sky130_fd_pr__nfet_01v8 w=0.864 l=1 ad={0.29*0.864} as={0.29*0.864} pd={2*0.864+0.58} ps={2*0.864+0.58}
xm2r REP yr VSS VSS sky130_fd_pr__nfet_01v8 w=2.45 l=0.15 ad={0.29*2.45} as={0.29*2.45} pd={2*2.45+0.58} ps={2*2.45+0.58}

* ---- estimated wire loads ------------------------------------------------------------------
cw_oa oa VSS 5f
cw_ob ob VSS 5f
cw_x x VSS 3f
cw_xr xr VSS 3f
cw_ga ga VSS 3f
cw_gb gb VSS 3f
cw_m m VSS 3f
* current from VDD 136.4 uA at tt, 110.3 at ss_cold, 169.4 at ff_hot (blk_rect, IBR from etv_bias; budget 150 uA)
.ends etv_rect
