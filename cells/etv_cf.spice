* etv_cf: the integrator's feedback capacitors Cf and its reset switches
.subckt etv_cf SUMP SUMN OUTP OUTN REP RST VDD VSS
* complementary reset, own inverter
xi1p rstb RST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1n rstb RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cf = 4 pF a side from eight 0.5 pF units, separate instances (drawn as a 4 x 4 checkerboard, common centroid,
* inside a ring of 20 dummy units on VSS)
* Cf, SUMP to OUTN: 8 x 0.5 pF (15.6 um square: 487 fF area + 12 fF perimeter)
xcp1 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcp2 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcp3 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcp4 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcp5 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcp6 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcp7 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcp8 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
* Cf, SUMN to OUTP: 8 x 0.5 pF
xcn1 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcn2 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcn3 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcn4 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcn5 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcn6 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcn7 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcn8 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* summing nodes to REP: Ron about 1.3 k at ss_cold, tau with 4.7 pF about 6 ns of a 200 ns reset; leakage (droop
* budget 10 fA a node at ff_hot): off with VGS = -REP (gate at 0, both ends at 0.2 V or more), 0.6 um2 of junction each
xrp SUMP RST REP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn SUMN RST REP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* OUTP to OUTN: the outputs sit at VOCM = VDD - 0.5 V, so the pfet carries the short (about
* 200 Ohm at tt, 0.8 k at ss_cold) and the nfet helps at ff_hot; the second stage's
* mismatch current through it is the reset's residue (budget 0.3 mV).
* Each is drawn as two mirrored nf = 1 halves (15 um and 2 um); junctions are the halves' sums.
xsp OUTP rstb OUTN VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=61.16 ps=61.16
xsn OUTP RST OUTN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16
.ends etv_cf
