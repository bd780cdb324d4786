* startup: the bias reference from a 1 us supply ramp, every node starting at zero (row startup).
* The three bias lines end in nfet diodes as in the blocks; the rectifier's line is read through a 0 V bench
* source. t_us is the time from the ramp's start until that line passes half its design value (10 uA).
.include ../cells/etv_bias.spice
vdd vddr 0 PWL(0 0 1u {vdd} 20u {vdd})
xb vddr 0 ibr ibo ibb vocm vbc vtl vth etv_bias
vmeas ibr ibrd 0
xdr ibrd ibrd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdo ibo ibo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdb ibb ibb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* loads of the bias outputs in the channel: the OTA's CMFB and the trim arrays (estimated)
cvocm vocm 0 0.2p
cvtl vtl 0 0.4p
cvth vth 0 0.4p
cvbc vbc 0 0.2p
.tran 2n 20u 0 20n
.control
save i(vmeas)
run
meas tran tcross when i(vmeas)=5u rise=1
meas tran ifinal avg i(vmeas) from=18u to=20u
let t_us = tcross*1e6
let ifinal_ua = ifinal*1e6
echo "t_us = $&t_us"
echo "ifinal_ua = $&ifinal_ua"
.endc
