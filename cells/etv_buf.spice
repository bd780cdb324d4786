* etv_buf: output buffer of one row (two nfet source followers with nfet sinks)
.subckt etv_buf OUTP OUTN VOP VON IBB VDD VSS
* MOS junctions: ad = as = 0.29*W, pd = ps = 2*W + 0.58 (single finger)

* ---- followers: nfet, L = 1 um, W = 40 um, gm/ID about 17 at 40 uA (tt), settling and offset budget
* W.L = 40 um2 each: offset sigma under 1.1 mV for the pair (nfet Avt about 5 mV.um); weak-moderate inversion for
* the lowest VGS, so the most headroom at ss_cold; gm + gmb about 0.9 mS: tau about 3 ns into 2 pF (budget 5 ns)
XMFP VDD OUTP VOP VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMFN VDD OUTN VON VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ---- IBB termination: one unit diode (10 uA), gm/ID about 20, L = 1 -----------------------------
* IBB's 10 uA comes from etv_bias; each sink mirrors it 1:4
XMD IBB IBB VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* ---- sinks: four units each (40 uA), same unit as the diode --------------------------------------
* L = 1, gm/ID about 20 at ss_cold (Vdsat about 0.07 V): saturated down to an output of about 0.15 V; each unit a
* separate instance; budget 2 x 40 uA at tt
XMSP1 VOP IBB VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMSP2 VOP IBB VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMSP3 VOP IBB VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMSP4 VOP IBB VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMSN1 VON IBB VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMSN2 VON IBB VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMSN3 VON IBB VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMSN4 VON IBB VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* ---- estimated wire loads ------------------------------------------------------------------------
cw_vop VOP VSS 10f
cw_von VON VSS 10f
cw_ibb IBB VSS 5f
.ends etv_buf
