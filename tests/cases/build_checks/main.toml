[[bench]]
name = "lvf_sg13g2_nand2_1_A_B_1"
deck = "benches/lvf_sg13g2_nand2_1_A_B_1.sp"
post = "benches/lvf_error.py build/cells"

[[spec]]
name = "lvf_sg13g2_nand2_1_A_B_1"
figure = "lvf_sg13g2_nand2_1_A_B_1.lvf_error"
max = 1

[[bench]]
name = "lvf_sg13g2_nand2_1_B_A_1"
deck = "benches/lvf_sg13g2_nand2_1_B_A_1.sp"
post = "benches/lvf_error.py build/cells"

[[spec]]
name = "lvf_sg13g2_nand2_1_B_A_1"
figure = "lvf_sg13g2_nand2_1_B_A_1.lvf_error"
max = 1

[[bench]]
name = "lvf_sg13g2_nand2_1_B_A_1_light_mid"
deck = "benches/lvf_sg13g2_nand2_1_B_A_1_light_mid.sp"
post = "benches/lvf_error.py build/cells"

[[spec]]
name = "lvf_sg13g2_nand2_1_B_A_1_light_mid"
figure = "lvf_sg13g2_nand2_1_B_A_1_light_mid.lvf_error"
max = 1

