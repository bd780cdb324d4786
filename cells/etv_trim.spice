* etv_trim: the two 5-bit offset-trim capacitor arrays of one row (bottom plates driven by etv_trimsw)
.subckt etv_trim SUMP SUMN BP4 BP3 BP2 BP1 BP0 BN4 BN3 BN2 BN1 BN0 BPH BNH VSS
* Cu = cap_mim_m3_1 w = l = 2.09 um: 2.0 fF/um2 x (w + 0.15)^2 = 10.0 fF; one code = 2.Cu.(VTH - VTL)/Cf times the buffer's gain at VOP - VON [R6, R10];
* 31 units a node, each a separate instance so that mismatch draws per unit; top plates on the summing nodes
* (the quiet side), bottom plates on BPk/BNk
* bit 0: 1 unit(s) a node
XCP0_0 SUMP BP0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN0_0 SUMN BN0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
* bit 1: 2 unit(s) a node
XCP1_0 SUMP BP1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCP1_1 SUMP BP1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN1_0 SUMN BN1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN1_1 SUMN BN1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
* bit 2: 4 unit(s) a node
XCP2_0 SUMP BP2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCP2_1 SUMP BP2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCP2_2 SUMP BP2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCP2_3 SUMP BP2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN2_0 SUMN BN2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN2_1 SUMN BN2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN2_2 SUMN BN2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN2_3 SUMN BN2 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
* bit 3: 8 unit(s) a node
XCP3_0 SUMP BP3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCP3_1 SUMP BP3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCP3_2 SUMP BP3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCP3_3 SUMP BP3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCP3_4 SUMP BP3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCP3_5 SUMP BP3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCP3_6 SUMP BP3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCP3_7 SUMP BP3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN3_0 SUMN BN3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN3_1 SUMN BN3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN3_2 SUMN BN3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN3_3 SUMN BN3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN3_4 SUMN BN3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN3_5 SUMN BN3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN3_6 SUMN BN3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN3_7 SUMN BN3 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
* bit 4: 16 unit(s) a node
XCP4_0 SUMP BP4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCP4_1 SUMP BP4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCP4_2 SUMP BP4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCP4_3 SUMP BP4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCP4_4 SUMP BP4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCP4_5 SUMP BP4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCP4_6 SUMP BP4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCP4_7 SUMP BP4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCP4_8 SUMP BP4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCP4_9 SUMP BP4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCP4_10 SUMP BP4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCP4_11 SUMP BP4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCP4_12 SUMP BP4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCP4_13 SUMP BP4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCP4_14 SUMP BP4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCP4_15 SUMP BP4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN4_0 SUMN BN4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN4_1 SUMN BN4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN4_2 SUMN BN4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN4_3 SUMN BN4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN4_4 SUMN BN4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN4_5 SUMN BN4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN4_6 SUMN BN4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN4_7 SUMN BN4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN4_8 SUMN BN4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN4_9 SUMN BN4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN4_10 SUMN BN4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN4_11 SUMN BN4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN4_12 SUMN BN4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN4_13 SUMN BN4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN4_14 SUMN BN4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCN4_15 SUMN BN4 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
* half units, one a node (plan: Budgets, residual after trim; findings L2, P2): w = l = 1.44 um, 5.08 fF at tt
* (2.0 fF/um2 x 1.415^2 + 0.19 fF/um x 4 x 1.415; the unit above 10.10 fF: ratio 0.503, 0.48 to 0.52 at the cap
* corners). BNH goes to VTH at TRIMEN in test mode only: half a unit on the SUMN side is a quarter of a code (a
* code moves a unit on both arrays), so the test frame's held output sits a quarter step low and the searches end a
* quarter step high, which centres the mean of the two on the best code. BPH stays at VTL; it keeps the two summing
* nodes' capacitance equal at every code and in both modes [R10]
XCPH SUMP BPH sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
XCNH SUMN BNH sky130_fd_pr__cap_mim_m3_1 w=1.44 l=1.44
.ends etv_trim
