* core_caps: the summing nodes' capacitance on the drawn core (etv_gate, etv_cf, etv_trim) [R10, K7]
.include ../cells/etv_gate.spice
.include ../cells/etv_cf.spice
.include ../cells/etv_trim.spice
.subckt core SUMP SUMN RECT REP GATE SGN OUTP OUTN RST BP4 BP3 BP2 BP1 BP0 BN4 BN3 BN2 BN1 BN0 BPH BNH VDD VSS
xg RECT REP GATE SGN SUMP SUMN VDD VSS etv_gate
xc SUMP SUMN OUTP OUTN REP RST VDD VSS etv_cf
xt SUMP SUMN BP4 BP3 BP2 BP1 BP0 BN4 BN3 BN2 BN1 BN0 BPH BNH VSS etv_trim
.ends core

* every other net sits at its hold level from a source (AC ground); one copy drives SUMP, the other SUMN, with
* 1 V at 1 MHz, and each source's current gives C = Im(I)/(2.pi.f)
vdd vdd 0 {vdd}
* hold: GATE and RST low, SGN high, outputs at VOCM, summing nodes at REP, bottom plates at VTL
vrect rect 0 0.4
vrep rep 0 0.4
vgate gate 0 0
vsgn sgn 0 {vdd}
vrst rst 0 0
vop outp 0 {vdd - 0.5}
von outn 0 {vdd - 0.5}
* copy P: SUMP driven, SUMN held; each bottom-plate net through its own source, read by current
vpp spp 0 dc 0.4 ac 1
vpn spn 0 dc 0.4
vpbp4 pbp4 0 0.3
vpbp3 pbp3 0 0.3
vpbp2 pbp2 0 0.3
vpbp1 pbp1 0 0.3
vpbp0 pbp0 0 0.3
vpbn4 pbn4 0 0.3
vpbn3 pbn3 0 0.3
vpbn2 pbn2 0 0.3
vpbn1 pbn1 0 0.3
vpbn0 pbn0 0 0.3
vpbph pbph 0 0.3
vpbnh pbnh 0 0.3
xp spp spn rect rep gate sgn outp outn rst pbp4 pbp3 pbp2 pbp1 pbp0 pbn4 pbn3 pbn2 pbn1 pbn0 pbph pbnh vdd 0 core
* copy N: SUMN driven
vnp snp 0 dc 0.4
vnn snn 0 dc 0.4 ac 1
vnbp4 nbp4 0 0.3
vnbp3 nbp3 0 0.3
vnbp2 nbp2 0 0.3
vnbp1 nbp1 0 0.3
vnbp0 nbp0 0 0.3
vnbn4 nbn4 0 0.3
vnbn3 nbn3 0 0.3
vnbn2 nbn2 0 0.3
vnbn1 nbn1 0 0.3
vnbn0 nbn0 0 0.3
vnbph nbph 0 0.3
vnbnh nbnh 0 0.3
xn snp snn rect rep gate sgn outp outn rst nbp4 nbp3 nbp2 nbp1 nbp0 nbn4 nbn3 nbn2 nbn1 nbn0 nbph nbnh vdd 0 core

.ac lin 1 1meg 1meg
.control
run
let w = 2*pi*1e6
* total capacitance of each summing node to everything else, and their difference
let csump = -imag(i(vpp))/w*1e15
let csumn = -imag(i(vnn))/w*1e15
let dsum = csump - csumn
let dabs = abs(dsum)
echo "c_sump_ff = $&csump"
echo "c_sumn_ff = $&csumn"
echo "c_sum_diff_ff = $&dsum"
echo "c_sum_absdiff_ff = $&dabs"
* each summing node to each bottom-plate net: its own array's units (with their straps) and the other array's nets
let c = imag(i(vpbp4))/w*1e15
echo "c_sump_bp4_ff = $&c"
let c = imag(i(vpbn4))/w*1e15
echo "c_sump_bn4_ff = $&c"
let c = imag(i(vnbn4))/w*1e15
echo "c_sumn_bn4_ff = $&c"
let c = imag(i(vnbp4))/w*1e15
echo "c_sumn_bp4_ff = $&c"
let c = imag(i(vpbp3))/w*1e15
echo "c_sump_bp3_ff = $&c"
let c = imag(i(vpbn3))/w*1e15
echo "c_sump_bn3_ff = $&c"
let c = imag(i(vnbn3))/w*1e15
echo "c_sumn_bn3_ff = $&c"
let c = imag(i(vnbp3))/w*1e15
echo "c_sumn_bp3_ff = $&c"
let c = imag(i(vpbp2))/w*1e15
echo "c_sump_bp2_ff = $&c"
let c = imag(i(vpbn2))/w*1e15
echo "c_sump_bn2_ff = $&c"
let c = imag(i(vnbn2))/w*1e15
echo "c_sumn_bn2_ff = $&c"
let c = imag(i(vnbp2))/w*1e15
echo "c_sumn_bp2_ff = $&c"
let c = imag(i(vpbp1))/w*1e15
echo "c_sump_bp1_ff = $&c"
let c = imag(i(vpbn1))/w*1e15
echo "c_sump_bn1_ff = $&c"
let c = imag(i(vnbn1))/w*1e15
echo "c_sumn_bn1_ff = $&c"
let c = imag(i(vnbp1))/w*1e15
echo "c_sumn_bp1_ff = $&c"
let c = imag(i(vpbp0))/w*1e15
echo "c_sump_bp0_ff = $&c"
let c = imag(i(vpbn0))/w*1e15
echo "c_sump_bn0_ff = $&c"
let c = imag(i(vnbn0))/w*1e15
echo "c_sumn_bn0_ff = $&c"
let c = imag(i(vnbp0))/w*1e15
echo "c_sumn_bp0_ff = $&c"
* the half units' nets (both at VTL in the hold of a normal frame)
let c = imag(i(vpbph))/w*1e15
echo "c_sump_bph_ff = $&c"
let c = imag(i(vpbnh))/w*1e15
echo "c_sump_bnh_ff = $&c"
let c = imag(i(vnbnh))/w*1e15
echo "c_sumn_bnh_ff = $&c"
let c = imag(i(vnbph))/w*1e15
echo "c_sumn_bph_ff = $&c"
.endc
