* loops: step responses of the feedback loops inside etv_rect and etv_bias (overshoot, phase margin estimate)
.include ../cells/etv_bias.spice
.include ../cells/etv_rect.spice
vdd VDDL 0 {vdd}
xb VDDL 0 ibr ibo ibb vocm vbc vtl vth etv_bias
xdo ibo ibo 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdb ibb ibb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* the trim arrays and the CMFB on the bias outputs (estimated)
cvtl vtl 0 0.35p
cvth vth 0 0.35p
cvocm vocm 0 0.2p
cvbc vbc 0 0.2p
* inputs at the transducer's common mode through its 5 kOhm
vcm cmi 0 0.9
rsp cmi INP 5k
rsn cmi INN 5k
vtm tm 0 0
xr INP INN tm RECT REP ibr VDDL 0 etv_rect
* the gate block's switch on each output (estimated 30 fF), the preload of RECT in a gate, and the steps
crect RECT 0 30f
crep REP 0 30f
ipre RECT 0 10u
* small current steps with 1 ns edges, one 400 ns window each (the integrator's loops have their own loop-gain bench,
* stability): the RECT flipped follower, 10 uA more from RECT on the 10 uA preload (seen at its shunt's gate y)
irect RECT 0 PWL(0 0 0.2u 0 0.201u 10u)
* the REP flipped follower, 10 uA from REP (seen at yr)
irep REP 0 PWL(0 0 0.6u 0 0.601u 10u)
* the rectifier's common-mode loop, 0.5 uA into its sense node m (seen at the tails' gate qt)
im 0 xr.m PWL(0 0 1.0u 0 1.001u 0.5u)
* the bias block's VREF follower, 10 uA from its output vbuf (seen at its output device's gate fo)
ibuf xb.vbuf 0 PWL(0 0 1.4u 0 1.401u 10u)
.tran 0.1n 1.8u 0 0.5n
.control
save v(xr.y) v(xr.yr) v(xr.qt) v(xb.fo)
run
* each loop: value before the step (_i), settled value over the last 40 ns (_f), highest (_h) and lowest (_l);
* benches/loops_post.py turns them into overshoot and a second-order phase-margin estimate
meas tran rect_i find v(xr.y) at=0.199u
meas tran rect_f avg v(xr.y) from=0.56u to=0.6u
meas tran rect_h max v(xr.y) from=0.2u to=0.6u
meas tran rect_l min v(xr.y) from=0.2u to=0.6u
meas tran rep_i find v(xr.yr) at=0.599u
meas tran rep_f avg v(xr.yr) from=0.96u to=1.0u
meas tran rep_h max v(xr.yr) from=0.6u to=1.0u
meas tran rep_l min v(xr.yr) from=0.6u to=1.0u
meas tran cm_i find v(xr.qt) at=0.999u
meas tran cm_f avg v(xr.qt) from=1.36u to=1.4u
meas tran cm_h max v(xr.qt) from=1.0u to=1.4u
meas tran cm_l min v(xr.qt) from=1.0u to=1.4u
meas tran buf_i find v(xb.fo) at=1.399u
meas tran buf_f avg v(xb.fo) from=1.76u to=1.8u
meas tran buf_h max v(xb.fo) from=1.4u to=1.8u
meas tran buf_l min v(xb.fo) from=1.4u to=1.8u
.endc
