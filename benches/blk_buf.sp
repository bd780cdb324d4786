* blk_buf: trial
.include ../cells/etv_buf.spice
vdd vdd 0 {vdd}
xb a b c d e vdd 0 etv_buf
r1 c 0 1k
r2 d 0 1k
vin a 0 0.9
vin2 b 0 0.9
vib e 0 0.5
xm1 c a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.control
op
print v(c)
let xx = v(c)
echo "vc = $&xx"
.endc
