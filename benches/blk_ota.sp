* blk_ota: the integrator (etv_ota with etv_cf) alone: DC gain, GBW, current, common mode, settling; biased as in the
* channel: IBO, VBC and VOCM from an etv_bias, REP from an etv_rect at rest
.include ../cells/etv_bias.spice
.include ../cells/etv_rect.spice
.include ../cells/etv_ota.spice
.include ../cells/etv_cf.spice

* rise: the summing nodes' common mode above REP at the end of a frame of six 400 mV gates, the channel's highest
* level (0.098 to 0.101 V over tt, ss_cold and ff_hot on the channel; as the stability bench): the .ac figures are taken
* there; the transient starts from the reset at REP
.param rise = 0.102
.param vstep = 0.3
.param vset = 0
.param tp = 285.714n
.csparam vddc = {vdd}

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vss vss 0 0

* the channel's bias: one etv_bias; IBO through an ammeter into the OTA, VBC and VOCM to the CMFB, IBR to the
* rectifier, IBB into an nfet diode as the buffer's; VTL/VTH loaded as in blk_rect
xbias vdd vss ibr ibo ibb vocm vbc vtl vth etv_bias
vmibo ibo iboa 0
xdb ibb ibb vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cvtl vtl vss 0.35p
cvth vth vss 0.35p
cw_vocm vocm vss 10f
cw_vbc vbc vss 10f
* REP from the rectifier at rest: inputs at the transducer's common mode through its 5 kOhm a side, TM low through a
* kit buffer; RECT is loaded as by its gate switch and left open
vcmi cmi 0 0.9
rsp cmi inp 5k
rsn cmi inn 5k
vtmi tmi 0 0
xbtm tmi 0 0 vdd vdd tm sky130_fd_sc_hd__buf_2
xrect inp inn tm rrect rep ibr vdd vss etv_rect
crrect rrect vss 30f
cw_rep rep vss 15f
* the gate input: RECT - REP = vstep, a bench level above the rectifier's REP (the step that the gate integrates)
brect rect 0 v = v(rep) + {vstep}

* digital inputs through kit buffers. vrsto: a DC offset, 0 in the transient; the .ac sets it so
* that RST = 0 at its operating point.
vrsts rsts rsto pulse({vdd} 0 200n 0.1n 0.1n 10u 20u)
vrsto rsto 0 0
xbr rsts vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
* PH1 high at the start, then non-overlapping 3.5 MHz with 10 ns gaps
vph1s ph1s 0 pulse({vdd} 0 {tp/2 - 10n} 0.1n 0.1n {tp/2 + 10n - 0.2n} {tp})
xb1 ph1s vss vss vdd vdd ph1 sky130_fd_sc_hd__buf_2
vph2s ph2s 0 pulse(0 {vdd} {tp/2} 0.1n 0.1n {tp/2 - 10n - 0.2n} {tp})
xb2 ph2s vss vss vdd vdd ph2 sky130_fd_sc_hd__buf_2
* SGN: 0 (background) until 250 ns, then 1 (echo); GATE 300 to 371.4 ns
vsgns sgns 0 pulse(0 {vdd} 250n 0.1n 0.1n 10u 20u)
xbs sgns vss vss vdd vdd sgn sky130_fd_sc_hd__buf_2
xbsb sgns vss vss vdd vdd sgnb sky130_fd_sc_hd__inv_2
vgts gts 0 pulse(0 {vdd} 300n 0.1n 0.1n 71.3n 20u)
xbg gts vss vss vdd vdd gate sky130_fd_sc_hd__buf_2

* the device under test
xota sump sumn oap oan sgn rst ph1 ph2 vocm vbc iboa vdda vss etv_ota
* 0 V probes between the OTA's outputs and its feedback and load (Tian's injection for the GBW)
vpp outp oap dc 0 ac 0
vpn outn oan dc 0 ac 0 180
ipp 0 outp dc 0 ac 0
ipn 0 outn dc 0 ac 0 180
xcf sump sumn outp outn rep rst vdd vss etv_cf
* loads: the buffer's gates (0.1 pF a side) and the trim arrays' capacitance on the summing nodes
cldp outp 0 100f
cldn outn 0 100f
ctrp sump 0 340f
ctrn sumn 0 340f

