* sg13g2_nand2_1 A.B=1 energy, slew 1.0556 ns, load 0.26 pF, one copy on each input edge
* written by benches/make_power_benches.py for bench energy_sg13g2_nand2_1_A_B_1 from the tables of the cell step;
* edit the generator or benches/power_points.csv and rerun it, never this file
* cell sg13g2_nand2_1, state A.B=1, slew_ns 1.0556, load_pf 0.26
* x_rise switches on in_rise and draws on vcell_rise alone, x_fall on in_fall and vcell_fall, each edge from the DC operating point
* the side inputs are tied to vdd and vss, so that their gate currents stay out of the copies' supply charge
* window by the cell step's energy rule for both input edges, maximum step rounded down and settling time up to 2 significant digits

.option reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-15 method=gear
vdd vdd 0 dc 1.2
vss vss 0 dc 0
vcell_rise cell_vdd_rise 0 dc 1.2
vcell_fall cell_vdd_fall 0 dc 1.2
vin_rise in_rise 0 pwl(0.000000e+00 0 4.700000e-10 0 5.477261e-10 0.024 6.560920e-10 0.048 7.365770e-10 0.072 8.026668e-10 0.096 8.596721e-10 0.12 9.103449e-10 0.144 9.563278e-10 0.168 9.986498e-10 0.192 1.038049e-09 0.216 1.075053e-09 0.24 1.110054e-09 0.264 1.143358e-09 0.288 1.175207e-09 0.312 1.205744e-09 0.336 1.235385e-09 0.36 1.264622e-09 0.384 1.293498e-09 0.408 1.322592e-09 0.432 1.351959e-09 0.456 1.381622e-09 0.48 1.411608e-09 0.504 1.441954e-09 0.528 1.472704e-09 0.552 1.503919e-09 0.576 1.535677e-09 0.6 1.568084e-09 0.624 1.601293e-09 0.648 1.635452e-09 0.672 1.670772e-09 0.696 1.707433e-09 0.72 1.745603e-09 0.744 1.785399e-09 0.768 1.826873e-09 0.792 1.869498e-09 0.816 1.911511e-09 0.84 1.953175e-09 0.864 1.995188e-09 0.888 2.038278e-09 0.912 2.083204e-09 0.936 2.130653e-09 0.96 2.181364e-09 0.984 2.236244e-09 1.008 2.296561e-09 1.032 2.364140e-09 1.056 2.441800e-09 1.08 2.534313e-09 1.104 2.650576e-09 1.128 2.810646e-09 1.152 3.078451e-09 1.176 3.342582e-09 1.2)
vin_fall in_fall 0 pwl(0.000000e+00 1.2 4.700000e-10 1.2 5.477261e-10 1.176 6.560920e-10 1.152 7.365770e-10 1.128 8.026668e-10 1.104 8.596721e-10 1.08 9.103449e-10 1.056 9.563278e-10 1.032 9.986498e-10 1.008 1.038049e-09 0.984 1.075053e-09 0.96 1.110054e-09 0.936 1.143358e-09 0.912 1.175207e-09 0.888 1.205744e-09 0.864 1.235385e-09 0.84 1.264622e-09 0.816 1.293498e-09 0.792 1.322592e-09 0.768 1.351959e-09 0.744 1.381622e-09 0.72 1.411608e-09 0.696 1.441954e-09 0.672 1.472704e-09 0.648 1.503919e-09 0.624 1.535677e-09 0.6 1.568084e-09 0.576 1.601293e-09 0.552 1.635452e-09 0.528 1.670772e-09 0.504 1.707433e-09 0.48 1.745603e-09 0.456 1.785399e-09 0.432 1.826873e-09 0.408 1.869498e-09 0.384 1.911511e-09 0.36 1.953175e-09 0.336 1.995188e-09 0.312 2.038278e-09 0.288 2.083204e-09 0.264 2.130653e-09 0.24 2.181364e-09 0.216 2.236244e-09 0.192 2.296561e-09 0.168 2.364140e-09 0.144 2.441800e-09 0.12 2.534313e-09 0.096 2.650576e-09 0.072 2.810646e-09 0.048 3.078451e-09 0.024 3.342582e-09 0)

x_rise y_rise in_rise vdd cell_vdd_rise vss sg13g2_nand2_1
cload_rise y_rise 0 2.600000e-13
x_fall y_fall in_fall vdd cell_vdd_fall vss sg13g2_nand2_1
cload_fall y_fall 0 2.600000e-13

.control
set wr_singlescale
set wr_vecnames
tran 4.70e-11 1.553125e-08 0 4.70e-11
wrdata power.txt v(in_rise) v(in_fall) v(y_rise) v(y_fall) i(vcell_rise) i(vcell_fall) i(vin_rise) i(vin_fall)
.endc
.end
