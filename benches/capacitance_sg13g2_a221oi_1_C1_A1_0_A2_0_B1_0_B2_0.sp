* sg13g2_a221oi_1 C1.A1=0.A2=0.B1=0.B2=0 capacitance, slew 0.537 ns, load 0.132 pF, one copy on each input edge
* written by benches/make_power_benches.py for bench capacitance_sg13g2_a221oi_1_C1_A1_0_A2_0_B1_0_B2_0 from the tables of the cell step;
* edit the generator or benches/power_points.csv and rerun it, never this file
* cell sg13g2_a221oi_1, state C1.A1=0.A2=0.B1=0.B2=0, slew_ns 0.537, load_pf 0.132
* x_rise switches on in_rise and draws on vcell_rise alone, x_fall on in_fall and vcell_fall, each edge from the DC operating point
* the side inputs are tied to vdd and vss, so that their gate currents stay out of the copies' supply charge
* window by the cell step's energy rule for both input edges, maximum step rounded down and settling time up to 2 significant digits

.option reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-15 method=gear
vdd vdd 0 dc 1.2
vss vss 0 dc 0
vcell_rise cell_vdd_rise 0 dc 1.2
vcell_fall cell_vdd_fall 0 dc 1.2
vin_rise in_rise 0 pwl(0.000000e+00 0 1.800000e-10 0 2.195404e-10 0.024 2.746679e-10 0.048 3.156118e-10 0.072 3.492327e-10 0.096 3.782322e-10 0.12 4.040103e-10 0.144 4.274024e-10 0.168 4.489323e-10 0.192 4.689752e-10 0.216 4.877997e-10 0.24 5.056054e-10 0.264 5.225477e-10 0.288 5.387495e-10 0.312 5.542843e-10 0.336 5.693632e-10 0.36 5.842364e-10 0.384 5.989260e-10 0.408 6.137267e-10 0.432 6.286660e-10 0.456 6.437562e-10 0.48 6.590107e-10 0.504 6.744478e-10 0.528 6.900910e-10 0.552 7.059706e-10 0.576 7.221262e-10 0.6 7.386120e-10 0.624 7.555060e-10 0.648 7.728832e-10 0.672 7.908512e-10 0.696 8.095011e-10 0.72 8.289189e-10 0.744 8.491638e-10 0.768 8.702624e-10 0.792 8.919464e-10 0.816 9.133189e-10 0.84 9.345142e-10 0.864 9.558867e-10 0.888 9.778070e-10 0.912 1.000662e-09 0.936 1.024800e-09 0.96 1.050597e-09 0.984 1.078516e-09 1.008 1.109200e-09 1.032 1.143578e-09 1.056 1.183085e-09 1.08 1.230148e-09 1.104 1.289293e-09 1.128 1.370723e-09 1.152 1.506959e-09 1.176 1.641327e-09 1.2)
vin_fall in_fall 0 pwl(0.000000e+00 1.2 1.800000e-10 1.2 2.195404e-10 1.176 2.746679e-10 1.152 3.156118e-10 1.128 3.492327e-10 1.104 3.782322e-10 1.08 4.040103e-10 1.056 4.274024e-10 1.032 4.489323e-10 1.008 4.689752e-10 0.984 4.877997e-10 0.96 5.056054e-10 0.936 5.225477e-10 0.912 5.387495e-10 0.888 5.542843e-10 0.864 5.693632e-10 0.84 5.842364e-10 0.816 5.989260e-10 0.792 6.137267e-10 0.768 6.286660e-10 0.744 6.437562e-10 0.72 6.590107e-10 0.696 6.744478e-10 0.672 6.900910e-10 0.648 7.059706e-10 0.624 7.221262e-10 0.6 7.386120e-10 0.576 7.555060e-10 0.552 7.728832e-10 0.528 7.908512e-10 0.504 8.095011e-10 0.48 8.289189e-10 0.456 8.491638e-10 0.432 8.702624e-10 0.408 8.919464e-10 0.384 9.133189e-10 0.36 9.345142e-10 0.336 9.558867e-10 0.312 9.778070e-10 0.288 1.000662e-09 0.264 1.024800e-09 0.24 1.050597e-09 0.216 1.078516e-09 0.192 1.109200e-09 0.168 1.143578e-09 0.144 1.183085e-09 0.12 1.230148e-09 0.096 1.289293e-09 0.072 1.370723e-09 0.048 1.506959e-09 0.024 1.641327e-09 0)

x_rise y_rise vss vss vss vss in_rise cell_vdd_rise vss sg13g2_a221oi_1
cload_rise y_rise 0 1.320000e-13
x_fall y_fall vss vss vss vss in_fall cell_vdd_fall vss sg13g2_a221oi_1
cload_fall y_fall 0 1.320000e-13

.control
set wr_singlescale
set wr_vecnames
tran 1.80e-11 1.118733e-08 0 1.80e-11
wrdata power.txt v(in_rise) v(in_fall) v(y_rise) v(y_fall) i(vcell_rise) i(vcell_fall) i(vin_rise) i(vin_fall)
.endc
.end
