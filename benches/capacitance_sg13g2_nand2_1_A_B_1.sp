* sg13g2_nand2_1 A.B=1 capacitance, slew 0.2776 ns, load 0.0476 pF, one copy on each input edge
* written by benches/make_power_benches.py for bench capacitance_sg13g2_nand2_1_A_B_1 from the tables of the cell step;
* edit the generator or benches/power_points.csv and rerun it, never this file
* cell sg13g2_nand2_1, state A.B=1, slew_ns 0.2776, load_pf 0.0476
* x_rise switches on in_rise and draws on vcell_rise alone, x_fall on in_fall and vcell_fall, each edge from the DC operating point
* the side inputs are tied to vdd and vss, so that their gate currents stay out of the copies' supply charge
* window by the cell step's energy rule for both input edges, maximum step rounded down and settling time up to 2 significant digits

.option reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-15 method=gear
vdd vdd 0 dc 1.2
vss vss 0 dc 0
vcell_rise cell_vdd_rise 0 dc 1.2
vcell_fall cell_vdd_fall 0 dc 1.2
vin_rise in_rise 0 pwl(0.000000e+00 0 9.600000e-11 0 1.164403e-10 0.024 1.449382e-10 0.048 1.661040e-10 0.072 1.834842e-10 0.096 1.984754e-10 0.12 2.118012e-10 0.144 2.238937e-10 0.168 2.350235e-10 0.192 2.453846e-10 0.216 2.551158e-10 0.24 2.643204e-10 0.264 2.730787e-10 0.288 2.814541e-10 0.312 2.894848e-10 0.336 2.972797e-10 0.36 3.049684e-10 0.384 3.125621e-10 0.408 3.202133e-10 0.432 3.279361e-10 0.456 3.357369e-10 0.48 3.436227e-10 0.504 3.516028e-10 0.528 3.596895e-10 0.552 3.678984e-10 0.576 3.762500e-10 0.6 3.847722e-10 0.624 3.935055e-10 0.648 4.024886e-10 0.672 4.117771e-10 0.696 4.214181e-10 0.72 4.314561e-10 0.744 4.419215e-10 0.768 4.528284e-10 0.792 4.640378e-10 0.816 4.750863e-10 0.84 4.860431e-10 0.864 4.970915e-10 0.888 5.084231e-10 0.912 5.202377e-10 0.936 5.327158e-10 0.96 5.460516e-10 0.984 5.604840e-10 1.008 5.763460e-10 1.032 5.941179e-10 1.056 6.145408e-10 1.08 6.388696e-10 1.104 6.694444e-10 1.128 7.115394e-10 1.152 7.819663e-10 1.176 8.514271e-10 1.2)
vin_fall in_fall 0 pwl(0.000000e+00 1.2 9.600000e-11 1.2 1.164403e-10 1.176 1.449382e-10 1.152 1.661040e-10 1.128 1.834842e-10 1.104 1.984754e-10 1.08 2.118012e-10 1.056 2.238937e-10 1.032 2.350235e-10 1.008 2.453846e-10 0.984 2.551158e-10 0.96 2.643204e-10 0.936 2.730787e-10 0.912 2.814541e-10 0.888 2.894848e-10 0.864 2.972797e-10 0.84 3.049684e-10 0.816 3.125621e-10 0.792 3.202133e-10 0.768 3.279361e-10 0.744 3.357369e-10 0.72 3.436227e-10 0.696 3.516028e-10 0.672 3.596895e-10 0.648 3.678984e-10 0.624 3.762500e-10 0.6 3.847722e-10 0.576 3.935055e-10 0.552 4.024886e-10 0.528 4.117771e-10 0.504 4.214181e-10 0.48 4.314561e-10 0.456 4.419215e-10 0.432 4.528284e-10 0.408 4.640378e-10 0.384 4.750863e-10 0.36 4.860431e-10 0.336 4.970915e-10 0.312 5.084231e-10 0.288 5.202377e-10 0.264 5.327158e-10 0.24 5.460516e-10 0.216 5.604840e-10 0.192 5.763460e-10 0.168 5.941179e-10 0.144 6.145408e-10 0.12 6.388696e-10 0.096 6.694444e-10 0.072 7.115394e-10 0.048 7.819663e-10 0.024 8.514271e-10 0)

x_rise y_rise in_rise vdd cell_vdd_rise vss sg13g2_nand2_1
cload_rise y_rise 0 4.760000e-14
x_fall y_fall in_fall vdd cell_vdd_fall vss sg13g2_nand2_1
cload_fall y_fall 0 4.760000e-14

.control
set wr_singlescale
set wr_vecnames
tran 9.60e-12 5.904227e-09 0 9.60e-12
wrdata power.txt v(in_rise) v(in_fall) v(y_rise) v(y_fall) i(vcell_rise) i(vcell_fall) i(vin_rise) i(vin_fall)
.endc
.end
