* sg13g2_inv_1 A capacitance, slew 0.1224 ns, load 0.0286 pF, one copy on each input edge
* written by benches/make_power_benches.py for bench capacitance_sg13g2_inv_1_A from the tables of the cell step;
* edit the generator or benches/power_points.csv and rerun it, never this file
* cell sg13g2_inv_1, state A, slew_ns 0.1224, load_pf 0.0286
* x_rise switches on in_rise and draws on vcell_rise alone, x_fall on in_fall and vcell_fall, each edge from the DC operating point
* the side inputs are tied to vdd and vss, so that their gate currents stay out of the copies' supply charge
* window by the cell step's energy rule for both input edges, maximum step rounded down and settling time up to 2 significant digits

.option reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-15 method=gear
vdd vdd 0 dc 1.2
vss vss 0 dc 0
vcell_rise cell_vdd_rise 0 dc 1.2
vcell_fall cell_vdd_fall 0 dc 1.2
vin_rise in_rise 0 pwl(0.000000e+00 0 4.200000e-11 0 5.101257e-11 0.024 6.357793e-11 0.048 7.291041e-11 0.072 8.057372e-11 0.096 8.718366e-11 0.12 9.305932e-11 0.144 9.839117e-11 0.168 1.032985e-10 0.192 1.078670e-10 0.216 1.121577e-10 0.24 1.162162e-10 0.264 1.200779e-10 0.288 1.237708e-10 0.312 1.273117e-10 0.336 1.307487e-10 0.36 1.341388e-10 0.384 1.374870e-10 0.408 1.408606e-10 0.432 1.442658e-10 0.456 1.477053e-10 0.48 1.511823e-10 0.504 1.547009e-10 0.528 1.582666e-10 0.552 1.618860e-10 0.576 1.655684e-10 0.6 1.693261e-10 0.624 1.731768e-10 0.648 1.771376e-10 0.672 1.812331e-10 0.696 1.854841e-10 0.72 1.899100e-10 0.744 1.945245e-10 0.768 1.993336e-10 0.792 2.042760e-10 0.816 2.091475e-10 0.84 2.139787e-10 0.864 2.188502e-10 0.888 2.238465e-10 0.912 2.290558e-10 0.936 2.345577e-10 0.96 2.404378e-10 0.984 2.468013e-10 1.008 2.537952e-10 1.032 2.616312e-10 1.056 2.706362e-10 1.08 2.813633e-10 1.104 2.948443e-10 1.128 3.134050e-10 1.152 3.444578e-10 1.176 3.750846e-10 1.2)
vin_fall in_fall 0 pwl(0.000000e+00 1.2 4.200000e-11 1.2 5.101257e-11 1.176 6.357793e-11 1.152 7.291041e-11 1.128 8.057372e-11 1.104 8.718366e-11 1.08 9.305932e-11 1.056 9.839117e-11 1.032 1.032985e-10 1.008 1.078670e-10 0.984 1.121577e-10 0.96 1.162162e-10 0.936 1.200779e-10 0.912 1.237708e-10 0.888 1.273117e-10 0.864 1.307487e-10 0.84 1.341388e-10 0.816 1.374870e-10 0.792 1.408606e-10 0.768 1.442658e-10 0.744 1.477053e-10 0.72 1.511823e-10 0.696 1.547009e-10 0.672 1.582666e-10 0.648 1.618860e-10 0.624 1.655684e-10 0.6 1.693261e-10 0.576 1.731768e-10 0.552 1.771376e-10 0.528 1.812331e-10 0.504 1.854841e-10 0.48 1.899100e-10 0.456 1.945245e-10 0.432 1.993336e-10 0.408 2.042760e-10 0.384 2.091475e-10 0.36 2.139787e-10 0.336 2.188502e-10 0.312 2.238465e-10 0.288 2.290558e-10 0.264 2.345577e-10 0.24 2.404378e-10 0.216 2.468013e-10 0.192 2.537952e-10 0.168 2.616312e-10 0.144 2.706362e-10 0.12 2.813633e-10 0.096 2.948443e-10 0.072 3.134050e-10 0.048 3.444578e-10 0.024 3.750846e-10 0)

x_rise y_rise in_rise cell_vdd_rise vss sg13g2_inv_1
cload_rise y_rise 0 2.860000e-14
x_fall y_fall in_fall cell_vdd_fall vss sg13g2_inv_1
cload_fall y_fall 0 2.860000e-14

.control
set wr_singlescale
set wr_vecnames
tran 4.20e-12 5.445885e-09 0 4.20e-12
wrdata power.txt v(in_rise) v(in_fall) v(y_rise) v(y_fall) i(vcell_rise) i(vcell_fall) i(vin_rise) i(vin_fall)
.endc
.end
