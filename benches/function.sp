* function: held output of one normal frame of the channel, gate at 750 ns and then at 870 ns
.include ../cells/etv_chan.spice
.include inc/frame.inc
* 200 mV echo peaking at 750 ns beside 100 mV at 870 ns in each echo cycle, no background; trim code 16 (mid-scale:
* the arrays' difference is +0.5 step)
.param ae1=0.2 ae2=0.1 ab1=0 ab2=0 t4v=1 td=750n
.tran 0.2n 6.4u 0 1n
.control
save v(VOP) v(VON) i(vdda) v(thold_n)
run
let vd = v(VOP) - v(VON)
* vout_mv: held V(VOP)-V(VON), mean over 20 ns from the hold start (last gate close + 100 ns) [R12]
meas tran th1 find v(thold_n) at=1n
let th20 = th1 + 20e-9
meas tran vout avg vd from=$&th1 to=$&th20
let vout_mv = vout*1000
echo "vout_mv = $&vout_mv"
* the same frame with the gate at 870 ns, in the same run: vout870_mv (printed)
alterparam td=870n
reset
save v(VOP) v(VON) v(thold_n)
tran 0.2n 6.52u 0 1n
let vd = v(VOP) - v(VON)
meas tran th2 find v(thold_n) at=1n
let th20 = th2 + 20e-9
meas tran vout870 avg vd from=$&th2 to=$&th20
let vout870_mv = vout870*1000
echo "vout870_mv = $&vout870_mv"
.endc
