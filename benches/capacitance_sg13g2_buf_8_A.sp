* sg13g2_buf_8 A capacitance, slew 0.8482 ns, load 0.2704 pF, one copy on each input edge
* written by benches/make_power_benches.py for bench capacitance_sg13g2_buf_8_A from the tables of the cell step;
* edit the generator or benches/power_points.csv and rerun it, never this file
* cell sg13g2_buf_8, state A, slew_ns 0.8482, load_pf 0.2704
* x_rise switches on in_rise and draws on vcell_rise alone, x_fall on in_fall and vcell_fall, each edge from the DC operating point
* the side inputs are tied to vdd and vss, so that their gate currents stay out of the copies' supply charge
* window by the cell step's energy rule for both input edges, maximum step rounded down and settling time up to 2 significant digits

.option reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-15 method=gear
vdd vdd 0 dc 1.2
vss vss 0 dc 0
vcell_rise cell_vdd_rise 0 dc 1.2
vcell_fall cell_vdd_fall 0 dc 1.2
vin_rise in_rise 0 pwl(0.000000e+00 0 4.900000e-11 0 1.114548e-10 0.024 1.985294e-10 0.048 2.632010e-10 0.072 3.163058e-10 0.096 3.621109e-10 0.12 4.028278e-10 0.144 4.397761e-10 0.168 4.737828e-10 0.192 5.054409e-10 0.216 5.351744e-10 0.24 5.632989e-10 0.264 5.900595e-10 0.288 6.156505e-10 0.312 6.401879e-10 0.336 6.640053e-10 0.36 6.874978e-10 0.384 7.107002e-10 0.408 7.340782e-10 0.432 7.576751e-10 0.456 7.815102e-10 0.48 8.056049e-10 0.504 8.299881e-10 0.528 8.546969e-10 0.552 8.797789e-10 0.576 9.052969e-10 0.6 9.313365e-10 0.624 9.580208e-10 0.648 9.854684e-10 0.672 1.013849e-09 0.696 1.043307e-09 0.72 1.073978e-09 0.744 1.105955e-09 0.768 1.139280e-09 0.792 1.173531e-09 0.816 1.207289e-09 0.84 1.240767e-09 0.864 1.274525e-09 0.888 1.309149e-09 0.912 1.345248e-09 0.936 1.383374e-09 0.96 1.424122e-09 0.984 1.468220e-09 1.008 1.516685e-09 1.032 1.570987e-09 1.056 1.633389e-09 1.08 1.707725e-09 1.104 1.801145e-09 1.128 1.929766e-09 1.152 2.144953e-09 1.176 2.357189e-09 1.2)
vin_fall in_fall 0 pwl(0.000000e+00 1.2 4.900000e-11 1.2 1.114548e-10 1.176 1.985294e-10 1.152 2.632010e-10 1.128 3.163058e-10 1.104 3.621109e-10 1.08 4.028278e-10 1.056 4.397761e-10 1.032 4.737828e-10 1.008 5.054409e-10 0.984 5.351744e-10 0.96 5.632989e-10 0.936 5.900595e-10 0.912 6.156505e-10 0.888 6.401879e-10 0.864 6.640053e-10 0.84 6.874978e-10 0.816 7.107002e-10 0.792 7.340782e-10 0.768 7.576751e-10 0.744 7.815102e-10 0.72 8.056049e-10 0.696 8.299881e-10 0.672 8.546969e-10 0.648 8.797789e-10 0.624 9.052969e-10 0.6 9.313365e-10 0.576 9.580208e-10 0.552 9.854684e-10 0.528 1.013849e-09 0.504 1.043307e-09 0.48 1.073978e-09 0.456 1.105955e-09 0.432 1.139280e-09 0.408 1.173531e-09 0.384 1.207289e-09 0.36 1.240767e-09 0.336 1.274525e-09 0.312 1.309149e-09 0.288 1.345248e-09 0.264 1.383374e-09 0.24 1.424122e-09 0.216 1.468220e-09 0.192 1.516685e-09 0.168 1.570987e-09 0.144 1.633389e-09 0.12 1.707725e-09 0.096 1.801145e-09 0.072 1.929766e-09 0.048 2.144953e-09 0.024 2.357189e-09 0)

x_rise y_rise in_rise cell_vdd_rise vss sg13g2_buf_8
cload_rise y_rise 0 2.704000e-13
x_fall y_fall in_fall cell_vdd_fall vss sg13g2_buf_8
cload_fall y_fall 0 2.704000e-13

.control
set wr_singlescale
set wr_vecnames
tran 4.90e-12 7.454822e-09 0 4.90e-12
wrdata power.txt v(in_rise) v(in_fall) v(y_rise) v(y_fall) i(vcell_rise) i(vcell_fall) i(vin_rise) i(vin_fall)
.endc
.end
