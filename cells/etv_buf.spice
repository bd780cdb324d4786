* etv_buf: output buffer of one row (two nfet source followers with nfet sinks)
.subckt etv_buf OUTP OUTN VOP VON IBB VDD VSS
* MOS junctions: ad = as = 0.29*W, pd = ps = 2*W + 0.58 (single finger)

* ---- followers: nfet, L = 1 um, W = 40 um, gm/ID about 22 at 22 uA (tt), settling and offset budget
* W.L = 40 um2 each: offset sigma under 1.1 mV for the pair (nfet Avt about 5 mV.um); weak inversion for the lowest
* VGS, so the most headroom at ss_cold; gm + gmb about 0.5 mS: tau 4.3 / 4.6 ns rising / falling into 2 pF at tt
* (blk_buf; 2.5 / 2.6 ns at the first cut's 43 uA a side); small-signal gain 0.83 / 0.85 (gain_ls 0.839) as before
XMFP VDD OUTP VOP VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMFN VDD OUTN VON VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ---- IBB termination: one unit diode (5.5 uA at tt), gm/ID about 24, L = 1 --------------------------
* IBB's 5.5 uA (half a bias line, 4.8 uA at ss_cold, 6.6 uA at ff_hot) comes from etv_bias; each sink mirrors it 1:4
XMD IBB IBB VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* ---- sinks: four units each (22 uA at tt), same unit as the diode --------------------------------
* L = 1, weak inversion (Vdsat about 0.06 V): saturated down to an output of about 0.15 V (VOP, VON at least 0.246 V at
* ss_cold); each unit a separate instance. 22 uA a side (18.9 at ss_cold, 26.4 at ff_hot, blk_buf), cut from the
* plan's 2 x 40 uA for power at ff_hot [L8]: the falling output still slews 0.5 V into 2 pF and settles to 0.5 mV in
* 71 ns at ss_cold (38 ns at the first cut's 37 uA), inside the specification's 100 ns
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
