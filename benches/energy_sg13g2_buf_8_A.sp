* sg13g2_buf_8 A energy, slew 0.1482 ns, load 2.08 pF, one copy on each input edge
* written by benches/make_power_benches.py for bench energy_sg13g2_buf_8_A from the tables of the cell step;
* edit the generator or benches/power_points.csv and rerun it, never this file
* cell sg13g2_buf_8, state A, slew_ns 0.1482, load_pf 2.08
* x_rise switches on in_rise and draws on vcell_rise alone, x_fall on in_fall and vcell_fall, each edge from the DC operating point
* the side inputs are tied to vdd and vss, so that their gate currents stay out of the copies' supply charge
* window by the cell step's energy rule for both input edges, maximum step rounded down and settling time up to 2 significant digits

.option reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-15 method=gear
vdd vdd 0 dc 1.2
vss vss 0 dc 0
vcell_rise cell_vdd_rise 0 dc 1.2
vcell_fall cell_vdd_fall 0 dc 1.2
vin_rise in_rise 0 pwl(0.000000e+00 0 3.100000e-10 0 3.209123e-10 0.024 3.361262e-10 0.048 3.474258e-10 0.072 3.567045e-10 0.096 3.647077e-10 0.12 3.718218e-10 0.144 3.782775e-10 0.168 3.842193e-10 0.192 3.897507e-10 0.216 3.949458e-10 0.24 3.998598e-10 0.264 4.045355e-10 0.288 4.090068e-10 0.312 4.132941e-10 0.336 4.174555e-10 0.36 4.215602e-10 0.384 4.256142e-10 0.408 4.296989e-10 0.432 4.338218e-10 0.456 4.379863e-10 0.48 4.421962e-10 0.504 4.464565e-10 0.528 4.507737e-10 0.552 4.551561e-10 0.576 4.596147e-10 0.6 4.641644e-10 0.624 4.688268e-10 0.648 4.736225e-10 0.672 4.785813e-10 0.696 4.837282e-10 0.72 4.890871e-10 0.744 4.946742e-10 0.768 5.004970e-10 0.792 5.064813e-10 0.816 5.123796e-10 0.84 5.182291e-10 0.864 5.241274e-10 0.888 5.301769e-10 0.912 5.364843e-10 0.936 5.431458e-10 0.96 5.502653e-10 0.984 5.579702e-10 1.008 5.664383e-10 1.032 5.759261e-10 1.056 5.868291e-10 1.08 5.998173e-10 1.104 6.161400e-10 1.128 6.386129e-10 1.152 6.762111e-10 1.176 7.132936e-10 1.2)
vin_fall in_fall 0 pwl(0.000000e+00 1.2 3.100000e-10 1.2 3.209123e-10 1.176 3.361262e-10 1.152 3.474258e-10 1.128 3.567045e-10 1.104 3.647077e-10 1.08 3.718218e-10 1.056 3.782775e-10 1.032 3.842193e-10 1.008 3.897507e-10 0.984 3.949458e-10 0.96 3.998598e-10 0.936 4.045355e-10 0.912 4.090068e-10 0.888 4.132941e-10 0.864 4.174555e-10 0.84 4.215602e-10 0.816 4.256142e-10 0.792 4.296989e-10 0.768 4.338218e-10 0.744 4.379863e-10 0.72 4.421962e-10 0.696 4.464565e-10 0.672 4.507737e-10 0.648 4.551561e-10 0.624 4.596147e-10 0.6 4.641644e-10 0.576 4.688268e-10 0.552 4.736225e-10 0.528 4.785813e-10 0.504 4.837282e-10 0.48 4.890871e-10 0.456 4.946742e-10 0.432 5.004970e-10 0.408 5.064813e-10 0.384 5.123796e-10 0.36 5.182291e-10 0.336 5.241274e-10 0.312 5.301769e-10 0.288 5.364843e-10 0.264 5.431458e-10 0.24 5.502653e-10 0.216 5.579702e-10 0.192 5.664383e-10 0.168 5.759261e-10 0.144 5.868291e-10 0.12 5.998173e-10 0.096 6.161400e-10 0.072 6.386129e-10 0.048 6.762111e-10 0.024 7.132936e-10 0)

x_rise y_rise in_rise cell_vdd_rise vss sg13g2_buf_8
cload_rise y_rise 0 2.080000e-12
x_fall y_fall in_fall cell_vdd_fall vss sg13g2_buf_8
cload_fall y_fall 0 2.080000e-12

.control
set wr_singlescale
set wr_vecnames
tran 3.10e-11 9.744627e-09 0 3.10e-11
wrdata power.txt v(in_rise) v(in_fall) v(y_rise) v(y_fall) i(vcell_rise) i(vcell_fall) i(vin_rise) i(vin_fall)
.endc
.end
