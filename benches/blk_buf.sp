* blk_buf: etv_buf alone: output levels, gain, settling into 2 pF, current
.include ../cells/etv_bias.spice
.include ../cells/etv_buf.spice
.include ../cells/etv_cmp.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
* IBB and VOCM from the channel's own reference on its own supply (IBB, half a bias line, runs from about 4.8 uA at
* ss_cold to 6.6 uA at ff_hot, not an ideal 5.5 uA); IBR and IBO end in nfet diodes as in their blocks
xbias vddb 0 ibr ibo ibb vocm vbc vtl vth etv_bias
xdr ibr ibr 0 0 sky130_fd_pr__nfet_01v8 w=6.54 l=1 ad=1.9 as=1.9 pd=13.66 ps=13.66
xdo ibo ibo 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cvtl vtl 0 0.35p
cvth vth 0 0.35p
* the OTA's output common mode is VOCM: a bench copy of the reference's VOCM, so that the inputs' currents do not
* load it
evocm vocmx 0 vocm 0 1

* inputs at VOCM +/- 0.25 V through 500 Ohm (the OTA's output). 0..200 ns: OUTP high, OUTN low; 200 ns: the inputs
* swap (1 ns ramps); 600 ns: OUTP +10 mV and OUTN -10 mV (100 ps ramps), the small-signal settling of a rising and a
* falling output
vinp inp vocmx pwl(0 0.25 200n 0.25 201n -0.25 600n -0.25 600.1n -0.24)
vinn inn vocmx pwl(0 -0.25 200n -0.25 201n 0.25 600n 0.25 600.1n 0.24)
rsp inp outp 500
rsn inn outn 500

xb outp outn vop von ibb vdd 0 etv_buf
* 2 pF per output: column bus and ADC sample capacitor
clp vop 0 2p
cln von 0 2p
* the comparator's input load, idle (CMPCLK low)
vsw swap 0 0
vck ck 0 0
xc vop von swap ck cmpout vdd 0 etv_cmp

.save v(vop) v(von) v(outp) v(outn) i(vdd)

.control
tran 50p 900n
meas tran vop_hi find v(vop) at=195n
meas tran von_lo find v(von) at=195n
meas tran vop_lo find v(vop) at=595n
meas tran von_hi find v(von) at=595n
meas tran outp_hi find v(outp) at=195n
meas tran outp_lo find v(outp) at=595n
let gain_ls = (vop_hi - vop_lo)/(outp_hi - outp_lo)
let vdiff_out = vop_hi - von_lo
echo "vop_hi = $&vop_hi"
echo "vop_lo = $&vop_lo"
echo "von_hi = $&von_hi"
echo "von_lo = $&von_lo"
echo "gain_ls = $&gain_ls"
echo "vdiff_out = $&vdiff_out"
* small-signal: rising VOP, falling VON after 600 ns
meas tran vop_end find v(vop) at=895n
meas tran von_end find v(von) at=895n
let gain_ss_p = (vop_end - vop_lo)/0.01
let gain_ss_n = (von_hi - von_end)/0.01
echo "gain_ss_p = $&gain_ss_p"
echo "gain_ss_n = $&gain_ss_n"
let t63p = vop_lo + 0.632*(vop_end - vop_lo)
let t63n = von_hi + 0.632*(von_end - von_hi)
meas tran trp when v(vop)=$&t63p rise=1 from=600n
meas tran trn when v(von)=$&t63n fall=1 from=600n
let tau_rise_ns = (trp - 600.05e-9)*1e9
let tau_fall_ns = (trn - 600.05e-9)*1e9
echo "tau_rise_ns = $&tau_rise_ns"
echo "tau_fall_ns = $&tau_fall_ns"
* large step (0.5 V each way, swap at 200 ns): time to come within 0.5 mV of the final value
let lr = von_hi - 0.5e-3
let lf = vop_lo + 0.5e-3
meas tran tsr when v(von)=$&lr rise=1 from=200n
meas tran tsf when v(vop)=$&lf fall=1 from=200n
let t_settle_rise_ns = (tsr - 200.5e-9)*1e9
let t_settle_fall_ns = (tsf - 200.5e-9)*1e9
echo "t_settle_rise_ns = $&t_settle_rise_ns"
echo "t_settle_fall_ns = $&t_settle_fall_ns"
meas tran ivdd avg i(vdd) from=500n to=595n
let i_per_side_ua = -ivdd/2*1e6
echo "i_per_side_ua = $&i_per_side_ua"
.endc
.end
