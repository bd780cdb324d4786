* Column timing generator and transducer model of the channel's frames (plan: Frame; findings R12, R13, K1).
* normal frame: the defaults; test frame: tcyc = 200n td = 100n tmv = 1 (six 200 ns cycles, inputs shorted)
* td gate delay in each cycle; ae1/ae2 echo and ab1/ab2 background peaks (V, differential) at 750/870 ns into the
* even/odd cycles; t4v..t0v code pins; tmv test mode; ngate gates in the frame (SGN below is written for six)
.param td=750n ae1=0 ae2=0 ab1=0 ab2=0 t4v=0 t3v=0 t2v=0 t1v=0 t0v=0 tmv=0 swapv=0 ngate=6
* cycle k = 1..6 starts at tfirst + (k-1).tcyc; GATE is high for tgate centred on td; 100 ps edges
.param tcyc=1u tfirst=300n tgate=71.4n tedge=100p
* comparator clock (off unless cmpv = 1): pulses of cmpw every cmpper from cmpdel
.param cmpv=0 cmpdel=1.6u cmpper=20n cmpw=5n
* comparator trip-point runs force VOP/VON through rforce (1 TOhm, i.e. absent, in every other run) with a
* staircase vd = vdstart + vdstep.floor(t/cmpper) around the common mode vcmf
.param rforce=1e12 vcmf=0.6 vdstart=-12m vdstep=0.5m
* the hold starts 100 ns after the last gate closes; the node thold_n carries it, so that a bench reads the frame's
* own value (save v(thold_n); meas ... find v(thold_n) at=1n)
.param thold={tfirst + (ngate-1)*tcyc + td + tgate/2 + 100n}
vthold thold_n 0 {thold}
* transducer: 14 MHz, Q = 4, driven through 5 kOhm; each burst is nb carrier cycles ending at the echo's peak
.param f0=14e6 qt=4 rs=5k nb=4
.param ct={qt/(rs*2*3.14159265*f0)} lt={1/((2*3.14159265*f0)**2*ct)}
* kload: the rectifier's input capacitance (coupling MIM caps and gates) detunes the tank and lowers the burst at its
* input by 2.8% at tt (linearity bench, amp_K against ain_K); the drive is raised by that much so that the stated
* amplitudes hold at the rectifier input. The linearity bench fits against the measured peaks (ain_K).
.param kload=1.029
.param taut={2*qt/(2*3.14159265*f0)} kamp={kload/(1-exp(-nb/(f0*taut)))}
.func burst(a, te) {a*kamp*sin(2*3.14159265*f0*(time-te))*u(time-te+nb/f0)*u(te-time)}
.func cyc(k) {tfirst + (k-1)*tcyc}
* the drive: half of the difference on each side, around the 0.9 V common mode
bdrv drv 0 v={burst(ab1, cyc(1)+750n) + burst(ab2, cyc(1)+870n) + burst(ae1, cyc(2)+750n) + burst(ae2, cyc(2)+870n)
+ + burst(ab1, cyc(3)+750n) + burst(ab2, cyc(3)+870n) + burst(ae1, cyc(4)+750n) + burst(ae2, cyc(4)+870n)
+ + burst(ab1, cyc(5)+750n) + burst(ab2, cyc(5)+870n) + burst(ae1, cyc(6)+750n) + burst(ae2, cyc(6)+870n)}
vcm cmi 0 0.9
bdp dp 0 v={0.9 + 0.5*v(drv)}
bdn dn 0 v={0.9 - 0.5*v(drv)}
rsp dp INP {rs}
rsn dn INN {rs}
* the PMUT's resonance, one tank per side to the common mode (the 5 kOhm alone sets Q = 4)
ltp INP cmi {lt}
ctp INP cmi {ct}
ltn INN cmi {lt}
ctn INN cmi {ct}

