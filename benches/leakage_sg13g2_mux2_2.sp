* sg13g2_mux2_2 leakage, one copy for each of 8 input vectors
* written by benches/make_power_benches.py for bench leakage_sg13g2_mux2_2 from the tables of the cell step;
* edit the generator or benches/power_points.csv and rerun it, never this file
* cell sg13g2_mux2_2, inputs A0 A1 S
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

x0 y_0 vss vss vss cell_vdd_0 vss sg13g2_mux2_2
x1 y_1 vss vss vdd cell_vdd_1 vss sg13g2_mux2_2
x2 y_2 vss vdd vss cell_vdd_2 vss sg13g2_mux2_2
x3 y_3 vss vdd vdd cell_vdd_3 vss sg13g2_mux2_2
x4 y_4 vdd vss vss cell_vdd_4 vss sg13g2_mux2_2
x5 y_5 vdd vss vdd cell_vdd_5 vss sg13g2_mux2_2
x6 y_6 vdd vdd vss cell_vdd_6 vss sg13g2_mux2_2
x7 y_7 vdd vdd vdd cell_vdd_7 vss sg13g2_mux2_2

.control
set wr_singlescale
set wr_vecnames
op
wrdata power.txt i(vcell_0) i(vcell_1) i(vcell_2) i(vcell_3) i(vcell_4) i(vcell_5) i(vcell_6) i(vcell_7)
.endc
.end
