* etv_cf: placeholder until the block is designed
.subckt etv_cf SUMP SUMN OUTP OUTN REP RST VDD VSS
.ends etv_cf
