* stability: loop gain of the integrator (etv_ota with etv_cf) by Tian's injection at the operating point, biased as in
* the channel: IBO, VBC and VOCM from an etv_bias, REP (and RECT, the far end of Ra) from an etv_rect at rest
.include ../cells/etv_bias.spice
.include ../cells/etv_rect.spice
.include ../cells/etv_ota.spice
.include ../cells/etv_cf.spice

* rise: the summing nodes' common mode above REP's rest level at the end of a frame of six 400 mV gates (echo and
* background alike), the channel's highest level, where the input pair's tail has least room (design notes, items 9
* and 46). Read on the channel (frame.inc with ae1 = ab1 = 0.4 V, gate at 750 ns, extracted core, no mismatch): the
* largest (V(SUMP) + V(SUMN))/2 over the frame less REP at rest is 0.101 V at tt, 0.098 V at ss_cold and 0.101 V at
* ff_hot; every run takes 0.102 V, the largest rounded up (--at rise=... sets another level)
.param rise = 0.102
* repdc: REP's rest level, read from the rectifier at the first operating point (the .control's first lines), so that
* the bench sources below hold the summing nodes at a constant: sources that followed v(rep) itself closed a loop
* through Cf's reset switches (REP to SUMP) and gave a false operating point at ff_hot (REP at -0.56 V)
.param repdc = 0.4
.param vset = 0
* a first guess for the operating point (REP and the outputs' common mode near their levels over the corners), without
* which the self-biased reference, the rectifier and the forced loops below found no operating point at tt
.nodeset v(rep)={0.27 + 0.6 * (vdd - 1.62)} v(rect)={0.27 + 0.6 * (vdd - 1.62)}
+ v(sump)={repdc + rise} v(sumn)={repdc + rise} v(oap)={vdd - 0.5} v(oan)={vdd - 0.5} v(olp)={vdd - 0.5}
+ v(oln)={vdd - 0.5}

vdd vdd 0 {vdd}
vss vss 0 0
vrst rst 0 0
vsgn sgn 0 {vdd}
vph1 ph1 0 {vdd}
vph2 ph2 0 0
vgt gt 0 0

* the channel's bias: one etv_bias; IBO into the OTA's diode, VBC and VOCM to the CMFB, IBR to the rectifier, IBB
* into an nfet diode as the buffer's; VTL/VTH loaded by the trim switches' wiring (as blk_rect)
xbias vdd vss ibr ibo ibb vocm vbc vtl vth etv_bias
* IBO through an ammeter into the OTA (printed: the line's current at the corner)
vmibo ibo iboa 0
xdb ibb ibb vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cvtl vtl vss 0.35p
cvth vth vss 0.35p
cw_vocm vocm vss 10f
cw_vbc vbc vss 10f
* the rectifier at rest: inputs at the transducer's common mode through its 5 kOhm a side, TM low through a kit buffer
vcmi cmi 0 0.9
rsp cmi inp 5k
rsn cmi inn 5k
vtmi tmi 0 0
xbtm tmi 0 0 vdd vdd tm sky130_fd_sc_hd__buf_2
xrect inp inn tm rect rep ibr vdd vss etv_rect
cw_rect rect vss 15f
cw_rep rep vss 15f

* the OTA as its two halves, joined through the common-mode probe at VCTL: the common-mode loop is broken between the
* sense caps and the second stage's pfet loads
xcore sump sumn oap oan sgn rst vctl iboa vdd vss etv_ota_core
xcmfb oap oan vctlr ph1 ph2 vocm vbc vdd vss etv_ota_cmfb
vpc vctl vctlr dc 0 ac 0
ipc 0 vctl dc 0 ac 0

* differential loop, broken at the OTA's outputs between etv_ota and its feedback and load (Cf, the buffer's gates):
* oa = OTA side, ol = feedback and load side
vpp olp oap dc 0 ac 0
vpn oln oan dc 0 ac 0 180
ipp 0 olp dc 0 ac 0
ipn 0 oln dc 0 ac 0 180

xcf sump sumn olp oln rep rst vdd vss etv_cf
* the buffer's follower gates, about 0.1 pF a side
cldp olp 0 100f
cldn oln 0 100f
* the trim arrays (31 units of 10 fF, bottom plates held) and the gate block's commutator junctions
ctrp sump 0 340f
ctrn sumn 0 340f

* integrate: Ra, Rb from the rectifier's RECT and REP (at rest) through commutator nfets (W = 4 um, L = 0.15 um)
xra rsp rect vss sky130_fd_pr__res_high_po w=1 l=64
xrb rsn rep vss sky130_fd_pr__res_high_po w=1 l=64
xgp rsp gt sump vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgn rsn gt sumn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DC-only operating point: large inductors give the summing nodes (REP + rise, unity differential feedback) and VCTL
* (the SC CMFB's settled relation VCTL - VBC = OUTcm - VOCM) their operating point; open above a few Hz, so the loop
* measured from 1 kHz up is the circuit's own
bfp fbp 0 v = {repdc + rise} + 0.5 * ({vset} - v(oap) + v(oan))
bfn fbn 0 v = {repdc + rise} - 0.5 * ({vset} - v(oap) + v(oan))
lfp fbp sump 1e9
lfn fbn sumn 1e9
bct fct 0 v = v(vbc) + 0.5 * (v(oap) + v(oan)) - v(vocm)
lct fct vctl 1e9

.csparam vddc = {vdd}

.control
save oap oan olp oln vctl vctlr sump sumn vocm vbc rep vdd xcore.tail i(vpp) i(vpn) i(vpc) i(vmibo)
* REP's rest level from the rectifier (the summing nodes at a bench level meanwhile), then the circuit again with the
* summing nodes at REP + rise
op
let rep0 = v(rep)
alterparam repdc = $&rep0
reset
setplot const

* ---- differential loop: hold (gt = 0, no input resistors) and integrate (gt = vdd, Ra = Rb = 21 kOhm from REP)
let k = 0
while k < 2
  if k = 0
    alter vgt dc = 0
  else
    alter vgt dc = $&vddc
  end
  alter @vpp[acmag] = 0.5
  alter @vpn[acmag] = 0.5
  alter @ipp[acmag] = 0
  alter @ipn[acmag] = 0
  ac dec 40 1e3 1e10
  let tv = -(v(oap) - v(oan)) / (v(olp) - v(oln))
  let beta = (v(sump) - v(sumn)) / (v(olp) - v(oln))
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
  let tre = real(tt)
  let tim = imag(tt)
  if k = 0
    wrdata loop_hold.txt tre tim
  else
    wrdata loop_integrate.txt tre tim
  end
  let tdb = db(tt)
  let tph = 180 / pi * cph(tt)
  let adb = db(tt / beta)
  let bdb = db(beta)
  meas ac fu when tdb = 0 fall = 1
  meas ac phu find tph at = $&fu
  meas ac gbw when adb = 0 fall = 1
  let pm = 180 + phu
  meas ac bfu find bdb at = $&fu
  let beta_fu = 10^(bfu / 20)
  let fu_mhz = fu / 1e6
  let gbw_mhz = gbw / 1e6
  if k = 0
    set pmh = "$&pm"
    echo "hold_fu_mhz = $&fu_mhz"
    echo "hold_pm_deg = $&pm"
    echo "hold_beta = $&beta_fu"
    echo "gbw_mhz = $&gbw_mhz"
  else
    set pmi = "$&pm"
    echo "int_fu_mhz = $&fu_mhz"
    echo "int_pm_deg = $&pm"
  end
  let k = k + 1
end
alter vgt dc = 0
alter @vpp[acmag] = 0
alter @vpn[acmag] = 0
alter @ipp[acmag] = 0
alter @ipn[acmag] = 0

* ---- common-mode loop, PH1 high and then PH2 high
let k = 0
while k < 2
  if k = 0
    alter vph1 dc = $&vddc
    alter vph2 dc = 0
  else
    alter vph1 dc = 0
    alter vph2 dc = $&vddc
  end
  alter @vpc[acmag] = 1
  alter @ipc[acmag] = 0
  ac dec 40 1e3 1e10
  let tvc = -v(vctlr) / v(vctl)
  set pv = $curplot
  alter @vpc[acmag] = 0
  alter @ipc[acmag] = 1
  ac dec 40 1e3 1e10
  let tvc = {$pv}.tvc
  let irc = i(vpc)
  let tic = irc / (1 - irc)
  let tc = (tvc * tic - 1) / (tvc + tic + 2)
  let tcre = real(tc)
  let tcim = imag(tc)
  if k = 0
    wrdata loop_cm_ph1.txt tcre tcim
  else
    wrdata loop_cm_ph2.txt tcre tcim
  end
  let tcdb = db(tc)
  let tcph = 180 / pi * cph(tc)
  meas ac fcu when tcdb = 0 fall = 1
  meas ac phcu find tcph at = $&fcu
  let cpm = 180 + phcu
  let fc_mhz = fcu / 1e6
  if k = 0
    set cm1 = "$&cpm"
    echo "cm_ph1_fu_mhz = $&fc_mhz"
    echo "cm_ph1_pm_deg = $&cpm"
  else
    set cm2 = "$&cpm"
    echo "cm_ph2_fu_mhz = $&fc_mhz"
    echo "cm_ph2_pm_deg = $&cpm"
  end
  let k = k + 1
end

* ---- DC gain at the output extremes, VOCM +/- 0.25 V a side (hold, PH1): a_db, the worse of the two (the plan asks
* 70 dB at ff_hot for the finite-gain term of the residual budget)
alterparam vset = 0.5
reset
alter @vpp[acmag] = 0.5
alter @vpn[acmag] = 0.5
op
let vdhi = v(oap) - v(oan)
let vchi = (v(oap) + v(oan)) / 2 - v(vocm)
echo "out_diff_hi = $&vdhi"
echo "out_cm_err_hi = $&vchi"
ac lin 1 10 10
let ahi = db((v(oap) - v(oan)) / (v(sump) - v(sumn)))
set ahi = "$&ahi"
alterparam vset = -0.5
reset
alter @vpp[acmag] = 0.5
alter @vpn[acmag] = 0.5
op
let vdlo = v(oap) - v(oan)
echo "out_diff_lo = $&vdlo"
ac lin 1 10 10
let alo = db((v(oap) - v(oan)) / (v(sump) - v(sumn)))
echo "a_hi_db = $ahi"
echo "a_lo_db = $&alo"
let a_db = $ahi
if alo < a_db
  let a_db = alo
end
let pm_deg = $pmh
if $pmi < pm_deg
  let pm_deg = $pmi
end
let cm_pm_deg = $cm1
if $cm2 < cm_pm_deg
  let cm_pm_deg = $cm2
end
echo "a_db = $&a_db"
echo "pm_deg_meas = $&pm_deg"
echo "cm_pm_deg_meas = $&cm_pm_deg"
* headroom of the input pair's tail at the summing nodes' level; the bias it ran at
op
let rep_v = v(rep)
let sum_v = (v(sump) + v(sumn)) / 2
let vocm_v = v(vocm)
let vbc_v = v(vbc)
let ibo_ua = i(vmibo) * 1e6
echo "rep_v = $&rep_v"
echo "sum_v = $&sum_v"
echo "vocm_v = $&vocm_v"
echo "vbc_v = $&vbc_v"
echo "ibo_ua = $&ibo_ua"
let vsd_tail = v(vdd) - v(xcore.tail)
let vgs_pair = v(xcore.tail) - v(sump)
echo "tail_vsd = $&vsd_tail"
echo "pair_vsg = $&vgs_pair"
.endc
.end
