* startup: from a 1 us supply ramp, every node at zero: the bias alone (row startup) and the whole channel (K5)
.include ../cells/etv_bias.spice
.include ../cells/etv_chan.spice
vdd vddr 0 PWL(0 0 1u {vdd} 30u {vdd})

* ---- the bias alone: its three lines end in nfet diodes as in the blocks; the rectifier's line is read through a
* 0 V bench source; t_us: from the ramp's start until that line passes half its design value (10 uA)
xb vddr 0 ibr ibo ibb vocm vbc vtl vth etv_bias
vmeas ibr ibrd 0
xdr ibrd ibrd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdo ibo ibo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdb ibb ibb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* estimated loads of the bias outputs in the channel (the OTA's CMFB and the trim arrays)
cvocm vocm 0 0.2p
cvtl vtl 0 0.4p
cvth vth 0 0.4p
cvbc vbc 0 0.2p

* ---- the whole channel from power-up, with no seed on the CMFB (finding K5): RST high (the channel rests in
* reset between frames), GATE low, SGN high, code 16, TRIMEN low; PH1/PH2 run from the end of the ramp. The
* outputs' common mode is written per PH period to warmup.txt; startup_post.py finds when it settles within 1 mV.
.param tph=285.71n tphw=132.86n tedge=100p
vph1 ph1_i 0 PULSE(0 {vdd} 1.01u {tedge} {tedge} {tphw} {tph})
vph2 ph2_i 0 PULSE(0 {vdd} 1.15286u {tedge} {tedge} {tphw} {tph})
xbph1 ph1_i 0 0 vddr vddr PH1 sky130_fd_sc_hd__buf_2
xbph2 ph2_i 0 0 vddr vddr PH2 sky130_fd_sc_hd__buf_2
xbhi vddr 0 0 vddr vddr HI sky130_fd_sc_hd__buf_2
xblo 0 0 0 vddr vddr LO sky130_fd_sc_hd__buf_2
* inputs at the transducer's 0.9 V common mode through its 5 kOhm
vcmi cmi 0 0.9
rsp cmi INP 5k
rsn cmi INN 5k
xchan vddr 0 INP INN HI LO HI LO PH1 PH2 LO LO LO HI LO LO LO LO VOP VON CMPOUT etv_chan
cvop VOP 0 2p
cvon VON 0 2p
.tran 2n 30u 0 2n
.control
save i(vmeas) v(VOP) v(VON)
run
meas tran tcross when i(vmeas)=5u rise=1
meas tran ifinal avg i(vmeas) from=18u to=20u
let t_us = tcross*1e6
let ifinal_ua = ifinal*1e6
echo "t_us = $&t_us"
echo "ifinal_ua = $&ifinal_ua"
linearize v(VOP) v(VON)
let cm = (v(VOP) + v(VON))/2
wrdata warmup.txt cm
.endc
