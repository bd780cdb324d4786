* etv_cmp: placeholder until the block is designed
.subckt etv_cmp VOP VON SWAP CMPCLK CMPOUT VDD VSS
.ends etv_cmp
