* sg13g2_nor3_1 A.B=0.C=0 energy, slew 0.2258 ns, load 0.22 pF, one copy on each input edge
* written by benches/make_power_benches.py for bench energy_sg13g2_nor3_1_A_B_0_C_0 from the tables of the cell step;
* edit the generator or benches/power_points.csv and rerun it, never this file
* cell sg13g2_nor3_1, state A.B=0.C=0, slew_ns 0.2258, load_pf 0.22
* x_rise switches on in_rise and draws on vcell_rise alone, x_fall on in_fall and vcell_fall, each edge from the DC operating point
* the side inputs are tied to vdd and vss, so that their gate currents stay out of the copies' supply charge
* window by the cell step's energy rule for both input edges, maximum step rounded down and settling time up to 2 significant digits

.option reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-15 method=gear
vdd vdd 0 dc 1.2
vss vss 0 dc 0
vcell_rise cell_vdd_rise 0 dc 1.2
vcell_fall cell_vdd_fall 0 dc 1.2
vin_rise in_rise 0 pwl(0.000000e+00 0 2.500000e-10 0 2.666261e-10 0.024 2.898063e-10 0.048 3.070226e-10 0.072 3.211597e-10 0.096 3.333535e-10 0.12 3.441928e-10 0.144 3.540288e-10 0.168 3.630818e-10 0.192 3.715095e-10 0.216 3.794249e-10 0.24 3.869119e-10 0.264 3.940359e-10 0.288 4.008485e-10 0.312 4.073806e-10 0.336 4.137211e-10 0.36 4.199750e-10 0.384 4.261517e-10 0.408 4.323752e-10 0.432 4.386570e-10 0.456 4.450021e-10 0.48 4.514164e-10 0.504 4.579075e-10 0.528 4.644852e-10 0.552 4.711623e-10 0.576 4.779555e-10 0.6 4.848875e-10 0.624 4.919912e-10 0.648 4.992980e-10 0.672 5.068532e-10 0.696 5.146952e-10 0.72 5.228601e-10 0.744 5.313728e-10 0.768 5.402444e-10 0.792 5.493622e-10 0.816 5.583490e-10 0.84 5.672613e-10 0.864 5.762481e-10 0.888 5.854652e-10 0.912 5.950752e-10 0.936 6.052249e-10 0.96 6.160723e-10 0.984 6.278116e-10 1.008 6.407137e-10 1.032 6.551694e-10 1.056 6.717814e-10 1.08 6.915705e-10 1.104 7.164400e-10 1.128 7.506801e-10 1.152 8.079654e-10 1.176 8.644648e-10 1.2)
vin_fall in_fall 0 pwl(0.000000e+00 1.2 2.500000e-10 1.2 2.666261e-10 1.176 2.898063e-10 1.152 3.070226e-10 1.128 3.211597e-10 1.104 3.333535e-10 1.08 3.441928e-10 1.056 3.540288e-10 1.032 3.630818e-10 1.008 3.715095e-10 0.984 3.794249e-10 0.96 3.869119e-10 0.936 3.940359e-10 0.912 4.008485e-10 0.888 4.073806e-10 0.864 4.137211e-10 0.84 4.199750e-10 0.816 4.261517e-10 0.792 4.323752e-10 0.768 4.386570e-10 0.744 4.450021e-10 0.72 4.514164e-10 0.696 4.579075e-10 0.672 4.644852e-10 0.648 4.711623e-10 0.624 4.779555e-10 0.6 4.848875e-10 0.576 4.919912e-10 0.552 4.992980e-10 0.528 5.068532e-10 0.504 5.146952e-10 0.48 5.228601e-10 0.456 5.313728e-10 0.432 5.402444e-10 0.408 5.493622e-10 0.384 5.583490e-10 0.36 5.672613e-10 0.336 5.762481e-10 0.312 5.854652e-10 0.288 5.950752e-10 0.264 6.052249e-10 0.24 6.160723e-10 0.216 6.278116e-10 0.192 6.407137e-10 0.168 6.551694e-10 0.144 6.717814e-10 0.12 6.915705e-10 0.096 7.164400e-10 0.072 7.506801e-10 0.048 8.079654e-10 0.024 8.644648e-10 0)

x_rise y_rise in_rise vss vss cell_vdd_rise vss sg13g2_nor3_1
cload_rise y_rise 0 2.200000e-13
x_fall y_fall in_fall vss vss cell_vdd_fall vss sg13g2_nor3_1
cload_fall y_fall 0 2.200000e-13

.control
set wr_singlescale
set wr_vecnames
tran 2.50e-11 2.427280e-08 0 2.50e-11
wrdata power.txt v(in_rise) v(in_fall) v(y_rise) v(y_fall) i(vcell_rise) i(vcell_fall) i(vin_rise) i(vin_fall)
.endc
.end
