* The model bench's block runs, part 2: Cf, the integrator with its bias and trim DAC, and the buffer, whose figures
* set the real-number model's Cf (with R: RCF), AOTA, FU, CSF, STEP, ABUF, VOB and VOCM. benches/model.py includes
* this after the corner's header and netlist and drives its analyses. Static pins sit on bench levels; RST, TRIMEN and
* the code pins come through kit buffers with 100 ps edges.
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* ---- C: Cf (drawn) by its AC currents at 1 MHz, reset off: OUTN driven, SUMP's source reads Cf (SUMP to OUTN);
* OUTP driven in the second copy, SUMN's source reads Cf (SUMN to OUTP) (as blk_cf); AC 0 until model.py sets it
vcsp1 csp1 0 0.4
vcsn1 csn1 0 0.4
vcop1 cop1 0 {vdd - 0.5}
vcon1 con1 0 dc {vdd - 0.5} ac 0
xc1 csp1 csn1 cop1 con1 csp1 lo vdd 0 etv_cf
vcsp2 csp2 0 0.4
vcsn2 csn2 0 0.4
vcop2 cop2 0 dc {vdd - 0.5} ac 0
vcon2 con2 0 {vdd - 0.5}
xc2 csp2 csn2 cop2 con2 csp2 lo vdd 0 etv_cf

* ---- O: the integrator with its bias, trim DAC and buffer: etv_bias, etv_ota with etv_cf (drawn), etv_trimsw with
* etv_trim (drawn), etv_gate (drawn, GATE low), etv_buf into 2 pF a side. RST high until 100 ns; TRIMEN rises at
* 150 ns at code 0 and every code pin rises at 300 ns (code 31): the trim step is the change of V(VOP) - V(VON) over
* 31. REP at vrep (the rectifier's rest level, which model.py measures first and sets). SGN high, PH1 high, PH2 low
* (no refresh in 0.5 us). vrsto: 0 in the transient; for the .ac model.py sets it to -VDD, so that RST is low at its
* operating point, and injects AC current into the summing nodes (iapo, iano) for the OTA's open-loop gain, its
* unity-gain frequency and the summing nodes' capacitance.
xbo vdd 0 ibro iboo ibbo vocmo vbco vtlo vtho etv_bias
xdro ibro ibro 0 0 sky130_fd_pr__nfet_01v8 w=6.54 l=1 ad=1.9 as=1.9 pd=13.66 ps=13.66
vrsts rsts rsto pwl(0 {vdd} 100n {vdd} 100.1n 0)
vrsto rsto 0 0
xbr rsts 0 0 vdd vdd rsto_b sky130_fd_sc_hd__buf_2
vtens tens 0 pwl(0 0 150n 0 150.1n {vdd})
xbt tens 0 0 vdd vdd treno sky130_fd_sc_hd__buf_2
vcods cods 0 pwl(0 0 300n 0 300.1n {vdd})
xbc cods 0 0 vdd vdd codo sky130_fd_sc_hd__buf_2
vrepo repo 0 {vrep}
xoo sumpo sumno outpo outno hi rsto_b hi lo vocmo vbco iboo vdd 0 etv_ota
xco sumpo sumno outpo outno repo rsto_b vdd 0 etv_cf
* TM low: normal mode, the half units at VTL
xso codo codo codo codo codo treno lo vtlo vtho bp4 bp3 bp2 bp1 bp0 bn4 bn3 bn2 bn1 bn0 bph bnh vdd 0 etv_trimsw
xto sumpo sumno bp4 bp3 bp2 bp1 bp0 bn4 bn3 bn2 bn1 bn0 bph bnh 0 etv_trim
xbuo outpo outno vopo vono ibbo vdd 0 etv_buf
clpo vopo 0 2p
clno vono 0 2p
* the gate block (drawn) on the summing nodes, GATE low, RECT and REP at REP's level
xgo repo repo lo hi sumpo sumno vdd 0 etv_gate
* operating point: 1 GOhm from bench sources give the summing nodes and the CMFB's control node their settled state
* (as in benches/inc/frame.inc and blk_ota); 4 ms with Cf, nothing within the run
bfpo fbpo 0 v = v(repo) - 0.5*(v(outpo) - v(outno))
bfno fbno 0 v = v(repo) + 0.5*(v(outpo) - v(outno))
rfpo fbpo sumpo 1e9
rfno fbno sumno 1e9
bcto fcto 0 v = v(vbco) + 0.5*(v(outpo) + v(outno)) - v(vocmo)
rcto fcto xoo.vctl 1e9
iapo 0 sumpo dc 0 ac 0
iano 0 sumno dc 0 ac 0 180

* ---- B: the buffer (schematic) from OUTP/OUTN = VOCM +/- vbd/2 (VOCM of copy O's bias) through 500 Ohm, into 2 pF
* and the comparator's idle inputs; model.py sweeps vbd in a DC run
vbd bd 0 0
bbp bip 0 v = v(vocmo) + 0.5*v(bd)
bbn bin 0 v = v(vocmo) - 0.5*v(bd)
rbp bip boutp 500
rbn bin boutn 500
* IBB from the channel's own reference (PTAT), as in the channel
xbiasbb vdd 0 ibrbb ibobb ibbb vocmbb vbcbb vtlbb vthbb etv_bias
xdobb ibobb ibobb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdrbb ibrbb ibrbb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cvtlbb vtlbb 0 0.35p
cvthbb vthbb 0 0.35p
cvocmbb vocmbb 0 0.2p
cvbcbb vbcbb 0 0.2p
xbb boutp boutn bvop bvon ibbb vdd 0 etv_buf
cbp bvop 0 2p
cbn bvon 0 2p
xcb bvop bvon lo lo bcmp vdd 0 etv_cmp
