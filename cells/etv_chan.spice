* etv_chan: one Etavel channel, the nine blocks joined as the plan's block diagram draws them (signoff lists the blocks)
.subckt etv_chan VDD VSS INP INN RST GATE SGN TRIMEN PH1 PH2 TM SWAP CMPCLK T4 T3 T2 T1 T0 VOP VON CMPOUT
xbias VDD VSS ibr ibo ibb vocm vbc vtl vth etv_bias
xrect INP INN TM rect rep ibr VDD VSS etv_rect
xgate rect rep GATE SGN sump sumn VDD VSS etv_gate
xtrimsw T4 T3 T2 T1 T0 TRIMEN TM vtl vth bp4 bp3 bp2 bp1 bp0 bn4 bn3 bn2 bn1 bn0 bph bnh VDD VSS etv_trimsw
xtrim sump sumn bp4 bp3 bp2 bp1 bp0 bn4 bn3 bn2 bn1 bn0 bph bnh VSS etv_trim
xcf sump sumn outp outn rep RST VDD VSS etv_cf
xota sump sumn outp outn SGN RST PH1 PH2 vocm vbc ibo VDD VSS etv_ota
xbuf outp outn VOP VON ibb VDD VSS etv_buf
xcmp VOP VON SWAP CMPCLK CMPOUT VDD VSS etv_cmp
* estimated wire loads of the wires between the blocks (not drawn): about 0.1 fF/um over 50..200 um runs
cw_rect rect VSS 15f
cw_rep rep VSS 15f
cw_sump sump VSS 10f
cw_sumn sumn VSS 10f
cw_outp outp VSS 15f
cw_outn outn VSS 15f
cw_vtl vtl VSS 20f
cw_vth vth VSS 20f
cw_vocm vocm VSS 10f
cw_vbc vbc VSS 10f
.ends etv_chan
