* blk_trim: trim DAC (etv_trimsw driving etv_trim) alone: output step at eight codes into ideal integrators, and the
* test mode's quarter step (the half units) at code 15
.include ../cells/etv_trim.spice
.include ../cells/etv_trimsw.spice
.subckt trimdac SUMP SUMN T4 T3 T2 T1 T0 TRIMEN TM VTL VTH VDD VSS
xsw T4 T3 T2 T1 T0 TRIMEN TM VTL VTH bp4 bp3 bp2 bp1 bp0 bn4 bn3 bn2 bn1 bn0 bph bnh VDD VSS etv_trimsw
xarr SUMP SUMN bp4 bp3 bp2 bp1 bp0 bn4 bn3 bn2 bn1 bn0 bph bnh VSS etv_trim
.ends trimdac

vdd vdd 0 {vdd}
vhi hin 0 {vdd}
xbh hin 0 0 vdd vdd hi sky130_fd_sc_hd__buf_2
vlo lon 0 0
xbl lon 0 0 vdd vdd lo sky130_fd_sc_hd__buf_2
* code pins and TRIMEN from kit buffers; TRIMEN rises at 250 ns
vten ten 0 pwl(0 0 250n 0 250.1n {vdd})
xbt ten 0 0 vdd vdd trimen sky130_fd_sc_hd__buf_2
vrst rst 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
vref vref 0 0.45
.model swrst sw vt={vdd/2} vh=0.1 ron=100 roff=1e13

* eight copies at codes 0, 1, 2, 4, 8, 15, 16, 31 in normal mode (TM low), and code 15 in test mode (TM high); VTL = 0.3 V and VTH = 0.5 V through 200 Ohm each per copy.
* Each summing node drives an ideal integrator stand-in (bench VCVS of gain 1e4 around Cf = 4 pF, reset by a bench
* switch while RST is high), SUMP's into OUTN and SUMN's into OUTP as in the channel
* code 0
vtl0 tlin0 0 0.3
rtl0 tlin0 vtl0 200
vth0 thin0 0 0.5
rth0 thin0 vth0 200
x0 sp0 sn0 lo lo lo lo lo trimen lo vtl0 vth0 vdd 0 trimdac
ep0 on0 0 vref sp0 1e4
cfp0 sp0 on0 4p
sp0 sp0 on0 rst 0 swrst
en0 op0 0 vref sn0 1e4
cfn0 sn0 op0 4p
sn0 sn0 op0 rst 0 swrst
* code 1
vtl1 tlin1 0 0.3
rtl1 tlin1 vtl1 200
vth1 thin1 0 0.5
rth1 thin1 vth1 200
x1 sp1 sn1 lo lo lo lo hi trimen lo vtl1 vth1 vdd 0 trimdac
ep1 on1 0 vref sp1 1e4
cfp1 sp1 on1 4p
sp1 sp1 on1 rst 0 swrst
en1 op1 0 vref sn1 1e4
cfn1 sn1 op1 4p
sn1 sn1 op1 rst 0 swrst
* code 2
vtl2 tlin2 0 0.3
rtl2 tlin2 vtl2 200
vth2 thin2 0 0.5
rth2 thin2 vth2 200
x2 sp2 sn2 lo lo lo hi lo trimen lo vtl2 vth2 vdd 0 trimdac
ep2 on2 0 vref sp2 1e4
cfp2 sp2 on2 4p
sp2 sp2 on2 rst 0 swrst
en2 op2 0 vref sn2 1e4
cfn2 sn2 op2 4p
sn2 sn2 op2 rst 0 swrst
* code 4
vtl4 tlin4 0 0.3
rtl4 tlin4 vtl4 200
vth4 thin4 0 0.5
rth4 thin4 vth4 200
x4 sp4 sn4 lo lo hi lo lo trimen lo vtl4 vth4 vdd 0 trimdac
ep4 on4 0 vref sp4 1e4
cfp4 sp4 on4 4p
sp4 sp4 on4 rst 0 swrst
en4 op4 0 vref sn4 1e4
cfn4 sn4 op4 4p
sn4 sn4 op4 rst 0 swrst
* code 8
vtl8 tlin8 0 0.3
rtl8 tlin8 vtl8 200
vth8 thin8 0 0.5
rth8 thin8 vth8 200
x8 sp8 sn8 lo hi lo lo lo trimen lo vtl8 vth8 vdd 0 trimdac
ep8 on8 0 vref sp8 1e4
cfp8 sp8 on8 4p
sp8 sp8 on8 rst 0 swrst
en8 op8 0 vref sn8 1e4
cfn8 sn8 op8 4p
sn8 sn8 op8 rst 0 swrst
* code 15
vtl15 tlin15 0 0.3
rtl15 tlin15 vtl15 200
vth15 thin15 0 0.5
rth15 thin15 vth15 200
x15 sp15 sn15 lo hi hi hi hi trimen lo vtl15 vth15 vdd 0 trimdac
ep15 on15 0 vref sp15 1e4
cfp15 sp15 on15 4p
sp15 sp15 on15 rst 0 swrst
en15 op15 0 vref sn15 1e4
cfn15 sn15 op15 4p
sn15 sn15 op15 rst 0 swrst
* code 16
vtl16 tlin16 0 0.3
rtl16 tlin16 vtl16 200
vth16 thin16 0 0.5
rth16 thin16 vth16 200
x16 sp16 sn16 hi lo lo lo lo trimen lo vtl16 vth16 vdd 0 trimdac
ep16 on16 0 vref sp16 1e4
cfp16 sp16 on16 4p
sp16 sp16 on16 rst 0 swrst
en16 op16 0 vref sn16 1e4
cfn16 sn16 op16 4p
sn16 sn16 op16 rst 0 swrst
* code 31
vtl31 tlin31 0 0.3
rtl31 tlin31 vtl31 200
vth31 thin31 0 0.5
rth31 thin31 vth31 200
x31 sp31 sn31 hi hi hi hi hi trimen lo vtl31 vth31 vdd 0 trimdac
ep31 on31 0 vref sp31 1e4
cfp31 sp31 on31 4p
sp31 sp31 on31 rst 0 swrst
en31 op31 0 vref sn31 1e4
cfn31 sn31 op31 4p
sn31 sn31 op31 rst 0 swrst
* code 15, test mode: the switched half unit on SUMN moves with TRIMEN
vtlq tlinq 0 0.3
rtlq tlinq vtlq 200
vthq thinq 0 0.5
rthq thinq vthq 200
xq spq snq lo hi hi hi hi trimen hi vtlq vthq vdd 0 trimdac
epq onq 0 vref spq 1e4
cfpq spq onq 4p
spq spq onq rst 0 swrst
enq opq 0 vref snq 1e4
cfnq snq opq 4p
snq snq opq rst 0 swrst
.save v(opq) v(onq) v(op0) v(on0) v(op1) v(on1) v(op2) v(on2) v(op4) v(on4) v(op8) v(on8) v(op15) v(on15) v(op16) v(on16) v(op31) v(on31)

