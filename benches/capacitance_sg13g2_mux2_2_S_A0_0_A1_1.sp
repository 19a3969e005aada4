* sg13g2_mux2_2 S.A0=0.A1=1 capacitance, slew 1.6778 ns, load 0.0676 pF, one copy on each input edge
* written by benches/make_power_benches.py for bench capacitance_sg13g2_mux2_2_S_A0_0_A1_1 from the tables of the cell step;
* edit the generator or benches/power_points.csv and rerun it, never this file
* cell sg13g2_mux2_2, state S.A0=0.A1=1, slew_ns 1.6778, load_pf 0.0676
* x_rise switches on in_rise and draws on vcell_rise alone, x_fall on in_fall and vcell_fall, each edge from the DC operating point
* the side inputs are tied to vdd and vss, so that their gate currents stay out of the copies' supply charge
* window by the cell step's energy rule for both input edges, maximum step rounded down and settling time up to 2 significant digits

.option reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-15 method=gear
vdd vdd 0 dc 1.2
vss vss 0 dc 0
vcell_rise cell_vdd_rise 0 dc 1.2
vcell_fall cell_vdd_fall 0 dc 1.2
vin_rise in_rise 0 pwl(0.000000e+00 0 5.900000e-11 0 1.825399e-10 0.024 3.547799e-10 0.048 4.827049e-10 0.072 5.877498e-10 0.096 6.783557e-10 0.12 7.588965e-10 0.144 8.319829e-10 0.168 8.992506e-10 0.192 9.618726e-10 0.216 1.020688e-09 0.24 1.076320e-09 0.264 1.129254e-09 0.288 1.179875e-09 0.312 1.228412e-09 0.336 1.275524e-09 0.36 1.321994e-09 0.384 1.367890e-09 0.408 1.414134e-09 0.432 1.460810e-09 0.456 1.507957e-09 0.48 1.555618e-09 0.504 1.603850e-09 0.528 1.652726e-09 0.552 1.702340e-09 0.576 1.752816e-09 0.6 1.804324e-09 0.624 1.857108e-09 0.648 1.911401e-09 0.672 1.967540e-09 0.696 2.025810e-09 0.72 2.086479e-09 0.744 2.149732e-09 0.768 2.215652e-09 0.792 2.283402e-09 0.816 2.350178e-09 0.84 2.416400e-09 0.864 2.483176e-09 0.888 2.551664e-09 0.912 2.623071e-09 0.936 2.698488e-09 0.96 2.779089e-09 0.984 2.866317e-09 1.008 2.962186e-09 1.032 3.069599e-09 1.056 3.193034e-09 1.08 3.340076e-09 1.104 3.524868e-09 1.128 3.779289e-09 1.152 4.204945e-09 1.176 4.624762e-09 1.2)
vin_fall in_fall 0 pwl(0.000000e+00 1.2 5.900000e-11 1.2 1.825399e-10 1.176 3.547799e-10 1.152 4.827049e-10 1.128 5.877498e-10 1.104 6.783557e-10 1.08 7.588965e-10 1.056 8.319829e-10 1.032 8.992506e-10 1.008 9.618726e-10 0.984 1.020688e-09 0.96 1.076320e-09 0.936 1.129254e-09 0.912 1.179875e-09 0.888 1.228412e-09 0.864 1.275524e-09 0.84 1.321994e-09 0.816 1.367890e-09 0.792 1.414134e-09 0.768 1.460810e-09 0.744 1.507957e-09 0.72 1.555618e-09 0.696 1.603850e-09 0.672 1.652726e-09 0.648 1.702340e-09 0.624 1.752816e-09 0.6 1.804324e-09 0.576 1.857108e-09 0.552 1.911401e-09 0.528 1.967540e-09 0.504 2.025810e-09 0.48 2.086479e-09 0.456 2.149732e-09 0.432 2.215652e-09 0.408 2.283402e-09 0.384 2.350178e-09 0.36 2.416400e-09 0.336 2.483176e-09 0.312 2.551664e-09 0.288 2.623071e-09 0.264 2.698488e-09 0.24 2.779089e-09 0.216 2.866317e-09 0.192 2.962186e-09 0.168 3.069599e-09 0.144 3.193034e-09 0.12 3.340076e-09 0.096 3.524868e-09 0.072 3.779289e-09 0.048 4.204945e-09 0.024 4.624762e-09 0)

x_rise y_rise vss vdd in_rise cell_vdd_rise vss sg13g2_mux2_2
cload_rise y_rise 0 6.760000e-14
x_fall y_fall vss vdd in_fall cell_vdd_fall vss sg13g2_mux2_2
cload_fall y_fall 0 6.760000e-14

.control
set wr_singlescale
set wr_vecnames
tran 5.90e-12 9.665329e-09 0 5.90e-12
wrdata power.txt v(in_rise) v(in_fall) v(y_rise) v(y_fall) i(vcell_rise) i(vcell_fall) i(vin_rise) i(vin_fall)
.endc
.end
