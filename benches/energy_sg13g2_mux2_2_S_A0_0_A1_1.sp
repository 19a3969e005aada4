* sg13g2_mux2_2 S.A0=0.A1=1 energy, slew 0.537 ns, load 0.52 pF, one copy on each input edge
* written by benches/make_power_benches.py for bench energy_sg13g2_mux2_2_S_A0_0_A1_1 from the tables of the cell step;
* edit the generator or benches/power_points.csv and rerun it, never this file
* cell sg13g2_mux2_2, state S.A0=0.A1=1, slew_ns 0.537, load_pf 0.52
* x_rise switches on in_rise and draws on vcell_rise alone, x_fall on in_fall and vcell_fall, each edge from the DC operating point
* the side inputs are tied to vdd and vss, so that their gate currents stay out of the copies' supply charge
* window by the cell step's energy rule for both input edges, maximum step rounded down and settling time up to 2 significant digits

.option reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-15 method=gear
vdd vdd 0 dc 1.2
vss vss 0 dc 0
vcell_rise cell_vdd_rise 0 dc 1.2
vcell_fall cell_vdd_fall 0 dc 1.2
vin_rise in_rise 0 pwl(0.000000e+00 0 3.100000e-10 0 3.495404e-10 0.024 4.046679e-10 0.048 4.456118e-10 0.072 4.792327e-10 0.096 5.082322e-10 0.12 5.340103e-10 0.144 5.574024e-10 0.168 5.789323e-10 0.192 5.989752e-10 0.216 6.177997e-10 0.24 6.356054e-10 0.264 6.525477e-10 0.288 6.687495e-10 0.312 6.842843e-10 0.336 6.993632e-10 0.36 7.142364e-10 0.384 7.289260e-10 0.408 7.437267e-10 0.432 7.586660e-10 0.456 7.737562e-10 0.48 7.890107e-10 0.504 8.044478e-10 0.528 8.200910e-10 0.552 8.359706e-10 0.576 8.521262e-10 0.6 8.686120e-10 0.624 8.855060e-10 0.648 9.028832e-10 0.672 9.208512e-10 0.696 9.395011e-10 0.72 9.589189e-10 0.744 9.791638e-10 0.768 1.000262e-09 0.792 1.021946e-09 0.816 1.043319e-09 0.84 1.064514e-09 0.864 1.085887e-09 0.888 1.107807e-09 0.912 1.130662e-09 0.936 1.154800e-09 0.96 1.180597e-09 0.984 1.208516e-09 1.008 1.239200e-09 1.032 1.273578e-09 1.056 1.313085e-09 1.08 1.360148e-09 1.104 1.419293e-09 1.128 1.500723e-09 1.152 1.636959e-09 1.176 1.771327e-09 1.2)
vin_fall in_fall 0 pwl(0.000000e+00 1.2 3.100000e-10 1.2 3.495404e-10 1.176 4.046679e-10 1.152 4.456118e-10 1.128 4.792327e-10 1.104 5.082322e-10 1.08 5.340103e-10 1.056 5.574024e-10 1.032 5.789323e-10 1.008 5.989752e-10 0.984 6.177997e-10 0.96 6.356054e-10 0.936 6.525477e-10 0.912 6.687495e-10 0.888 6.842843e-10 0.864 6.993632e-10 0.84 7.142364e-10 0.816 7.289260e-10 0.792 7.437267e-10 0.768 7.586660e-10 0.744 7.737562e-10 0.72 7.890107e-10 0.696 8.044478e-10 0.672 8.200910e-10 0.648 8.359706e-10 0.624 8.521262e-10 0.6 8.686120e-10 0.576 8.855060e-10 0.552 9.028832e-10 0.528 9.208512e-10 0.504 9.395011e-10 0.48 9.589189e-10 0.456 9.791638e-10 0.432 1.000262e-09 0.408 1.021946e-09 0.384 1.043319e-09 0.36 1.064514e-09 0.336 1.085887e-09 0.312 1.107807e-09 0.288 1.130662e-09 0.264 1.154800e-09 0.24 1.180597e-09 0.216 1.208516e-09 0.192 1.239200e-09 0.168 1.273578e-09 0.144 1.313085e-09 0.12 1.360148e-09 0.096 1.419293e-09 0.072 1.500723e-09 0.048 1.636959e-09 0.024 1.771327e-09 0)

x_rise y_rise vss vdd in_rise cell_vdd_rise vss sg13g2_mux2_2
cload_rise y_rise 0 5.200000e-13
x_fall y_fall vss vdd in_fall cell_vdd_fall vss sg13g2_mux2_2
cload_fall y_fall 0 5.200000e-13

.control
set wr_singlescale
set wr_vecnames
tran 3.10e-11 1.033766e-08 0 3.10e-11
wrdata power.txt v(in_rise) v(in_fall) v(y_rise) v(y_fall) i(vcell_rise) i(vcell_fall) i(vin_rise) i(vin_fall)
.endc
.end
