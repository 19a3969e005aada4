* sg13g2_nor3_1 A.B=0.C=0 capacitance, slew 0.0446 ns, load 0.0159 pF, one copy on each input edge
* written by benches/make_power_benches.py for bench capacitance_sg13g2_nor3_1_A_B_0_C_0 from the tables of the cell step;
* edit the generator or benches/power_points.csv and rerun it, never this file
* cell sg13g2_nor3_1, state A.B=0.C=0, slew_ns 0.0446, load_pf 0.0159
* x_rise switches on in_rise and draws on vcell_rise alone, x_fall on in_fall and vcell_fall, each edge from the DC operating point
* the side inputs are tied to vdd and vss, so that their gate currents stay out of the copies' supply charge
* window by the cell step's energy rule for both input edges, maximum step rounded down and settling time up to 2 significant digits

.option reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-15 method=gear
vdd vdd 0 dc 1.2
vss vss 0 dc 0
vcell_rise cell_vdd_rise 0 dc 1.2
vcell_fall cell_vdd_fall 0 dc 1.2
vin_rise in_rise 0 pwl(0.000000e+00 0 2.500000e-11 0 2.828399e-11 0.024 3.286255e-11 0.048 3.626311e-11 0.072 3.905546e-11 0.096 4.146398e-11 0.12 4.360495e-11 0.144 4.554776e-11 0.168 4.733590e-11 0.192 4.900055e-11 0.216 5.056399e-11 0.24 5.204283e-11 0.264 5.344996e-11 0.288 5.479558e-11 0.312 5.608581e-11 0.336 5.733817e-11 0.36 5.857345e-11 0.384 5.979348e-11 0.408 6.102274e-11 0.432 6.226351e-11 0.456 6.351681e-11 0.48 6.478375e-11 0.504 6.606587e-11 0.528 6.736510e-11 0.552 6.868396e-11 0.576 7.002575e-11 0.6 7.139496e-11 0.624 7.279807e-11 0.648 7.424133e-11 0.672 7.573364e-11 0.696 7.728259e-11 0.72 7.889532e-11 0.744 8.057673e-11 0.768 8.232906e-11 0.792 8.413000e-11 0.816 8.590507e-11 0.84 8.766543e-11 0.864 8.944050e-11 0.888 9.126106e-11 0.912 9.315923e-11 0.936 9.516399e-11 0.96 9.730657e-11 0.984 9.962531e-11 1.008 1.021737e-10 1.032 1.050290e-10 1.056 1.083102e-10 1.08 1.122190e-10 1.104 1.171312e-10 1.128 1.238943e-10 1.152 1.352093e-10 1.176 1.463690e-10 1.2)
vin_fall in_fall 0 pwl(0.000000e+00 1.2 2.500000e-11 1.2 2.828399e-11 1.176 3.286255e-11 1.152 3.626311e-11 1.128 3.905546e-11 1.104 4.146398e-11 1.08 4.360495e-11 1.056 4.554776e-11 1.032 4.733590e-11 1.008 4.900055e-11 0.984 5.056399e-11 0.96 5.204283e-11 0.936 5.344996e-11 0.912 5.479558e-11 0.888 5.608581e-11 0.864 5.733817e-11 0.84 5.857345e-11 0.816 5.979348e-11 0.792 6.102274e-11 0.768 6.226351e-11 0.744 6.351681e-11 0.72 6.478375e-11 0.696 6.606587e-11 0.672 6.736510e-11 0.648 6.868396e-11 0.624 7.002575e-11 0.6 7.139496e-11 0.576 7.279807e-11 0.552 7.424133e-11 0.528 7.573364e-11 0.504 7.728259e-11 0.48 7.889532e-11 0.456 8.057673e-11 0.432 8.232906e-11 0.408 8.413000e-11 0.384 8.590507e-11 0.36 8.766543e-11 0.336 8.944050e-11 0.312 9.126106e-11 0.288 9.315923e-11 0.264 9.516399e-11 0.24 9.730657e-11 0.216 9.962531e-11 0.192 1.021737e-10 0.168 1.050290e-10 0.144 1.083102e-10 0.12 1.122190e-10 0.096 1.171312e-10 0.072 1.238943e-10 0.048 1.352093e-10 0.024 1.463690e-10 0)

x_rise y_rise in_rise vss vss cell_vdd_rise vss sg13g2_nor3_1
cload_rise y_rise 0 1.590000e-14
x_fall y_fall in_fall vss vss cell_vdd_fall vss sg13g2_nor3_1
cload_fall y_fall 0 1.590000e-14

.control
set wr_singlescale
set wr_vecnames
tran 2.50e-12 5.327202e-09 0 2.50e-12
wrdata power.txt v(in_rise) v(in_fall) v(y_rise) v(y_fall) i(vcell_rise) i(vcell_fall) i(vin_rise) i(vin_fall)
.endc
.end
