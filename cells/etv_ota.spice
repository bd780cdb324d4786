* etv_ota: fully differential two-stage Miller OTA of the integrator, chopped by SGN, with SC CMFB
.subckt etv_ota SUMP SUMN OUTP OUTN SGN RST PH1 PH2 VOCM VBC IBO VDD VSS
* two halves joined at the CMFB control node VCTL, where the stability bench opens the common-mode loop
xcore SUMP SUMN OUTP OUTN SGN RST VCTL IBO VDD VSS etv_ota_core
xcmfb OUTP OUTN VCTL PH1 PH2 VOCM VBC VDD VSS etv_ota_cmfb
.ends etv_ota

* ---------------------------------------------------------------------------------------------
.subckt etv_ota_core SUMP SUMN OUTP OUTN SGN RST VCTL IBO VDD VSS
* complementary chopper clock, own inverter
xi1p sgnb SGN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n sgnb SGN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias: IBO ends in the nfet diode; folded through mb2 into the pfet diode mb3
xmb1 IBO IBO VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58     ; gm/ID 14, L 1: 10 uA line, matched to mb2
xmb2 vbp IBO VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; mirror 1:0.5, 5 uA into the pfet diode (current budget)
xmb3 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58   ; gm/ID 14, L 2: 0.083 uA/um at 5 uA, same density as the tail

* tail: 20 uA, moderate inversion so that it saturates with 0.2 V at ss_cold, input at 0.4 V. With the 240 um pair
* it keeps 0.22 V at ss_cold and 0.19 V at sf_cold_lv (slow pfet, -20 C, 1.62 V) at 0.4 V of input common mode, and
* 0.14 V at sf_cold_lv at 0.45 V, where the common-mode margin is down to 41 degrees (design notes, items 9 and 46).
* 30 uA (W 360) cut the input noise further but moved the residual at ss_cold to 3.5 mV in one sample of ten
* (design notes, item 77)
xmt tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=2 ad=69.6 as=69.6 pd=480.58 ps=480.58  ; gm/ID 14, L 2, 20 uA: high ro, so the summing nodes' common mode barely moves the tail current

* input chopper: SGN=1 SUMP->g1 SUMN->g2; SGN=0 crossed. nfets, the node is at 0.2-0.85 V. The pair's gates and the
* first stage's outputs swap together, so the first stage's offset changes sign with SGN and the signal's does not [R1]
xc1 SUMP SGN g1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; W 4: Ron halved for the 240 um pair's Cgg, pole far above GBW (diff. PM +1.5 deg against W 2)
xc2 SUMN SGN g2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; matched to xc1
xc3 SUMP sgnb g2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; matched to xc1
xc4 SUMN sgnb g1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; matched to xc1

* input pair, n-well tied to the common source (no body effect: |VGS| 1.00 V at ss_cold, 1.03 V at sf_cold_lv)
xmp1 x1 g1 tail tail sky130_fd_pr__pfet_01v8 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58  ; W 240, L 0.5, 120 um2: deeper weak inversion, VSG 34 mV lower for the tail's headroom (CM loop at sf_cold_lv); offset sigma 0.83 mV
xmp2 x2 g2 tail tail sky130_fd_pr__pfet_01v8 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58  ; matched to xmp1

* first-stage loads, source-degenerated; their gates at the common mode of x1, x2 (resistive sense): defines the
* first stage's common mode at the VGS of a 1 uA/um nfet plus the 0.1 V drop on its degeneration. Undegenerated they
* gave 84 % of the input noise power (tt, 2 MHz): their drain
* noise current (thermal, about 1.5 x 2qI in .noise at tt, and 1/f that the chopper leaves in the 0.5-14 MHz window)
* is set by their current, not their gm/ID, so a narrower or longer load does not help (a 9/1 load at the same current
* gave the same thermal term). The degeneration divides that current by (1 + gm R)^2, about 7 at 0.1 V (13 at 0.15 V),
* and adds 4kT/R (gm R / (1 + gm R))^2. At 0.15 V the input-referred density was 18.4 nV/rtHz against 37.2 (tt, 2 MHz;
* loads 6.9 each against 24.1, their resistors 6.4 each, pair 8.4 each); kept at 0.1 V for the output chopper's
* headroom (below): with the 20 uA tail the noise bench's OTA-in-the-gates term reads 79.5 / 105.8 uV at tt / ff_hot
xmn1 x1 cm1 s1 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58      ; gm/ID 16, L 1, 10 uA: 1 uA/um, the density ref. for mn3/mn4 (W ratio 7.5 at 7.5 x the current)
xmn2 x2 cm1 s2 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58      ; matched to xmn1
xrd1 s1 VSS VSS sky130_fd_pr__res_high_po w=1 l=29.3       ; about 9.7 k: 0.10 V at 10 uA, gm R 1.6; more drop lifts x1 past what a standard-VT output chopper passes at ss_cold
xrd2 s2 VSS VSS sky130_fd_pr__res_high_po w=1 l=29.3       ; matched to xrd1
* the second stage's common source: xrd3 carries 2 x 5 x the load current at 1/10 of xrd1, the same drop, so x1 sets
* the second stage's current as the undegenerated pair did; differentially s3 is a virtual ground (gm2 kept), while
* the second stage's common-mode gm falls (common-mode margin 92-106 deg over the three corners against 62 tt and 67 ss_cold undegenerated)
xrd3 s3 VSS VSS sky130_fd_pr__res_high_po w=4 l=8.2         ; about 0.67 k: 0.1 V at the second stage's 2 x 75 uA
xrc1 x1 cm1 VSS sky130_fd_pr__res_high_po_0p35 l=900      ; 1.0 MOhm: common-mode sense, costs little first-stage gain
xrc2 x2 cm1 VSS sky130_fd_pr__res_high_po_0p35 l=900      ; matched to xrc1

