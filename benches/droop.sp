* droop: full-scale frame (three 400 mV echoes at 750 ns, trim code 16), then the whole 5 us hold (row droop, ff_hot)
.include ../cells/etv_chan.spice
.include inc/frame.inc
.param ae1=0.4 ae2=0 ab1=0 ab2=0 t4v=1 td=750n
.tran 0.5n 11.25u 0 0.5n
.control
save v(VOP) v(VON) v(thold_n)
run
meas tran thold_s find v(thold_n) at=1n
linearize v(VOP) v(VON)
let vd = v(VOP) - v(VON)
let cm = (v(VOP) + v(VON))/2
* droop_post.py reads this table: time, differential, time, common mode
wrdata hold.txt vd cm
.endc
