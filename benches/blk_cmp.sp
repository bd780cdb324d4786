* blk_cmp: etv_cmp alone: +/-0.5 mV decisions with and without SWAP, decision time, idle current
.include ../cells/etv_cmp.spice

vdd vdd 0 {vdd}
* CMPCLK from a kit buffer (100 ps source edges) rises at 20, 100 and 180 ns (the first decision only sets the latch
* from its power-up state), is held high 120..180 ns and stopped low after 240 ns; the run goes on to 1 us for the
* idle current
vck ckin 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0 180n 0 180.1n {vdd} 240n {vdd} 240.1n 0)
xbc ckin 0 0 vdd vdd ck sky130_fd_sc_hd__buf_2
vswh swhin 0 {vdd}
xbsh swhin 0 0 vdd vdd swh sky130_fd_sc_hd__buf_2
vswl swlin 0 0
xbsl swlin 0 0 vdd vdd swl sky130_fd_sc_hd__buf_2

* seven copies, each on its own supply; inputs from ideal sources through 1 kOhm with 2 pF (the buffer's output and
* the column bus); the difference is -d until 60 ns, +d until 140 ns, then -d, so the clocks that count see +d, -d
* copy 1: common mode 0.6 V, first difference +0.5 mV, SWAP low
vp1 sp1 0 pwl(0 0.59975 60n 0.59975 61n 0.60025 140n 0.60025 141n 0.59975)
vn1 sn1 0 pwl(0 0.60025 60n 0.60025 61n 0.59975 140n 0.59975 141n 0.60025)
rp1 sp1 ip1 1k
rn1 sn1 in1 1k
cp1 ip1 0 2p
cn1 in1 0 2p
vdd1 vdd1 0 {vdd}
x1 ip1 in1 swl ck out1 vdd1 0 etv_cmp
* copy 2: common mode 0.6 V, first difference -0.5 mV, SWAP low
vp2 sp2 0 pwl(0 0.60025 60n 0.60025 61n 0.59975 140n 0.59975 141n 0.60025)
vn2 sn2 0 pwl(0 0.59975 60n 0.59975 61n 0.60025 140n 0.60025 141n 0.59975)
rp2 sp2 ip2 1k
rn2 sn2 in2 1k
cp2 ip2 0 2p
cn2 in2 0 2p
vdd2 vdd2 0 {vdd}
x2 ip2 in2 swl ck out2 vdd2 0 etv_cmp
* copy 3: common mode 0.6 V, first difference +0.5 mV, SWAP high
vp3 sp3 0 pwl(0 0.59975 60n 0.59975 61n 0.60025 140n 0.60025 141n 0.59975)
vn3 sn3 0 pwl(0 0.60025 60n 0.60025 61n 0.59975 140n 0.59975 141n 0.60025)
rp3 sp3 ip3 1k
rn3 sn3 in3 1k
cp3 ip3 0 2p
cn3 in3 0 2p
vdd3 vdd3 0 {vdd}
x3 ip3 in3 swh ck out3 vdd3 0 etv_cmp
* copy 4: common mode 0.6 V, first difference -0.5 mV, SWAP high
vp4 sp4 0 pwl(0 0.60025 60n 0.60025 61n 0.59975 140n 0.59975 141n 0.60025)
vn4 sn4 0 pwl(0 0.59975 60n 0.59975 61n 0.60025 140n 0.60025 141n 0.59975)
rp4 sp4 ip4 1k
rn4 sn4 in4 1k
cp4 ip4 0 2p
cn4 in4 0 2p
vdd4 vdd4 0 {vdd}
x4 ip4 in4 swh ck out4 vdd4 0 etv_cmp
* copy 5: common mode 0.3 V, first difference +0.5 mV, SWAP low
vp5 sp5 0 pwl(0 0.29975 60n 0.29975 61n 0.30025 140n 0.30025 141n 0.29975)
vn5 sn5 0 pwl(0 0.30025 60n 0.30025 61n 0.29975 140n 0.29975 141n 0.30025)
rp5 sp5 ip5 1k
rn5 sn5 in5 1k
cp5 ip5 0 2p
cn5 in5 0 2p
vdd5 vdd5 0 {vdd}
x5 ip5 in5 swl ck out5 vdd5 0 etv_cmp
* copy 6: common mode VDD - 1.0 V, first difference +0.5 mV, SWAP low; above each corner's highest buffer output
* (0.8 V tt, 0.62 V ss_cold, 0.98 V ff_hot)
vp6 sp6 0 pwl(0 {vdd-1.0-0.00025} 60n {vdd-1.0-0.00025} 61n {vdd-1.0+0.00025} 140n {vdd-1.0+0.00025} 141n {vdd-1.0-0.00025})
vn6 sn6 0 pwl(0 {vdd-1.0+0.00025} 60n {vdd-1.0+0.00025} 61n {vdd-1.0-0.00025} 140n {vdd-1.0-0.00025} 141n {vdd-1.0+0.00025})
rp6 sp6 ip6 1k
rn6 sn6 in6 1k
cp6 ip6 0 2p
cn6 in6 0 2p
vdd6 vdd6 0 {vdd}
x6 ip6 in6 swl ck out6 vdd6 0 etv_cmp
* copy 7: common mode 1.1 V, first difference +0.5 mV, SWAP low
vp7 sp7 0 pwl(0 1.09975 60n 1.09975 61n 1.10025 140n 1.10025 141n 1.09975)
vn7 sn7 0 pwl(0 1.10025 60n 1.10025 61n 1.09975 140n 1.09975 141n 1.10025)
rp7 sp7 ip7 1k
rn7 sn7 in7 1k
cp7 ip7 0 2p
cn7 in7 0 2p
vdd7 vdd7 0 {vdd}
x7 ip7 in7 swl ck out7 vdd7 0 etv_cmp
.save v(ck) v(out7) v(out1) i(vdd1) v(out2) i(vdd2) v(out3) i(vdd3) v(out4) i(vdd4) v(out5) i(vdd5) v(out6) i(vdd6)

