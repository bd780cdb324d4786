* power: mean power drawn from VDDA over one normal frame, clocks running, function bench's input
.include ../cells/etv_chan.spice
.include inc/frame.inc
.param ae1=0.2 ae2=0.1 ab1=0 ab2=0 t4v=1 td=750n
.tran 0.2n 6.3897u 0 1n
.control
save i(vdda) v(VDDA)
run
* 0 to hold start + 0.2 us; the kit buffers that drive the pins have their own supply VDDD and are not counted
meas tran idd avg i(vdda) from=0 to=6.3897u
let p_mw = -idd*v(VDDA)[0]*1000
echo "p_mw = $&p_mw"
.endc
