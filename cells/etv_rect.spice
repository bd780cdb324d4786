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
* Cc = 1 pF against about 60 fF of gate: 0.95 of the input reaches the gates; with RB = 200 kOhm
* the high-pass corner is 0.8 MHz (the burst lies at 14 +/- 3.5 MHz); RB's noise at the gate 3 nV/rtHz
xcca INP ga sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xccb INN gb sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xrba ga vgcm VSS sky130_fd_pr__res_high_po w=0.35 l=204.6
xrbb gb vgcm VSS sky130_fd_pr__res_high_po w=0.35 l=204.6
* replica of one input device at about 1/12 of its current (MG, RTR), fed from VDD through RTP: the pair's sources
* rest at VS = VGCM - VGS(M1), about (VDD - VGCM).RTR/(RTP + RTR), a ratio of matched resistors times a level that
* follows VDD as the drains' lowest point (0.6.VDD less the swing) does, with no PTAT part: 0.23..0.24 V at 1.62 V,
* 0.28 V at tt, 0.32..0.34 V at 1.98 V. That keeps the pair saturated above and the tails below at a 400 mV burst
* (a PTAT current from IBR here put the sources at 0.26 V cold but 0.39 V hot at 1.62 V, and the pair left saturation)
xrtp VDD vgcm VSS sky130_fd_pr__res_high_po w=0.35 l=306
xmg vgcm vgcm srp VSS sky130_fd_pr__nfet_01v8 w=1.82 l=0.5 ad={0.29*1.82} as={0.29*1.82} pd={2*1.82+0.58} ps={2*1.82+0.58}
xrtr srp VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100

* ---- gain stage ----------------------------------------------------------------------------
* input pair: gm/ID 18, L 0.5, 30 uA each (gm 540 uS, 1/gm 1.9 kOhm against RS/2 = 7 kOhm)
xm1a oa ga sa VSS sky130_fd_pr__nfet_01v8 w=21.8 l=0.5 ad={0.29*21.8} as={0.29*21.8} pd={2*21.8+0.58} ps={2*21.8+0.58}
xm1b ob gb sb VSS sky130_fd_pr__nfet_01v8 w=21.8 l=0.5 ad={0.29*21.8} as={0.29*21.8} pd={2*21.8+0.58} ps={2*21.8+0.58}
* degeneration RS = 14 kOhm and loads RL = 24 kOhm, matched res_high_po: g = 21.4k/(7k + 1.9k) x 0.95, about 2.3
* RL to VDD: no load device needing headroom; the rising output (the one the max pair follows) has 0.6..0.8 V of
* resistor drop to use
xrs sa sb VSS sky130_fd_pr__res_high_po w=0.35 l=10.12
xrla VDD oa VSS sky130_fd_pr__res_high_po w=0.35 l=23.68
xrlb VDD ob VSS sky130_fd_pr__res_high_po w=0.35 l=23.68
* common-mode sense: 2 x 60 kOhm between the outputs; M feeds the CM loop and the replica pair
xrca oa m VSS sky130_fd_pr__res_high_po w=0.35 l=153.2
xrcb ob m VSS sky130_fd_pr__res_high_po w=0.35 l=153.2
* tails: gm/ID 20, L 1, 30 uA each (Vdsat 0.065 V at tt, 0.08 V at ff 85 C with 35 uA): at gm/ID 18 (40.6 um) the
* hot low-supply corners left no room between the tails' VDSAT and the pair's at a 400 mV burst
xmta sa qt VSS VSS sky130_fd_pr__nfet_01v8 w=81.2 l=1 ad={0.29*81.2} as={0.29*81.2} pd={2*81.2+0.58} ps={2*81.2+0.58}
xmtb sb qt VSS VSS sky130_fd_pr__nfet_01v8 w=81.2 l=1 ad={0.29*81.2} as={0.29*81.2} pd={2*81.2+0.58} ps={2*81.2+0.58}
* tail master (1/3 of a tail, same gm/ID): its current is 4 uA from RQ (tracks VDD/R, as the needed 0.4.VDD/RL does),
* 2 uA fixed from MPQ and 4 uA from the CM amplifier
xdt q q VSS VSS sky130_fd_pr__nfet_01v8 w=27.1 l=1 ad={0.29*27.1} as={0.29*27.1} pd={2*27.1+0.58} ps={2*27.1+0.58}
* RC filter to the tails' gates (50 kOhm into 1 pF and the tails' 0.7 pF of gate: 1.8 MHz): keeps the master's
* and mirrors' noise off the outputs at 14 MHz and is the CM loop's dominant pole
xrf q qt VSS sky130_fd_pr__res_high_po w=0.35 l=50.4
xcf qt VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xrq VDD q VSS sky130_fd_pr__res_high_po w=0.35 l=307.3
xmpq q vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1.74 l=1 ad={0.29*1.74} as={0.29*1.74} pd={2*1.74+0.58} ps={2*1.74+0.58}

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
* PMOS source 45 uA (gm/ID 10, L 1, Vdsat 0.18 V: X stays below VDD - 0.25 V); 5 uA of it to the level shift
xmpx x vbp VDD VDD sky130_fd_pr__pfet_01v8 w=39.0 l=1 ad={0.29*39.0} as={0.29*39.0} pd={2*39.0+0.58} ps={2*39.0+0.58}
* max pair: weak inversion (gm/ID 20 at 20 uA each, L 0.5: gm/gds 115 for the follower's loop gain)
xmma x oa RECT VSS sky130_fd_pr__nfet_01v8 w=28.8 l=0.5 ad={0.29*28.8} as={0.29*28.8} pd={2*28.8+0.58} ps={2*28.8+0.58}
xmmb x ob RECT VSS sky130_fd_pr__nfet_01v8 w=28.8 l=0.5 ad={0.29*28.8} as={0.29*28.8} pd={2*28.8+0.58} ps={2*28.8+0.58}
* level shift X -> Y: 5 uA x 128 kOhm = 0.64 V at tt, bypassed by CLS (0.4 pF) for the loop; RLS carries the
* VDD-tracking current of RV/DV, so V_ls = 0.6.(VDD - VGS) and X stays 0.1 V above RECT's peak at ss_cold (0.51 V
* shift) and ff_hot (0.83 V shift) [R9]
xrls x y VSS sky130_fd_pr__res_high_po w=0.35 l=130.6
xcls x y sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xmls y vbv VSS VSS sky130_fd_pr__nfet_01v8 w=1.73 l=1 ad={0.29*1.73} as={0.29*1.73} pd={2*1.73+0.58} ps={2*1.73+0.58}
* shunt: gm/ID 17 sized at 40 uA, L 0.15; its current falls by 20 uA when RECT sources 20 uA into Ra
xm2 RECT y VSS VSS sky130_fd_pr__nfet_01v8 w=9.8 l=0.15 ad={0.29*9.8} as={0.29*9.8} pd={2*9.8+0.58} ps={2*9.8+0.58}

* ---- REP: half-scale replica, both gates at M ------------------------------------------------
* RECT - REP = b.(max(OA,OB) - M) - nUT.ln2, 0 at rest, about g.b.|V(INP) - V(INN)|/2
xmpxr xr vbp VDD VDD sky130_fd_pr__pfet_01v8 w=9.75 l=1 ad={0.29*9.75} as={0.29*9.75} pd={2*9.75+0.58} ps={2*9.75+0.58}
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
* current from VDD 127 uA at tt (budget 150 uA)
.ends etv_rect
