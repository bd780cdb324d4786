* blk_bias: etv_bias alone at its operating point, each line loaded by an nfet diode as in the blocks
.include ../cells/etv_bias.spice
vdd vdda 0 {vdd}
xb vdda 0 ibr ibo ibb vocm vbc vtl vth etv_bias
* each line ends in an nfet diode, as in the rect, OTA and buffer
xdr ibr ibr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdo ibo ibo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdb ibb ibb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.control
save v(vdda) v(vtl) v(vth) v(vocm) v(vbc) @m.xdr.msky130_fd_pr__nfet_01v8[id] @m.xdb.msky130_fd_pr__nfet_01v8[id] i(vdd) v(xb.vref)
op
let ir = @m.xdr.msky130_fd_pr__nfet_01v8[id]
let ib = @m.xdb.msky130_fd_pr__nfet_01v8[id]
let step = v(vth) - v(vtl)
let idd = -i(vdd)
let ocm = v(vdda) - v(vocm)
echo "ibr_ua = $&ir"
echo "ibb_ua = $&ib"
echo "vtl = $&v(vtl)"
echo "vth = $&v(vth)"
echo "vref = $&v(xb.vref)"
echo "step = $&step"
echo "vdd_minus_vocm = $&ocm"
echo "vbc = $&v(vbc)"
echo "idd = $&idd"
.endc
