* pin orders of a few sg13g2_stdcell cells, with stand-in devices
.subckt sg13g2_buf_1 X A VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 X A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends

.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends

.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 Q D net1 VSS sg13_lv_nmos w=0.42u l=0.13u
XN1 net1 RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP0 Q CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u
.ends

.subckt sg13g2_tiehi L_HI VDD VSS
XP0 L_HI VSS VDD VDD sg13_lv_pmos w=0.42u l=0.13u
.ends

.subckt sg13g2_fill_1 VDD VSS
.ends

.subckt sg13g2_decap_4 VDD VSS
XN0 VSS VDD VSS VSS sg13_lv_nmos w=0.42u l=1u
XP0 VDD VSS VDD VDD sg13_lv_pmos w=1u l=1u
.ends
