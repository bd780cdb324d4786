* settling: full-scale frame (three 400 mV echoes at 750 ns, no background, trim code 16); the held output
* 100 ns after the last gate closes against its settled value, the mean over 300..400 ns after the close
* (row settling, stated at ss_cold). settle_mv is the magnitude of the difference in mV.
.include ../cells/etv_chan.spice
.include inc/frame.inc
.param ae1=0.4 ae2=0 ab1=0 ab2=0 t4v=1 td=750n
.tran 0.2n 6.6u 0 1n
.control
save v(VOP) v(VON)
run
let vd = v(VOP) - v(VON)
meas tran v100 find vd at=6.1897u
meas tran vset avg vd from=6.3897u to=6.4897u
let settle_mv = abs(v100 - vset)*1000
let vset_mv = vset*1000
echo "settle_mv = $&settle_mv"
echo "vset_mv = $&vset_mv"
.endc
