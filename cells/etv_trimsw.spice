* etv_trimsw: decoder and bottom-plate switches of the trim arrays (etv_trim); stays schematic
.subckt etv_trimsw T4 T3 T2 T1 T0 TRIMEN TM VTL VTH BP4 BP3 BP2 BP1 BP0 BN4 BN3 BN2 BN1 BN0 BPH BNH VDD VSS
* every bit alike: logic in static CMOS, nfet 1/0.15 and pfet 2/0.15 (edges about 0.1 ns, no idle current);
* switches nfet 1/0.15 (VTL about 0.30 V, VTH about 0.53 V: VGS >= 1.1 V, Ron under 2 kOhm, 16 units settle in
* about 0.3 ns). MOS junctions: ad = as = 0.29*W, pd = ps = 2*W + 0.58 (single finger)

* ---- bit 0: 1 unit per array ----------------------------------------------------------
* logic: TB0 = not T0; NP0 = not (TRIMEN and T0), SP0 = not NP0; NN0, SN0 likewise with TB0
XMI0n TB0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI0p TB0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAP0a NP0 TRIMEN MP0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAP0b MP0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAP0c NP0 TRIMEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAP0d NP0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVP0n SP0 NP0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVP0p SP0 NP0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bottom plate BP0: to VTL while NP0 is high, to VTH while SP0 is high
XMWP0l BP0 NP0 VTL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWP0h BP0 SP0 VTH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN0a NN0 TRIMEN MN0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN0b MN0 TB0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN0c NN0 TRIMEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAN0d NN0 TB0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVN0n SN0 NN0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVN0p SN0 NN0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bottom plate BN0: to VTL while NN0 is high, to VTH while SN0 is high
XMWN0l BN0 NN0 VTL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWN0h BN0 SN0 VTH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- bit 1: 2 units per array ----------------------------------------------------------
* logic: TB1 = not T1; NP1 = not (TRIMEN and T1), SP1 = not NP1; NN1, SN1 likewise with TB1
XMI1n TB1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1p TB1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAP1a NP1 TRIMEN MP1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAP1b MP1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAP1c NP1 TRIMEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAP1d NP1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVP1n SP1 NP1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVP1p SP1 NP1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bottom plate BP1: to VTL while NP1 is high, to VTH while SP1 is high
XMWP1l BP1 NP1 VTL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWP1h BP1 SP1 VTH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN1a NN1 TRIMEN MN1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN1b MN1 TB1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN1c NN1 TRIMEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAN1d NN1 TB1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVN1n SN1 NN1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVN1p SN1 NN1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bottom plate BN1: to VTL while NN1 is high, to VTH while SN1 is high
XMWN1l BN1 NN1 VTL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWN1h BN1 SN1 VTH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- bit 2: 4 units per array ----------------------------------------------------------
* logic: TB2 = not T2; NP2 = not (TRIMEN and T2), SP2 = not NP2; NN2, SN2 likewise with TB2
XMI2n TB2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2p TB2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAP2a NP2 TRIMEN MP2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAP2b MP2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAP2c NP2 TRIMEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAP2d NP2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVP2n SP2 NP2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVP2p SP2 NP2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bottom plate BP2: to VTL while NP2 is high, to VTH while SP2 is high
XMWP2l BP2 NP2 VTL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWP2h BP2 SP2 VTH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN2a NN2 TRIMEN MN2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN2b MN2 TB2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN2c NN2 TRIMEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAN2d NN2 TB2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVN2n SN2 NN2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVN2p SN2 NN2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bottom plate BN2: to VTL while NN2 is high, to VTH while SN2 is high
XMWN2l BN2 NN2 VTL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWN2h BN2 SN2 VTH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- bit 3: 8 units per array ----------------------------------------------------------
* logic: TB3 = not T3; NP3 = not (TRIMEN and T3), SP3 = not NP3; NN3, SN3 likewise with TB3
XMI3n TB3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3p TB3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAP3a NP3 TRIMEN MP3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAP3b MP3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAP3c NP3 TRIMEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAP3d NP3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVP3n SP3 NP3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVP3p SP3 NP3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bottom plate BP3: to VTL while NP3 is high, to VTH while SP3 is high
XMWP3l BP3 NP3 VTL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWP3h BP3 SP3 VTH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN3a NN3 TRIMEN MN3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN3b MN3 TB3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN3c NN3 TRIMEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAN3d NN3 TB3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVN3n SN3 NN3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVN3p SN3 NN3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bottom plate BN3: to VTL while NN3 is high, to VTH while SN3 is high
XMWN3l BN3 NN3 VTL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWN3h BN3 SN3 VTH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- bit 4: 16 units per array ----------------------------------------------------------
* logic: TB4 = not T4; NP4 = not (TRIMEN and T4), SP4 = not NP4; NN4, SN4 likewise with TB4
XMI4n TB4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI4p TB4 T4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAP4a NP4 TRIMEN MP4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAP4b MP4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAP4c NP4 TRIMEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAP4d NP4 T4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVP4n SP4 NP4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVP4p SP4 NP4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bottom plate BP4: to VTL while NP4 is high, to VTH while SP4 is high
XMWP4l BP4 NP4 VTL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWP4h BP4 SP4 VTH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN4a NN4 TRIMEN MN4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN4b MN4 TB4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN4c NN4 TRIMEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAN4d NN4 TB4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVN4n SN4 NN4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVN4p SN4 NN4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bottom plate BN4: to VTL while NN4 is high, to VTH while SN4 is high
XMWN4l BN4 NN4 VTL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWN4h BN4 SN4 VTH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- the half units (etv_trim XCPH, XCNH): the test mode's quarter step [L2, P2] ---------------------------------
* logic: NH = not (TRIMEN and TM), SH = not NH. BNH moves to VTH at TRIMEN in test mode only, as a SUMN unit does
* when the code falls: the test frame's held output sits a quarter step low and the searches end a quarter step high
* (the mean of two codes that each keep the highest code below the trip point leans a quarter code low). In normal
* mode TM is low and BNH stays at VTL with BPH. Same devices as a bit, so both nets see the same switch load
XMAHa NH TRIMEN MH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAHb MH TM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAHc NH TRIMEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAHd NH TM VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVHn SH NH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVHp SH NH VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bottom plate BNH: to VTL while NH is high, to VTH while SH is high
XMWNHl BNH NH VTL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWNHh BNH SH VTH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bottom plate BPH: to VTL always (gate at VDD); the switch to VTH is there and off (gate at VSS), so that BPH
* carries BNH's junctions and both half units settle alike
XMWPHl BPH VDD VTL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWPHh BPH VSS VTH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- estimated wire loads of the bottom-plate nets (the same routing on both arrays) -------------
cw_bp0 BP0 VSS 2f
cw_bn0 BN0 VSS 2f
cw_bp1 BP1 VSS 3f
cw_bn1 BN1 VSS 3f
cw_bp2 BP2 VSS 4f
cw_bn2 BN2 VSS 4f
cw_bp3 BP3 VSS 5f
cw_bn3 BN3 VSS 5f
cw_bp4 BP4 VSS 6f
cw_bn4 BN4 VSS 6f
cw_bph BPH VSS 2f
cw_bnh BNH VSS 2f
.ends etv_trimsw
