* blk_cf: etv_cf alone: the two feedback capacitors by their AC currents, reset off

vdd vdd 0 {vdd}
vrst rst 0 0     ; RST low: all reset switches off
vrep rep 0 0.3

* copy 1: OUTN carries 1 V of AC at 1 MHz on VOCM = VDD - 0.5 V; SUMP is held at REP's level by
* its source, whose current reads Cp (SUMP to OUTN)
vsp1 sp1 0 0.3
vsn1 sn1 0 0.3
vop1 op1 0 {vdd - 0.5}
von1 on1 0 dc {vdd - 0.5} ac 1
x1 sp1 sn1 op1 on1 rep rst vdd 0 etv_cf
* copy 2: OUTP driven, SUMN's source reads Cn (SUMN to OUTP)
vsp2 sp2 0 0.3
vsn2 sn2 0 0.3
vop2 op2 0 dc {vdd - 0.5} ac 1
von2 on2 0 {vdd - 0.5}
x2 sp2 sn2 op2 on2 rep rst vdd 0 etv_cf

.control
ac lin 1 1e6 1e6
let cf_p_pf = abs(i(vsp1)) / (2 * pi * 1e6) * 1e12
let cf_n_pf = abs(i(vsn2)) / (2 * pi * 1e6) * 1e12
let cf_mismatch_pct = 100 * abs(cf_p_pf - cf_n_pf) / ((cf_p_pf + cf_n_pf) / 2)
echo "cf_p_pf = $&cf_p_pf"
echo "cf_n_pf = $&cf_n_pf"
echo "cf_mismatch_pct = $&cf_mismatch_pct"
.endc
.end
