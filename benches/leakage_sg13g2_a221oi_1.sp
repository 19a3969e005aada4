* sg13g2_a221oi_1 leakage, one copy for each of 32 input vectors
* written by benches/make_power_benches.py for bench leakage_sg13g2_a221oi_1 from the tables of the cell step;
* edit the generator or benches/power_points.csv and rerun it, never this file
* cell sg13g2_a221oi_1, inputs A1 A2 B1 B2 C1
* copy k holds input vector k, the first input its most significant bit, and draws on vcell_k alone
* the inputs are tied to vdd and vss and each output is left open

.option reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-15 method=gear
vdd vdd 0 dc 1.2
vss vss 0 dc 0
vcell_0 cell_vdd_0 0 dc 1.2
vcell_1 cell_vdd_1 0 dc 1.2
vcell_2 cell_vdd_2 0 dc 1.2
vcell_3 cell_vdd_3 0 dc 1.2
vcell_4 cell_vdd_4 0 dc 1.2
vcell_5 cell_vdd_5 0 dc 1.2
vcell_6 cell_vdd_6 0 dc 1.2
vcell_7 cell_vdd_7 0 dc 1.2
vcell_8 cell_vdd_8 0 dc 1.2
vcell_9 cell_vdd_9 0 dc 1.2
vcell_10 cell_vdd_10 0 dc 1.2
vcell_11 cell_vdd_11 0 dc 1.2
vcell_12 cell_vdd_12 0 dc 1.2
vcell_13 cell_vdd_13 0 dc 1.2
vcell_14 cell_vdd_14 0 dc 1.2
vcell_15 cell_vdd_15 0 dc 1.2
vcell_16 cell_vdd_16 0 dc 1.2
vcell_17 cell_vdd_17 0 dc 1.2
vcell_18 cell_vdd_18 0 dc 1.2
vcell_19 cell_vdd_19 0 dc 1.2
vcell_20 cell_vdd_20 0 dc 1.2
vcell_21 cell_vdd_21 0 dc 1.2
vcell_22 cell_vdd_22 0 dc 1.2
vcell_23 cell_vdd_23 0 dc 1.2
vcell_24 cell_vdd_24 0 dc 1.2
vcell_25 cell_vdd_25 0 dc 1.2
vcell_26 cell_vdd_26 0 dc 1.2
vcell_27 cell_vdd_27 0 dc 1.2
vcell_28 cell_vdd_28 0 dc 1.2
vcell_29 cell_vdd_29 0 dc 1.2
vcell_30 cell_vdd_30 0 dc 1.2
vcell_31 cell_vdd_31 0 dc 1.2

x0 y_0 vss vss vss vss vss cell_vdd_0 vss sg13g2_a221oi_1
x1 y_1 vss vss vss vss vdd cell_vdd_1 vss sg13g2_a221oi_1
x2 y_2 vss vss vss vdd vss cell_vdd_2 vss sg13g2_a221oi_1
x3 y_3 vss vss vss vdd vdd cell_vdd_3 vss sg13g2_a221oi_1
x4 y_4 vss vss vdd vss vss cell_vdd_4 vss sg13g2_a221oi_1
x5 y_5 vss vss vdd vss vdd cell_vdd_5 vss sg13g2_a221oi_1
x6 y_6 vss vss vdd vdd vss cell_vdd_6 vss sg13g2_a221oi_1
x7 y_7 vss vss vdd vdd vdd cell_vdd_7 vss sg13g2_a221oi_1
x8 y_8 vss vdd vss vss vss cell_vdd_8 vss sg13g2_a221oi_1
x9 y_9 vss vdd vss vss vdd cell_vdd_9 vss sg13g2_a221oi_1
x10 y_10 vss vdd vss vdd vss cell_vdd_10 vss sg13g2_a221oi_1
x11 y_11 vss vdd vss vdd vdd cell_vdd_11 vss sg13g2_a221oi_1
x12 y_12 vss vdd vdd vss vss cell_vdd_12 vss sg13g2_a221oi_1
x13 y_13 vss vdd vdd vss vdd cell_vdd_13 vss sg13g2_a221oi_1
x14 y_14 vss vdd vdd vdd vss cell_vdd_14 vss sg13g2_a221oi_1
x15 y_15 vss vdd vdd vdd vdd cell_vdd_15 vss sg13g2_a221oi_1
x16 y_16 vdd vss vss vss vss cell_vdd_16 vss sg13g2_a221oi_1
x17 y_17 vdd vss vss vss vdd cell_vdd_17 vss sg13g2_a221oi_1
x18 y_18 vdd vss vss vdd vss cell_vdd_18 vss sg13g2_a221oi_1
x19 y_19 vdd vss vss vdd vdd cell_vdd_19 vss sg13g2_a221oi_1
x20 y_20 vdd vss vdd vss vss cell_vdd_20 vss sg13g2_a221oi_1
x21 y_21 vdd vss vdd vss vdd cell_vdd_21 vss sg13g2_a221oi_1
x22 y_22 vdd vss vdd vdd vss cell_vdd_22 vss sg13g2_a221oi_1
x23 y_23 vdd vss vdd vdd vdd cell_vdd_23 vss sg13g2_a221oi_1
x24 y_24 vdd vdd vss vss vss cell_vdd_24 vss sg13g2_a221oi_1
x25 y_25 vdd vdd vss vss vdd cell_vdd_25 vss sg13g2_a221oi_1
x26 y_26 vdd vdd vss vdd vss cell_vdd_26 vss sg13g2_a221oi_1
x27 y_27 vdd vdd vss vdd vdd cell_vdd_27 vss sg13g2_a221oi_1
x28 y_28 vdd vdd vdd vss vss cell_vdd_28 vss sg13g2_a221oi_1
x29 y_29 vdd vdd vdd vss vdd cell_vdd_29 vss sg13g2_a221oi_1
x30 y_30 vdd vdd vdd vdd vss cell_vdd_30 vss sg13g2_a221oi_1
x31 y_31 vdd vdd vdd vdd vdd cell_vdd_31 vss sg13g2_a221oi_1

.control
set wr_singlescale
set wr_vecnames
op
wrdata power.txt i(vcell_0) i(vcell_1) i(vcell_2) i(vcell_3) i(vcell_4) i(vcell_5) i(vcell_6) i(vcell_7) i(vcell_8) i(vcell_9) i(vcell_10) i(vcell_11) i(vcell_12) i(vcell_13) i(vcell_14) i(vcell_15) i(vcell_16) i(vcell_17) i(vcell_18) i(vcell_19) i(vcell_20) i(vcell_21) i(vcell_22) i(vcell_23) i(vcell_24) i(vcell_25) i(vcell_26) i(vcell_27) i(vcell_28) i(vcell_29) i(vcell_30) i(vcell_31)
.endc
.end