* RST shorts the first stage's outputs [R5]
xrs x1 RST x2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; a few kOhm against 300 kOhm: first-stage gain below 1 in reset

* output chopper between the first stage and the second stage's gates. With 0.2 V of degeneration below the loads a
* 5/0.15 nfet at x1 had VT 0.91 V at ss_cold (body effect) and 0.55 MOhm, which cut the differential margin to
* 36 deg; with 0.1 V a 10/0.15 nfet keeps 66.8 / 71.6 / 66.4 deg at ss_cold / tt / ff_hot (stability bench)
xo1 x1 SGN y1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58     ; W 10: Ron into the Miller node, its pole above the loop's unity gain at ss_cold
xo2 x2 SGN y2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58     ; matched to xo1
xo3 x1 sgnb y2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58    ; matched to xo1
xo4 x2 sgnb y1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58    ; matched to xo1

* second stage: nfet common source at the loads' density (7.5 x 10 uA), pfet loads from the CMFB; the loads run at
* 1 uA/um, the density of the 10/1 pfet diode at 10 uA that makes VBC
xmn3 OUTP y1 s3 VSS sky130_fd_pr__nfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58   ; gm/ID 16, L 1, 75 uA: gm2 1.2 mS for the non-dominant pole; L 2 here and in the loads (150/2, 40/2) cut the margin to 40 deg
xmn4 OUTN y2 s3 VSS sky130_fd_pr__nfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58   ; matched to xmn3
xmp3 OUTP VCTL VDD VDD sky130_fd_pr__pfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58 ; gm/ID 11, L 1, Vdsat 0.17: 0.25 V left at the top of the swing
xmp4 OUTN VCTL VDD VDD sky130_fd_pr__pfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58 ; matched to xmp3

* Miller compensation with nulling resistors
xcc1 y1 z1 sky130_fd_pr__cap_mim_m3_1 w=18 l=18          ; 0.65 pF: with the 240 um pair at 20 uA, PM 66-72 deg over corners with the degenerated loads (stability bench)
xcc2 y2 z2 sky130_fd_pr__cap_mim_m3_1 w=18 l=18          ; matched to xcc1
xrz1 z1 OUTP VSS sky130_fd_pr__res_high_po w=1 l=16        ; about 5.5 k: LHP zero near the output pole
xrz2 z2 OUTN VSS sky130_fd_pr__res_high_po w=1 l=16        ; matched to xrz1

* estimated wire loads
cw_g1 g1 VSS 5f
cw_g2 g2 VSS 5f
cw_x1 x1 VSS 5f
cw_x2 x2 VSS 5f
cw_y1 y1 VSS 5f
cw_y2 y2 VSS 5f
cw_op OUTP VSS 10f
cw_on OUTN VSS 10f
* current at tt: IBO 10.8 + pfet bias diode 5.4 + tail 21.6 + second stage 2 x 81 = about 200 uA
.ends etv_ota_core

* ---------------------------------------------------------------------------------------------
* Switched-capacitor CMFB: Cs senses each output onto VCTL; Cr is charged to VOCM - VBC in PH1
* and laid beside Cs in PH2. Settled: V(Cs) = VOCM - VBC, so the output CM is VOCM when VCTL
* equals VBC, which the matched pfet diode makes true at the design current.
.subckt etv_ota_cmfb OUTP OUTN VCTL PH1 PH2 VOCM VBC VDD VSS
xi1p ph1b PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n ph1b PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p ph2b PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n ph2b PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

xcs1 OUTP VCTL sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4     ; 150 fF sense: CM loop crossover 4-5 MHz, CM PM 57-63 deg
xcs2 OUTN VCTL sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4     ; matched to xcs1
xcr1 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8         ; 50 fF refresh: Cr/Cs = 1/3, kicks small
xcr2 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8         ; matched to xcr1

* PH1: Cr to VOCM (pfet, VOCM = VDD - 0.5 V) and VBC (nfet, about 0.35-0.95 V)
xs1 t1 ph1b VOCM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; settles 50 fF in a few ns even at ss_cold
xs2 t2 ph1b VOCM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; matched to xs1
xs3 b1 PH1 VBC VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4 b2 PH1 VBC VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* PH2: Cr across Cs
xs5 t1 ph2b OUTP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; matched to xs1
xs6 t2 ph2b OUTN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; matched to xs1
xs7 b1 PH2 VCTL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs8 b2 PH2 VCTL VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire load
cw_ctl VCTL VSS 5f
.ends etv_ota_cmfb
