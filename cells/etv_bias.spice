* etv_bias: placeholder until the block is designed
.subckt etv_bias VDD VSS IBR IBO IBB VOCM VBC VTL VTH
.ends etv_bias
