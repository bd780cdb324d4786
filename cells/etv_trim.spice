* etv_trim: placeholder until the block is designed
.subckt etv_trim SUMP SUMN T4 T3 T2 T1 T0 TRIMEN VTL VTH VDD VSS
.ends etv_trim
