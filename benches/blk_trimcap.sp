* blk_trimcap: etv_trim alone, capacitance from each summing node to each bottom-plate net (.ac, 1 MHz)

* copy A: SUMP driven (1 V ac); the ac current of each pin's DC source gives the capacitance to that pin
xa spa sna bpa4 bpa3 bpa2 bpa1 bpa0 bna4 bna3 bna2 bna1 bna0 bpah bnah 0 etv_trim
vspa spa 0 dc {vdd/2} ac 1
vsna sna 0 dc {vdd/2}
vbpa4 bpa4 0 dc 0.3
vbpa3 bpa3 0 dc 0.3
vbpa2 bpa2 0 dc 0.3
vbpa1 bpa1 0 dc 0.3
vbpa0 bpa0 0 dc 0.3
vbna4 bna4 0 dc 0.3
vbna3 bna3 0 dc 0.3
vbna2 bna2 0 dc 0.3
vbna1 bna1 0 dc 0.3
vbna0 bna0 0 dc 0.3
vbpah bpah 0 dc 0.3
vbnah bnah 0 dc 0.3

* copy B: SUMN driven
xb spb snb bpb4 bpb3 bpb2 bpb1 bpb0 bnb4 bnb3 bnb2 bnb1 bnb0 bpbh bnbh 0 etv_trim
vspb spb 0 dc {vdd/2}
vsnb snb 0 dc {vdd/2} ac 1
vbpb4 bpb4 0 dc 0.3
vbpb3 bpb3 0 dc 0.3
vbpb2 bpb2 0 dc 0.3
vbpb1 bpb1 0 dc 0.3
vbpb0 bpb0 0 dc 0.3
vbnb4 bnb4 0 dc 0.3
vbnb3 bnb3 0 dc 0.3
vbnb2 bnb2 0 dc 0.3
vbnb1 bnb1 0 dc 0.3
vbnb0 bnb0 0 dc 0.3
vbpbh bpbh 0 dc 0.3
vbnbh bnbh 0 dc 0.3

* the kit's unit alone: the device's own value at the corner
xu u 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
vu u 0 dc {vdd/2} ac 1

.control
ac lin 1 1meg 1meg
let wf = 2 * pi * 1e6 / 1e15
* own-array weights (fF): current into each bottom-plate source
let cp4 = real(imag(i(vbpa4)) / wf)
let cp3 = real(imag(i(vbpa3)) / wf)
let cp2 = real(imag(i(vbpa2)) / wf)
let cp1 = real(imag(i(vbpa1)) / wf)
let cp0 = real(imag(i(vbpa0)) / wf)
let cn4 = real(imag(i(vbnb4)) / wf)
let cn3 = real(imag(i(vbnb3)) / wf)
let cn2 = real(imag(i(vbnb2)) / wf)
let cn1 = real(imag(i(vbnb1)) / wf)
let cn0 = real(imag(i(vbnb0)) / wf)
* the half units (test mode's quarter step): each on its own array
let cph = real(imag(i(vbpah)) / wf)
let cnh = real(imag(i(vbnbh)) / wf)
* cross terms: SUMP to BNk and BNH, SUMN to BPk and BPH
let xv = unitvec(12)
let xv[10] = imag(i(vbnah))
let xv[11] = imag(i(vbpbh))
let xv[0] = imag(i(vbna4))
let xv[1] = imag(i(vbna3))
let xv[2] = imag(i(vbna2))
let xv[3] = imag(i(vbna1))
let xv[4] = imag(i(vbna0))
let xv[5] = imag(i(vbpb4))
let xv[6] = imag(i(vbpb3))
let xv[7] = imag(i(vbpb2))
let xv[8] = imag(i(vbpb1))
let xv[9] = imag(i(vbpb0))
let cross_ff = vecmax(abs(xv)) / wf
* totals and the lone device
let csump_ff = real(-imag(i(vspa)) / wf)
let csumn_ff = real(-imag(i(vsnb)) / wf)
let csum_diff_ff = csump_ff - csumn_ff
let cdev_ff = real(-imag(i(vu)) / wf)
let cu_ff = (cp4 + cp3 + cp2 + cp1 + cp0 + cn4 + cn3 + cn2 + cn1 + cn0) / 62
let par_ff = cu_ff - cdev_ff
* bit weights against 2^k units, and the two arrays against each other bit by bit
let ev = unitvec(10)
let ev[0] = cp4 / (16 * cu_ff) - 1
let ev[1] = cp3 / (8 * cu_ff) - 1
let ev[2] = cp2 / (4 * cu_ff) - 1
let ev[3] = cp1 / (2 * cu_ff) - 1
let ev[4] = cp0 / cu_ff - 1
let ev[5] = cn4 / (16 * cu_ff) - 1
let ev[6] = cn3 / (8 * cu_ff) - 1
let ev[7] = cn2 / (4 * cu_ff) - 1
let ev[8] = cn1 / (2 * cu_ff) - 1
let ev[9] = cn0 / cu_ff - 1
let weight_err_pct = 100 * vecmax(abs(ev))
let dv = unitvec(5)
let dv[0] = (cp4 - cn4) / 16
let dv[1] = (cp3 - cn3) / 8
let dv[2] = (cp2 - cn2) / 4
let dv[3] = (cp1 - cn1) / 2
let dv[4] = cp0 - cn0
let array_diff_pct = 100 * vecmax(abs(dv)) / cu_ff
* fF unless %: mean unit of both arrays; lone device; mean parasitic a unit (the kit unit's own and the strap's);
* worst |C_k / (2^k cu) - 1|; worst |C(SUMP,BPk) - C(SUMN,BNk)| / (2^k cu); largest SUMP-BNk or SUMN-BPk
print cu_ff cdev_ff par_ff weight_err_pct array_diff_pct cross_ff
* each summing node's total capacitance, and the bit weights
print csump_ff csumn_ff csum_diff_ff
print cp4 cp3 cp2 cp1 cp0 cn4 cn3 cn2 cn1 cn0
* the half units against the mean unit: the switched one (BNH) sets the test mode's shift, half_n times a quarter
* step; the static one (BPH) keeps the summing nodes equal
let half_p = cph / cu_ff
let half_n = cnh / cu_ff
print cph cnh half_p half_n
.endc
.end
