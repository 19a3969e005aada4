* sg13g2_xnor2_1 A.B=1 energy, slew 2.0926 ns, load 0.22 pF, one copy on each input edge
* written by benches/make_power_benches.py for bench energy_sg13g2_xnor2_1_A_B_1 from the tables of the cell step;
* edit the generator or benches/power_points.csv and rerun it, never this file
* cell sg13g2_xnor2_1, state A.B=1, slew_ns 2.0926, load_pf 0.22
* x_rise switches on in_rise and draws on vcell_rise alone, x_fall on in_fall and vcell_fall, each edge from the DC operating point
* the side inputs are tied to vdd and vss, so that their gate currents stay out of the copies' supply charge
* window by the cell step's energy rule for both input edges, maximum step rounded down and settling time up to 2 significant digits

.option reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-15 method=gear
vdd vdd 0 dc 1.2
vss vss 0 dc 0
vcell_rise cell_vdd_rise 0 dc 1.2
vcell_fall cell_vdd_fall 0 dc 1.2
vin_rise in_rise 0 pwl(0.000000e+00 0 3.500000e-10 0 5.040825e-10 0.024 7.189051e-10 0.048 8.784568e-10 0.072 1.009472e-09 0.096 1.122478e-09 0.12 1.222931e-09 0.144 1.314086e-09 0.168 1.397985e-09 0.192 1.476088e-09 0.216 1.549444e-09 0.24 1.618830e-09 0.264 1.684852e-09 0.288 1.747987e-09 0.312 1.808524e-09 0.336 1.867284e-09 0.36 1.925242e-09 0.384 1.982485e-09 0.408 2.040161e-09 0.432 2.098377e-09 0.456 2.157181e-09 0.48 2.216625e-09 0.504 2.276781e-09 0.528 2.337740e-09 0.552 2.399620e-09 0.576 2.462576e-09 0.6 2.526818e-09 0.624 2.592651e-09 0.648 2.660368e-09 0.672 2.730386e-09 0.696 2.803061e-09 0.72 2.878730e-09 0.744 2.957620e-09 0.768 3.039838e-09 0.792 3.124337e-09 0.816 3.207622e-09 0.84 3.290217e-09 0.864 3.373502e-09 0.888 3.458922e-09 0.912 3.547982e-09 0.936 3.642044e-09 0.96 3.742572e-09 0.984 3.851366e-09 1.008 3.970937e-09 1.032 4.104905e-09 1.056 4.258857e-09 1.08 4.442251e-09 1.104 4.672729e-09 1.128 4.990050e-09 1.152 5.520940e-09 1.176 6.044549e-09 1.2)
vin_fall in_fall 0 pwl(0.000000e+00 1.2 3.500000e-10 1.2 5.040825e-10 1.176 7.189051e-10 1.152 8.784568e-10 1.128 1.009472e-09 1.104 1.122478e-09 1.08 1.222931e-09 1.056 1.314086e-09 1.032 1.397985e-09 1.008 1.476088e-09 0.984 1.549444e-09 0.96 1.618830e-09 0.936 1.684852e-09 0.912 1.747987e-09 0.888 1.808524e-09 0.864 1.867284e-09 0.84 1.925242e-09 0.816 1.982485e-09 0.792 2.040161e-09 0.768 2.098377e-09 0.744 2.157181e-09 0.72 2.216625e-09 0.696 2.276781e-09 0.672 2.337740e-09 0.648 2.399620e-09 0.624 2.462576e-09 0.6 2.526818e-09 0.576 2.592651e-09 0.552 2.660368e-09 0.528 2.730386e-09 0.504 2.803061e-09 0.48 2.878730e-09 0.456 2.957620e-09 0.432 3.039838e-09 0.408 3.124337e-09 0.384 3.207622e-09 0.36 3.290217e-09 0.336 3.373502e-09 0.312 3.458922e-09 0.288 3.547982e-09 0.264 3.642044e-09 0.24 3.742572e-09 0.216 3.851366e-09 0.192 3.970937e-09 0.168 4.104905e-09 0.144 4.258857e-09 0.12 4.442251e-09 0.096 4.672729e-09 0.072 4.990050e-09 0.048 5.520940e-09 0.024 6.044549e-09 0)

x_rise y_rise in_rise vdd cell_vdd_rise vss sg13g2_xnor2_1
cload_rise y_rise 0 2.200000e-13
x_fall y_fall in_fall vdd cell_vdd_fall vss sg13g2_xnor2_1
cload_fall y_fall 0 2.200000e-13

.control
set wr_singlescale
set wr_vecnames
tran 3.50e-11 1.638122e-08 0 3.50e-11
wrdata power.txt v(in_rise) v(in_fall) v(y_rise) v(y_fall) i(vcell_rise) i(vcell_fall) i(vin_rise) i(vin_fall)
.endc
.end
