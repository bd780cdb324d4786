* function: one normal frame of the whole channel (rows function_tt, function).
* 200 mV echo peaking at 750 ns beside a 100 mV echo at 870 ns in each echo cycle, no background, trim code 16
* (mid-scale: the arrays' difference is +0.5 step), gate at 750 ns. vout_mv is the held V(VOP)-V(VON) averaged
* over 20 ns from the hold start (last gate close + 100 ns, finding R12). The same frame with the gate at 870 ns
* follows in the same ngspice run and prints vout870_mv.
.include ../cells/etv_chan.spice
.include inc/frame.inc
.param ae1=0.2 ae2=0.1 ab1=0 ab2=0 t4v=1 td=750n
.tran 0.2n 6.4u 0 1n
.control
save v(VOP) v(VON) i(vdda)
run
let vd = v(VOP) - v(VON)
meas tran vout avg vd from=6.1897u to=6.2097u
let vout_mv = vout*1000
echo "vout_mv = $&vout_mv"
alterparam td=870n
reset
save v(VOP) v(VON)
tran 0.2n 6.52u 0 1n
let vd = v(VOP) - v(VON)
meas tran vout870 avg vd from=6.3097u to=6.3297u
let vout870_mv = vout870*1000
echo "vout870_mv = $&vout870_mv"
.endc
