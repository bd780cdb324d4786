* etv_gate: placeholder until the block is designed
.subckt etv_gate RECT REP GATE SGN SUMP SUMN VDD VSS
.ends etv_gate
