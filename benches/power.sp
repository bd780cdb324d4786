* power: mean power drawn by the channel from VDDA over a whole normal frame (0 to hold start + 0.2 us), clocks
* running, function-bench input (row power, stated at tt, 1.8 V, 27 C). The kit buffers that drive the pins have
* their own supply VDDD and are not counted.
.include ../cells/etv_chan.spice
.include inc/frame.inc
.param ae1=0.2 ae2=0.1 ab1=0 ab2=0 t4v=1 td=750n
.tran 0.2n 6.3897u 0 1n
.control
save i(vdda) v(VDDA)
run
meas tran idd avg i(vdda) from=0 to=6.3897u
let p_mw = -idd*v(VDDA)[0]*1000
echo "p_mw = $&p_mw"
.endc
