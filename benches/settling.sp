* settling: full-scale frames (three 400 mV echoes, code 16), gate at 750 and 870 ns (finding K1), row settling
.include ../cells/etv_chan.spice
.include inc/frame.inc
.param ae1=0.4 ae2=0 ab1=0 ab2=0 t4v=1 td=750n
.tran 0.2n 6.75u 0 1n
.control
save v(VOP) v(VON) v(thold_n)
run
let vd = v(VOP) - v(VON)
* the held output at the hold start (the last gate's close + 100 ns) against its mean over 300..400 ns after the close
meas tran tha find v(thold_n) at=1n
let ta1 = tha + 200e-9
let ta2 = tha + 300e-9
meas tran v100a find vd at=$&tha
meas tran vseta avg vd from=$&ta1 to=$&ta2
let s750 = abs(v100a - vseta)*1000
let vset_mv = vseta*1000
set settle750_mv = $&s750
set vset_mv = $&vset_mv
* the second frame: gate and echo peak at 870 ns
alterparam td=870n
alterparam ae1=0
alterparam ae2=0.4
reset
save v(VOP) v(VON) v(thold_n)
run
let vd = v(VOP) - v(VON)
meas tran thb find v(thold_n) at=1n
let tb1 = thb + 200e-9
let tb2 = thb + 300e-9
meas tran v100b find vd at=$&thb
meas tran vsetb avg vd from=$&tb1 to=$&tb2
let settle870_mv = abs(v100b - vsetb)*1000
let settle_mv = $settle750_mv
if settle870_mv > settle_mv
  let settle_mv = settle870_mv
end
let vset870_mv = vsetb*1000
echo "settle750_mv = $settle750_mv"
echo "settle870_mv = $&settle870_mv"
echo "settle_mv = $&settle_mv"
echo "vset_mv = $vset_mv"
echo "vset870_mv = $&vset870_mv"
.endc
