* The model bench's block runs, part 1: the rectifier and the gate block, whose figures set the real-number model's
* GR, CSAT, NUT, FR, R, TWX and the transducer's load. benches/model.py includes this after the corner's header and
* netlist and drives its analyses. Static pins sit on bench levels; GATE comes through a kit buffer with 100 ps edges.
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* ---- R1..R8: the rectifier at 14 MHz sines of 40 to 400 mV, evenly spaced as the linearity bench's bursts
* (differential, through 5 kOhm a side, as the transducer drives it); RECT through Ra (21 kOhm res_high_po) into a copy
* of REP (the OTA's virtual ground), REP through Rb, 30 fF of gate switch on each (as blk_rect). model.py reads the
* mean of RECT - REP and the peak of V(INP) - V(INN) over 0.3..0.8 us (seven periods, once the coupling caps have
* settled)
.subckt mrect INP INN RECT REP VDD TM ibr AMP=0.1
bsp sp 0 v = 0.9 + 0.5*{AMP}*sin(2*3.14159265358979*14e6*time)
bsn sn 0 v = 0.9 - 0.5*{AMP}*sin(2*3.14159265358979*14e6*time)
rsp sp INP 5k
rsn sn INN 5k
xr INP INN TM RECT REP ibr VDD 0 etv_rect
erep vg 0 REP 0 1
xra RECT vg 0 sky130_fd_pr__res_high_po w=1 l=64.9
xrb REP vg 0 sky130_fd_pr__res_high_po w=1 l=64.9
cga RECT 0 30f
cgb REP 0 30f
.ends mrect
* IBR from the channel's own reference (PTAT: about 8 uA at ss_cold, 15 uA at ff_hot), as in the channel: one
* etv_bias, its IBR line through an ammeter into an nfet diode as the rectifier's own (6.54/1), and a copy of that
* current into each rectifier copy (a bench's current copy, so that nine references need not be simulated)
xbias vdd 0 ibrm ibo ibb vocm vbc vtl vth etv_bias
vmibr ibrm ibrd 0
xdibr ibrd ibrd 0 0 sky130_fd_pr__nfet_01v8 w=6.54 l=1 ad={0.29*6.54} as={0.29*6.54} pd={2*6.54+0.58} ps={2*6.54+0.58}
xdo ibo ibo 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdb ibb ibb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cvtl vtl 0 0.35p
cvth vth 0 0.35p
cvocm vocm 0 0.2p
cvbc vbc 0 0.2p
fibr1 vdd ibr1 vmibr 1
fibr2 vdd ibr2 vmibr 1
fibr3 vdd ibr3 vmibr 1
fibr4 vdd ibr4 vmibr 1
fibr5 vdd ibr5 vmibr 1
fibr6 vdd ibr6 vmibr 1
fibr7 vdd ibr7 vmibr 1
fibr8 vdd ibr8 vmibr 1
xr1 inp1 inn1 rect1 rep1 vdd lo ibr1 mrect AMP=0.04
xr2 inp2 inn2 rect2 rep2 vdd lo ibr2 mrect AMP=0.0914286
xr3 inp3 inn3 rect3 rep3 vdd lo ibr3 mrect AMP=0.142857
xr4 inp4 inn4 rect4 rep4 vdd lo ibr4 mrect AMP=0.194286
xr5 inp5 inn5 rect5 rep5 vdd lo ibr5 mrect AMP=0.245714
xr6 inp6 inn6 rect6 rep6 vdd lo ibr6 mrect AMP=0.297143
xr7 inp7 inn7 rect7 rep7 vdd lo ibr7 mrect AMP=0.348571
xr8 inp8 inn8 rect8 rep8 vdd lo ibr8 mrect AMP=0.4

* ---- RA: the rectifier at rest, driven at its pins by the AC sources (vipa, vina; AC 0 until model.py sets them):
* its input admittance (which loads the transducer's tank), the gain stage's bandwidth, V(OA) - V(OB), and the rest
* value of RECT - REP
* IBR: a copy of the shared reference's line, as for the copies above
fibra vdd ibra vmibr 1
vipa inpa 0 dc 0.9 ac 0
vina inna 0 dc 0.9 ac 0 180
xra inpa inna lo recta repa ibra vdd 0 etv_rect
erepa vga 0 repa 0 1
xraa recta vga 0 sky130_fd_pr__res_high_po w=1 l=64.9
xrba repa vga 0 sky130_fd_pr__res_high_po w=1 l=64.9
cgaa recta 0 30f
cgba repa 0 30f

* ---- G1, G3: the gate block (drawn) from RECT = REP + 0.1 V and REP + 0.3 V, REP at the rectifier's rest level (copy
* RA), into summing nodes held at REP through ammeters; SGN high; GATE high 100..171.4 ns (50 % points). The slope of
* the current into SUMP over the 0.2 V between them gives R; the slope of the charge into SUMP less that into SUMN
* (the REP path's edge charge) gives the window that the charge fills at the settled current
vgin gin 0 pulse(0 {vdd} 100n 100p 100p 71.3n 1)
xbg gin 0 0 vdd vdd gateg sky130_fd_sc_hd__buf_2
bgrep grep 0 v = v(repa)
bgrect1 grect1 0 v = v(repa) + 0.1
vgsp1 grep gsp1 0
vgsn1 grep gsn1 0
xg1 grect1 grep gateg hi gsp1 gsn1 vdd 0 etv_gate
bgrect3 grect3 0 v = v(repa) + 0.3
vgsp3 grep gsp3 0
vgsn3 grep gsn3 0
xg3 grect3 grep gateg hi gsp3 gsn3 vdd 0 etv_gate
