* etv_ota: placeholder until the block is designed
.subckt etv_ota SUMP SUMN OUTP OUTN SGN RST PH1 PH2 VOCM VBC IBO VDD VSS
.ends etv_ota
