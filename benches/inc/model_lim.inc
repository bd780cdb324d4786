* The model bench's block runs, part 3: the OTA's output limits, the CMFB's share of the common-mode error a refresh,
* and the comparator's common-mode window, whose figures set the real-number model's VOL, VOH, KCMFB, VCMLO and VCMHI.
* benches/model.py includes this after the corner's header and netlist and drives its analyses. RST is low from a kit
* buffer; PH1/PH2 come through kit buffers with 100 ps edges.
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* ---- L: the integrator with its own bias (etv_bias, etv_ota with etv_cf), the trim arrays' and gate block's 0.34 pF
* on each summing node (as blk_ota), the buffer into 2 pF a side on its outputs; SGN high, RST low (hold), REP at vrep
* (the rectifier's rest level, which model.py measures first and sets)
xbl vdd 0 ibrl ibol ibbl vocml vbcl vtll vthl etv_bias
xdrl ibrl ibrl 0 0 sky130_fd_pr__nfet_01v8 w=6.54 l=1 ad=1.9 as=1.9 pd=13.66 ps=13.66
cvtll vtll 0 0.35p
cvthl vthl 0 0.35p
xbrl lo 0 0 vdd vdd rstl sky130_fd_sc_hd__buf_2
vrepl repl 0 {vrep}
* the CMFB's clocks: PH1 high and PH2 low until 340 ns, then non-overlapping at 3.5 MHz with 10 ns gaps; VOCM reaches
* the OTA through a bench step of +20 mV at 300 ns, so that each PH2 refresh after it removes its share of the
* common-mode error (model.py reads it before the first refresh at 350 ns and before the second and the third)
vph1s ph1s 0 pulse({vdd} 0 340n 0.1n 0.1n 152.86n 285.71n)
xbph1 ph1s 0 0 vdd vdd ph1l sky130_fd_sc_hd__buf_2
vph2s ph2s 0 pulse(0 {vdd} 350n 0.1n 0.1n 132.86n 285.71n)
xbph2 ph2s 0 0 vdd vdd ph2l sky130_fd_sc_hd__buf_2
vcmst vocmx vocml pwl(0 0 300n 0 300.1n 0.02)
xol sumpl sumnl outpl outnl hi rstl ph1l ph2l vocmx vbcl ibol vdd 0 etv_ota
xcl sumpl sumnl outpl outnl repl rstl vdd 0 etv_cf
csl sumpl 0 0.34p
csnl sumnl 0 0.34p
xbul outpl outnl vopl vonl ibbl vdd 0 etv_buf
clpl vopl 0 2p
clnl vonl 0 2p
* operating point: 1 GOhm from bench sources give the summing nodes and the CMFB's control node their settled state
* (as in benches/inc/frame.inc and blk_ota); 4 ms with Cf, nothing within the run. vsat (0 but in model.py's DC sweep)
* drives the outputs apart through that DC loop to their limits (VOH, VOL)
vsat sat 0 0
bfpl fbpl 0 v = v(repl) - 0.5*(v(outpl) - v(outnl)) + v(sat)
bfnl fbnl 0 v = v(repl) + 0.5*(v(outpl) - v(outnl)) - v(sat)
rfpl fbpl sumpl 1e9
rfnl fbnl sumnl 1e9
bctl fctl 0 v = v(vbcl) + 0.5*(v(outpl) + v(outnl)) - v(vocml)
rctl fctl xol.vctl 1e9

* ---- W: the comparator's common-mode window: eleven copies of etv_cmp at input common modes 0.2 to 1.2 V, each fed
* through 1 kOhm with 2 pF (the buffer's output and the column bus) with +0.5 mV and then -0.5 mV; CMPCLK through a
* kit buffer rises at 200 ns (sets the latch from power-up), 400 ns (+0.5 mV) and 650 ns (-0.5 mV), 40 ns high each.
* model.py reads each copy's CMPOUT at 600 ns and 850 ns: a copy whose two decisions are right lies in the window
.subckt mcmp CK OUT VDD VLO CM=0.6
bp sp 0 v = {CM} + 0.00025 - 0.0005*u(time - 500n)
bn sn 0 v = {CM} - 0.00025 + 0.0005*u(time - 500n)
rp sp ip 1k
rn sn in 1k
cp ip 0 2p
cn in 0 2p
x ip in VLO CK OUT VDD 0 etv_cmp
.ends mcmp
vckw ckws 0 pwl(0 0 200n 0 200.1n {vdd} 240n {vdd} 240.1n 0 400n 0 400.1n {vdd} 440n {vdd} 440.1n 0
+ 650n 0 650.1n {vdd} 690n {vdd} 690.1n 0)
xbckw ckws 0 0 vdd vdd ckw sky130_fd_sc_hd__buf_2
xw0 ckw cw0 vdd lo mcmp CM=0.2
xw1 ckw cw1 vdd lo mcmp CM=0.3
xw2 ckw cw2 vdd lo mcmp CM=0.4
xw3 ckw cw3 vdd lo mcmp CM=0.5
xw4 ckw cw4 vdd lo mcmp CM=0.6
xw5 ckw cw5 vdd lo mcmp CM=0.7
xw6 ckw cw6 vdd lo mcmp CM=0.8
xw7 ckw cw7 vdd lo mcmp CM=0.9
xw8 ckw cw8 vdd lo mcmp CM=1.0
xw9 ckw cw9 vdd lo mcmp CM=1.1
xw10 ckw cw10 vdd lo mcmp CM=1.2
