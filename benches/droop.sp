* droop: full-scale frame (three 400 mV echoes at 750 ns, no background, trim code 16), then 5 us of hold.
* droop_mv is the magnitude of the change of the held V(VOP)-V(VON) from the hold start (last gate close +
* 100 ns, finding R12) to 5 us later, each a 20 ns mean (row droop, stated at ff_hot).
.include ../cells/etv_chan.spice
.include inc/frame.inc
.param ae1=0.4 ae2=0 ab1=0 ab2=0 t4v=1 td=750n
.tran 0.5n 11.25u 0 2n
.control
save v(VOP) v(VON)
run
let vd = v(VOP) - v(VON)
meas tran v0 avg vd from=6.1897u to=6.2097u
meas tran v5 avg vd from=11.1897u to=11.2097u
let droop_mv = abs(v5 - v0)*1000
let vhold_mv = v0*1000
echo "droop_mv = $&droop_mv"
echo "vhold_mv = $&vhold_mv"
.endc