.control
tran 20p 1u

meas tran vddv find v(ck) at=30n
let half = vddv/2
meas tran tck1 when v(ck)=$&half rise=2
meas tran tck2 when v(ck)=$&half rise=3
* CMPOUT of each copy, read at 135 ns (first decision) and 215 ns (second), as a share of VDD
meas tran o1a find v(out1) at=135n
meas tran o1b find v(out1) at=215n
let out1_first = o1a/vddv
let out1_second = o1b/vddv
echo "out1_first = $&out1_first"
echo "out1_second = $&out1_second"
meas tran o2a find v(out2) at=135n
meas tran o2b find v(out2) at=215n
let out2_first = o2a/vddv
let out2_second = o2b/vddv
echo "out2_first = $&out2_first"
echo "out2_second = $&out2_second"
meas tran o3a find v(out3) at=135n
meas tran o3b find v(out3) at=215n
let out3_first = o3a/vddv
let out3_second = o3b/vddv
echo "out3_first = $&out3_first"
echo "out3_second = $&out3_second"
meas tran o4a find v(out4) at=135n
meas tran o4b find v(out4) at=215n
let out4_first = o4a/vddv
let out4_second = o4b/vddv
echo "out4_first = $&out4_first"
echo "out4_second = $&out4_second"
meas tran o5a find v(out5) at=135n
meas tran o5b find v(out5) at=215n
let out5_first = o5a/vddv
let out5_second = o5b/vddv
echo "out5_first = $&out5_first"
echo "out5_second = $&out5_second"
meas tran o6a find v(out6) at=135n
meas tran o6b find v(out6) at=215n
let out6_first = o6a/vddv
let out6_second = o6b/vddv
echo "out6_first = $&out6_first"
echo "out6_second = $&out6_second"
meas tran o7a find v(out7) at=135n
meas tran o7b find v(out7) at=215n
let out7_first = o7a/vddv
let out7_second = o7b/vddv
echo "out7_first = $&out7_first"
echo "out7_second = $&out7_second"
* decision time: CMPCLK 50% to CMPOUT 50% (copy 1: rises on the second clock, falls on the third)
meas tran to1 when v(out1)=$&half rise=1 from=100n
meas tran to2 when v(out1)=$&half fall=1 from=180n
let t_dec_rise_ps = (to1 - tck1)*1e12
let t_dec_fall_ps = (to2 - tck2)*1e12
echo "t_dec_rise_ps = $&t_dec_rise_ps"
echo "t_dec_fall_ps = $&t_dec_fall_ps"
* idle current of copy 1: CMPCLK held high after its third decision (205..238 ns), then stopped low (read after
* 660 ns, once the floating tail node has leaked down)
meas tran ih avg i(vdd1) from=205n to=238n
meas tran il avg i(vdd1) from=900n to=1000n
let idle_high_na = -ih*1e9
let idle_low_na = -il*1e9
echo "idle_high_na = $&idle_high_na"
echo "idle_low_na = $&idle_low_na"
* charge per decision (copy 1, 90..150 ns), as a current at one decision per microsecond
meas tran qd integ i(vdd1) from=90n to=150n
let i_at_1mhz_ua = -qd/1e-6*1e6
echo "i_at_1mhz_ua = $&i_at_1mhz_ua"
.endc
.end