.control
* largest step 0.25 ns (it was the 50 ps print step): the figures read settled levels, and agree to 0.05 % (tt)
tran 50p 450n 0 0.25n
* printed: V(OUTP) - V(OUTN) at 449 ns less its value at 240 ns (d_codeN_mv), the five bit weights, the step
let dd0 = v(op0) - v(on0)
meas tran a0 find dd0 at=240n
meas tran b0 find dd0 at=449n
let d_code0_mv = (b0 - a0)*1000
let dd1 = v(op1) - v(on1)
meas tran a1 find dd1 at=240n
meas tran b1 find dd1 at=449n
let d_code1_mv = (b1 - a1)*1000
let dd2 = v(op2) - v(on2)
meas tran a2 find dd2 at=240n
meas tran b2 find dd2 at=449n
let d_code2_mv = (b2 - a2)*1000
let dd4 = v(op4) - v(on4)
meas tran a4 find dd4 at=240n
meas tran b4 find dd4 at=449n
let d_code4_mv = (b4 - a4)*1000
let dd8 = v(op8) - v(on8)
meas tran a8 find dd8 at=240n
meas tran b8 find dd8 at=449n
let d_code8_mv = (b8 - a8)*1000
let dd15 = v(op15) - v(on15)
meas tran a15 find dd15 at=240n
meas tran b15 find dd15 at=449n
let d_code15_mv = (b15 - a15)*1000
let dd16 = v(op16) - v(on16)
meas tran a16 find dd16 at=240n
meas tran b16 find dd16 at=449n
let d_code16_mv = (b16 - a16)*1000
let dd31 = v(op31) - v(on31)
meas tran a31 find dd31 at=240n
meas tran b31 find dd31 at=449n
let d_code31_mv = (b31 - a31)*1000
echo "d_code0_mv = $&d_code0_mv"
echo "d_code1_mv = $&d_code1_mv"
echo "d_code15_mv = $&d_code15_mv"
echo "d_code16_mv = $&d_code16_mv"
echo "d_code31_mv = $&d_code31_mv"
let ddq = v(opq) - v(onq)
meas tran aq find ddq at=240n
meas tran bq find ddq at=449n
let d_code15tm_mv = (bq - aq)*1000
echo "d_code15tm_mv = $&d_code15tm_mv"
let w0_mv = d_code1_mv - d_code0_mv
echo "w0_mv = $&w0_mv"
let w1_mv = d_code2_mv - d_code0_mv
echo "w1_mv = $&w1_mv"
let w2_mv = d_code4_mv - d_code0_mv
echo "w2_mv = $&w2_mv"
let w3_mv = d_code8_mv - d_code0_mv
echo "w3_mv = $&w3_mv"
let w4_mv = d_code16_mv - d_code0_mv
echo "w4_mv = $&w4_mv"
let step_mv = (w0_mv + w1_mv/2 + w2_mv/4 + w3_mv/8 + w4_mv/16)/5
let range_mv = d_code31_mv - d_code0_mv
let dnl_mid_lsb = (d_code16_mv - d_code15_mv)/step_mv - 1
let inl_w4_lsb = w4_mv/step_mv - 16
echo "step_mv = $&step_mv"
echo "range_mv = $&range_mv"
echo "dnl_mid_lsb = $&dnl_mid_lsb"
echo "inl_w4_lsb = $&inl_w4_lsb"
* the test mode's shift at code 15 in mean steps: -0.25 meant (the held output a quarter step low)
let shift_tm_lsb = (d_code15tm_mv - d_code15_mv)/step_mv
echo "shift_tm_lsb = $&shift_tm_lsb"
.endc
.end
