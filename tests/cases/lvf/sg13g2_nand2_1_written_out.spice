.subckt sg13g2_nand2_1 Y A B VDD VSS
MN0 net1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
c1 Y VSS 1f
.ends
