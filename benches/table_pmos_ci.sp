* sg13_lv_pmos operating points, W = 5 um
* written by benches/make_table_benches.py from benches/table_points.csv, bench table_pmos_ci;
* edit those and rerun it, never this file
vg1 g1 0 dc -0.2125
vd1 d1 0 dc -0.0125
vb1 b1 0 dc 0.05
vm1 d1 n1 dc 0
x1 n1 g1 0 b1 sg13_lv_pmos w=5u l=0.14u ng=1 m=1
vg2 g2 0 dc -0.2125
vd2 d2 0 dc -0.6125
vb2 b2 0 dc 0.025
vm2 d2 n2 dc 0
x2 n2 g2 0 b2 sg13_lv_pmos w=5u l=0.135u ng=1 m=1
vg3 g3 0 dc -0.3875
vd3 d3 0 dc -0.0375
vb3 b3 0 dc 0.075
vm3 d3 n3 dc 0
x3 n3 g3 0 b3 sg13_lv_pmos w=5u l=0.145u ng=1 m=1
vg4 g4 0 dc -0.4625
vd4 d4 0 dc -0.1875
vb4 b4 0 dc 0.05
vm4 d4 n4 dc 0
x4 n4 g4 0 b4 sg13_lv_pmos w=5u l=0.14u ng=1 m=1
vg5 g5 0 dc -0.4625
vd5 d5 0 dc -1.1875
vb5 b5 0 dc 0.075
vm5 d5 n5 dc 0
x5 n5 g5 0 b5 sg13_lv_pmos w=5u l=0.135u ng=1 m=1
vg6 g6 0 dc -0.6375
vd6 d6 0 dc -0.0125
vb6 b6 0 dc 0.025
vm6 d6 n6 dc 0
x6 n6 g6 0 b6 sg13_lv_pmos w=5u l=0.145u ng=1 m=1
vg7 g7 0 dc -0.6375
vd7 d7 0 dc -0.0375
vb7 b7 0 dc 0.05
vm7 d7 n7 dc 0
x7 n7 g7 0 b7 sg13_lv_pmos w=5u l=0.14u ng=1 m=1
vg8 g8 0 dc -0.6375
vd8 d8 0 dc -0.3125
vb8 b8 0 dc 0.075
vm8 d8 n8 dc 0
x8 n8 g8 0 b8 sg13_lv_pmos w=5u l=0.135u ng=1 m=1
vg9 g9 0 dc -0.8625
vd9 d9 0 dc -0.0875
vb9 b9 0 dc 0.05
vm9 d9 n9 dc 0
x9 n9 g9 0 b9 sg13_lv_pmos w=5u l=0.145u ng=1 m=1
vg10 g10 0 dc -0.8625
vd10 d10 0 dc -0.7125
vb10 b10 0 dc 0.025
vm10 d10 n10 dc 0
x10 n10 g10 0 b10 sg13_lv_pmos w=5u l=0.14u ng=1 m=1
vg11 g11 0 dc -1.1875
vd11 d11 0 dc -0.0375
vb11 b11 0 dc 0.05
vm11 d11 n11 dc 0
x11 n11 g11 0 b11 sg13_lv_pmos w=5u l=0.135u ng=1 m=1
vg12 g12 0 dc -1.1875
vd12 d12 0 dc -1.1875
vb12 b12 0 dc 0.075
vm12 d12 n12 dc 0
x12 n12 g12 0 b12 sg13_lv_pmos w=5u l=0.145u ng=1 m=1

