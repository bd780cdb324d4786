* etv_buf: placeholder until the block is designed
.subckt etv_buf OUTP OUTN VOP VON IBB VDD VSS
.ends etv_buf
