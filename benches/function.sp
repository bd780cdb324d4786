* function: held output of one normal frame of the channel, gate at 750 ns and then at 870 ns
.include ../cells/etv_chan.spice
.include inc/frame.inc
* 200 mV echo peaking at 750 ns beside 100 mV at 870 ns in each echo cycle, no background; trim code 16 (mid-scale:
* the arrays' difference is +0.5 step)
.param ae1=0.2 ae2=0.1 ab1=0 ab2=0 t4v=1 td=750n
.tran 0.2n 6.4u 0 1n
.control
save v(VOP) v(VON) i(vdda)
run
let vd = v(VOP) - v(VON)
* vout_mv: held V(VOP)-V(VON), mean over 20 ns from the hold start (last gate close + 100 ns) [R12]
meas tran vout avg vd from=6.1897u to=6.2097u
let vout_mv = vout*1000
echo "vout_mv = $&vout_mv"
* the same frame with the gate at 870 ns, in the same run: vout870_mv (printed)
alterparam td=870n
reset
save v(VOP) v(VON)
tran 0.2n 6.52u 0 1n
let vd = v(VOP) - v(VON)
meas tran vout870 avg vd from=6.3097u to=6.3297u
let vout870_mv = vout870*1000
echo "vout870_mv = $&vout870_mv"
.endc
