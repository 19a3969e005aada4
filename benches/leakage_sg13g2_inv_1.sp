* sg13g2_inv_1 leakage, one copy for each of 2 input vectors
* written by benches/make_power_benches.py for bench leakage_sg13g2_inv_1 from the tables of the cell step;
* edit the generator or benches/power_points.csv and rerun it, never this file
* cell sg13g2_inv_1, inputs A
* copy k holds input vector k, the first input its most significant bit, and draws on vcell_k alone
* the inputs are tied to vdd and vss and each output is left open

.option reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-15 method=gear
vdd vdd 0 dc 1.2
vss vss 0 dc 0
vcell_0 cell_vdd_0 0 dc 1.2
vcell_1 cell_vdd_1 0 dc 1.2

x0 y_0 vss cell_vdd_0 vss sg13g2_inv_1
x1 y_1 vdd cell_vdd_1 vss sg13g2_inv_1

.control
set wr_singlescale
set wr_vecnames
op
wrdata power.txt i(vcell_0) i(vcell_1)
.endc
.end
