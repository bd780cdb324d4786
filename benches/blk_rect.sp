* blk_rect: etv_rect alone: rest levels, gain, bandwidth, output impedance, linearity at 14 MHz, noise
.include ../cells/etv_bias.spice
.include ../cells/etv_rect.spice
vdd vdd 0 {vdd}
* current into the block's VDD pin
vmeas vdd vddb 0
* IBR from the channel's own reference, as in the channel: its lines, flat over temperature, run from 9.5 uA
* (ss_cold) to 13.1 uA (ff_hot), and the rectifier's rest levels and headroom follow them (an ideal 10 uA read the
* input pair's headroom at ff_hot as 0.255 V where the channel had about 0.05 V); IBO and IBB end in nfet diodes as
* in their blocks
xbias vdd 0 ibr ibo ibb vocm vbc vtl vth etv_bias
xdo ibo ibo 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdb ibb ibb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cvtl vtl 0 0.35p
cvth vth 0 0.35p
cvocm vocm 0 0.2p
cvbc vbc 0 0.2p
* input: common mode 0.9 V, differential v(sig) + v(amp).sin(2.pi.14MHz.t), 5 kOhm per side (the transducer's
* source impedance)
vcm cm 0 0.9
vsig sig 0 dc 0 ac 1
vamp amp 0 0.04
bsin tsig 0 v = v(amp)*sin(2*3.14159265358979*14e6*time)
bsp sp 0 v = v(cm) + 0.5*(v(sig) + v(tsig))
bsn sn 0 v = v(cm) - 0.5*(v(sig) + v(tsig))
rsp sp inp 5k noisy=0
rsn sn inn 5k noisy=0
* TM from a kit buffer (static in these runs)
vtmin tmin 0 0
xbtm tmin 0 0 vdd vdd tm sky130_fd_sc_hd__buf_2
xdut inp inn tm rect rep ibr vddb 0 etv_rect
* loads: RECT through 21 kOhm res_high_po (Ra) into a copy of V(REP) (the OTA's virtual ground), REP through the
* same resistor (Rb, no current); 30 fF on each for the gate switch
erep vg 0 rep 0 1
xra rect vg 0 sky130_fd_pr__res_high_po w=1 l=64.9
xrb rep vg 0 sky130_fd_pr__res_high_po w=1 l=64.9
cga rect 0 30f
cgb rep 0 30f
* output-impedance probe (0 except in the dc sweeps)
iload rect 0 dc 0
* DC steering of the gain stage for the output impedance over the swing: a noiseless current taken from one gate and
* given to the other (each gate's 200 kOhm bias resistor to VGCM turns it into a differential gate voltage); 0 except
* in those sweeps
ist xdut.gb xdut.ga dc 0
.control
set noaskquit
* ---- rest ----
op
let ivdd_ua = i(vmeas)*1e6
let rect_rest = v(rect)
let rep_rest = v(rep)
let ocm_rest = v(xdut.m)
let vx_rest = v(xdut.x)
let vs_rest = v(xdut.sa)
let vg_rest = v(xdut.ga)
let offs_mv = (v(rect)-v(rep))*1e3
echo "ivdd_ua = $&ivdd_ua"
echo "rect_rest = $&rect_rest"
echo "rep_rest = $&rep_rest"
echo "offset_rest_mv = $&offs_mv"
echo "out_cm = $&ocm_rest"
echo "node_x = $&vx_rest"
echo "pair_src = $&vs_rest"
echo "pair_gate = $&vg_rest"
* ---- output impedance of RECT at rest against load current 0..20 uA ----
dc iload 0 20u 1u
let zo = -deriv(v(rect))
meas dc zo0 find zo at=1u
meas dc zo10 find zo at=10u
meas dc zo19 find zo at=19u
let zo_var = vecmax(zo[1,19]) - vecmin(zo[1,19])
echo "zout_var_ohm = $&zo_var"
destroy all
* ---- RECT's output impedance over its swing [L5]: the gain stage steered by IST so that RECT moves from REP to
* REP + 0.45 V while sourcing the current that Ra draws; at each step the impedance is the drop of V(RECT) for 1 uA
* more load (RECT || Ra: Ra's 21 kOhm in parallel reads about 0.5 % low at 100 Ohm). rect_rout_swing_ohm is the
* largest less the smallest over that range. Where the steered gain stage tops out below REP + 0.45 V (ss_cold:
* about 0.42 V, all the tail current on one side), the range ends there, which is the whole swing RECT can have; it
* is printed only when the sweep reaches 0.40 V, so a stage that cannot swing fails the row
dc ist 0 3u 0.02u
let vsw = v(rect) - v(rep)
let vr1 = v(rect)
alter iload dc = 1u
dc ist 0 3u 0.02u
let zsw = (dc1.vr1 - v(rect))/1u
alter iload dc = 0
let nsw = length(zsw)
let zmx = 0
let zmn = 1e9
let swmax = 0
let ksw = 0
while ksw < nsw
  if dc1.vsw[ksw] > swmax
    let swmax = dc1.vsw[ksw]
  end
  if dc1.vsw[ksw] <= 0.45
    if zsw[ksw] > zmx
      let zmx = zsw[ksw]
    end
    if zsw[ksw] < zmn
      let zmn = zsw[ksw]
    end
  end
  let ksw = ksw + 1
end
let zsw_var = zmx - zmn
echo "rect_swing_max_v = $&swmax"
echo "rout_swing_min_ohm = $&zmn"
echo "rout_swing_max_ohm = $&zmx"
if swmax >= 0.40
  echo "rect_rout_swing_ohm = $&zsw_var"
end
destroy all
* ---- small-signal gain and bandwidth of the gain stage (inputs are AC-coupled: no DC gain) ----
ac lin 1 14meg 14meg
let g14 = mag(v(xdut.oa)-v(xdut.ob))/mag(v(inp)-v(inn))
echo "g_14mhz = $&g14"
destroy all
ac dec 20 10k 3g
let gdb = db((v(xdut.oa)-v(xdut.ob))/(v(inp)-v(inn)))
meas ac gmax max gdb
let g3 = gmax - 3
meas ac f3db_hi when gdb=g3 fall=last
meas ac f3db_lo when gdb=g3 rise=1
destroy all
* RECT output impedance against frequency (ac current into RECT, input at rest)
alter vsig ac = 0
alter iload ac = 1
ac dec 20 1meg 1g
let zm = mag(v(rect))
meas ac zo_1meg find zm at=1e6
meas ac zo_28meg find zm at=28e6
meas ac zo_100meg find zm at=100e6
destroy all
alter iload ac = 0
alter vsig ac = 1
* ---- linearity: 8 amplitudes 40..400 mV, mean of RECT - REP over 7 whole periods ----
save v(rect) v(rep) v(xdut.oa) v(xdut.ob) v(xdut.sa) v(xdut.sb) v(xdut.t) v(xdut.x) v(xdut.m) @m.xdut.xm1a.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm1b.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmta.msky130_fd_pr__nfet_01v8[vdsat]
let amps = vector(8)
let means = vector(8)
let k = 0
while k < 8
  setplot const
  let a = 0.04 + k*0.36/7
  let amps[k] = a
  alter vamp dc = a
  tran 0.1n 1u 0 0.1n
  let dd = v(rect) - v(rep)
  meas tran mr avg dd from=0.5u to=1u
  let means[k] = mr
  if k = 7
    let hd1 = v(xdut.oa) - v(xdut.sa) - @m.xdut.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
    let hd2 = v(xdut.ob) - v(xdut.sb) - @m.xdut.xm1b.msky130_fd_pr__nfet_01v8[vdsat]
    meas tran h1 min hd1 from=0.5u to=1u
    meas tran h2 min hd2 from=0.5u to=1u
    let hx = v(xdut.x) - v(rect)
    meas tran hxm min hx from=0.5u to=1u
    meas tran rect_pk max v(rect) from=0.5u to=1u
    meas tran oa_min min v(xdut.oa) from=0.5u to=1u
    meas tran oa_max max v(xdut.oa) from=0.5u to=1u
    meas tran sa_min min v(xdut.sa) from=0.5u to=1u
    let pair_vds_vdsat_min = h1
    if h2 < h1
      let pair_vds_vdsat_min = h2
    end
    echo "pair_vds_minus_vdsat_400mv = $&pair_vds_vdsat_min"
* the tail's room: its VDS (node T, between the two halves of RS) less its VDSAT, lowest over the burst (T dips on
* the falling side's excursion)
    let td1 = v(xdut.t) - @m.xdut.xmta.msky130_fd_pr__nfet_01v8[vdsat]
    meas tran t1 min td1 from=0.5u to=1u
    let tail_vds_vdsat_min = t1
    echo "tail_vds_minus_vdsat_400mv = $&tail_vds_vdsat_min"
    echo "x_minus_rect_min_400mv = $&hxm"
  end
  let k = k + 1
end
let mx = mean(amps)
let my = mean(means)
let slope = (mean(amps*means) - mx*my)/(mean(amps*amps) - mx*mx)
let icpt = my - slope*mx
let err = means - (slope*amps + icpt)
let nl_pct = 100*vecmax(abs(err))/means[7]
let g_lin = 2*slope/0.8
let m0 = means[0]*1e3
let m7 = means[7]*1e3
let icpt_mv = icpt*1e3
echo "mean_40mv_mv = $&m0"
echo "mean_400mv_mv = $&m7"
echo "fit_slope = $&slope"
echo "fit_intercept_mv = $&icpt_mv"
echo "nl_pct = $&nl_pct"
print amps means err
* ---- noise of RECT - REP at rest (default solver) ----
save onoise_spectrum
noise v(rect,rep) vsig lin 30 1meg 30meg
setplot previous
echo "plot $curplot"
let on = onoise_spectrum
let n14 = on[13]*1e9
let nmax = vecmax(on)*1e9
echo "noise_14mhz_nv = $&n14"
echo "noise_max_1_30mhz_nv = $&nmax"
* ---- test mode: TM high shorts the inputs; 400 mV applied, RECT - REP should stay at its rest value ----
save v(vdd) v(rect) v(rep) v(inp) v(inn)
op
let vddv = v(vdd)
alter vamp dc = 0.4
alter vtmin dc = $&vddv
tran 0.1n 0.5u 0 0.1n
let dd = v(rect) - v(rep)
let di = v(inp) - v(inn)
meas tran tm_mean avg dd from=0.3u to=0.5u
meas tran tm_inpk max di from=0.3u to=0.5u
let tm_mean_mv = tm_mean*1e3
let tm_in_mv = tm_inpk*1e3
echo "tm_rect_minus_rep_mv = $&tm_mean_mv"
echo "tm_input_peak_mv = $&tm_in_mv"
.endc
.end
