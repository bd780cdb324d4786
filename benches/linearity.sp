* linearity: held output against burst amplitude, eight frames from 40 to 400 mV [R14]
.include ../cells/etv_chan.spice
.include inc/frame.inc
* three echoes of amplitude A peaking at 750 ns, no background, gate at 750 ns, trim code 16
.param ae1=0.04 ae2=0 ab1=0 ab2=0 t4v=1 td=750n
.tran 0.2n 6.4u 0 1n
.control
save v(VOP) v(VON) v(INP) v(INN) v(thold_n)
* frame K = 0..7 at A = 40, 91.4, ..., 400 mV, evenly spaced. Printed: amp_K the set amplitude, ain_K the
* measured peak of |V(INP)-V(INN)| in the last echo cycle, vout_K the held output over 20 ns from the hold start
* (benches/linearity_post.py fits the line)
let k = 0
while k < 8
  let a = 0.04 + k*0.36/7
  if k > 0
    alterparam ae1 = $&a
    reset
    save v(VOP) v(VON) v(INP) v(INN) v(thold_n)
  end
  tran 0.2n 6.4u 0 1n
  let vd = v(VOP) - v(VON)
  meas tran th find v(thold_n) at=1n
  let th20 = th + 20e-9
  meas tran vo avg vd from=$&th to=$&th20
  let vin = v(INP) - v(INN)
  meas tran pkp max vin from=5.7u to=6.2u
  meas tran pkn min vin from=5.7u to=6.2u
  let ain = pkp
  if -pkn > pkp
    let ain = -pkn
  end
  echo "amp_$&k = $&a"
  echo "ain_$&k = $&ain"
  echo "vout_$&k = $&vo"
  let k = k + 1
end
.endc