* ---- clocks and controls through kit buffers --------------------------------------------------------------
* each pin is driven from an ideal source through a kit buffer (sky130_fd_sc_hd__buf_2) on its own supply VDDD, so
* the channel sees real edges and drive, and its supply VDDA carries its current alone
* RST high from the operating point (as after the previous frame) to 200 ns; TRIMEN rises at 250 ns
vddd VDDD 0 {vdd}
vrst rst_i 0 PULSE({vdd} 0 200n {tedge} {tedge} 1 1)
vtrimen trimen_i 0 PULSE(0 {vdd} 250n {tedge} {tedge} 1 1)
vgate gate_i 0 PULSE(0 {vdd} {tfirst + td - tgate/2} {tedge} {tedge} {tgate - tedge} {tcyc} {ngate})
* SGN: low in the background cycles 1, 3, 5, high in the echo cycles 2, 4, 6, changing at the cycle starts far from
* GATE's edges; it stays high after the sixth cycle, through the hold and any
* comparison: a chopper swap after the last gate would move the held output by about twice the OTA's offset
vsgn sgn_i 0 PWL(0 0 {cyc(2)} 0 {cyc(2)+tedge} {vdd} {cyc(3)} {vdd} {cyc(3)+tedge} 0 {cyc(4)} 0 {cyc(4)+tedge} {vdd}
+ {cyc(5)} {vdd} {cyc(5)+tedge} 0 {cyc(6)} 0 {cyc(6)+tedge} {vdd})
* PH1/PH2 run through reset and the gates and rest through the hold and any comparison (finding K1): PH2's last
* pulse ends at least 20 ns before the last gate opens, then PH1 rises 10 ns later and stays high (Cr on the
* references, nothing switched at the outputs), so the last gate and the hold see no PH edge in normal and test frames
* alike. nph: PH2 pulses that end before topen - 20 ns.
.param tph=285.71n tphw=132.86n tclose={tfirst + (ngate-1)*tcyc + td + tgate/2} topen={tclose - tgate}
.param nph={floor((topen - 20n - 152.86n - tphw - tedge)/tph) + 1}
vph1a ph1_a 0 PULSE(0 {vdd} 10n {tedge} {tedge} {tphw} {tph} {nph})
vph1b ph1_i ph1_a PWL(0 0 {10n + nph*tph} 0 {10n + nph*tph + tedge} {vdd})
vph2 ph2_i 0 PULSE(0 {vdd} 152.86n {tedge} {tedge} {tphw} {tph} {nph})
vtm tm_i 0 {tmv*vdd}
vswap swap_i 0 {swapv*vdd}
vcmpclk cmpclk_i 0 PULSE(0 {cmpv*vdd} {cmpdel} {tedge} {tedge} {cmpw} {cmpper})
* code pins: T_k at t_kv from the start; a bit still low rises at tst_k (default: never), so that one test frame
* steps the code in its hold and the held output moves by the bit's weight at once (finding K4)
.param tst4=1 tst3=1 tst2=1 tst1=1 tst0=1
vt4 t4_i 0 PWL(0 {t4v*vdd} {tst4} {t4v*vdd} {tst4 + tedge} {vdd})
vt3 t3_i 0 PWL(0 {t3v*vdd} {tst3} {t3v*vdd} {tst3 + tedge} {vdd})
vt2 t2_i 0 PWL(0 {t2v*vdd} {tst2} {t2v*vdd} {tst2 + tedge} {vdd})
vt1 t1_i 0 PWL(0 {t1v*vdd} {tst1} {t1v*vdd} {tst1 + tedge} {vdd})
vt0 t0_i 0 PWL(0 {t0v*vdd} {tst0} {t0v*vdd} {tst0 + tedge} {vdd})
xbrst rst_i 0 0 VDDD VDDD RST sky130_fd_sc_hd__buf_2
xbtrimen trimen_i 0 0 VDDD VDDD TRIMEN sky130_fd_sc_hd__buf_2
xbgate gate_i 0 0 VDDD VDDD GATE sky130_fd_sc_hd__buf_2
xbsgn sgn_i 0 0 VDDD VDDD SGN sky130_fd_sc_hd__buf_2
xbph1 ph1_i 0 0 VDDD VDDD PH1 sky130_fd_sc_hd__buf_2
xbph2 ph2_i 0 0 VDDD VDDD PH2 sky130_fd_sc_hd__buf_2
xbtm tm_i 0 0 VDDD VDDD TM sky130_fd_sc_hd__buf_2
xbswap swap_i 0 0 VDDD VDDD SWAP sky130_fd_sc_hd__buf_2
xbcmpclk cmpclk_i 0 0 VDDD VDDD CMPCLK sky130_fd_sc_hd__buf_2
xbt4 t4_i 0 0 VDDD VDDD T4 sky130_fd_sc_hd__buf_2
xbt3 t3_i 0 0 VDDD VDDD T3 sky130_fd_sc_hd__buf_2
xbt2 t2_i 0 0 VDDD VDDD T2 sky130_fd_sc_hd__buf_2
xbt1 t1_i 0 0 VDDD VDDD T1 sky130_fd_sc_hd__buf_2
xbt0 t0_i 0 0 VDDD VDDD T0 sky130_fd_sc_hd__buf_2

* ---- the channel and its loads ----------------------------------------------------------------------------
vdda VDDA 0 {vdd}
xchan VDDA 0 INP INN RST GATE SGN TRIMEN PH1 PH2 TM SWAP CMPCLK T4 T3 T2 T1 T0 VOP VON CMPOUT etv_chan
* The switched-capacitor CMFB has no DC path, so an operating point can't know the charge that earlier frames left
* on its sense capacitors. Frames repeat, so the bench seeds the settled state: 1 GOhm from a source at the settled
* value VBC + (output common mode - VOCM) to the CMFB's control node. Its time constant with the sense and refresh
* capacitors is about 0.3 ms, so it does nothing within a frame.
binit cinit 0 v={v(xchan.vbc) + 0.5*(v(xchan.outp) + v(xchan.outn)) - v(xchan.vocm)}
rinit cinit xchan.xota.vctl 1e9
* column bus and ADC sample capacitor on each output
cvop VOP 0 2p
cvon VON 0 2p
bfp fp 0 v={vcmf + 0.5*(vdstart + vdstep*floor(time/cmpper))}
bfn fn 0 v={vcmf - 0.5*(vdstart + vdstep*floor(time/cmpper))}
rfp fp VOP {rforce}
rfn fn VON {rforce}
