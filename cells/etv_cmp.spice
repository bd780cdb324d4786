* etv_cmp: test-mode comparator of one row (input swap, PMOS-input StrongARM, SR latch)
.subckt etv_cmp VOP VON SWAP CMPCLK CMPOUT VDD VSS
* MOS junctions: ad = as = 0.29*W, pd = ps = 2*W + 0.58 (single finger)

* ---- clock and swap inverters: CKB = not CMPCLK, SWB = not SWAP ------------------------------------
* CKB drives the 24 um tail pfet and four reset nfets (about 60 fF): 2/4 um, edges about 0.1 ns
XMK1n CKB CMPCLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK1p CKB CMPCLK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW1n SWB SWAP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW1p SWB SWAP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- input swap: four transmission gates (nfet 16/0.15 + pfet 32/0.15, so one of the two conducts
* from 0.3 to 1.1 V); SWAP low: IA = VOP, IB = VON; SWAP high: IA = VON, IB = VOP. No DC current flows,
* but the pair's kickback at the clock edge settles through them while the latch decides: with 2/4 um
* gates (Ron about 2 kOhm against the pair's 0.3 pF) the mismatch of their Ron left up to 3 mV of offset
* that SWAP does not reverse, and the mean of the two searches missed by up to 4 codes. At 16/32 um
* (Ron about 250 Ohm) that part fell to 0..0.25 mV in the samples tried (residual bench, tt).
XMTA1n VOP SWB IA VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMTA1p VOP SWAP IA VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMTB1n VON SWB IB VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMTB1p VON SWAP IB VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMTA2n VON SWAP IA VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMTA2p VON SWB IA VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMTB2n VOP SWAP IB VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMTB2p VOP SWB IB VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* ---- StrongARM, PMOS input --------------------------------------------------------------------
* evaluates on CMPCLK's rising edge: CMPCLK low resets it (internal nodes to VSS, tail off), CMPCLK high turns the
* tail on and the latch regenerates; no static current with CMPCLK stopped low or high (leakage only)
* tail: 24/0.35 pfet, on while CMPCLK is high (about 0.3 mA peak, only while deciding); L = 0.35
* rather than 0.15 for less off-state leakage at ff_hot
XM0 TAIL CKB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
* input pair: 96/0.25 pfets (24 um2 each), sized by the offset budget [R7]; they carry current only while deciding.
* Pair offset sigma about 1.7 mV at 5.86 mV.um a device (budget 1.8 mV); L = 0.25 for its lower |Vth| (0.91 V tt
* against 0.98 V at L >= 0.35). The pfets need VDD - Vin > |Vth|: met with margin at the test-mode common mode
* (0.35 V ss_cold, 0.55 V tt, 0.75 V ff_hot); an input at 1.1 V works only at the fast corner's 1.98 V
XM1 XA IA TAIL VDD sky130_fd_pr__pfet_01v8 w=96 l=0.25 ad=27.84 as=27.84 pd=192.6 ps=192.6
XM2 XB IB TAIL VDD sky130_fd_pr__pfet_01v8 w=96 l=0.25 ad=27.84 as=27.84 pd=192.6 ps=192.6
* cross-coupled pfets (sources on the pair's drains) and nfets: 4/0.15 and 2/0.15, regeneration tau about 50 ps
XM3 OA OB XA VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 OB OA XB VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 OA OB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 OB OA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset: outputs and the pair's drains to VSS while CMPCLK is low
XMR1 OA CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 OB CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3 XA CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4 XB CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- SR latch: OA/OB are both low in reset; the side that rises sets the latch ------------------
* it holds the decision through the next reset until the next rising edge of CMPCLK
* OB rises when IA > IB (the IB device conducts more). Inverters buffer OA/OB with equal loads.
XML1n OAN OA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XML1p OAN OA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML2n OBN OB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XML2p OBN OB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NAND latch: Q = not (OBN and QB), QB = not (OAN and Q); OB high sets Q
XMNQa Q OBN NQ VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNQb NQ QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNQc Q OBN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNQd Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNQBa QB OAN NQB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNQBb NQB Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNQBc QB OAN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNQBd QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output: CMPOUT = not QB = Q, 2/4 um for the logic's input and wire; a dummy inverter on Q for equal latch loads
XMOn CMPOUT QB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOp CMPOUT QB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDn QD Q VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDp QD Q VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- estimated wire loads ------------------------------------------------------------------------
cw_ia IA VSS 5f
cw_ib IB VSS 5f
cw_oa OA VSS 2f
cw_ob OB VSS 2f
cw_out CMPOUT VSS 10f
.ends etv_cmp