.control
set wr_singlescale
set wr_vecnames
op
wrdata points.txt i(vm1) @n.x1.nsg13_lv_pmos[ids] @n.x1.nsg13_lv_pmos[gm] @n.x1.nsg13_lv_pmos[gds] @n.x1.nsg13_lv_pmos[gmb] @n.x1.nsg13_lv_pmos[cgg] @n.x1.nsg13_lv_pmos[cgs] @n.x1.nsg13_lv_pmos[cgd] @n.x1.nsg13_lv_pmos[cdd] @n.x1.nsg13_lv_pmos[cgsol] @n.x1.nsg13_lv_pmos[cgdol] @n.x1.nsg13_lv_pmos[cjd] @n.x1.nsg13_lv_pmos[vth] @n.x1.nsg13_lv_pmos[vdss] i(vm2) @n.x2.nsg13_lv_pmos[ids] @n.x2.nsg13_lv_pmos[gm] @n.x2.nsg13_lv_pmos[gds] @n.x2.nsg13_lv_pmos[gmb] @n.x2.nsg13_lv_pmos[cgg] @n.x2.nsg13_lv_pmos[cgs] @n.x2.nsg13_lv_pmos[cgd] @n.x2.nsg13_lv_pmos[cdd] @n.x2.nsg13_lv_pmos[cgsol] @n.x2.nsg13_lv_pmos[cgdol] @n.x2.nsg13_lv_pmos[cjd] @n.x2.nsg13_lv_pmos[vth] @n.x2.nsg13_lv_pmos[vdss] i(vm3) @n.x3.nsg13_lv_pmos[ids] @n.x3.nsg13_lv_pmos[gm] @n.x3.nsg13_lv_pmos[gds] @n.x3.nsg13_lv_pmos[gmb] @n.x3.nsg13_lv_pmos[cgg] @n.x3.nsg13_lv_pmos[cgs] @n.x3.nsg13_lv_pmos[cgd] @n.x3.nsg13_lv_pmos[cdd] @n.x3.nsg13_lv_pmos[cgsol] @n.x3.nsg13_lv_pmos[cgdol] @n.x3.nsg13_lv_pmos[cjd] @n.x3.nsg13_lv_pmos[vth] @n.x3.nsg13_lv_pmos[vdss] i(vm4) @n.x4.nsg13_lv_pmos[ids] @n.x4.nsg13_lv_pmos[gm] @n.x4.nsg13_lv_pmos[gds] @n.x4.nsg13_lv_pmos[gmb] @n.x4.nsg13_lv_pmos[cgg] @n.x4.nsg13_lv_pmos[cgs] @n.x4.nsg13_lv_pmos[cgd] @n.x4.nsg13_lv_pmos[cdd] @n.x4.nsg13_lv_pmos[cgsol] @n.x4.nsg13_lv_pmos[cgdol] @n.x4.nsg13_lv_pmos[cjd] @n.x4.nsg13_lv_pmos[vth] @n.x4.nsg13_lv_pmos[vdss] i(vm5) @n.x5.nsg13_lv_pmos[ids] @n.x5.nsg13_lv_pmos[gm] @n.x5.nsg13_lv_pmos[gds] @n.x5.nsg13_lv_pmos[gmb] @n.x5.nsg13_lv_pmos[cgg] @n.x5.nsg13_lv_pmos[cgs] @n.x5.nsg13_lv_pmos[cgd] @n.x5.nsg13_lv_pmos[cdd] @n.x5.nsg13_lv_pmos[cgsol] @n.x5.nsg13_lv_pmos[cgdol] @n.x5.nsg13_lv_pmos[cjd] @n.x5.nsg13_lv_pmos[vth] @n.x5.nsg13_lv_pmos[vdss] i(vm6) @n.x6.nsg13_lv_pmos[ids] @n.x6.nsg13_lv_pmos[gm] @n.x6.nsg13_lv_pmos[gds] @n.x6.nsg13_lv_pmos[gmb] @n.x6.nsg13_lv_pmos[cgg] @n.x6.nsg13_lv_pmos[cgs] @n.x6.nsg13_lv_pmos[cgd] @n.x6.nsg13_lv_pmos[cdd] @n.x6.nsg13_lv_pmos[cgsol] @n.x6.nsg13_lv_pmos[cgdol] @n.x6.nsg13_lv_pmos[cjd] @n.x6.nsg13_lv_pmos[vth] @n.x6.nsg13_lv_pmos[vdss] i(vm7) @n.x7.nsg13_lv_pmos[ids] @n.x7.nsg13_lv_pmos[gm] @n.x7.nsg13_lv_pmos[gds] @n.x7.nsg13_lv_pmos[gmb] @n.x7.nsg13_lv_pmos[cgg] @n.x7.nsg13_lv_pmos[cgs] @n.x7.nsg13_lv_pmos[cgd] @n.x7.nsg13_lv_pmos[cdd] @n.x7.nsg13_lv_pmos[cgsol] @n.x7.nsg13_lv_pmos[cgdol] @n.x7.nsg13_lv_pmos[cjd] @n.x7.nsg13_lv_pmos[vth] @n.x7.nsg13_lv_pmos[vdss] i(vm8) @n.x8.nsg13_lv_pmos[ids] @n.x8.nsg13_lv_pmos[gm] @n.x8.nsg13_lv_pmos[gds] @n.x8.nsg13_lv_pmos[gmb] @n.x8.nsg13_lv_pmos[cgg] @n.x8.nsg13_lv_pmos[cgs] @n.x8.nsg13_lv_pmos[cgd] @n.x8.nsg13_lv_pmos[cdd] @n.x8.nsg13_lv_pmos[cgsol] @n.x8.nsg13_lv_pmos[cgdol] @n.x8.nsg13_lv_pmos[cjd] @n.x8.nsg13_lv_pmos[vth] @n.x8.nsg13_lv_pmos[vdss] i(vm9) @n.x9.nsg13_lv_pmos[ids] @n.x9.nsg13_lv_pmos[gm] @n.x9.nsg13_lv_pmos[gds] @n.x9.nsg13_lv_pmos[gmb] @n.x9.nsg13_lv_pmos[cgg] @n.x9.nsg13_lv_pmos[cgs] @n.x9.nsg13_lv_pmos[cgd] @n.x9.nsg13_lv_pmos[cdd] @n.x9.nsg13_lv_pmos[cgsol] @n.x9.nsg13_lv_pmos[cgdol] @n.x9.nsg13_lv_pmos[cjd] @n.x9.nsg13_lv_pmos[vth] @n.x9.nsg13_lv_pmos[vdss] i(vm10) @n.x10.nsg13_lv_pmos[ids] @n.x10.nsg13_lv_pmos[gm] @n.x10.nsg13_lv_pmos[gds] @n.x10.nsg13_lv_pmos[gmb] @n.x10.nsg13_lv_pmos[cgg] @n.x10.nsg13_lv_pmos[cgs] @n.x10.nsg13_lv_pmos[cgd] @n.x10.nsg13_lv_pmos[cdd] @n.x10.nsg13_lv_pmos[cgsol] @n.x10.nsg13_lv_pmos[cgdol] @n.x10.nsg13_lv_pmos[cjd] @n.x10.nsg13_lv_pmos[vth] @n.x10.nsg13_lv_pmos[vdss] i(vm11) @n.x11.nsg13_lv_pmos[ids] @n.x11.nsg13_lv_pmos[gm] @n.x11.nsg13_lv_pmos[gds] @n.x11.nsg13_lv_pmos[gmb] @n.x11.nsg13_lv_pmos[cgg] @n.x11.nsg13_lv_pmos[cgs] @n.x11.nsg13_lv_pmos[cgd] @n.x11.nsg13_lv_pmos[cdd] @n.x11.nsg13_lv_pmos[cgsol] @n.x11.nsg13_lv_pmos[cgdol] @n.x11.nsg13_lv_pmos[cjd] @n.x11.nsg13_lv_pmos[vth] @n.x11.nsg13_lv_pmos[vdss] i(vm12) @n.x12.nsg13_lv_pmos[ids] @n.x12.nsg13_lv_pmos[gm] @n.x12.nsg13_lv_pmos[gds] @n.x12.nsg13_lv_pmos[gmb] @n.x12.nsg13_lv_pmos[cgg] @n.x12.nsg13_lv_pmos[cgs] @n.x12.nsg13_lv_pmos[cgd] @n.x12.nsg13_lv_pmos[cdd] @n.x12.nsg13_lv_pmos[cgsol] @n.x12.nsg13_lv_pmos[cgdol] @n.x12.nsg13_lv_pmos[cjd] @n.x12.nsg13_lv_pmos[vth] @n.x12.nsg13_lv_pmos[vdss]
.endc
.end
