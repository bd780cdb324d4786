* etv_rect: placeholder until the block is designed
.subckt etv_rect INP INN TM RECT REP IBR VDD VSS
.ends etv_rect
