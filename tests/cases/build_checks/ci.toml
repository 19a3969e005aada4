[[bench]]
name = "lvf_sg13g2_nand2_1_B_A_1"
deck = "benches/lvf_sg13g2_nand2_1_B_A_1.sp"
post = "benches/lvf_error.py build/cells"

[[spec]]
name = "lvf_sg13g2_nand2_1_B_A_1"
figure = "lvf_sg13g2_nand2_1_B_A_1.lvf_error"
max = 1
