* sg13g2_inv_1 A energy, slew 0.4332 ns, load 0.26 pF, one copy on each input edge
* written by benches/make_power_benches.py for bench energy_sg13g2_inv_1_A from the tables of the cell step;
* edit the generator or benches/power_points.csv and rerun it, never this file
* cell sg13g2_inv_1, state A, slew_ns 0.4332, load_pf 0.26
* x_rise switches on in_rise and draws on vcell_rise alone, x_fall on in_fall and vcell_fall, each edge from the DC operating point
* the side inputs are tied to vdd and vss, so that their gate currents stay out of the copies' supply charge
* window by the cell step's energy rule for both input edges, maximum step rounded down and settling time up to 2 significant digits

.option reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-15 method=gear
vdd vdd 0 dc 1.2
vss vss 0 dc 0
vcell_rise cell_vdd_rise 0 dc 1.2
vcell_fall cell_vdd_fall 0 dc 1.2
vin_rise in_rise 0 pwl(0.000000e+00 0 3.100000e-10 0 3.418974e-10 0.024 3.863690e-10 0.048 4.193986e-10 0.072 4.465207e-10 0.096 4.699147e-10 0.12 4.907100e-10 0.144 5.095805e-10 0.168 5.269487e-10 0.192 5.431174e-10 0.216 5.583032e-10 0.24 5.726672e-10 0.264 5.863346e-10 0.288 5.994046e-10 0.312 6.119366e-10 0.336 6.241008e-10 0.36 6.360991e-10 0.384 6.479492e-10 0.408 6.598890e-10 0.432 6.719406e-10 0.456 6.841139e-10 0.48 6.964198e-10 0.504 7.088729e-10 0.528 7.214924e-10 0.552 7.343025e-10 0.576 7.473353e-10 0.6 7.606345e-10 0.624 7.742629e-10 0.648 7.882812e-10 0.672 8.027760e-10 0.696 8.178210e-10 0.72 8.334855e-10 0.744 8.498170e-10 0.768 8.668374e-10 0.792 8.843299e-10 0.816 9.015712e-10 0.84 9.186696e-10 0.864 9.359108e-10 0.888 9.535940e-10 0.912 9.720309e-10 0.936 9.915032e-10 0.96 1.012314e-09 0.984 1.034836e-09 1.008 1.059589e-09 1.032 1.087322e-09 1.056 1.119193e-09 1.08 1.157158e-09 1.104 1.204871e-09 1.128 1.270561e-09 1.152 1.380463e-09 1.176 1.488858e-09 1.2)
vin_fall in_fall 0 pwl(0.000000e+00 1.2 3.100000e-10 1.2 3.418974e-10 1.176 3.863690e-10 1.152 4.193986e-10 1.128 4.465207e-10 1.104 4.699147e-10 1.08 4.907100e-10 1.056 5.095805e-10 1.032 5.269487e-10 1.008 5.431174e-10 0.984 5.583032e-10 0.96 5.726672e-10 0.936 5.863346e-10 0.912 5.994046e-10 0.888 6.119366e-10 0.864 6.241008e-10 0.84 6.360991e-10 0.816 6.479492e-10 0.792 6.598890e-10 0.768 6.719406e-10 0.744 6.841139e-10 0.72 6.964198e-10 0.696 7.088729e-10 0.672 7.214924e-10 0.648 7.343025e-10 0.624 7.473353e-10 0.6 7.606345e-10 0.576 7.742629e-10 0.552 7.882812e-10 0.528 8.027760e-10 0.504 8.178210e-10 0.48 8.334855e-10 0.456 8.498170e-10 0.432 8.668374e-10 0.408 8.843299e-10 0.384 9.015712e-10 0.36 9.186696e-10 0.336 9.359108e-10 0.312 9.535940e-10 0.288 9.720309e-10 0.264 9.915032e-10 0.24 1.012314e-09 0.216 1.034836e-09 0.192 1.059589e-09 0.168 1.087322e-09 0.144 1.119193e-09 0.12 1.157158e-09 0.096 1.204871e-09 0.072 1.270561e-09 0.048 1.380463e-09 0.024 1.488858e-09 0)

x_rise y_rise in_rise cell_vdd_rise vss sg13g2_inv_1
cload_rise y_rise 0 2.600000e-13
x_fall y_fall in_fall cell_vdd_fall vss sg13g2_inv_1
cload_fall y_fall 0 2.600000e-13

.control
set wr_singlescale
set wr_vecnames
tran 3.10e-11 1.024119e-08 0 3.10e-11
wrdata power.txt v(in_rise) v(in_fall) v(y_rise) v(y_fall) i(vcell_rise) i(vcell_fall) i(vin_rise) i(vin_fall)
.endc
.end
