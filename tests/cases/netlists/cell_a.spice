* Cell name: cell_a
.subckt cell_a Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=${width} l=130.00n ng=${fingers} m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=2.1e-13
+ as=2.1e-13 m=1
.ends
