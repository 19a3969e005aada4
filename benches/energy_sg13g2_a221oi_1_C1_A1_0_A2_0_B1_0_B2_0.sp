* sg13g2_a221oi_1 C1.A1=0.A2=0.B1=0.B2=0 energy, slew 0.0706 ns, load 0.26 pF, one copy on each input edge
* written by benches/make_power_benches.py for bench energy_sg13g2_a221oi_1_C1_A1_0_A2_0_B1_0_B2_0 from the tables of the cell step;
* edit the generator or benches/power_points.csv and rerun it, never this file
* cell sg13g2_a221oi_1, state C1.A1=0.A2=0.B1=0.B2=0, slew_ns 0.0706, load_pf 0.26
* x_rise switches on in_rise and draws on vcell_rise alone, x_fall on in_fall and vcell_fall, each edge from the DC operating point
* the side inputs are tied to vdd and vss, so that their gate currents stay out of the copies' supply charge
* window by the cell step's energy rule for both input edges, maximum step rounded down and settling time up to 2 significant digits

.option reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-15 method=gear
vdd vdd 0 dc 1.2
vss vss 0 dc 0
vcell_rise cell_vdd_rise 0 dc 1.2
vcell_fall cell_vdd_fall 0 dc 1.2
vin_rise in_rise 0 pwl(0.000000e+00 0 3.100000e-10 0 3.151984e-10 0.024 3.224461e-10 0.048 3.278290e-10 0.072 3.322492e-10 0.096 3.360618e-10 0.12 3.394509e-10 0.144 3.425263e-10 0.168 3.453568e-10 0.192 3.479919e-10 0.216 3.504668e-10 0.24 3.528077e-10 0.264 3.550351e-10 0.288 3.571652e-10 0.312 3.592076e-10 0.336 3.611900e-10 0.36 3.631454e-10 0.384 3.650767e-10 0.408 3.670225e-10 0.432 3.689866e-10 0.456 3.709706e-10 0.48 3.729761e-10 0.504 3.750056e-10 0.528 3.770622e-10 0.552 3.791500e-10 0.576 3.812739e-10 0.6 3.834414e-10 0.624 3.856624e-10 0.648 3.879470e-10 0.672 3.903093e-10 0.696 3.927612e-10 0.72 3.953141e-10 0.744 3.979757e-10 0.768 4.007496e-10 0.792 4.036004e-10 0.816 4.064103e-10 0.84 4.091968e-10 0.864 4.120067e-10 0.888 4.148886e-10 0.912 4.178933e-10 0.936 4.210668e-10 0.96 4.244584e-10 0.984 4.281289e-10 1.008 4.321629e-10 1.032 4.366827e-10 1.056 4.418767e-10 1.08 4.480641e-10 1.104 4.558400e-10 1.128 4.665457e-10 1.152 4.844568e-10 1.176 5.021223e-10 1.2)
vin_fall in_fall 0 pwl(0.000000e+00 1.2 3.100000e-10 1.2 3.151984e-10 1.176 3.224461e-10 1.152 3.278290e-10 1.128 3.322492e-10 1.104 3.360618e-10 1.08 3.394509e-10 1.056 3.425263e-10 1.032 3.453568e-10 1.008 3.479919e-10 0.984 3.504668e-10 0.96 3.528077e-10 0.936 3.550351e-10 0.912 3.571652e-10 0.888 3.592076e-10 0.864 3.611900e-10 0.84 3.631454e-10 0.816 3.650767e-10 0.792 3.670225e-10 0.768 3.689866e-10 0.744 3.709706e-10 0.72 3.729761e-10 0.696 3.750056e-10 0.672 3.770622e-10 0.648 3.791500e-10 0.624 3.812739e-10 0.6 3.834414e-10 0.576 3.856624e-10 0.552 3.879470e-10 0.528 3.903093e-10 0.504 3.927612e-10 0.48 3.953141e-10 0.456 3.979757e-10 0.432 4.007496e-10 0.408 4.036004e-10 0.384 4.064103e-10 0.36 4.091968e-10 0.336 4.120067e-10 0.312 4.148886e-10 0.288 4.178933e-10 0.264 4.210668e-10 0.24 4.244584e-10 0.216 4.281289e-10 0.192 4.321629e-10 0.168 4.366827e-10 0.144 4.418767e-10 0.12 4.480641e-10 0.096 4.558400e-10 0.072 4.665457e-10 0.048 4.844568e-10 0.024 5.021223e-10 0)

x_rise y_rise vss vss vss vss in_rise cell_vdd_rise vss sg13g2_a221oi_1
cload_rise y_rise 0 2.600000e-13
x_fall y_fall vss vss vss vss in_fall cell_vdd_fall vss sg13g2_a221oi_1
cload_fall y_fall 0 2.600000e-13

.control
set wr_singlescale
set wr_vecnames
tran 3.10e-11 1.932946e-08 0 3.10e-11
wrdata power.txt v(in_rise) v(in_fall) v(y_rise) v(y_fall) i(vcell_rise) i(vcell_fall) i(vin_rise) i(vin_fall)
.endc
.end
