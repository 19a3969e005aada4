* sg13g2_xnor2_1 A.B=1 capacitance, slew 0.4332 ns, load 0.0936 pF, one copy on each input edge
* written by benches/make_power_benches.py for bench capacitance_sg13g2_xnor2_1_A_B_1 from the tables of the cell step;
* edit the generator or benches/power_points.csv and rerun it, never this file
* cell sg13g2_xnor2_1, state A.B=1, slew_ns 0.4332, load_pf 0.0936
* x_rise switches on in_rise and draws on vcell_rise alone, x_fall on in_fall and vcell_fall, each edge from the DC operating point
* the side inputs are tied to vdd and vss, so that their gate currents stay out of the copies' supply charge
* window by the cell step's energy rule for both input edges, maximum step rounded down and settling time up to 2 significant digits

.option reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-15 method=gear
vdd vdd 0 dc 1.2
vss vss 0 dc 0
vcell_rise cell_vdd_rise 0 dc 1.2
vcell_fall cell_vdd_fall 0 dc 1.2
vin_rise in_rise 0 pwl(0.000000e+00 0 1.500000e-10 0 1.818974e-10 0.024 2.263690e-10 0.048 2.593986e-10 0.072 2.865207e-10 0.096 3.099147e-10 0.12 3.307100e-10 0.144 3.495805e-10 0.168 3.669487e-10 0.192 3.831174e-10 0.216 3.983032e-10 0.24 4.126672e-10 0.264 4.263346e-10 0.288 4.394046e-10 0.312 4.519366e-10 0.336 4.641008e-10 0.36 4.760991e-10 0.384 4.879492e-10 0.408 4.998890e-10 0.432 5.119406e-10 0.456 5.241139e-10 0.48 5.364198e-10 0.504 5.488729e-10 0.528 5.614924e-10 0.552 5.743025e-10 0.576 5.873353e-10 0.6 6.006345e-10 0.624 6.142629e-10 0.648 6.282812e-10 0.672 6.427760e-10 0.696 6.578210e-10 0.72 6.734855e-10 0.744 6.898170e-10 0.768 7.068374e-10 0.792 7.243299e-10 0.816 7.415712e-10 0.84 7.586696e-10 0.864 7.759108e-10 0.888 7.935940e-10 0.912 8.120309e-10 0.936 8.315032e-10 0.96 8.523140e-10 0.984 8.748360e-10 1.008 8.995890e-10 1.032 9.273223e-10 1.056 9.591927e-10 1.08 9.971582e-10 1.104 1.044871e-09 1.128 1.110561e-09 1.152 1.220463e-09 1.176 1.328858e-09 1.2)
vin_fall in_fall 0 pwl(0.000000e+00 1.2 1.500000e-10 1.2 1.818974e-10 1.176 2.263690e-10 1.152 2.593986e-10 1.128 2.865207e-10 1.104 3.099147e-10 1.08 3.307100e-10 1.056 3.495805e-10 1.032 3.669487e-10 1.008 3.831174e-10 0.984 3.983032e-10 0.96 4.126672e-10 0.936 4.263346e-10 0.912 4.394046e-10 0.888 4.519366e-10 0.864 4.641008e-10 0.84 4.760991e-10 0.816 4.879492e-10 0.792 4.998890e-10 0.768 5.119406e-10 0.744 5.241139e-10 0.72 5.364198e-10 0.696 5.488729e-10 0.672 5.614924e-10 0.648 5.743025e-10 0.624 5.873353e-10 0.6 6.006345e-10 0.576 6.142629e-10 0.552 6.282812e-10 0.528 6.427760e-10 0.504 6.578210e-10 0.48 6.734855e-10 0.456 6.898170e-10 0.432 7.068374e-10 0.408 7.243299e-10 0.384 7.415712e-10 0.36 7.586696e-10 0.336 7.759108e-10 0.312 7.935940e-10 0.288 8.120309e-10 0.264 8.315032e-10 0.24 8.523140e-10 0.216 8.748360e-10 0.192 8.995890e-10 0.168 9.273223e-10 0.144 9.591927e-10 0.12 9.971582e-10 0.096 1.044871e-09 0.072 1.110561e-09 0.048 1.220463e-09 0.024 1.328858e-09 0)

x_rise y_rise in_rise vdd cell_vdd_rise vss sg13g2_xnor2_1
cload_rise y_rise 0 9.360000e-14
x_fall y_fall in_fall vdd cell_vdd_fall vss sg13g2_xnor2_1
cload_fall y_fall 0 9.360000e-14

.control
set wr_singlescale
set wr_vecnames
tran 1.50e-11 6.358858e-09 0 1.50e-11
wrdata power.txt v(in_rise) v(in_fall) v(y_rise) v(y_fall) i(vcell_rise) i(vcell_fall) i(vin_rise) i(vin_fall)
.endc
.end