* input path, stand-ins for etv_gate: gate switches, Ra = Rb = 21 kOhm res_high_po from REP-level sources,
* commutator nfets (SGN = 1: Ra to SUMP)
xga rect gate ga vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgb rep gate gb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xra ga ra vss sky130_fd_pr__res_high_po w=1 l=64
xrb gb rb vss sky130_fd_pr__res_high_po w=1 l=64
xk1 ra sgn sump vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk2 rb sgn sumn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk3 ra sgnb sumn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk4 rb sgnb sump vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* operating point: 1 GOhm resistors from bench sources give the summing nodes REP + rise (.ac only; the transient opens
* them) and the CMFB node (the SC CMFB's settled relation VCTL - VBC = OUTcm - VOCM, which the circuit has no DC path
* to reach; 1 nS, under 1/150 of the refresh caps' 0.18 uS, passes a few pA in the transient) their operating point
bfp fbp 0 v = v(rep) + {rise} + 0.5 * ({vset} - v(oap) + v(oan))
bfn fbn 0 v = v(rep) + {rise} - 0.5 * ({vset} - v(oap) + v(oan))
rfp fbp sump 1e9
rfn fbn sumn 1e9
bct fct 0 v = v(vbc) + 0.5 * (v(oap) + v(oan)) - v(vocm)
rct fct xota.vctl 1e9
* AC stimulus for the open-loop gain: a differential current into the summing nodes (0 in the transient)
iap 0 sump dc 0 ac 0
ian 0 sumn dc 0 ac 0 180

.control
save outp outn oap oan sump sumn vocm rep i(vdda) i(vpp) i(vpn) i(vmibo)
* ---- .ac: DC gain at the output extremes (VOCM +/- 0.25 V a side); GBW = unity of T/beta in hold
* (printed: a_db, gbw_mhz)
alterparam vset = 0.5
reset
alter vrsto dc = -$&vddc
alter @iap[acmag] = 0.5u
alter @ian[acmag] = 0.5u
op
let vd = v(oap) - v(oan)
let vc = (v(oap) + v(oan)) / 2 - v(vocm)
echo "ac_out_diff = $&vd"
echo "ac_out_cm_err = $&vc"
let vsum = v(sump)
echo "ac_sum = $&vsum"
let rep_v = v(rep)
echo "rep_v = $&rep_v"
let ibo_ua = i(vmibo) * 1e6
echo "ibo_ua = $&ibo_ua"
ac lin 1 10 10
let a1 = db((v(oap) - v(oan)) / (v(sump) - v(sumn)))
set ahi = "$&a1"
alterparam vset = -0.5
reset
alter vrsto dc = -$&vddc
alter @iap[acmag] = 0.5u
alter @ian[acmag] = 0.5u
ac lin 1 10 10
let a_lo = db((v(oap) - v(oan)) / (v(sump) - v(sumn)))
let a_db = $ahi
if a_lo < a_db
  let a_db = a_lo
end
echo "a_hi_db = $ahi"
echo "a_lo_db = $&a_lo"
echo "a_db = $&a_db"
alterparam vset = 0
reset
alter vrsto dc = -$&vddc
alter @vpp[acmag] = 0.5
alter @vpn[acmag] = 0.5
ac dec 40 1e3 1e10
let tv = -(v(oap) - v(oan)) / (v(outp) - v(outn))
let beta = (v(sump) - v(sumn)) / (v(outp) - v(outn))
set pv = $curplot
alter @vpp[acmag] = 0
alter @vpn[acmag] = 0
alter @ipp[acmag] = 0.5
alter @ipn[acmag] = 0.5
ac dec 40 1e3 1e10
let tv = {$pv}.tv
let beta = {$pv}.beta
let ir = i(vpp) - i(vpn)
let ti = ir / (1 - ir)
let tt = (tv * ti - 1) / (tv + ti + 2)
let adb = db(tt / beta)
meas ac gbw_hz when adb = 0 fall = 1
let gbw = gbw_hz / 1e6
echo "gbw_mhz = $&gbw"

* ---- transient: reset, a 71.4 ns gate with RECT - REP = vstep, hold. Printed: the output 50 and 100 ns after the
* gate closes against its settled value (settle50_mv, settle100_mv), the current and the output common mode in hold
alterparam vset = 0
reset
alter rfp = 1e15
alter rfn = 1e15
tran 0.1n 1.3u
let vdf = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2 - v(vocm)
meas tran v_rst find vdf at = 199n
meas tran v50 find vdf at = 421.4n
meas tran v100 find vdf at = 471.4n
meas tran vfin avg vdf from = 1.0u to = 1.2857u
meas tran i_ota avg i(vdda) from = 1.0u to = 1.2857u
meas tran cm_err avg vcm from = 1.0u to = 1.2857u
meas tran ripple pp vdf from = 1.0u to = 1.2857u
meas tran v_end find vdf at = 1.2857u
meas tran sum_cm find sump at = 1.2u
let out_mv = vfin * 1000
let e50 = abs(v50 - vfin) * 1000
let e100 = abs(v100 - vfin) * 1000
let iua = -i_ota * 1e6
let cme = cm_err * 1000
let rpl = ripple * 1000
let rstmv = v_rst * 1000
let drift = (v_end - v100) * 1e6 / 0.8143
echo "out_rst_mv = $&rstmv"
echo "out_mv = $&out_mv"
echo "settle50_mv = $&e50"
echo "settle100_mv = $&e100"
echo "ripple_mv = $&rpl"
echo "hold_drift_uv_per_us = $&drift"
echo "cm_err_mv = $&cme"
echo "i_ota_ua = $&iua"
.endc
.end
